// Delay calculator and SDF writer
#include "calc/calculator.hh"
#include "calc/sdf.hh"
#include "netlist/verilog.hh"
#include "support.hh"
#include "wire/description.hh"
#include "wire/elmore.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <sstream>

using namespace imtau;
using imtau::test::errorOf;

using imtau::test::has;

namespace {

const std::string cases = "tests/cases/calc/";

// delay or slew in seconds: base + perSlew * slew + perLoad * load
liberty::Model linear(double base, double perSlew, double perLoad)
{
    return [=](double slew, double load) { return base + perSlew * slew + perLoad * load; };
}

constexpr double ps = 1e-12, fF = 1e-15;
constexpr double psPerFf = ps / fF;

liberty::TimingArc arcOf(const std::string& related, const std::string& sense, const std::string& when, const std::string& condition,
                         double riseBase, double fallBase, double transitionBase = 5 * ps)
{
    return {related, sense, when, condition, linear(riseBase, 0.2, 1 * psPerFf), linear(fallBase, 0.25, 0.8 * psPerFf),
            linear(transitionBase, 0.1, 2 * psPerFf), linear(transitionBase, 0.1, 1.5 * psPerFf)};
}

liberty::Cell cellOf(const std::string& name, std::vector<liberty::InputPin> inputs, const std::string& output,
                     std::vector<liberty::TimingArc> arcs)
{
    liberty::Cell cell;
    cell.name = name;
    cell.inputs = std::move(inputs);
    cell.outputs.push_back({output, "", 50 * fF, 640 * ps, std::move(arcs)});
    cell.slews = {5 * ps, 640 * ps};
    cell.loads = {1 * fF, 50 * fF};
    return cell;
}

liberty::Cell inverter() { return cellOf("sg13g2_inv_2", {{"A", 3 * fF, 3.5 * fF}}, "Y", {arcOf("A", "negative_unate", "", "", 10 * ps, 12 * ps)}); }

liberty::Cell nand(double transitionA = 5 * ps, double transitionB = 5 * ps)
{
    return cellOf("sg13g2_nand2_1", {{"A", 2 * fF, 2.5 * fF}, {"B", 2.2 * fF, 2.7 * fF}}, "Y",
                  {arcOf("A", "negative_unate", "", "", 14 * ps, 16 * ps, transitionA), arcOf("B", "negative_unate", "", "", 15 * ps, 17 * ps, transitionB)});
}

// Y = A xnor B: A rising moves Y up when B is 1 and down when B is 0
liberty::Cell xnor()
{
    std::vector<liberty::TimingArc> arcs{arcOf("A", "positive_unate", "B", "B == 1'b1", 20 * ps, 21 * ps),
                                         arcOf("A", "negative_unate", "!B", "B == 1'b0", 30 * ps, 33 * ps),
                                         arcOf("A", "non_unate", "", "", 99 * ps, 99 * ps),
                                         arcOf("B", "positive_unate", "A", "A == 1'b1", 22 * ps, 23 * ps),
                                         arcOf("B", "negative_unate", "!A", "A == 1'b0", 31 * ps, 34 * ps),
                                         arcOf("B", "non_unate", "", "", 99 * ps, 99 * ps)};
    return cellOf("sg13g2_xnor2_1", {{"A", 2 * fF, 2 * fF}, {"B", 2 * fF, 2 * fF}}, "Y", arcs);
}

std::vector<liberty::Cell> library() { return {inverter(), nand(), xnor()}; }

calc::Timing timingOf(const std::string& netlist, const std::string& wires, const std::vector<liberty::Cell>& cells,
                      calc::Settings settings = {40 * ps, 5 * fF})
{
    auto module = netlist::readVerilog(cases + netlist);
    wire::Description description;
    if (!wires.empty())
        description = wire::readDescription(cases + wires);
    return calc::calculate(module, description, cells, settings);
}

const calc::Iopath& pathOf(const calc::Timing& timing, const std::string& instance, const std::string& from, const std::string& condition = "",
                           std::optional<RiseFall> edge = std::nullopt)
{
    for (const auto& delays : timing.instances)
        if (delays.name == instance)
            for (const auto& path : delays.paths)
                if (path.from == from && path.condition == condition && path.inputEdge == edge)
                    return path;
    throw std::runtime_error("no IOPATH from " + instance + "/" + from + " under '" + condition + "'");
}

const calc::Interconnect& linkOf(const calc::Timing& timing, const std::string& from, const std::string& to)
{
    for (const auto& link : timing.interconnects)
        if (link.from == from && link.to == to)
            return link;
    throw std::runtime_error("no INTERCONNECT from " + from + " to " + to);
}

std::string sdfOf(const calc::Timing& timing)
{
    std::ostringstream out;
    calc::writeSdf(out, timing, {"calc_chain", "imtau sdf", "tt", 1.2, 25});
    return out.str();
}

}  // namespace

