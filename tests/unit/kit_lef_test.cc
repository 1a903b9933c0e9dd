// Kit LEF tests
#include "support.hh"
#include "kit/lef.hh"
#include "spice/kit.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include <unistd.h>

namespace kit = imtau::kit;

namespace {

std::filesystem::path kitLef() {
    return imtau::test::cellLef();
}

class LibertyLefFiles : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = std::filesystem::temp_directory_path() / ("imtau_liberty_lef_" + std::to_string(::getpid()));
        std::filesystem::create_directories(folder_);
    }
    void TearDown() override { std::filesystem::remove_all(folder_); }

    std::filesystem::path save(const std::string& name, const std::string& text) {
        std::filesystem::path path = folder_ / (name + ".lef");
        std::ofstream(path) << text;
        return path;
    }

    // Expect cellArea to fail naming the file and, when line > 0, the line.
    void expectFailure(const std::filesystem::path& lef, const std::string& cell, int line) {
        std::string expected = lef.string() + (line > 0 ? ":" + std::to_string(line) + ":" : std::string());
        try {
            double area = kit::cellArea(lef, cell);
            ADD_FAILURE() << cell << ": no error, area " << area;
        } catch (const imtau::Error& error) {
            std::cout << cell << ": " << error.what() << '\n';
            EXPECT_NE(std::string(error.what()).find(expected), std::string::npos) << error.what();
        }
    }

    std::filesystem::path folder_;
};

std::string macro(const std::string& size) {
    return std::string("VERSION 5.7 ;\n"
                       "# nokit_inv_1 is a made-up cell\n"
                       "MACRO nokit_inv_1\n"
                       "  CLASS CORE ;\n") +
           size +
           "  PIN A\n"
           "    DIRECTION INPUT ;\n"
           "  END A\n"
           "END nokit_inv_1\n"
           "END LIBRARY\n";
}

}  // namespace

TEST(LibertyLef, KitInverterArea) {
    // sg13g2_inv_2 has SIZE 1.92 BY 3.78 in the kit LEF: 1.92 x 3.78 = 7.2576 square micrometres.
    double area = kit::cellArea(kitLef(), "sg13g2_inv_2");
    std::cout << "sg13g2_inv_2 area " << area << " um2\n";
    EXPECT_NEAR(area, 7.2576, 1e-9);
}

TEST(LibertyLef, UnknownCellFails) {
    std::cout << "looking up nokit_inv_1 in the kit LEF\n";
    try {
        kit::cellArea(kitLef(), "nokit_inv_1");
        ADD_FAILURE() << "no error for nokit_inv_1";
    } catch (const imtau::Error& error) {
        std::cout << error.what() << '\n';
        EXPECT_NE(std::string(error.what()).find(kitLef().string()), std::string::npos);
        EXPECT_NE(std::string(error.what()).find("nokit_inv_1"), std::string::npos);
    }
}

TEST_F(LibertyLefFiles, ReadsWrittenMacro) {
    // 0.96 x 3.78 = 3.6288 square micrometres
    std::cout << "reading a made-up macro\n";
    EXPECT_NEAR(kit::cellArea(save("good", macro("  SIZE 0.96 BY 3.78 ;\n")), "nokit_inv_1"), 3.6288, 1e-12);
}

TEST_F(LibertyLefFiles, PrefixDoesNotMatch) {
    std::cout << "looking up nokit_inv in a file that only has nokit_inv_1\n";
    expectFailure(save("prefix", macro("  SIZE 0.96 BY 3.78 ;\n")), "nokit_inv", 0);
}

TEST_F(LibertyLefFiles, GarbledSizeFails) {
    expectFailure(save("no_size", macro("")), "nokit_inv_1", 3);
    expectFailure(save("no_by", macro("  SIZE 0.96 3.78 ;\n")), "nokit_inv_1", 5);
    expectFailure(save("no_semicolon", macro("  SIZE 0.96 BY 3.78\n")), "nokit_inv_1", 5);
    expectFailure(save("word", macro("  SIZE wide BY 3.78 ;\n")), "nokit_inv_1", 5);
    expectFailure(save("zero", macro("  SIZE 0 BY 3.78 ;\n")), "nokit_inv_1", 5);
    expectFailure(save("negative", macro("  SIZE 0.96 BY -3.78 ;\n")), "nokit_inv_1", 5);
}

TEST_F(LibertyLefFiles, UnendedMacroFails) {
    expectFailure(save("unended", "MACRO nokit_inv_1\n  CLASS CORE ;\n"), "nokit_inv_1", 1);
    expectFailure(folder_ / "nokit.lef", "nokit_inv_1", 0);
}

