// Fitted delay or slew of one arc edge
#include "cells/edge_fit.hh"

#include "cells/spline.hh"
#include "util/error.hh"
#include "util/error_shares.hh"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <limits>
#include <sstream>

namespace imtau::cells {

namespace {

constexpr int minimaxRounds = 50;
constexpr double spanTolerance = 1e-9;  // relative, in sigma and in h

std::string figure(double value, int digits = 6) {
    std::ostringstream text;
    text.precision(digits);
    text << value;
    return text.str();
}

std::string pointText(const Sample& sample) {
    return "slew " + figure(sample.slew * 1e12) + " ps, load " + figure(sample.load * 1e15) + " fF";
}

void checkScales(double tp0, double cin, const char* what) {
    if (!std::isfinite(tp0) || tp0 <= 0)
        throw Error(std::string(what) + ": tp0 must be a positive time, got " + figure(tp0));
    if (!std::isfinite(cin) || cin <= 0)
        throw Error(std::string(what) + ": cin must be a positive capacitance, got " + figure(cin));
}

// Distinct values of one axis, merged within a relative 1e-9.
std::vector<double> axisOf(const std::vector<Sample>& samples, double Sample::*field) {
    std::vector<double> values;
    for (const auto& sample : samples)
        values.push_back(sample.*field);
    std::sort(values.begin(), values.end());

    std::vector<double> axis;
    for (double value : values)
        if (axis.empty() || value - axis.back() > spanTolerance * value)
            axis.push_back(value);
    return axis;
}

std::size_t positionOf(const std::vector<double>& axis, double value) {
    std::size_t best = 0;
    for (std::size_t i = 1; i < axis.size(); ++i)
        if (std::abs(axis[i] - value) < std::abs(axis[best] - value))
            best = i;
    return best;
}

// Minimax fit of value/tp0 = p + g*h on the given points, each point's error
// scaled by its allowed error. Lawson's iteration reweights a least-squares solve.
void fitEffort(const std::vector<Sample>& points, double tp0, double cin, double& g, double& p) {
    const auto count = static_cast<Eigen::Index>(points.size());
    Eigen::MatrixXd design(count, 2);
    Eigen::VectorXd target(count);
    for (Eigen::Index k = 0; k < count; ++k) {
        const Sample& sample = points[static_cast<std::size_t>(k)];
        const double scale = tp0 / allowedModelError(sample.value);
        design(k, 0) = scale * sample.load / cin;
        design(k, 1) = scale;
        target(k) = scale * sample.value / tp0;
    }

    Eigen::VectorXd weights = Eigen::VectorXd::Constant(count, 1.0 / static_cast<double>(count));
    Eigen::Vector2d best = Eigen::Vector2d::Zero();
    double bestWorst = std::numeric_limits<double>::infinity();

    for (int round = 0; round < minimaxRounds; ++round) {
        // solve the weighted least squares
        const Eigen::VectorXd root = weights.cwiseSqrt();
        Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(root.asDiagonal() * design);
        if (solver.rank() < 2) {
            if (round == 0)
                throw Error("edge fit: the solve for g and p is singular (the fastest slews need two distinct loads)");
            break;
        }
        const Eigen::Vector2d solution = solver.solve(root.asDiagonal() * target);

        // keep the best round
        const Eigen::VectorXd error = (design * solution - target).cwiseAbs();
        const double worst = error.maxCoeff();
        if (worst < bestWorst) {
            bestWorst = worst;
            best = solution;
        }

        // raise the weights where the error is largest
        const Eigen::VectorXd raised = weights.cwiseProduct(error);
        const double total = raised.sum();
        if (!(total > 1e-15 * worst * static_cast<double>(count)) || !std::isfinite(total) || worst < 1e-12)
            break;
        weights = raised / total;
    }

    if (!best.allFinite())
        throw Error("edge fit: the solve for g and p gave a non-finite result");
    g = best(0);
    p = best(1);
}

void checkAxis(const std::vector<double>& axis, const std::string& name, const std::string& where) {
    if (axis.size() < 3)
        throw Error(where + ": " + name + " needs at least 3 knots, got " + std::to_string(axis.size()));
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]))
            throw Error(where + ": " + name + "[" + std::to_string(i) + "] is not finite");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw Error(where + ": " + name + " must increase strictly (at " + std::to_string(i) + ")");
    }
}

