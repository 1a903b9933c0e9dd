// SPEF read into OpenSTA against its wire description
#include "../unit/support.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using imtau::test::readText;
using imtau::test::runCommand;

using imtau::test::has;
using imtau::test::lastLines;

namespace {

const fs::path liberty = "build/lib/imtau_tt.lib";
const fs::path netlist = "build/synth/imtau_test.v";
const fs::path spef = "build/wire/imtau_test.spef";
const fs::path wires = "tests/cases/design/imtau_test.wires";
const std::string longNet = "adder.carry4";

std::vector<std::string> linesOf(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    return lines;
}

// the fields of a description line, comment removed
std::vector<std::string> fieldsOf(const std::string& line)
{
    std::istringstream in(line.substr(0, line.find('#')));
    std::vector<std::string> fields;
    for (std::string field; in >> field;)
        fields.push_back(field);
    return fields;
}

class WireSpef : public ::testing::Test {
protected:
    void SetUp() override
    {
        for (const fs::path& file : {liberty, netlist, spef, wires})
            ASSERT_TRUE(fs::exists(file)) << file << " missing (run the flow first)";
        std::string output;
        ASSERT_EQ(runCommand("command -v sta", output), 0) << "sta is not on PATH";
    }

    // Run read_spef.sh on the built files with another description, logging to the temporary folder
    int readSpef(const fs::path& description, std::string& output) const
    {
        std::string command = "IMTAU_SPEF_LOG='" + (folder_.path() / "read_spef.log").string() + "' sta/read_spef.sh '" +
                              liberty.string() + "' '" + netlist.string() + "' '" + spef.string() + "' '" +
                              description.string() + "'";
        int status = runCommand(command, output);
        std::cout << "  exit " << status << ", last lines:\n" << lastLines(output, 2);
        return status;
    }

    // A copy of the description with every capacitance of one net scaled
    fs::path scaledCopy(const std::string& net, double factor) const
    {
        std::ostringstream text;
        int scaled = 0;
        for (const std::string& line : linesOf(readText(wires))) {
            std::vector<std::string> fields = fieldsOf(line);
            if (fields.size() == 6 && fields[0] == net) {
                std::ostringstream value;
                value << std::setprecision(12) << std::stod(fields[4]) * factor;
                fields[4] = value.str();
                for (size_t i = 0; i < fields.size(); ++i)
                    text << (i ? " " : "") << fields[i];
                text << "\n";
                ++scaled;
            } else {
                text << line << "\n";
            }
        }
        if (scaled == 0)
            throw std::runtime_error(net + " is not in " + wires.string());
        std::cout << "  scaled " << scaled << " segments of " << net << " by " << factor << "\n";
        fs::path copy = folder_.path() / "scaled.wires";
        std::ofstream(copy, std::ios::trunc) << text.str();
        return copy;
    }

    imtau::test::TempFolder folder_{"imtau_wire_spef"};
};

}  // namespace

TEST_F(WireSpef, BuiltFilesPass)
{
    std::string output;
    int status = runCommand("sta/read_spef.sh", output);
    std::cout << lastLines(output, 6);
    EXPECT_EQ(status, 0) << output;
    EXPECT_TRUE(has(output, "read_spef done: ")) << output;
    EXPECT_TRUE(has(lastLines(output, 1), "read_spef: PASS")) << output;

    // check that the log has a row for every described net
    std::string log = readText("build/sta/read_spef.log");
    ASSERT_FALSE(log.empty()) << "no build/sta/read_spef.log";
    std::vector<std::string> nets;
    for (const std::string& line : linesOf(readText(wires))) {
        std::vector<std::string> fields = fieldsOf(line);
        if (!fields.empty() && std::find(nets.begin(), nets.end(), fields[0]) == nets.end())
            nets.push_back(fields[0]);
    }
    ASSERT_GT(nets.size(), 1u);
    for (const std::string& net : nets)
        EXPECT_TRUE(has(log, "\nread_spef: " + net + " ")) << net << " is not named in the log";
    EXPECT_TRUE(has(log, "read_spef done: " + std::to_string(nets.size()) + " nets within ")) << log;
}

TEST_F(WireSpef, JustOverTheLimitFails)
{
    std::string output;
    EXPECT_NE(readSpef(scaledCopy(longNet, 1.0011), output), 0);
    EXPECT_TRUE(has(output, "read_spef: net " + longNet + ": OpenSTA ")) << output;
    EXPECT_TRUE(has(output, "worst difference 0.1") && has(output, "% on " + longNet + " ")) << output;
    EXPECT_TRUE(has(output, "read_spef: FAIL: ")) << output;
    EXPECT_FALSE(has(output, "read_spef: PASS")) << output;
}

TEST_F(WireSpef, JustUnderTheLimitPasses)
{
    std::string output;
    EXPECT_EQ(readSpef(scaledCopy(longNet, 1.0009), output), 0) << output;
    EXPECT_TRUE(has(output, "% on " + longNet + " ")) << output;
    EXPECT_TRUE(has(lastLines(output, 1), "read_spef: PASS")) << output;
}

TEST_F(WireSpef, BadDescriptionFails)
{
    // drop the kind from the trunk of the long net
    std::vector<std::string> lines = linesOf(readText(wires));
    size_t number = 0;
    for (size_t i = 0; i < lines.size() && number == 0; ++i)
        if (fieldsOf(lines[i]).size() == 6 && fieldsOf(lines[i])[0] == longNet)
            number = i + 1;
    ASSERT_NE(number, 0u) << longNet << " is not in " << wires;
    std::string& line = lines[number - 1];
    line = line.substr(0, line.find_last_of(' '));
    ASSERT_EQ(fieldsOf(line).size(), 5u);
    fs::path shortened = folder_.path() / "short.wires";
    {
        std::ofstream out(shortened);
        for (const std::string& text : lines)
            out << text << "\n";
    }

    std::string output;
    EXPECT_NE(readSpef(shortened, output), 0);
    EXPECT_TRUE(has(output, shortened.string() + ":" + std::to_string(number) + ":")) << output;
    EXPECT_TRUE(has(output, "read_spef: FAIL: ")) << output;

    // point at a description that is not there
    fs::path missing = folder_.path() / "missing.wires";
    EXPECT_NE(readSpef(missing, output), 0);
    EXPECT_TRUE(has(output, "read_spef: FAIL: ") && has(output, missing.string())) << output;
}

TEST_F(WireSpef, UnknownNetAndNonNumberFail)
{
    std::string output;
    EXPECT_NE(readSpef("tests/cases/wire/spef/unknown_net.wires", output), 0);
    EXPECT_TRUE(has(output, "read_spef: net adder_carry_spare of ") &&
                has(output, "spef/unknown_net.wires is not in the netlist")) << output;
    EXPECT_TRUE(has(output, "1 of 2 nets are not in the netlist")) << output;

    EXPECT_NE(readSpef("tests/cases/wire/spef/not_a_number.wires", output), 0);
    EXPECT_TRUE(has(output, "not_a_number.wires:4: capacitance 'NaN'")) << output;
}
