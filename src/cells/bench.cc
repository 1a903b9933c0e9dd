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
    for (const char* measure : {"cell_rise_", "cell_fall_", "rise_transition_", "fall_transition_"})
        names.push_back(measure + std::to_string(k));
    for (RiseFall input : riseAndFall)
        for (const char* measure : {"_ramp_start_", "_ramp_end_", "_output_last_", "_output_slew_", "_charge_from_", "_charge_to_",
                                    "_capacitance_"})
            names.push_back(nameOf(input) + measure + std::to_string(k));
    return names;
}

// A settled output lies within 1% of the supply of the level that its input edge leaves.
constexpr double settleBand = 0.01;

// ngspice echoes six significant digits, so an echoed time can be off by 5 ppm and a limit worked
// out from echoed times by about twice that. Times are therefore compared to within 20 ppm.
constexpr double echoTolerance = 2e-5;

bool near(double value, double expected) { return std::abs(value - expected) <= echoTolerance * std::abs(expected); }

}  // namespace

double settleWindow(double ramp, const OutputPoint& predicted, int retry)
{
    if (!(ramp > 0) || !std::isfinite(predicted.delay) || !(predicted.slew > 0) || retry < 0 || retry > settleRetries)
        throw Error("settle window of a " + formatNumber(ramp) + " s ramp, a predicted delay of " + formatNumber(predicted.delay)
                    + " s and slew of " + formatNumber(predicted.slew) + " s and retry " + std::to_string(retry) + " is not defined");
    return (ramp + std::max(0.0, predicted.delay) + settleSlews * predicted.slew) * (1 << retry);
}

Window chargeWindow(double rampStart, double ramp, double inputSlew, double outputLast, double outputSlew)
{
    return {rampStart, std::max(rampStart + ramp, outputLast) + chargeSlews * std::max(inputSlew, outputSlew)};
}

