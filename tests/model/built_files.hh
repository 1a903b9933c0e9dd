// The files that imtau run builds, as the model tests read them: the model folder, the library and
// its tables, and the cells of cells.json
#pragma once

#include "../unit/support.hh"
#include "util/error.hh"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace imtau::test {

inline const std::filesystem::path model = "build/model/tt";
inline const std::filesystem::path library = "build/lib/imtau_tt.lib";
inline const std::filesystem::path cache = "build/cache";

inline std::string readAll(const std::filesystem::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw Error(file, 0, "cannot read (run imtau run first)");
    std::stringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

// One cell of cells.json by name
inline const nlohmann::json& cellNode(const nlohmann::json& cells, const std::string& name)
{
    for (const auto& cell : cells["cells"])
        if (cell["name"] == name)
            return cell;
    throw Error(model / "cells.json", 0, name + " is not in cells.json");
}

// Where the group of a cell begins in the library text
inline size_t cellStart(const std::string& text, const std::string& cell)
{
    size_t start = text.find("cell (" + cell + ")");
    if (start == std::string::npos)
        start = text.find("cell (\"" + cell + "\")");
    if (start == std::string::npos)
        throw Error(library, 0, cell + " is not in the library");
    return start;
}

// The text of one timing group of the cell that begins at cell: the one from related with that
// when, or the default (no when) where when is empty
inline std::string timingGroup(const std::string& text, size_t cell, const std::string& related, const std::string& when)
{
    size_t next = text.find("\n  cell (", cell + 1);
    for (size_t at = text.find("timing () {", cell); at < next; at = text.find("timing () {", at + 1)) {
        size_t end = std::min(text.find("timing () {", at + 1), next);
        std::string group = text.substr(at, end - at);
        bool conditional = group.find("when : ") != std::string::npos;
        if (group.find("related_pin : \"" + related + "\";") == std::string::npos)
            continue;
        if (when.empty() ? !conditional : group.find("when : \"" + when + "\";") != std::string::npos)
            return group;
    }
    throw Error(library, 0, "no timing group from " + related + (when.empty() ? " without when" : " when " + when));
}

// timing_sense of one timing group
inline std::string senseOf(const std::string& cell, const std::string& related, const std::string& when)
{
    std::string text = readAll(library);
    std::string group = timingGroup(text, cellStart(text, cell), related, when);
    const std::string key = "timing_sense : ";
    size_t at = group.find(key);
    if (at == std::string::npos)
        throw Error(library, 0, cell + ": no timing_sense from " + related + " when '" + when + "'");
    at += key.size();
    return group.substr(at, group.find(';', at) - at);
}

// index_1, index_2 and values of one table, in library units (ns, pF, ns)
struct LibraryTable {
    std::vector<double> slews, loads, values;
};

// One table of a cell: of the timing group from related with that when (the default where when is
// empty), or without related the first table of that name in the cell
inline LibraryTable readTable(const std::string& cell, const std::string& table, const std::string& related = "",
                              const std::string& when = "")
{
    std::string text = readAll(library);
    size_t start = cellStart(text, cell);
    std::string timing = related.empty() ? text.substr(start) : timingGroup(text, start, related, when);
    size_t at = timing.find(table + " (");
    if (at == std::string::npos)
        throw Error(library, 0, table + " of " + cell + " not found");
    std::string body = timing.substr(at, timing.find("}", at) - at);
    auto field = [&](const std::string& where, const std::string& name) {
        size_t open = where.find(name + " (");
        if (open == std::string::npos)
            throw Error(library, 0, name + " missing for " + table + " of " + cell);
        size_t close = where.find(");", open);
        return numbersIn(where.substr(open + name.size() + 2, close - open - name.size() - 2));
    };

    // the index stands in the table's template unless the table gives its own
    std::string indices = body;
    if (body.find("index_1") == std::string::npos) {
        size_t open = body.find('('), close = body.find(')');
        std::string name = body.substr(open + 1, close - open - 1);
        size_t group = text.find("lu_table_template (" + name + ")");
        if (group == std::string::npos)
            throw Error(library, 0, "template " + name + " not found");
        indices = text.substr(group, text.find("}", group) - group);
    }
    return {field(indices, "index_1"), field(indices, "index_2"), field(body, "values")};
}

}  // namespace imtau::test
