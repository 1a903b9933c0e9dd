// Cell characterisation and fits
#include "cells/characterise.hh"

#include "cells/bench.hh"
#include "cells/grid.hh"
#include "util/error.hh"
#include "util/format.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <memory>

namespace fs = std::filesystem;

namespace imtau::cells {

namespace {

constexpr int topLoadPasses = 4;
constexpr double cinSlew = 50e-12, cinLoad = 1e-15;
const char* const pointsTag = "points";

// Nothing predicts the output before the first top-load pass, which therefore takes the slew
// that the search looks for, and no delay. A cell that is slower at 40 fF gets its retries.
constexpr double unknownSlew = topLoadSlew;
constexpr double lightLoads[] = {10e-15, 40e-15};

using Curve = std::vector<std::pair<double, double>>;   // (load, worst output slew)
using Points = std::vector<OutputPoint>;                // worst delay and slew at each load

struct CellWork {
    kit::Subcircuit netlist;
    CellLogic logic;
    std::vector<std::unique_ptr<ArcBench>> benches;
    double topLoad = 0;
    SettlePrediction settle;   // worst output against load at the fastest and slowest slews
};

// Every bench of every cell, with the cell it belongs to
struct Benches {
    std::vector<const ArcBench*> all;
    std::vector<size_t> owner;
};

// Linear fit of worst slew against load: (offset, slope).
std::pair<double, double> line(const Curve& points)
{
    double n = points.size(), sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (auto [x, y] : points) {
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
    }
    double slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
    return {(sy - slope * sx) / n, slope};
}

double roundTo3(double value)
{
    double scale = std::pow(10.0, std::floor(std::log10(value)) - 2);
    return std::round(value / scale) * scale;
}

std::string describe(const Sample& sample)
{
    char text[96];
    std::snprintf(text, sizeof text, "slew %.4g ps, load %.4g fF", sample.slew * 1e12, sample.load * 1e15);
    return text;
}

double worstSlew(const PointResult& result) { return std::max(result.transition[0], result.transition[1]); }

// The worst delay and slew of each cell at each load over the results of its arcs at one input slew
std::vector<Points> worstPerCell(const std::vector<std::vector<PointResult>>& results, const std::vector<size_t>& owner, double slew,
                                 size_t cells)
{
    std::vector<Points> worst(cells);
    for (size_t i = 0; i < results.size(); ++i)
        for (const auto& result : results[i])
            if (result.point.slew == slew)
                worst[owner[i]] = worstOutput(worst[owner[i]],
                                              {{result.point.load, std::max(result.delay[0], result.delay[1]), worstSlew(result)}});
    return worst;
}

// Netlist, logic and one bench per arc of each cell
std::vector<CellWork> prepare(const spice::Runner& runner, const std::vector<std::string>& names, const CornerConfig& corner,
                              const kit::LibertyHeader& header, const spice::DeckTemplate& deck, Benches& benches)
{
    std::vector<CellWork> work(names.size());
    for (size_t c = 0; c < names.size(); ++c) {
        work[c].netlist = kit::readSubcircuit(runner.kit().cellNetlist(), names[c]);
        work[c].logic = evaluate(work[c].netlist);
        for (const auto& arc : arcsOf(work[c].logic)) {
            work[c].benches.push_back(std::make_unique<ArcBench>(work[c].netlist, arc, corner, header, deck));
            benches.all.push_back(work[c].benches.back().get());
            benches.owner.push_back(c);
        }
    }
    return work;
}

// First guess of each cell's top load, from every arc's slew at 10 and 40 fF; light keeps each
// cell's worst output at those loads
std::vector<double> topLoadGuesses(spice::Runner& runner, const std::vector<std::string>& names, const Benches& benches,
                                   std::vector<Points>& light)
{
    double slowest = indexSlews().back();
    std::vector<Point> slow;
    for (const double load : lightLoads)
        slow.push_back({slowest, load, PointUse::TopLoad});
    std::vector<std::vector<Point>> points(benches.all.size(), slow);
    std::vector<SettlePrediction> unknown(benches.all.size(), SettlePrediction(OutputCurve({{0, 0, unknownSlew}})));
    auto first = measurePoints(runner, benches.all, points, unknown, "topload-0", "fit:top load");

    std::vector<std::vector<Curve>> lines(names.size());
    for (size_t b = 0; b < benches.all.size(); ++b)
        lines[benches.owner[b]].push_back(
            {{first[b][0].point.load, worstSlew(first[b][0])}, {first[b][1].point.load, worstSlew(first[b][1])}});
    std::vector<double> guess(names.size());
    for (size_t c = 0; c < names.size(); ++c)
        guess[c] = topLoadGuess(lines[c], names[c]);
    light = worstPerCell(first, benches.owner, slowest, names.size());
    return guess;
}

// Bracket 500 ps around each guess until the worst arc of every cell crosses it. The first pass
// also measures the fastest training slew at 10 and 40 fF, so that the settle windows of the fits
// follow the input slew as well as the load. From the top load's bracket on, the fast curve takes
// the slow figures, which lie above it.
void findTopLoads(spice::Runner& runner, const std::vector<std::string>& names, const Benches& benches, std::vector<CellWork>& work)
{
    double slowest = indexSlews().back(), fastest = trainingSlews().front();
    std::vector<Points> light;
    std::vector<double> guess = topLoadGuesses(runner, names, benches, light);
    std::vector<Points> fastLight(names.size());
    std::vector<bool> found(names.size(), false);
    for (int pass = 1; pass <= topLoadPasses && std::count(found.begin(), found.end(), false); ++pass) {
        // five loads around the guess, for every arc of a cell still open, settled as if the guess
        // were right; the fast slew at light loads is settled by the slow slew measured there
        std::vector<const ArcBench*> open;
        std::vector<size_t> owner;
        std::vector<std::vector<Point>> points;
        std::vector<SettlePrediction> settle;
        for (size_t b = 0; b < benches.all.size(); ++b) {
            size_t c = benches.owner[b];
            if (found[c])
                continue;
            double center = std::max(guess[c], 1e-15);
            Points guessed{{center, topLoadSlew, topLoadSlew}, {2 * center, 2 * topLoadSlew, 2 * topLoadSlew}};
            std::vector<Point> list;
            for (double scale : {0.8, 0.9, 1.0, 1.1, 1.2})
                list.push_back({slowest, center * scale, PointUse::TopLoad});
            Points fastGuessed = guessed;
            if (pass == 1) {
                for (const double load : lightLoads)
                    list.push_back({fastest, load, PointUse::TopLoad});
                fastGuessed = worstOutput(light[c], guessed);
            }
            open.push_back(benches.all[b]);
            owner.push_back(c);
            points.push_back(list);
            settle.push_back(SettlePrediction(fastest, OutputCurve(fastGuessed), slowest, OutputCurve(guessed)));
        }
        auto results = measurePoints(runner, open, points, settle, "topload-" + std::to_string(pass), "fit:top load");
        auto around = worstPerCell(results, owner, slowest, names.size());
        if (pass == 1)
            fastLight = worstPerCell(results, owner, fastest, names.size());

        // the worst arc of each cell sets its top load
        for (size_t c = 0; c < names.size(); ++c) {
            if (found[c] || around[c].empty())
                continue;
            Curve curve;
            for (const OutputPoint& point : around[c])
                curve.emplace_back(point.load, point.slew);
            auto [offset, slope] = line(curve);
            if (auto load = crossing(curve, topLoadSlew)) {
                work[c].topLoad = roundTo3(*load);
                Points fast;
                for (const OutputPoint& point : fastLight[c])
                    if (point.load < around[c].front().load)
                        fast.push_back(point);
                work[c].settle = SettlePrediction(fastest, OutputCurve(worstOutput(fast, around[c])), slowest,
                                                  OutputCurve(worstOutput(light[c], around[c])));
                found[c] = true;
            } else {
                guess[c] = (topLoadSlew - offset) / slope;
            }
        }
    }
    for (size_t c = 0; c < names.size(); ++c)
        if (!found[c])
            throw Error(names[c] + ": no top load found in " + std::to_string(topLoadPasses) + " passes (output slew never brackets 500 ps)");
}

// The input capacitance point, the training grid and the hold-out points of one arc
std::vector<Point> planPoints(double topLoad)
{
    std::vector<Point> points{{cinSlew, cinLoad, PointUse::InputCapacitance}};
    for (double slew : trainingSlews())
        for (double load : trainingLoads(topLoad))
            points.push_back({slew, load, PointUse::Training});
    for (auto [slew, load] : holdoutPoints(indexSlews(), indexLoads(topLoad)))
        points.push_back({slew, load, PointUse::HoldOut});
    return points;
}

// Every arc's points, each settled by its cell's prediction
struct Planned {
    std::vector<std::vector<Point>> points;
    std::vector<SettlePrediction> settle;
};

Planned planArcs(const Benches& benches, const std::vector<CellWork>& work)
{
    Planned planned;
    for (size_t b = 0; b < benches.all.size(); ++b) {
        const CellWork& cell = work[benches.owner[b]];
        planned.points.push_back(planPoints(cell.topLoad));
        planned.settle.push_back(cell.settle);
    }
    return planned;
}

Measured measuredOf(const PointResult& result, std::map<std::string, double> values)
{
    return {result.point.use, result.point.slew, result.point.load, std::move(values), result.deck, result.entry, result.index};
}

// Fit one output edge on its training points and judge it on its hold-out points
EdgeModel fitOutputEdge(const std::vector<PointResult>& results, RiseFall edge, double unit, double cin)
{
    EdgeModel fitted;
    fitted.cin = cin;
    std::vector<Sample> delays, transitions, delayCheck, transitionCheck;
    size_t at = index(edge);
    for (const auto& result : results) {
        PointUse use = result.point.use;
        if (use != PointUse::Training && use != PointUse::HoldOut)
            continue;
        Sample delay{result.point.slew, result.point.load, result.delay[at]};
        Sample transition{result.point.slew, result.point.load, result.transition[at]};
        (use == PointUse::Training ? delays : delayCheck).push_back(delay);
        (use == PointUse::Training ? transitions : transitionCheck).push_back(transition);
        fitted.samples.push_back(measuredOf(result, {{cellTable(edge), result.delay[at]}, {transitionTable(edge), result.transition[at]}}));
    }
    fitted.delay = fitEdge(delays, unit, cin);
    fitted.transition = fitEdge(transitions, unit, cin);
    auto delayJudged = judge(fitted.delay, unit, cin, delayCheck);
    auto transitionJudged = judge(fitted.transition, unit, cin, transitionCheck);
    fitted.delayWorst = delayJudged.worstRatio;
    fitted.transitionWorst = transitionJudged.worstRatio;
    fitted.delayWhere = describe(delayJudged.worst);
    fitted.transitionWhere = describe(transitionJudged.worst);
    return fitted;
}

ArcModel fitArc(const ArcBench& bench, const std::vector<PointResult>& results, const switching::SwitchModel& switchModel)
{
    ArcModel model;
    model.arc = bench.arc();
    auto capacitance = std::find_if(results.begin(), results.end(),
                                    [](const PointResult& result) { return result.point.use == PointUse::InputCapacitance; });
    if (capacitance == results.end())
        throw Error(bench.name() + ": no input capacitance point was measured");
    if (!capacitance->riseCapacitance || !capacitance->fallCapacitance)
        throw Error(bench.name() + ": deck " + capacitance->deck + " gave no pin capacitance at its input capacitance point");
    model.riseCapacitance = *capacitance->riseCapacitance;
    model.fallCapacitance = *capacitance->fallCapacitance;
    model.capacitancePoint = measuredOf(*capacitance, {{capacitanceName(RiseFall::Rise), model.riseCapacitance},
                                                       {capacitanceName(RiseFall::Fall), model.fallCapacitance}});
    for (RiseFall edge : riseAndFall) {
        double cin = inputEdgeFor(model.arc, edge) == RiseFall::Rise ? model.riseCapacitance : model.fallCapacitance;
        model.edge(edge) = fitOutputEdge(results, edge, switching::tp0(switchModel, edge), cin);
        const EdgeModel& fitted = model.edge(edge);
        std::printf("  %s %s: hold-out worst %.2f (%s, at %s) and %.2f (%s, at %s) of the model's share\n", bench.name().c_str(),
                    nameOf(edge).c_str(), fitted.delayWorst, cellTable(edge).c_str(), fitted.delayWhere.c_str(), fitted.transitionWorst,
                    transitionTable(edge).c_str(), fitted.transitionWhere.c_str());
    }
    return model;
}

CellModel describeCell(const std::string& name, const CellWork& work)
{
    CellModel cell;
    cell.name = name;
    cell.inputs = work.logic.inputs;
    cell.outputs = work.logic.outputs;
    for (size_t k = 0; k < cell.outputs.size(); ++k)
        cell.functions[cell.outputs[k]] = functionOf(work.logic, static_cast<int>(k));
    cell.topLoad = work.topLoad;
    cell.settle = work.settle;
    return cell;
}

}  // namespace

std::optional<double> crossing(std::vector<std::pair<double, double>> loadSlew, double target)
{
    std::sort(loadSlew.begin(), loadSlew.end());
    for (size_t i = 0; i + 1 < loadSlew.size(); ++i) {
        auto [x0, y0] = loadSlew[i];
        auto [x1, y1] = loadSlew[i + 1];
        if ((y0 - target) * (y1 - target) <= 0 && y0 != y1)
            return x0 + (target - y0) * (x1 - x0) / (y1 - y0);
    }
    return std::nullopt;
}

double topLoadGuess(const std::vector<std::vector<std::pair<double, double>>>& arcs, const std::string& cell)
{
    double guess = INFINITY;
    for (const auto& points : arcs) {
        auto [offset, slope] = line(points);
        if (points.size() < 2 || !(slope > 0))
            throw Error(cell + ": output slew does not grow with load at the slowest slew");
        guess = std::min(guess, (topLoadSlew - offset) / slope);
    }
    if (arcs.empty())
        throw Error(cell + ": no arc to find a top load from");
    return guess;
}

std::vector<OutputPoint> worstOutput(const std::vector<OutputPoint>& first, const std::vector<OutputPoint>& second)
{
    std::map<double, OutputPoint> points;
    for (const auto* set : {&first, &second})
        for (const OutputPoint& point : *set) {
            auto [at, added] = points.emplace(point.load, point);
            at->second.delay = std::max(at->second.delay, point.delay);
            at->second.slew = std::max(at->second.slew, point.slew);
        }
    std::vector<OutputPoint> worst;
    for (const auto& [load, point] : points)
        worst.push_back(point);
    return worst;
}

std::vector<spice::Job> pointDecks(spice::Runner& runner, const CornerConfig& corner, const kit::LibertyHeader& header,
                                   const std::vector<std::string>& names, const fs::path& decks)
{
    auto deck = spice::DeckTemplate::load(decks / "cell/arc.sp");
    Benches benches;
    auto work = prepare(runner, names, corner, header, deck, benches);
    findTopLoads(runner, names, benches, work);
    auto planned = planArcs(benches, work);
    std::vector<spice::Job> all;
    for (size_t b = 0; b < benches.all.size(); ++b) {
        auto jobs = benches.all[b]->jobs(planned.points[b], pointsTag, planned.settle[b]);
        all.insert(all.end(), jobs.begin(), jobs.end());
    }
    return all;
}

CellModels characterise(spice::Runner& runner, const CornerConfig& corner, const kit::LibertyHeader& header,
                        const switching::SwitchModel& switchModel, const std::vector<std::string>& names, const fs::path& decks)
{
    auto deck = spice::DeckTemplate::load(decks / "cell/arc.sp");
    Benches benches;
    auto work = prepare(runner, names, corner, header, deck, benches);
    findTopLoads(runner, names, benches, work);
    auto planned = planArcs(benches, work);
    auto measured = measurePoints(runner, benches.all, planned.points, planned.settle, pointsTag, "fit:arcs");

    // fit and judge each arc
    CellModels models;
    models.corner = corner.name;
    for (size_t c = 0; c < names.size(); ++c)
        models.cells.push_back(describeCell(names[c], work[c]));
    for (size_t b = 0; b < benches.all.size(); ++b)
        models.cells[benches.owner[b]].arcs.push_back(fitArc(*benches.all[b], measured[b], switchModel));
    return models;
}

}  // namespace imtau::cells
