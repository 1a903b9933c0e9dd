// Run configuration
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace imtau {

struct CornerConfig {
    std::string name;     // tt
    std::string process;  // tt, the section of cornerMOSlv.lib is mos_<process>
    double vdd = 0;       // V
    double temp = 0;      // degrees C
    std::map<std::string, int> lines;  // line of each key in the configuration file
};

// The gate-level design whose wires imtau times
struct DesignConfig {
    std::string top;                      // module name
    std::filesystem::path netlist;        // mapped Verilog
    std::filesystem::path wires;          // wire description
    double inputSlew = 0;                 // seconds, 20 to 80% at every input port
    double outputLoad = 0;                // farads on every output port
    std::map<std::string, int> lines;     // line of each key
    bool given() const { return !top.empty(); }
};

struct Config {
    std::filesystem::path file;
    std::string kit;
    std::filesystem::path pdkRoot;
    std::filesystem::path build;
    std::vector<CornerConfig> corners;
    std::vector<std::string> cells;
    std::map<std::string, int> lines;     // kit, build, cells
    std::vector<int> cellLines;           // line of each cell name
    DesignConfig design;                  // [design], when given

    const CornerConfig& corner(const std::string& name) const;
};

// Read a TOML configuration. An unknown key, a missing one, a value of the wrong kind, a corner name
// that is not a plain Liberty identifier, or a corner or cell named twice is an error naming the file
// and line.
Config readConfig(const std::filesystem::path& file);

}  // namespace imtau
