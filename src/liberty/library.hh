// Liberty library description and writer
#pragma once

#include "kit/liberty_header.hh"

#include <cstddef>
#include <filesystem>
#include <functional>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace imtau::liberty {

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

// Interpolation's share of the per-arc bar (interpolationShare in util/error_shares.hh)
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
void write(std::ostream& out, const std::string& libraryName, const kit::LibertyHeader& header, const Corner& corner,
           const std::vector<Cell>& cells, const std::string& generator);

}  // namespace imtau::liberty