// Routing layer parasitics from the technology LEF

namespace {

// A made-up technology LEF: a via ahead of the layers with a resistance of its own, a cut layer and
// the routing layer nokitMetal2. Keywords are in mixed case, as in the kit.
const std::string techText =
    "VERSION 5.7 ;\n"
    "BUSBITCHARS \"[]\" ;\n"
    "DIVIDERCHAR \"/\" ;\n"
    "\n"
    "UNITS\n"
    "  DATABASE MICRONS 1000 ;\n"
    "  CAPACITANCE PICOFARADS 1 ;\n"
    "  RESISTANCE OHMS 1 ;\n"
    "END UNITS\n"
    "\n"
    "Via nokitVia12 DEFAULT\n"
    "  RESISTANCE 7.5 ;\n"
    "  LAYER nokitMetal1 ;\n"
    "    RECT -0.1 -0.1 0.1 0.1 ;\n"
    "  LAYER nokitVia1 ;\n"
    "    RECT -0.05 -0.05 0.05 0.05 ;\n"
    "  LAYER nokitMetal2 ;\n"
    "    RECT -0.1 -0.1 0.1 0.1 ;\n"
    "END nokitVia12\n"
    "\n"
    "LAYER nokitVia1\n"
    "  TYPE CUT ;\n"
    "  WIDTH 0.1 ;\n"
    "  RESISTANCE 7.5 ;\n"
    "END nokitVia1\n"
    "\n"
    "LAYER nokitMetal2\n"
    "  TYPE ROUTING ;\n"
    "  DIRECTION VERTICAL ;\n"
    "  WIDTH 0.25 ;\n"
    "  SPACINGTABLE\n"
    "  PARALLELRUNLENGTH 0.00 1.00\n"
    "  WIDTH 0.00 0.20 0.20\n"
    "  WIDTH 0.50 0.20 0.30 ;\n"
    "  RESISTANCE RPERSQ 0.08 ;\n"
    "  CAPACITANCE CPERSQDIST 2.0E-05 ;\n"
    "  EDGECAPACITANCE 4.0E-05 ;\n"
    "  DCCURRENTDENSITY AVERAGE 2 ;\n"
    "END nokitMetal2\n"
    "\n"
    "END LIBRARY\n";

// nokitMetal2 in SI units: 0.25 um wide, 0.08 ohm/sq, 2.0E-05 pF/um2 and 4.0E-05 pF/um per edge
constexpr double writtenWidth = 0.25e-6;
constexpr double writtenOhmsPerMetre = 0.08 / 0.25e-6;
constexpr double writtenFaradsPerMetre = 2.0e-5 * 0.25e-6 + 2 * 4.0e-11;

// Line number of the first line that reads exactly line, blanks aside
int lineOf(const std::string& text, const std::string& line) {
    std::istringstream lines(text);
    std::string read;
    for (int number = 1; std::getline(lines, read); ++number) {
        std::size_t begin = read.find_first_not_of(" \t");
        std::size_t end = read.find_last_not_of(" \t");
        if (begin != std::string::npos && read.substr(begin, end - begin + 1) == line) return number;
    }
    ADD_FAILURE() << "no line '" << line << "'";
    return -1;
}

// The text with its first copy of from replaced
std::string edited(std::string text, const std::string& from, const std::string& to) {
    std::size_t at = text.find(from);
    if (at == std::string::npos) {
        ADD_FAILURE() << "no '" << from << "' to replace";
        return text;
    }
    return text.replace(at, from.size(), to);
}

class KitLefRoutingLayer : public ::testing::Test {
protected:
    std::filesystem::path save(const std::string& name, const std::string& text) {
        std::filesystem::path path = folder_.path() / (name + ".lef");
        std::ofstream(path) << text;
        return path;
    }

    // Expect the read to fail with a message that starts with the file and line (none when line is
    // 0) and mentions the given text
    void expectFailure(const std::filesystem::path& lef, const std::string& layer, int line, const std::string& mention) {
        std::string place = lef.string() + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": ";
        try {
            kit::RoutingLayer read = kit::routingLayer(lef, layer);
            ADD_FAILURE() << lef.filename() << ": no error for " << layer << ", width " << read.width;
        } catch (const imtau::Error& error) {
            std::string message = error.what();
            std::cout << "  " << lef.filename().string() << message.substr(lef.string().size()) << '\n';
            EXPECT_EQ(message.rfind(place, 0), 0u) << message << "\n  expected to start with " << place;
            EXPECT_NE(message.find(mention), std::string::npos) << message << "\n  expected to mention " << mention;
        }
    }

