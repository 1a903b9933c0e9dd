// Wire description generator of the test design
#include "../unit/support.hh"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

namespace fs = std::filesystem;
using imtau::test::readText;
using imtau::test::replaceInFile;
using imtau::test::runCommand;
using imtau::test::TempFolder;

using imtau::test::has;

namespace {

}  // namespace

// The 1.5 mm carry net loads a driver with about 150 fF, which sg13g2_buf_8 takes and no small
// cell does. With sg13g2_nand2_1 in its place the generator must stop and leave the description it
// refused beside the output, not in it.
TEST(DesignWires, LongNetOnASmallDriverFails)
{
    ASSERT_TRUE(fs::exists("build/synth/imtau_test.v")) << "no mapped netlist (run synth/map.sh first)";
    TempFolder folder("imtau_design_wires");
    fs::path netlist = folder.path() / "small_driver.v", out = folder.path() / "imtau_test.wires";
    fs::copy_file("build/synth/imtau_test.v", netlist);
    replaceInFile(netlist, "sg13g2_buf_8 \\adder.carry4_driver", "sg13g2_nand2_1 \\adder.carry4_driver");
    replaceInFile(netlist, "    .A(\\adder.carry4_unbuffered ),\n    .X(\\adder.carry4 )",
                  "    .A(\\adder.carry4_unbuffered ),\n    .B(\\adder.carry4_unbuffered ),\n    .Y(\\adder.carry4 )");

    std::string output;
    int status = runCommand(std::string(IMTAU_DESIGN_WIRES) + " config/sg13g2.toml " + netlist.string() + " " + out.string(), output);
    std::printf("%s", output.c_str());
    EXPECT_EQ(status, 1);
    EXPECT_TRUE(has(output, "net adder.carry4 loads adder.carry4_driver/Y (sg13g2_nand2_1)")) << output;
    EXPECT_TRUE(has(output, "over its max_capacitance")) << output;
    EXPECT_FALSE(fs::exists(out));
    EXPECT_TRUE(fs::exists(out.string() + ".part"));

    // the same netlist with the buffer back passes
    status = runCommand(std::string(IMTAU_DESIGN_WIRES) + " config/sg13g2.toml build/synth/imtau_test.v " + out.string(), output);
    std::printf("%s", output.c_str());
    EXPECT_EQ(status, 0);
    EXPECT_TRUE(fs::exists(out));
}
