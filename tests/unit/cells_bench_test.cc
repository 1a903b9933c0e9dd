// Arc testbench decks, results and the top-load search
#include "support.hh"
#include "cells/bench.hh"
#include "cells/characterise.hh"
#include "spice/measures.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cctype>
#include <cmath>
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

const cells::SettlePrediction slowOutput(cells::OutputCurve({{0, 0, 1e-9}}));

// Where the falling input edge of a point starts in a first window under slowOutput
double secondEdge(const cells::Point& point)
{
    double ramp = point.slew / 0.6;
    cells::OutputPoint predicted = slowOutput.at(point.slew, point.load);
    bool capacitance = point.use == cells::PointUse::InputCapacitance;
    return 50e-12 + (capacitance ? cells::capacitanceWindow(ramp, point.slew, predicted, 0) : cells::settleWindow(ramp, predicted, 0));
}

// The charge window echoes of point 0 of the fixture's inverting arc. The falling output crosses
// 20% at riseLast and the rising output 80% at fallLast after the start of their input ramps.
void echoWindows(spice::Measures& measures, const cells::Point& point, double riseLast = 45e-12, double fallLast = 60e-12)
{
    double ramp = point.slew / 0.6, second = secondEdge(point);
    struct Edge {
        std::string name;
        double start, last, outputSlew;
    };
    for (const Edge& edge : {Edge{"rise", 50e-12, 50e-12 + riseLast, measures.at("fall_transition_0")},
                             Edge{"fall", second, second + fallLast, measures.at("rise_transition_0")}}) {
        cells::Window window = cells::chargeWindow(edge.start, ramp, point.slew, edge.last, edge.outputSlew);
        measures[edge.name + "_ramp_start_0"] = edge.start;
        measures[edge.name + "_ramp_end_0"] = edge.start + ramp;
        measures[edge.name + "_output_last_0"] = edge.last;
        measures[edge.name + "_output_slew_0"] = edge.outputSlew;
        measures[edge.name + "_charge_from_0"] = window.from;
        measures[edge.name + "_charge_to_0"] = window.to;
    }
}

// The echo lines of one point of an inverting arc: the rising input makes the falling output.
// The deck gives the pin capacitance as the charge over the 1.2 V swing, with the sign of the
// charge that the source delivers.
spice::Outcome outcome(double afterInputRise, double afterInputFall, double chargeOnRise, const cells::Point& point = {10e-12, 1e-15})
{
    spice::Outcome found;
    found.measures = {{"cell_fall_0", 20e-12},          {"cell_rise_0", 30e-12},
                      {"fall_transition_0", 15e-12},    {"rise_transition_0", 25e-12},
                      {"after_input_rise_0", afterInputRise}, {"after_input_fall_0", afterInputFall},
                      {"rise_capacitance_0", -chargeOnRise / 1.2}, {"fall_capacitance_0", 4e-15 / 1.2}};
    echoWindows(found.measures, point);
    return found;
}

// The values of one compose line of a deck
std::string composed(const std::string& deck, const std::string& name)
{
    std::string start = "compose " + name + " values ";
    size_t at = deck.find(start);
    if (at == std::string::npos)
        return "";
    at += start.size();
    return deck.substr(at, deck.find('\n', at) - at);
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
    auto jobs = fixture.bench.jobs(points, "t", slowOutput, 0, 0, 2);
    ASSERT_EQ(jobs.size(), 2u);
    const std::string& deck = jobs[0].deck;
    EXPECT_NE(deck.find("vb b 0 1.2"), std::string::npos) << deck;        // B held high for A to Y
    EXPECT_NE(deck.find("compose loads values 1e-15 2e-15"), std::string::npos);
    EXPECT_NE(deck.find("compose steps values 1e-12 2e-12"), std::string::npos);   // a tenth of each slew
    EXPECT_NE(deck.find("xdut y a b vdd vss sg13g2_nand2_1"), std::string::npos);
    EXPECT_NE(deck.find(".option method=gear reltol=1e-4 trtol=0.01\n"), std::string::npos);
    EXPECT_EQ(jobs[0].expected.size(), 4u);
    EXPECT_EQ(jobs[0].expected.front(), "after_input_rise_0");
    // four edge figures and seven charge echoes of each input edge per point
    EXPECT_EQ(jobs[0].optional.size(), 36u);
    EXPECT_EQ(jobs[0].optional.front(), "cell_rise_0");
    EXPECT_EQ(jobs[0].optional[4], "rise_ramp_start_0");
    EXPECT_EQ(jobs[0].optional[17], "fall_capacitance_0");
    EXPECT_EQ(jobs[1].expected.size(), 2u);
    EXPECT_EQ(jobs[1].optional.size(), 18u);
    EXPECT_NE(deck.find("compose slews values 1e-11 2e-11"), std::string::npos);

    // a 0.5 ps step overrides the usual one
    auto fine = fixture.bench.jobs(points, "t", slowOutput, 0, 0.5e-12, 12);
    EXPECT_NE(fine[0].deck.find("compose steps values 5e-13 5e-13 5e-13"), std::string::npos);
}

