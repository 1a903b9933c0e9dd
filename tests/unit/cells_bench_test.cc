// Arc testbench decks, results and the top-load search
#include "support.hh"
#include "cells/bench.hh"
#include "cells/characterise.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cstdlib>

namespace fs = std::filesystem;
using namespace imtau;

namespace {

fs::path kitFile(const std::string& tail)
{
    return imtau::test::kitFile(tail);
}

struct Fixture {
    kit::Subcircuit netlist = kit::readSubcircuit(kitFile("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"), "sg13g2_nand2_1");
    cells::CellLogic logic = cells::evaluate(netlist);
    kit::LibertyHeader header = kit::readLibertyHeader(kitFile("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"));
    spice::DeckTemplate deck = spice::DeckTemplate::load("decks/cell/arc.sp");
    CornerConfig corner{"tt", "tt", 1.2, 25, {}};
    cells::ArcBench bench{netlist, cells::arcsOf(logic).front(), corner, header, deck};
};

// The echo lines of one point of an inverting arc: the rising input makes the falling output.
// The deck gives the pin capacitance as the charge over the 1.2 V swing, with the sign of the
// charge that the source delivers.
spice::Outcome outcome(double afterInputRise, double afterInputFall, double chargeOnRise)
{
    spice::Outcome found;
    found.measures = {{"cell_fall_0", 20e-12},          {"cell_rise_0", 30e-12},
                      {"fall_transition_0", 15e-12},    {"rise_transition_0", 25e-12},
                      {"after_input_rise_0", afterInputRise}, {"after_input_fall_0", afterInputFall},
                      {"rise_capacitance_0", -chargeOnRise / 1.2}, {"fall_capacitance_0", 4e-15 / 1.2}};
    return found;
}

}  // namespace

TEST(CellsBench, RampSpansTheSlewThresholds)
{
    Fixture fixture;
    // 20 to 80% is 0.6 of the swing, so a 60 ps slew takes 100 ps rail to rail
    EXPECT_NEAR(cells::rampOf(60e-12, fixture.header), 100e-12, 1e-18);
}

TEST(CellsBench, DeckHoldsSideInputsAndSweep)
{
    Fixture fixture;
    std::vector<cells::Point> points{{10e-12, 1e-15}, {20e-12, 2e-15}, {40e-12, 4e-15}};
    auto jobs = fixture.bench.jobs(points, "t", [](const cells::Point&) { return 1e-9; }, 0, 2);
    ASSERT_EQ(jobs.size(), 2u);
    const std::string& deck = jobs[0].deck;
    EXPECT_NE(deck.find("vb b 0 1.2"), std::string::npos) << deck;        // B held high for A to Y
    EXPECT_NE(deck.find("compose loads values 1e-15 2e-15"), std::string::npos);
    EXPECT_NE(deck.find("compose steps values 1e-12 2e-12"), std::string::npos);   // a tenth of each slew
    EXPECT_NE(deck.find("xdut y a b vdd vss sg13g2_nand2_1"), std::string::npos);
    EXPECT_EQ(jobs[0].expected.size(), 16u);
    EXPECT_EQ(jobs[0].expected.front(), "cell_rise_0");
    EXPECT_EQ(jobs[1].expected.size(), 8u);

    // a 0.5 ps step overrides the usual one
    auto fine = fixture.bench.jobs(points, "t", [](const cells::Point&) { return 1e-9; }, 0.5e-12, 12);
    EXPECT_NE(fine[0].deck.find("compose steps values 5e-13 5e-13 5e-13"), std::string::npos);
}

