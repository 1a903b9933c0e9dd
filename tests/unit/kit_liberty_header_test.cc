// Liberty header tests
#include "support.hh"
#include "kit/liberty_header.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include <unistd.h>

namespace kit = imtau::kit;

namespace {

std::filesystem::path kitLib() {
    return imtau::test::typicalLiberty();
}

// Lines of the kit library up to and including its first cell line, then closed.
// Only the header is kept, so no table of the kit leaves this process except in a temporary file.
std::vector<std::string> kitHeaderLines() {
    std::ifstream in(kitLib());
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(in, line)) {
        lines.push_back(line);
        if (line.find("cell (") != std::string::npos) break;
    }
    lines.push_back("  }");
    lines.push_back("}");
    return lines;
}

std::size_t lineOf(const std::vector<std::string>& lines, const std::string& text) {
    for (std::size_t i = 0; i < lines.size(); ++i)
        if (lines[i].find(text) != std::string::npos) return i;
    ADD_FAILURE() << "no line contains " << text;
    return 0;
}

class LibertyHeaderFiles : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = std::filesystem::temp_directory_path() / ("imtau_liberty_header_" + std::to_string(::getpid()));
        std::filesystem::create_directories(folder_);
    }
    void TearDown() override { std::filesystem::remove_all(folder_); }

    std::filesystem::path save(const std::string& name, const std::vector<std::string>& lines) {
        std::filesystem::path path = folder_ / (name + ".lib");
        std::ofstream out(path);
        for (const std::string& line : lines) out << line << '\n';
        return path;
    }

    // Expect readHeader to fail with the file and, when line > 0, the line named.
    void expectFailure(const std::string& name, const std::vector<std::string>& lines, int line) {
        std::filesystem::path path = save(name, lines);
        std::string expected = path.string() + (line > 0 ? ":" + std::to_string(line) + ":" : std::string());
        try {
            kit::readLibertyHeader(path);
            ADD_FAILURE() << name << ": no error raised";
        } catch (const imtau::Error& error) {
            std::cout << name << ": " << error.what() << '\n';
            EXPECT_NE(std::string(error.what()).find(expected), std::string::npos) << error.what();
        }
    }

    void expectSuccess(const std::string& name, const std::vector<std::string>& lines) {
        std::cout << name << ": reads\n";
        EXPECT_NO_THROW(kit::readLibertyHeader(save(name, lines))) << name;
    }

    std::filesystem::path folder_;
};

std::vector<std::string> replaced(std::vector<std::string> lines, const std::string& attribute,
                                  const std::string& line) {
    lines[lineOf(lines, attribute)] = line;
    return lines;
}

}  // namespace

TEST(LibertyHeader, ReadsKitUnitsAndThresholds) {
    std::cout << "reading " << kitLib() << '\n';
    kit::LibertyHeader header = kit::readLibertyHeader(kitLib());
    EXPECT_DOUBLE_EQ(header.timeUnit, 1e-9);
    EXPECT_DOUBLE_EQ(header.capacitanceUnit, 1e-12);
    EXPECT_EQ(header.timeUnitText, "1ns");
    EXPECT_EQ(header.capacitanceUnitText, "1,pf");
    EXPECT_EQ(header.voltageUnitText, "1V");
    EXPECT_EQ(header.currentUnitText, "1uA");
    EXPECT_EQ(header.pullingResistanceUnitText, "1kohm");
    EXPECT_EQ(header.leakagePowerUnitText, "1pW");
    EXPECT_DOUBLE_EQ(header.inputThresholdRise, 0.5);
    EXPECT_DOUBLE_EQ(header.inputThresholdFall, 0.5);
    EXPECT_DOUBLE_EQ(header.outputThresholdRise, 0.5);
    EXPECT_DOUBLE_EQ(header.outputThresholdFall, 0.5);
    EXPECT_DOUBLE_EQ(header.slewLowerRise, 0.2);
    EXPECT_DOUBLE_EQ(header.slewLowerFall, 0.2);
    EXPECT_DOUBLE_EQ(header.slewUpperRise, 0.8);
    EXPECT_DOUBLE_EQ(header.slewUpperFall, 0.8);
    EXPECT_DOUBLE_EQ(header.slewDerate, 1.0);
}

