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

// An output's delay and slew at one load
struct OutputPoint {
    double load = 0;    // F
    double delay = 0;   // s
    double slew = 0;    // s
};

// Output delay and slew against load at one input slew. Between its loads both are interpolated,
// below the first load they stay at the first point, and beyond the last they rise as the last
// segment does, never falling.
class OutputCurve {
public:
    OutputCurve() = default;
    // points in any order; loads must differ, slews must be positive and delays finite
    explicit OutputCurve(std::vector<OutputPoint> points);
    OutputPoint at(double load) const;
    const std::vector<OutputPoint>& points() const { return points_; }

private:
    std::vector<OutputPoint> points_;
};

// The output delay and slew that set a point's settle window, from the worst arc of the cell as
// the top-load search measured it at a fast and a slow input slew. Both are interpolated linearly
// in input slew between the two curves, never below the lower of them, and at or below the fast
// slew they are the fast curve's. A point's deck therefore never depends on a figure measured at
// that point, and a cold and a warm cache render the same deck.
struct SettlePrediction {
    double fastInput = 0;
    double slowInput = 0;
    OutputCurve fast;
    OutputCurve slow;

    SettlePrediction() = default;
    explicit SettlePrediction(const OutputCurve& any);   // the same curve at every input slew
    SettlePrediction(double fastInput, OutputCurve fast, double slowInput, OutputCurve slow);
    OutputPoint at(double inputSlew, double load) const;
};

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
