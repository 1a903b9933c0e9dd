// Run configuration
#include "util/config.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <iostream>

namespace fs = std::filesystem;
using namespace imtau;

namespace {

fs::path write(const std::string& name, const std::string& text)
{
    fs::path file = fs::temp_directory_path() / ("imtau_config_" + name + ".toml");
    std::ofstream(file) << text;
    return file;
}

const char* good = R"(kit = "ihp-sg13g2"
pdk_root = "/opt/pdk"
build = "build"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
[cells]
names = ["sg13g2_inv_2"]
)";

std::string errorOf(const fs::path& file)
{
    try {
        readConfig(file);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

}  // namespace

TEST(Config, BuiltInConfigurationReads)
{
    auto config = readConfig("config/sg13g2.toml");
    EXPECT_EQ(config.kit, "ihp-sg13g2");
    EXPECT_EQ(config.corner("tt").vdd, 1.2);
    EXPECT_EQ(config.cells.front(), "sg13g2_inv_2");
}

TEST(Config, UnknownKeyNamesLine)
{
    auto text = errorOf(write("unknown", std::string(good) + "colour = 1\n"));
    EXPECT_NE(text.find(":11: unknown key colour"), std::string::npos) << text;
}

TEST(Config, MissingAndWrongKindFail)
{
    std::string noVdd = good;
    noVdd.replace(noVdd.find("vdd = 1.2\n"), 10, "");
    EXPECT_NE(errorOf(write("novdd", noVdd)).find("vdd"), std::string::npos);
    std::string textVdd = good;
    textVdd.replace(textVdd.find("vdd = 1.2"), 9, "vdd = \"high\"");
    EXPECT_NE(errorOf(write("textvdd", textVdd)).find("wrong kind"), std::string::npos);
    EXPECT_FALSE(errorOf(write("garbled", "kit = \n")).empty());
    EXPECT_FALSE(errorOf("config/nokit.toml").empty());
}

TEST(Config, UnknownCornerFails)
{
    auto config = readConfig(write("good", good));
    EXPECT_THROW(config.corner("ss"), Error);
}

TEST(Config, CornerNameMustBeALibertyIdentifier)
{
    for (const std::string name : {"tt-hot", "1tt", "", "tt hot"}) {
        std::string text = good;
        text.replace(text.find("name = \"tt\""), 11, "name = \"" + name + "\"");
        auto message = errorOf(write("name", text));
        std::cout << "corner '" << name << "': " << message << "\n";
        EXPECT_NE(message.find(":5: corner name"), std::string::npos) << message;
    }
    for (const std::string name : {"tt_hot", "_tt", "t1"}) {
        std::string text = good;
        text.replace(text.find("name = \"tt\""), 11, "name = \"" + name + "\"");
        EXPECT_EQ(errorOf(write("name", text)), "") << name;
    }
}

TEST(Config, ProcessMustBeASectionName)
{
    std::string text = good;
    text.replace(text.find("process = \"tt\""), 14, "process = \"t t\"");
    auto message = errorOf(write("process", text));
    std::cout << message << "\n";
    EXPECT_NE(message.find(":6: process"), std::string::npos) << message;
}

TEST(Config, NamedTwiceFails)
{
    std::string corners = std::string(good) + "[[corner]]\nname = \"tt\"\nprocess = \"ff\"\nvdd = 1.32\ntemp = -40\n";
    auto message = errorOf(write("twice", corners));
    std::cout << message << "\n";
    EXPECT_NE(message.find(":12: corner tt is named twice"), std::string::npos) << message;

    std::string cells = good;
    cells.replace(cells.find("[\"sg13g2_inv_2\"]"), 16, "[\"sg13g2_inv_2\",\n \"sg13g2_inv_2\"]");
    message = errorOf(write("twice", cells));
    std::cout << message << "\n";
    EXPECT_NE(message.find(":11: cell sg13g2_inv_2 is named twice"), std::string::npos) << message;
}

TEST(Config, KeysKeepTheirLines)
{
    auto config = readConfig(write("lines", good));
    const auto& lines = config.corners.front().lines;
    EXPECT_EQ(lines.at("name"), 5);
    EXPECT_EQ(lines.at("process"), 6);
    EXPECT_EQ(lines.at("vdd"), 7);
    EXPECT_EQ(lines.at("temp"), 8);
    EXPECT_EQ(config.lines.at("kit"), 1);
    ASSERT_EQ(config.cellLines.size(), 1u);
    EXPECT_EQ(config.cellLines.front(), 10);
}

TEST(Config, DesignSection)
{
    auto config = readConfig("config/sg13g2.toml");
    ASSERT_TRUE(config.design.given());
    EXPECT_EQ(config.design.top, "imtau_test");
    EXPECT_EQ(config.design.wires, "tests/cases/design/imtau_test.wires");
    EXPECT_FALSE(readConfig(write("nodesign", good)).design.given());

    // a missing key, an unknown one and an empty one name their lines
    std::string header = std::string(good) + "[design]\ntop = \"imtau_test\"\nnetlist = \"a.v\"\n";
    std::string design = header + "input_slew_ps = 40\noutput_load_ff = 5\n";
    auto text = errorOf(write("nowires", design));
    std::cout << "  " << text << "\n";
    EXPECT_NE(text.find(":11: missing key wires"), std::string::npos) << text;
    text = errorOf(write("colour", design + "wires = \"a.wires\"\ncolour = 1\n"));
    std::cout << "  " << text << "\n";
    EXPECT_NE(text.find(":17: unknown key colour"), std::string::npos) << text;
    text = errorOf(write("empty", design + "wires = \"\"\n"));
    std::cout << "  " << text << "\n";
    EXPECT_NE(text.find(":11: [design] top, netlist and wires must not be empty"), std::string::npos) << text;
    text = errorOf(write("noslew", header + "wires = \"a.wires\"\noutput_load_ff = 5\n"));
    std::cout << "  " << text << "\n";
    EXPECT_NE(text.find(":11: missing key input_slew_ps"), std::string::npos) << text;
}

TEST(Config, DesignSlewAndLoad)
{
    auto config = readConfig("config/sg13g2.toml");
    EXPECT_GT(config.design.inputSlew, 0);
    EXPECT_GT(config.design.outputLoad, 0);

    // read in picoseconds and femtofarads
    std::string header = std::string(good) + "[design]\ntop = \"t\"\nnetlist = \"a.v\"\nwires = \"a.wires\"\n";
    auto given = [&](const std::string& slew, const std::string& load) {
        return header + "input_slew_ps = " + slew + "\noutput_load_ff = " + load + "\n";
    };
    auto read = readConfig(write("units", given("40", "5")));
    EXPECT_DOUBLE_EQ(read.design.inputSlew, 40e-12);
    EXPECT_DOUBLE_EQ(read.design.outputLoad, 5e-15);

    // a slew just above zero and no load pass; a zero slew and a load just below zero fail on their lines
    EXPECT_DOUBLE_EQ(readConfig(write("least", given("0.001", "0"))).design.inputSlew, 1e-15);
    auto text = errorOf(write("zeroslew", given("0", "5")));
    std::cout << "  " << text << "\n";
    EXPECT_NE(text.find(":15: input_slew_ps must be a positive"), std::string::npos) << text;
    text = errorOf(write("negativeload", given("40", "-0.001")));
    std::cout << "  " << text << "\n";
    EXPECT_NE(text.find(":16: output_load_ff must be a finite number"), std::string::npos) << text;
    text = errorOf(write("textslew", given("\"fast\"", "5")));
    EXPECT_NE(text.find(":15: key input_slew_ps has a value of the wrong kind"), std::string::npos) << text;
    text = errorOf(write("notable", "design = 3\n" + std::string(good)));
    EXPECT_NE(text.find("[design] must be a table"), std::string::npos) << text;
}