// Hand calculations

TEST(CalcDelays, InterconnectByHand)
{
    auto timing = timingOf("chain.v", "chain.wires", library());

    // 1 kohm lumped into 10 fF of wire and the NAND's A pin, 2 fF rising and 2.5 fF falling
    const auto& link = linkOf(timing, "u1/Y", "top.u2/A");
    std::printf("  u1/Y to top.u2/A: %.4f ps rising, %.4f ps falling\n", link.delay[0] / ps, link.delay[1] / ps);
    EXPECT_NEAR(link.delay[0], 0.69 * 1000 * 12 * fF, 1e-18);
    EXPECT_NEAR(link.delay[1], 0.69 * 1000 * 12.5 * fF, 1e-18);

    // no wire on the input ports
    EXPECT_EQ(linkOf(timing, "a", "u1/A").delay[0], 0);
    EXPECT_EQ(timing.wiredNets, 2u);
    EXPECT_EQ(timing.unwiredNets, 2u);

    // written in ps to 0.001 ps
    EXPECT_TRUE(has(sdfOf(timing), "(INTERCONNECT u1/Y top\\.u2/A (8.280) (8.625))")) << sdfOf(timing);
}

TEST(CalcDelays, IopathByHand)
{
    auto timing = timingOf("chain.v", "chain.wires", library());

    // the inverter sees the 40 ps input slew and 10 fF of wire plus the NAND's pin
    const auto& path = pathOf(timing, "u1", "A");
    double rise = 10 * ps + 0.2 * 40 * ps + 1 * psPerFf * 12 * fF;
    double fall = 12 * ps + 0.25 * 40 * ps + 0.8 * psPerFf * 12.5 * fF;
    std::printf("  u1 A to Y: %.4f ps rising (hand %.4f), %.4f ps falling (hand %.4f)\n", path.delay[0] / ps, rise / ps, path.delay[1] / ps,
                fall / ps);
    EXPECT_NEAR(path.delay[0], rise, 1e-18);
    EXPECT_NEAR(path.delay[1], fall, 1e-18);
    EXPECT_TRUE(has(sdfOf(timing), "(INSTANCE u1)\n    (DELAY\n      (ABSOLUTE\n        (IOPATH A Y (30.000) (32.000))")) << sdfOf(timing);

    // the NAND's A slew is the inverter's, falling for a rising output, widened by the wire's step slew
    double inverterRise = 5 * ps + 0.1 * 40 * ps + 2 * psPerFf * 12 * fF;
    wire::Description description = wire::readDescription(cases + "chain.wires");
    auto terms = wire::sinkTerms(description.nets.front(), {{"top.u2/A", 2 * fF}}, description.file);
    double sinkSlew = std::sqrt(inverterRise * inverterRise + terms.front().slew * terms.front().slew);
    EXPECT_NEAR(timing.slews.at("u1/Y")[0], inverterRise, 1e-18);
    EXPECT_NEAR(timing.slews.at("top.u2/A")[0], sinkSlew, 1e-18);
    const auto& nand = pathOf(timing, "top.u2", "A");
    double load = 6 * fF + 5 * fF;
    EXPECT_NEAR(nand.delay[1], 16 * ps + 0.25 * sinkSlew + 0.8 * psPerFf * load, 1e-18);
}

