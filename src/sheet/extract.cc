// Device sheet extractions
#include "sheet/extract.hh"

#include "util/error.hh"
#include "util/format.hh"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <string>

namespace imtau::sheet {

namespace {

constexpr double shapeConditionLimit = 1e6;

void requireSameSize(const std::string& step, const std::vector<double>& first, const char* firstName,
                     const std::vector<double>& second, const char* secondName)
{
    if (first.size() != second.size())
        throw Error(step + ": " + std::to_string(first.size()) + " " + firstName + " against " +
                    std::to_string(second.size()) + " " + secondName);
}

void requireFinite(const std::string& step, const std::vector<double>& values, const char* name)
{
    for (std::size_t i = 0; i < values.size(); ++i)
        if (!std::isfinite(values[i]))
            throw Error(step + ": " + name + " " + std::to_string(i) + " is not a finite number");
}

void requireRising(const std::string& step, const std::vector<double>& vgs)
{
    for (std::size_t i = 1; i < vgs.size(); ++i)
        if (!(vgs[i] > vgs[i - 1]))
            throw Error(step + ": VGS must rise strictly, but " + formatNumber(vgs[i]) + " V follows " +
                        formatNumber(vgs[i - 1]) + " V");
}

void requireSweep(const std::string& step, const std::vector<double>& vgs, const std::vector<double>& values,
                  const char* name, std::size_t least)
{
    requireSameSize(step, vgs, "VGS values", values, name);
    if (vgs.size() < least)
        throw Error(step + ": " + std::to_string(vgs.size()) + " points, at least " + std::to_string(least) +
                    " needed");
    requireFinite(step, vgs, "VGS");
    requireFinite(step, values, name);
    requireRising(step, vgs);
}

// Least-squares polynomial through the five points around centre, in (x - x[centre]) / spread
Eigen::VectorXd localPolynomial(const std::vector<double>& x, const std::vector<double>& y, std::size_t centre,
                                int degree, double spread)
{
    Eigen::MatrixXd design(5, degree + 1);
    Eigen::VectorXd target(5);
    for (int row = 0; row < 5; ++row) {
        const std::size_t point = centre - 2 + static_cast<std::size_t>(row);
        const double offset = (x[point] - x[centre]) / spread;
        double power = 1;
        for (int term = 0; term <= degree; ++term) {
            design(row, term) = power;
            power *= offset;
        }
        target(row) = y[point];
    }
    return design.colPivHouseholderQr().solve(target);
}

double evaluate(const Eigen::VectorXd& coefficients, double offset)
{
    double value = 0;
    for (Eigen::Index term = coefficients.size() - 1; term >= 0; --term)
        value = value * offset + coefficients(term);
    return value;
}

GmPeak locatePeak(const std::string& step, const std::vector<double>& vgs, const std::vector<double>& id,
                  const std::vector<double>& gm)
{
    const auto top = static_cast<std::size_t>(std::max_element(gm.begin(), gm.end()) - gm.begin());
    if (top < 2 || top + 2 >= gm.size())
        throw Error(step + ": the largest gm lies at the end of the sweep (VGS = " + formatNumber(vgs[top]) + " V)");

    // Fit the parabola and find its vertex
    const double spread = (vgs[top + 2] - vgs[top - 2]) / 4;
    const Eigen::VectorXd parabola = localPolynomial(vgs, gm, top, 2, spread);
    double offset = 0;
    // Stay at the largest point when the five points do not bend down, and keep the vertex
    // inside their span, because a nearly flat top can put it far away.
    if (parabola(2) < 0)
        offset = std::clamp(-parabola(1) / (2 * parabola(2)), (vgs[top - 2] - vgs[top]) / spread,
                            (vgs[top + 2] - vgs[top]) / spread);

    GmPeak peak;
    peak.vgs = vgs[top] + offset * spread;
    peak.gm = evaluate(parabola, offset);
    if (!(peak.gm > 0))
        throw Error(step + ": gm at the peak is not positive (" + formatNumber(peak.gm) + " A/V at VGS = " +
                    formatNumber(peak.vgs) + " V)");

    // Take the current from a local cubic
    peak.id = evaluate(localPolynomial(vgs, id, top, 3, spread), offset);
    return peak;
}

}  // namespace

GmPeak peakFromCurrent(const std::vector<double>& vgs, const std::vector<double>& id)
{
    const std::string step = "gm peak";
    requireSweep(step, vgs, id, "currents", 5);

    // Differentiate the current
    const std::size_t last = vgs.size() - 1;
    std::vector<double> gm(vgs.size());
    gm.front() = (id[1] - id[0]) / (vgs[1] - vgs[0]);
    gm.back() = (id[last] - id[last - 1]) / (vgs[last] - vgs[last - 1]);
    for (std::size_t i = 1; i < last; ++i)
        gm[i] = (id[i + 1] - id[i - 1]) / (vgs[i + 1] - vgs[i - 1]);

    return locatePeak(step, vgs, id, gm);
}

GmPeak peakFromGm(const std::vector<double>& vgs, const std::vector<double>& id, const std::vector<double>& gm)
{
    const std::string step = "gm peak";
    requireSweep(step, vgs, id, "currents", 5);
    requireSameSize(step, vgs, "VGS values", gm, "gm values");
    requireFinite(step, gm, "gm");
    return locatePeak(step, vgs, id, gm);
}

double extrapolatedThreshold(const GmPeak& peak, double vds)
{
    if (!std::isfinite(peak.vgs) || !std::isfinite(peak.id) || !std::isfinite(peak.gm) || !std::isfinite(vds))
        throw Error("extrapolated threshold: the peak or VDS is not a finite number");
    if (!(peak.gm > 0))
        throw Error("extrapolated threshold: gm at the peak is not positive (" + formatNumber(peak.gm) + " A/V)");
    return peak.vgs - peak.id / peak.gm - vds / 2;
}

double linearGain(const GmPeak& peak, double vds, double width, double length)
{
    if (!std::isfinite(peak.gm) || !std::isfinite(vds) || !std::isfinite(width) || !std::isfinite(length))
        throw Error("linear gain: gm, VDS, W or L is not a finite number");
    if (!(peak.gm > 0))
        throw Error("linear gain: gm at the peak is not positive (" + formatNumber(peak.gm) + " A/V)");
    if (!(vds > 0) || !(width > 0) || !(length > 0))
        throw Error("linear gain: VDS, W and L must be positive (VDS " + formatNumber(vds) + " V, W " +
                    formatNumber(width) + " m, L " + formatNumber(length) + " m)");
    return peak.gm * length / (width * vds);
}

double constantCurrentThreshold(const std::vector<double>& vgs, const std::vector<double>& id, double current)
{
    const std::string step = "constant-current threshold";
    requireSweep(step, vgs, id, "currents", 2);
    if (!std::isfinite(current))
        throw Error(step + ": the current is not a finite number");
    if (!(current > 0))
        throw Error(step + ": the current must be positive, not " + formatNumber(current) + " A");

    // Find the first point at or above the current
    const auto reached = static_cast<std::size_t>(
        std::find_if(id.begin(), id.end(), [current](double value) { return value >= current; }) - id.begin());
    if (reached == id.size())
        throw Error(step + ": the current never reaches " + formatNumber(current) + " A (largest " +
                    formatNumber(*std::max_element(id.begin(), id.end())) + " A)");
    if (reached == 0)
        throw Error(step + ": the sweep starts at " + formatNumber(id[0]) + " A, already above " +
                    formatNumber(current) + " A");
    if (!(id[reached - 1] > 0))
        throw Error(step + ": the current below the crossing is not positive (" + formatNumber(id[reached - 1]) +
                    " A at VGS = " + formatNumber(vgs[reached - 1]) + " V)");

    // Interpolate in log(id)
    const double low = std::log(id[reached - 1]);
    const double high = std::log(id[reached]);
    const double share = (std::log(current) - low) / (high - low);
    return vgs[reached - 1] + share * (vgs[reached] - vgs[reached - 1]);
}

double earlyVoltage(double id, double gds, double vds)
{
    if (!std::isfinite(id) || !std::isfinite(gds) || !std::isfinite(vds))
        throw Error("Early voltage: id, gds or VDS is not a finite number");
    if (!(id > 0))
        throw Error("Early voltage: id must be positive, not " + formatNumber(id) + " A");
    if (!(gds > 0))
        throw Error("Early voltage: gds must be positive, not " + formatNumber(gds) + " S");
    return id / gds - vds;
}

Line fitLine(const std::vector<double>& x, const std::vector<double>& y)
{
    const std::string step = "line fit";
    requireSameSize(step, x, "x values", y, "y values");
    if (x.size() < 2)
        throw Error(step + ": " + std::to_string(x.size()) + " points, at least 2 needed");
    requireFinite(step, x, "x");
    requireFinite(step, y, "y");

    // Work about the means
    const double count = static_cast<double>(x.size());
    double meanX = 0, meanY = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        meanX += x[i] / count;
        meanY += y[i] / count;
    }
    double spread = 0, covariance = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        spread += (x[i] - meanX) * (x[i] - meanX);
        covariance += (x[i] - meanX) * (y[i] - meanY);
    }
    if (!(spread > 0))
        throw Error(step + ": every x equals " + formatNumber(x[0]));

    Line line;
    line.slope = covariance / spread;
    line.intercept = meanY - line.slope * meanX;

    // Sum the residuals
    double squares = 0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        const double residual = y[i] - (line.intercept + line.slope * x[i]);
        squares += residual * residual;
    }
    line.rms = std::sqrt(squares / count);
    return line;
}

