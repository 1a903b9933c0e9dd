// Index refinement
#include "liberty/detail.hh"
#include "liberty/library.hh"
#include "util/error.hh"
#include "util/error_shares.hh"

#include <algorithm>
#include <cmath>
#include <exception>
#include <set>
#include <sstream>

namespace imtau::liberty {

namespace {

// Check points within an index cell, as shares of each interval
constexpr double fractions[5] = {0, 0.25, 0.5, 0.75, 1};

struct Verdict {
    double ratio = 0;  // worst interpolation error over its allowance
    double slew = 0, load = 0;  // where it lies
    bool splitSlew = false, splitLoad = false;
};

// Judge bilinear interpolation over one index cell against the model itself.
Verdict judge(const Model& model, const std::string& where, const std::vector<double>& slews,
              const std::vector<double>& loads, const std::vector<std::vector<double>>& grid, std::size_t row,
              std::size_t column) {
    double s0 = slews[row], s1 = slews[row + 1];
    double l0 = loads[column], l1 = loads[column + 1];

    // Evaluate a 5 x 5 lattice
    double value[5][5];
    for (int a = 0; a < 5; ++a)
        for (int b = 0; b < 5; ++b) {
            bool cornerA = a == 0 || a == 4, cornerB = b == 0 || b == 4;
            if (cornerA && cornerB)
                value[a][b] = grid[row + a / 4][column + b / 4];
            else
                value[a][b] = detail::evaluate(model, s0 + fractions[a] * (s1 - s0), l0 + fractions[b] * (l1 - l0), where);
        }

    // Compare with bilinear and per-axis interpolation
    Verdict verdict;
    double slewRatio = 0, loadRatio = 0;
    for (int a = 0; a < 5; ++a)
        for (int b = 0; b < 5; ++b) {
            double x = fractions[a], y = fractions[b];
            double modelled = value[a][b];
            double allowed = allowedInterpolationError(modelled);
            double interpolated = (1 - x) * (1 - y) * value[0][0] + x * (1 - y) * value[4][0] + x * y * value[4][4] +
                                  (1 - x) * y * value[0][4];
            double ratio = std::fabs(interpolated - modelled) / allowed;
            if (ratio > verdict.ratio) {
                verdict.ratio = ratio;
                verdict.slew = s0 + x * (s1 - s0);
                verdict.load = l0 + y * (l1 - l0);
            }
            if (a != 0 && a != 4)
                slewRatio = std::max(slewRatio, std::fabs((1 - x) * value[0][b] + x * value[4][b] - modelled) / allowed);
            if (b != 0 && b != 4)
                loadRatio = std::max(loadRatio, std::fabs((1 - y) * value[a][0] + y * value[a][4] - modelled) / allowed);
        }

    // Split failing axes, else the worse one
    if (verdict.ratio > 1) {
        verdict.splitSlew = slewRatio > 1;
        verdict.splitLoad = loadRatio > 1;
        if (!verdict.splitSlew && !verdict.splitLoad) {
            if (slewRatio >= loadRatio)
                verdict.splitSlew = true;
            else
                verdict.splitLoad = true;
        }
    }
    return verdict;
}

// A point between a and b at their geometric mean, moved along the interval if it would land on a training value.
double midpoint(double a, double b, const std::vector<double>& avoid, const std::string& what) {
    double centre = std::sqrt(a * b);
    double span = std::log(b / a);
    for (int step = 0; step <= 8; ++step)
        for (int sign : {1, -1}) {
            if (step == 0 && sign < 0) continue;
            double candidate = centre * std::exp(sign * step * 0.05 * span);
            if (!(candidate > a && candidate < b)) continue;
            if (detail::isAmong(candidate, {a, b}) || detail::isAmong(candidate, avoid)) continue;
            return candidate;
        }
    throw Error(what + ": no point between " + detail::show(a) + " and " + detail::show(b) +
                " stays clear of the index and the training values");
}

}  // namespace

namespace detail {

std::string arcName(const Cell& cell, const OutputPin& pin, const TimingArc& arc) {
    std::string name = cell.name + " arc " + arc.relatedPin + " -> " + pin.name;
    if (!arc.when.empty()) name += " when " + arc.when;
    return name;
}

double evaluate(const Model& model, double slew, double load, const std::string& where) {
    std::string at = where + " at slew " + detail::show(slew) + " s, load " + detail::show(load) + " F";
    if (!model) throw Error(where + ": no model");
    double value = 0;
    try {
        value = model(slew, load);
    } catch (const std::exception& problem) {
        throw Error(at + ": " + problem.what());
    }
    if (!std::isfinite(value)) throw Error(at + ": the model gives " + detail::show(value));
    return value;
}

std::vector<TableModel> tablesOf(const TimingArc& arc) {
    return {{cellTable(RiseFall::Rise), &arc.cellRise},
            {cellTable(RiseFall::Fall), &arc.cellFall},
            {transitionTable(RiseFall::Rise), &arc.riseTransition},
            {transitionTable(RiseFall::Fall), &arc.fallTransition}};
}

}  // namespace detail

double allowedInterpolationError(double modelled) { return interpolationShare.of(modelled); }

Index refineIndex(const Cell& cell, const std::vector<double>& avoidSlews, const std::vector<double>& avoidLoads,
                  std::size_t maxPoints) {
    Index index{cell.slews, cell.loads};

    // Midpoints are geometric, so the starting index must be positive.
    detail::checkAxis(index.slews, cell.name + " slew index");
    detail::checkAxis(index.loads, cell.name + " load index");
    if (index.slews.front() <= 0 || index.loads.front() <= 0)
        throw Error(cell.name + ": the starting index must be positive to be refined");

    while (true) {
        std::set<std::size_t> slewSplits, loadSplits;
        Verdict worst;
        std::string worstWhere;

        // Judge every table
        for (const OutputPin& pin : cell.outputs)
            for (const TimingArc& arc : pin.arcs)
                for (const detail::TableModel& table : detail::tablesOf(arc)) {
                    std::string where = detail::arcName(cell, pin, arc) + " " + table.name;
                    std::vector<std::vector<double>> grid(index.slews.size(), std::vector<double>(index.loads.size()));
                    for (std::size_t i = 0; i < index.slews.size(); ++i)
                        for (std::size_t j = 0; j < index.loads.size(); ++j)
                            grid[i][j] = detail::evaluate(*table.model, index.slews[i], index.loads[j], where);

                    for (std::size_t i = 0; i + 1 < index.slews.size(); ++i)
                        for (std::size_t j = 0; j + 1 < index.loads.size(); ++j) {
                            Verdict verdict = judge(*table.model, where, index.slews, index.loads, grid, i, j);
                            if (verdict.splitSlew) slewSplits.insert(i);
                            if (verdict.splitLoad) loadSplits.insert(j);
                            if (verdict.ratio > worst.ratio) {
                                worst = verdict;
                                worstWhere = where;
                            }
                        }
                }
        if (slewSplits.empty() && loadSplits.empty()) return index;

        // Stop at the count limit
        auto limit = [&](const std::vector<double>& axis, const std::set<std::size_t>& splits, const char* name) {
            if (axis.size() + splits.size() <= maxPoints) return;
            throw Error(cell.name + ": the " + name + " index would need more than " + std::to_string(maxPoints) +
                        " points to keep interpolation within its share; worst is " + worstWhere + " at slew " +
                        detail::show(worst.slew) + " s, load " + detail::show(worst.load) + " F, " + detail::show(worst.ratio) +
                        " times the allowance");
        };
        limit(index.slews, slewSplits, "slew");
        limit(index.loads, loadSplits, "load");

        // Insert the midpoints
        auto split = [&](std::vector<double>& axis, const std::set<std::size_t>& splits,
                         const std::vector<double>& avoid, const char* name) {
            std::vector<double> refined;
            for (std::size_t i = 0; i < axis.size(); ++i) {
                refined.push_back(axis[i]);
                if (splits.count(i)) refined.push_back(midpoint(axis[i], axis[i + 1], avoid, cell.name + " " + name + " index"));
            }
            axis = refined;
        };
        split(index.slews, slewSplits, avoidSlews, "slew");
        split(index.loads, loadSplits, avoidLoads, "load");
    }
}

}  // namespace imtau::liberty
