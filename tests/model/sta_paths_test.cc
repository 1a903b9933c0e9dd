// OpenSTA path reports on the SDF
#include "../unit/support.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <regex>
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
const fs::path sdf = "build/sdf/tt/imtau_test.sdf";
const fs::path sdc = "build/sdf/imtau_test.sdc";
const fs::path cases = "tests/cases/sta";

// find the end of the entry opened at open
size_t closing(const std::string& text, size_t open)
{
    int depth = 0;
    for (size_t i = open; i < text.size(); ++i) {
        if (text[i] == '(')
            ++depth;
        else if (text[i] == ')' && --depth == 0)
            return i + 1;
    }
    throw std::runtime_error("unbalanced parentheses in the SDF");
}

// find the whole lines of the entry opened at open
std::pair<size_t, size_t> entryLines(const std::string& text, size_t open)
{
    size_t start = text.rfind('\n', open) + 1;
    size_t end = text.find('\n', closing(text, open));
    return {start, end == std::string::npos ? text.size() : end + 1};
}

std::string removeEntry(std::string text, size_t open)
{
    auto [start, end] = entryLines(text, open);
    return text.erase(start, end - start);
}

// raise every number of an entry by one unit of its last written digit
std::string raiseLastDigits(const std::string& entry)
{
    std::regex number("[0-9]+\\.([0-9]+)");
    std::string raised;
    auto last = entry.cbegin();
    for (auto it = std::sregex_iterator(entry.begin(), entry.end(), number); it != std::sregex_iterator(); ++it) {
        int decimals = static_cast<int>((*it)[1].length());
        std::ostringstream value;
        value << std::fixed << std::setprecision(decimals) << std::stod(it->str()) + std::pow(10.0, -decimals);
        raised.append(last, (*it)[0].first).append(value.str());
        last = (*it)[0].second;
    }
    return raised.append(last, entry.cend());
}

class StaPaths : public ::testing::Test {
protected:
    void SetUp() override
    {
        for (const fs::path& file : {liberty, netlist, sdf, sdc})
            ASSERT_TRUE(fs::exists(file)) << file << " missing (run the flow first)";
        std::string output;
        ASSERT_EQ(runCommand("command -v sta", output), 0) << "sta is not on PATH";
        text_ = readText(sdf);
    }

    // run paths.sh on the built files with another SDF or SDC
    int paths(const fs::path& sdfFile, std::string& output, const fs::path& sdcFile = sdc,
              const std::string& settings = "") const
    {
        std::string command = settings + " IMTAU_PATHS_DIR='" + (folder_.path() / "paths").string() +
                              "' IMTAU_PATHS_LOG='" + (folder_.path() / "paths.log").string() + "' sta/paths.sh '" +
                              liberty.string() + "' '" + netlist.string() + "' '" + sdfFile.string() + "' '" +
                              sdcFile.string() + "'";
        int status = runCommand(command, output);
        std::cout << "  exit " << status << ", last lines:\n" << lastLines(output, 2);
        return status;
    }

    fs::path writeSdf(const std::string& name, const std::string& text) const
    {
        fs::path file = folder_.path() / name;
        std::ofstream(file, std::ios::trunc) << text;
        return file;
    }

    std::string text_;
    imtau::test::TempFolder folder_{"imtau_sta_paths"};
};

}  // namespace

TEST_F(StaPaths, BuiltFilesPass)
{
    std::string output;
    int status = runCommand("sta/paths.sh", output);
    std::cout << lastLines(output, 9);
    EXPECT_EQ(status, 0) << output;
    EXPECT_TRUE(has(output, "paths done: ")) << output;
    EXPECT_TRUE(has(lastLines(output, 1), "paths: PASS")) << output;
    EXPECT_TRUE(has(output, " agrees")) << output;
    EXPECT_FALSE(has(output, " differs")) << output;

    // check the reports of every group and edge
    for (const std::string group : {"adder", "mux"}) {
        for (const std::string edge : {"rise", "fall"}) {
            fs::path stem = fs::path("build/sta/paths_tt") / (group + "_" + edge);
            for (const std::string suffix : {".json", ".txt", ".edges"})
                EXPECT_TRUE(fs::exists(stem.string() + suffix)) << stem << suffix << " missing";
            std::string edges = readText(stem.string() + ".edges");
            EXPECT_TRUE(std::regex_search(edges, std::regex("^1 \\S+ (rise|fall)\n"))) << edges;
            EXPECT_TRUE(std::regex_search(output, std::regex("paths: " + group + " +" + edge + " +[1-5] +[0-9.]+  \\S+ -> " + group + "_")))
                << group << " " << edge << " has no summary row";
        }
    }
}

TEST_F(StaPaths, MissingIopathFails)
{
    // drop the one IOPATH of the first inverter
    size_t cell = text_.find("(CELLTYPE \"sg13g2_inv_");
    ASSERT_NE(cell, std::string::npos) << "no inverter in " << sdf;
    std::string output;
    EXPECT_NE(paths(writeSdf("no_iopath.sdf", removeEntry(text_, text_.find("(IOPATH ", cell))), output), 0);
    EXPECT_TRUE(std::regex_search(output, std::regex("paths: failed: cell arcs: 1 of [0-9]+ not annotated"))) << output;
    EXPECT_TRUE(has(output, "paths: FAIL: ")) << output;
}