// The slew of a net is the larger of two arcs, whichever is slower

TEST(CalcDelays, SlowerArcSetsTheSlew)
{
    for (bool slowerA : {true, false}) {
        auto cells = library();
        cells[1] = slowerA ? nand(60 * ps, 20 * ps) : nand(20 * ps, 60 * ps);
        auto timing = timingOf("chain.v", "chain.wires", cells);
        double slewA = timing.slews.at("top.u2/A")[1], slewB = timing.slews.at("top.u2/B")[1];
        double load = 6 * fF + 5 * fF;
        double fromA = (slowerA ? 60 : 20) * ps + 0.1 * slewA + 2 * psPerFf * load;
        double fromB = (slowerA ? 20 : 60) * ps + 0.1 * slewB + 2 * psPerFf * load;
        std::printf("  %s slower: Y rises in %.3f ps from A and %.3f ps from B, net slew %.3f ps\n", slowerA ? "A" : "B", fromA / ps,
                    fromB / ps, timing.slews.at("top.u2/Y")[0] / ps);
        EXPECT_NEAR(timing.slews.at("top.u2/Y")[0], std::max(fromA, fromB), 1e-18);
        EXPECT_NEAR(timing.slews.at("top.u2/Y")[0], slowerA ? fromA : fromB, 1e-18);
    }
}

// Conditional arcs

TEST(CalcDelays, DefaultComesBeforeItsConditions)
{
    auto timing = timingOf("xnor.v", "", library());
    std::string sdf = sdfOf(timing);
    size_t fallback = sdf.find("(IOPATH (posedge A) Y"), conditional = sdf.find("(COND B == 1'b1 (IOPATH A Y");
    ASSERT_NE(fallback, std::string::npos) << sdf;
    ASSERT_NE(conditional, std::string::npos) << sdf;
    EXPECT_LT(fallback, conditional) << sdf;
    EXPECT_LT(sdf.find("(IOPATH (negedge A) Y"), conditional) << sdf;
    EXPECT_LT(sdf.find("(COND A == 1'b0 (IOPATH B Y"), sdf.size());
    EXPECT_LT(sdf.find("(IOPATH (negedge B) Y"), sdf.find("(COND A == 1'b1 (IOPATH B Y"));

    // the condition is the arc's sdf_cond as the cell gives it
    const auto& path = pathOf(timing, "u1", "A", "B == 1'b0");
    EXPECT_NEAR(path.delay[0], 30 * ps + 0.2 * 40 * ps + 1 * psPerFf * 5 * fF, 1e-18);
}

TEST(CalcDelays, NonUnateDefaultPerInputEdge)
{
    auto timing = timingOf("xnor.v", "", library());
    double load = 5 * fF, slew = 40 * ps;
    double upFromB1 = 20 * ps + 0.2 * slew + 1 * psPerFf * load, downFromB1 = 21 * ps + 0.25 * slew + 0.8 * psPerFf * load;
    double upFromB0 = 30 * ps + 0.2 * slew + 1 * psPerFf * load, downFromB0 = 33 * ps + 0.25 * slew + 0.8 * psPerFf * load;

    // A rising moves Y up only when B is 1 and down only when B is 0
    const auto& rising = pathOf(timing, "u1", "A", "", RiseFall::Rise);
    EXPECT_NEAR(rising.delay[0], upFromB1, 1e-18);
    EXPECT_NEAR(rising.delay[1], downFromB0, 1e-18);
    const auto& falling = pathOf(timing, "u1", "A", "", RiseFall::Fall);
    EXPECT_NEAR(falling.delay[0], upFromB0, 1e-18);
    EXPECT_NEAR(falling.delay[1], downFromB1, 1e-18);
    std::string sdf = sdfOf(timing);
    EXPECT_TRUE(has(sdf, "(IOPATH (posedge A) Y (33.000) (47.000))")) << sdf;
    EXPECT_TRUE(has(sdf, "(IOPATH (negedge A) Y (43.000) (35.000))")) << sdf;
}