    void expectWritten(const std::filesystem::path& lef) {
        kit::RoutingLayer layer = kit::routingLayer(lef, "nokitMetal2");
        std::cout << "  " << lef.filename().string() << ": " << layer.resistancePerMetre() << " ohm/m, "
                  << layer.capacitancePerMetre() << " F/m from line " << layer.line << '\n';
        EXPECT_EQ(layer.name, "nokitMetal2");
        EXPECT_EQ(layer.line, lineOf(imtau::test::readText(lef), "TYPE ROUTING ;") - 1);
        EXPECT_NEAR(layer.width, writtenWidth, 1e-9 * writtenWidth);
        EXPECT_NEAR(layer.resistancePerMetre(), writtenOhmsPerMetre, 1e-9 * writtenOhmsPerMetre);
        EXPECT_NEAR(layer.capacitancePerMetre(), writtenFaradsPerMetre, 1e-9 * writtenFaradsPerMetre);
    }

    imtau::test::TempFolder folder_{"imtau_kit_lef"};
};

}  // namespace

TEST_F(KitLefRoutingLayer, KitMetal2) {
    auto ihp = imtau::spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2");
    std::filesystem::path lef = ihp.techLef();
    std::cout << "reading Metal2 from " << lef << '\n';
    ASSERT_EQ(lef.filename().string(), "sg13g2_tech.lef");
    kit::RoutingLayer metal2 = kit::routingLayer(lef, "Metal2");

    // Confirm the four figures below are the file's own
    std::string text = imtau::test::readText(lef);
    int first = lineOf(text, "LAYER Metal2");
    int last = lineOf(text, "END Metal2");
    EXPECT_EQ(metal2.line, first);
    std::set<std::string> statements;
    std::istringstream lines(text);
    std::string line;
    for (int number = 1; std::getline(lines, line); ++number) {
        std::istringstream words(line);
        std::string word, joined;
        while (words >> word) joined += (joined.empty() ? "" : " ") + word;
        if (number > first && number < last) statements.insert(joined);
    }
    for (const char* statement : {"WIDTH 0.20 ;", "RESISTANCE RPERSQ 0.103 ;", "CAPACITANCE CPERSQDIST 1.81E-05 ;", "EDGECAPACITANCE 4.47E-05 ;"})
        EXPECT_TRUE(statements.count(statement)) << "LAYER Metal2 of " << lef << " lacks " << statement;

    // Work out the wire per micrometre from the file's figures in its own units (um, ohm, pF)
    const double width = 0.20;
    const double sheet = 0.103;
    const double area = 1.81e-5;
    const double edge = 4.47e-5;
    const double ohmsPerMicrometre = sheet / width;
    const double femtofaradsPerMicrometre = (area * width + 2 * edge) * 1e3;

    double readOhms = metal2.resistancePerMetre() * 1e-6;
    double readFemtofarads = metal2.capacitancePerMetre() * 1e-6 * 1e15;
    std::cout << "Metal2 " << readOhms << " ohm/um (expected " << ohmsPerMicrometre << "), " << readFemtofarads
              << " fF/um (expected " << femtofaradsPerMicrometre << ")\n";
    EXPECT_NEAR(readOhms, ohmsPerMicrometre, 1e-9 * ohmsPerMicrometre);
    EXPECT_NEAR(readFemtofarads, femtofaradsPerMicrometre, 1e-9 * femtofaradsPerMicrometre);
    EXPECT_NEAR(metal2.width, width * 1e-6, 1e-9 * width * 1e-6);
    EXPECT_NEAR(metal2.sheetResistance, sheet, 1e-9 * sheet);
    EXPECT_NEAR(metal2.areaCapacitance, area, 1e-9 * area);
    EXPECT_NEAR(metal2.edgeCapacitance, edge * 1e-6, 1e-9 * edge * 1e-6);

    // Check the ranges, so a slip in the figures above is caught as well
    EXPECT_GT(readOhms, 0.5);
    EXPECT_LT(readOhms, 0.53);
    EXPECT_GT(readFemtofarads, 0.09);
    EXPECT_LT(readFemtofarads, 0.096);
}

TEST_F(KitLefRoutingLayer, KitCutLayerFails) {
    std::filesystem::path lef = imtau::spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2").techLef();
    std::cout << "asking for the cut layer Via2 as a routing layer\n";
    std::string message = imtau::test::errorOf([&] { kit::routingLayer(lef, "Via2"); });
    std::cout << "  " << message << '\n';
    int type = lineOf(imtau::test::readText(lef), "LAYER Via2") + 1;
    EXPECT_EQ(message.rfind(lef.string() + ":" + std::to_string(type) + ": ", 0), 0u) << message;
    EXPECT_NE(message.find("CUT"), std::string::npos) << message;
}

