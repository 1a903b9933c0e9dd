// Index refinement tests
#include "liberty/detail.hh"
#include "liberty/library.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace liberty = imtau::liberty;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

std::vector<double> geometric(double first, double last, int count) {
    std::vector<double> points;
    for (int i = 0; i < count; ++i) points.push_back(first * std::pow(last / first, double(i) / (count - 1)));
    return points;
}

// An inverter whose four tables come from one model, scaled apart
liberty::Cell inverter(const liberty::Model& model) {
    liberty::Cell cell;
    cell.name = "nokit_inv_1";
    cell.area = 3.6288;
    cell.inputs = {{"A", 2 * fF, 2.2 * fF}};
    liberty::OutputPin pin;
    pin.name = "Y";
    pin.function = "!A";
    pin.maxCapacitance = 100 * fF;
    pin.maxTransition = 640 * ps;
    liberty::TimingArc arc;
    arc.relatedPin = "A";
    arc.sense = "negative_unate";
    arc.cellRise = model;
    arc.cellFall = [model](double slew, double load) { return 0.8 * model(slew, load); };
    arc.riseTransition = [model](double slew, double load) { return 1.2 * model(slew, load); };
    arc.fallTransition = [model](double slew, double load) { return 0.9 * model(slew, load); };
    pin.arcs.push_back(arc);
    cell.outputs.push_back(pin);
    cell.slews = geometric(10 * ps, 640 * ps, 8);
    cell.loads = geometric(1 * fF, 100 * fF, 8);
    return cell;
}

// 5 ps + a sqrt(load) + b slew^2, 200 ps from the load term at 100 fF and 100 ps from the slew term at 640 ps
double curved(double slew, double load) {
    const double a = 200 * ps / std::sqrt(100 * fF);
    const double b = 100 * ps / (640 * ps * 640 * ps);
    return 5 * ps + a * std::sqrt(load) + b * slew * slew;
}

// Training grid, with the geometric midpoints of the starting index added so that every first split is moved
std::vector<double> avoidOf(const std::vector<double>& start, const std::vector<double>& training) {
    std::vector<double> avoid = training;
    for (std::size_t i = 0; i + 1 < start.size(); ++i) avoid.push_back(std::sqrt(start[i] * start[i + 1]));
    return avoid;
}

// Check interpolation over the refined index at the same interior points the refinement judges.
void expectWithinShare(const liberty::Model& model, const liberty::Index& index) {
    liberty::Table table;
    table.slews = index.slews;
    table.loads = index.loads;
    for (double slew : index.slews) {
        table.values.emplace_back();
        for (double load : index.loads) table.values.back().push_back(model(slew, load));
    }
    const double fractions[] = {0, 0.25, 0.5, 0.75, 1};
    double worst = 0;
    for (std::size_t i = 0; i + 1 < index.slews.size(); ++i)
        for (std::size_t j = 0; j + 1 < index.loads.size(); ++j)
            for (double x : fractions)
                for (double y : fractions) {
                    double slew = index.slews[i] + x * (index.slews[i + 1] - index.slews[i]);
                    double load = index.loads[j] + y * (index.loads[j + 1] - index.loads[j]);
                    double modelled = model(slew, load);
                    double ratio = std::fabs(liberty::bilinear(table, slew, load) - modelled) /
                                   liberty::allowedInterpolationError(modelled);
                    worst = std::max(worst, ratio);
                }
    std::cout << "  worst interpolation error: " << worst << " of its share\n";
    EXPECT_LE(worst, 1.0 + 1e-9);
}

void expectContains(const std::vector<double>& refined, const std::vector<double>& start) {
    for (double point : start)
        EXPECT_TRUE(std::find(refined.begin(), refined.end(), point) != refined.end()) << "lost " << point;
    for (std::size_t i = 1; i < refined.size(); ++i) EXPECT_LT(refined[i - 1], refined[i]);
}

