// Pending list against the arc edges left out
#include "liberty/pending.hh"

#include "util/error.hh"

#include <algorithm>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace imtau::liberty {

std::vector<PendingRow> readPending(const std::filesystem::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw Error(file, 0, "cannot read the pending list");
    std::vector<PendingRow> rows;
    std::map<std::string, int> firstLine;
    std::string text;
    for (int line = 1; std::getline(in, text); ++line) {
        std::istringstream words(text);
        PendingRow row;
        row.line = line;
        if (!(words >> row.key) || row.key[0] == '#')
            continue;

        // trim the reason, carriage return included
        std::getline(words, row.reason);
        size_t start = row.reason.find_first_not_of(" \t\r");
        size_t end = row.reason.find_last_not_of(" \t\r");
        row.reason = start == std::string::npos ? "" : row.reason.substr(start, end - start + 1);
        if (row.reason.empty())
            throw Error(file, line, "pending row " + row.key + " gives no reason");

        auto [first, added] = firstLine.emplace(row.key, line);
        if (!added)
            throw Error(file, line, "pending row " + row.key + " is given twice, at lines " + std::to_string(first->second) + " and " +
                                        std::to_string(line));
        rows.push_back(row);
    }
    return rows;
}

std::vector<std::string> comparePending(const std::vector<std::string>& missKeys, const std::vector<PendingRow>& rows,
                                        const std::string& corner, const std::string& prefix)
{
    std::set<std::string> listed, missed(missKeys.begin(), missKeys.end());
    for (const auto& row : rows)
        listed.insert(row.key);

    std::vector<std::string> problems;
    for (const auto& key : missKeys)
        if (!listed.count(key))
            problems.push_back(key + (prefix == "arc:" ? " is left out of the library" : " misses") + " but is not listed in the pending list");

    // rows of this corner that no longer miss
    bool arcs = prefix == "arc:";
    for (const auto& row : rows) {
        if (row.key.rfind(prefix, 0) != 0)
            continue;
        std::vector<std::string> fields;
        std::istringstream parts(row.key.substr(prefix.size()));
        for (std::string field; std::getline(parts, field, '/');)
            fields.push_back(field);
        size_t wanted = arcs ? 4 : 3;
        if (fields.size() != wanted || std::any_of(fields.begin(), fields.end(), [](const std::string& field) { return field.empty(); }))
            problems.push_back("pending row " + row.key + " (line " + std::to_string(row.line) + ") is not of the form "
                               + (arcs ? "arc:CELL/CORNER/ARC/EDGE" : prefix + "CORNER/NAME/ITEM"));
        else if (fields[arcs ? 1 : 0] == corner && !missed.count(row.key))
            problems.push_back("pending row " + row.key + " (line " + std::to_string(row.line) + ") no longer misses; remove it");
    }
    return problems;
}

}  // namespace imtau::liberty
