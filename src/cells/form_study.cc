// Model-form study of one arc edge
#include "cells/form_study.hh"

#include "cells/spline.hh"
#include "util/error.hh"

#include <Eigen/Dense>

#include <algorithm>
#include <cmath>
#include <functional>
#include <iomanip>
#include <sstream>

namespace imtau::cells {

namespace {

constexpr double domainSlewLow = 10e-12;
constexpr double domainSlewHigh = 640e-12;
constexpr double domainLoadLow = 1e-15;
constexpr double domainTolerance = 1e-9;  // relative

using Model = std::function<double(double slew, double load)>;
using Basis = std::vector<std::function<double(double effort)>>;

std::vector<std::size_t> trainingIndices(std::size_t count) {
    std::vector<std::size_t> indices;
    for (std::size_t i = 0; i < count; i += 2)
        indices.push_back(i);
    if (indices.back() != count - 1)
        indices.push_back(count - 1);
    return indices;
}

void checkAxis(const std::vector<double>& axis, const char* name) {
    if (axis.size() < 5)
        throw Error(std::string("form study: the sweep needs at least 5 ") + name + "s, got " +
                    std::to_string(axis.size()));
    for (std::size_t i = 0; i < axis.size(); ++i) {
        if (!std::isfinite(axis[i]) || axis[i] <= 0)
            throw Error(std::string("form study: ") + name + " " + std::to_string(i) + " is not a positive number");
        if (i > 0 && !(axis[i] > axis[i - 1]))
            throw Error(std::string("form study: ") + name + "s must increase strictly");
    }
}

void checkSweep(const FormSweep& sweep) {
    checkAxis(sweep.slews, "slew");
    checkAxis(sweep.loads, "load");
    if (sweep.values.size() != sweep.slews.size())
        throw Error("form study: " + std::to_string(sweep.values.size()) + " rows of values for " +
                    std::to_string(sweep.slews.size()) + " slews");
    for (const auto& row : sweep.values) {
        if (row.size() != sweep.loads.size())
            throw Error("form study: a row of values does not match the " + std::to_string(sweep.loads.size()) +
                        " loads");
        for (double value : row)
            if (!std::isfinite(value))
                throw Error("form study: the sweep holds a non-finite value");
    }
    if (!std::isfinite(sweep.tp0) || sweep.tp0 <= 0 || !std::isfinite(sweep.cin) || sweep.cin <= 0)
        throw Error("form study: tp0 and cin must be positive");
    if (!std::isfinite(sweep.topLoad) || sweep.topLoad <= domainLoadLow)
        throw Error("form study: the top load must lie above 1 fF");
}

bool insideDomain(double slew, double load, double topLoad) {
    return slew >= domainSlewLow * (1 - domainTolerance) && slew <= domainSlewHigh * (1 + domainTolerance) &&
           load >= domainLoadLow * (1 - domainTolerance) && load <= topLoad * (1 + domainTolerance);
}

// Forms a to c: weighted least squares per training slew in the given basis of h,
// coefficients interpolated linearly in log s between training slews.
Model perSlewForm(const FormSweep& sweep, const std::vector<std::size_t>& slewRows,
                  const std::vector<std::size_t>& loadColumns, const Basis& basis) {
    const auto terms = static_cast<Eigen::Index>(basis.size());
    const auto points = static_cast<Eigen::Index>(loadColumns.size());
    std::vector<double> logSlews;
    std::vector<Eigen::VectorXd> coefficients;

    for (std::size_t row : slewRows) {
        // weight each load by its allowed error
        Eigen::MatrixXd design(points, terms);
        Eigen::VectorXd target(points);
        for (Eigen::Index k = 0; k < points; ++k) {
            const std::size_t column = loadColumns[static_cast<std::size_t>(k)];
            const double value = sweep.values[row][column];
            const double weight = 1.0 / allowedModelError(value);
            const double effort = sweep.loads[column] / sweep.cin;
            for (Eigen::Index t = 0; t < terms; ++t)
                design(k, t) = weight * basis[static_cast<std::size_t>(t)](effort);
            target(k) = weight * value;
        }

        // solve for the coefficients
        Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(design);
        if (solver.rank() < terms)
            throw Error("form study: a per-slew fit with " + std::to_string(terms) + " terms on " +
                        std::to_string(points) + " loads is singular");
        logSlews.push_back(std::log(sweep.slews[row]));
        coefficients.push_back(solver.solve(target));
    }

    return [logSlews, coefficients, basis, cin = sweep.cin](double slew, double load) {
        // find the slew interval
        const double x = std::clamp(std::log(slew), logSlews.front(), logSlews.back());
        std::size_t i = static_cast<std::size_t>(std::upper_bound(logSlews.begin(), logSlews.end(), x) -
                                                 logSlews.begin());
        i = std::clamp<std::size_t>(i, 1, logSlews.size() - 1) - 1;
        const double share = (x - logSlews[i]) / (logSlews[i + 1] - logSlews[i]);

        // interpolate the coefficients and sum the basis
        const Eigen::VectorXd blend = (1 - share) * coefficients[i] + share * coefficients[i + 1];
        const double effort = load / cin;
        double value = 0;
        for (std::size_t t = 0; t < basis.size(); ++t)
            value += blend(static_cast<Eigen::Index>(t)) * basis[t](effort);
        return value;
    };
}

// Form d: natural spline of the measured values in log h, then in log s.
Model splineForm(const FormSweep& sweep, const std::vector<std::size_t>& slewRows,
                 const std::vector<std::size_t>& loadColumns) {
    std::vector<double> logSlews, logLoads;
    for (std::size_t row : slewRows)
        logSlews.push_back(std::log(sweep.slews[row]));
    for (std::size_t column : loadColumns)
        logLoads.push_back(std::log(sweep.loads[column] / sweep.cin));
    std::vector<std::vector<double>> values;
    for (std::size_t row : slewRows) {
        values.emplace_back();
        for (std::size_t column : loadColumns)
            values.back().push_back(sweep.values[row][column]);
    }

    const TensorSpline spline(logSlews, logLoads, values);
    return [spline, cin = sweep.cin](double slew, double load) {
        return spline(std::log(slew), std::log(load / cin));
    };
}

// Form e: the edge fit itself.
Model edgeFitForm(const FormSweep& sweep, const std::vector<std::size_t>& slewRows,
                  const std::vector<std::size_t>& loadColumns) {
    std::vector<Sample> training;
    for (std::size_t row : slewRows)
        for (std::size_t column : loadColumns)
            training.push_back({sweep.slews[row], sweep.loads[column], sweep.values[row][column]});

    const EdgeFit fit = fitEdge(training, sweep.tp0, sweep.cin);
    return [fit, tp0 = sweep.tp0, cin = sweep.cin](double slew, double load) {
        return evaluate(fit, tp0, cin, slew, load);
    };
}

FormScore score(const FormSweep& sweep, const std::vector<std::size_t>& slewRows,
                const std::vector<std::size_t>& loadColumns, const Model& model) {
    FormScore result;
    result.worstRatio = -1;
    for (std::size_t i = 0; i < sweep.slews.size(); ++i)
        for (std::size_t j = 0; j < sweep.loads.size(); ++j) {
            // skip training points and points outside the domain
            const bool trained = std::count(slewRows.begin(), slewRows.end(), i) > 0 &&
                                 std::count(loadColumns.begin(), loadColumns.end(), j) > 0;
            if (trained || !insideDomain(sweep.slews[i], sweep.loads[j], sweep.topLoad))
                continue;

            // compare with the measurement
            const double measured = sweep.values[i][j];
            const double modelled = model(sweep.slews[i], sweep.loads[j]);
            const double ratio = std::abs(modelled - measured) / allowedModelError(measured);
            ++result.judged;
            if (ratio > result.worstRatio) {
                result.worstRatio = ratio;
                result.worst = {sweep.slews[i], sweep.loads[j], measured};
                result.modelled = modelled;
            }
        }
    if (result.judged == 0)
        throw Error("form study: no point left out of the fit lies inside the Liberty domain");
    return result;
}

std::string fixed(double value, int digits) {
    std::ostringstream text;
    text << std::fixed << std::setprecision(digits) << value;
    return text.str();
}

}  // namespace

std::vector<FormScore> studyForms(const FormSweep& sweep) {
    checkSweep(sweep);
    const std::vector<std::size_t> slewRows = trainingIndices(sweep.slews.size());
    const std::vector<std::size_t> loadColumns = trainingIndices(sweep.loads.size());

    // build the candidate bases
    const auto one = [](double) { return 1.0; };
    const auto linear = [](double h) { return h; };
    const auto root = [](double h) { return std::sqrt(h); };
    const auto logarithm = [](double h) { return std::log(h); };

    struct Candidate {
        const char* form;
        const char* description;
        Model model;
    };
    const std::vector<Candidate> candidates = {
        {"a", "straight line in h per slew, interpolated in log s",
         perSlewForm(sweep, slewRows, loadColumns, {one, linear})},
        {"b", "p, g and sqrt(h) per slew, interpolated in log s",
         perSlewForm(sweep, slewRows, loadColumns, {one, linear, root})},
        {"c", "p, g, sqrt(h) and log h per slew, interpolated in log s",
         perSlewForm(sweep, slewRows, loadColumns, {one, linear, root, logarithm})},
        {"d", "natural spline in log h per slew, then in log s", splineForm(sweep, slewRows, loadColumns)},
        {"e", "minimax g and p, tensor spline of the residual", edgeFitForm(sweep, slewRows, loadColumns)},
    };

    // judge each form at the points left out
    std::vector<FormScore> scores;
    for (const auto& candidate : candidates) {
        FormScore result = score(sweep, slewRows, loadColumns, candidate.model);
        result.form = candidate.form;
        result.description = candidate.description;
        scores.push_back(result);
    }
    return scores;
}

std::string formStudyTable(const std::vector<FormScore>& scores) {
    // lay out the cells
    std::vector<std::vector<std::string>> rows = {
        {"Form", "Model", "Worst error", "Slew (ps)", "Load (fF)", "Measured (ps)", "Modelled (ps)", "Points"}};
    for (const auto& entry : scores)
        rows.push_back({entry.form, entry.description, fixed(entry.worstRatio, 2), fixed(entry.worst.slew * 1e12, 1),
                        fixed(entry.worst.load * 1e15, 2), fixed(entry.worst.value * 1e12, 2),
                        fixed(entry.modelled * 1e12, 2), std::to_string(entry.judged)});

    std::vector<std::size_t> widths(rows.front().size(), 0);
    for (const auto& row : rows)
        for (std::size_t c = 0; c < row.size(); ++c)
            widths[c] = std::max(widths[c], row[c].size());

    // write the simple table
    std::ostringstream text;
    const auto rule = [&] {
        for (std::size_t c = 0; c < widths.size(); ++c)
            text << (c ? "  " : "") << std::string(widths[c], '=');
        text << '\n';
    };
    const auto line = [&](const std::vector<std::string>& row) {
        std::string joined;
        for (std::size_t c = 0; c < row.size(); ++c)
            joined += (c ? "  " : "") + row[c] + std::string(widths[c] - row[c].size(), ' ');
        while (!joined.empty() && joined.back() == ' ')
            joined.pop_back();
        text << joined << '\n';
    };
    rule();
    line(rows.front());
    rule();
    for (std::size_t r = 1; r < rows.size(); ++r)
        line(rows[r]);
    rule();
    return text.str();
}

std::string chosenFormMiss(const std::vector<FormScore>& scores) {
    const char* chosen = "e";
    const std::string name = "form e (the edge fit)";

    // find the chosen form
    const bool scored = std::any_of(scores.begin(), scores.end(),
                                    [&](const FormScore& entry) { return entry.form == chosen; });
    if (!scored)
        return name + " has no score, so the study cannot judge it";

    // judge every score it has
    for (const auto& entry : scores) {
        if (entry.form != chosen)
            continue;
        if (entry.judged <= 0)
            return name + " judged no point left out of its fit, so the study cannot judge it";
        if (!(entry.worstRatio <= 1)) {
            std::ostringstream ratio;
            ratio << std::setprecision(6) << entry.worstRatio;
            return name + " misses its share: worst error " + ratio.str() + " of the allowed at slew " +
                   fixed(entry.worst.slew * 1e12, 1) + " ps, load " + fixed(entry.worst.load * 1e15, 2) +
                   " fF (measured " + fixed(entry.worst.value * 1e12, 2) + " ps, modelled " +
                   fixed(entry.modelled * 1e12, 2) + " ps)";
        }
    }
    return "";
}

}  // namespace imtau::cells
