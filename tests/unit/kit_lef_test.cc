// LEF cell area tests
#include "support.hh"
#include "kit/lef.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <fstream>
#include <iostream>
#include <string>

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
