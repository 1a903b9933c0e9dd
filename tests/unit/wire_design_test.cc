// Wires of a gate-level netlist tests
#include "support.hh"
#include "cells/cell_model.hh"
#include "netlist/verilog.hh"
#include "wire/description.hh"
#include "wire/design.hh"

#include <gtest/gtest.h>

#include <array>
#include <map>

namespace fs = std::filesystem;
namespace cells = imtau::cells;
namespace wire = imtau::wire;
using imtau::test::errorOf;
using imtau::test::TempFolder;

namespace {

const double fF = 1e-15;
const fs::path caseFolder = fs::path(IMTAU_SOURCE_DIR) / "tests/cases/wire/unit";

cells::ArcModel arcOf(const std::string& related, const std::string& output, std::map<std::string, int> side, double rise, double fall)
{
    cells::ArcModel model;
    model.arc.related = related;
    model.arc.output = output;
    model.arc.side = std::move(side);
    model.riseCapacitance = rise * fF;
    model.fallCapacitance = fall * fF;
    return model;
}

// Pin A of the NAND carries two arcs, so its load is their mean. Pin B is heavier on the rising
// edge and the others on the falling one.
cells::CellModels modelsOf(bool withNand = true)
{
    cells::CellModels models;
    models.corner = "tt";

    cells::CellModel buffer;
    buffer.name = "sg13g2_buf_8";
    buffer.inputs = {"A"};
    buffer.outputs = {"X"};
    buffer.functions = {{"X", "A"}};
    buffer.topLoad = 300 * fF;
    buffer.arcs = {arcOf("A", "X", {}, 3.0, 3.6)};
    models.cells.push_back(buffer);

    if (withNand) {
        cells::CellModel nand;
        nand.name = "sg13g2_nand2_1";
        nand.inputs = {"A", "B"};
        nand.outputs = {"Y"};
        nand.functions = {{"Y", "!(A&B)"}};
        nand.topLoad = 60 * fF;
        nand.arcs = {arcOf("A", "Y", {{"B", 1}}, 2.0, 2.4), arcOf("A", "Y", {{"B", 0}}, 2.2, 2.8), arcOf("B", "Y", {{"A", 1}}, 2.3, 1.5)};
        models.cells.push_back(nand);
    }
    return models;
}

class WireDesign : public ::testing::Test {
protected:
    TempFolder folder_{"imtau_wire_design"};
    imtau::netlist::Module module_ = imtau::netlist::readVerilog(caseFolder / "wire_unit.v");

    wire::Description describe(const std::string& text)
    {
        auto file = folder_.path() / "nets.wires";
        std::ofstream(file) << text;
        return wire::readDescription(file);
    }

    // The message must start with the description's file and line.
    void expectError(const wire::Description& description, int line, const std::string& part, const cells::CellModels& models = modelsOf(),
                     const imtau::netlist::Module* module = nullptr)
    {
        std::string message = errorOf([&] { wire::designLoads(description, module ? *module : module_, models, 0); });
        std::printf("  %s\n", message.c_str());
        std::string where = description.file.string() + ":" + std::to_string(line) + ": ";
        EXPECT_EQ(message.rfind(where, 0), 0u) << message;
        EXPECT_NE(message.find(part), std::string::npos) << message;
    }

    void expectError(const std::string& text, int line, const std::string& part) { expectError(describe(text), line, part); }
};

// The trunk with each of its sinks, to edit one line at a time
const std::string trunkDriver = "bus.trunk bus.driver/X bus.trunk:1 120 16 distributed\n";
const std::string trunkToA = "bus.trunk bus.trunk:1 _10_/A 30 2.5 lumped\n";
const std::string trunkToB = "bus.trunk bus.trunk:1 _11_/B 45 3.5 lumped\n";
const std::string trunkToPort = "bus.trunk bus.trunk:1 bus_out[1] 60 4 lumped\n";

// The NAND net with a given wire capacitance on its distributed trunk
std::string nandNet(double femtofarads)
{
    return "_05_ _10_/Y _05_:1 25 " + std::to_string(femtofarads) + " distributed\n"
           "_05_ _05_:1 _11_/A 10 0 lumped\n"
           "_05_ _05_:1 _12_/A 10 0 lumped\n";
}

}  // namespace

