// Shares of the per-arc error bar
#pragma once

#include <algorithm>
#include <cmath>

namespace imtau {

// A share of the bar: a fraction of the figure, or a fixed time where that is larger
struct ErrorShare {
    double fraction = 0;
    double floor = 0;   // seconds
    double of(double figure) const { return std::max(fraction * std::abs(figure), floor); }
};

// The specification's bar of 5% or 2 ps for an arc at unseen points is split so that no part
// spends it twice. What the three shares leave is for the stimulus.
constexpr ErrorShare arcBar{0.05, 2e-12};
constexpr ErrorShare modelShare{0.035, 1.4e-12};          // the fit against a measured hold-out point
constexpr ErrorShare interpolationShare{0.005, 0.2e-12};  // bilinear interpolation of a table against the fit
constexpr ErrorShare timeStepShare{0.005, 0.2e-12};       // the fits' time step against a 0.5 ps step

// The wire term at each sink against an ngspice run of the same RC network
constexpr ErrorShare wireBar{0.05, 2e-12};

}  // namespace imtau
