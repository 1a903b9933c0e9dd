// Grid checks
#include "cells/grid.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <vector>

using namespace imtau::cells;

TEST(CellsFitGrid, GeometricEndsAndRatio) {
    const std::vector<double> slews = trainingSlews();
    ASSERT_EQ(slews.size(), 9u);
    EXPECT_EQ(slews.front(), 7e-12);
    EXPECT_EQ(slews.back(), 800e-12);
    for (std::size_t i = 2; i < slews.size(); ++i)
        EXPECT_NEAR(slews[i] / slews[i - 1], slews[1] / slews[0], 1e-12);

    const double top = 150e-15;
    const std::vector<double> loads = trainingLoads(top);
    ASSERT_EQ(loads.size(), 8u);
    EXPECT_EQ(loads.front(), 0.5e-15);
    EXPECT_DOUBLE_EQ(loads.back(), 1.25 * top);

    const std::vector<double> index = indexSlews();
    ASSERT_EQ(index.size(), 8u);
    EXPECT_EQ(index.front(), 10e-12);
    EXPECT_EQ(index.back(), 640e-12);
    EXPECT_NEAR(index[1] / index[0], std::pow(64.0, 1.0 / 7), 1e-12);

    const std::vector<double> indexLoad = indexLoads(top);
    ASSERT_EQ(indexLoad.size(), 8u);
    EXPECT_EQ(indexLoad.front(), 1e-15);
    EXPECT_EQ(indexLoad.back(), top);

    EXPECT_THROW(geometric(1.0, 2.0, 1), imtau::Error);
    EXPECT_THROW(geometric(0.0, 2.0, 4), imtau::Error);
    EXPECT_THROW(geometric(2.0, 1.0, 4), imtau::Error);
    EXPECT_THROW(indexLoads(0.5e-15), imtau::Error);
}

TEST(CellsFitGrid, IndexNeverHitsTraining) {
    for (double top : {20e-15, 150e-15, 600e-15}) {
        for (double slew : indexSlews())
            EXPECT_FALSE(isAmong(slew, trainingSlews()));
        for (double load : indexLoads(top))
            EXPECT_FALSE(isAmong(load, trainingLoads(top))) << "top load " << top;
    }
}

TEST(CellsFitGrid, IsAmongUsesRelativeTolerance) {
    EXPECT_TRUE(isAmong(1e-12 * (1 + 5e-7), {3e-12, 1e-12}));
    EXPECT_FALSE(isAmong(1e-12 * (1 + 5e-6), {3e-12, 1e-12}));
    EXPECT_FALSE(isAmong(1e-12, {}));
}

TEST(CellsFitGrid, HoldoutPointsForTheLibertyIndex) {
    const double top = 150e-15;
    const std::vector<double> slews = indexSlews();
    const std::vector<double> loads = indexLoads(top);
    const auto points = holdoutPoints(slews, loads);
    std::cout << "hold-out points for a " << top * 1e15 << " fF top load: " << points.size() << '\n';
    ASSERT_EQ(points.size(), 20u);

    for (std::size_t k = 0; k < points.size(); ++k) {
        const auto [slew, load] = points[k];
        std::cout << "  " << slew * 1e12 << " ps, " << load * 1e15 << " fF\n";

        // inside the index domain
        EXPECT_GT(slew, slews.front());
        EXPECT_LT(slew, slews.back());
        EXPECT_GT(load, loads.front());
        EXPECT_LT(load, loads.back());

        // off the index and the training grid
        EXPECT_FALSE(isAmong(slew, slews));
        EXPECT_FALSE(isAmong(load, loads));
        EXPECT_FALSE(isAmong(slew, trainingSlews()));
        EXPECT_FALSE(isAmong(load, trainingLoads(top)));

        // distinct from every other point
        for (std::size_t other = 0; other < k; ++other)
            EXPECT_FALSE(isAmong(slew, {points[other].first}) && isAmong(load, {points[other].second}))
                << "points " << other << " and " << k << " coincide";
    }

    // last slew and last load intervals
    int lastSlew = 0, lastLoad = 0;
    for (const auto& [slew, load] : points) {
        lastSlew += slew > slews[6] ? 1 : 0;
        lastLoad += load > loads[6] ? 1 : 0;
    }
    EXPECT_EQ(lastSlew, 2 + 3);
    EXPECT_EQ(lastLoad, 2 + 3);
}

TEST(CellsFitGrid, HoldoutCountForOtherSizes) {
    const auto square = holdoutPoints(geometric(10e-12, 640e-12, 6), geometric(1e-15, 100e-15, 6));
    EXPECT_EQ(square.size(), 2u * 5 + 6);

    EXPECT_THROW(holdoutPoints(geometric(10e-12, 640e-12, 4), geometric(1e-15, 100e-15, 8)), imtau::Error);
}