JunctionParts solveShapes(const std::vector<Shape>& shapes, const std::vector<double>& capacitance)
{
    const std::string step = "junction shapes";
    if (shapes.size() != capacitance.size())
        throw Error(step + ": " + std::to_string(shapes.size()) + " shapes against " +
                    std::to_string(capacitance.size()) + " capacitances");
    if (shapes.size() < 3)
        throw Error(step + ": " + std::to_string(shapes.size()) + " shapes, at least 3 needed");

    // Check the shapes and weight each row by 1/capacitance
    const auto rows = static_cast<Eigen::Index>(shapes.size());
    Eigen::MatrixXd design(rows, 3);
    for (Eigen::Index row = 0; row < rows; ++row) {
        const Shape& shape = shapes[static_cast<std::size_t>(row)];
        const double measured = capacitance[static_cast<std::size_t>(row)];
        const std::string name = "shape " + std::to_string(row);
        if (!std::isfinite(shape.area) || !std::isfinite(shape.perimeter) || !std::isfinite(shape.gateEdge) ||
            !std::isfinite(measured))
            throw Error(step + ": " + name + " has a non-finite size or capacitance");
        if (shape.area < 0 || shape.gateEdge < 0 || shape.perimeter < shape.gateEdge)
            throw Error(step + ": " + name + " needs a non-negative area and a perimeter no shorter than" +
                        " its gate edge (area " + formatNumber(shape.area) + " m^2, perimeter " +
                        formatNumber(shape.perimeter) + " m, gate edge " + formatNumber(shape.gateEdge) + " m)");
        if (!(measured > 0))
            throw Error(step + ": the capacitance of " + name + " must be positive, not " + formatNumber(measured) +
                        " F");
        design(row, 0) = shape.area / measured;
        design(row, 1) = (shape.perimeter - shape.gateEdge) / measured;
        design(row, 2) = shape.gateEdge / measured;
    }

    // Scale the columns and check the condition
    const Eigen::Vector3d norms = design.colwise().norm().transpose();
    if (!(norms.minCoeff() > 0))
        throw Error(step + ": no shape has any " +
                    std::string(norms(0) > 0 ? (norms(1) > 0 ? "gate edge" : "sidewall") : "area"));
    const Eigen::MatrixXd scaled = design * norms.cwiseInverse().asDiagonal();
    const Eigen::VectorXd singular = Eigen::JacobiSVD<Eigen::MatrixXd>(scaled).singularValues();
    const double condition = singular(0) / singular(2);
    if (!(condition <= shapeConditionLimit))
        throw Error(step + ": the shapes cannot separate bottom, sidewall and gatewall (condition number " +
                    (std::isfinite(condition) ? formatNumber(condition) : std::string("infinite")) + ", limit " +
                    formatNumber(shapeConditionLimit) + ")");

    // Solve for the three parts
    const Eigen::VectorXd solution =
        scaled.colPivHouseholderQr().solve(Eigen::VectorXd::Ones(rows)).cwiseQuotient(norms);
    JunctionParts parts;
    parts.bottom = solution(0);
    parts.sidewall = solution(1);
    parts.gatewall = solution(2);

    // Keep the worst relative miss
    for (std::size_t i = 0; i < shapes.size(); ++i) {
        const Shape& shape = shapes[i];
        const double predicted = shape.area * parts.bottom + (shape.perimeter - shape.gateEdge) * parts.sidewall +
                                 shape.gateEdge * parts.gatewall;
        parts.residual = std::max(parts.residual, std::abs(predicted - capacitance[i]) / capacitance[i]);
    }
    return parts;
}

}  // namespace imtau::sheet
