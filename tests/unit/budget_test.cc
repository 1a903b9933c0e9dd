// CI budget table
#include "support.hh"

#include <gtest/gtest.h>

#include <fstream>

namespace {

const std::string caseLog = "tests/cases/budget/imtau_run.txt";
const std::string caseSteps = "tests/cases/budget/steps.txt";

std::string budget(const std::string& arguments, int& status)
{
    std::string output;
    status = imtau::test::runCommand("bash scripts/budget.sh " + arguments, output);
    std::printf("%s", output.c_str());
    return output;
}

}  // namespace

// 7 arcs in 70 core-seconds are 10 an arc, and 38 arcs at three corners 1,140. The device stages
// (8.6 and 0.7), the model checks (40), the wire steps (1 + 6 + 1 + 2) and the calculator's steps
// (1.5 + 2.5) count three times, paths and M3 at the plan's figures: 216 + 27.9 + 1140 + 15.7 + 50 +
// 120 + 6 + 30 + 12 + 180 + 1200 + 400 = 3,397.6 core-seconds, which at 93% of 2 cores is 30.44 minutes.
TEST(Budget, ProjectionMatchesAHandCalculation)
{
    int status = 0;
    std::string table = budget(caseLog + " " + caseSteps, status);
    ASSERT_EQ(status, 0) << table;
    EXPECT_NE(table.find("cell fits with top-load search and retries         70.0     1140.0     3700"), std::string::npos);
    EXPECT_NE(table.find("device sheet and switch model                       9.3       27.9      150"), std::string::npos);
    EXPECT_NE(table.find("imtau itself (fitting, writing)                    15.7       15.7        -"), std::string::npos);
    EXPECT_NE(table.find("wire term, its checks and the SPEF read            10.0       30.0        -"), std::string::npos);
    EXPECT_NE(table.find("SDF and OpenSTA's paths on it                       4.0       12.0        -"), std::string::npos);
    EXPECT_NE(table.find("total                                             601.0     3397.6     6550"), std::string::npos);
    EXPECT_NE(table.find("7 arcs at 10.0 core-seconds an arc"), std::string::npos);
    EXPECT_NE(table.find("projected 3398 core-seconds, 30.4 minutes on 2 cores"), std::string::npos);
}

TEST(Budget, MissingOrGarbledInputFails)
{
    imtau::test::TempFolder folder("imtau_budget");
    auto write = [&](const std::string& name, const std::string& text) {
        std::string path = (folder.path() / name).string();
        std::ofstream(path) << text;
        return path;
    };
    std::string steps = imtau::test::readText(caseSteps);
    int status = 0;

    // no file, an empty steps file, a step line without its tab, no fit line
    std::string output = budget(caseLog + " " + (folder.path() / "none.txt").string(), status);
    EXPECT_EQ(status, 1);
    EXPECT_NE(output.find("cannot read"), std::string::npos);
    output = budget(caseLog + " " + write("empty.txt", ""), status);
    EXPECT_EQ(status, 1);
    EXPECT_NE(output.find("holds no steps"), std::string::npos);
    std::string garbled = write("garbled.txt", steps + "12.5 signoff\n");
    output = budget(caseLog + " " + garbled, status);
    EXPECT_EQ(status, 1);
    EXPECT_NE(output.find(garbled + ":16: not core-seconds"), std::string::npos) << output;
    output = budget(write("run.txt", "stage sheet 18 runs (0 cached, 0 retries) 8.6 core-seconds\n") + " " + caseSteps, status);
    EXPECT_EQ(status, 1);
    EXPECT_NE(output.find("no stage lines or no fit lines"), std::string::npos);

    // a step left out fails, unless the run stopped early
    std::string shorter = write("shorter.txt", steps.substr(0, steps.rfind("180.0")));
    output = budget(caseLog + " " + shorter, status);
    EXPECT_EQ(status, 1);
    EXPECT_NE(output.find("no core-seconds for step \"signoff run signoff/imtau.toml\""), std::string::npos) << output;
    budget("--partial " + caseLog + " " + shorter, status);
    EXPECT_EQ(status, 0);
}