TEST(CellsBench, ResultsMapEdgesForAnInvertingArc)
{
    Fixture fixture;
    std::vector<cells::Point> points{{10e-12, 1e-15}};
    auto jobs = fixture.bench.jobs(points, "t", [](const cells::Point&) { return 1e-9; });
    // the rising input makes the falling output, each measured from the 50% points of the header
    const std::string& deck = jobs[0].deck;
    EXPECT_NE(deck.find("meas tran cell_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("meas tran cell_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1"), std::string::npos) << deck;

    auto results = fixture.bench.results(points, jobs, {outcome(0.0, 1.2, -3e-15)});
    EXPECT_DOUBLE_EQ(results[0].delay[index(RiseFall::Fall)], 20e-12);
    EXPECT_DOUBLE_EQ(results[0].delay[index(RiseFall::Rise)], 30e-12);
    EXPECT_NEAR(results[0].riseCapacitance, 2.5e-15, 1e-21);
    EXPECT_NEAR(results[0].fallCapacitance, 4e-15 / 1.2, 1e-21);
    EXPECT_EQ(results[0].index, 0);
    EXPECT_EQ(results[0].deck, jobs[0].name);
}

TEST(CellsBench, UnsettledOutputFails)
{
    Fixture fixture;
    std::vector<cells::Point> points{{10e-12, 1e-15}};
    auto jobs = fixture.bench.jobs(points, "t", [](const cells::Point&) { return 1e-9; });
    // 1% of 1.2 V is 12 mV: 11 mV passes, 13 mV fails, after either edge
    EXPECT_NO_THROW(fixture.bench.results(points, jobs, {outcome(0.011, 1.189, -3e-15)}));
    EXPECT_THROW(fixture.bench.results(points, jobs, {outcome(0.013, 1.2, -3e-15)}), Error);
    EXPECT_THROW(fixture.bench.results(points, jobs, {outcome(0.0, 1.187, -3e-15)}), Error);
}

TEST(CellsBench, WrongSignedChargeOrCountFails)
{
    Fixture fixture;
    std::vector<cells::Point> points{{10e-12, 1e-15}};
    auto jobs = fixture.bench.jobs(points, "t", [](const cells::Point&) { return 1e-9; });
    EXPECT_THROW(fixture.bench.results(points, jobs, {outcome(0.0, 1.2, 3e-15)}), Error);
    EXPECT_THROW(fixture.bench.results(points, jobs, {}), Error);
    std::vector<cells::Point> two{{10e-12, 1e-15}, {20e-12, 1e-15}};
    EXPECT_THROW(fixture.bench.results(two, jobs, {outcome(0.0, 1.2, -3e-15)}), Error);
}

TEST(CellsTopLoad, CrossingInterpolatesInAnyOrder)
{
    std::vector<std::pair<double, double>> curve{{10e-15, 200e-12}, {20e-15, 400e-12}, {30e-15, 600e-12}};
    EXPECT_NEAR(*cells::crossing(curve, 500e-12), 25e-15, 1e-21);
    std::vector<std::pair<double, double>> reversed(curve.rbegin(), curve.rend());
    EXPECT_NEAR(*cells::crossing(reversed, 500e-12), 25e-15, 1e-21);
    EXPECT_FALSE(cells::crossing(curve, 700e-12).has_value());
    EXPECT_FALSE(cells::crossing(curve, 100e-12).has_value());
}

TEST(CellsTopLoad, WorstCurveTakesTheLargerSlewInBothOrders)
{
    std::vector<std::pair<double, double>> rise{{1e-15, 100e-12}, {2e-15, 300e-12}};
    std::vector<std::pair<double, double>> fall{{1e-15, 150e-12}, {2e-15, 250e-12}};
    for (const auto& curves : {std::vector{rise, fall}, std::vector{fall, rise}}) {
        auto worst = cells::worstCurve(curves);
        EXPECT_DOUBLE_EQ(worst[0].second, 150e-12);
        EXPECT_DOUBLE_EQ(worst[1].second, 300e-12);
    }
    std::vector<std::pair<double, double>> elsewhere{{1e-15, 100e-12}, {3e-15, 300e-12}};
    EXPECT_THROW(cells::worstCurve({rise, elsewhere}), Error);
    EXPECT_THROW(cells::worstCurve({}), Error);
}

TEST(CellsBench, LonePointDeckRunsInNgspice)
{
    Fixture fixture;
    std::vector<cells::Point> points{{20e-12, 2e-15}};
    auto jobs = fixture.bench.jobs(points, "lone", [](const cells::Point&) { return 1e-9; });
    EXPECT_NE(jobs[0].deck.find("while k < 1"), std::string::npos);
    EXPECT_NE(jobs[0].deck.find("compose loads values 2e-15 2e-15"), std::string::npos);

    // ngspice cannot index a one-value vector, which the doubled value avoids
    fs::path build = fs::temp_directory_path() / "imtau_bench_lone";
    fs::remove_all(build);
    spice::Runner runner(spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2"), "tt", build, 1);
    auto results = fixture.bench.results(points, jobs, runner.run(jobs, "lone"));
    EXPECT_GT(results[0].delay[index(RiseFall::Fall)], 0);

    // the capacitance of A comes out as a charge over the swing: a few fF, not a few pC or a negative value
    std::printf("  A of nand2_1: rise_capacitance %.4g fF, fall_capacitance %.4g fF\n", results[0].riseCapacitance * 1e15,
                results[0].fallCapacitance * 1e15);
    EXPECT_GT(results[0].riseCapacitance, 0.5e-15);
    EXPECT_LT(results[0].riseCapacitance, 10e-15);
    EXPECT_EQ(results[0].entry.size(), 64u);
    fs::remove_all(build);
}

TEST(CellsTopLoad, GuessTakesTheWeakerArcInBothOrders)
{
    // lines through (10 fF, 100 ps) and (40 fF, 400 ps) reach 500 ps at 50 fF; the other at 25 fF
    std::vector<std::pair<double, double>> strong{{10e-15, 100e-12}, {40e-15, 400e-12}};
    std::vector<std::pair<double, double>> weak{{10e-15, 200e-12}, {40e-15, 800e-12}};
    EXPECT_NEAR(cells::topLoadGuess({strong, weak}, "nokit_nand2"), 25e-15, 1e-21);
    EXPECT_NEAR(cells::topLoadGuess({weak, strong}, "nokit_nand2"), 25e-15, 1e-21);

    std::vector<std::pair<double, double>> flat{{10e-15, 200e-12}, {40e-15, 200e-12}};
    EXPECT_THROW(cells::topLoadGuess({strong, flat}, "nokit_nand2"), Error);
    EXPECT_THROW(cells::topLoadGuess({}, "nokit_nand2"), Error);
}

TEST(CellsBench, SettleTimeFollowsThePredictedSlew)
{
    // each input edge waits 1 ns and eight predicted output slews: 1.8 ns for 100 ps, 5 ns for 500 ps
    EXPECT_NEAR(cells::settleTime(100e-12), 1.8e-9, 1e-21);
    EXPECT_NEAR(cells::settleTime(500e-12), 5e-9, 1e-21);

    // the falling input edge starts 50 ps plus the ramp plus that wait after time zero
    Fixture fixture;
    std::vector<cells::Point> points{{60e-12, 1e-15}, {60e-12, 2e-15}};
    auto jobs = fixture.bench.jobs(points, "t", [](const cells::Point& point) { return point.load * 1e5; });
    const std::string& deck = jobs[0].deck;
    EXPECT_NE(deck.find("compose seconds values 1.95e-09 "), std::string::npos) << deck;
    EXPECT_NE(deck.find("compose stops values 3.85e-09 5.45e-09"), std::string::npos) << deck;
}
