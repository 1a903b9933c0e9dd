// Training, index and hold-out grids
#include "cells/grid.hh"

#include "util/error.hh"

#include <algorithm>
#include <cmath>
#include <string>

namespace imtau::cells {

namespace {

const char* const pointUses[] = {"top load", "input capacitance", "training", "hold-out", "check"};

double logMidpoint(const std::vector<double>& axis, std::size_t interval) {
    return std::sqrt(axis[interval] * axis[interval + 1]);
}

double linearMidpoint(const std::vector<double>& axis, std::size_t interval) {
    return 0.5 * (axis[interval] + axis[interval + 1]);
}

void checkIndexAxis(const std::vector<double>& axis, const char* name) {
    if (axis.size() < 5)
        throw Error(std::string("hold-out points: the ") + name + " index needs at least 5 points, got " +
                    std::to_string(axis.size()));
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]) || axis[i] <= 0)
            throw Error(std::string("hold-out points: ") + name + " index point " + std::to_string(i) +
                        " is not a positive number");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw Error(std::string("hold-out points: the ") + name + " index must increase strictly");
    }
}

void checkTopLoad(double topLoad) {
    if (!std::isfinite(topLoad) || topLoad <= 1e-15)
        throw Error("top load " + std::to_string(topLoad) + " F must lie above the first index load (1 fF)");
}

}  // namespace

std::string nameOf(PointUse use) { return pointUses[static_cast<int>(use)]; }

PointUse pointUseNamed(const std::string& name) {
    for (int use = 0; use < 5; ++use)
        if (name == pointUses[use])
            return static_cast<PointUse>(use);
    throw Error("'" + name + "' is not a point use (top load, input capacitance, training, hold-out or check)");
}

OutputCurve::OutputCurve(std::vector<OutputPoint> points) : points_(std::move(points))
{
    if (points_.empty())
        throw Error("output curve: needs at least one point");
    std::sort(points_.begin(), points_.end(), [](const OutputPoint& a, const OutputPoint& b) { return a.load < b.load; });
    for (size_t i = 0; i < points_.size(); ++i) {
        const OutputPoint& point = points_[i];
        if (!std::isfinite(point.load) || !(point.load >= 0) || !std::isfinite(point.delay) || !std::isfinite(point.slew)
            || !(point.slew > 0))
            throw Error("output curve: point " + std::to_string(i) + " needs a load of 0 or more, a finite delay and a positive slew");
        if (i > 0 && !(point.load > points_[i - 1].load))
            throw Error("output curve: load " + std::to_string(point.load) + " F is given twice");
    }
}

OutputPoint OutputCurve::at(double load) const
{
    if (points_.empty())
        throw Error("output curve: no points");
    if (points_.size() == 1 || load <= points_.front().load)
        return {load, points_.front().delay, points_.front().slew};

    // beyond the last load, the last segment's rise and never a fall
    const OutputPoint& before = points_[points_.size() - 2];
    const OutputPoint& last = points_.back();
    if (load > last.load) {
        double run = (load - last.load) / (last.load - before.load);
        return {load, last.delay + run * std::max(0.0, last.delay - before.delay), last.slew + run * std::max(0.0, last.slew - before.slew)};
    }

    // the segment that holds the load
    size_t i = 1;
    while (load > points_[i].load)
        ++i;
    const OutputPoint& a = points_[i - 1];
    const OutputPoint& b = points_[i];
    double share = (load - a.load) / (b.load - a.load);
    return {load, a.delay + share * (b.delay - a.delay), a.slew + share * (b.slew - a.slew)};
}

SettlePrediction::SettlePrediction(const OutputCurve& any) : fastInput(0), slowInput(1), fast(any), slow(any) {}

SettlePrediction::SettlePrediction(double fastInput, OutputCurve fast, double slowInput, OutputCurve slow)
    : fastInput(fastInput), slowInput(slowInput), fast(std::move(fast)), slow(std::move(slow))
{
    if (!(fastInput > 0) || !(slowInput > fastInput) || !std::isfinite(slowInput))
        throw Error("settle prediction: needs 0 < fast slew < slow slew, got " + std::to_string(fastInput) + " and " +
                    std::to_string(slowInput));
}

