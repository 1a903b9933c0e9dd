// Device sheet fits
#include "sheet/fits.hh"

#include "util/error.hh"
#include "util/format.hh"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <functional>
#include <string>

namespace imtau::sheet {

namespace {

constexpr double twoPhiFLow = 0.05;
constexpr double twoPhiFHigh = 5;
constexpr double phi0Low = 0.05;
constexpr double phi0High = 20;
constexpr int gridPerDecade = 30;

struct LinearPart {
    Eigen::Vector2d coefficients;
    double squares = 0;
};

struct Search {
    double best = 0;
    bool atLow = false, atHigh = false;
};

void requirePoints(const std::string& step, const std::vector<double>& x, const char* xName,
                   const std::vector<double>& y, const char* yName)
{
    if (x.size() != y.size())
        throw Error(step + ": " + std::to_string(x.size()) + " " + xName + " values against " +
                    std::to_string(y.size()) + " " + yName + " values");
    if (x.size() < 4)
        throw Error(step + ": " + std::to_string(x.size()) + " points, at least 4 needed");
    for (std::size_t i = 0; i < x.size(); ++i)
        if (!std::isfinite(x[i]) || !std::isfinite(y[i]))
            throw Error(step + ": point " + std::to_string(i) + " is not a pair of finite numbers");
}

// Solve target = a + b column by least squares
LinearPart solveLinear(const std::string& step, const Eigen::VectorXd& column, const Eigen::VectorXd& target)
{
    Eigen::MatrixXd design(column.size(), 2);
    design.col(0).setOnes();
    design.col(1) = column;
    const Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(design);
    if (solver.rank() < 2)
        throw Error(step + ": the linear part of the fit is singular (every point has the same bias)");

    LinearPart part;
    part.coefficients = solver.solve(target);
    part.squares = (design * part.coefficients - target).squaredNorm();
    return part;
}

// Refine a minimum in log(value) by golden section between low and high
double goldenSection(const std::function<double(double)>& cost, double low, double high)
{
    const double ratio = (std::sqrt(5.0) - 1) / 2;
    double inner = high - ratio * (high - low);
    double outer = low + ratio * (high - low);
    double innerCost = cost(std::exp(inner));
    double outerCost = cost(std::exp(outer));
    for (int step = 0; step < 200 && high - low > 1e-12; ++step) {
        if (innerCost < outerCost) {
            high = outer;
            outer = inner;
            outerCost = innerCost;
            inner = high - ratio * (high - low);
            innerCost = cost(std::exp(inner));
        } else {
            low = inner;
            inner = outer;
            innerCost = outerCost;
            outer = low + ratio * (high - low);
            outerCost = cost(std::exp(outer));
        }
    }
    return std::exp((low + high) / 2);
}

// Search a log grid from low to high, then refine around the best grid point
Search searchLog(const std::function<double(double)>& cost, double low, double high)
{
    const double span = std::log(high / low);
    const int intervals = std::max(8, static_cast<int>(std::ceil(span / std::log(10.0) * gridPerDecade)));
    const double step = span / intervals;

    // Scan the grid
    int bestIndex = 0;
    double bestCost = cost(low);
    for (int index = 1; index <= intervals; ++index) {
        const double value = cost(low * std::exp(index * step));
        if (value < bestCost) {
            bestCost = value;
            bestIndex = index;
        }
    }

    // Refine between the neighbours
    const double bracketLow = std::log(low) + std::max(bestIndex - 1, 0) * step;
    const double bracketHigh = std::log(low) + std::min(bestIndex + 1, intervals) * step;
    Search search;
    search.best = low * std::exp(bestIndex * step);
    const double refined = goldenSection(cost, bracketLow, bracketHigh);
    if (cost(refined) < bestCost)
        search.best = refined;

    const double margin = step * (1 + 1e-9);
    search.atLow = std::log(search.best / low) <= margin;
    search.atHigh = std::log(high / search.best) <= margin;
    return search;
}

// Standard errors from the Jacobian at the optimum, with s^2 = SSR / (n - 3)
Eigen::Vector3d standardErrors(const std::string& step, const Eigen::MatrixXd& jacobian, double squares)
{
    const Eigen::Vector3d norms = jacobian.colwise().norm().transpose();
    if (!(norms.minCoeff() > 0))
        throw Error(step + ": the parameters are not set by the data (a column of the Jacobian is zero)");
    const Eigen::MatrixXd scaled = jacobian * norms.cwiseInverse().asDiagonal();
    const Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(scaled);
    if (solver.rank() < 3)
        throw Error(step + ": the parameters are not set by the data (Jacobian of rank " +
                    std::to_string(solver.rank()) + ")");

    const double variance = squares / static_cast<double>(jacobian.rows() - 3);
    const Eigen::Matrix3d inverse = (scaled.transpose() * scaled).inverse();
    return (variance * inverse.diagonal()).cwiseMax(0.0).cwiseSqrt().cwiseQuotient(norms);
}

}  // namespace

BodyEffectFit fitBodyEffect(const std::vector<double>& vsb, const std::vector<double>& vt)
{
    const std::string step = "body-effect fit";
    requirePoints(step, vsb, "VSB", vt, "Vt");

    // Take magnitudes and check the sweep
    const auto count = static_cast<Eigen::Index>(vsb.size());
    Eigen::VectorXd bias(count), threshold(count);
    for (Eigen::Index i = 0; i < count; ++i) {
        bias(i) = std::abs(vsb[static_cast<std::size_t>(i)]);
        threshold(i) = std::abs(vt[static_cast<std::size_t>(i)]);
    }
    if (bias(0) > 1e-12)
        throw Error(step + ": |VSB| must start at 0, not " + formatNumber(bias(0)) + " V");
    for (Eigen::Index i = 1; i < count; ++i)
        if (!(bias(i) > bias(i - 1)))
            throw Error(step + ": |VSB| must rise, but " + formatNumber(bias(i)) + " V follows " +
                        formatNumber(bias(i - 1)) + " V");

    // Solve Vt0 and gamma for a given 2phiF
    const auto linear = [&](double twoPhiF) {
        const Eigen::VectorXd root = (bias.array() + twoPhiF).sqrt() - std::sqrt(twoPhiF);
        return solveLinear(step, root, threshold);
    };
    const Search search = searchLog([&](double twoPhiF) { return linear(twoPhiF).squares; }, twoPhiFLow, twoPhiFHigh);

    BodyEffectFit fit;
    const LinearPart part = linear(search.best);
    fit.twoPhiF = search.best;
    fit.vt0 = part.coefficients(0);
    fit.gamma = part.coefficients(1);
    fit.rms = std::sqrt(part.squares / static_cast<double>(count));
    fit.atLimit = search.atLow || search.atHigh;

    // Estimate the standard errors
    Eigen::MatrixXd jacobian(count, 3);
    for (Eigen::Index i = 0; i < count; ++i) {
        const double root = std::sqrt(fit.twoPhiF + bias(i));
        jacobian(i, 0) = 1;
        jacobian(i, 1) = root - std::sqrt(fit.twoPhiF);
        jacobian(i, 2) = fit.gamma * (1 / (2 * root) - 1 / (2 * std::sqrt(fit.twoPhiF)));
    }
    const Eigen::Vector3d errors = standardErrors(step, jacobian, part.squares);
    fit.vt0Error = errors(0);
    fit.gammaError = errors(1);
    fit.twoPhiFError = errors(2);
    return fit;
}

JunctionFit fitJunction(const std::vector<double>& voltage, const std::vector<double>& capacitance)
{
    const std::string step = "junction fit";
    requirePoints(step, voltage, "voltage", capacitance, "capacitance");

    // Check the capacitances and find the highest bias
    const auto count = static_cast<Eigen::Index>(voltage.size());
    Eigen::VectorXd bias(count), logCapacitance(count);
    for (Eigen::Index i = 0; i < count; ++i) {
        const double value = capacitance[static_cast<std::size_t>(i)];
        if (!(value > 0))
            throw Error(step + ": the capacitance at V = " + formatNumber(voltage[static_cast<std::size_t>(i)]) +
                        " V must be positive, not " + formatNumber(value));
        bias(i) = voltage[static_cast<std::size_t>(i)];
        logCapacitance(i) = std::log(value);
    }
    const double highest = bias.maxCoeff();
    if (highest >= phi0High)
        throw Error(step + ": V = " + formatNumber(highest) + " V lies at or above the largest phi0 searched (" +
                    formatNumber(phi0High) + " V)");

    // Keep phi0 above every bias to keep the law defined at each point
    const double low = std::max(phi0Low, highest * (1 + 1e-6));
    const bool lowSetByBias = low > phi0Low;

    // Solve ln Cj0 and m for a given phi0
    const auto linear = [&](double phi0) {
        const Eigen::VectorXd column = -(1 - bias.array() / phi0).log();
        return solveLinear(step, column, logCapacitance);
    };
    const Search search = searchLog([&](double phi0) { return linear(phi0).squares; }, low, phi0High);

    // Refuse a best phi0 within one grid step of the highest bias, because the law has its pole there
    // and the data then ask for a phi0 inside the sweep.
    if (lowSetByBias && search.atLow)
        throw Error(step + ": the sweep leaves the range of the law at V = " + formatNumber(highest) +
                    " V, which lies at or above the phi0 the data call for (best phi0 " + formatNumber(search.best) +
                    " V)");

    JunctionFit fit;
    const LinearPart part = linear(search.best);
    fit.phi0 = search.best;
    fit.cj0 = std::exp(part.coefficients(0));
    fit.m = part.coefficients(1);
    fit.atLimit = search.atLow || search.atHigh;

    // Measure the relative residuals
    double squares = 0;
    for (Eigen::Index i = 0; i < count; ++i) {
        const double predicted = fit.cj0 / std::pow(1 - bias(i) / fit.phi0, fit.m);
        const double relative = predicted / capacitance[static_cast<std::size_t>(i)] - 1;
        squares += relative * relative;
    }
    fit.rms = std::sqrt(squares / static_cast<double>(count));

    // Estimate the standard errors on ln Cj0, phi0 and m
    Eigen::MatrixXd jacobian(count, 3);
    for (Eigen::Index i = 0; i < count; ++i) {
        jacobian(i, 0) = 1;
        jacobian(i, 1) = -fit.m * bias(i) / (fit.phi0 * (fit.phi0 - bias(i)));
        jacobian(i, 2) = -std::log(1 - bias(i) / fit.phi0);
    }
    const Eigen::Vector3d errors = standardErrors(step, jacobian, part.squares);
    fit.cj0Error = fit.cj0 * errors(0);
    fit.phi0Error = errors(1);
    fit.mError = errors(2);
    return fit;
}

}  // namespace imtau::sheet
