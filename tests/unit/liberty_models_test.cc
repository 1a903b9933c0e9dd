// Library cells from fitted models, and the pending list
#include "support.hh"
#include "cells/grid.hh"
#include "liberty/from_models.hh"
#include "liberty/pending.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <vector>

namespace fs = std::filesystem;
using namespace imtau;

namespace {

fs::path lef()
{
    return imtau::test::cellLef();
}

// A flat fit (zero residual) whose delay is tp0 * (p + g h), with the tp0 of unitModel()
cells::EdgeFit flat(double g, double p)
{
    cells::EdgeFit fit;
    fit.tp0 = 6.9e-12;
    fit.g = g;
    fit.p = p;
    fit.logSigma = {std::log(0.1), std::log(1.0), std::log(1000.0)};
    fit.logEffort = {std::log(0.01), std::log(1.0), std::log(1000.0)};
    fit.residual.assign(3, std::vector<double>(3, 0.0));
    return fit;
}

cells::ArcModel arc(const std::string& side, int level, double g, double p, double worst = 0.5)
{
    cells::ArcModel model;
    model.arc.related = "A";
    model.arc.output = "Y";
    model.arc.side = {{side, level}};
    model.arc.positiveUnate = false;
    model.riseCapacitance = model.fallCapacitance = 2e-15;
    for (auto& edge : model.edges) {
        edge.delay = flat(g, p);
        edge.transition = flat(g, p);
        edge.cin = 2e-15;
        edge.delayWorst = worst;
        edge.transitionWorst = 0.3;
        edge.delayWhere = edge.transitionWhere = "slew 10 ps, load 1 fF";
    }
    return model;
}

switching::SwitchModel unitModel()
{
    switching::SwitchModel model;
    model.reqNmos = model.reqPmos = 1e-3;
    model.nmosWidth = model.pmosWidth = 1e-6;
    model.cg = 10e-15;
    return model;
}

cells::CellModels twoSides(bool slowFirst)
{
    cells::CellModel cell;
    cell.name = "sg13g2_nand2_1";
    cell.inputs = {"A", "B"};
    cell.outputs = {"Y"};
    cell.functions = {{"Y", "!(A&B)"}};
    cell.topLoad = 50e-15;
    auto slow = arc("B", 1, 2.0, 3.0), fast = arc("B", 0, 1.0, 1.0);
    cell.arcs = slowFirst ? std::vector{slow, fast} : std::vector{fast, slow};
    auto other = arc("A", 1, 1.0, 1.0);
    other.arc.related = "B";
    cell.arcs.push_back(other);
    return {"tt", {cell}, {}, {}};
}

}  // namespace

TEST(LibertyModels, DefaultArcTakesTheSlowestSideStateInBothOrders)
{
    for (bool slowFirst : {true, false}) {
        auto evaluated = liberty::evaluateCells(twoSides(slowFirst), unitModel(), lef());
        ASSERT_EQ(evaluated.cells.size(), 1u);
        const auto& arcs = evaluated.cells[0].outputs[0].arcs;
        // two conditional arcs and one default from A, one plain arc from B
        ASSERT_EQ(arcs.size(), 4u);
        const liberty::TimingArc* standing = nullptr;
        for (const auto& timing : arcs)
            if (timing.relatedPin == "A" && timing.when.empty())
                standing = &timing;
        ASSERT_NE(standing, nullptr);

        // tp0 = 0.69 x 1 kohm x 10 fF = 6.9 ps; h = 10 fF / 2 fF = 5; slow: 6.9 x (3 + 2 x 5) = 89.7 ps
        EXPECT_NEAR(standing->cellFall(50e-12, 10e-15), 89.7e-12, 1e-16);
        EXPECT_NEAR(standing->cellRise(50e-12, 10e-15), 89.7e-12, 1e-16);
    }
}

namespace {

// One edge of an arc with a flat fit, tp0 (p + g h), for its delay and its slew
void setEdge(cells::ArcModel& model, RiseFall edge, double g, double p)
{
    model.edge(edge).delay = flat(g, p);
    model.edge(edge).transition = flat(g, p);
}

const liberty::TimingArc* timingOf(const liberty::Cell& cell, const std::string& related, const std::string& when)
{
    for (const auto& timing : cell.outputs[0].arcs)
        if (timing.relatedPin == related && timing.when == when)
            return &timing;
    return nullptr;
}

}  // namespace