TEST(LibertyHeader, ReadsUnitTexts) {
    using kit::unitScale;
    std::cout << "checking unit texts\n";
    EXPECT_DOUBLE_EQ(unitScale("1ns", "s"), 1e-9);
    EXPECT_DOUBLE_EQ(unitScale("10ps", "s"), 1e-11);
    EXPECT_DOUBLE_EQ(unitScale("1,ff", "f"), 1e-15);
    EXPECT_DOUBLE_EQ(unitScale("1mV", "V"), 1e-3);
    EXPECT_DOUBLE_EQ(unitScale("1V", "V"), 1.0);
    EXPECT_DOUBLE_EQ(unitScale("1kohm", "ohm"), 1e3);
    EXPECT_DOUBLE_EQ(unitScale("1Mohm", "ohm"), 1e6);
    EXPECT_DOUBLE_EQ(unitScale("1mohm", "ohm"), 1e-3);
    EXPECT_THROW(unitScale("1nx", "s"), std::invalid_argument);
    EXPECT_THROW(unitScale("ns", "s"), std::invalid_argument);
    EXPECT_THROW(unitScale("0ns", "s"), std::invalid_argument);
    EXPECT_THROW(unitScale("1qs", "s"), std::invalid_argument);
    EXPECT_THROW(unitScale("1pf", "s"), std::invalid_argument);
}

TEST_F(LibertyHeaderFiles, CopyOfKitReads) {
    expectSuccess("copy", kitHeaderLines());
}

TEST_F(LibertyHeaderFiles, MissingAttributeFailsAtFirstCell) {
    std::vector<std::string> lines = kitHeaderLines();
    lines.erase(lines.begin() + lineOf(lines, "time_unit"));
    expectFailure("no_time_unit", lines, static_cast<int>(lineOf(lines, "cell (")) + 1);

    lines = kitHeaderLines();
    lines.erase(lines.begin() + lineOf(lines, "slew_upper_threshold_pct_fall"));
    expectFailure("no_slew_upper_fall", lines, static_cast<int>(lineOf(lines, "cell (")) + 1);
}

TEST_F(LibertyHeaderFiles, GarbledValueFailsAtItsLine) {
    std::vector<std::string> lines = kitHeaderLines();
    int line = static_cast<int>(lineOf(lines, "input_threshold_pct_rise")) + 1;
    expectFailure("fifty", replaced(lines, "input_threshold_pct_rise", "  input_threshold_pct_rise : fifty;"), line);

    line = static_cast<int>(lineOf(lines, "time_unit")) + 1;
    expectFailure("time_nx", replaced(lines, "time_unit", "  time_unit : \"1nx\";"), line);

    line = static_cast<int>(lineOf(lines, "capacitive_load_unit")) + 1;
    expectFailure("cap_qf", replaced(lines, "capacitive_load_unit", "  capacitive_load_unit (1,qf);"), line);
    expectFailure("cap_one", replaced(lines, "capacitive_load_unit", "  capacitive_load_unit (1);"), line);
}

TEST_F(LibertyHeaderFiles, NoCellGroupFails) {
    std::vector<std::string> lines = kitHeaderLines();
    lines.erase(lines.begin() + lineOf(lines, "cell ("), lines.end() - 1);
    expectFailure("no_cell", lines, 0);

    std::cout << "missing file\n";
    std::filesystem::path missing = folder_ / "nokit.lib";
    try {
        kit::readLibertyHeader(missing);
        ADD_FAILURE() << "no error for a missing file";
    } catch (const imtau::Error& error) {
        EXPECT_NE(std::string(error.what()).find(missing.string()), std::string::npos) << error.what();
    }
}

TEST_F(LibertyHeaderFiles, PercentLimits) {
    std::vector<std::string> lines = kitHeaderLines();
    int line = static_cast<int>(lineOf(lines, "output_threshold_pct_fall")) + 1;
    expectSuccess("pct_100", replaced(lines, "output_threshold_pct_fall", "  output_threshold_pct_fall : 100;"));
    expectFailure("pct_100_5", replaced(lines, "output_threshold_pct_fall", "  output_threshold_pct_fall : 100.5;"),
                  line);
    expectSuccess("pct_0", replaced(lines, "output_threshold_pct_fall", "  output_threshold_pct_fall : 0;"));
    expectFailure("pct_minus", replaced(lines, "output_threshold_pct_fall", "  output_threshold_pct_fall : -0.5;"),
                  line);
}

TEST_F(LibertyHeaderFiles, SlewBandMustOpen) {
    std::vector<std::string> lines = kitHeaderLines();
    int upper = static_cast<int>(lineOf(lines, "slew_upper_threshold_pct_rise")) + 1;
    expectSuccess("band_79_80",
                  replaced(lines, "slew_lower_threshold_pct_rise", "  slew_lower_threshold_pct_rise : 79.9;"));
    expectFailure("band_80_80",
                  replaced(lines, "slew_lower_threshold_pct_rise", "  slew_lower_threshold_pct_rise : 80;"), upper);
    expectFailure("band_81_80",
                  replaced(lines, "slew_lower_threshold_pct_rise", "  slew_lower_threshold_pct_rise : 81;"), upper);
}