void checkShape(const EdgeFit& fit, const std::string& where) {
    if (!std::isfinite(fit.tp0) || fit.tp0 <= 0)
        throw Error(where + ": tp0 must be a positive time in seconds, got " + figure(fit.tp0));
    checkAxis(fit.logSigma, "log_sigma", where);
    checkAxis(fit.logEffort, "log_effort", where);
    if (!std::isfinite(fit.g) || !std::isfinite(fit.p))
        throw Error(where + ": g and p must be finite");
    if (!(fit.g > 0))
        throw Error(where + ": g must be a positive effort, because delay and slew grow with load, got " + figure(fit.g));
    if (fit.residual.size() != fit.logSigma.size())
        throw Error(where + ": residual has " + std::to_string(fit.residual.size()) + " rows for " +
                    std::to_string(fit.logSigma.size()) + " sigma knots");
    for (std::size_t i = 0; i < fit.residual.size(); ++i) {
        if (fit.residual[i].size() != fit.logEffort.size())
            throw Error(where + ": residual row " + std::to_string(i) + " has " +
                        std::to_string(fit.residual[i].size()) + " values for " +
                        std::to_string(fit.logEffort.size()) + " effort knots");
        for (double value : fit.residual[i])
            if (!std::isfinite(value))
                throw Error(where + ": residual row " + std::to_string(i) + " holds a non-finite value");
    }
}

// Take a log coordinate into the knot span, or refuse it. scale turns exp(knot) into the shown unit.
double clampToSpan(double x, const std::vector<double>& knots, const char* name, double scale, const char* unit) {
    if (x < knots.front() - spanTolerance || x > knots.back() + spanTolerance)
        throw Error(std::string("edge fit: ") + name + " " + figure(std::exp(x) * scale, 12) + " " + unit +
                    " lies outside the fitted span " + figure(std::exp(knots.front()) * scale) + " to " +
                    figure(std::exp(knots.back()) * scale) + " " + unit + ", and the model is never extrapolated");
    return std::clamp(x, knots.front(), knots.back());
}

double numberAt(const nlohmann::json& node, const char* key, const std::string& where) {
    const auto found = node.find(key);
    if (found == node.end())
        throw Error(where + ": edge fit has no " + key);
    if (!found->is_number() || !std::isfinite(found->get<double>()))
        throw Error(where + ": edge fit " + key + " is not a finite number");
    return found->get<double>();
}

std::vector<double> numbersOf(const nlohmann::json& node, const std::string& name, const std::string& where) {
    if (!node.is_array())
        throw Error(where + ": edge fit " + name + " is not an array");
    std::vector<double> values;
    for (const auto& item : node) {
        if (!item.is_number() || !std::isfinite(item.get<double>()))
            throw Error(where + ": edge fit " + name + " holds something other than a finite number");
        values.push_back(item.get<double>());
    }
    return values;
}

const nlohmann::json& memberOf(const nlohmann::json& node, const char* key, const std::string& where) {
    const auto found = node.find(key);
    if (found == node.end())
        throw Error(where + ": edge fit has no " + key);
    return *found;
}

}  // namespace

double allowedModelError(double measured) {
    if (!std::isfinite(measured))
        throw Error("allowed model error: the measured value is not finite");
    return modelShare.of(measured);
}

EdgeFit fitEdge(const std::vector<Sample>& training, double tp0, double cin) {
    checkScales(tp0, cin, "edge fit");

    // check every sample
    for (const auto& sample : training) {
        if (!std::isfinite(sample.slew) || sample.slew <= 0 || !std::isfinite(sample.load) || sample.load <= 0)
            throw Error("edge fit: training point with slew " + figure(sample.slew) + " s and load " +
                        figure(sample.load) + " F needs a positive slew and load");
        if (!std::isfinite(sample.value) || sample.value < 0)
            throw Error("edge fit: measured value " + figure(sample.value) + " s at " + pointText(sample) +
                        " must be finite and not negative");
    }

    // place the samples on the grid
    const std::vector<double> slews = axisOf(training, &Sample::slew);
    const std::vector<double> loads = axisOf(training, &Sample::load);
    if (slews.size() < 3 || loads.size() < 3)
        throw Error("edge fit: the training grid needs at least 3 slews and 3 loads, got " +
                    std::to_string(slews.size()) + " by " + std::to_string(loads.size()));
    std::vector<std::vector<const Sample*>> grid(slews.size(), std::vector<const Sample*>(loads.size(), nullptr));
    for (const auto& sample : training) {
        const Sample*& cell = grid[positionOf(slews, sample.slew)][positionOf(loads, sample.load)];
        if (cell)
            throw Error("edge fit: training point at " + pointText(sample) + " is given twice");
        cell = &sample;
    }
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < loads.size(); ++j)
            if (!grid[i][j])
                throw Error("edge fit: the training grid has no point at " + pointText({slews[i], loads[j], 0}));

    // fit g and p on the two fastest slews
    std::vector<Sample> fastest;
    for (std::size_t i = 0; i < 2; ++i)
        for (std::size_t j = 0; j < loads.size(); ++j)
            fastest.push_back(*grid[i][j]);
    EdgeFit fit;
    fit.tp0 = tp0;
    fitEffort(fastest, tp0, cin, fit.g, fit.p);

    // tabulate what g and p leave
    for (double slew : slews)
        fit.logSigma.push_back(std::log(slew / tp0));
    for (double load : loads)
        fit.logEffort.push_back(std::log(load / cin));
    fit.residual.assign(slews.size(), std::vector<double>(loads.size()));
    for (std::size_t i = 0; i < slews.size(); ++i)
        for (std::size_t j = 0; j < loads.size(); ++j) {
            const Sample& sample = *grid[i][j];
            fit.residual[i][j] = sample.value / tp0 - fit.p - fit.g * sample.load / cin;
        }

    checkShape(fit, "edge fit");
    return fit;
}

