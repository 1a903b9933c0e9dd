// Kit Liberty header reader
#pragma once

#include "util/rise_fall.hh"

#include <filesystem>
#include <string>

namespace imtau::kit {

// Units and thresholds of the kit's TT header; nothing else of that file is read.
struct LibertyHeader {
    double timeUnit = 0;          // seconds per Liberty time unit (1ns -> 1e-9)
    double capacitanceUnit = 0;   // farads per capacitive_load_unit ((1,pf) -> 1e-12)
    std::string timeUnitText;     // "1ns", as written back
    std::string capacitanceUnitText;  // "1,pf"
    std::string voltageUnitText;
    std::string currentUnitText;
    std::string pullingResistanceUnitText;
    std::string leakagePowerUnitText;
    double inputThresholdRise = 0, inputThresholdFall = 0;    // shares of the swing (0.5)
    double outputThresholdRise = 0, outputThresholdFall = 0;
    double slewLowerRise = 0, slewLowerFall = 0;              // 0.2
    double slewUpperRise = 0, slewUpperFall = 0;              // 0.8
    double slewDerate = 1;

    // the thresholds of one edge, as shares of the swing
    double inputThreshold(RiseFall edge) const { return edge == RiseFall::Rise ? inputThresholdRise : inputThresholdFall; }
    double outputThreshold(RiseFall edge) const { return edge == RiseFall::Rise ? outputThresholdRise : outputThresholdFall; }
    double slewLower(RiseFall edge) const { return edge == RiseFall::Rise ? slewLowerRise : slewLowerFall; }
    double slewUpper(RiseFall edge) const { return edge == RiseFall::Rise ? slewUpperRise : slewUpperFall; }
};

// Read the units and thresholds from the library header (before the first cell group).
// A missing or garbled attribute is an error naming the file and line.
LibertyHeader readLibertyHeader(const std::filesystem::path& lib);

// Seconds, farads, volts and so on per unit text such as "1ns", "10ps" or "1,pf".
// base is the unit's symbol ("s", "f", "V", "A", "ohm", "W"); a text that does not read is std::invalid_argument.
double unitScale(const std::string& text, const std::string& base);

}  // namespace imtau::kit
