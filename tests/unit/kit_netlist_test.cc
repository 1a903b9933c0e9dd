// Subcircuit reader tests

#include "support.hh"
#include "kit/netlist.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <string>

#include <unistd.h>

using imtau::kit::readSubcircuit;
using imtau::kit::Subcircuit;

namespace {

// Expect an error whose message contains every part
template <typename Call>
void expectError(Call call, const std::vector<std::string>& parts)
{
    try {
        call();
        ADD_FAILURE() << "no error raised";
    } catch (const imtau::Error& error) {
        for (const std::string& part : parts)
            EXPECT_NE(std::string(error.what()).find(part), std::string::npos)
                << "'" << part << "' missing from: " << error.what();
    }
}

const std::string kHeader = "* nokit test deck\n";

}  // namespace

TEST(CellsLogicNetlist, ReadsInverterFromKit)
{
    ASSERT_TRUE(std::filesystem::exists(imtau::test::stdcellSpice())) << "kit netlist not found at " << imtau::test::stdcellSpice();
    const Subcircuit cell = readSubcircuit(imtau::test::stdcellSpice(), "sg13g2_inv_2");

    EXPECT_EQ(cell.name, "sg13g2_inv_2");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
    EXPECT_GT(cell.line, 0);
    ASSERT_EQ(cell.devices.size(), 2u);

    const auto& n = cell.devices[0];
    EXPECT_EQ(n.name, "XN0");
    EXPECT_EQ(n.drain, "Y");
    EXPECT_EQ(n.gate, "A");
    EXPECT_EQ(n.source, "VSS");
    EXPECT_EQ(n.bulk, "VSS");
    EXPECT_EQ(n.model, "sg13_lv_nmos");
    EXPECT_FALSE(n.isPmos());
    EXPECT_DOUBLE_EQ(n.width, 1.48e-6);
    EXPECT_DOUBLE_EQ(n.length, 130e-9);
    EXPECT_EQ(n.fingers, 2);
    EXPECT_EQ(n.multiplier, 1);
    EXPECT_DOUBLE_EQ(n.drainArea, 2.812e-13);
    EXPECT_DOUBLE_EQ(n.sourceArea, 5.032e-13);
    EXPECT_DOUBLE_EQ(n.drainPerimeter, 2.24e-6);
    EXPECT_DOUBLE_EQ(n.sourcePerimeter, 4.32e-6);
    EXPECT_TRUE(cell.devices[1].isPmos());
}

TEST(CellsLogicNetlist, ReadsAllSevenKitCells)
{
    const std::vector<std::pair<std::string, std::size_t>> cells = {
        {"sg13g2_inv_2", 2},    {"sg13g2_buf_8", 4},   {"sg13g2_nand2_1", 4},  {"sg13g2_nand3_1", 6},
        {"sg13g2_a221oi_1", 10}, {"sg13g2_mux2_1", 12}, {"sg13g2_xnor2_1", 10},
    };
    for (const auto& [name, devices] : cells) {
        SCOPED_TRACE(name);
        const Subcircuit cell = readSubcircuit(imtau::test::stdcellSpice(), name);
        EXPECT_EQ(cell.devices.size(), devices);
        EXPECT_EQ(cell.file, imtau::test::stdcellSpice());
    }
}

