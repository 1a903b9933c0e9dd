// Natural spline checks
#include "cells/spline.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <iostream>
#include <vector>

using imtau::cells::NaturalSpline;
using imtau::cells::TensorSpline;

TEST(CellsFitSpline, StraightLineIsReturnedExactly) {
    const std::vector<double> knots = {0.0, 0.7, 1.5, 3.2, 4.0};
    std::vector<double> values;
    for (double x : knots)
        values.push_back(2.0 * x - 1.0);
    const NaturalSpline spline(knots, values);

    for (double x : {0.0, 0.2, 0.7, 1.1, 2.9, 3.9, 4.0})
        EXPECT_NEAR(spline(x), 2.0 * x - 1.0, 1e-14) << "at " << x;
}

// Through (0, 0), (1, 1), (2, 0) with natural ends the middle curvature is
// M1 = 1.5 * (y0 - 2 y1 + y2) = -3, so on [0, 1] the spline is 1.5 x - 0.5 x^3
// and S(0.5) = 0.75 - 0.0625 = 0.6875. The right half mirrors it.
TEST(CellsFitSpline, ThreePointsByHand) {
    const NaturalSpline spline({0.0, 1.0, 2.0}, {0.0, 1.0, 0.0});
    EXPECT_NEAR(spline(0.5), 0.6875, 1e-15);
    EXPECT_NEAR(spline(1.5), 0.6875, 1e-15);
    EXPECT_DOUBLE_EQ(spline(1.0), 1.0);
    EXPECT_DOUBLE_EQ(spline(2.0), 0.0);
}

// Rows u = (1, 3, 2) and columns v = (2, 5, 3) on knots 0, 1, 2, values u_i * v_j,
// so the corners are 2, 3, 4 and 6. The tensor spline of a product is the product
// of the two splines:
//   u: M1 = 1.5 * (1 - 6 + 2) = -4.5, at 1.5 (last interval) 2.5 + 0.375 * 4.5 / 6 = 2.78125
//   v: M1 = 1.5 * (2 - 10 + 3) = -7.5, at 0.25 2.75 + 0.234375 * 7.5 / 6 = 3.04296875
//   u at 0.25 is 1.67578125 and v at 1.5 is 4.46875
TEST(CellsFitSpline, TensorOffTheKnotsInBothAxes) {
    const std::vector<double> rows = {1, 3, 2};
    const std::vector<double> columns = {2, 5, 3};
    std::vector<std::vector<double>> values(3, std::vector<double>(3));
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            values[i][j] = rows[i] * columns[j];
    const TensorSpline spline({0.0, 1.0, 2.0}, {0.0, 1.0, 2.0}, values);

    std::cout << "tensor spline at (1.5, 0.25): " << spline(1.5, 0.25) << '\n';
    EXPECT_NEAR(spline(1.5, 0.25), 2.78125 * 3.04296875, 1e-13);
    EXPECT_NEAR(spline(0.25, 1.5), 1.67578125 * 4.46875, 1e-13);
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            EXPECT_NEAR(spline(i, j), values[i][j], 1e-14);
}

TEST(CellsFitSpline, BilinearSurfaceOnUnevenKnots) {
    const std::vector<double> rowKnots = {-1.0, 0.3, 0.8, 2.5};
    const std::vector<double> columnKnots = {0.0, 0.4, 1.9, 2.0, 3.7};
    const auto surface = [](double x, double y) { return 1.0 + 0.5 * x - 2.0 * y + 0.75 * x * y; };
    std::vector<std::vector<double>> values;
    for (double x : rowKnots) {
        values.emplace_back();
        for (double y : columnKnots)
            values.back().push_back(surface(x, y));
    }
    const TensorSpline spline(rowKnots, columnKnots, values);

    for (double x : {-1.0, -0.2, 0.55, 2.0, 2.5})
        for (double y : {0.0, 0.1, 1.95, 3.0, 3.7})
            EXPECT_NEAR(spline(x, y), surface(x, y), 1e-13) << "at " << x << ", " << y;
}

TEST(CellsFitSpline, RefusesBadKnotsAndPointsOutside) {
    EXPECT_THROW(NaturalSpline({0.0, 1.0, 1.0}, {0.0, 1.0, 2.0}), imtau::Error);
    EXPECT_THROW(NaturalSpline({0.0}, {0.0}), imtau::Error);
    EXPECT_THROW(NaturalSpline({0.0, 1.0}, {0.0}), imtau::Error);

    const NaturalSpline spline({0.0, 1.0, 2.0}, {0.0, 1.0, 0.0});
    EXPECT_THROW(spline(-1e-12), imtau::Error);
    EXPECT_THROW(spline(2.0 + 1e-12), imtau::Error);
    EXPECT_NO_THROW(spline(2.0));

    EXPECT_THROW(TensorSpline({0.0, 1.0, 2.0}, {0.0, 1.0, 2.0}, {{1, 2, 3}, {4, 5}, {6, 7, 8}}), imtau::Error);
}