void expectFailure(const liberty::Cell& cell, std::size_t maxPoints, const std::string& part) {
    try {
        liberty::Index index = liberty::refineIndex(cell, {}, {}, maxPoints);
        ADD_FAILURE() << "no error, " << index.slews.size() << " x " << index.loads.size() << " points";
    } catch (const imtau::Error& error) {
        std::cout << "  " << error.what() << '\n';
        EXPECT_NE(std::string(error.what()).find(cell.name), std::string::npos);
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

}  // namespace

TEST(LibertyRefine, CurvedModelGainsPointsUntilWithinShare) {
    liberty::Cell cell = inverter(curved);
    std::vector<double> avoidSlews = avoidOf(cell.slews, geometric(7 * ps, 800 * ps, 9));
    std::vector<double> avoidLoads = avoidOf(cell.loads, geometric(0.5 * fF, 125 * fF, 8));

    liberty::Index index = liberty::refineIndex(cell, avoidSlews, avoidLoads);
    std::cout << "refined to " << index.slews.size() << " slews x " << index.loads.size() << " loads\n";
    EXPECT_GT(index.slews.size(), cell.slews.size());
    EXPECT_GT(index.loads.size(), cell.loads.size());
    EXPECT_LE(index.slews.size(), liberty::maxIndexPoints);
    EXPECT_LE(index.loads.size(), liberty::maxIndexPoints);

    expectContains(index.slews, cell.slews);
    expectContains(index.loads, cell.loads);
    for (double slew : index.slews) EXPECT_FALSE(liberty::detail::isAmong(slew, avoidSlews)) << slew;
    for (double load : index.loads) EXPECT_FALSE(liberty::detail::isAmong(load, avoidLoads)) << load;

    for (const liberty::detail::TableModel& table : liberty::detail::tablesOf(cell.outputs[0].arcs[0])) {
        std::cout << " " << table.name << '\n';
        expectWithinShare(*table.model, index);
    }
}

TEST(LibertyRefine, LinearModelKeepsStartIndex) {
    liberty::Cell cell = inverter([](double slew, double load) { return 10 * ps + 0.3 * slew + 4e3 * load; });
    liberty::Index index = liberty::refineIndex(cell, {}, {});
    std::cout << "linear model: " << index.slews.size() << " x " << index.loads.size() << '\n';
    EXPECT_EQ(index.slews, cell.slews);
    EXPECT_EQ(index.loads, cell.loads);
}

TEST(LibertyRefine, SplitsOnlyTheCurvedAxis) {
    // curvature in slew only
    liberty::Cell cell = inverter([](double slew, double load) { return curved(slew, 1 * fF) + 4e3 * load; });
    liberty::Index index = liberty::refineIndex(cell, {}, {});
    std::cout << "slew curvature: " << index.slews.size() << " x " << index.loads.size() << '\n';
    EXPECT_GT(index.slews.size(), cell.slews.size());
    EXPECT_EQ(index.loads, cell.loads);

    // curvature in load only
    cell = inverter([](double slew, double load) { return curved(10 * ps, load) + 0.3 * slew; });
    index = liberty::refineIndex(cell, {}, {});
    std::cout << "load curvature: " << index.slews.size() << " x " << index.loads.size() << '\n';
    EXPECT_EQ(index.slews, cell.slews);
    EXPECT_GT(index.loads.size(), cell.loads.size());
}

TEST(LibertyRefine, SplitsTheWorseAxisWhenNeitherFailsAlone) {
    // On one 10-20 ps by 1-2 fF cell a quadratic errs by a quarter of its coefficient at the midpoint.
    // Values stay below 40 ps, so the share is 0.2 ps: 0.16 ps along one axis and 0.12 ps along the
    // other pass alone, and their sum of 0.28 ps at the centre fails.
    auto model = [](double slewWeight, double loadWeight) {
        return [slewWeight, loadWeight](double slew, double load) {
            return 4 * slewWeight * std::pow(slew / (10 * ps), 2) + 4 * loadWeight * std::pow(load / (1 * fF), 2);
        };
    };
    liberty::Cell cell = inverter(model(0.16 * ps, 0.12 * ps));
    cell.outputs[0].arcs[0].cellFall = cell.outputs[0].arcs[0].riseTransition =
        cell.outputs[0].arcs[0].fallTransition = [](double, double) { return 20 * ps; };
    cell.slews = {10 * ps, 20 * ps};
    cell.loads = {1 * fF, 2 * fF};
    liberty::Index index = liberty::refineIndex(cell, {}, {});
    std::cout << "slew heavier: " << index.slews.size() << " x " << index.loads.size() << '\n';
    EXPECT_EQ(index.slews.size(), 3u);
    EXPECT_EQ(index.loads.size(), 2u);

    cell.outputs[0].arcs[0].cellRise = model(0.12 * ps, 0.16 * ps);
    index = liberty::refineIndex(cell, {}, {});
    std::cout << "load heavier: " << index.slews.size() << " x " << index.loads.size() << '\n';
    EXPECT_EQ(index.slews.size(), 2u);
    EXPECT_EQ(index.loads.size(), 3u);
}

TEST(LibertyRefine, CountLimit) {
    liberty::Cell cell = inverter(curved);
    liberty::Index free = liberty::refineIndex(cell, {}, {});
    std::size_t needed = std::max(free.slews.size(), free.loads.size());
    std::cout << "curved model needs " << needed << " points\n";
    ASSERT_GT(needed, cell.slews.size());

    liberty::Index tight = liberty::refineIndex(cell, {}, {}, needed);
    EXPECT_EQ(tight.slews, free.slews);
    EXPECT_EQ(tight.loads, free.loads);
    expectFailure(cell, needed - 1, "more than " + std::to_string(needed - 1) + " points");
}

TEST(LibertyRefine, UnmeetableModelsFail) {
    std::cout << "oscillating model\n";
    expectFailure(inverter([](double slew, double) { return 50 * ps + 10 * ps * std::sin(2 * std::acos(-1.0) * slew / (3 * ps)); }),
                  liberty::maxIndexPoints, "more than 40 points");

    // A step can never be met; the interval around it narrows until it cannot be split or the count runs out.
    std::cout << "step model\n";
    expectFailure(inverter([](double slew, double) { return slew < 100 * ps ? 20 * ps : 60 * ps; }),
                  liberty::maxIndexPoints, "slew index");
}

TEST(LibertyRefine, ModelErrorNamesCellAndArc) {
    liberty::Cell cell = inverter(curved);
    cell.outputs[0].arcs[0].fallTransition = [](double slew, double) -> double {
        if (slew > 300 * ps) throw std::domain_error("slew beyond the fit");
        return 30 * ps;
    };
    std::cout << "throwing model\n";
    expectFailure(cell, liberty::maxIndexPoints, "arc A -> Y fall_transition");

    cell = inverter([](double, double) { return std::nan(""); });
    std::cout << "NaN model\n";
    expectFailure(cell, liberty::maxIndexPoints, "arc A -> Y cell_rise");
}

TEST(LibertyRefine, BadStartIndexFails) {
    liberty::Cell cell = inverter(curved);
    cell.slews = {10 * ps, 40 * ps, 20 * ps};
    std::cout << "unsorted slews\n";
    expectFailure(cell, liberty::maxIndexPoints, "slew index");

    cell = inverter(curved);
    cell.loads = {0, 10 * fF, 100 * fF};
    std::cout << "zero load\n";
    expectFailure(cell, liberty::maxIndexPoints, "positive");
}

TEST(LibertyRefine, TrainingValueInTinyIntervalFails) {
    // The only interval is 1e-7 wide relative, so every candidate point lies on the training value.
    liberty::Cell cell = inverter([](double slew, double) { return slew < 100 * ps ? 20 * ps : 60 * ps; });
    cell.slews = {100 * ps * (1 - 5e-8), 100 * ps * (1 + 5e-8)};
    cell.loads = {1 * fF, 2 * fF};
    try {
        liberty::refineIndex(cell, {100 * ps}, {});
        ADD_FAILURE() << "no error";
    } catch (const imtau::Error& error) {
        std::cout << "  " << error.what() << '\n';
        EXPECT_NE(std::string(error.what()).find("nokit_inv_1 slew index"), std::string::npos) << error.what();
        EXPECT_NE(std::string(error.what()).find("training values"), std::string::npos) << error.what();
    }
}
