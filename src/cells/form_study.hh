// Model-form study of one arc edge
#pragma once

#include "cells/edge_fit.hh"

#include <string>
#include <vector>

namespace imtau::cells {

// A dense measured sweep of one arc edge and one quantity (delay or slew), all SI.
struct FormSweep {
    std::vector<double> slews;                 // increasing, seconds
    std::vector<double> loads;                 // increasing, farads
    std::vector<std::vector<double>> values;   // [slew][load], seconds
    double tp0 = 0;                            // time unit of the output edge
    double cin = 0;                            // related pin capacitance
    double topLoad = 0;                        // top of the Liberty load domain
};

struct FormScore {
    std::string form;          // "a" to "e"
    std::string description;
    double worstRatio = 0;     // worst |model - measured| / allowedModelError(measured)
    Sample worst;              // the measured point where it lies
    double modelled = 0;
    int judged = 0;            // points left out and inside the Liberty domain
};

// Fit each candidate form on the even slew and load indices (the last index is added
// when it is odd, so both ends are always fitted) and judge it at every point left out
// that lies inside the Liberty domain (10 ps to 640 ps, 1 fF to the top load).
// Forms:
//   a  straight line in h per slew, coefficients linear in log s
//   b  p, g and a sqrt(h) term per slew, coefficients linear in log s
//   c  as b with a log h term
//   d  natural spline in log h per slew, then in log s
//   e  the edge fit (minimax g and p, tensor spline of the residual)
std::vector<FormScore> studyForms(const FormSweep& sweep);

// The scores as a reStructuredText simple table.
std::string formStudyTable(const std::vector<FormScore>& scores);

// Empty when form e, the chosen form, keeps to its share (worst ratio at most 1), and otherwise
// one line with its worst ratio and the point where it lies. No score for form e, or one that
// judged no point, is a miss too, because a check that cannot run must never pass.
std::string chosenFormMiss(const std::vector<FormScore>& scores);

}  // namespace imtau::cells
