// Timing arc tests

#include "support.hh"
#include "cells/logic.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <set>
#include <string>
#include <tuple>

#include <unistd.h>

using namespace imtau::cells;
using imtau::kit::readSubcircuit;
using imtau::kit::Subcircuit;

namespace {

std::filesystem::path kitSpice()
{
    return imtau::test::stdcellSpice();
}

std::vector<Arc> kitArcs(const std::string& cell)
{
    return arcsOf(evaluate(readSubcircuit(kitSpice(), cell)));
}

}  // namespace

TEST(CellsLogicArcs, KitArcCounts)
{
    const std::vector<std::pair<std::string, std::size_t>> counts = {
        {"sg13g2_inv_2", 1},     {"sg13g2_buf_8", 1},  {"sg13g2_nand2_1", 2}, {"sg13g2_nand3_1", 3},
        {"sg13g2_a221oi_1", 21}, {"sg13g2_mux2_1", 6}, {"sg13g2_xnor2_1", 4},
    };
    std::size_t total = 0;
    for (const auto& [cell, count] : counts) {
        SCOPED_TRACE(cell);
        const auto arcs = kitArcs(cell);
        EXPECT_EQ(arcs.size(), count);
        total += arcs.size();

        // Keys name each arc once
        std::set<std::string> keys;
        for (const Arc& arc : arcs)
            EXPECT_TRUE(keys.insert(arc.key()).second) << arc.key();
    }
    EXPECT_EQ(total, 38u);
}

TEST(CellsLogicArcs, SingleInputCells)
{
    const auto inverter = kitArcs("sg13g2_inv_2");
    ASSERT_EQ(inverter.size(), 1u);
    EXPECT_EQ(inverter[0].related, "A");
    EXPECT_EQ(inverter[0].output, "Y");
    EXPECT_FALSE(inverter[0].positiveUnate);
    EXPECT_EQ(inverter[0].when(), "");
    EXPECT_EQ(inverter[0].sdfCond(), "");
    EXPECT_EQ(inverter[0].key(), "A_Y");

    const auto buffer = kitArcs("sg13g2_buf_8");
    ASSERT_EQ(buffer.size(), 1u);
    EXPECT_TRUE(buffer[0].positiveUnate);
    EXPECT_EQ(buffer[0].key(), "A_X");
}

TEST(CellsLogicArcs, NandArcsAreNegativeUnate)
{
    for (const std::string cell : {"sg13g2_nand2_1", "sg13g2_nand3_1"}) {
        SCOPED_TRACE(cell);
        for (const Arc& arc : kitArcs(cell)) {
            EXPECT_FALSE(arc.positiveUnate) << arc.key();
            EXPECT_FALSE(arc.keyedBySide);
            for (const auto& [pin, level] : arc.side)
                EXPECT_EQ(level, 1) << pin;
        }
    }

    const auto arcs = kitArcs("sg13g2_nand3_1");
    ASSERT_EQ(arcs.size(), 3u);
    EXPECT_EQ(arcs[1].related, "B");
    EXPECT_EQ(arcs[1].when(), "A&C");
    EXPECT_EQ(arcs[1].sdfCond(), "A == 1'b1 && C == 1'b1");
    EXPECT_EQ(arcs[1].key(), "B_Y");
}

TEST(CellsLogicArcs, XnorSenseFollowsSideState)
{
    const auto arcs = kitArcs("sg13g2_xnor2_1");
    ASSERT_EQ(arcs.size(), 4u);

    // Order is input, then side vector counting up
    const std::vector<std::tuple<std::string, int, bool>> expected = {
        {"A", 0, false}, {"A", 1, true}, {"B", 0, false}, {"B", 1, true}};
    for (std::size_t k = 0; k < arcs.size(); ++k) {
        const auto& [related, side, positive] = expected[k];
        SCOPED_TRACE(k);
        EXPECT_EQ(arcs[k].related, related);
        EXPECT_EQ(arcs[k].output, "Y");
        ASSERT_EQ(arcs[k].side.size(), 1u);
        EXPECT_EQ(arcs[k].side.begin()->second, side);
        EXPECT_EQ(arcs[k].positiveUnate, positive);
        EXPECT_TRUE(arcs[k].keyedBySide);
    }

    EXPECT_EQ(arcs[0].when(), "!B");
    EXPECT_EQ(arcs[0].sdfCond(), "B == 1'b0");
    EXPECT_EQ(arcs[0].key(), "A_Y_B0");
    EXPECT_EQ(arcs[3].when(), "A");
    EXPECT_EQ(arcs[3].sdfCond(), "A == 1'b1");
    EXPECT_EQ(arcs[3].key(), "B_Y_A1");
}

