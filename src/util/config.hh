// Run configuration
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace imtau {

struct CornerConfig {
    std::string name;     // tt
    std::string process;  // tt, the section of cornerMOSlv.lib is mos_<process>
    double vdd = 0;       // V
    double temp = 0;      // degrees C
};

struct Config {
    std::filesystem::path file;
    std::string kit;
    std::filesystem::path pdkRoot;
    std::filesystem::path build;
    std::vector<CornerConfig> corners;
    std::vector<std::string> cells;

    const CornerConfig& corner(const std::string& name) const;
};

// Read a TOML configuration; an unknown key, a missing one or a value of the wrong kind is an
// error naming the file and line.
Config readConfig(const std::filesystem::path& file);

}  // namespace imtau