TEST(CellsBench, ResultsMapEdgesForAnInvertingArc)
{
    Fixture fixture;
    std::vector<cells::Point> points{{10e-12, 1e-15}};
    auto jobs = fixture.bench.jobs(points, "t", slowOutput);
    // the rising input makes the falling output, each measured from the 50% points of the header
    const std::string& deck = jobs[0].deck;
    EXPECT_NE(deck.find("meas tran cell_fall trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("meas tran cell_rise trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("meas tran fall_transition trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1"), std::string::npos) << deck;
    EXPECT_NE(deck.find("meas tran rise_transition trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1"), std::string::npos) << deck;

    auto results = fixture.bench.results(points, jobs, {outcome(0.0, 1.2, -3e-15)}, slowOutput);
    EXPECT_DOUBLE_EQ(results[0].delay[index(RiseFall::Fall)], 20e-12);
    EXPECT_DOUBLE_EQ(results[0].delay[index(RiseFall::Rise)], 30e-12);
    EXPECT_NEAR(results[0].riseCapacitance.value(), 2.5e-15, 1e-21);
    EXPECT_NEAR(results[0].fallCapacitance.value(), 4e-15 / 1.2, 1e-21);
    EXPECT_EQ(results[0].index, 0);
    EXPECT_EQ(results[0].deck, jobs[0].name);
}

TEST(CellsBench, UnsettledOutputIsMarked)
{
    Fixture fixture;
    std::vector<cells::Point> points{{10e-12, 1e-15}};
    auto jobs = fixture.bench.jobs(points, "t", slowOutput);
    // 1% of 1.2 V is 12 mV: 11 mV settles, 13 mV does not, after either edge
    auto settled = fixture.bench.results(points, jobs, {outcome(0.011, 1.189, -3e-15)}, slowOutput);
    EXPECT_TRUE(settled[0].settled);
    EXPECT_DOUBLE_EQ(settled[0].level[index(RiseFall::Rise)], 0.011);
    EXPECT_DOUBLE_EQ(settled[0].level[index(RiseFall::Fall)], 1.189);
    EXPECT_FALSE(fixture.bench.results(points, jobs, {outcome(0.013, 1.2, -3e-15)}, slowOutput)[0].settled);
    EXPECT_FALSE(fixture.bench.results(points, jobs, {outcome(0.0, 1.187, -3e-15)}, slowOutput)[0].settled);

    // the deck prints its figures only once both windows have settled, with the same 12 mV band
    EXPECT_NE(jobs[0].deck.find("let settled = abs(after_input_rise - 0) le 0.012 and abs(after_input_fall - 1.2) le 0.012"),
              std::string::npos)
        << jobs[0].deck;
    EXPECT_EQ(jobs[0].expected, (std::vector<std::string>{"after_input_rise_0", "after_input_fall_0"}));
    spice::Outcome levelsOnly;
    levelsOnly.measures = {{"after_input_rise_0", 0.2}, {"after_input_fall_0", 1.2}};
    EXPECT_FALSE(fixture.bench.results(points, jobs, {levelsOnly}, slowOutput)[0].settled);
    levelsOnly.measures["after_input_rise_0"] = 0.0;
    std::string message = test::errorOf([&] { fixture.bench.results(points, jobs, {levelsOnly}, slowOutput); });
    EXPECT_NE(message.find("settled, but its deck printed no cell_rise_0"), std::string::npos) << message;
}

TEST(CellsBench, WrongSignedChargeOrCountFails)
{
    Fixture fixture;
    std::vector<cells::Point> points{{10e-12, 1e-15}};
    auto jobs = fixture.bench.jobs(points, "t", slowOutput);
    EXPECT_THROW(fixture.bench.results(points, jobs, {outcome(0.0, 1.2, 3e-15)}, slowOutput), Error);
    EXPECT_THROW(fixture.bench.results(points, jobs, {}, slowOutput), Error);
    std::vector<cells::Point> two{{10e-12, 1e-15}, {20e-12, 1e-15}};
    EXPECT_THROW(fixture.bench.results(two, jobs, {outcome(0.0, 1.2, -3e-15)}, slowOutput), Error);
}

TEST(CellsBench, ChargeWindowTakesTheLaterEndAndTheLargerSlew)
{
    // a fast ramp from 50 ps to 133.33 ps, before the output's last threshold at 180 ps
    cells::Window fast = cells::chargeWindow(50e-12, 83.33e-12, 50e-12, 180e-12, 30e-12);
    EXPECT_NEAR(fast.from, 50e-12, 1e-21);
    EXPECT_NEAR(fast.to, 180e-12 + 3 * 50e-12, 1e-21);
    EXPECT_NEAR(cells::chargeWindow(50e-12, 83.33e-12, 50e-12, 180e-12, 70e-12).to, 180e-12 + 3 * 70e-12, 1e-21);

    // a slow ramp from 1 ns to 2333.33 ps, after the output's last threshold at 1.9 ns
    cells::Window slow = cells::chargeWindow(1e-9, 1333.33e-12, 800e-12, 1.9e-9, 85e-12);
    EXPECT_NEAR(slow.from, 1e-9, 1e-21);
    EXPECT_NEAR(slow.to, 2333.33e-12 + 3 * 800e-12, 1e-21);
    EXPECT_NEAR(cells::chargeWindow(1e-9, 333.33e-12, 200e-12, 1.25e-9, 300e-12).to, 1333.33e-12 + 3 * 300e-12, 1e-21);
}

TEST(CellsBench, ChargeLimitsJustPastTheDefinitionFail)
{
    Fixture fixture;
    cells::Point point{10e-12, 1e-15};
    std::vector<cells::Point> points{point};
    auto jobs = fixture.bench.jobs(points, "t", slowOutput);
    auto results = [&](const spice::Outcome& found) { return fixture.bench.results(points, jobs, {found}, slowOutput); };
    auto message = [&](const spice::Outcome& found) { return test::errorOf([&] { results(found); }); };
    ASSERT_EQ(message(outcome(0.0, 1.2, -3e-15)), "");

    // every limit 0.1 ps off fails, naming the deck and point; 10 ppm, inside ngspice's six digits, does not
    for (const char* name : {"rise_charge_from_0", "rise_charge_to_0", "fall_charge_from_0", "fall_charge_to_0"}) {
        auto found = outcome(0.0, 1.2, -3e-15);
        found.measures[name] *= 1 + 1e-5;
        EXPECT_EQ(message(found), "") << name;
        found.measures[name] += 0.1e-12;
        std::string text = message(found);
        EXPECT_NE(text.find("sg13g2_nand2_1/A_Y/t-0: point 0 integrates the"), std::string::npos) << name << ": " << text;
    }

    // echoed ramps and output slews must be those of the deck
    for (const char* name : {"rise_ramp_start_0", "fall_ramp_end_0", "rise_output_slew_0"}) {
        auto found = outcome(0.0, 1.2, -3e-15);
        found.measures[name] += 0.1e-12;
        EXPECT_NE(message(found).find("t-0: point 0 echoed a"), std::string::npos) << name;
    }

    // a window ending before the ramp does
    auto early = outcome(0.0, 1.2, -3e-15);
    early.measures["rise_charge_to_0"] = 50e-12 + point.slew / 0.6 - 1e-12;
    std::string text = message(early);
    EXPECT_NE(text.find("which does not hold the whole ramp"), std::string::npos) << text;

    // a rising-input window ending 1 ps after the next edge: 45 ps of output slews follow the output's last threshold
    double second = secondEdge(point);
    auto late = outcome(0.0, 1.2, -3e-15);
    echoWindows(late.measures, point, second + 1e-12 - 50e-12 - 45e-12);
    ASSERT_NEAR(late.measures.at("rise_charge_to_0"), second + 1e-12, 1e-21);
    text = message(late);
    EXPECT_NE(text.find("past the next edge"), std::string::npos) << text;

    // the deck leaves such a window out, which costs a check point its capacitance and nothing else
    late.measures.erase("rise_capacitance_0");
    auto check = results(late);
    EXPECT_TRUE(check[0].settled);
    EXPECT_FALSE(check[0].riseCapacitance.has_value());
    EXPECT_TRUE(check[0].fallCapacitance.has_value());

    // a window that fits but was not integrated
    auto missing = outcome(0.0, 1.2, -3e-15);
    missing.measures.erase("fall_capacitance_0");
    text = message(missing);
    EXPECT_NE(text.find("printed no fall_capacitance_0"), std::string::npos) << text;

    // a capacitance point whose window passes its next edge has not settled, and one that ends on it has
    cells::Point capacitance{10e-12, 1e-15, cells::PointUse::InputCapacitance};
    std::vector<cells::Point> capacitancePoints{capacitance};
    auto capacitanceJobs = fixture.bench.jobs(capacitancePoints, "c", slowOutput);
    double capacitanceSecond = secondEdge(capacitance);
    EXPECT_GT(capacitanceSecond, second);
    auto capacitanceLate = outcome(0.0, 1.2, -3e-15, capacitance);
    echoWindows(capacitanceLate.measures, capacitance, capacitanceSecond + 1e-12 - 95e-12);
    capacitanceLate.measures.erase("rise_capacitance_0");
    auto unsettled = fixture.bench.results(capacitancePoints, capacitanceJobs, {capacitanceLate}, slowOutput);
    EXPECT_FALSE(unsettled[0].settled);
    EXPECT_TRUE(unsettled[0].chargeTooLong);
    auto onEdge = outcome(0.0, 1.2, -3e-15, capacitance);
    echoWindows(onEdge.measures, capacitance, capacitanceSecond - 95e-12);
    auto settled = fixture.bench.results(capacitancePoints, capacitanceJobs, {onEdge}, slowOutput);
    EXPECT_TRUE(settled[0].settled);
    EXPECT_NEAR(settled[0].charge[index(RiseFall::Rise)].to, capacitanceSecond, 1e-21);
    EXPECT_NEAR(settled[0].nextEdge[index(RiseFall::Rise)], capacitanceSecond, 1e-21);

    // the results must be read with the prediction that made the decks
    text = test::errorOf([&] { fixture.bench.results(points, jobs, {outcome(0.0, 1.2, -3e-15)}, slowOutput, 1); });
    EXPECT_NE(text.find("but its deck ramps from"), std::string::npos) << text;
}

TEST(CellsBench, MissingOrGarbledChargeLimitFails)
{
    Fixture fixture;
    std::vector<cells::Point> points{{10e-12, 1e-15}};
    auto jobs = fixture.bench.jobs(points, "t", slowOutput);

    // a missing or non-finite echo
    for (const char* edge : {"rise", "fall"})
        for (const char* echo : {"_ramp_start_0", "_ramp_end_0", "_output_last_0", "_output_slew_0", "_charge_from_0", "_charge_to_0"}) {
            std::string name = edge + std::string(echo);
            auto found = outcome(0.0, 1.2, -3e-15);
            found.measures.erase(name);
            std::string text = test::errorOf([&] { fixture.bench.results(points, jobs, {found}, slowOutput); });
            EXPECT_NE(text.find("sg13g2_nand2_1/A_Y/t-0: point 0 settled, but its deck printed no " + name), std::string::npos) << text;
            found.measures[name] = std::nan("");
            EXPECT_THROW(fixture.bench.results(points, jobs, {found}, slowOutput), Error) << name;
        }

    // a limit that ngspice could not work out is echoed as text, which the reader refuses
    std::string output = "after_input_rise_0 = 0\nafter_input_fall_0 = 1.2\nrise_charge_to_0 = rise_later\n";
    std::string text = test::errorOf([&] { spice::readMeasures(output, jobs[0].expected, jobs[0].deck, jobs[0].optional); });
    EXPECT_NE(text.find("rise_charge_to_0 is not a number"), std::string::npos) << text;
    output = "after_input_rise_0 = 0\nafter_input_fall_0 = 1.2\nfall_charge_from_0 =\n";
    EXPECT_THROW(spice::readMeasures(output, jobs[0].expected, jobs[0].deck, jobs[0].optional), Error);
}

TEST(CellsBench, EveryArcDeckOfThreeCellsIntegratesOverItsEchoedLimits)
{
    Fixture fixture;
    size_t arcs = 0;
    for (const char* name : {"sg13g2_inv_2", "sg13g2_nand2_1", "sg13g2_nand3_1"}) {
        auto netlist = kit::readSubcircuit(test::stdcellSpice(), name);
        auto logic = cells::evaluate(netlist);
        for (const auto& arc : cells::arcsOf(logic)) {
            cells::ArcBench bench(netlist, arc, fixture.corner, fixture.header, fixture.deck);
            auto jobs = bench.jobs({{50e-12, 1e-15, cells::PointUse::InputCapacitance}}, "t", slowOutput);
            const std::string& deck = jobs[0].deck;
            std::string output = arc.output;
            std::transform(output.begin(), output.end(), output.begin(), [](unsigned char c) { return std::tolower(c); });
            output = "v(" + output + ")";
            for (RiseFall input : riseAndFall) {
                std::string edge = nameOf(input);
                RiseFall made = arc.positiveUnate ? input : opposite(input);
                std::string last = made == RiseFall::Rise ? "0.96" : "0.24";
                std::vector<std::string> lines{
                    "meas tran " + edge + "_output_last when " + output + "=" + last + " " + nameOf(made) + "=1",
                    "let " + edge + "_output_slew = " + transitionTable(made),
                    "let " + edge + "_charge_to = " + edge + "_later + 3 * " + edge + "_wider",
                    "meas tran " + edge + "_charge integ i(vin) from=$&" + edge + "_charge_from to=$&" + edge + "_charge_to",
                };
                for (const char* echo : {"_ramp_start", "_ramp_end", "_output_last", "_output_slew", "_charge_from", "_charge_to"})
                    lines.push_back("echo \"" + edge + echo + "_$&k = $&" + edge + echo + "\"");
                for (const auto& line : lines)
                    EXPECT_NE(deck.find(line + "\n"), std::string::npos) << bench.name() << ": " << line;
                for (const char* echo : {"_charge_from_0", "_charge_to_0", "_capacitance_0"})
                    EXPECT_NE(std::find(jobs[0].optional.begin(), jobs[0].optional.end(), edge + echo), jobs[0].optional.end());
            }
            EXPECT_EQ(deck.find("to=$&tcheck"), std::string::npos) << bench.name();
            EXPECT_NE(deck.find("compose slews values 5e-11 5e-11\n"), std::string::npos) << bench.name();
            ++arcs;
        }
        std::printf("  %s: charge limits rendered and echoed in every arc deck\n", name);
    }
    EXPECT_EQ(arcs, 6u);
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

TEST(CellsTopLoad, WorstOutputTakesTheLargerFigureInBothOrders)
{
    // the rise edge is slower at 1 fF, the fall edge has the larger delay there; 3 fF is the fall's alone
    std::vector<cells::OutputPoint> rise{{1e-15, 20e-12, 150e-12}, {2e-15, 40e-12, 300e-12}};
    std::vector<cells::OutputPoint> fall{{1e-15, 30e-12, 100e-12}, {2e-15, 35e-12, 250e-12}, {3e-15, 50e-12, 400e-12}};
    for (const auto& [first, second] : {std::make_pair(rise, fall), std::make_pair(fall, rise)}) {
        auto worst = cells::worstOutput(first, second);
        ASSERT_EQ(worst.size(), 3u);
        EXPECT_DOUBLE_EQ(worst[0].delay, 30e-12);
        EXPECT_DOUBLE_EQ(worst[0].slew, 150e-12);
        EXPECT_DOUBLE_EQ(worst[1].delay, 40e-12);
        EXPECT_DOUBLE_EQ(worst[1].slew, 300e-12);
        EXPECT_DOUBLE_EQ(worst[2].load, 3e-15);
        EXPECT_DOUBLE_EQ(worst[2].slew, 400e-12);
    }
    EXPECT_TRUE(cells::worstOutput({}, {}).empty());
}

TEST(CellsSettle, OutputCurveInterpolatesHoldsAndRises)
{
    // given out of order; every point differs in delay and slew
    cells::OutputCurve curve({{40e-15, 200e-12, 330e-12}, {10e-15, 90e-12, 60e-12}, {60e-15, 260e-12, 500e-12}});
    ASSERT_EQ(curve.points().front().load, 10e-15);

    // below the first load, the first point
    EXPECT_NEAR(curve.at(2e-15).delay, 90e-12, 1e-24);
    EXPECT_NEAR(curve.at(2e-15).slew, 60e-12, 1e-24);

    // off the grid in the first and in the last interval
    EXPECT_NEAR(curve.at(20e-15).delay, 90e-12 + 110e-12 / 3, 1e-24);
    EXPECT_NEAR(curve.at(20e-15).slew, 60e-12 + 270e-12 / 3, 1e-24);
    EXPECT_NEAR(curve.at(55e-15).delay, 200e-12 + 0.75 * 60e-12, 1e-24);
    EXPECT_NEAR(curve.at(55e-15).slew, 330e-12 + 0.75 * 170e-12, 1e-24);

    // beyond the last load, the last segment's rise
    EXPECT_NEAR(curve.at(80e-15).delay, 320e-12, 1e-24);
    EXPECT_NEAR(curve.at(80e-15).slew, 670e-12, 1e-24);

    // a last segment that falls stays level beyond it
    cells::OutputCurve falling({{10e-15, 90e-12, 300e-12}, {20e-15, 80e-12, 280e-12}});
    EXPECT_NEAR(falling.at(40e-15).delay, 80e-12, 1e-24);
    EXPECT_NEAR(falling.at(40e-15).slew, 280e-12, 1e-24);

    // refused points
    EXPECT_THROW(cells::OutputCurve(std::vector<cells::OutputPoint>{}), Error);
    EXPECT_THROW(cells::OutputCurve({{10e-15, 90e-12, 0}}), Error);
    EXPECT_THROW(cells::OutputCurve({{-1e-15, 90e-12, 60e-12}}), Error);
    EXPECT_THROW(cells::OutputCurve({{10e-15, 90e-12, 60e-12}, {10e-15, 95e-12, 70e-12}}), Error);
    EXPECT_THROW(cells::OutputCurve({{10e-15, std::nan(""), 60e-12}}), Error);
    EXPECT_THROW(cells::OutputCurve().at(10e-15), Error);
}

TEST(CellsSettle, PredictionInterpolatesInBothAxes)
{
    // a table whose corners all differ: fast 10 ps and slow 640 ps, at 10 and 40 fF
    cells::OutputCurve fast({{10e-15, 30e-12, 20e-12}, {40e-15, 140e-12, 250e-12}});
    cells::OutputCurve slow({{10e-15, 90e-12, 60e-12}, {40e-15, 210e-12, 330e-12}});
    cells::SettlePrediction settle(10e-12, fast, 640e-12, slow);

    // off the grid in both axes, in the last interval of each: 325 ps is half way, 30 fF two thirds
    auto middle = settle.at(325e-12, 30e-15);
    double fastDelay = 30e-12 + 110e-12 * 2 / 3, slowDelay = 90e-12 + 120e-12 * 2 / 3;
    double fastSlew = 20e-12 + 230e-12 * 2 / 3, slowSlew = 60e-12 + 270e-12 * 2 / 3;
    EXPECT_NEAR(middle.delay, 0.5 * (fastDelay + slowDelay), 1e-24);
    EXPECT_NEAR(middle.slew, 0.5 * (fastSlew + slowSlew), 1e-24);

    // at or below the fast slew, the fast curve; above the slow one, on along the same line
    EXPECT_NEAR(settle.at(7e-12, 30e-15).slew, fastSlew, 1e-24);
    EXPECT_NEAR(settle.at(955e-12, 30e-15).slew, slowSlew + 0.5 * (slowSlew - fastSlew), 1e-24);

    // never below the lower curve where the fast one lies above the slow one
    cells::SettlePrediction crossed(10e-12, slow, 640e-12, fast);
    EXPECT_NEAR(crossed.at(955e-12, 10e-15).slew, 20e-12, 1e-24);

    // one curve for every slew, and the slews must be in order
    cells::SettlePrediction flat(slow);
    EXPECT_NEAR(flat.at(100e-12, 25e-15).slew, slow.at(25e-15).slew, 1e-24);
    EXPECT_THROW(cells::SettlePrediction(640e-12, fast, 10e-12, slow), Error);
    EXPECT_THROW(cells::SettlePrediction(0, fast, 10e-12, slow), Error);
}

TEST(CellsBench, LonePointDeckRunsInNgspice)
{
    Fixture fixture;
    std::vector<cells::Point> points{{20e-12, 2e-15, cells::PointUse::InputCapacitance}};
    auto jobs = fixture.bench.jobs(points, "lone", slowOutput);
    EXPECT_NE(jobs[0].deck.find("while k < 1"), std::string::npos);
    EXPECT_NE(jobs[0].deck.find("compose loads values 2e-15 2e-15"), std::string::npos);

    // ngspice cannot index a one-value vector, which the doubled value avoids
    test::TempFolder build("imtau_bench_lone");
    spice::Runner runner(spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2"), "tt", build.path(), 1);
    auto results = fixture.bench.results(points, jobs, runner.run(jobs, "lone"), slowOutput);
    ASSERT_TRUE(results[0].settled);
    EXPECT_GT(results[0].delay[index(RiseFall::Fall)], 0);

    // the capacitance of A comes out as a charge over the swing: a few fF, not a few pC or a negative value
    ASSERT_TRUE(results[0].riseCapacitance && results[0].fallCapacitance);
    std::printf("  A of nand2_1: rise_capacitance %.4g fF, fall_capacitance %.4g fF\n", *results[0].riseCapacitance * 1e15,
                *results[0].fallCapacitance * 1e15);
    EXPECT_GT(*results[0].riseCapacitance, 0.5e-15);
    EXPECT_LT(*results[0].riseCapacitance, 10e-15);
    EXPECT_EQ(results[0].entry.size(), 64u);

    // each charge window starts with its ramp and ends after it, before the next edge
    double ramp = cells::rampOf(20e-12, fixture.header);
    for (RiseFall input : riseAndFall) {
        const cells::Window& window = results[0].charge[index(input)];
        double start = input == RiseFall::Rise ? 50e-12 : secondEdge(points[0]);
        std::printf("  %s input: charge from %.4g ps to %.4g ps, next edge at %.4g ps\n", nameOf(input).c_str(), window.from * 1e12,
                    window.to * 1e12, results[0].nextEdge[index(input)] * 1e12);
        EXPECT_NEAR(window.from, start, 1e-5 * start);   // six digits echoed
        EXPECT_GE(window.to, start + ramp + 3 * 20e-12);
        EXPECT_LE(window.to, results[0].nextEdge[index(input)]);
    }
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

TEST(CellsBench, SettleWindowCoversTheRampAndPredictedSlews)
{
    // a 100 ps ramp, a 40 ps delay and three slews of 100 ps: 0.44 ns, doubled on each retry
    cells::OutputPoint predicted{1e-15, 40e-12, 100e-12};
    EXPECT_NEAR(cells::settleWindow(100e-12, predicted, 0), 0.44e-9, 1e-21);
    EXPECT_NEAR(cells::settleWindow(100e-12, predicted, 1), 0.88e-9, 1e-21);
    EXPECT_NEAR(cells::settleWindow(100e-12, predicted, 2), 1.76e-9, 1e-21);
    EXPECT_THROW(cells::settleWindow(100e-12, predicted, 3), Error);
    EXPECT_THROW(cells::settleWindow(100e-12, predicted, -1), Error);
    EXPECT_THROW(cells::settleWindow(100e-12, {1e-15, 40e-12, 0}, 0), Error);
    EXPECT_THROW(cells::settleWindow(0, predicted, 0), Error);

    // a delay below zero, as a slow ramp into no load can give, adds nothing
    EXPECT_NEAR(cells::settleWindow(100e-12, {1e-15, -20e-12, 100e-12}, 0), 0.4e-9, 1e-21);

    // a capacitance point also holds its charge window and 10% more: the output's 80% point taken
    // a whole slew after its 50% point, at 190 ps, and three slews of 100 ps make 490 ps
    EXPECT_NEAR(cells::capacitanceWindow(100e-12, 60e-12, predicted, 0), 1.1 * 0.49e-9, 1e-21);
    EXPECT_NEAR(cells::capacitanceWindow(100e-12, 60e-12, predicted, 1), 2.2 * 0.49e-9, 1e-21);
    EXPECT_THROW(cells::capacitanceWindow(100e-12, 0, predicted, 0), Error);

    // the falling input edge starts 50 ps plus the window after time zero; 60 ps slews ramp in
    // 100 ps, so the windows are 450 ps and 800 ps, and 550 ps at the capacitance point
    Fixture fixture;
    std::vector<cells::Point> points{{60e-12, 1e-15}, {60e-12, 2e-15}, {60e-12, 1e-15, cells::PointUse::InputCapacitance}};
    cells::SettlePrediction settle(cells::OutputCurve({{1e-15, 50e-12, 100e-12}, {2e-15, 100e-12, 200e-12}}));
    auto jobs = fixture.bench.jobs(points, "t", settle);
    const std::string& deck = jobs[0].deck;
    auto near = [](const std::vector<double>& found, const std::vector<double>& expected) {
        ASSERT_EQ(found.size(), expected.size());
        for (size_t i = 0; i < found.size(); ++i)
            EXPECT_NEAR(found[i], expected[i], 1e-21) << i;
    };
    near(test::numbersIn(composed(deck, "seconds")), {0.5e-9, 0.85e-9, 0.6e-9});
    near(test::numbersIn(composed(deck, "stops")), {0.95e-9, 1.65e-9, 1.15e-9});
    EXPECT_NE(deck.find("at each slew and load, first window\n"), std::string::npos) << deck;
    EXPECT_EQ(jobs[0].retry, 0);

    // a retry is another deck, so another cache entry
    auto retry = fixture.bench.jobs(points, "t", settle, 1);
    near(test::numbersIn(composed(retry[0].deck, "seconds")), {0.95e-9, 1.65e-9, 1.15e-9});
    EXPECT_NE(retry[0].deck.find("at each slew and load, retry 1, window doubled\n"), std::string::npos) << retry[0].deck;
    EXPECT_EQ(retry[0].name, "sg13g2_nand2_1/A_Y/t-retry1-0");
    EXPECT_EQ(retry[0].retry, 1);
    auto second = fixture.bench.jobs(points, "t", settle, 2);
    EXPECT_NE(second[0].deck.find("retry 2, window doubled 2 times\n"), std::string::npos) << second[0].deck;
}

TEST(CellsBench, PointThatSettlesOnItsRetry)
{
    // nand2_1 into 100 fF from a 10 ps ramp needs about 2 ns to come within 1% of its rail. A
    // predicted slew of 400 ps gives a window of 1.2 ns, and the retry 2.4 ns.
    Fixture fixture;
    test::TempFolder build("imtau_bench_retry");
    spice::Runner runner(spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2"), "tt", build.path(), 1);
    std::vector<cells::Point> points{{10e-12, 100e-15}, {10e-12, 1e-15}};
    cells::SettlePrediction settle(cells::OutputCurve({{0, 0, 400e-12}}));
    auto results = cells::measurePoints(runner, {&fixture.bench}, {points}, {settle}, "retry", "retry").front();
    ASSERT_EQ(results.size(), 2u);
    EXPECT_TRUE(results[0].settled);
    EXPECT_TRUE(results[1].settled);
    EXPECT_EQ(results[0].deck, "sg13g2_nand2_1/A_Y/retry-retry1-0");
    EXPECT_EQ(results[1].deck, "sg13g2_nand2_1/A_Y/retry-0");
    EXPECT_EQ(runner.tallies().at("retry").runs, 2);
    EXPECT_EQ(runner.tallies().at("retry").retries, 1);
    std::printf("  nand2_1 at 10 ps and 100 fF: cell_rise %.4g ps after one retry\n", results[0].delay[index(RiseFall::Rise)] * 1e12);
}

TEST(CellsBench, PointThatNeverSettlesFailsNamingIt)
{
    // a predicted slew of 20 ps leaves windows of 0.08, 0.16 and 0.32 ns for an edge that takes 2 ns
    Fixture fixture;
    test::TempFolder build("imtau_bench_unsettled");
    spice::Runner runner(spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2"), "tt", build.path(), 1);
    std::vector<cells::Point> points{{10e-12, 100e-15}};
    cells::SettlePrediction settle(cells::OutputCurve({{0, 0, 20e-12}}));
    std::string message = test::errorOf([&] { cells::measurePoints(runner, {&fixture.bench}, {points}, {settle}, "never", "never"); });
    std::printf("  %s\n", message.c_str());
    EXPECT_NE(message.find("sg13g2_nand2_1/A_Y"), std::string::npos) << message;
    EXPECT_NE(message.find("slew 10 ps and load 100 fF after 2 retries"), std::string::npos) << message;
    EXPECT_EQ(runner.tallies().at("never").retries, 2);
}

TEST(CellsBench, SlowRampWindowHoldsTheWholeRamp)
{
    // 800 ps into 0.5 fF: the 1,333 ps ramp ends long after the output has crossed its 50% point,
    // so even a predicted slew of 1 ps and no delay leaves the whole ramp in the window
    Fixture fixture;
    double ramp = cells::rampOf(800e-12, fixture.header);
    EXPECT_NEAR(ramp, 1333.33e-12, 0.01e-12);
    EXPECT_NEAR(cells::settleWindow(ramp, {0.5e-15, 0, 1e-12}, 0), ramp + 3e-12, 1e-21);

    // as a capacitance point it holds the ramp and three input slews, which are the larger, and 10% more
    EXPECT_NEAR(cells::capacitanceWindow(ramp, 800e-12, {0.5e-15, 0, 1e-12}, 0), 1.1 * (ramp + 2.4e-9), 1e-21);
    EXPECT_NEAR(cells::capacitanceWindow(ramp, 800e-12, {0.5e-15, 0, 85e-12}, 0), 1.1 * (ramp + 2.4e-9), 1e-21);
}

TEST(CellsBench, ColdAndWarmCachesRenderTheSameDecks)
{
    // the top-load search of inv_2 from an empty cache, then again from what it cached
    Fixture fixture;
    test::TempFolder build("imtau_bench_cold_warm");
    auto kit = spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2");
    spice::Runner cold(kit, "tt", build.path(), 2);
    auto first = cells::pointDecks(cold, fixture.corner, fixture.header, {"sg13g2_inv_2"}, "decks");
    EXPECT_EQ(cold.tallies().at("fit:top load").cached, 0);

    spice::Runner warm(kit, "tt", build.path(), 2);
    auto second = cells::pointDecks(warm, fixture.corner, fixture.header, {"sg13g2_inv_2"}, "decks");
    const auto& tally = warm.tallies().at("fit:top load");
    EXPECT_EQ(tally.cached, tally.runs);
    std::printf("  inv_2: %zu point decks after %d top-load runs, all cached the second time\n", second.size(), tally.runs);

    ASSERT_EQ(first.size(), second.size());
    ASSERT_FALSE(first.empty());
    for (size_t i = 0; i < first.size(); ++i) {
        EXPECT_EQ(first[i].name, second[i].name);
        EXPECT_EQ(first[i].deck, second[i].deck) << first[i].name;
    }
}

TEST(CellsBench, CapacitancePointRunsAgainUntilItsChargeFits)
{
    // inv_2 from a 10 ps ramp with a predicted slew of 1 ps and no delay: 51.3 ps windows, which
    // the charge window of the falling input passes even where the output has settled
    Fixture fixture;
    auto netlist = kit::readSubcircuit(test::stdcellSpice(), "sg13g2_inv_2");
    cells::ArcBench bench(netlist, cells::arcsOf(cells::evaluate(netlist)).front(), fixture.corner, fixture.header, fixture.deck);
    cells::SettlePrediction settle(cells::OutputCurve({{0, 0, 1e-12}}));
    auto kit = spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2");

    // into 3 fF it fits once the window has doubled
    test::TempFolder light("imtau_bench_charge_light");
    spice::Runner runner(kit, "tt", light.path(), 1);
    cells::Point point{10e-12, 3e-15, cells::PointUse::InputCapacitance};
    auto results = cells::measurePoints(runner, {&bench}, {{point}}, {settle}, "charge", "charge").front();
    ASSERT_TRUE(results[0].settled);
    EXPECT_EQ(results[0].deck, "sg13g2_inv_2/A_Y/charge-retry1-0");
    EXPECT_EQ(runner.tallies().at("charge").retries, 1);
    std::printf("  inv_2 at 10 ps and 3 fF: falling input's charge to %.4g ps, next edge at %.4g ps after one retry\n",
                results[0].charge[index(RiseFall::Fall)].to * 1e12, results[0].nextEdge[index(RiseFall::Fall)] * 1e12);

    // into 26 fF the output settles by the second retry, but the charge window still passes the end of the run
    test::TempFolder heavy("imtau_bench_charge_heavy");
    spice::Runner second(kit, "tt", heavy.path(), 1);
    point.load = 26e-15;
    std::string message = test::errorOf([&] { cells::measurePoints(second, {&bench}, {{point}}, {settle}, "never", "never"); });
    std::printf("  %s\n", message.c_str());
    EXPECT_NE(message.find("sg13g2_inv_2/A_Y: the charge windows at slew 10 ps and load 26 fF still pass the next input edge after 2 "
                           "retries"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("deck sg13g2_inv_2/A_Y/never-retry2-0"), std::string::npos) << message;
}
