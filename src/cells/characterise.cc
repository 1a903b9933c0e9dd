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
#include <sstream>

namespace fs = std::filesystem;

namespace imtau::cells {

namespace {

constexpr int topLoadPasses = 4;
constexpr double cinSlew = 50e-12, cinLoad = 1e-15;

struct CellWork {
    kit::Subcircuit netlist;
    CellLogic logic;
    std::vector<std::unique_ptr<ArcBench>> benches;
    double topLoad = 0;
    double slewPerLoad = 0;   // worst output slew against load at the slowest index slew
    double slewOffset = 0;
};

// Linear fit of worst slew against load: (offset, slope).
std::pair<double, double> line(const std::vector<std::pair<double, double>>& points)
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

// Run every bench's points as one batch, so that the pool stays full.
std::vector<std::vector<PointResult>> measure(spice::Runner& runner, const std::vector<ArcBench*>& benches,
                                              const std::vector<std::vector<Point>>& points, const std::string& tag,
                                              const std::vector<std::function<double(const Point&)>>& settle, const std::string& stage)
{
    std::vector<spice::Job> all;
    std::vector<std::pair<size_t, size_t>> spans;
    std::vector<std::vector<spice::Job>> perBench;
    for (size_t b = 0; b < benches.size(); ++b) {
        perBench.push_back(benches[b]->jobs(points[b], tag, settle[b]));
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

double worstSlew(const PointResult& result) { return std::max(result.slew[Rise], result.slew[Fall]); }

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
    std::vector<CellWork> work(names.size());
    std::vector<ArcBench*> benches;
    std::vector<size_t> owner;
    for (size_t c = 0; c < names.size(); ++c) {
        work[c].netlist = kit::readSubcircuit(runner.kit().cellNetlist(), names[c]);
        work[c].logic = evaluate(work[c].netlist);
        for (const auto& arc : arcsOf(work[c].logic)) {
            work[c].benches.push_back(std::make_unique<ArcBench>(work[c].netlist, arc, work[c].logic, corner, header, deck));
            benches.push_back(work[c].benches.back().get());
            owner.push_back(c);
        }
    }
    double slowest = indexSlews().back();

    // top load, first pass: the slope of slew against load
    std::vector<std::vector<Point>> points(benches.size(), {{slowest, 10e-15}, {slowest, 40e-15}});
    std::vector<std::function<double(const Point&)>> generous(benches.size(), [](const Point&) { return 10e-9; });
    auto first = measure(runner, benches, points, "topload-0", generous, "fit:top load");
    std::vector<std::vector<std::vector<std::pair<double, double>>>> lines(names.size());
    for (size_t b = 0; b < benches.size(); ++b)
        lines[owner[b]].push_back({{first[b][0].point.load, worstSlew(first[b][0])}, {first[b][1].point.load, worstSlew(first[b][1])}});
    std::vector<double> guess(names.size());
    for (size_t c = 0; c < names.size(); ++c)
        guess[c] = topLoadGuess(lines[c], names[c]);

    // later passes: bracket 500 ps around the guess
    std::vector<bool> found(names.size(), false);
    for (int pass = 1; pass <= topLoadPasses && std::count(found.begin(), found.end(), false); ++pass) {
        std::vector<ArcBench*> open;
        std::vector<std::vector<Point>> around;
        std::vector<std::function<double(const Point&)>> settle;
        std::vector<size_t> index;
        for (size_t b = 0; b < benches.size(); ++b) {
            if (found[owner[b]])
                continue;
            double center = std::max(guess[owner[b]], 1e-15);
            std::vector<Point> loads;
            for (double scale : {0.8, 0.9, 1.0, 1.1, 1.2})
                loads.push_back({slowest, center * scale});
            open.push_back(benches[b]);
            around.push_back(loads);
            settle.push_back([center](const Point& point) { return 1e-9 + 8 * topLoadSlew * point.load / center; });
            index.push_back(b);
        }
        auto results = measure(runner, open, around, "topload-" + std::to_string(pass), settle, "fit:top load");

        // the worst arc of each cell sets its top load
        std::vector<std::vector<std::vector<std::pair<double, double>>>> perArc(names.size());
        for (size_t i = 0; i < open.size(); ++i) {
            size_t c = owner[index[i]];
            std::vector<std::pair<double, double>> curve;
            for (const auto& result : results[i])
                curve.emplace_back(result.point.load, worstSlew(result));
            perArc[c].push_back(curve);
        }
        for (size_t c = 0; c < names.size(); ++c) {
            if (found[c] || perArc[c].empty())
                continue;
            auto worst = worstCurve(perArc[c]);
            if (auto load = crossing(worst, topLoadSlew)) {
                work[c].topLoad = roundTo3(*load);
                found[c] = true;
                auto [offset, slope] = line(worst);
                work[c].slewOffset = std::max(0.0, offset);
                work[c].slewPerLoad = slope;
            } else {
                auto [offset, slope] = line(worst);
                guess[c] = (topLoadSlew - offset) / slope;
            }
        }
    }
    for (size_t c = 0; c < names.size(); ++c)
        if (!found[c])
            throw Error(names[c] + ": no top load found in " + std::to_string(topLoadPasses) + " passes (output slew never brackets 500 ps)");

    // input capacitance, training and hold-out points of every arc
    std::vector<std::vector<Point>> planned;
    std::vector<std::function<double(const Point&)>> settle;
    for (size_t b = 0; b < benches.size(); ++b) {
        const CellWork& cell = work[owner[b]];
        std::vector<Point> list{{cinSlew, cinLoad}};
        for (double slew : trainingSlews())
            for (double load : trainingLoads(cell.topLoad))
                list.push_back({slew, load});
        for (auto [slew, load] : holdoutPoints(indexSlews(), indexLoads(cell.topLoad)))
            list.push_back({slew, load});
        planned.push_back(list);
        double offset = cell.slewOffset, slope = cell.slewPerLoad;
        settle.push_back([offset, slope](const Point& point) { return 1e-9 + 8 * (offset + slope * point.load); });
    }
    auto measured = measure(runner, benches, planned, "points", settle, "fit:arcs");

    // fit and judge each edge
    CellModels models;
    models.corner = corner.name;
    for (size_t c = 0; c < names.size(); ++c) {
        CellModel cell;
        cell.name = names[c];
        cell.inputs = work[c].logic.inputs;
        cell.outputs = work[c].logic.outputs;
        for (size_t k = 0; k < cell.outputs.size(); ++k)
            cell.functions[cell.outputs[k]] = functionOf(work[c].logic, static_cast<int>(k));
        cell.topLoad = work[c].topLoad;
        models.cells.push_back(cell);
    }
    size_t trainingCount = trainingSlews().size() * trainingLoads(1e-12).size();
    for (size_t b = 0; b < benches.size(); ++b) {
        CellModel& cell = models.cells[owner[b]];
        const auto& results = measured[b];
        ArcModel model;
        model.arc = benches[b]->arc();
        model.cinRise = results[0].cinRise;
        model.cinFall = results[0].cinFall;
        for (int edge = 0; edge < 2; ++edge) {
            EdgeModel& fitted = model.edges[edge];
            double unit = switching::tp0(switchModel, edge == Rise ? RiseFall::Rise : RiseFall::Fall);

            // the input edge that makes this output edge
            bool inputRises = (edge == Rise) == model.arc.positiveUnate;
            fitted.cin = inputRises ? model.cinRise : model.cinFall;
            std::vector<Sample> delays, slews, delayCheck, slewCheck;
            for (size_t i = 1; i < results.size(); ++i) {
                Sample delay{results[i].point.slew, results[i].point.load, results[i].delay[edge]};
                Sample slew{results[i].point.slew, results[i].point.load, results[i].slew[edge]};
                (i <= trainingCount ? delays : delayCheck).push_back(delay);
                (i <= trainingCount ? slews : slewCheck).push_back(slew);
            }
            fitted.delay = fitEdge(delays, unit, fitted.cin);
            fitted.slew = fitEdge(slews, unit, fitted.cin);
            auto delayJudged = judge(fitted.delay, unit, fitted.cin, delayCheck);
            auto slewJudged = judge(fitted.slew, unit, fitted.cin, slewCheck);
            fitted.delayWorst = delayJudged.worstRatio;
            fitted.slewWorst = slewJudged.worstRatio;
            fitted.delayWhere = describe(delayJudged.worst);
            fitted.slewWhere = describe(slewJudged.worst);
            std::printf("  %s %s %s: hold-out worst %.2f (delay, at %s) and %.2f (slew, at %s) of the model's share\n", cell.name.c_str(),
                        model.arc.key().c_str(), edge == Rise ? "rise" : "fall", fitted.delayWorst, fitted.delayWhere.c_str(),
                        fitted.slewWorst, fitted.slewWhere.c_str());
        }
        cell.arcs.push_back(model);
    }
    return models;
}

}  // namespace imtau::cells
