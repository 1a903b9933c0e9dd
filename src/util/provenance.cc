// What a model file was made from
#include "util/provenance.hh"

#include "util/sha256.hh"
#include "util/error.hh"
#include "util/format.hh"

#include <algorithm>

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace imtau {

namespace {

// the command that writes a model file again
std::string remedy(const fs::path& file)
{
    static const std::map<std::string, std::string> stages{
        {"sheet.json", "imtau sheet"}, {"switch.json", "imtau switch"}, {"cells.json", "imtau fit"}};
    auto found = stages.find(file.filename().string());
    std::string stage = found == stages.end() ? "the stage that writes it" : found->second;
    return "run " + stage + " again, or imtau run for every stage";
}

std::string where(const Config& config, const std::map<std::string, int>& lines, const std::string& key)
{
    auto found = lines.find(key);
    std::string line = found == lines.end() || found->second <= 0 ? "" : ":" + std::to_string(found->second);
    return config.file.string() + line;
}

std::string listed(const std::vector<std::string>& names)
{
    std::string text;
    for (const auto& name : names)
        text += (text.empty() ? "" : ", ") + name;
    return text.empty() ? "none" : text;
}

bool isDigest(const std::string& text)
{
    return text.size() == 64 && text.find_first_not_of("0123456789abcdef") == std::string::npos;
}

}  // namespace

json toJson(const Provenance& record)
{
    const CornerConfig& corner = record.corner;
    return json{{"corner", {{"name", corner.name}, {"process", corner.process}, {"vdd", corner.vdd}, {"temp", corner.temp}}},
                {"kit_sha256", record.kitDigest},
                {"cells", record.cells},
                {"inputs_sha256", record.inputs}};
}

json toJson(Provenance record, const std::string& corner, double vdd, double temp)
{
    record.corner.name = corner;
    record.corner.vdd = vdd;
    record.corner.temp = temp;
    return toJson(record);
}

Provenance readProvenance(const json& root, const fs::path& file)
{
    if (!root.is_object() || !root.contains("made_from") || !root["made_from"].is_object())
        throw Error(file, 0, "missing made_from, the record of the corner and kit it was made for; " + remedy(file));
    const json& node = root["made_from"];
    Provenance record;
    if (!node.contains("corner"))
        throw Error(file, 0, "made_from lacks its corner");
    const json& corner = node["corner"];
    record.corner.name = jsonString(corner, "name", file);
    record.corner.process = jsonString(corner, "process", file);
    record.corner.vdd = jsonNumber(corner, "vdd", file);
    record.corner.temp = jsonNumber(corner, "temp", file);
    record.kitDigest = jsonString(node, "kit_sha256", file);
    if (!isDigest(record.kitDigest))
        throw Error(file, 0, "made_from kit_sha256 is not a SHA-256 digest");
    if (!node.contains("cells") || !node["cells"].is_array() || !node.contains("inputs_sha256") || !node["inputs_sha256"].is_object())
        throw Error(file, 0, "made_from lacks its cells or inputs_sha256");
    for (const auto& cell : node["cells"]) {
        if (!cell.is_string() || cell.get<std::string>().empty())
            throw Error(file, 0, "made_from cells must be names");
        record.cells.push_back(cell.get<std::string>());
    }
    for (const auto& [name, digest] : node["inputs_sha256"].items()) {
        if (!digest.is_string() || !isDigest(digest.get<std::string>()))
            throw Error(file, 0, "made_from inputs_sha256 of " + name + " is not a SHA-256 digest");
        record.inputs[name] = digest.get<std::string>();
    }
    return record;
}

void checkProvenance(const Provenance& record, const fs::path& file, const Config& config, const CornerConfig& corner,
                     const std::string& kitDigest)
{
    std::string differences;
    auto compare = [&](const std::string& key, const std::string& made, const std::string& given) {
        if (made == given)
            return;
        auto line = corner.lines.find(key);
        differences += std::string(differences.empty() ? "" : ", ") + key + " " + made + " where " +
                       (line == corner.lines.end() || line->second <= 0 ? "it" : "line " + std::to_string(line->second)) +
                       " gives " + given;
    };
    compare("name", record.corner.name, corner.name);
    compare("process", record.corner.process, corner.process);
    compare("vdd", formatNumber(record.corner.vdd), formatNumber(corner.vdd));
    compare("temp", formatNumber(record.corner.temp), formatNumber(corner.temp));
    if (!differences.empty())
        throw Error(file.string() + ": made for another corner than " + config.file.string() + " gives (" + differences + "); " +
                    remedy(file));
    if (record.kitDigest != kitDigest)
        throw Error(file.string() + ": made from kit files of sha256 " + record.kitDigest + ", but the kit that " +
                    where(config, config.lines, "kit") + " names gives " + kitDigest + " now; " + remedy(file));
}

void checkCells(const Provenance& record, const fs::path& file, const Config& config)
{
    for (size_t i = 0; i < config.cells.size(); ++i)
        if (std::find(record.cells.begin(), record.cells.end(), config.cells[i]) == record.cells.end()) {
            std::map<std::string, int> lines{{"cell", i < config.cellLines.size() ? config.cellLines[i] : 0}};
            throw Error(file.string() + ": holds cells " + listed(record.cells) + ", but " + where(config, lines, "cell") + " names " +
                        config.cells[i] + " as well; " + remedy(file));
        }
    for (const auto& cell : record.cells)
        if (std::find(config.cells.begin(), config.cells.end(), cell) == config.cells.end())
            throw Error(file.string() + ": holds cell " + cell + ", which " + where(config, config.lines, "cells") +
                        " does not name; " + remedy(file));
}

void checkInput(const Provenance& record, const fs::path& file, const fs::path& input)
{
    std::string name = input.filename().string();
    auto found = record.inputs.find(name);
    if (found == record.inputs.end())
        throw Error(file, 0, "made_from does not record the digest of " + name + "; " + remedy(file));
    std::string now = sha256File(input);
    if (found->second != now)
        throw Error(file.string() + ": made from " + name + " of sha256 " + found->second.substr(0, 12) + ", but " + input.string() +
                    " has sha256 " + now.substr(0, 12) + " now; " + remedy(file));
}

}  // namespace imtau