TEST_F(WireDesign, LoadsOfEverySink)
{
    std::printf("  wire_unit.wires against wire_unit.v\n");
    auto description = wire::readDescription(caseFolder / "wire_unit.wires");
    auto loads = wire::designLoads(description, module_, modelsOf(), 0);
    for (const auto& [node, pair] : loads)
        std::printf("    %-14s rise %.3f fF, fall %.3f fF\n", node.c_str(), pair[0] / fF, pair[1] / fF);

    std::map<std::string, std::array<double, 2>> expected{
        {"bus.driver/A", {3.0, 3.6}}, {"_10_/B", {2.3, 1.5}}, {"_10_/A", {2.1, 2.6}},   {"_11_/B", {2.3, 1.5}}, {"bus_out[1]", {0, 0}},
        {"_11_/A", {2.1, 2.6}},       {"_12_/A", {3.0, 3.6}}, {"y_out", {0, 0}},        {"bus_out[0]", {0, 0}},
    };
    EXPECT_EQ(loads.size(), expected.size());
    for (const auto& [node, pair] : expected) {
        ASSERT_EQ(loads.count(node), 1u) << node;
        EXPECT_NEAR(loads.at(node)[0], pair[0] * fF, 1e-27) << node;
        EXPECT_NEAR(loads.at(node)[1], pair[1] * fF, 1e-27) << node;
    }
}

// Bad descriptions

TEST_F(WireDesign, NetNotInTheNetlistFails)
{
    expectError("# a net of its own\n_99_ _10_/Y _99_:1 10 1 lumped\n_99_ _99_:1 _11_/A 10 1 lumped\n", 2, "net _99_ is not in");
}

TEST_F(WireDesign, InstanceNotInTheNetlistFails)
{
    expectError(trunkDriver + trunkToA + trunkToB + "bus.trunk bus.trunk:1 _99_/A 50 3 lumped\n" + trunkToPort, 4, "no instance _99_");
}

TEST_F(WireDesign, PinNotOnTheCellFails)
{
    expectError(trunkDriver + trunkToA + "bus.trunk bus.trunk:1 _11_/C 45 3.5 lumped\n" + trunkToPort, 3, "sg13g2_nand2_1 has no pin C");
}

TEST_F(WireDesign, PinOnAnotherNetFails)
{
    expectError(trunkDriver + trunkToA + "bus.trunk bus.trunk:1 _11_/A 45 3.5 lumped\n" + trunkToPort, 3,
                "_11_/A is connected to net _05_");
}

TEST_F(WireDesign, InputPinAsDriverFails)
{
    expectError("_05_ _05_:1 _12_/A 10 1 lumped\n_05_ _11_/A _05_:1 25 3 distributed\n", 2, "driver _11_/A is an input of sg13g2_nand2_1");
}

// A driver is checked first, so a sink of the wrong direction needs a net with two drivers.
TEST_F(WireDesign, OutputPinAsSinkFails)
{
    auto contention = imtau::netlist::readVerilog(caseFolder / "wire_contention.v");
    std::printf("  the input port a_in drives its net, and back/X drives it too\n");
    expectError(describe("a_in a_in a_in:1 25 3 distributed\na_in a_in:1 fore/A 10 1 lumped\na_in a_in:1 back/X 10 1 lumped\n"), 3,
                "sink back/X is an output of sg13g2_buf_8", modelsOf(), &contention);
}

TEST_F(WireDesign, InputPortAsSinkFails)
{
    auto contention = imtau::netlist::readVerilog(caseFolder / "wire_contention.v");
    std::printf("  back/X drives the net of the input port a_in\n");
    expectError(describe("a_in back/X a_in:1 25 3 distributed\na_in a_in:1 fore/A 10 1 lumped\na_in a_in:1 a_in 10 1 lumped\n"), 3,
                "sink a_in is not an output port", modelsOf(), &contention);
}

TEST_F(WireDesign, CellWithoutModelFails)
{
    std::printf("  model files without sg13g2_nand2_1\n");
    expectError(wire::readDescription(caseFolder / "wire_unit.wires"), 4, "sg13g2_nand2_1, which the model files of tt do not hold",
                modelsOf(false));
}

