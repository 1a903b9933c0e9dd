// Arc testbench: decks for one arc of one cell
#include "cells/bench.hh"

#include "util/error.hh"
#include "util/format.hh"

#include <algorithm>
#include <cctype>
#include <cmath>

namespace imtau::cells {

namespace {

constexpr double firstEdge = 50e-12;   // quiet time before the first input edge
constexpr double maximumStep = 5e-12;

std::string node(std::string port)
{
    std::transform(port.begin(), port.end(), port.begin(), [](unsigned char c) { return std::tolower(c); });
    return port;
}

// ngspice makes a scalar of a one-value compose, which cannot be indexed, so a lone value is given twice
std::string list(const std::vector<double>& values)
{
    std::string text;
    for (double value : values)
        text += (text.empty() ? "" : " ") + formatNumber(value);
    if (values.size() == 1)
        text += " " + formatNumber(values.front());
    return text;
}

// the echo names of point k, in Liberty's terms where Liberty has one
std::vector<std::string> measuresOf(size_t k)
{
    std::vector<std::string> names;
    for (const char* measure : {"cell_rise_", "cell_fall_", "rise_transition_", "fall_transition_", "after_input_rise_",
                                "after_input_fall_", "rise_capacitance_", "fall_capacitance_"})
        names.push_back(measure + std::to_string(k));
    return names;
}

}  // namespace

double settleTime(double outputSlew) { return 1e-9 + 8 * outputSlew; }

RiseFall inputEdgeFor(const Arc& arc, RiseFall output) { return arc.positiveUnate ? output : opposite(output); }

double rampOf(double slew, const kit::LibertyHeader& header)
{
    double share = std::min(header.slewUpperRise - header.slewLowerRise, header.slewUpperFall - header.slewLowerFall);
    if (!(share > 0))
        throw Error("slew thresholds give no span");
    return slew * header.slewDerate / share;
}

ArcBench::ArcBench(const kit::Subcircuit& cell, const Arc& arc, const CornerConfig& corner, const kit::LibertyHeader& header,
                   const spice::DeckTemplate& deck)
    : cell_(cell), arc_(arc), corner_(corner), header_(header), deck_(deck)
{
    if (header.inputThresholdRise != header.inputThresholdFall)
        throw Error("input thresholds differ between edges; one ramp cannot serve both");
}

std::string ArcBench::name() const { return cell_.name + "/" + arc_.key(); }

std::vector<spice::Job> ArcBench::jobs(const std::vector<Point>& points, const std::string& tag,
                                       const std::function<double(const Point&)>& outputSlew, double step, size_t chunk) const
{
    double vdd = corner_.vdd;

    // side inputs held at their levels
    std::string sources, side;
    for (const auto& [pin, level] : arc_.side) {
        sources += "v" + node(pin) + " " + node(pin) + " 0 " + (level ? formatNumber(vdd) : std::string("0")) + "\n";
        side += (side.empty() ? "" : " ") + pin + "=" + std::to_string(level);
    }
    std::string ports;
    for (const auto& port : cell_.ports)
        ports += (ports.empty() ? "" : " ") + node(port);

    // thresholds of each output edge and of the input edge that makes it
    std::map<std::string, std::string> fields{
        {"cell", cell_.name},       {"related", node(arc_.related)}, {"output", node(arc_.output)},
        {"side", side.empty() ? "no side inputs" : side},            {"corner", corner_.process},
        {"netlist", cell_.file.string()},                            {"temp", formatNumber(corner_.temp)},
        {"reltol", "1e-4"},         {"vdd", formatNumber(vdd)},      {"side_sources", sources},
        {"start", "0"},             {"finish", formatNumber(vdd)},   {"tfirst", formatNumber(firstEdge)},
        {"ports", ports},
    };
    for (RiseFall edge : riseAndFall) {
        std::string name = nameOf(edge);
        RiseFall input = inputEdgeFor(arc_, edge);
        double from = edge == RiseFall::Rise ? header_.slewLower(edge) : header_.slewUpper(edge);
        double to = edge == RiseFall::Rise ? header_.slewUpper(edge) : header_.slewLower(edge);
        fields["input_for_" + name] = nameOf(input);
        fields["vin_for_" + name] = formatNumber(header_.inputThreshold(input) * vdd);
        fields["vout_" + name] = formatNumber(header_.outputThreshold(edge) * vdd);
        fields[name + "_from"] = formatNumber(from * vdd);
        fields[name + "_to"] = formatNumber(to * vdd);
    }

    // one deck per chunk of points
    std::vector<spice::Job> jobs;
    for (size_t begin = 0; begin < points.size(); begin += chunk) {
        size_t end = std::min(points.size(), begin + chunk);
        std::vector<double> ramps, seconds, stops, steps, loads;
        spice::Job job;
        job.name = name() + "/" + tag + "-" + std::to_string(begin / chunk);
        for (size_t i = begin; i < end; ++i) {
            const Point& point = points[i];
            double ramp = rampOf(point.slew, header_);
            double wait = settleTime(outputSlew(point));
            ramps.push_back(ramp);
            seconds.push_back(firstEdge + ramp + wait);
            stops.push_back(firstEdge + 2 * (ramp + wait));
            steps.push_back(step > 0 ? step : std::min(maximumStep, point.slew / 10));
            loads.push_back(point.load);
            for (const auto& measure : measuresOf(i - begin))
                job.expected.push_back(measure);
        }
        fields["ramps"] = list(ramps);
        fields["seconds"] = list(seconds);
        fields["stops"] = list(stops);
        fields["steps"] = list(steps);
        fields["loads"] = list(loads);
        fields["count"] = std::to_string(loads.size());
        job.deck = deck_.render(fields);
        jobs.push_back(std::move(job));
    }
    return jobs;
}

std::vector<PointResult> ArcBench::results(const std::vector<Point>& points, const std::vector<spice::Job>& jobs,
                                           const std::vector<spice::Outcome>& outcomes) const
{
    if (jobs.size() != outcomes.size())
        throw Error(name() + ": " + std::to_string(outcomes.size()) + " outcomes for " + std::to_string(jobs.size()) + " decks");
    double vdd = corner_.vdd;

    // the output level that each input edge leaves
    auto levelAfter = [&](RiseFall input) {
        RiseFall output = arc_.positiveUnate ? input : opposite(input);
        return output == RiseFall::Rise ? vdd : 0.0;
    };

    std::vector<PointResult> found;
    size_t at = 0;
    for (size_t j = 0; j < jobs.size(); ++j) {
        const auto& measures = outcomes[j].measures;
        for (size_t k = 0; measures.count("cell_rise_" + std::to_string(k)); ++k, ++at) {
            if (at >= points.size())
                throw Error(jobs[j].name + ": more points measured than asked for");
            std::string n = std::to_string(k);
            auto get = [&](const std::string& measure) { return measures.at(measure + "_" + n); };

            // both output edges must have finished before the next input edge
            double afterRise = get("after_input_rise"), afterFall = get("after_input_fall");
            if (std::abs(afterRise - levelAfter(RiseFall::Rise)) > 0.01 * vdd || std::abs(afterFall - levelAfter(RiseFall::Fall)) > 0.01 * vdd)
                throw Error(jobs[j].name + ": point " + n + " (slew " + formatNumber(points[at].slew) + " s, load " + formatNumber(points[at].load)
                            + " F): the output had not settled, at " + formatNumber(afterRise) + " V and " + formatNumber(afterFall) + " V");

            PointResult result;
            result.point = points[at];
            for (RiseFall edge : riseAndFall) {
                result.delay[index(edge)] = get(cellTable(edge));
                result.transition[index(edge)] = get(transitionTable(edge));
            }
            result.riseCapacitance = get("rise_capacitance");
            result.fallCapacitance = get("fall_capacitance");
            result.deck = jobs[j].name;
            result.entry = outcomes[j].entry;
            result.index = static_cast<int>(k);
            for (double value : {result.transition[0], result.transition[1], result.riseCapacitance, result.fallCapacitance})
                if (!(value > 0))
                    throw Error(jobs[j].name + ": point " + n + " gave a transition or a pin capacitance that is not positive");
            found.push_back(result);
        }
    }
    if (at != points.size())
        throw Error(name() + ": " + std::to_string(at) + " points measured of " + std::to_string(points.size()));
    return found;
}

}  // namespace imtau::cells
