// Natural cubic splines
#include "cells/spline.hh"

#include "util/error.hh"

#include <algorithm>
#include <cmath>
#include <string>
#include <utility>

namespace imtau::cells {

namespace {

void checkKnots(const std::vector<double>& knots, const char* what) {
    if (knots.size() < 2)
        throw Error(std::string(what) + ": a spline needs at least two knots, got " + std::to_string(knots.size()));
    for (std::size_t i = 0; i < knots.size(); ++i) {
        if (!std::isfinite(knots[i]))
            throw Error(std::string(what) + ": knot " + std::to_string(i) + " is not finite");
        if (i > 0 && !(knots[i] > knots[i - 1]))
            throw Error(std::string(what) + ": knots must increase strictly (knot " + std::to_string(i) + ")");
    }
}

}  // namespace

NaturalSpline::NaturalSpline(std::vector<double> knots, std::vector<double> values)
    : knots_(std::move(knots)), values_(std::move(values)) {
    checkKnots(knots_, "natural spline");
    if (values_.size() != knots_.size())
        throw Error("natural spline: " + std::to_string(values_.size()) + " values for " +
                    std::to_string(knots_.size()) + " knots");
    for (std::size_t i = 0; i < values_.size(); ++i)
        if (!std::isfinite(values_[i]))
            throw Error("natural spline: value " + std::to_string(i) + " is not finite");

    // solve the tridiagonal system for inner curvatures (Thomas algorithm)
    const std::size_t n = knots_.size();
    curvature_.assign(n, 0.0);
    if (n < 3)
        return;
    std::vector<double> diagonal(n, 0.0), right(n, 0.0), upper(n, 0.0);
    for (std::size_t i = 1; i + 1 < n; ++i) {
        const double left = knots_[i] - knots_[i - 1];
        const double next = knots_[i + 1] - knots_[i];
        diagonal[i] = 2.0 * (left + next);
        upper[i] = next;
        right[i] = 6.0 * ((values_[i + 1] - values_[i]) / next - (values_[i] - values_[i - 1]) / left);
    }

    // eliminate below the diagonal
    for (std::size_t i = 2; i + 1 < n; ++i) {
        const double lower = knots_[i] - knots_[i - 1];
        const double factor = lower / diagonal[i - 1];
        diagonal[i] -= factor * upper[i - 1];
        right[i] -= factor * right[i - 1];
    }

    // substitute back
    for (std::size_t i = n - 2; i >= 1; --i) {
        const double above = (i + 2 < n) ? upper[i] * curvature_[i + 1] : 0.0;
        curvature_[i] = (right[i] - above) / diagonal[i];
    }
}

double NaturalSpline::operator()(double x) const {
    if (!(x >= knots_.front() && x <= knots_.back()))
        throw Error("natural spline: " + std::to_string(x) + " lies outside the knots [" +
                    std::to_string(knots_.front()) + ", " + std::to_string(knots_.back()) + "]");

    // find the interval
    const auto above = std::upper_bound(knots_.begin(), knots_.end(), x);
    std::size_t i = static_cast<std::size_t>(above - knots_.begin());
    i = std::clamp<std::size_t>(i, 1, knots_.size() - 1) - 1;

    // evaluate the cubic
    const double width = knots_[i + 1] - knots_[i];
    const double b = (x - knots_[i]) / width;
    const double a = 1.0 - b;
    return a * values_[i] + b * values_[i + 1] +
           ((a * a * a - a) * curvature_[i] + (b * b * b - b) * curvature_[i + 1]) * width * width / 6.0;
}

TensorSpline::TensorSpline(std::vector<double> rowKnots, std::vector<double> columnKnots,
                           const std::vector<std::vector<double>>& values)
    : rowKnots_(std::move(rowKnots)) {
    checkKnots(rowKnots_, "tensor spline rows");
    checkKnots(columnKnots, "tensor spline columns");
    if (values.size() != rowKnots_.size())
        throw Error("tensor spline: " + std::to_string(values.size()) + " rows of values for " +
                    std::to_string(rowKnots_.size()) + " row knots");

    rows_.reserve(values.size());
    for (const auto& row : values)
        rows_.emplace_back(columnKnots, row);
}

double TensorSpline::operator()(double row, double column) const {
    std::vector<double> alongRows;
    alongRows.reserve(rows_.size());
    for (const auto& spline : rows_)
        alongRows.push_back(spline(column));
    return NaturalSpline(rowKnots_, std::move(alongRows))(row);
}

}  // namespace imtau::cells
