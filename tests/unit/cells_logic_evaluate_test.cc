// Switch-level evaluation tests

#include "support.hh"
#include "cells/logic.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <functional>
#include <string>

#include <unistd.h>

using namespace imtau::cells;
using imtau::kit::readSubcircuit;
using imtau::kit::Subcircuit;

namespace {

CellLogic evaluateDeck(const std::string& name, const std::string& text)
{
    const auto path = imtau::test::writeSpiceDeck(name, text);
    const CellLogic logic = evaluate(readSubcircuit(path, name));
    std::filesystem::remove(path);
    return logic;
}

template <typename Call>
void expectError(Call call, const std::string& part)
{
    try {
        call();
        ADD_FAILURE() << "no error raised";
    } catch (const imtau::Error& error) {
        EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
}

std::string nmos(const std::string& name, const std::string& d, const std::string& g, const std::string& s)
{
    return name + " " + d + " " + g + " " + s + " VSS sg13_lv_nmos w=740n l=130n\n";
}

std::string pmos(const std::string& name, const std::string& d, const std::string& g, const std::string& s)
{
    return name + " " + d + " " + g + " " + s + " VDD sg13_lv_pmos w=1.12u l=130n\n";
}

// NAND with the given number of inputs, named I0, I1, ...
std::string nandDeck(const std::string& name, int inputs)
{
    std::string ports, devices;
    for (int i = 0; i < inputs; ++i) {
        const std::string pin = "I" + std::to_string(i);
        ports += " " + pin;
        devices += pmos("XP" + std::to_string(i), "Y", pin, "VDD");
        const std::string upper = i == 0 ? "Y" : "n" + std::to_string(i);
        const std::string lower = i + 1 == inputs ? "VSS" : "n" + std::to_string(i + 1);
        devices += nmos("XN" + std::to_string(i), upper, pin, lower);
    }
    return ".subckt " + name + " Y" + ports + " VDD VSS\n" + devices + ".ends\n";
}

using Truth = std::function<bool(const std::vector<bool>&)>;

struct KitCell {
    std::string name;
    std::vector<std::string> inputs;
    std::string output;
    Truth truth;
    std::string function;
};

const std::vector<KitCell>& kitCells()
{
    static const std::vector<KitCell> cells = {
        {"sg13g2_inv_2", {"A"}, "Y", [](const auto& v) { return !v[0]; }, "!A"},
        {"sg13g2_buf_8", {"A"}, "X", [](const auto& v) { return bool(v[0]); }, "A"},
        {"sg13g2_nand2_1", {"A", "B"}, "Y", [](const auto& v) { return !(v[0] && v[1]); }, "!(A&B)"},
        {"sg13g2_nand3_1", {"A", "B", "C"}, "Y", [](const auto& v) { return !(v[0] && v[1] && v[2]); },
         "!(A&B&C)"},
        {"sg13g2_a221oi_1", {"A1", "A2", "B1", "B2", "C1"}, "Y",
         [](const auto& v) { return !((v[0] && v[1]) || (v[2] && v[3]) || v[4]); }, "!(A1&A2|B1&B2|C1)"},
        {"sg13g2_mux2_1", {"A0", "A1", "S"}, "X", [](const auto& v) { return v[2] ? bool(v[1]) : bool(v[0]); },
         "A0&!S|A1&S"},
        {"sg13g2_xnor2_1", {"A", "B"}, "Y", [](const auto& v) { return v[0] == v[1]; }, "!A&!B|A&B"},
    };
    return cells;
}

std::vector<bool> bitsOf(unsigned vector, std::size_t width)
{
    std::vector<bool> bits;
    for (std::size_t i = 0; i < width; ++i)
        bits.push_back(vector >> i & 1u);
    return bits;
}

}  // namespace

TEST(CellsLogicEvaluate, KitCellsMatchHandTruthTables)
{
    for (const KitCell& kit : kitCells()) {
        SCOPED_TRACE(kit.name);
        const CellLogic logic = evaluate(readSubcircuit(imtau::test::stdcellSpice(), kit.name));
        EXPECT_EQ(logic.inputs, kit.inputs);
        ASSERT_EQ(logic.outputs, std::vector<std::string>{kit.output});
        EXPECT_EQ(logic.power, "VDD");
        EXPECT_EQ(logic.ground, "VSS");
        ASSERT_EQ(logic.table.size(), 1u);
        ASSERT_EQ(logic.table[0].size(), 1u << kit.inputs.size());

        for (unsigned vector = 0; vector < logic.table[0].size(); ++vector) {
            const Level expected = kit.truth(bitsOf(vector, kit.inputs.size())) ? Level::High : Level::Low;
            EXPECT_EQ(logic.table[0][vector], expected) << "vector " << vector;
        }
    }
}

TEST(CellsLogicEvaluate, KitFunctionsAreMinimalAndExact)
{
    for (const KitCell& kit : kitCells()) {
        SCOPED_TRACE(kit.name);
        const CellLogic logic = evaluate(readSubcircuit(imtau::test::stdcellSpice(), kit.name));
        const std::string function = functionOf(logic, 0);
        EXPECT_EQ(function, kit.function);

        // Read the function back over every vector
        for (unsigned vector = 0; vector < (1u << kit.inputs.size()); ++vector) {
            std::map<std::string, bool> levels;
            const auto bits = bitsOf(vector, kit.inputs.size());
            for (std::size_t i = 0; i < bits.size(); ++i)
                levels[kit.inputs[i]] = bits[i];
            EXPECT_EQ(evaluateFunction(function, levels), kit.truth(bits)) << function << " at vector " << vector;
        }
    }
}

TEST(CellsLogicEvaluate, PortOrderDoesNotChangeFunction)
{
    Subcircuit mux = readSubcircuit(imtau::test::stdcellSpice(), "sg13g2_mux2_1");
    const std::string function = functionOf(evaluate(mux), 0);

    mux.ports = {"VSS", "S", "X", "A1", "VDD", "A0"};
    const CellLogic reordered = evaluate(mux);
    EXPECT_EQ(reordered.inputs, (std::vector<std::string>{"S", "A1", "A0"}));
    EXPECT_EQ(functionOf(reordered, 0), function);
    EXPECT_EQ(arcsOf(reordered).size(), 6u);
}

TEST(CellsLogicEvaluate, RailsFoundByNameInAnyCase)
{
    const CellLogic logic = evaluateDeck("nokit_rails", ".subckt nokit_rails vss Y A vdd\n" +
                                                            nmos("XN0", "Y", "A", "vss") +
                                                            pmos("XP0", "Y", "A", "vdd") + ".ends\n");
    EXPECT_EQ(logic.power, "vdd");
    EXPECT_EQ(logic.ground, "vss");
    EXPECT_EQ(logic.table[0], (std::vector<Level>{Level::High, Level::Low}));
}

TEST(CellsLogicEvaluate, FloatingOutputIsUnknown)
{
    // Tristate inverter: EN low leaves Y floating
    const CellLogic logic = evaluateDeck("nokit_tri", ".subckt nokit_tri Y A EN VDD VSS\n" +
                                                          pmos("XP0", "ENB", "EN", "VDD") + nmos("XN0", "ENB", "EN", "VSS") +
                                                          pmos("XP1", "n1", "A", "VDD") + pmos("XP2", "Y", "ENB", "n1") +
                                                          nmos("XN1", "Y", "EN", "n2") + nmos("XN2", "n2", "A", "VSS") +
                                                          ".ends\n");
    EXPECT_EQ(logic.inputs, (std::vector<std::string>{"A", "EN"}));
    EXPECT_EQ(logic.table[0], (std::vector<Level>{Level::Unknown, Level::Unknown, Level::High, Level::Low}));
    EXPECT_EQ(functionOf(logic, 0), "!A");
}

TEST(CellsLogicEvaluate, FightIsUnknown)
{
    // Y is pulled down by A and up by !B
    const CellLogic logic = evaluateDeck("nokit_fight", ".subckt nokit_fight Y A B VDD VSS\n" +
                                                            nmos("XN0", "Y", "A", "VSS") + pmos("XP0", "Y", "B", "VDD") +
                                                            ".ends\n");
    EXPECT_EQ(logic.table[0], (std::vector<Level>{Level::High, Level::Unknown, Level::Unknown, Level::Low}));
}

TEST(CellsLogicEvaluate, UndrivenGateLeavesFollowingStageUnknown)
{
    // The inner net n1 is never driven, so the stage it feeds cannot settle
    const CellLogic logic = evaluateDeck("nokit_dangle", ".subckt nokit_dangle Y A VDD VSS\n" +
                                                             nmos("XN0", "n1", "A", "n2") + nmos("XN1", "Y", "n1", "VSS") +
                                                             pmos("XP1", "Y", "n1", "VDD") + ".ends\n");
    EXPECT_EQ(logic.table[0], (std::vector<Level>{Level::Unknown, Level::Unknown}));
    EXPECT_THROW(functionOf(logic, 0), imtau::Error);
}

TEST(CellsLogicEvaluate, EightInputsAreAccepted)
{
    const CellLogic logic = evaluateDeck("nokit_nand8", nandDeck("nokit_nand8", kMaxInputs));
    ASSERT_EQ(logic.inputs.size(), static_cast<std::size_t>(kMaxInputs));
    for (unsigned vector = 0; vector < logic.table[0].size(); ++vector)
        EXPECT_EQ(logic.table[0][vector], vector + 1 == logic.table[0].size() ? Level::Low : Level::High);
    EXPECT_EQ(functionOf(logic, 0), "!(I0&I1&I2&I3&I4&I5&I6&I7)");
}

TEST(CellsLogicEvaluate, NineInputsFail)
{
    expectError([] { evaluateDeck("nokit_nand9", nandDeck("nokit_nand9", kMaxInputs + 1)); }, "9 inputs");
}

TEST(CellsLogicEvaluate, MissingRailFails)
{
    expectError([] { evaluateDeck("nokit_norail", ".subckt nokit_norail Y A VDD GND\n" + nmos("XN0", "Y", "A", "GND") +
                                                      pmos("XP0", "Y", "A", "VDD") + ".ends\n"); },
                "VDD and VSS");
}

TEST(CellsLogicEvaluate, UnconnectedPortFails)
{
    expectError([] { evaluateDeck("nokit_spare", ".subckt nokit_spare Y A B VDD VSS\n" + nmos("XN0", "Y", "A", "VSS") +
                                                     pmos("XP0", "Y", "A", "VDD") + ".ends\n"); },
                "port B");
}

TEST(CellsLogicEvaluate, CellWithoutOutputFails)
{
    expectError([] { evaluateDeck("nokit_load", ".subckt nokit_load A VDD VSS\n" + nmos("XN0", "VSS", "A", "VSS") +
                                                    ".ends\n"); },
                "no output");
}
