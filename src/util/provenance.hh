// What a model file was made from
#pragma once

#include "util/config.hh"

#include <nlohmann/json.hpp>

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace imtau {

struct Provenance {
    CornerConfig corner;                         // name, process, vdd and temp; no lines
    std::string kitDigest;                       // kitDigest() of the kit it was measured on
    std::vector<std::string> cells;              // cells it holds, in order
    std::map<std::string, std::string> inputs;   // model file read, by name in the same folder -> sha256
};

nlohmann::json toJson(const Provenance& record);

// The record with the corner's name, vdd and temp of the figures that the file holds
nlohmann::json toJson(Provenance record, const std::string& corner, double vdd, double temp);

// The made_from record of a model file; a missing or garbled record is an error naming the file.
Provenance readProvenance(const nlohmann::json& root, const std::filesystem::path& file);

// Stop when file was made for another corner or kit than the configuration gives, naming file, the
// configuration's file and line, and the key that differs.
void checkProvenance(const Provenance& record, const std::filesystem::path& file, const Config& config,
                     const CornerConfig& corner, const std::string& kitDigest);

// Stop when file holds other cells than the configuration names.
void checkCells(const Provenance& record, const std::filesystem::path& file, const Config& config);

// Stop when file was made from another version of input than the one beside it now.
void checkInput(const Provenance& record, const std::filesystem::path& file, const std::filesystem::path& input);

}  // namespace imtau
