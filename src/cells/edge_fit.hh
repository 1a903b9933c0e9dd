// Fitted delay or slew of one arc edge
#pragma once

#include "cells/spline.hh"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace imtau::cells {

// A measured figure at one input slew and load, all SI (seconds, farads, seconds).
struct Sample {
    double slew = 0;
    double load = 0;
    double value = 0;
};

// d(h, s) = tp0 * (p + g * h + S(log sigma, log h)), with sigma = s / fit.tp0 and h = load / cin.
// S is a tensor-product natural cubic spline with knots at the training points, in units of tp0.
// The slew axis keeps the tp0 of the fit, while the output takes the tp0 given at evaluation,
// so a changed switch model scales the delays without moving slews off the knots.
struct EdgeFit {
    double tp0 = 0;  // seconds, the time unit of the slew knots
    double g = 0;
    double p = 0;
    std::vector<double> logSigma;
    std::vector<double> logEffort;
    std::vector<std::vector<double>> residual;  // [sigma knot][effort knot], units of tp0
};

// Evaluate in seconds, scaled by tp0. Outside the knot span is an error: nothing is extrapolated.
double evaluate(const EdgeFit& fit, double tp0, double cin, double slew, double load);

// The same evaluation with the spline built once, for callers that evaluate one fit many times
class EdgeEvaluator {
public:
    EdgeEvaluator(const EdgeFit& fit, double tp0, double cin);
    double operator()(double slew, double load) const;

private:
    EdgeFit fit_;
    double tp0_;
    double cin_;
    TensorSpline spline_;
};

// Fit on a full training grid (every slew at every load).
EdgeFit fitEdge(const std::vector<Sample>& training, double tp0, double cin);

// The model's share of the per-arc bar (modelShare in util/error_shares.hh)
double allowedModelError(double measured);

struct HoldoutResult {
    double worstRatio = 0;  // worst |model - measured| / allowedModelError(measured)
    Sample worst;           // the measured point where it lies
    double modelled = 0;    // the model's value there
};

HoldoutResult judge(const EdgeFit& fit, double tp0, double cin, const std::vector<Sample>& holdout);

nlohmann::json toJson(const EdgeFit& fit);
// where names the file for errors
EdgeFit edgeFitFromJson(const nlohmann::json& node, const std::string& where);

}  // namespace imtau::cells