OutputPoint SettlePrediction::at(double inputSlew, double load) const
{
    OutputPoint atFast = fast.at(load);
    if (inputSlew <= fastInput)
        return atFast;
    OutputPoint atSlow = slow.at(load);
    double share = (inputSlew - fastInput) / (slowInput - fastInput);
    auto between = [share](double a, double b) { return std::max(a + share * (b - a), std::min(a, b)); };
    return {load, between(atFast.delay, atSlow.delay), between(atFast.slew, atSlow.slew)};
}

std::vector<double> geometric(double first, double last, int count) {
    if (count < 2)
        throw Error("geometric grid: needs at least 2 points, got " + std::to_string(count));
    if (!std::isfinite(first) || !std::isfinite(last) || first <= 0 || last <= first)
        throw Error("geometric grid: needs 0 < first < last, got " + std::to_string(first) + " and " +
                    std::to_string(last));

    std::vector<double> points(static_cast<std::size_t>(count));
    const double ratio = std::log(last / first) / (count - 1);
    for (int i = 0; i < count; ++i)
        points[static_cast<std::size_t>(i)] = first * std::exp(ratio * i);

    // pin the ends to the exact figures asked for
    points.front() = first;
    points.back() = last;
    return points;
}

std::vector<double> trainingSlews() { return geometric(7e-12, 800e-12, 9); }

std::vector<double> trainingLoads(double topLoad) {
    checkTopLoad(topLoad);
    return geometric(0.5e-15, 1.25 * topLoad, 8);
}

std::vector<double> indexSlews() { return geometric(10e-12, 640e-12, 8); }

std::vector<double> indexLoads(double topLoad) {
    checkTopLoad(topLoad);
    return geometric(1e-15, topLoad, 8);
}

// An index of n slews and m loads (at least 5 each) gives 2 * (min(n, m) - 1) + 6 points, which is
// 20 for the 8 x 8 Liberty index. Of k intervals, the middle one is (k - 1) / 2 (interval 3 of 7).
// The last slew interval takes loads from the first, middle and second-to-last load intervals,
// because a point in the last load interval would repeat the log midpoint of the last diagonal
// cell. On an index that is not square a later point can still land on a diagonal one, and such
// a repeat is dropped, so the count can be lower there.
std::vector<std::pair<double, double>> holdoutPoints(const std::vector<double>& slews,
                                                     const std::vector<double>& loads) {
    checkIndexAxis(slews, "slew");
    checkIndexAxis(loads, "load");

    std::vector<std::pair<double, double>> points;
    auto add = [&points](double slew, double load) {
        const bool repeated = std::any_of(points.begin(), points.end(), [&](const auto& point) {
            return isAmong(slew, {point.first}) && isAmong(load, {point.second});
        });
        if (!repeated)
            points.emplace_back(slew, load);
    };

    // midpoints along the diagonal
    const std::size_t slewIntervals = slews.size() - 1;
    const std::size_t loadIntervals = loads.size() - 1;
    const std::size_t diagonal = std::min(slewIntervals, loadIntervals);
    for (std::size_t i = 0; i < diagonal; ++i) {
        add(logMidpoint(slews, i), logMidpoint(loads, i));
        add(linearMidpoint(slews, i), linearMidpoint(loads, i));
    }

    // last slew interval
    const double lastSlew = logMidpoint(slews, slewIntervals - 1);
    for (std::size_t interval : {std::size_t{0}, (loadIntervals - 1) / 2, loadIntervals - 2})
        add(lastSlew, logMidpoint(loads, interval));

    // last load interval
    const double lastLoad = linearMidpoint(loads, loadIntervals - 1);
    for (std::size_t interval : {std::size_t{0}, (slewIntervals - 1) / 2, slewIntervals - 2})
        add(logMidpoint(slews, interval), lastLoad);

    return points;
}

}  // namespace imtau::cells
