// Device sheet extractions
#pragma once

#include <vector>

namespace imtau::sheet {

struct GmPeak {
    double vgs = 0;   // V, bias of the largest gm
    double gm = 0;    // A/V
    double id = 0;    // A at that bias
};

// Largest gm of a linear-region sweep. From the drain current alone, gm is the central difference
// (one-sided at the two ends); an AC run supplies gm directly. The peak is the vertex of a
// least-squares parabola through the largest point and two neighbours on each side, and id there
// comes from a local cubic through the same five points.
GmPeak peakFromCurrent(const std::vector<double>& vgs, const std::vector<double>& id);
GmPeak peakFromGm(const std::vector<double>& vgs, const std::vector<double>& id, const std::vector<double>& gm);

// Maximum-gm linear extrapolation less VDS/2: vgs - id/gm - vds/2.
double extrapolatedThreshold(const GmPeak& peak, double vds);

// k' = gm L / (W VDS) at the peak.
double linearGain(const GmPeak& peak, double vds, double width, double length);

// VGS at which id first reaches current, interpolated linearly in log(id) between the two points around it.
double constantCurrentThreshold(const std::vector<double>& vgs, const std::vector<double>& id, double current);

// Early voltage: id/gds - vds.
double earlyVoltage(double id, double gds, double vds);

struct Line {
    double slope = 0, intercept = 0, rms = 0;
};

// Least-squares straight line through at least two points; rms is the root mean square residual in y.
Line fitLine(const std::vector<double>& x, const std::vector<double>& y);

// Area (m^2), perimeter (m, gate edge included) and gate edge (m) of one drain.
struct Shape {
    double area = 0, perimeter = 0, gateEdge = 0;
};

struct JunctionParts {
    double bottom = 0;     // F/m^2
    double sidewall = 0;   // F/m, perimeter less the gate edge
    double gatewall = 0;   // F/m, along the gate edge
    double residual = 0;   // worst |predicted - measured| / measured over the shapes
};

// Split each shape's capacitance into area * bottom + (perimeter - gateEdge) * sidewall + gateEdge * gatewall.
// Rows are weighted by 1/capacitance, so the fit minimises relative error. At least three shapes are
// needed, and a set whose column-scaled matrix has a condition number above 1e6 is refused.
JunctionParts solveShapes(const std::vector<Shape>& shapes, const std::vector<double>& capacitance);

}  // namespace imtau::sheet