TEST_F(KitLefRoutingLayer, ReadsWrittenLayer) {
    std::cout << "reading nokitMetal2 past a via that has a resistance and names the layer\n";
    expectWritten(save("good", techText));
}

TEST_F(KitLefRoutingLayer, IgnoresLookalikeStatements) {
    std::cout << "reading nokitMetal2 where other blocks and tables hold the same keywords\n";
    std::string rule = "NONDEFAULTRULE nokitWide\n"
                       "  LAYER nokitMetal2\n"
                       "    WIDTH 0.5 ;\n"
                       "    RESISTANCE RPERSQ 9 ;\n"
                       "    CAPACITANCE CPERSQDIST 9 ;\n"
                       "    EDGECAPACITANCE 9 ;\n"
                       "  END nokitMetal2\n"
                       "END nokitWide\n\n";
    expectWritten(save("rule", edited(techText, "LAYER nokitVia1\n", rule + "LAYER nokitVia1\n")));
    std::string table = "  TYPE ROUTING ;\n"
                        "  ACCURRENTDENSITY PEAK\n"
                        "  FREQUENCY 100 ;\n"
                        "  WIDTH 0.9 ;\n"
                        "  TABLEENTRIES 1.5 ;\n";
    expectWritten(save("table", edited(techText, "  TYPE ROUTING ;\n", table)));
    std::string property = "  TYPE ROUTING ;\n"
                           "  PROPERTY nokitRule \"\n"
                           "    WIDTH 9 ; # inside a string\n"
                           "  \" ;\n";
    expectWritten(save("property", edited(techText, "  TYPE ROUTING ;\n", property)));
    std::string ohms = "  CAPACITANCE PICOFARADS 10 ;\n  RESISTANCE OHMS 10000 ;\n";
    expectWritten(save("factors", edited(techText, "  CAPACITANCE PICOFARADS 1 ;\n  RESISTANCE OHMS 1 ;\n", ohms)));
    expectWritten(save("no_units", edited(techText, "  CAPACITANCE PICOFARADS 1 ;\n  RESISTANCE OHMS 1 ;\n", "")));
}

TEST_F(KitLefRoutingLayer, MissingFileOrLayerFails) {
    std::cout << "asking for layers that are not defined\n";
    expectFailure(folder_.path() / "nokit_absent.lef", "nokitMetal2", 0, "cannot open");
    std::filesystem::path lef = save("good", techText);
    expectFailure(lef, "nokitMetal9", 0, "no LAYER nokitMetal9");
    expectFailure(lef, "nokitMetal1", 0, "no LAYER nokitMetal1");
    expectFailure(lef, "nokitmetal2", 0, "no LAYER nokitmetal2");
}

TEST_F(KitLefRoutingLayer, WrongTypeFails) {
    std::cout << "asking for layers that are not TYPE ROUTING\n";
    expectFailure(save("good", techText), "nokitVia1", lineOf(techText, "LAYER nokitVia1") + 1, "TYPE CUT");
    expectFailure(save("masterslice", edited(techText, "TYPE ROUTING", "TYPE MASTERSLICE")), "nokitMetal2",
                  lineOf(techText, "TYPE ROUTING ;"), "MASTERSLICE");
    expectFailure(save("no_type", edited(techText, "  TYPE ROUTING ;\n", "")), "nokitMetal2",
                  lineOf(techText, "LAYER nokitMetal2"), "no TYPE");
}

TEST_F(KitLefRoutingLayer, MissingFigureFails) {
    std::cout << "reading nokitMetal2 with a figure left out\n";
    int layer = lineOf(techText, "LAYER nokitMetal2");
    expectFailure(save("no_width", edited(techText, "  WIDTH 0.25 ;\n", "")), "nokitMetal2", layer, "no WIDTH");
    expectFailure(save("no_rpersq", edited(techText, "  RESISTANCE RPERSQ 0.08 ;\n", "")), "nokitMetal2", layer, "no RESISTANCE RPERSQ");
    expectFailure(save("cut_resistance", edited(techText, "RESISTANCE RPERSQ 0.08", "RESISTANCE 0.08")), "nokitMetal2", layer,
                  "no RESISTANCE RPERSQ");
    expectFailure(save("no_cpersqdist", edited(techText, "  CAPACITANCE CPERSQDIST 2.0E-05 ;\n", "")), "nokitMetal2", layer,
                  "no CAPACITANCE CPERSQDIST");
    expectFailure(save("no_edge", edited(techText, "  EDGECAPACITANCE 4.0E-05 ;\n", "")), "nokitMetal2", layer, "no EDGECAPACITANCE");
}

