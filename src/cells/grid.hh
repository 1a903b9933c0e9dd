// Training, index and hold-out grids
#pragma once

#include "util/numbers.hh"

#include <string>
#include <utility>
#include <vector>

namespace imtau::cells {

// What a point is measured for. A check is a point of a test or of the form study.
enum class PointUse { TopLoad, InputCapacitance, Training, HoldOut, Check };

// "top load", "input capacitance", "training", "hold-out", "check"; any other name is an error
std::string nameOf(PointUse use);
PointUse pointUseNamed(const std::string& name);

std::vector<double> geometric(double first, double last, int count);

std::vector<double> trainingSlews();                  // 9 points, 7 ps to 800 ps
std::vector<double> trainingLoads(double topLoad);    // 8 points, 0.5 fF to 1.25 x top load
std::vector<double> indexSlews();                     // 8 points, 10 ps to 640 ps
std::vector<double> indexLoads(double topLoad);       // 8 points, 1 fF to top load

// 20 (slew, load) points from the index cells: log and linear midpoints along the
// diagonal, and points in the last slew interval and in the last load interval.
std::vector<std::pair<double, double>> holdoutPoints(const std::vector<double>& slews,
                                                     const std::vector<double>& loads);

using imtau::isAmong;

}  // namespace imtau::cells
