// Numbers and JSON files
#include "util/format.hh"

#include "util/error.hh"
#include "util/files.hh"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace imtau {

std::string formatNumber(double value)
{
    if (!std::isfinite(value))
        throw Error("cannot write a non-finite number");
    char text[40];
    for (int digits = 6; digits <= 17; ++digits) {
        std::snprintf(text, sizeof text, "%.*g", digits, value);
        if (std::strtod(text, nullptr) == value)
            break;
    }
    return text;
}

nlohmann::json readJson(const std::filesystem::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw Error(file, 0, "cannot read (run the stage that writes it first)");
    std::stringstream text;
    text << in.rdbuf();
    try {
        return nlohmann::json::parse(text.str());
    } catch (const nlohmann::json::parse_error& error) {
        throw Error(file, 0, std::string("not valid JSON: ") + error.what());
    }
}

void writeJson(const std::filesystem::path& file, const nlohmann::json& value)
{
    writeFileAtomically(file, value.dump(1) + "\n");
}

double jsonNumber(const nlohmann::json& node, const std::string& key, const std::filesystem::path& file)
{
    if (!node.is_object() || !node.contains(key))
        throw Error(file, 0, "missing " + key);
    if (!node[key].is_number() || !std::isfinite(node[key].get<double>()))
        throw Error(file, 0, key + " is not a finite number");
    return node[key].get<double>();
}

std::string jsonString(const nlohmann::json& node, const std::string& key, const std::filesystem::path& file)
{
    if (!node.is_object() || !node.contains(key) || !node[key].is_string())
        throw Error(file, 0, "missing text " + key);
    return node[key].get<std::string>();
}

}  // namespace imtau