// A unate default is the slowest side state, whichever it is

TEST(CalcDelays, UnateDefaultIsTheSlowerState)
{
    for (bool firstSlower : {true, false}) {
        double first = (firstSlower ? 40 : 25) * ps, second = (firstSlower ? 25 : 40) * ps;
        auto cells = library();
        cells[0] = cellOf("sg13g2_inv_2", {{"A", 3 * fF, 3.5 * fF}}, "Y",
                          {arcOf("A", "negative_unate", "X", "X == 1'b1", first, first), arcOf("A", "negative_unate", "!X", "X == 1'b0", second, second),
                           arcOf("A", "negative_unate", "", "", 99 * ps, 99 * ps)});
        auto timing = timingOf("chain.v", "chain.wires", cells);
        const auto& fallback = pathOf(timing, "u1", "A");
        EXPECT_NEAR(fallback.delay[0], 40 * ps + 0.2 * 40 * ps + 1 * psPerFf * 12 * fF, 1e-18) << (firstSlower ? "first" : "second");
        EXPECT_NEAR(pathOf(timing, "u1", "A", "X == 1'b1").delay[0], first + 0.2 * 40 * ps + 1 * psPerFf * 12 * fF, 1e-18);
    }
}

// A constant input times nothing, and neither does a net that only constants drive

TEST(CalcDelays, TiedInputsAreSteady)
{
    auto timing = timingOf("tied.v", "", library());
    ASSERT_EQ(timing.instances.size(), 2u);
    EXPECT_TRUE(timing.instances[0].paths.empty());
    ASSERT_EQ(timing.instances[1].paths.size(), 1u);
    EXPECT_EQ(timing.instances[1].paths[0].from, "B");
    EXPECT_EQ(timing.slews.count("u2/A"), 0u);
    EXPECT_EQ(timing.slews.count("u1/Y"), 0u);
    EXPECT_NEAR(timing.slews.at("y")[0], 5 * ps + 0.1 * 40 * ps + 2 * psPerFf * 5 * fF, 1e-18);
}

// Netlists that cannot be timed name the instance

TEST(CalcErrors, UnknownCell)
{
    std::string message = errorOf([] { timingOf("unknown_cell.v", "", library()); });
    std::printf("  %s\n", message.c_str());
    EXPECT_TRUE(has(message, "unknown_cell.v:12: instance u2 is a sg13g2_nor2_1, which imtau has not characterised")) << message;
}

TEST(CalcErrors, UnconnectedInput)
{
    std::string message = errorOf([] { timingOf("unconnected.v", "", library()); });
    std::printf("  %s\n", message.c_str());
    EXPECT_TRUE(has(message, "unconnected.v:7: instance u1 (sg13g2_nand2_1) leaves input B unconnected")) << message;
}

TEST(CalcErrors, Loop)
{
    std::string message = errorOf([] { timingOf("loop.v", "", library()); });
    std::printf("  %s\n", message.c_str());
    EXPECT_TRUE(has(message, "loop.v:11: combinational loop:")) << message;
    EXPECT_TRUE(has(message, "instance u1 (sg13g2_nand2_1, tests/cases/calc/loop.v:11)")) << message;
    EXPECT_TRUE(has(message, "instance u2 (sg13g2_nand2_1, tests/cases/calc/loop.v:16)")) << message;
    EXPECT_FALSE(has(message, "instance u3")) << message;
}