TEST_F(WireDesign, LeftOutPinFailsOnTheFirstLine)
{
    expectError("# trunk without _11_/B\n" + trunkToA + trunkDriver + trunkToPort, 2, "net bus.trunk leaves out _11_/B");
}

TEST_F(WireDesign, AssignMakesThePortASink)
{
    std::printf("  bus_out[1] is assigned from bus.trunk, so the trunk must reach it\n");
    expectError("# trunk without bus_out[1]\n" + trunkToB + trunkDriver + trunkToA, 2, "net bus.trunk leaves out port bus_out[1]");

    auto loads = wire::designLoads(describe(trunkDriver + trunkToA + trunkToB + trunkToPort), module_, modelsOf(), 5e-15);
    ASSERT_EQ(loads.count("bus_out[1]"), 1u);
    EXPECT_EQ(loads.at("bus_out[1]")[0], 5e-15);
    EXPECT_EQ(loads.at("bus_out[1]")[1], 5e-15);
}

// Overloaded drivers

TEST_F(WireDesign, JustOverTheTopLoadIsNamed)
{
    std::printf("  _10_/Y may carry 60 fF; its sinks take 6.2 fF on the falling edge\n");
    auto over = describe(nandNet(53.9));
    auto messages = wire::overloadedNets(over, module_, modelsOf(), wire::designLoads(over, module_, modelsOf(), 0));
    for (const auto& message : messages)
        std::printf("  %s\n", message.c_str());
    ASSERT_EQ(messages.size(), 1u);
    EXPECT_EQ(messages[0].rfind(over.file.string() + ":1: net _05_ loads _10_/Y", 0), 0u) << messages[0];
    EXPECT_NE(messages[0].find("60.1 fF"), std::string::npos) << messages[0];

    auto under = describe(nandNet(53.7));
    messages = wire::overloadedNets(under, module_, modelsOf(), wire::designLoads(under, module_, modelsOf(), 0));
    std::printf("  53.7 fF of wire: %zu nets named\n", messages.size());
    EXPECT_TRUE(messages.empty());
}

// With 54.5 fF of wire the lighter edge stays under 60 fF and the heavier one goes past it.
TEST_F(WireDesign, HeavierEdgeDecides)
{
    auto description = describe(nandNet(54.5));
    auto loads = wire::designLoads(description, module_, modelsOf(), 0);
    wire::PinLoads swapped;
    for (const auto& [node, pair] : loads)
        swapped[node] = {pair[1], pair[0]};

    for (const auto* chosen : {&loads, &swapped}) {
        std::printf("  %s edge heavier\n", chosen == &loads ? "falling" : "rising");
        auto messages = wire::overloadedNets(description, module_, modelsOf(), *chosen);
        for (const auto& message : messages)
            std::printf("  %s\n", message.c_str());
        ASSERT_EQ(messages.size(), 1u);
        EXPECT_NE(messages[0].find("net _05_"), std::string::npos) << messages[0];
        EXPECT_NE(messages[0].find("60.7 fF"), std::string::npos) << messages[0];
    }
}

// The NAND net goes past 60 fF on the falling edge alone and the trunk past 300 fF on the rising
// edge alone (285.7 fF of trunk, 10 fF of branches, 4.4 fF of pins rising and 4.1 fF falling).
TEST_F(WireDesign, TwoNetsEachByItsHeavierEdge)
{
    std::printf("  _05_ over on its falling edge, bus.trunk over on its rising edge\n");
    auto description = describe(nandNet(54.5) + "bus.trunk bus.driver/X bus.trunk:1 120 285.7 distributed\n" + trunkToA + trunkToB
                                + trunkToPort);
    auto loads = wire::designLoads(description, module_, modelsOf(), 0);
    auto messages = wire::overloadedNets(description, module_, modelsOf(), loads);
    for (const auto& message : messages)
        std::printf("  %s\n", message.c_str());
    ASSERT_EQ(messages.size(), 2u);
    EXPECT_NE(messages[0].find("net _05_ loads _10_/Y (sg13g2_nand2_1) with 60.7 fF"), std::string::npos) << messages[0];
    EXPECT_NE(messages[1].find("net bus.trunk loads bus.driver/X (sg13g2_buf_8) with 300.1 fF"), std::string::npos) << messages[1];
}
