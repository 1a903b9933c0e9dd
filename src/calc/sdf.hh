// SDF writer
#pragma once

#include "calc/calculator.hh"

#include <ostream>
#include <string>

namespace imtau::calc {

struct SdfHeader {
    std::string design;
    std::string program;      // the command that wrote the file
    std::string process;      // the corner's process name
    double voltage = 0;       // V
    double temperature = 0;   // degrees C
};

// A node as SDF names it: special characters of an instance or pin name escaped with a backslash,
// and the bit index of a port bit kept as a bus index
std::string sdfName(const std::string& node);

// SDF 3.0 with a 1 ps TIMESCALE: the top cell's INTERCONNECT entries, then one CELL per instance
// with its IOPATH entries, each delay a single rise and fall value in ps to 0.001 ps.
void writeSdf(std::ostream& out, const Timing& timing, const SdfHeader& header);

}  // namespace imtau::calc