// The slowest state can differ by edge: with B high A is slower to a rising Y, with B low to a
// falling one, so the default takes its rise from one state and its fall from the other
TEST(LibertyModels, DefaultArcTakesEachEdgesSlowestStateInBothOrders)
{
    for (bool highFirst : {true, false}) {
        auto models = twoSides(true);
        auto& high = models.cells[0].arcs[0];   // B high
        auto& low = models.cells[0].arcs[1];    // B low
        setEdge(high, RiseFall::Rise, 2.0, 3.0);
        setEdge(high, RiseFall::Fall, 1.0, 1.0);
        setEdge(low, RiseFall::Rise, 1.0, 2.0);
        setEdge(low, RiseFall::Fall, 1.5, 2.5);
        if (!highFirst)
            std::swap(models.cells[0].arcs[0], models.cells[0].arcs[1]);
        auto evaluated = liberty::evaluateCells(models, unitModel(), lef());
        ASSERT_EQ(evaluated.cells.size(), 1u);
        const auto* standing = timingOf(evaluated.cells[0], "A", "");
        ASSERT_NE(standing, nullptr);

        // h = 10 fF / 2 fF = 5; rise from B high: 6.9 x (3 + 2 x 5) = 89.7 ps against 6.9 x (2 + 5) = 48.3 ps;
        // fall from B low: 6.9 x (2.5 + 1.5 x 5) = 69 ps against 6.9 x (1 + 5) = 41.4 ps
        EXPECT_NEAR(standing->cellRise(50e-12, 10e-15), 89.7e-12, 1e-16) << "B high first: " << highFirst;
        EXPECT_NEAR(standing->riseTransition(50e-12, 10e-15), 89.7e-12, 1e-16) << "B high first: " << highFirst;
        EXPECT_NEAR(standing->cellFall(50e-12, 10e-15), 69.0e-12, 1e-16) << "B high first: " << highFirst;
        EXPECT_NEAR(standing->fallTransition(50e-12, 10e-15), 69.0e-12, 1e-16) << "B high first: " << highFirst;
    }
}

// A pin of both senses, as xnor2_1's A: the two states' delays cross within the index (at h = 2,
// 4 fF, for delay and at h = 4, 8 fF, for slew), so each state is the slower one somewhere, and
// every entry of the non-unate default's four tables must be the larger of the two states' entries
TEST(LibertyModels, NonUnateDefaultIsTheSlowerStateAtEveryEntryInBothOrders)
{
    for (bool positiveFirst : {true, false}) {
        auto models = twoSides(true);
        auto& positive = models.cells[0].arcs[0];   // B high: Y follows A
        auto& negative = models.cells[0].arcs[1];   // B low: Y falls as A rises
        positive.arc.positiveUnate = true;
        for (RiseFall edge : riseAndFall) {
            negative.edge(edge).delay = flat(2.0, 1.0);
            positive.edge(edge).delay = flat(1.0, 3.0);
            negative.edge(edge).transition = flat(1.0, 1.0);
            positive.edge(edge).transition = flat(0.5, 3.0);
        }
        if (!positiveFirst)
            std::swap(models.cells[0].arcs[0], models.cells[0].arcs[1]);
        auto evaluated = liberty::evaluateCells(models, unitModel(), lef());
        ASSERT_EQ(evaluated.cells.size(), 1u);
        const liberty::Cell& cell = evaluated.cells[0];
        const auto* standing = timingOf(cell, "A", "");
        const auto* high = timingOf(cell, "A", "B");
        const auto* low = timingOf(cell, "A", "!B");
        ASSERT_TRUE(standing && high && low);
        EXPECT_EQ(standing->sense, "non_unate");
        EXPECT_EQ(high->sense, "positive_unate");
        EXPECT_EQ(low->sense, "negative_unate");
        EXPECT_EQ(high->sdfCond, "B == 1'b1");
        EXPECT_EQ(low->sdfCond, "B == 1'b0");
        EXPECT_TRUE(standing->sdfCond.empty());

        const liberty::Model liberty::TimingArc::*tables[] = {&liberty::TimingArc::cellRise, &liberty::TimingArc::cellFall,
                                                              &liberty::TimingArc::riseTransition, &liberty::TimingArc::fallTransition};
        int entries = 0, highWins = 0, lowWins = 0;
        for (auto table : tables)
            for (double slew : cell.slews)
                for (double load : cell.loads) {
                    double a = (high->*table)(slew, load), b = (low->*table)(slew, load);
                    EXPECT_EQ((standing->*table)(slew, load), std::max(a, b)) << slew << " s, " << load << " F";
                    highWins += a > b;
                    lowWins += b > a;
                    ++entries;
                }
        std::cout << entries << " entries; the positive state is slower at " << highWins << ", the negative at " << lowWins << '\n';
        EXPECT_GT(highWins, 0);
        EXPECT_GT(lowWins, 0);

        // by hand at 20 fF (h = 10): delay 6.9 x (1 + 2 x 10) = 144.9 ps against 6.9 x (3 + 10) = 89.7 ps;
        // at 2 fF (h = 1): 6.9 x (1 + 2) = 20.7 ps against 6.9 x (3 + 1) = 27.6 ps
        EXPECT_NEAR(standing->cellRise(50e-12, 20e-15), 144.9e-12, 1e-16);
        EXPECT_NEAR(standing->cellFall(50e-12, 2e-15), 27.6e-12, 1e-16);
    }
}