namespace {

const EdgeFit& checkedFit(const EdgeFit& fit, double tp0, double cin) {
    checkScales(tp0, cin, "edge fit");
    checkShape(fit, "edge fit");
    return fit;
}

}  // namespace

EdgeEvaluator::EdgeEvaluator(const EdgeFit& fit, double tp0, double cin)
    : fit_(checkedFit(fit, tp0, cin)), tp0_(tp0), cin_(cin), spline_(fit.logSigma, fit.logEffort, fit.residual) {}

double EdgeEvaluator::operator()(double slew, double load) const {
    if (!std::isfinite(slew) || slew <= 0 || !std::isfinite(load) || load <= 0)
        throw Error("edge fit: evaluation needs a positive slew and load, got " + figure(slew) + " s and " +
                    figure(load) + " F");

    // place the point in the knot span
    const double effort = load / cin_;
    const double sigma = slew / fit_.tp0;
    const double x = clampToSpan(std::log(sigma), fit_.logSigma, "slew", fit_.tp0 * 1e12, "ps");
    const double y = clampToSpan(std::log(effort), fit_.logEffort, "load", cin_ * 1e15, "fF");

    // add the spline to the effort line
    return tp0_ * (fit_.p + fit_.g * effort + spline_(x, y));
}

double evaluate(const EdgeFit& fit, double tp0, double cin, double slew, double load) {
    return EdgeEvaluator(fit, tp0, cin)(slew, load);
}

HoldoutResult judge(const EdgeFit& fit, double tp0, double cin, const std::vector<Sample>& holdout) {
    if (holdout.empty())
        throw Error("edge fit: no hold-out points to judge against");

    HoldoutResult result;
    result.worstRatio = -1;
    for (const auto& sample : holdout) {
        const double modelled = evaluate(fit, tp0, cin, sample.slew, sample.load);
        const double ratio = std::abs(modelled - sample.value) / allowedModelError(sample.value);
        if (ratio > result.worstRatio) {
            result.worstRatio = ratio;
            result.worst = sample;
            result.modelled = modelled;
        }
    }
    return result;
}

nlohmann::json toJson(const EdgeFit& fit) {
    checkShape(fit, "edge fit");
    nlohmann::json node;
    node["tp0"] = fit.tp0;
    node["g"] = fit.g;
    node["p"] = fit.p;
    node["log_sigma"] = fit.logSigma;
    node["log_effort"] = fit.logEffort;
    node["residual"] = fit.residual;
    return node;
}

EdgeFit edgeFitFromJson(const nlohmann::json& node, const std::string& where) {
    if (!node.is_object())
        throw Error(where + ": edge fit is not a JSON object");

    EdgeFit fit;
    fit.tp0 = numberAt(node, "tp0", where);
    fit.g = numberAt(node, "g", where);
    fit.p = numberAt(node, "p", where);
    fit.logSigma = numbersOf(memberOf(node, "log_sigma", where), "log_sigma", where);
    fit.logEffort = numbersOf(memberOf(node, "log_effort", where), "log_effort", where);

    const nlohmann::json& rows = memberOf(node, "residual", where);
    if (!rows.is_array())
        throw Error(where + ": edge fit residual is not an array");
    for (std::size_t i = 0; i < rows.size(); ++i)
        fit.residual.push_back(numbersOf(rows[i], "residual row " + std::to_string(i), where));

    checkShape(fit, where);
    return fit;
}

}  // namespace imtau::cells
