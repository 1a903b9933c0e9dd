// Kit cell netlists
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace imtau::kit {

struct Transistor {
    std::string name;     // XN0
    std::string drain, gate, source, bulk;
    std::string model;    // sg13_lv_nmos
    double width = 0;     // metres, all fingers
    double length = 0;    // metres
    int fingers = 1;      // ng
    int multiplier = 1;   // m
    double drainArea = 0, sourceArea = 0;          // square metres
    double drainPerimeter = 0, sourcePerimeter = 0;  // metres
    bool isPmos() const;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;   // in .subckt order
    std::vector<Transistor> devices;
    std::filesystem::path file;
    int line = 0;                      // of the .subckt card
};

// Read one subcircuit from a SPICE file such as the kit's sg13g2_stdcell.spice.
// A cell that is not there, or a card that cannot be read, is an error naming the file and line.
Subcircuit readSubcircuit(const std::filesystem::path& file, const std::string& cell);

}  // namespace imtau::kit