TEST(CellsLogicNetlist, JoinsContinuationsAndSkipsComments)
{
    const auto path = imtau::test::writeSpiceDeck("continued", kHeader +
                                                 ".SUBCKT Nokit_Inv Y A\n"
                                                 "+ VDD VSS\n"
                                                 "* a comment between cards\n"
                                                 "\n"
                                                 "xn0 Y A VSS VSS SG13_LV_NMOS w = 740n\n"
                                                 "* a comment inside a card\n"
                                                 "+ L=0.13U ng=1\n"
                                                 "  + m=2\r\n"
                                                 "XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n\n"
                                                 ".Ends Nokit_Inv\n");
    const Subcircuit cell = readSubcircuit(path, "nokit_inv");

    EXPECT_EQ(cell.name, "Nokit_Inv");
    EXPECT_EQ(cell.ports, (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
    EXPECT_EQ(cell.line, 2);
    ASSERT_EQ(cell.devices.size(), 2u);
    EXPECT_DOUBLE_EQ(cell.devices[0].width, 740e-9);
    EXPECT_DOUBLE_EQ(cell.devices[0].length, 0.13e-6);
    EXPECT_EQ(cell.devices[0].multiplier, 2);
    EXPECT_EQ(cell.devices[1].fingers, 1);
    std::filesystem::remove(path);
}

TEST(CellsLogicNetlist, ReadsEveryScaleSuffix)
{
    const std::vector<std::pair<std::string, double>> suffixes = {
        {"", 1.0}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9},  {"u", 1e-6},  {"m", 1e-3},
        {"k", 1e3}, {"MEG", 1e6}, {"g", 1e9},   {"T", 1e12}, {"e-3", 1e-3}, {"E+2u", 1e-4},
    };
    for (const auto& [suffix, scale] : suffixes) {
        SCOPED_TRACE(suffix);
        const auto path = imtau::test::writeSpiceDeck("suffix", kHeader + ".subckt nokit_cap Y A VDD VSS\n"
                                                        "XN0 Y A VSS VSS sg13_lv_nmos w=2" + suffix +
                                                  " l=1u ad=2.5" + suffix + "\n.ends\n");
        const Subcircuit cell = readSubcircuit(path, "nokit_cap");
        EXPECT_DOUBLE_EQ(cell.devices[0].width, 2 * scale);
        EXPECT_DOUBLE_EQ(cell.devices[0].drainArea, 2.5 * scale);
        std::filesystem::remove(path);
    }
}

TEST(CellsLogicNetlist, MissingCellFails)
{
    expectError([] { readSubcircuit(imtau::test::stdcellSpice(), "nokit_inv_1"); }, {imtau::test::stdcellSpice().string(), "nokit_inv_1"});
}

TEST(CellsLogicNetlist, MissingFileFails)
{
    const auto path = std::filesystem::temp_directory_path() / "nokit_missing.spice";
    expectError([&] { readSubcircuit(path, "sg13g2_inv_2"); }, {path.string(), "cannot open"});
}

TEST(CellsLogicNetlist, GarbledDeviceFails)
{
    const std::vector<std::pair<std::string, std::string>> cards = {
        {"XN0 Y A VSS VSS sg13_lv_nmos w=1.48x l=130n", "w=1.48x"},       // unknown suffix
        {"XN0 Y A VSS VSS sg13_lv_nmos w=1.48um l=130n", "w=1.48um"},     // unit after the suffix
        {"XN0 Y A VSS VSS sg13_lv_nmos w=1e l=130n", "w=1e"},             // exponent with no digits
        {"XN0 Y A VSS VSS sg13_lv_nmos w= l=130n", "unreadable"},         // no value
        {"XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1.5", "ng"},        // part of a finger
        {"XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n m=0", "m"},            // no devices
        {"XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n w=2u", "twice"},       // repeated parameter
        {"XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n nf=2", "nf=2"},        // unknown parameter
        {"XN0 Y A VSS VSS sg13_lv_nmos l=130n", "positive w"},            // no width
        {"XN0 Y A VSS VSS sg13_lv_nmos w=0 l=130n", "positive w"},        // width at the limit
        {"XN0 Y A VSS VSS sg13_lv_nmos w=1u l=0", "positive l"},          // length at the limit
        {"XN0 Y A VSS VSS sg13_lv_nmos w=1u", "positive l"},              // no length
        {"XN0 Y A VSS sg13_lv_nmos w=1u l=130n", "four-terminal"},        // bulk missing
        {"XD1 VSS A dantenna l=780n w=780n m=1", "XD1"},                  // antenna diode
        {"XR0 Y A VSS VSS rppd w=1u l=1u", "rppd"},                       // not a MOS model
        {"R1 Y VSS 1k", "R1"},                                            // device outside an X card
        {".param wide=1u", ".param"},                                     // control card
    };
    for (const auto& [card, part] : cards) {
        SCOPED_TRACE(card);
        const auto path = imtau::test::writeSpiceDeck("garbled", kHeader + ".subckt nokit_bad Y A VDD VSS\n" + card + "\n.ends\n");
        expectError([&] { readSubcircuit(path, "nokit_bad"); }, {path.string() + ":3", part});
        std::filesystem::remove(path);
    }
}

TEST(CellsLogicNetlist, MissingEndsFails)
{
    const auto path = imtau::test::writeSpiceDeck("open", kHeader +
                                            ".subckt nokit_open Y A VDD VSS\n"
                                            "XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n"
                                            ".subckt nokit_next Y A VDD VSS\n"
                                            ".ends\n");
    expectError([&] { readSubcircuit(path, "nokit_open"); }, {path.string() + ":2", ".ends"});

    // End of file inside the cell
    std::ofstream(path) << kHeader << ".subckt nokit_open Y A VDD VSS\n";
    expectError([&] { readSubcircuit(path, "nokit_open"); }, {path.string() + ":2", ".ends"});
    std::filesystem::remove(path);
}

TEST(CellsLogicNetlist, StrayContinuationFails)
{
    const auto path = imtau::test::writeSpiceDeck("stray", "+ VDD VSS\n.subckt nokit_inv Y A VDD VSS\n.ends\n");
    expectError([&] { readSubcircuit(path, "nokit_inv"); }, {path.string() + ":1", "continuation"});
    std::filesystem::remove(path);
}

TEST(CellsLogicNetlist, KitAntennaCellIsNotATransistorNetlist)
{
    expectError([] { readSubcircuit(imtau::test::stdcellSpice(), "sg13g2_antennanp"); }, {imtau::test::stdcellSpice().string() + ":", "XD"});
}
