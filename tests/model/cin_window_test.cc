// Pin capacitance against the wait before the next edge
#include "built_files.hh"
#include "cells/bench.hh"
#include "cells/cell_model.hh"
#include "kit/liberty_header.hh"
#include "kit/netlist.hh"
#include "spice/runner.hh"
#include "util/config.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>

using namespace imtau;

namespace {

struct Built {
    Config config = readConfig("config/sg13g2.toml");
    CornerConfig corner = config.corner("tt");
    spice::Kit kit = spice::Kit::locate(config.pdkRoot, config.kit);
    cells::CellModels models = cells::readCellModels(test::model / "cells.json");
    kit::LibertyHeader header = kit::readLibertyHeader(kit.typicalLiberty());
    spice::DeckTemplate deck = spice::DeckTemplate::load("decks/cell/arc.sp");
};

const cells::CellModel& cellOf(const cells::CellModels& models, const std::string& name)
{
    for (const auto& cell : models.cells)
        if (cell.name == name)
            return cell;
    throw Error(name + " is not in cells.json");
}

const cells::ArcModel& arcFrom(const cells::CellModel& cell, const std::string& related)
{
    for (const auto& arc : cell.arcs)
        if (arc.arc.related == related)
            return arc;
    throw Error(cell.name + " has no arc from " + related);
}

// One capacitance point of an arc, run on its own
cells::PointResult measure(const Built& built, const std::string& cellName, const cells::Arc& arc, const cells::Point& point,
                           const cells::SettlePrediction& settle, const std::string& tag)
{
    auto netlist = kit::readSubcircuit(built.kit.cellNetlist(), cellName);
    cells::ArcBench bench(netlist, arc, built.corner, built.header, built.deck);
    test::TempFolder folder("imtau_cin_window");
    spice::Runner runner(built.kit, built.corner.name, folder.path(), 1);
    auto results = cells::measurePoints(runner, {&bench}, {{point}}, {settle}, tag, "cin window").front();
    return results.front();
}

}  // namespace

// The old window ran to the next edge, and the falling-input capacitance of nand2_1 B moved by
// about 1% between waits of 0.2 and 6 ns, because its stack node keeps charging.
TEST(ModelCinWindow, LongerWaitLeavesTheCapacitanceOfAnInnerInput)
{
    Built built;
    const auto& cell = cellOf(built.models, "sg13g2_nand2_1");
    const auto& arc = arcFrom(cell, "B");
    cells::Point point{50e-12, 1e-15, cells::PointUse::InputCapacitance};
    double ramp = cells::rampOf(point.slew, built.header);
    auto predicted = cell.settle.at(point.slew, point.load);
    double window = cells::capacitanceWindow(ramp, point.slew, predicted, 0);

    // a prediction whose delay makes the capacitance window three times as long
    double slew = predicted.slew;
    double delay = 3 * window / 1.1 - ramp / 2 - slew - cells::chargeSlews * std::max(point.slew, slew);
    cells::SettlePrediction longer(cells::OutputCurve({{0, delay, slew}}));
    double longWindow = cells::capacitanceWindow(ramp, point.slew, longer.at(point.slew, point.load), 0);
    ASSERT_NEAR(longWindow, 3 * window, 1e-6 * window);

    auto usual = measure(built, cell.name, arc.arc, point, cell.settle, "usual");
    auto waited = measure(built, cell.name, arc.arc, point, longer, "waited");
    ASSERT_TRUE(usual.settled && waited.settled);
    ASSERT_TRUE(usual.riseCapacitance && usual.fallCapacitance && waited.riseCapacitance && waited.fallCapacitance);
    std::printf("  nand2_1 B at 50 ps and 1 fF, waits of %.4g and %.4g ns: rise %.5g and %.5g fF, fall %.5g and %.5g fF\n",
                window * 1e9, longWindow * 1e9, *usual.riseCapacitance * 1e15, *waited.riseCapacitance * 1e15,
                *usual.fallCapacitance * 1e15, *waited.fallCapacitance * 1e15);
    for (RiseFall input : riseAndFall)
        std::printf("  %s input: charge window %.4g ps long in both, ending %.4g and %.4g ps before the next edge\n",
                    nameOf(input).c_str(), (usual.charge[index(input)].to - usual.charge[index(input)].from) * 1e12,
                    (usual.nextEdge[index(input)] - usual.charge[index(input)].to) * 1e12,
                    (waited.nextEdge[index(input)] - waited.charge[index(input)].to) * 1e12);

    EXPECT_NEAR(*waited.riseCapacitance, *usual.riseCapacitance, 5e-4 * *usual.riseCapacitance);
    EXPECT_NEAR(*waited.fallCapacitance, *usual.fallCapacitance, 5e-4 * *usual.fallCapacitance);
    EXPECT_NEAR(usual.charge[1].to - usual.charge[1].from, waited.charge[1].to - waited.charge[1].from, 0.05e-12);
}

// A slow ramp into a light load settles before its ramp ends, so a window of output slews alone
// would leave out part of the input's charge: inv_2 at 800 ps and 0.5 fF
TEST(ModelCinWindow, SlowRampChargeWindowHoldsTheWholeRamp)
{
    Built built;
    const auto& cell = cellOf(built.models, "sg13g2_inv_2");
    const auto& arc = cell.arcs.front();
    cells::Point point{800e-12, 0.5e-15, cells::PointUse::InputCapacitance};
    double ramp = cells::rampOf(point.slew, built.header);

    auto result = measure(built, cell.name, arc.arc, point, cell.settle, "slow ramp");
    ASSERT_TRUE(result.settled);
    ASSERT_TRUE(result.riseCapacitance && result.fallCapacitance);
    std::printf("  inv_2 at 800 ps and 0.5 fF: %.4g ps ramp, output slews %.4g and %.4g ps; rise %.5g fF, fall %.5g fF "
                "(%.5g and %.5g fF at 50 ps)\n",
                ramp * 1e12, result.transition[0] * 1e12, result.transition[1] * 1e12, *result.riseCapacitance * 1e15,
                *result.fallCapacitance * 1e15, arc.riseCapacitance * 1e15, arc.fallCapacitance * 1e15);

    double start[] = {50e-12, result.nextEdge[index(RiseFall::Rise)]};
    for (RiseFall input : riseAndFall) {
        const cells::Window& window = result.charge[index(input)];
        double rampStart = start[index(input)];
        std::printf("  %s input: ramp %.4g to %.4g ps, charge %.4g to %.4g ps, next edge %.4g ps\n", nameOf(input).c_str(),
                    rampStart * 1e12, (rampStart + ramp) * 1e12, window.from * 1e12, window.to * 1e12,
                    result.nextEdge[index(input)] * 1e12);
        EXPECT_NEAR(window.from, rampStart, 1e-5 * rampStart);
        EXPECT_GE(window.to, rampStart + ramp + cells::chargeSlews * point.slew * (1 - 1e-5));
        EXPECT_LE(window.to, result.nextEdge[index(input)]);
    }

    // the whole ramp's charge, so the capacitance of the fast ramp within 1%
    EXPECT_NEAR(*result.riseCapacitance, arc.riseCapacitance, 0.01 * arc.riseCapacitance);
    EXPECT_NEAR(*result.fallCapacitance, arc.fallCapacitance, 0.01 * arc.fallCapacitance);
}
