// Shares of the per-arc error bar
#include "util/error_shares.hh"

#include <gtest/gtest.h>

#include <cstdio>

using namespace imtau;

namespace {

constexpr double ps = 1e-12;

}  // namespace

// the model, interpolation and time-step shares fit within 5% or 2 ps, at every size of figure
TEST(ErrorShares, SumWithinTheArcBar)
{
    double fractions = modelShare.fraction + interpolationShare.fraction + timeStepShare.fraction;
    double floors = modelShare.floor + interpolationShare.floor + timeStepShare.floor;
    std::printf("  shares add up to %.3g%% or %.3g ps against %.3g%% or %.3g ps\n", fractions * 100, floors / ps, arcBar.fraction * 100,
                arcBar.floor / ps);
    EXPECT_DOUBLE_EQ(arcBar.fraction, 0.05);
    EXPECT_DOUBLE_EQ(arcBar.floor, 2 * ps);
    EXPECT_LE(fractions, arcBar.fraction);
    EXPECT_LE(floors, arcBar.floor);

    // each share turns from its floor to its fraction at 40 ps, so the sum holds on both sides
    for (double figure : {0.0, 1 * ps, 39.9 * ps, 40 * ps, 40.1 * ps, 300 * ps, 5000 * ps, -120 * ps}) {
        double spent = modelShare.of(figure) + interpolationShare.of(figure) + timeStepShare.of(figure);
        EXPECT_LE(spent, arcBar.of(figure) * (1 + 1e-12)) << figure;
    }
}

TEST(ErrorShares, EachShareJustEitherSideOfFortyPicoseconds)
{
    EXPECT_DOUBLE_EQ(modelShare.of(39.9 * ps), 1.4 * ps);
    EXPECT_DOUBLE_EQ(modelShare.of(40.1 * ps), 0.035 * 40.1 * ps);
    EXPECT_DOUBLE_EQ(modelShare.of(-40.1 * ps), 0.035 * 40.1 * ps);
    EXPECT_DOUBLE_EQ(interpolationShare.of(39.9 * ps), 0.2 * ps);
    EXPECT_DOUBLE_EQ(interpolationShare.of(40.1 * ps), 0.005 * 40.1 * ps);
    EXPECT_DOUBLE_EQ(timeStepShare.of(39.9 * ps), 0.2 * ps);
    EXPECT_DOUBLE_EQ(timeStepShare.of(40.1 * ps), 0.005 * 40.1 * ps);
}