TEST_F(StaPaths, UnknownInstanceFails)
{
    std::string spare = " (CELL\n  (CELLTYPE \"sg13g2_inv_2\")\n  (INSTANCE spare_inverter)\n"
                        "  (DELAY\n   (ABSOLUTE\n    (IOPATH A Y (37.000) (34.000))\n   )\n  )\n )\n";
    std::string text = text_;
    text.insert(text.rfind(')'), spare);
    std::string output;
    EXPECT_NE(paths(writeSdf("spare.sdf", text), output), 0);
    EXPECT_TRUE(has(output, "instance spare_inverter not found")) << output;
    EXPECT_TRUE(has(output, "paths: FAIL: OpenSTA reported warnings or errors")) << output;
}

TEST_F(StaPaths, MissingOrTruncatedSdfFails)
{
    std::string output;
    fs::path missing = folder_.path() / "missing.sdf";
    EXPECT_NE(paths(missing, output), 0);
    EXPECT_TRUE(has(output, "paths: FAIL: no SDF at " + missing.string())) << output;

    EXPECT_NE(paths(writeSdf("half.sdf", text_.substr(0, text_.size() / 2)), output), 0);
    EXPECT_TRUE(has(output, "paths: FAIL: ")) << output;
    EXPECT_FALSE(has(output, "paths done: ")) << output;
}

TEST_F(StaPaths, DefaultAfterItsConditionFails)
{
    // repeat the first COND's IOPATH after it as a default, one unit higher in every last digit
    size_t condition = text_.find("(COND ");
    ASSERT_NE(condition, std::string::npos) << "no COND in " << sdf;
    size_t iopath = text_.find("(IOPATH ", condition);
    std::string later = raiseLastDigits(text_.substr(iopath, closing(text_, iopath) - iopath));
    std::string text = text_;
    text.insert(entryLines(text_, condition).second, "    " + later + "\n");
    std::cout << "  after the COND: " << later << "\n";

    std::string output;
    EXPECT_NE(paths(writeSdf("default_last.sdf", text), output), 0);
    EXPECT_TRUE(has(output, " differs")) << output;
    EXPECT_TRUE(has(output, "paths: failed: OpenSTA's annotated delay differs from the SDF")) << output;
}

TEST_F(StaPaths, NoConditionOrInterconnectFails)
{
    std::string text = text_;
    for (size_t at = text.find("(COND "); at != std::string::npos; at = text.find("(COND "))
        text = removeEntry(text, at);
    std::string output;
    EXPECT_NE(paths(writeSdf("no_cond.sdf", text), output), 0);
    EXPECT_TRUE(has(output, "no_cond.sdf has no COND IOPATH")) << output;

    text = text_;
    for (size_t at = text.find("(INTERCONNECT "); at != std::string::npos; at = text.find("(INTERCONNECT "))
        text = removeEntry(text, at);
    EXPECT_NE(paths(writeSdf("no_wire.sdf", text), output), 0);
    EXPECT_TRUE(has(output, "no_wire.sdf has no INTERCONNECT")) << output;
}

TEST_F(StaPaths, EmptyOrOddGroupsFail)
{
    std::string output;
    EXPECT_NE(paths(sdf, output, sdc, "IMTAU_GROUPS='adder adder_* spare spare_*'"), 0);
    EXPECT_TRUE(has(output, "paths: failed: group spare: no output port matches spare_*")) << output;
    EXPECT_TRUE(has(output, "paths: adder    rise")) << output;

    EXPECT_NE(paths(sdf, output, sdc, "IMTAU_GROUPS='adder adder_* mux'"), 0);
    EXPECT_TRUE(has(output, "IMTAU_GROUPS must hold pairs of group name and port pattern")) << output;
}

TEST_F(StaPaths, UnexpectedConstraintFails)
{
    std::string output;
    EXPECT_NE(paths(sdf, output, cases / "extra_command.sdc"), 0);
    EXPECT_TRUE(has(output, "extra_command.sdc:4: unexpected line 'set_driving_cell")) << output;
    EXPECT_FALSE(has(output, "paths done: ")) << output;
}

TEST_F(StaPaths, ImtauFormReadsBack)
{
    // The case file holds a few cells only, so the counts fail and the read-back must still agree.
    ASSERT_TRUE(has(readText(netlist), "sg13g2_xnor2_1 _084_ ")) << "imtau_form.sdf names _084_, which is no longer an xnor2_1";
    std::string output;
    EXPECT_NE(paths(cases / "imtau_form.sdf", output), 0);
    EXPECT_TRUE(has(output, "paths: SDF timescale 1ps")) << output;
    EXPECT_TRUE(has(output, "paths: read-back of _084_ A -> Y under B == 1'b1")) << output;
    EXPECT_TRUE(has(output, "SDF 0.099000 ns  OpenSTA 0.099000 ns")) << output;
    EXPECT_TRUE(has(output, "paths: read-back of INTERCONNECT adder.carry4_driver/X -> _077_/A")) << output;
    EXPECT_TRUE(has(output, "SDF 0.056100 ns  OpenSTA 0.056100 ns")) << output;
    EXPECT_FALSE(has(output, " differs")) << output;
    EXPECT_TRUE(has(output, "paths: failed: cell arcs: ")) << output;
    EXPECT_TRUE(has(output, " 0 warnings and errors")) << output;
}