TEST(LibertyModels, ArcThatMissesIsLeftOutAndListed)
{
    auto models = twoSides(true);
    models.cells[0].arcs[2].edges[1].delayWorst = 1.01;   // just past its share
    auto evaluated = liberty::evaluateCells(models, unitModel(), lef());
    ASSERT_EQ(evaluated.misses.size(), 2u);
    EXPECT_EQ(evaluated.misses[0].edge, "rise");
    EXPECT_NE(evaluated.misses[1].text.find("1.01"), std::string::npos);
    for (const auto& timing : evaluated.cells[0].outputs[0].arcs)
        EXPECT_NE(timing.relatedPin, "B");

    // exactly at its share it stays in
    models.cells[0].arcs[2].edges[1].delayWorst = 1.0;
    EXPECT_TRUE(liberty::evaluateCells(models, unitModel(), lef()).misses.empty());
}

TEST(LibertyModels, CellWithNoArcLeftIsLeftOut)
{
    auto models = twoSides(true);
    for (auto& model : models.cells[0].arcs)
        model.edges[0].transitionWorst = 2;
    auto evaluated = liberty::evaluateCells(models, unitModel(), lef());
    EXPECT_TRUE(evaluated.cells.empty());
    EXPECT_EQ(evaluated.misses.back().arc, "");
}

TEST(LibertyModels, SlewThatIsNotPositiveIsRefusedNamingTheFileAndArc)
{
    // one arc whose transition is tp0 (p + h): zero at the lightest index load of 1 fF, where h = 0.5
    auto oneArc = [](double p) {
        cells::CellModel cell;
        cell.name = "sg13g2_inv_2";
        cell.inputs = {"A"};
        cell.outputs = {"Y"};
        cell.functions = {{"Y", "!A"}};
        cell.topLoad = 50e-15;
        auto model = arc("B", 0, 1.0, 1.0);
        model.arc.side.clear();
        for (auto& edge : model.edges)
            edge.transition = flat(1.0, p);
        cell.arcs = {model};
        cells::CellModels models{"tt", {cell}, {}, "nokit_cells.json"};
        return models;
    };

    // at the limit
    std::string message = imtau::test::errorOf([&] { liberty::evaluateCells(oneArc(-0.5), unitModel(), lef()); });
    std::cout << "  p -0.5: " << message << "\n";
    EXPECT_TRUE(imtau::test::has(message, "nokit_cells.json: sg13g2_inv_2 arc A_Y ")) << message;
    EXPECT_TRUE(imtau::test::has(message, "_transition gives a slew of 0 ps at an input slew of ")) << message;

    // just inside it
    auto evaluated = liberty::evaluateCells(oneArc(-0.5 + 1e-6), unitModel(), lef());
    ASSERT_EQ(evaluated.cells.size(), 1u);
    double lightest = evaluated.cells[0].outputs[0].arcs[0].fallTransition(10e-12, 1e-15);
    std::cout << "  p -0.499999: fall_transition " << lightest * 1e12 << " ps at 10 ps and 1 fF\n";
    EXPECT_NEAR(lightest, 6.9e-12 * 1e-6, 1e-21);
}

