// Cell characterisation and fits
#include "cells/characterise.hh"

#include "cells/bench.hh"
#include "cells/grid.hh"
#include "util/error.hh"
#include "util/format.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>

namespace fs = std::filesystem;

namespace imtau::cells {

namespace {

constexpr int topLoadPasses = 4;
constexpr double cinSlew = 50e-12, cinLoad = 1e-15;

// Nothing predicts the output slew before the first top-load pass, which therefore gives each
// edge 10 ns, far more than any cell needs at 40 fF.
constexpr double unknownSlew = 1.125e-9;

using Curve = std::vector<std::pair<double, double>>;   // (load, worst output slew)

struct CellWork {
    kit::Subcircuit netlist;
    CellLogic logic;
    std::vector<std::unique_ptr<ArcBench>> benches;
    double topLoad = 0;
    double slewOffset = 0;     // worst output slew against load at the slowest index slew
    double slewPerLoad = 0;
};

// Every bench of every cell, with the cell it belongs to
struct Benches {
    std::vector<ArcBench*> all;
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

// Run every bench's points as one batch, so that the pool stays full.
std::vector<std::vector<PointResult>> measure(spice::Runner& runner, const std::vector<ArcBench*>& benches,
                                              const std::vector<std::vector<Point>>& points, const std::string& tag,
                                              const std::vector<std::function<double(const Point&)>>& outputSlew,
                                              const std::string& stage)
{
    std::vector<spice::Job> all;
    std::vector<std::pair<size_t, size_t>> spans;
    std::vector<std::vector<spice::Job>> perBench;
    for (size_t b = 0; b < benches.size(); ++b) {
        perBench.push_back(benches[b]->jobs(points[b], tag, outputSlew[b]));
        spans.emplace_back(all.size(), perBench.back().size());
        all.insert(all.end(), perBench.back().begin(), perBench.back().end());
    }
    auto outcomes = runner.run(all, stage);
    std::vector<std::vector<PointResult>> found;
    for (size_t b = 0; b < benches.size(); ++b) {
        std::vector<spice::Outcome> mine(outcomes.begin() + spans[b].first, outcomes.begin() + spans[b].first + spans[b].second);
        found.push_back(benches[b]->results(points[b], perBench[b], mine));
    }
    return found;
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

// First guess of each cell's top load, from every arc's slew at 10 and 40 fF
std::vector<double> topLoadGuesses(spice::Runner& runner, const std::vector<std::string>& names, const Benches& benches)
{
    double slowest = indexSlews().back();
    std::vector<std::vector<Point>> points(benches.all.size(),
                                           {{slowest, 10e-15, PointUse::TopLoad}, {slowest, 40e-15, PointUse::TopLoad}});
    std::vector<std::function<double(const Point&)>> unknown(benches.all.size(), [](const Point&) { return unknownSlew; });
    auto first = measure(runner, benches.all, points, "topload-0", unknown, "fit:top load");

    std::vector<std::vector<Curve>> lines(names.size());
    for (size_t b = 0; b < benches.all.size(); ++b)
        lines[benches.owner[b]].push_back(
            {{first[b][0].point.load, worstSlew(first[b][0])}, {first[b][1].point.load, worstSlew(first[b][1])}});
    std::vector<double> guess(names.size());
    for (size_t c = 0; c < names.size(); ++c)
        guess[c] = topLoadGuess(lines[c], names[c]);
    return guess;
}

// Bracket 500 ps around each guess until the worst arc of every cell crosses it
void findTopLoads(spice::Runner& runner, const std::vector<std::string>& names, const Benches& benches, std::vector<CellWork>& work)
{
    double slowest = indexSlews().back();
    std::vector<double> guess = topLoadGuesses(runner, names, benches);
    std::vector<bool> found(names.size(), false);
    for (int pass = 1; pass <= topLoadPasses && std::count(found.begin(), found.end(), false); ++pass) {
        // five loads around the guess, for every arc of a cell still open
        std::vector<ArcBench*> open;
        std::vector<size_t> owner;
        std::vector<std::vector<Point>> around;
        std::vector<std::function<double(const Point&)>> outputSlew;
        for (size_t b = 0; b < benches.all.size(); ++b) {
            size_t c = benches.owner[b];
            if (found[c])
                continue;
            double center = std::max(guess[c], 1e-15);
            std::vector<Point> loads;
            for (double scale : {0.8, 0.9, 1.0, 1.1, 1.2})
                loads.push_back({slowest, center * scale, PointUse::TopLoad});
            open.push_back(benches.all[b]);
            owner.push_back(c);
            around.push_back(loads);
            outputSlew.push_back([center](const Point& point) { return topLoadSlew * point.load / center; });
        }
        auto results = measure(runner, open, around, "topload-" + std::to_string(pass), outputSlew, "fit:top load");

        // the worst arc of each cell sets its top load
        std::vector<std::vector<Curve>> perArc(names.size());
        for (size_t i = 0; i < open.size(); ++i) {
            Curve curve;
            for (const auto& result : results[i])
                curve.emplace_back(result.point.load, worstSlew(result));
            perArc[owner[i]].push_back(curve);
        }
        for (size_t c = 0; c < names.size(); ++c) {
            if (found[c] || perArc[c].empty())
                continue;
            auto worst = worstCurve(perArc[c]);
            auto [offset, slope] = line(worst);
            if (auto load = crossing(worst, topLoadSlew)) {
                work[c].topLoad = roundTo3(*load);
                work[c].slewOffset = std::max(0.0, offset);
                work[c].slewPerLoad = slope;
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
    model.riseCapacitance = capacitance->riseCapacitance;
    model.fallCapacitance = capacitance->fallCapacitance;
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

std::vector<std::pair<double, double>> worstCurve(const std::vector<std::vector<std::pair<double, double>>>& curves)
{
    if (curves.empty())
        throw Error("no slew curve to take the worst of");
    auto worst = curves.front();
    for (const auto& curve : curves) {
        if (curve.size() != worst.size())
            throw Error("slew curves of one cell differ in length");
        for (size_t k = 0; k < curve.size(); ++k) {
            if (curve[k].first != worst[k].first)
                throw Error("slew curves of one cell were measured at different loads");
            worst[k].second = std::max(worst[k].second, curve[k].second);
        }
    }
    return worst;
}

CellModels characterise(spice::Runner& runner, const CornerConfig& corner, const kit::LibertyHeader& header,
                        const switching::SwitchModel& switchModel, const std::vector<std::string>& names, const fs::path& decks)
{
    auto deck = spice::DeckTemplate::load(decks / "cell/arc.sp");
    Benches benches;
    auto work = prepare(runner, names, corner, header, deck, benches);
    findTopLoads(runner, names, benches, work);

    // every arc's points, each settled by its cell's slew line
    std::vector<std::vector<Point>> planned;
    std::vector<std::function<double(const Point&)>> outputSlew;
    for (size_t b = 0; b < benches.all.size(); ++b) {
        const CellWork& cell = work[benches.owner[b]];
        planned.push_back(planPoints(cell.topLoad));
        double offset = cell.slewOffset, slope = cell.slewPerLoad;
        outputSlew.push_back([offset, slope](const Point& point) { return offset + slope * point.load; });
    }
    auto measured = measure(runner, benches.all, planned, "points", outputSlew, "fit:arcs");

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
