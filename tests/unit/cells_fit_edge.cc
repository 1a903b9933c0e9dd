// Edge fit checks
#include "cells/edge_fit.hh"
#include "cells/grid.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

using namespace imtau::cells;

namespace {

constexpr double tp0 = 9e-12;
constexpr double cin = 3.2e-15;
constexpr double topLoad = 120e-15;

std::vector<Sample> gridOf(const std::function<double(double, double)>& truth) {
    std::vector<Sample> samples;
    for (double slew : trainingSlews())
        for (double load : trainingLoads(topLoad))
            samples.push_back({slew, load, truth(slew, load)});
    return samples;
}

double curved(double slew, double load) {
    const double effort = load / cin;
    const double sigma = slew / tp0;
    return tp0 * (0.8 + 1.3 * effort + 0.25 * sigma + 0.4 * std::sqrt(sigma * effort) - 0.02 * std::log(1 + effort));
}

std::string messageOf(const std::function<void()>& action) {
    try {
        action();
    } catch (const imtau::Error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(CellsFitEdge, RecoversEffortLine) {
    const double g = 1.37, p = 0.91;
    const EdgeFit fit = fitEdge(gridOf([&](double, double load) { return tp0 * (p + g * load / cin); }), tp0, cin);
    std::cout << "fitted g " << fit.g << ", p " << fit.p << '\n';

    EXPECT_NEAR(fit.g, g, 1e-6);
    EXPECT_NEAR(fit.p, p, 1e-6);
    ASSERT_EQ(fit.residual.size(), 9u);
    for (const auto& row : fit.residual) {
        ASSERT_EQ(row.size(), 8u);
        for (double value : row)
            EXPECT_NEAR(value, 0.0, 1e-9);
    }
}

TEST(CellsFitEdge, InterpolatesCurvedTrainingPoints) {
    const std::vector<Sample> training = gridOf(curved);
    const EdgeFit fit = fitEdge(training, tp0, cin);
    std::cout << "curved data: g " << fit.g << ", p " << fit.p << '\n';

    for (const auto& sample : training)
        EXPECT_NEAR(evaluate(fit, tp0, cin, sample.slew, sample.load), sample.value, 1e-12 * sample.value)
            << "at " << sample.slew << " s, " << sample.load << " F";
}

TEST(CellsFitEdge, MinimaxBalancesTheFastestSlews) {
    // The effort line cannot follow the bend, so its largest scaled errors at the two
    // fastest slews must come out level to a few parts in a thousand.
    const std::vector<Sample> training = gridOf(curved);
    const EdgeFit fit = fitEdge(training, tp0, cin);
    const std::vector<double> slews = trainingSlews();
    double high = 0, low = 0;
    for (const auto& sample : training) {
        if (sample.slew > slews[1] * 1.001)
            continue;
        const double line = tp0 * (fit.p + fit.g * sample.load / cin);
        const double scaled = (sample.value - line) / allowedModelError(sample.value);
        high = std::max(high, scaled);
        low = std::min(low, scaled);
    }
    std::cout << "scaled line error at the fastest slews: " << low << " to " << high << '\n';
    EXPECT_NEAR(high, -low, 5e-3 * high);
}

TEST(CellsFitEdge, RefusesToExtrapolate) {
    const EdgeFit fit = fitEdge(gridOf(curved), tp0, cin);
    const std::vector<double> slews = trainingSlews();
    const std::vector<double> loads = trainingLoads(topLoad);
    const double slew = slews[4], load = loads[3];

    EXPECT_NO_THROW(evaluate(fit, tp0, cin, slews.front() * (1 - 1e-10), load));
    EXPECT_NO_THROW(evaluate(fit, tp0, cin, slews.back() * (1 + 1e-10), load));
    EXPECT_NO_THROW(evaluate(fit, tp0, cin, slew, loads.front() * (1 - 1e-10)));
    EXPECT_NO_THROW(evaluate(fit, tp0, cin, slew, loads.back() * (1 + 1e-10)));

    std::cout << "below the span: " << messageOf([&] { evaluate(fit, tp0, cin, slews.front() * (1 - 1e-8), load); })
              << '\n';
    EXPECT_THROW(evaluate(fit, tp0, cin, slews.front() * (1 - 1e-8), load), imtau::Error);
    EXPECT_THROW(evaluate(fit, tp0, cin, slews.back() * (1 + 1e-8), load), imtau::Error);
    EXPECT_THROW(evaluate(fit, tp0, cin, slew, loads.front() * (1 - 1e-8)), imtau::Error);
    EXPECT_THROW(evaluate(fit, tp0, cin, slew, loads.back() * (1 + 1e-8)), imtau::Error);
}

TEST(CellsFitEdge, ScalesWithTheCallersTp0) {
    const EdgeFit fit = fitEdge(gridOf(curved), tp0, cin);
    const std::vector<double> slews = trainingSlews();
    const std::vector<double> loads = trainingLoads(topLoad);
    EXPECT_EQ(fit.tp0, tp0);

    // take a point between knots on both axes
    const double slew = std::sqrt(slews[4] * slews[5]);
    const double load = std::sqrt(loads[3] * loads[4]);
    const double single = evaluate(fit, tp0, cin, slew, load);
    const double doubled = evaluate(fit, 2 * tp0, cin, slew, load);
    std::cout << "off the knots: " << single * 1e12 << " ps at tp0, " << doubled * 1e12 << " ps at twice tp0\n";
    EXPECT_EQ(doubled, 2 * single);

    // stay on the knots at either end of the slew span
    const double top = slews.back() * (1 - 1e-6);
    const double bottom = slews.front() * (1 + 1e-6);
    EXPECT_NO_THROW(evaluate(fit, 2 * tp0, cin, top, load));
    EXPECT_NO_THROW(evaluate(fit, 0.5 * tp0, cin, top, load));
    EXPECT_NO_THROW(evaluate(fit, 2 * tp0, cin, bottom, load));
    EXPECT_EQ(evaluate(fit, 2 * tp0, cin, top, load), 2 * evaluate(fit, tp0, cin, top, load));
}

TEST(CellsFitEdge, SlowerUnitScalesEveryIndexPoint) {
    // The slew axis stays on the fit's own tp0, so a unit 1.94 times slower must not move the
    // fastest index slew (10 ps) below the first training slew (7 ps), as 10 / 1.94 would.
    const EdgeFit fit = fitEdge(gridOf(curved), tp0, cin);
    const double factor = 1.94;
    const double slower = factor * tp0;
    const std::vector<double> slews = indexSlews();
    const std::vector<double> loads = indexLoads(topLoad);
    ASSERT_EQ(slews.size(), 8u);
    ASSERT_EQ(loads.size(), 8u);
    ASSERT_DOUBLE_EQ(loads.back(), topLoad);

    // compare at every index point
    double worst = 0;
    for (double slew : slews)
        for (double load : loads) {
            double base = 0, scaled = 0;
            ASSERT_NO_THROW(base = evaluate(fit, tp0, cin, slew, load)) << slew << " s, " << load << " F";
            ASSERT_NO_THROW(scaled = evaluate(fit, slower, cin, slew, load)) << slew << " s, " << load << " F";
            const double deviation = std::abs(scaled / (factor * base) - 1);
            worst = std::max(worst, deviation);
            EXPECT_LE(deviation, 1e-12) << "at " << slew * 1e12 << " ps, " << load * 1e15 << " fF";
        }
    std::cout << "64 index points at " << factor << " x tp0: worst relative deviation from " << factor << " x "
              << worst << '\n';

    // keep the fitted span at the slower unit
    const std::vector<double> trained = trainingSlews();
    EXPECT_NO_THROW(evaluate(fit, slower, cin, trained.front() * (1 - 1e-10), loads[3]));
    EXPECT_THROW(evaluate(fit, slower, cin, trained.front() * (1 - 1e-8), loads[3]), imtau::Error);
    EXPECT_THROW(evaluate(fit, slower, cin, trained.back() * (1 + 1e-8), loads[3]), imtau::Error);
}

TEST(CellsFitEdge, RefusesAFitWithoutTp0) {
    const EdgeFit good = fitEdge(gridOf(curved), tp0, cin);
    const double slew = 100e-12, load = 20e-15;
    ASSERT_NO_THROW(evaluate(good, tp0, cin, slew, load));

    for (double bad : {0.0, -tp0, std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
        EdgeFit fit = good;
        fit.tp0 = bad;
        const std::string message = messageOf([&] { evaluate(fit, tp0, cin, slew, load); });
        std::cout << "fit tp0 " << bad << ": " << message << '\n';
        EXPECT_NE(message.find("tp0"), std::string::npos);
        EXPECT_THROW(toJson(fit), imtau::Error);
    }
}

TEST(CellsFitEdge, AllowedErrorAroundTheCrossover) {
    const double below = 40e-12 * (1 - 1e-6);
    const double above = 40e-12 * (1 + 1e-6);
    EXPECT_DOUBLE_EQ(allowedModelError(below), 1.4e-12);
    EXPECT_DOUBLE_EQ(allowedModelError(above), 0.035 * above);
    EXPECT_GT(allowedModelError(above), 1.4e-12);
    EXPECT_DOUBLE_EQ(allowedModelError(-above), 0.035 * above);
    EXPECT_DOUBLE_EQ(allowedModelError(0.0), 1.4e-12);
}

TEST(CellsFitEdge, JudgePicksTheWorstInEitherOrder) {
    const EdgeFit fit = fitEdge(gridOf([](double, double load) { return tp0 * (0.5 + 0.2 * load / cin); }), tp0, cin);
    const double slew = 50e-12;

    // keep both measured values under 40 ps, where the allowed error is 1.4 ps
    const double nearLoad = 2e-15, farLoad = 5e-15;
    const Sample small{slew, nearLoad, evaluate(fit, tp0, cin, slew, nearLoad) + 0.5 * 1.4e-12};
    const Sample large{slew, farLoad, evaluate(fit, tp0, cin, slew, farLoad) - 2.0 * 1.4e-12};
    ASSERT_LT(large.value, 40e-12);

    for (const auto& holdout : {std::vector<Sample>{small, large}, std::vector<Sample>{large, small}}) {
        const HoldoutResult result = judge(fit, tp0, cin, holdout);
        EXPECT_NEAR(result.worstRatio, 2.0, 1e-6);
        EXPECT_DOUBLE_EQ(result.worst.load, farLoad);
        EXPECT_DOUBLE_EQ(result.worst.value, large.value);
        EXPECT_NEAR(result.modelled, large.value + 2.0 * 1.4e-12, 1e-18);
    }

    EXPECT_THROW(judge(fit, tp0, cin, {}), imtau::Error);
}

TEST(CellsFitEdge, RefusesBrokenTrainingGrids) {
    const std::vector<Sample> full = gridOf(curved);
    ASSERT_NO_THROW(fitEdge(full, tp0, cin));

    std::vector<Sample> missing = full;
    missing.erase(missing.begin() + 17);
    const std::string missingMessage = messageOf([&] { fitEdge(missing, tp0, cin); });
    std::cout << "missing point: " << missingMessage << '\n';
    EXPECT_NE(missingMessage.find("no point"), std::string::npos);

    std::vector<Sample> duplicated = full;
    duplicated.push_back(full[30]);
    const std::string duplicateMessage = messageOf([&] { fitEdge(duplicated, tp0, cin); });
    std::cout << "duplicate point: " << duplicateMessage << '\n';
    EXPECT_NE(duplicateMessage.find("twice"), std::string::npos);

    std::vector<Sample> notANumber = full;
    notANumber[5].value = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(fitEdge(notANumber, tp0, cin), imtau::Error);

    std::vector<Sample> infinite = full;
    infinite[6].value = std::numeric_limits<double>::infinity();
    EXPECT_THROW(fitEdge(infinite, tp0, cin), imtau::Error);

    std::vector<Sample> negative = full;
    negative[7].value = -1e-12;
    EXPECT_THROW(fitEdge(negative, tp0, cin), imtau::Error);

    // cut to two slews
    std::vector<Sample> narrow;
    const std::vector<double> slews = trainingSlews();
    for (const auto& sample : full)
        if (sample.slew < slews[2] * 0.999)
            narrow.push_back(sample);
    EXPECT_THROW(fitEdge(narrow, tp0, cin), imtau::Error);

    EXPECT_THROW(fitEdge({}, tp0, cin), imtau::Error);
    EXPECT_THROW(fitEdge(full, 0.0, cin), imtau::Error);
    EXPECT_THROW(fitEdge(full, tp0, -cin), imtau::Error);
}

TEST(CellsFitEdge, AcceptsTheGridInAnyOrder) {
    std::vector<Sample> shuffled = gridOf(curved);
    const EdgeFit ordered = fitEdge(shuffled, tp0, cin);
    std::reverse(shuffled.begin(), shuffled.end());
    std::swap(shuffled[3], shuffled[40]);
    const EdgeFit reordered = fitEdge(shuffled, tp0, cin);

    EXPECT_EQ(ordered.g, reordered.g);
    EXPECT_EQ(ordered.p, reordered.p);
    EXPECT_EQ(ordered.residual, reordered.residual);
}

TEST(CellsFitEdge, JsonRoundTripIsExact) {
    const EdgeFit fit = fitEdge(gridOf(curved), tp0, cin);
    const std::string text = toJson(fit).dump();
    const EdgeFit back = edgeFitFromJson(nlohmann::json::parse(text), "round-trip.json");

    EXPECT_EQ(back.tp0, fit.tp0);
    EXPECT_EQ(back.g, fit.g);
    EXPECT_EQ(back.p, fit.p);
    EXPECT_EQ(back.logSigma, fit.logSigma);
    EXPECT_EQ(back.logEffort, fit.logEffort);
    EXPECT_EQ(back.residual, fit.residual);
    EXPECT_EQ(evaluate(back, tp0, cin, 100e-12, 20e-15), evaluate(fit, tp0, cin, 100e-12, 20e-15));
}

TEST(CellsFitEdge, GarbledJsonNamesTheFile) {
    const nlohmann::json good = toJson(fitEdge(gridOf(curved), tp0, cin));

    nlohmann::json noG = good;
    noG.erase("g");
    const std::string noGMessage = messageOf([&] { edgeFitFromJson(noG, "cells.json"); });
    std::cout << "missing g: " << noGMessage << '\n';
    EXPECT_NE(noGMessage.find("cells.json"), std::string::npos);
    EXPECT_NE(noGMessage.find("g"), std::string::npos);

    nlohmann::json noTp0 = good;
    noTp0.erase("tp0");
    const std::string noTp0Message = messageOf([&] { edgeFitFromJson(noTp0, "cells.json"); });
    std::cout << "missing tp0: " << noTp0Message << '\n';
    EXPECT_NE(noTp0Message.find("cells.json"), std::string::npos);
    EXPECT_NE(noTp0Message.find("tp0"), std::string::npos);

    nlohmann::json zeroTp0 = good;
    zeroTp0["tp0"] = 0.0;
    EXPECT_THROW(edgeFitFromJson(zeroTp0, "cells.json"), imtau::Error);

    nlohmann::json shortRow = good;
    shortRow["residual"][2].erase(3);
    const std::string shortMessage = messageOf([&] { edgeFitFromJson(shortRow, "cells.json"); });
    std::cout << "short residual row: " << shortMessage << '\n';
    EXPECT_NE(shortMessage.find("cells.json"), std::string::npos);

    nlohmann::json textValue = good;
    textValue["p"] = "0.9";
    EXPECT_THROW(edgeFitFromJson(textValue, "cells.json"), imtau::Error);

    nlohmann::json missingRow = good;
    missingRow["residual"].erase(0);
    EXPECT_THROW(edgeFitFromJson(missingRow, "cells.json"), imtau::Error);

    nlohmann::json unsorted = good;
    std::swap(unsorted["log_effort"][0], unsorted["log_effort"][1]);
    EXPECT_THROW(edgeFitFromJson(unsorted, "cells.json"), imtau::Error);

    EXPECT_THROW(edgeFitFromJson(nlohmann::json::array(), "cells.json"), imtau::Error);
}
