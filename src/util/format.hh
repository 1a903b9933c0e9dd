// Numbers and JSON files
#pragma once

#include <nlohmann/json.hpp>

#include <filesystem>
#include <string>

namespace imtau {

// Shortest text that reads back to the same double, as SPICE and JSON take it.
std::string formatNumber(double value);

nlohmann::json readJson(const std::filesystem::path& file);
void writeJson(const std::filesystem::path& file, const nlohmann::json& value);

// A finite number or a string under key; anything else is an error naming the file.
double jsonNumber(const nlohmann::json& node, const std::string& key, const std::filesystem::path& file);
std::string jsonString(const nlohmann::json& node, const std::string& key, const std::filesystem::path& file);

}  // namespace imtau
