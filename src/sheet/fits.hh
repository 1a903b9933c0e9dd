// Device sheet fits
#pragma once

#include <vector>

namespace imtau::sheet {

struct BodyEffectFit {
    double vt0 = 0, gamma = 0, twoPhiF = 0;                  // V, sqrt(V), V
    double vt0Error = 0, gammaError = 0, twoPhiFError = 0;   // standard errors
    double rms = 0;                                          // V, root mean square residual
    bool atLimit = false;   // best 2phiF lies at an end of its search range, so gamma and 2phiF are not set by the data
};

// Body-effect law Vt = Vt0 + gamma (sqrt(2phiF + VSB) - sqrt(2phiF)) on magnitudes, so a pMOS sweep
// can be passed as measured. At least four points, with |VSB| starting at 0 and rising.
// 2phiF is searched from 0.05 V to 5 V.
BodyEffectFit fitBodyEffect(const std::vector<double>& vsb, const std::vector<double>& vt);

struct JunctionFit {
    double cj0 = 0, phi0 = 0, m = 0;                 // F/unit, V, none
    double cj0Error = 0, phi0Error = 0, mError = 0;
    double rms = 0;                                  // root mean square relative residual
    bool atLimit = false;   // best phi0 lies at an end of its search range
};

// Cj = Cj0 / (1 - V/phi0)^m with V the forward bias of the junction (a reverse sweep has V <= 0),
// fitted in ln Cj. At least four points with positive capacitances. phi0 is searched from 0.05 V
// to 20 V and kept above every V. A forward sweep whose best phi0 lies within one grid step of its
// highest V is refused, because the data then place phi0 inside the sweep.
JunctionFit fitJunction(const std::vector<double>& voltage, const std::vector<double>& capacitance);

}  // namespace imtau::sheet