TEST(CellsLogicArcs, SideStateInInputOrder)
{
    const auto arcs = kitArcs("sg13g2_a221oi_1");
    ASSERT_EQ(arcs.size(), 21u);

    // A1 is sensitised with A2 high, C1 low and B1&B2 low: three arcs
    EXPECT_EQ(arcs[0].related, "A1");
    EXPECT_EQ(arcs[0].when(), "A2&!B1&!B2&!C1");
    EXPECT_EQ(arcs[0].sdfCond(), "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0 && C1 == 1'b0");
    EXPECT_EQ(arcs[0].key(), "A1_Y_A21_B10_B20_C10");

    std::size_t fromC1 = 0;
    for (const Arc& arc : arcs) {
        EXPECT_FALSE(arc.positiveUnate);
        fromC1 += arc.related == "C1";
    }
    EXPECT_EQ(fromC1, 9u);
}

TEST(CellsLogicArcs, MuxSelectSenseFollowsData)
{
    const auto arcs = kitArcs("sg13g2_mux2_1");
    ASSERT_EQ(arcs.size(), 6u);
    const Arc& falling = arcs[4];
    const Arc& rising = arcs[5];
    EXPECT_EQ(falling.related, "S");
    EXPECT_EQ(falling.when(), "A0&!A1");
    EXPECT_FALSE(falling.positiveUnate);
    EXPECT_EQ(rising.when(), "!A0&A1");
    EXPECT_TRUE(rising.positiveUnate);
    EXPECT_EQ(falling.key(), "S_X_A01_A10");
}

TEST(CellsLogicArcs, FloatingOutputGivesNoArc)
{
    // Tristate inverter table: Y floats while EN is low (vectors 0 and 1)
    CellLogic logic;
    logic.inputs = {"A", "EN"};
    logic.outputs = {"Y"};
    logic.table = {{Level::Unknown, Level::Unknown, Level::High, Level::Low}};

    const auto arcs = arcsOf(logic);
    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].related, "A");
    EXPECT_EQ(arcs[0].when(), "EN");
    EXPECT_EQ(arcs[0].key(), "A_Y");

    // Fully floating
    logic.table = {{Level::Unknown, Level::Unknown, Level::Unknown, Level::Unknown}};
    EXPECT_TRUE(arcsOf(logic).empty());
}

TEST(CellsLogicArcs, FloatingOutputFromNetlist)
{
    const auto path = std::filesystem::temp_directory_path() /
                      ("imtau_cells_logic_" + std::to_string(::getpid()) + "_nokit_tri.spice");
    std::ofstream(path) << ".subckt nokit_tri Y A EN VDD VSS\n"
                           "XP0 ENB EN VDD VDD sg13_lv_pmos w=1u l=130n\n"
                           "XN0 ENB EN VSS VSS sg13_lv_nmos w=1u l=130n\n"
                           "XP1 n1 A VDD VDD sg13_lv_pmos w=1u l=130n\n"
                           "XP2 Y ENB n1 VDD sg13_lv_pmos w=1u l=130n\n"
                           "XN1 Y EN n2 VSS sg13_lv_nmos w=1u l=130n\n"
                           "XN2 n2 A VSS VSS sg13_lv_nmos w=1u l=130n\n"
                           ".ends\n";
    const auto arcs = arcsOf(evaluate(readSubcircuit(path, "nokit_tri")));
    std::filesystem::remove(path);

    ASSERT_EQ(arcs.size(), 1u);
    EXPECT_EQ(arcs[0].related, "A");
    EXPECT_EQ(arcs[0].side.at("EN"), 1);
    EXPECT_FALSE(arcs[0].positiveUnate);
}

TEST(CellsLogicArcs, ArcBuiltByHandUsesNameOrder)
{
    Arc arc;
    arc.related = "A";
    arc.output = "Y";
    arc.side = {{"C", 0}, {"B", 1}};
    EXPECT_EQ(arc.when(), "B&!C");
    EXPECT_EQ(arc.sdfCond(), "B == 1'b1 && C == 1'b0");
    EXPECT_EQ(arc.key(), "A_Y");
    arc.keyedBySide = true;
    EXPECT_EQ(arc.key(), "A_Y_B1_C0");

    // A side pin with no level is a broken arc
    arc.sidePins = {"B", "C", "nokit"};
    EXPECT_THROW(arc.when(), imtau::Error);
}

TEST(CellsLogicArcs, ShortTableFails)
{
    CellLogic logic;
    logic.inputs = {"A", "B"};
    logic.outputs = {"Y"};
    logic.table = {{Level::High, Level::Low}};
    EXPECT_THROW(arcsOf(logic), imtau::Error);
}
