// Table lookup tests
#include "liberty/library.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <limits>

namespace liberty = imtau::liberty;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

// Slews 10, 20, 40 ps; loads 1, 2, 4 fF; values in ps, all nine different:
//            1 fF   2 fF   4 fF
//   10 ps     1      2      4
//   20 ps     3      5      8
//   40 ps     6      9     13
liberty::Table sample() {
    liberty::Table table;
    table.slews = {10 * ps, 20 * ps, 40 * ps};
    table.loads = {1 * fF, 2 * fF, 4 * fF};
    table.values = {{1 * ps, 2 * ps, 4 * ps}, {3 * ps, 5 * ps, 8 * ps}, {6 * ps, 9 * ps, 13 * ps}};
    return table;
}

void expectFailure(const liberty::Table& table, double slew, double load, const char* what) {
    try {
        double value = liberty::bilinear(table, slew, load);
        ADD_FAILURE() << what << ": no error, value " << value;
    } catch (const imtau::Error& error) {
        std::cout << what << ": " << error.what() << '\n';
    }
}

}  // namespace

TEST(LibertyBilinear, OffGridInBothAxes) {
    // 12.5 ps is 1/4 of the way from 10 to 20 ps, 1.75 fF is 3/4 of the way from 1 to 2 fF:
    // 0.75*0.25*1 + 0.25*0.25*3 + 0.25*0.75*5 + 0.75*0.75*2 = 0.1875 + 0.1875 + 0.9375 + 1.125 = 2.4375 ps
    double value = liberty::bilinear(sample(), 12.5 * ps, 1.75 * fF);
    std::cout << "at 12.5 ps, 1.75 fF: " << value / ps << " ps\n";
    EXPECT_NEAR(value, 2.4375 * ps, 1e-9 * ps);
}

TEST(LibertyBilinear, LastIntervalOfEachAxis) {
    // 30 ps is halfway from 20 to 40 ps and 3 fF halfway from 2 to 4 fF: (5 + 8 + 9 + 13) / 4 = 8.75 ps
    EXPECT_NEAR(liberty::bilinear(sample(), 30 * ps, 3 * fF), 8.75 * ps, 1e-9 * ps);

    // 35 ps is 3/4 from 20 to 40 ps at 1 fF: 3 + 0.75 * (6 - 3) = 5.25 ps
    EXPECT_NEAR(liberty::bilinear(sample(), 35 * ps, 1 * fF), 5.25 * ps, 1e-9 * ps);

    // 3.5 fF is 3/4 from 2 to 4 fF at 10 ps: 2 + 0.75 * (4 - 2) = 3.5 ps
    EXPECT_NEAR(liberty::bilinear(sample(), 10 * ps, 3.5 * fF), 3.5 * ps, 1e-9 * ps);

    // the far corner itself
    EXPECT_NEAR(liberty::bilinear(sample(), 40 * ps, 4 * fF), 13 * ps, 1e-9 * ps);
    std::cout << "last intervals agree\n";
}

TEST(LibertyBilinear, ExactlyAtGridPoints) {
    liberty::Table table = sample();
    for (std::size_t i = 0; i < 3; ++i)
        for (std::size_t j = 0; j < 3; ++j)
            EXPECT_NEAR(liberty::bilinear(table, table.slews[i], table.loads[j]), table.values[i][j], 1e-9 * ps)
                << "row " << i << " column " << j;
    std::cout << "grid points reproduced\n";
}

TEST(LibertyBilinear, EdgeOfRange) {
    liberty::Table table = sample();

    // within a relative 1e-9 of either end: clamped to it
    EXPECT_NEAR(liberty::bilinear(table, 40 * ps * (1 + 1e-10), 4 * fF), 13 * ps, 1e-9 * ps);
    EXPECT_NEAR(liberty::bilinear(table, 10 * ps, 1 * fF * (1 - 1e-10)), 1 * ps, 1e-9 * ps);

    // just past it: an error
    expectFailure(table, 40 * ps * (1 + 1e-8), 4 * fF, "slew above");
    expectFailure(table, 10 * ps * (1 - 1e-8), 1 * fF, "slew below");
    expectFailure(table, 20 * ps, 4 * fF * (1 + 1e-8), "load above");
    expectFailure(table, 20 * ps, 1 * fF * (1 - 1e-8), "load below");
    expectFailure(table, std::numeric_limits<double>::quiet_NaN(), 1 * fF, "slew NaN");
}

TEST(LibertyBilinear, GarbledTablesFail) {
    liberty::Table table = sample();
    table.slews = {10 * ps, 40 * ps, 20 * ps};
    expectFailure(table, 15 * ps, 1.5 * fF, "unsorted slews");

    table = sample();
    table.loads = {1 * fF, 2 * fF, 2 * fF};
    expectFailure(table, 15 * ps, 1.5 * fF, "repeated load");

    table = sample();
    table.values.pop_back();
    expectFailure(table, 15 * ps, 1.5 * fF, "missing row");

    table = sample();
    table.values[1].pop_back();
    expectFailure(table, 15 * ps, 1.5 * fF, "short row");

    table = sample();
    table.slews = {10 * ps};
    table.values = {{1 * ps, 2 * ps, 4 * ps}};
    expectFailure(table, 10 * ps, 1.5 * fF, "one slew");

    table = sample();
    table.loads[1] = std::numeric_limits<double>::infinity();
    expectFailure(table, 15 * ps, 1.5 * fF, "infinite load");
}

TEST(LibertyAllowedError, CrossoverAt40ps) {
    // 0.5% of 40 ps is 0.2 ps, so the floor holds below and the share above.
    EXPECT_DOUBLE_EQ(liberty::allowedInterpolationError(39.9 * ps), 0.2 * ps);
    EXPECT_DOUBLE_EQ(liberty::allowedInterpolationError(40.1 * ps), 0.2005 * ps);
    EXPECT_DOUBLE_EQ(liberty::allowedInterpolationError(-40.1 * ps), 0.2005 * ps);
    EXPECT_DOUBLE_EQ(liberty::allowedInterpolationError(-39.9 * ps), 0.2 * ps);
    EXPECT_DOUBLE_EQ(liberty::allowedInterpolationError(0), 0.2 * ps);
    std::cout << "allowance at 40.1 ps: " << liberty::allowedInterpolationError(40.1 * ps) / ps << " ps\n";
}
