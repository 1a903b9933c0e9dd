// Liberty library description and writer
#pragma once

#include <cstddef>
#include <filesystem>
#include <functional>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace imtau::liberty {

// Units and thresholds of the kit's TT header; nothing else of that file is read.
struct Header {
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
};

// Read the units and thresholds from the library header (before the first cell group).
// A missing or garbled attribute is an error naming the file and line.
Header readHeader(const std::filesystem::path& lib);

// Cell area (width x height, square micrometres) from a LEF MACRO's SIZE.
double cellArea(const std::filesystem::path& lef, const std::string& cell);

struct Corner {
    std::string name;      // tt
    std::string process;   // tt
    double voltage = 0;    // V
    double temperature = 0;  // degrees C
};

// A table over input slew (index_1, seconds) and output load (index_2, farads), values in seconds.
struct Table {
    std::vector<double> slews;
    std::vector<double> loads;
    std::vector<std::vector<double>> values;  // [slew][load]
};

// Bilinear interpolation as OpenSTA does it; a point outside the index is an error.
double bilinear(const Table& table, double slew, double load);

using Model = std::function<double(double slew, double load)>;  // SI in, seconds out

struct TimingArc {
    std::string relatedPin;
    std::string sense;      // positive_unate or negative_unate
    std::string when;       // empty for the default arc
    std::string sdfCond;
    Model cellRise, cellFall, riseTransition, fallTransition;
};

struct OutputPin {
    std::string name;
    std::string function;        // Liberty syntax
    double maxCapacitance = 0;   // farads
    double maxTransition = 0;    // seconds
    std::vector<TimingArc> arcs;
};

struct InputPin {
    std::string name;
    double riseCapacitance = 0;  // farads
    double fallCapacitance = 0;
};

struct Cell {
    std::string name;
    double area = 0;             // square micrometres
    std::vector<InputPin> inputs;
    std::vector<OutputPin> outputs;
    std::vector<double> slews;   // starting index of every table of the cell, seconds
    std::vector<double> loads;   // farads
};

// Interpolation's share of the per-arc bar: 0.5% or 0.2 ps.
double allowedInterpolationError(double modelled);

// Refine the cell's index until bilinear interpolation between index points keeps to its share
// for every table of every arc. New points never equal a value of avoid (the training values).
struct Index {
    std::vector<double> slews;
    std::vector<double> loads;
};
// An axis that would need more than maxPoints points is an error naming the cell.
constexpr std::size_t maxIndexPoints = 40;
Index refineIndex(const Cell& cell, const std::vector<double>& avoidSlews, const std::vector<double>& avoidLoads,
                  std::size_t maxPoints = maxIndexPoints);

// Write the whole library; generator names the command that made it, for the comment.
void write(std::ostream& out, const std::string& libraryName, const Header& header, const Corner& corner,
           const std::vector<Cell>& cells, const std::string& generator);

}  // namespace imtau::liberty