// The output's last threshold is taken a whole predicted slew after its 50% point, because a real
// edge's tail from 50 to 80% is longer than half its 20 to 80% time. The window gets 10% more than
// the predicted charge window, because where the ramp and the input slew set both, the two would
// tie and rounding in ngspice would decide whether the charge fits.
double capacitanceWindow(double ramp, double inputSlew, const OutputPoint& predicted, int retry)
{
    double settle = settleWindow(ramp, predicted, retry);
    if (!(inputSlew > 0))
        throw Error("capacitance window of a " + formatNumber(inputSlew) + " s input slew is not defined");
    double last = ramp / 2 + std::max(0.0, predicted.delay) + predicted.slew;
    double charge = chargeWindow(0, ramp, inputSlew, last, predicted.slew).to;
    return std::max(settle, 1.1 * charge * (1 << retry));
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

    // the output edge that each input edge makes, and its last slew threshold
    for (RiseFall input : riseAndFall) {
        RiseFall output = arc_.positiveUnate ? input : opposite(input);
        double last = output == RiseFall::Rise ? header_.slewUpper(output) : header_.slewLower(output);
        fields["output_after_" + nameOf(input)] = nameOf(output);
        fields["last_after_" + nameOf(input)] = formatNumber(last * vdd);
        fields["transition_after_" + nameOf(input)] = transitionTable(output);
    }
    fields["settle_band"] = formatNumber(settleBand * vdd);
    fields["charge_slews"] = formatNumber(chargeSlews);

    // one deck per chunk of points
    std::vector<spice::Job> jobs;
    for (size_t begin = 0; begin < points.size(); begin += chunk) {
        size_t end = std::min(points.size(), begin + chunk);
        std::vector<double> ramps, slews, seconds, stops, steps, loads;
        spice::Job job;
        job.name = name() + "/" + tag + (retry ? "-retry" + std::to_string(retry) : "") + "-" + std::to_string(begin / chunk);
        job.retry = retry;
        for (size_t i = begin; i < end; ++i) {
            const Point& point = points[i];
            Timing times = timing(point, settle, retry);
            ramps.push_back(times.ramp);
            slews.push_back(times.inputSlew);
            seconds.push_back(times.second);
            stops.push_back(times.stop);
            steps.push_back(step > 0 ? step : std::min(maximumStep, point.slew / 10));
            loads.push_back(point.load);
            for (const auto& measure : levelsOf(i - begin))
                job.expected.push_back(measure);
            for (const auto& measure : figuresOf(i - begin))
                job.optional.push_back(measure);
        }
        fields["ramps"] = list(ramps);
        fields["slews"] = list(slews);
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

// Only an input capacitance point gets room for its charge window, because no other point's
// capacitance is used.
ArcBench::Timing ArcBench::timing(const Point& point, const SettlePrediction& settle, int retry) const
{
    Timing times;
    times.ramp = rampOf(point.slew, header_);
    times.inputSlew = point.slew * header_.slewDerate;
    OutputPoint predicted = settle.at(point.slew, point.load);
    double window = point.use == PointUse::InputCapacitance ? capacitanceWindow(times.ramp, times.inputSlew, predicted, retry)
                                                            : settleWindow(times.ramp, predicted, retry);
    times.second = firstEdge + window;
    times.stop = firstEdge + 2 * window;
    return times;
}

double ArcBench::levelAfter(RiseFall input) const
{
    RiseFall output = arc_.positiveUnate ? input : opposite(input);
    return output == RiseFall::Rise ? corner_.vdd : 0.0;
}

std::vector<PointResult> ArcBench::results(const std::vector<Point>& points, const std::vector<spice::Job>& jobs,
                                           const std::vector<spice::Outcome>& outcomes, const SettlePrediction& settle, int retry) const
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
            auto fail = [&](const std::string& problem) { return Error(jobs[j].name + ": point " + n + " " + problem); };
            auto get = [&](const std::string& measure) {
                auto value = measures.find(measure + "_" + n);
                if (value == measures.end())
                    throw fail("settled, but its deck printed no " + measure + "_" + n);
                if (!std::isfinite(value->second))
                    throw fail("echoed " + measure + "_" + n + " as " + formatNumber(value->second));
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
                if (!(result.transition[index(edge)] > 0))
                    throw fail("gave a " + transitionTable(edge) + " that is not positive");
            }

            // each input edge's charge limits against the definition, worked out again here
            Timing times = timing(result.point, settle, retry);
            bool needed = result.point.use == PointUse::InputCapacitance;
            for (RiseFall input : riseAndFall) {
                std::string edge = nameOf(input);
                RiseFall output = arc_.positiveUnate ? input : opposite(input);
                double start = input == RiseFall::Rise ? firstEdge : times.second;
                double next = input == RiseFall::Rise ? times.second : times.stop;
                double rampEnds = start + times.ramp;
                auto text = [](double time) { return formatNumber(time * 1e12) + " ps"; };

                double rampStart = get(edge + "_ramp_start"), rampEnd = get(edge + "_ramp_end");
                double outputLast = get(edge + "_output_last"), outputSlew = get(edge + "_output_slew");
                Window window{get(edge + "_charge_from"), get(edge + "_charge_to")};
                if (!near(rampStart, start) || !near(rampEnd, rampEnds))
                    throw fail("echoed a " + edge + " ramp from " + text(rampStart) + " to " + text(rampEnd) + ", but its deck ramps from "
                               + text(start) + " to " + text(rampEnds));
                if (!near(outputSlew, result.transition[index(output)]))
                    throw fail("echoed a " + edge + " output slew of " + text(outputSlew) + " against its " + transitionTable(output)
                               + " of " + text(result.transition[index(output)]));
                if (window.from > start * (1 + echoTolerance) || window.to < rampEnds * (1 - echoTolerance))
                    throw fail("integrates the " + edge + " charge from " + text(window.from) + " to " + text(window.to)
                               + ", which does not hold the whole ramp from " + text(start) + " to " + text(rampEnds));
                Window expected = chargeWindow(start, times.ramp, times.inputSlew, outputLast, outputSlew);
                if (!near(window.from, expected.from) || !near(window.to, expected.to))
                    throw fail("integrates the " + edge + " charge from " + text(window.from) + " to " + text(window.to)
                               + ", not from " + text(expected.from) + " to " + text(expected.to) + " as its echoed times give");
                result.charge[index(input)] = window;
                result.nextEdge[index(input)] = next;

                // a window that passes the next edge gives no capacitance
                auto printed = measures.find(edge + "_capacitance_" + n);
                std::optional<double>& capacitance = input == RiseFall::Rise ? result.riseCapacitance : result.fallCapacitance;
                if (printed != measures.end()) {
                    if (window.to > next * (1 + echoTolerance))
                        throw fail("integrates the " + edge + " charge to " + text(window.to) + ", past the next edge at " + text(next));
                    if (!(printed->second > 0))
                        throw fail("gave a " + edge + "_capacitance that is not positive");
                    capacitance = printed->second;
                } else if (window.to < next * (1 - echoTolerance)) {
                    throw fail("ends its " + edge + " charge window at " + text(window.to) + ", before the next edge at " + text(next)
                               + ", but printed no " + edge + "_capacitance_" + n);
                } else if (needed) {
                    result.settled = false;
                    result.chargeTooLong = true;
                }
            }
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
    const Point& point = result.point;
    char text[400];
    if (result.chargeTooLong) {
        std::snprintf(text, sizeof text,
                      ": the charge windows at slew %.4g ps and load %.4g fF still pass the next input edge after %d retries (rising "
                      "input to %.4g ns against %.4g ns, falling input to %.4g ns against %.4g ns, deck %s)",
                      point.slew * 1e12, point.load * 1e15, settleRetries, result.charge[0].to * 1e9, result.nextEdge[0] * 1e9,
                      result.charge[1].to * 1e9, result.nextEdge[1] * 1e9, result.deck.c_str());
        return bench.name() + text;
    }
    double ramp = rampOf(point.slew, bench.header());
    OutputPoint predicted = settle.at(point.slew, point.load);
    double window = point.use == PointUse::InputCapacitance
                        ? capacitanceWindow(ramp, point.slew * bench.header().slewDerate, predicted, settleRetries)
                        : settleWindow(ramp, predicted, settleRetries);
    std::snprintf(text, sizeof text,
                  ": the output has not settled at slew %.4g ps and load %.4g fF after %d retries (%.4g V and %.4g V at the ends of "
                  "%.4g ns windows, deck %s)",
                  point.slew * 1e12, point.load * 1e15, settleRetries, result.level[0], result.level[1], window * 1e9,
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

    size_t reopened = 0;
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
        if (retry > 0) {
            std::string charge = reopened ? " (" + std::to_string(reopened) + " for the charge window)" : "";
            std::printf("  %s: %zu point%s of %zu arc%s not settled%s; retry %d with %s windows doubled\n", stage.c_str(), count,
                        count == 1 ? "" : "s", arcs, arcs == 1 ? "" : "s", charge.c_str(), retry, count == 1 ? "its" : "their");
        }

        // keep the settled points and reopen the rest
        auto outcomes = runner.run(all, stage);
        reopened = 0;
        size_t next = 0;
        for (size_t b = 0; b < benches.size(); ++b) {
            if (asked[b].empty())
                continue;
            std::vector<spice::Outcome> mine(outcomes.begin() + next, outcomes.begin() + next + perBench[b].size());
            next += perBench[b].size();
            auto results = benches[b]->results(asked[b], perBench[b], mine, settle[b], retry);
            std::vector<size_t> still;
            for (size_t k = 0; k < results.size(); ++k) {
                if (results[k].settled) {
                    found[b][open[b][k]] = results[k];
                } else if (retry < settleRetries) {
                    still.push_back(open[b][k]);
                    reopened += results[k].chargeTooLong;
                } else {
                    throw Error(unsettled(*benches[b], results[k], settle[b]));
                }
            }
            open[b] = still;
        }
    }
    return found;
}

}  // namespace imtau::cells