TEST_F(LibertyHeaderFiles, DerateLimits) {
    std::vector<std::string> lines = kitHeaderLines();
    int line = static_cast<int>(lineOf(lines, "slew_derate_from_library")) + 1;
    expectSuccess("derate_half", replaced(lines, "slew_derate_from_library", "  slew_derate_from_library : 0.5;"));
    expectFailure("derate_over", replaced(lines, "slew_derate_from_library", "  slew_derate_from_library : 1.01;"),
                  line);
    expectFailure("derate_zero", replaced(lines, "slew_derate_from_library", "  slew_derate_from_library : 0;"), line);
}

TEST_F(LibertyHeaderFiles, UnclosedCommentFails) {
    std::vector<std::string> lines = kitHeaderLines();
    std::size_t at = lineOf(lines, "time_unit");
    lines.insert(lines.begin() + at, "  /* never closed");
    expectFailure("open_comment", lines, static_cast<int>(at) + 1);
}

TEST_F(LibertyHeaderFiles, ConflictingRepeatFails) {
    std::vector<std::string> lines = kitHeaderLines();
    std::size_t at = lineOf(lines, "time_unit");
    lines.insert(lines.begin() + at + 1, "  time_unit : \"1ps\";");
    expectFailure("twice", lines, static_cast<int>(at) + 2);
}

namespace {

// The kit header with backslashes that are kept, escaped and joined:
// a word holding one, a string with escaped quotes, a string and an attribute carried over a line break.
std::vector<std::string> backslashLines() {
    std::vector<std::string> lines = kitHeaderLines();
    std::size_t at = lineOf(lines, "comment :");
    lines[at] = "  comment : \"IHP Microelectronics GmbH, \\";
    lines.insert(lines.begin() + at + 1, {"2025\";", "  ihp\\note : \"C:\\\\pdk\\\\sg13g2, corner \\\"typ\\\"; rev 0.1.4\";"});
    lines = replaced(lines, "time_unit", "  time_unit : \"10ps\";");

    at = lineOf(lines, "slew_derate_from_library");
    lines[at] = "  slew_derate_from_library \\";
    lines.insert(lines.begin() + at + 1, "      : 0.5;");
    return lines;
}

}  // namespace

TEST_F(LibertyHeaderFiles, BackslashesThatDoNotEndALine) {
    const std::vector<std::string> lines = backslashLines();
    for (const std::string& line : lines)
        if (line.find('\\') != std::string::npos) std::cout << "with a backslash: " << line << '\n';

    kit::LibertyHeader header;
    try {
        header = kit::readLibertyHeader(save("backslash", lines));
    } catch (const imtau::Error& error) {
        FAIL() << error.what();
    }
    std::cout << "time unit " << header.timeUnitText << ", derate " << header.slewDerate << '\n';
    EXPECT_EQ(header.timeUnitText, "10ps");
    EXPECT_DOUBLE_EQ(header.timeUnit, 1e-11);
    EXPECT_DOUBLE_EQ(header.slewDerate, 0.5);
    EXPECT_EQ(header.capacitanceUnitText, "1,pf");
    EXPECT_DOUBLE_EQ(header.inputThresholdRise, 0.5);
    EXPECT_DOUBLE_EQ(header.slewUpperFall, 0.8);
}

TEST_F(LibertyHeaderFiles, LinesCountAcrossBackslashes) {
    // garble a value after the joined string and the escaped quotes
    std::vector<std::string> lines = backslashLines();
    int line = static_cast<int>(lineOf(lines, "output_threshold_pct_fall")) + 1;
    expectFailure("after_string",
                  replaced(lines, "output_threshold_pct_fall", "  output_threshold_pct_fall : 100.5;"), line);

    // garble one after the joined attribute
    line = static_cast<int>(lineOf(lines, "slew_lower_threshold_pct_fall")) + 1;
    ASSERT_GT(line, static_cast<int>(lineOf(lines, "slew_derate_from_library")) + 2);
    expectFailure("after_join",
                  replaced(lines, "slew_lower_threshold_pct_fall", "  slew_lower_threshold_pct_fall : 100.5;"), line);

    // An escaped last quote leaves the string open up to the date's opening quote on the next
    // line, so the error names the date line.
    line = static_cast<int>(lineOf(lines, "date :")) + 1;
    ASSERT_EQ(line, static_cast<int>(lineOf(lines, "ihp\\note")) + 2);
    expectFailure("escaped_close", replaced(lines, "ihp\\note", "  ihp\\note : \"rev 0.1.4\\\";"), line);
}