TEST_F(KitLefRoutingLayer, BadValueFails) {
    std::cout << "reading nokitMetal2 with figures that are not positive numbers\n";
    const std::vector<std::pair<std::string, std::string>> statements{{"WIDTH ", "0.25"},
                                                                      {"RESISTANCE RPERSQ ", "0.08"},
                                                                      {"CAPACITANCE CPERSQDIST ", "2.0E-05"},
                                                                      {"EDGECAPACITANCE ", "4.0E-05"}};
    for (const auto& [statement, value] : statements) {
        int line = lineOf(techText, statement + value + " ;");
        for (const char* bad : {"wide", "0", "-0.25", "inf", "nan", "1e999", "0x10", ";"})
            expectFailure(save("bad", edited(techText, statement + value + " ;", statement + bad + " ;")), "nokitMetal2", line,
                          "cannot read");

        // Name the value's own line when the statement is split
        expectFailure(save("split", edited(techText, statement + value + " ;", statement + "\n    " + "-" + value + " ;")),
                      "nokitMetal2", line + 1, "cannot read");
        expectFailure(save("unended", edited(techText, statement + value + " ;", statement + "\n    " + value)),
                      "nokitMetal2", line + 1, "not ended by ';'");
    }
}

TEST_F(KitLefRoutingLayer, UnendedLayerFails) {
    std::cout << "reading nokitMetal2 without its END\n";
    int layer = lineOf(techText, "LAYER nokitMetal2");
    expectFailure(save("end_library", edited(techText, "END nokitMetal2\n", "")), "nokitMetal2", layer, "no END nokitMetal2");
    expectFailure(save("end_of_file", edited(techText, "END nokitMetal2\n\nEND LIBRARY\n", "")), "nokitMetal2", layer,
                  "no END nokitMetal2");
    expectFailure(save("wrong_end", edited(techText, "END nokitMetal2\n", "END nokitMetal3\n")), "nokitMetal2", layer,
                  "no END nokitMetal2");
    std::string next = "LAYER nokitVia2\n  TYPE CUT ;\nEND nokitVia2\n";
    expectFailure(save("next_layer", edited(techText, "END nokitMetal2\n", next)), "nokitMetal2", layer, "no END nokitMetal2");

    // Name the line of a statement that runs into the END
    expectFailure(save("open_statement", edited(techText, "DCCURRENTDENSITY AVERAGE 2 ;", "DCCURRENTDENSITY AVERAGE 2")),
                  "nokitMetal2", lineOf(techText, "DCCURRENTDENSITY AVERAGE 2 ;"), "DCCURRENTDENSITY is not ended");
    expectFailure(save("open_string", edited(techText, "  DIRECTION VERTICAL ;\n", "  PROPERTY nokitRule \"WIDTH 9 ;\n")),
                  "nokitMetal2", lineOf(techText, "DIRECTION VERTICAL ;"), "string is not closed");
}

TEST_F(KitLefRoutingLayer, RepeatedFigureFails) {
    std::cout << "reading nokitMetal2 with WIDTH given twice\n";
    std::string twice = edited(techText, "  RESISTANCE RPERSQ 0.08 ;\n", "  RESISTANCE RPERSQ 0.08 ;\n  WIDTH 0.3 ;\n");
    expectFailure(save("twice", twice), "nokitMetal2", lineOf(techText, "RESISTANCE RPERSQ 0.08 ;") + 1, "WIDTH again");
}

TEST_F(KitLefRoutingLayer, OtherUnitsFail) {
    std::cout << "reading files whose UNITS are not picofarads and ohms\n";
    int capacitance = lineOf(techText, "CAPACITANCE PICOFARADS 1 ;");
    int resistance = lineOf(techText, "RESISTANCE OHMS 1 ;");
    expectFailure(save("femtofarads", edited(techText, "PICOFARADS 1", "FEMTOFARADS 1")), "nokitMetal2", capacitance, "FEMTOFARADS");
    expectFailure(save("kilohms", edited(techText, "OHMS 1", "KILOHMS 1")), "nokitMetal2", resistance, "KILOHMS");
    expectFailure(save("zero_factor", edited(techText, "PICOFARADS 1", "PICOFARADS 0")), "nokitMetal2", capacitance, "cannot read");
    expectFailure(save("open_units", edited(techText, "END UNITS\n", "")), "nokitMetal2", lineOf(techText, "UNITS"), "no END UNITS");
}
