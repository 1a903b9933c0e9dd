// Arc testbench: decks for one arc of one cell
#include "cells/bench.hh"

#include "util/error.hh"
#include "util/format.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>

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

// the echo names of point k: its output levels, which every point prints, and its figures, in
// Liberty's terms where Liberty has one, which a point prints once it has settled
std::vector<std::string> levelsOf(size_t k)
{
    return {"after_input_rise_" + std::to_string(k), "after_input_fall_" + std::to_string(k)};
}

std::vector<std::string> figuresOf(size_t k)
{
    std::vector<std::string> names;
    for (const char* measure :
         {"cell_rise_", "cell_fall_", "rise_transition_", "fall_transition_", "rise_capacitance_", "fall_capacitance_"})
        names.push_back(measure + std::to_string(k));
    return names;
}

// A settled output lies within 1% of the supply of the level that its input edge leaves.
constexpr double settleBand = 0.01;

}  // namespace

double settleWindow(double ramp, const OutputPoint& predicted, int retry)
{
    if (!(ramp > 0) || !std::isfinite(predicted.delay) || !(predicted.slew > 0) || retry < 0 || retry > settleRetries)
        throw Error("settle window of a " + formatNumber(ramp) + " s ramp, a predicted delay of " + formatNumber(predicted.delay)
                    + " s and slew of " + formatNumber(predicted.slew) + " s and retry " + std::to_string(retry) + " is not defined");
    return (ramp + std::max(0.0, predicted.delay) + settleSlews * predicted.slew) * (1 << retry);
}

// the deck title's word for each attempt
std::string attemptOf(int retry)
{
    if (retry == 0)
        return "first window";
    return "retry " + std::to_string(retry) + ", window doubled" + (retry > 1 ? " " + std::to_string(retry) + " times" : "");
}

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