TEST(LibertyPending, ReadsRowsAndRefusesARowWithoutReason)
{
    fs::path file = fs::temp_directory_path() / "imtau_pending_test";
    std::ofstream(file) << "# comment\n\nbrief:wire  not built\narc:sg13g2_inv_2/tt/A_Y/rise  hold-out worst 1.2\n";
    auto rows = liberty::readPending(file);
    ASSERT_EQ(rows.size(), 2u);
    EXPECT_EQ(rows[1].line, 4);
    std::ofstream(file) << "brief:wire\n";
    EXPECT_THROW(liberty::readPending(file), Error);
    EXPECT_THROW(liberty::readPending(fs::temp_directory_path() / "imtau_nokit_pending"), Error);
    fs::remove(file);
}

TEST(LibertyPending, CarriageReturnIsNoReason)
{
    imtau::test::TempFolder folder("imtau_pending_crlf");
    fs::path file = folder.path() / "pending";
    std::ofstream(file, std::ios::binary) << "brief:wire  not built\r\nbrief:paths\r\n";
    std::string message = imtau::test::errorOf([&] { liberty::readPending(file); });
    std::cout << "  " << message << "\n";
    EXPECT_TRUE(imtau::test::has(message, file.string() + ":2: pending row brief:paths gives no reason")) << message;

    // a reason ended by CR LF keeps no carriage return
    std::ofstream(file, std::ios::binary | std::ios::trunc) << "brief:wire  not built \r\n";
    auto rows = liberty::readPending(file);
    ASSERT_EQ(rows.size(), 1u);
    EXPECT_EQ(rows[0].reason, "not built");
}

TEST(LibertyPending, RowGivenTwiceNamesBothLines)
{
    imtau::test::TempFolder folder("imtau_pending_twice");
    fs::path file = folder.path() / "pending";
    std::ofstream(file) << "brief:wire  not built\n# between\nbrief:paths  not built\nbrief:wire  again\n";
    std::string message = imtau::test::errorOf([&] { liberty::readPending(file); });
    std::cout << "  " << message << "\n";
    EXPECT_TRUE(imtau::test::has(message, file.string() + ":4: pending row brief:wire is given twice, at lines 1 and 4")) << message;

    // keys that differ only past a shared start are two rows
    std::ofstream(file, std::ios::trunc) << "brief:wire  not built\nbrief:wires  not built\n";
    EXPECT_EQ(liberty::readPending(file).size(), 2u);
}

TEST(LibertyPending, MissesAndArcRowsMustAgree)
{
    std::vector<liberty::PendingRow> rows{{"arc:sg13g2_inv_2/tt/A_Y/rise", "worst 1.2", 1}, {"brief:wire", "not built", 2}};
    EXPECT_TRUE(liberty::comparePending({"arc:sg13g2_inv_2/tt/A_Y/rise"}, rows, "tt").empty());

    // a miss not on the list, and a row that no longer misses
    auto problems = liberty::comparePending({"arc:sg13g2_inv_2/tt/A_Y/fall"}, rows, "tt");
    EXPECT_EQ(problems.size(), 2u);

    // rows of another corner are that corner's business
    std::vector<liberty::PendingRow> other{{"arc:sg13g2_inv_2/ss/A_Y/rise", "worst 1.2", 1}};
    EXPECT_TRUE(liberty::comparePending({}, other, "tt").empty());
    std::vector<liberty::PendingRow> garbled{{"arc:sg13g2_inv_2", "worst", 1}};
    EXPECT_EQ(liberty::comparePending({}, garbled, "tt").size(), 1u);
}