TEST(CalcErrors, TwoDriversAndNone)
{
    std::string message = errorOf([] { timingOf("two_drivers.v", "", library()); });
    std::printf("  %s\n", message.c_str());
    EXPECT_TRUE(has(message, "two_drivers.v:11: net y has two drivers, u1/Y")) << message;
    message = errorOf([] { timingOf("undriven.v", "", library()); });
    std::printf("  %s\n", message.c_str());
    EXPECT_TRUE(has(message, "undriven.v:8: net floating has no driver, and u1/A")) << message;
}

// The index's last load passes and a load just past it fails; so do both ends of the slew index

TEST(CalcErrors, LoadPastTheIndex)
{
    // the NAND drives 6 fF of wire and the output load
    auto cells = library();
    cells[1].loads = {1 * fF, 11 * fF};
    EXPECT_NO_THROW(timingOf("chain.v", "chain.wires", cells, {40 * ps, 5 * fF}));
    std::string message = errorOf([&] { timingOf("chain.v", "chain.wires", cells, {40 * ps, 5.001 * fF}); });
    std::printf("  %s\n", message.c_str());
    EXPECT_TRUE(has(message, "chain.v:15: instance top.u2 (sg13g2_nand2_1): output Y carries 11.001 fF on its rise edge"))
        << message;
    EXPECT_TRUE(has(message, "outside the cell's index of 1 fF to 11 fF")) << message;
}

TEST(CalcErrors, SlewPastTheIndex)
{
    auto cells = library();
    cells[0].slews = {40 * ps, 100 * ps};
    EXPECT_NO_THROW(timingOf("chain.v", "chain.wires", cells, {40 * ps, 5 * fF}));
    EXPECT_NO_THROW(timingOf("chain.v", "chain.wires", cells, {100 * ps, 5 * fF}));
    for (double slew : {39.99 * ps, 100.01 * ps}) {
        std::string message = errorOf([&] { timingOf("chain.v", "chain.wires", cells, {slew, 5 * fF}); });
        std::printf("  %s\n", message.c_str());
        EXPECT_TRUE(has(message, "chain.v:11: instance u1 (sg13g2_inv_2): input A has a fall slew of")) << message;
    }
}

TEST(CalcErrors, WireOnANetThatCarriesNoSignal)
{
    auto module = netlist::readVerilog(cases + "chain.v");
    auto description = wire::readDescription(cases + "chain.wires");
    description.nets.front().name = "nowhere";
    std::string message = errorOf([&] { calc::calculate(module, description, library(), {40 * ps, 5 * fF}); });
    std::printf("  %s\n", message.c_str());
    EXPECT_TRUE(has(message, "chain.wires:2: net nowhere carries no signal")) << message;
}

// Names

TEST(CalcSdf, EscapedNames)
{
    EXPECT_EQ(calc::sdfName("adder.carry4_driver/X"), "adder\\.carry4_driver/X");
    EXPECT_EQ(calc::sdfName("adder_a[3]"), "adder_a[3]");
    EXPECT_EQ(calc::sdfName("bus.sum[12]"), "bus\\.sum[12]");
    EXPECT_EQ(calc::sdfName("mem[3]/A"), "mem\\[3\\]/A");
    EXPECT_EQ(calc::sdfName("odd[x]"), "odd\\[x\\]");
}

TEST(CalcSdf, Header)
{
    std::string sdf = sdfOf(timingOf("chain.v", "chain.wires", library()));
    EXPECT_EQ(sdf.rfind("(DELAYFILE\n  (SDFVERSION \"3.0\")\n  (DESIGN \"calc_chain\")\n", 0), 0u) << sdf;
    EXPECT_TRUE(has(sdf, "  (DIVIDER /)\n  (VOLTAGE 1.2::1.2)\n  (PROCESS \"tt\")\n  (TEMPERATURE 25::25)\n  (TIMESCALE 1ps)\n")) << sdf;
    EXPECT_TRUE(has(sdf, "(CELLTYPE \"sg13g2_nand2_1\")\n    (INSTANCE top\\.u2)")) << sdf;
    EXPECT_EQ(sdf.substr(sdf.size() - 6), "  )\n)\n") << sdf;
}