std::vector<spice::Job> ArcBench::jobs(const std::vector<Point>& points, const std::string& tag, const SettlePrediction& settle, int retry,
                                       double step, size_t chunk) const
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
        {"ports", ports},           {"attempt", attemptOf(retry)},   {"trtol", "0.01"},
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
        fields["level_after_" + name] = formatNumber(levelAfter(edge));
    }
    fields["settle_band"] = formatNumber(settleBand * vdd);

    // one deck per chunk of points
    std::vector<spice::Job> jobs;
    for (size_t begin = 0; begin < points.size(); begin += chunk) {
        size_t end = std::min(points.size(), begin + chunk);
        std::vector<double> ramps, seconds, stops, steps, loads;
        spice::Job job;
        job.name = name() + "/" + tag + (retry ? "-retry" + std::to_string(retry) : "") + "-" + std::to_string(begin / chunk);
        job.retry = retry;
        for (size_t i = begin; i < end; ++i) {
            const Point& point = points[i];
            double ramp = rampOf(point.slew, header_);
            double window = settleWindow(ramp, settle.at(point.slew, point.load), retry);
            ramps.push_back(ramp);
            seconds.push_back(firstEdge + window);
            stops.push_back(firstEdge + 2 * window);
            steps.push_back(step > 0 ? step : std::min(maximumStep, point.slew / 10));
            loads.push_back(point.load);
            for (const auto& measure : levelsOf(i - begin))
                job.expected.push_back(measure);
            for (const auto& measure : figuresOf(i - begin))
                job.optional.push_back(measure);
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

double ArcBench::levelAfter(RiseFall input) const
{
    RiseFall output = arc_.positiveUnate ? input : opposite(input);
    return output == RiseFall::Rise ? corner_.vdd : 0.0;
}

std::vector<PointResult> ArcBench::results(const std::vector<Point>& points, const std::vector<spice::Job>& jobs,
                                           const std::vector<spice::Outcome>& outcomes) const
{
    if (jobs.size() != outcomes.size())
        throw Error(name() + ": " + std::to_string(outcomes.size()) + " outcomes for " + std::to_string(jobs.size()) + " decks");

    std::vector<PointResult> found;
    size_t at = 0;
    for (size_t j = 0; j < jobs.size(); ++j) {
        const auto& measures = outcomes[j].measures;
        for (size_t k = 0; measures.count(levelsOf(k).front()); ++k, ++at) {
            if (at >= points.size())
                throw Error(jobs[j].name + ": more points measured than asked for");
            std::string n = std::to_string(k);
            auto get = [&](const std::string& measure) {
                auto value = measures.find(measure + "_" + n);
                if (value == measures.end())
                    throw Error(jobs[j].name + ": point " + n + " settled, but its deck printed no " + measure + "_" + n);
                return value->second;
            };

            // both output edges must have finished before the next input edge
            PointResult result;
            result.point = points[at];
            result.deck = jobs[j].name;
            result.entry = outcomes[j].entry;
            result.index = static_cast<int>(k);
            result.settled = true;
            for (RiseFall input : riseAndFall) {
                result.level[index(input)] = get(input == RiseFall::Rise ? "after_input_rise" : "after_input_fall");
                if (std::abs(result.level[index(input)] - levelAfter(input)) > settleBand * corner_.vdd)
                    result.settled = false;
            }
            if (!result.settled) {
                found.push_back(result);
                continue;
            }

            for (RiseFall edge : riseAndFall) {
                result.delay[index(edge)] = get(cellTable(edge));
                result.transition[index(edge)] = get(transitionTable(edge));
            }
            result.riseCapacitance = get("rise_capacitance");
            result.fallCapacitance = get("fall_capacitance");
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

namespace {

// The message for a point still unsettled after its last retry
std::string unsettled(const ArcBench& bench, const PointResult& result, const SettlePrediction& settle)
{
    double window = settleWindow(rampOf(result.point.slew, bench.header()), settle.at(result.point.slew, result.point.load), settleRetries);
    char text[320];
    std::snprintf(text, sizeof text,
                  ": the output has not settled at slew %.4g ps and load %.4g fF after %d retries (%.4g V and %.4g V at the ends of "
                  "%.4g ns windows, deck %s)",
                  result.point.slew * 1e12, result.point.load * 1e15, settleRetries, result.level[0], result.level[1], window * 1e9,
                  result.deck.c_str());
    return bench.name() + text;
}

}  // namespace

std::vector<std::vector<PointResult>> measurePoints(spice::Runner& runner, const std::vector<const ArcBench*>& benches,
                                                    const std::vector<std::vector<Point>>& points,
                                                    const std::vector<SettlePrediction>& settle, const std::string& tag,
                                                    const std::string& stage, double step)
{
    if (points.size() != benches.size() || settle.size() != benches.size())
        throw Error(stage + ": points or settle predictions are not given for every bench");
    std::vector<std::vector<PointResult>> found(benches.size());
    std::vector<std::vector<size_t>> open(benches.size());
    for (size_t b = 0; b < benches.size(); ++b) {
        found[b].resize(points[b].size());
        for (size_t i = 0; i < points[b].size(); ++i)
            open[b].push_back(i);
    }

    for (int retry = 0; retry <= settleRetries; ++retry) {
        // decks of the points still open
        std::vector<spice::Job> all;
        std::vector<std::vector<Point>> asked(benches.size());
        std::vector<std::vector<spice::Job>> perBench(benches.size());
        size_t count = 0, arcs = 0;
        for (size_t b = 0; b < benches.size(); ++b) {
            for (size_t i : open[b])
                asked[b].push_back(points[b][i]);
            if (asked[b].empty())
                continue;
            count += asked[b].size();
            ++arcs;
            perBench[b] = benches[b]->jobs(asked[b], tag, settle[b], retry, step);
            all.insert(all.end(), perBench[b].begin(), perBench[b].end());
        }
        if (all.empty())
            break;
        if (retry > 0)
            std::printf("  %s: %zu point%s of %zu arc%s not settled; retry %d with %s windows doubled\n", stage.c_str(), count,
                        count == 1 ? "" : "s", arcs, arcs == 1 ? "" : "s", retry, count == 1 ? "its" : "their");

        // keep the settled points and reopen the rest
        auto outcomes = runner.run(all, stage);
        size_t next = 0;
        for (size_t b = 0; b < benches.size(); ++b) {
            if (asked[b].empty())
                continue;
            std::vector<spice::Outcome> mine(outcomes.begin() + next, outcomes.begin() + next + perBench[b].size());
            next += perBench[b].size();
            auto results = benches[b]->results(asked[b], perBench[b], mine);
            std::vector<size_t> still;
            for (size_t k = 0; k < results.size(); ++k) {
                if (results[k].settled)
                    found[b][open[b][k]] = results[k];
                else if (retry < settleRetries)
                    still.push_back(open[b][k]);
                else
                    throw Error(unsettled(*benches[b], results[k], settle[b]));
            }
            open[b] = still;
        }
    }
    return found;
}

}  // namespace imtau::cells