namespace {

// twoSides() with a residual that bends in slew and in load, so every table leans on the slew axis of its fit
cells::CellModels bentSides()
{
    auto models = twoSides(true);
    for (auto& model : models.cells[0].arcs)
        for (auto& edge : model.edges)
            for (auto* fit : {&edge.delay, &edge.transition})
                for (std::size_t i = 0; i < 3; ++i)
                    for (std::size_t j = 0; j < 3; ++j)
                        fit->residual[i][j] = 0.4 * double(i * i) + 0.3 * double(j) + 0.2 * double(i * j);
    return models;
}

std::vector<double> shared(const std::vector<double>& axis, const std::vector<double>& other)
{
    std::vector<double> both;
    for (double value : axis)
        if (isAmong(value, other))
            both.push_back(value);
    return both;
}

}  // namespace

TEST(LibertyModels, SlowerSwitchModelScalesEveryTable)
{
    const double factor = 1.94;
    auto slower = unitModel();
    slower.reqNmos *= factor;
    slower.reqPmos *= factor;
    for (auto edge : {RiseFall::Rise, RiseFall::Fall}) {
        std::cout << "tp0 " << switching::tp0(unitModel(), edge) * 1e12 << " ps and " << switching::tp0(slower, edge) * 1e12
                  << " ps\n";
        EXPECT_NEAR(switching::tp0(slower, edge), factor * switching::tp0(unitModel(), edge),
                    1e-12 * switching::tp0(slower, edge));
    }

    auto base = liberty::evaluateCells(bentSides(), unitModel(), lef());
    auto scaled = liberty::evaluateCells(bentSides(), slower, lef());
    ASSERT_EQ(base.cells.size(), 1u);
    ASSERT_EQ(scaled.cells.size(), 1u);
    ASSERT_EQ(base.cells[0].outputs.size(), scaled.cells[0].outputs.size());

    // compare only at index points both runs hold
    const auto slews = shared(base.cells[0].slews, scaled.cells[0].slews);
    const auto loads = shared(base.cells[0].loads, scaled.cells[0].loads);
    std::cout << "index " << base.cells[0].slews.size() << " x " << base.cells[0].loads.size() << " and "
              << scaled.cells[0].slews.size() << " x " << scaled.cells[0].loads.size() << ", shared " << slews.size()
              << " x " << loads.size() << '\n';
    for (double slew : cells::indexSlews())
        EXPECT_TRUE(isAmong(slew, slews)) << slew;
    for (double load : cells::indexLoads(bentSides().cells[0].topLoad))
        EXPECT_TRUE(isAmong(load, loads)) << load;

    // scale every table entry
    int compared = 0;
    double worst = 0;
    for (std::size_t o = 0; o < base.cells[0].outputs.size(); ++o) {
        const auto& baseArcs = base.cells[0].outputs[o].arcs;
        const auto& scaledArcs = scaled.cells[0].outputs[o].arcs;
        ASSERT_EQ(baseArcs.size(), scaledArcs.size());
        for (std::size_t a = 0; a < baseArcs.size(); ++a) {
            const liberty::Model liberty::TimingArc::*tables[] = {&liberty::TimingArc::cellRise, &liberty::TimingArc::cellFall,
                                                                  &liberty::TimingArc::riseTransition,
                                                                  &liberty::TimingArc::fallTransition};
            for (auto table : tables)
                for (double slew : slews)
                    for (double load : loads) {
                        const double ratio = (scaledArcs[a].*table)(slew, load) / (baseArcs[a].*table)(slew, load);
                        worst = std::max(worst, std::abs(ratio / factor - 1));
                        EXPECT_NEAR(ratio, factor, 1e-12 * factor)
                            << baseArcs[a].relatedPin << " " << baseArcs[a].when << " at " << slew << " s, " << load << " F";
                        ++compared;
                    }
        }
    }
    std::cout << compared << " table entries, worst relative deviation from " << factor << " x " << worst << '\n';
    EXPECT_GE(compared, 4 * 4 * 64);
}
