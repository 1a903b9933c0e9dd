// Natural cubic splines
#pragma once

#include <vector>

namespace imtau::cells {

// Interpolating cubic spline with zero second derivative at both end knots.
// Knots must be finite and strictly increasing, at least two of them.
class NaturalSpline {
public:
    NaturalSpline(std::vector<double> knots, std::vector<double> values);

    // A point outside [front knot, back knot] is an error; callers clamp their own tolerance.
    double operator()(double x) const;

    const std::vector<double>& knots() const { return knots_; }

private:
    std::vector<double> knots_;
    std::vector<double> values_;
    std::vector<double> curvature_;  // second derivative at each knot
};

// Tensor-product natural spline on a full grid, values[row][column].
// Each row is splined along the columns first, then the row results along the rows.
class TensorSpline {
public:
    TensorSpline(std::vector<double> rowKnots, std::vector<double> columnKnots,
                 const std::vector<std::vector<double>>& values);

    double operator()(double row, double column) const;

private:
    std::vector<double> rowKnots_;
    std::vector<NaturalSpline> rows_;
};

}  // namespace imtau::cells
