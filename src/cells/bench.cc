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

}  // namespace

double rampOf(double slew, const kit::LibertyHeader& header)
{
    double share = std::min(header.slewUpperRise - header.slewLowerRise, header.slewUpperFall - header.slewLowerFall);
    if (!(share > 0))
        throw Error("slew thresholds give no span");
    return slew * header.slewDerate / share;
}

ArcBench::ArcBench(const kit::Subcircuit& cell, const Arc& arc, const CellLogic& logic, const CornerConfig& corner,
                   const kit::LibertyHeader& header, const spice::DeckTemplate& deck)
    : cell_(cell), arc_(arc), corner_(corner), header_(header), deck_(deck)
{
    if (header.inputThresholdRise != header.inputThresholdFall)
        throw Error("input thresholds differ between edges; one ramp cannot serve both");
    (void)logic;
}

std::string ArcBench::name() const { return cell_.name + "/" + arc_.key(); }

std::vector<spice::Job> ArcBench::jobs(const std::vector<Point>& points, const std::string& tag,
                                       const std::function<double(const Point&)>& settle, double step, size_t chunk) const
{
    double vdd = corner_.vdd;
    bool follows = arc_.positiveUnate;

    // side inputs held at their levels
    std::string sides;
    for (const auto& [pin, level] : arc_.side)
        sides += "v" + node(pin) + " " + node(pin) + " 0 " + (level ? formatNumber(vdd) : std::string("0")) + "\n";
    std::string side;
    for (const auto& [pin, level] : arc_.side)
        side += (side.empty() ? "" : " ") + pin + "=" + std::to_string(level);

    std::string ports;
    for (const auto& port : cell_.ports)
        ports += node(port) + " ";

    // output edges: the input rises first
    int first = follows ? Rise : Fall, second = 1 - first;
    auto mid = [&](int edge) { return (edge == Rise ? header_.outputThresholdRise : header_.outputThresholdFall) * vdd; };
    auto from = [&](int edge) { return (edge == Rise ? header_.slewLowerRise : header_.slewUpperFall) * vdd; };
    auto to = [&](int edge) { return (edge == Rise ? header_.slewUpperRise : header_.slewLowerFall) * vdd; };
    auto word = [](int edge) { return std::string(edge == Rise ? "rise" : "fall"); };

    std::vector<spice::Job> jobs;
    for (size_t begin = 0; begin < points.size(); begin += chunk) {
        size_t end = std::min(points.size(), begin + chunk);
        std::vector<double> ramps, seconds, stops, steps, loads;
        spice::Job job;
        job.name = name() + "/" + tag + "-" + std::to_string(begin / chunk);
        for (size_t i = begin; i < end; ++i) {
            const Point& point = points[i];
            double ramp = rampOf(point.slew, header_);
            double wait = settle(point);
            ramps.push_back(ramp);
            seconds.push_back(firstEdge + ramp + wait);
            stops.push_back(firstEdge + 2 * (ramp + wait));
            steps.push_back(step > 0 ? step : std::min(maximumStep, point.slew / 10));
            loads.push_back(point.load);
            size_t k = i - begin;
            for (const char* measure : {"delay_first_", "delay_second_", "slew_first_", "slew_second_", "settled_", "returned_",
                                        "charge_first_", "charge_second_"})
                job.expected.push_back(measure + std::to_string(k));
        }

        std::map<std::string, std::string> fields{
            {"cell", cell_.name},
            {"related", node(arc_.related)},
            {"output", node(arc_.output)},
            {"side", side.empty() ? "no side inputs" : side},
            {"corner", corner_.process},
            {"netlist", cell_.file.string()},
            {"temp", formatNumber(corner_.temp)},
            {"reltol", "1e-4"},
            {"vdd", formatNumber(vdd)},
            {"side_sources", sides},
            {"start", "0"},
            {"finish", formatNumber(vdd)},
            {"tfirst", formatNumber(firstEdge)},
            {"ports", ports.substr(0, ports.size() - 1)},
            {"ramps", list(ramps)},
            {"seconds", list(seconds)},
            {"stops", list(stops)},
            {"steps", list(steps)},
            {"loads", list(loads)},
            {"count", std::to_string(loads.size())},
            {"vin_first", formatNumber(header_.inputThresholdRise * vdd)},
            {"vin_second", formatNumber(header_.inputThresholdFall * vdd)},
            {"in_first", "rise"},
            {"in_second", "fall"},
            {"vout_first", formatNumber(mid(first))},
            {"vout_second", formatNumber(mid(second))},
            {"out_first", word(first)},
            {"out_second", word(second)},
            {"slew_first_from", formatNumber(from(first))},
            {"slew_first_to", formatNumber(to(first))},
            {"slew_second_from", formatNumber(from(second))},
            {"slew_second_to", formatNumber(to(second))},
        };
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
    int first = arc_.positiveUnate ? Rise : Fall, second = 1 - first;
    double afterFirst = first == Rise ? vdd : 0, afterSecond = second == Rise ? vdd : 0;

    std::vector<PointResult> found;
    size_t at = 0;
    for (size_t j = 0; j < jobs.size(); ++j) {
        const auto& measures = outcomes[j].measures;
        for (size_t k = 0; measures.count("delay_first_" + std::to_string(k)); ++k, ++at) {
            if (at >= points.size())
                throw Error(jobs[j].name + ": more points measured than asked for");
            std::string n = std::to_string(k);
            auto get = [&](const std::string& measure) { return measures.at(measure + n); };

            // both output edges must have finished before the next input edge
            if (std::abs(get("settled_") - afterFirst) > 0.01 * vdd || std::abs(get("returned_") - afterSecond) > 0.01 * vdd)
                throw Error(jobs[j].name + ": point " + n + " (slew " + formatNumber(points[at].slew) + " s, load " + formatNumber(points[at].load)
                            + " F): the output had not settled, at " + formatNumber(get("settled_")) + " V and " + formatNumber(get("returned_")) + " V");

            PointResult result;
            result.point = points[at];
            result.delay[first] = get("delay_first_");
            result.delay[second] = get("delay_second_");
            result.slew[first] = get("slew_first_");
            result.slew[second] = get("slew_second_");
            result.cinRise = -get("charge_first_") / vdd;
            result.cinFall = get("charge_second_") / vdd;
            for (double value : {result.slew[0], result.slew[1], result.cinRise, result.cinFall})
                if (!(value > 0))
                    throw Error(jobs[j].name + ": point " + n + " gave a slew or an input charge that is not positive");
            found.push_back(result);
        }
    }
    if (at != points.size())
        throw Error(name() + ": " + std::to_string(at) + " points measured of " + std::to_string(points.size()));
    return found;
}

}  // namespace imtau::cells
