// Structural Verilog reader tests
#include "support.hh"
#include "netlist/verilog.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <iostream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using imtau::netlist::Assign;
using imtau::netlist::Direction;
using imtau::netlist::Module;
using imtau::netlist::readVerilog;

namespace {

const fs::path smallNetlist = fs::path(IMTAU_SOURCE_DIR) / "tests/cases/verilog/imtau_small.v";

// Declarations shared by the failure cases, so that the statement under test is on line 7
const std::string kPreamble =
    "module nokit_top(a, b, y);\n"
    "  input [1:0] a;\n"
    "  input b;\n"
    "  output y;\n"
    "  wire [1:0] a;\n"
    "  wire n1;\n";

std::vector<std::pair<std::string, std::string>> assignsOf(const Module& module)
{
    std::vector<std::pair<std::string, std::string>> pairs;
    for (const Assign& assign : module.assigns)
        pairs.emplace_back(assign.target, assign.source);
    return pairs;
}

class NetlistVerilogFiles : public ::testing::Test {
protected:
    NetlistVerilogFiles() : folder_("imtau_netlist_verilog") {}

    fs::path save(const std::string& name, const std::string& text)
    {
        const fs::path path = folder_.path() / (name + ".v");
        std::ofstream(path) << text;
        return path;
    }

    // Expect readVerilog to fail naming the file, the line (none when 0) and every part
    void expectError(const fs::path& file, int line, const std::vector<std::string>& parts, const std::string& top = "")
    {
        const std::string where = file.string() + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": ";
        const std::string message = imtau::test::errorOf([&] { readVerilog(file, top); });
        std::cout << "  " << file.filename().string() << ": " << (message.empty() ? "no error" : message) << '\n';
        ASSERT_FALSE(message.empty()) << "no error raised for " << file;
        EXPECT_EQ(message.rfind(where, 0), 0u) << "'" << where << "' does not start: " << message;
        for (const std::string& part : parts)
            EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' missing from: " << message;
    }

    // A module whose statement from line 7 on must fail at the given line
    void expectStatementError(const std::string& name, const std::string& statement,
                              const std::vector<std::string>& parts, int line = 7)
    {
        SCOPED_TRACE(statement);
        expectError(save(name, kPreamble + statement + "\nendmodule\n"), line, parts);
    }

    imtau::test::TempFolder folder_;
};

using NetlistVerilogRead = NetlistVerilogFiles;
using NetlistVerilogErrors = NetlistVerilogFiles;

}  // namespace

// Reading

TEST(NetlistVerilogSmall, ReadsYosysNetlistFieldByField)
{
    std::cout << "  reading " << smallNetlist << '\n';
    const Module module = readVerilog(smallNetlist);

    EXPECT_EQ(module.file, smallNetlist);
    EXPECT_EQ(module.name, "imtau_small");
    EXPECT_EQ(module.line, 3);

    // Ports, msb first
    ASSERT_EQ(module.ports.size(), 6u);
    const std::vector<std::string> portNames = {"adder_a[1]", "adder_a[0]", "mux_in", "adder_sum[1]", "adder_sum[0]", "mux_out"};
    const std::vector<Direction> directions = {Direction::Input,  Direction::Input,  Direction::Input,
                                               Direction::Output, Direction::Output, Direction::Output};
    const std::vector<int> lines = {4, 4, 6, 8, 8, 10};
    for (std::size_t i = 0; i < portNames.size(); ++i) {
        SCOPED_TRACE(portNames[i]);
        EXPECT_EQ(module.ports[i].name, portNames[i]);
        EXPECT_EQ(module.ports[i].direction, directions[i]);
        EXPECT_EQ(module.ports[i].line, lines[i]);
    }

    // Output and wire declarations of one name give one net
    EXPECT_EQ(module.nets, (std::vector<std::string>{"adder_a[1]", "adder_a[0]", "mux_in", "adder_sum[1]",
                                                     "adder_sum[0]", "mux_out", "adder.carry4"}));

    // Instances
    ASSERT_EQ(module.instances.size(), 3u);
    const auto* driver = module.instance("adder.carry4_driver");
    ASSERT_NE(driver, nullptr);
    EXPECT_EQ(driver->cell, "sg13g2_buf_8");
    EXPECT_EQ(driver->line, 13);
    EXPECT_EQ(driver->pins, (std::map<std::string, std::string>{{"A", "adder_a[0]"}, {"X", "adder.carry4"}}));

    const auto* join = module.instance("adder.join");
    ASSERT_NE(join, nullptr);
    EXPECT_EQ(join->cell, "sg13g2_nand2_1");
    EXPECT_EQ(join->line, 17);
    EXPECT_EQ(join->pins, (std::map<std::string, std::string>{{"A", "adder.carry4"}, {"B", "adder_a[1]"}, {"Y", "mux_out"}}));

    const auto* tie = module.instance("tie");
    ASSERT_NE(tie, nullptr);
    EXPECT_EQ(tie->cell, "sg13g2_nand2_1");
    EXPECT_EQ(tie->line, 22);
    EXPECT_EQ(tie->pins, (std::map<std::string, std::string>{{"A", "mux_in"}, {"B", "1'b1"}, {"Y", "adder_sum[0]"}}));
    EXPECT_EQ(module.instances[2].name, "tie");

    // Assign to an output bit
    ASSERT_EQ(module.assigns.size(), 1u);
    EXPECT_EQ(module.assigns[0].target, "adder_sum[1]");
    EXPECT_EQ(module.assigns[0].source, "adder.carry4");
    EXPECT_EQ(module.assigns[0].line, 27);

    // Lookups
    ASSERT_NE(module.port("mux_out"), nullptr);
    EXPECT_EQ(module.port("mux_out")->direction, Direction::Output);
    EXPECT_EQ(module.port("adder_sum"), nullptr);
    EXPECT_EQ(module.instance("carry4_driver"), nullptr);
}

TEST_F(NetlistVerilogRead, ReadsAnsiHeader)
{
    const fs::path file = save("ansi", "module nokit_ansi(input [1:0] a, input wire b, c,\n"
                                       "                 output [0:1] y, inout signed z);\n"
                                       "  sg13g2_nand2_1 g (.A(a[1]), .B(c), .Y(y[0]));\n"
                                       "  assign y[1] = b;\n"
                                       "endmodule\n");
    const Module module = readVerilog(file);

    std::vector<std::string> names;
    for (const auto& port : module.ports)
        names.push_back(port.name);
    EXPECT_EQ(names, (std::vector<std::string>{"a[1]", "a[0]", "b", "c", "y[0]", "y[1]", "z"}));
    EXPECT_EQ(module.port("c")->direction, Direction::Input);
    EXPECT_EQ(module.port("y[1]")->direction, Direction::Output);
    EXPECT_EQ(module.port("y[1]")->line, 2);
    EXPECT_EQ(module.port("z")->direction, Direction::Inout);
    EXPECT_EQ(module.nets, names);
    EXPECT_EQ(module.instance("g")->pins.at("A"), "a[1]");
    EXPECT_EQ(assignsOf(module), (std::vector<std::pair<std::string, std::string>>{{"y[1]", "b"}}));
}

TEST_F(NetlistVerilogRead, SplitsConcatenationBitByBit)
{
    const fs::path file = save("concatenation", "module nokit_join(a, b, y, w);\n"
                                                "  input [3:0] a;\n"
                                                "  input b;\n"
                                                "  output [7:0] y;\n"
                                                "  output [1:0] w;\n"
                                                "  assign y = { a[2:1], b, 2'h2,\n"
                                                "               1'd0, \\a [3], a[0] };\n"
                                                "  assign { w[0], w[1] } = 2'b01;\n"
                                                "endmodule\n");
    const Module module = readVerilog(file);

    const std::vector<std::pair<std::string, std::string>> expected = {
        {"y[7]", "a[2]"}, {"y[6]", "a[1]"}, {"y[5]", "b"},    {"y[4]", "1'b1"}, {"y[3]", "1'b0"},
        {"y[2]", "1'b0"}, {"y[1]", "a[3]"}, {"y[0]", "a[0]"}, {"w[0]", "1'b0"}, {"w[1]", "1'b1"},
    };
    EXPECT_EQ(assignsOf(module), expected);
    EXPECT_EQ(module.assigns.front().line, 6);
    EXPECT_EQ(module.assigns.back().line, 8);
}

TEST_F(NetlistVerilogRead, ReadsEscapedNamesConstantsAndComments)
{
    const fs::path file = save("escaped", "/* header\n"
                                          "   comment */\n"
                                          "(* top = 1 *)\n"
                                          "module nokit_escaped(\\in.a , y);\n"
                                          "  input \\in.a ;\n"
                                          "  output y;\n"
                                          "  wire y;\n"
                                          "  wire [2:0] \\adder.carry4 ; // carries\n"
                                          "  wire \\$abc$123$new_n5_ ;\n"
                                          "  (* src = \"nokit.v:1 *) \" *) sg13g2_nand2_1 \\$abc$123$auto_7  (\n"
                                          "    .A(1'd0), .B(\\in.a ), .Y(\\$abc$123$new_n5_ )\n"
                                          "  );\n"
                                          "  sg13g2_buf_8 \\adder.carry4_driver  (.A(\\adder.carry4 [2]), .X());\n"
                                          "  assign y = \\$abc$123$new_n5_ ;\n"
                                          "  assign \\adder.carry4  = 3'b1_0_1;\n"
                                          "endmodule\n");
    const Module module = readVerilog(file);

    EXPECT_EQ(module.name, "nokit_escaped");
    EXPECT_EQ(module.port("in.a")->line, 5);
    EXPECT_EQ(module.nets, (std::vector<std::string>{"in.a", "y", "adder.carry4[2]", "adder.carry4[1]",
                                                     "adder.carry4[0]", "$abc$123$new_n5_"}));

    const auto* nand = module.instance("$abc$123$auto_7");
    ASSERT_NE(nand, nullptr);
    EXPECT_EQ(nand->line, 10);
    EXPECT_EQ(nand->pins, (std::map<std::string, std::string>{
                              {"A", "1'b0"}, {"B", "in.a"}, {"Y", "$abc$123$new_n5_"}}));

    // An empty connection leaves the pin out
    const auto* buffer = module.instance("adder.carry4_driver");
    ASSERT_NE(buffer, nullptr);
    EXPECT_EQ(buffer->pins, (std::map<std::string, std::string>{{"A", "adder.carry4[2]"}}));

    EXPECT_EQ(assignsOf(module), (std::vector<std::pair<std::string, std::string>>{
                                     {"y", "$abc$123$new_n5_"},
                                     {"adder.carry4[2]", "1'b1"},
                                     {"adder.carry4[1]", "1'b0"},
                                     {"adder.carry4[0]", "1'b1"}}));
}

TEST_F(NetlistVerilogRead, ReadsNamedTopAndSkipsTheRest)
{
    const fs::path file = save("several", "module nokit_model(input a, output reg y);\n"
                                          "  always @(*) y = a;\n"
                                          "endmodule\n"
                                          "module nokit_top(a, y);\n"
                                          "  input a;\n"
                                          "  output y;\n"
                                          "  nokit_model m (.a(a), .y(y));\n"
                                          "endmodule\n");
    const Module module = readVerilog(file, "nokit_top");
    EXPECT_EQ(module.name, "nokit_top");
    EXPECT_EQ(module.line, 4);
    EXPECT_EQ(module.instance("m")->cell, "nokit_model");
}

// Failures

TEST_F(NetlistVerilogErrors, MissingFileFails)
{
    const fs::path file = folder_.path() / "nokit_missing.v";
    expectError(file, 0, {"cannot open"});
}

TEST_F(NetlistVerilogErrors, PositionalConnectionFails)
{
    expectStatementError("positional", "  sg13g2_nand2_1 g (a[0], b, y);", {"positional", "instance g"});
}

TEST_F(NetlistVerilogErrors, PinNamedTwiceFails)
{
    expectStatementError("pin_twice", "  sg13g2_nand2_1 g (.A(a[0]), .B(b), .A(b), .Y(y));", {"pin A", "twice"});
    expectStatementError("empty_pin_twice", "  sg13g2_nand2_1 g (.A(), .B(b),\n .A(b), .Y(y));", {"pin A", "twice"}, 8);
}

TEST_F(NetlistVerilogErrors, InstanceNameTwiceFails)
{
    const fs::path file = save("instance_twice", kPreamble +
                                                     "  sg13g2_nand2_1 g (.A(a[0]), .B(b), .Y(n1));\n"
                                                     "  sg13g2_buf_8 g (.A(n1), .X(y));\n"
                                                     "endmodule\n");
    expectError(file, 8, {"instance g", "twice", "line 7"});
}

TEST_F(NetlistVerilogErrors, UndeclaredNetFails)
{
    expectStatementError("undeclared_pin", "  sg13g2_buf_8 g (.A(n2), .X(y));", {"net n2", "not declared"});
    expectStatementError("undeclared_assign", "  assign y = \\adder.carry4 ;", {"net adder.carry4", "not declared"});
    expectStatementError("outside_range", "  sg13g2_buf_8 g (.A(a[2]), .X(y));", {"net a[2]", "not declared", "[1:0]"});
    expectStatementError("scalar_bit", "  assign y = b[0];", {"net b[0]", "not declared"});
}

TEST_F(NetlistVerilogErrors, SeveralBitsOnPinFail)
{
    expectStatementError("bus_pin", "  sg13g2_buf_8 g (.A(a), .X(y));", {"pin A", "2 bits"});
    expectStatementError("concatenation_pin", "  sg13g2_buf_8 g (.A({b, n1}), .X(y));", {"pin A", "2 bits"});
    expectStatementError("wide_constant_pin", "  sg13g2_buf_8 g (.A(2'b00), .X(y));", {"pin A", "2 bits"});
}

TEST_F(NetlistVerilogErrors, AssignWidthMismatchFails)
{
    expectStatementError("assign_width", "  assign a = { b, n1, y };", {"3 bits to 2 bits"});
    expectStatementError("assign_bus_to_bit", "  assign y = a;", {"2 bits to 1 bit;"});
}

TEST_F(NetlistVerilogErrors, ConstantOnLeftFails)
{
    expectStatementError("constant_left", "  assign 1'b0 = b;", {"constant 1'b0", "left"});
    expectStatementError("constant_in_concatenation", "  assign { n1, 1'b1 } = a;", {"constant 1'b1", "left"});
}

TEST_F(NetlistVerilogErrors, BehaviouralConstructFails)
{
    const std::vector<std::string> statements = {
        "  always @(*) n1 = b;",      "  initial n1 = 0;",         "  reg r;",
        "  parameter WIDTH = 2;",     "  generate endgenerate",    "  function f; endfunction",
        "  task t; endtask",          "  defparam g.WIDTH = 2;",
    };
    for (const std::string& statement : statements)
        expectStatementError("behavioural", statement, {"only structural netlists are read"});

    // In an ANSI header as well
    expectError(save("behavioural_header", "module nokit_reg(input a,\n output reg y);\nendmodule\n"), 2,
                {"'reg'", "only structural netlists are read"});
}

TEST_F(NetlistVerilogErrors, UnterminatedCommentFails)
{
    expectError(save("open_comment", kPreamble + "  /* comment\n\nendmodule\n"), 7, {"comment is never closed"});
}

TEST_F(NetlistVerilogErrors, UnterminatedModuleFails)
{
    expectError(save("open_module", kPreamble + "  assign y = b;\n"), 1, {"nokit_top", "no endmodule"});
    expectError(save("open_module_before_next", kPreamble + "module nokit_next;\nendmodule\n"), 1,
                {"nokit_top", "no endmodule"});
}

TEST_F(NetlistVerilogErrors, UnexpectedTokenFails)
{
    expectStatementError("missing_semicolon", "  sg13g2_buf_8 g (.A(b), .X(y))\n  wire n2;", {"expected ';'", "found 'wire'"}, 8);
    expectStatementError("stray_symbol", "  ;", {"expected a declaration, an instance, an assign or endmodule", "found ';'"});
    expectStatementError("unsized_number", "  assign y = 1;", {"unsized number 1"});
    expectError(save("stray_word", "wire a;\n"), 1, {"expected 'module'", "found 'wire'"});
}

TEST_F(NetlistVerilogErrors, NoModuleFails)
{
    expectError(save("empty", "// nothing here\n"), 0, {"no module"});
}

TEST_F(NetlistVerilogErrors, SeveralModulesWithoutTopFail)
{
    const fs::path file = save("two_modules", "module nokit_a;\nendmodule\nmodule nokit_b;\nendmodule\n");
    expectError(file, 0, {"2 modules", "nokit_a, nokit_b"});
}

TEST_F(NetlistVerilogErrors, TopNotFoundFails)
{
    const fs::path file = save("wrong_top", "module nokit_a;\nendmodule\n");
    expectError(file, 0, {"no module nokit_top", "nokit_a"}, "nokit_top");
}

TEST_F(NetlistVerilogErrors, PortWithoutDirectionFails)
{
    const fs::path file = save("no_direction", "module nokit_top(a,\n  y);\n  input a;\n  wire y;\nendmodule\n");
    expectError(file, 2, {"port y", "never declared as input, output or inout"});
}

TEST_F(NetlistVerilogErrors, ConflictingDeclarationsFail)
{
    expectStatementError("wire_twice", "  wire n1;", {"n1 is declared twice", "line 6"});
    expectStatementError("direction_twice", "  output b;", {"b is declared twice", "line 3"});
    expectStatementError("range_differs", "  wire [2:0] y;", {"y is declared as [2:0] but was scalar"});
    expectStatementError("not_listed", "  input c;", {"c has a direction but is not in the port list"});
    expectStatementError("bit_clash", "  wire \\a[1] ;", {"net a[1] is declared twice"});
}

TEST_F(NetlistVerilogErrors, UnreadableConstantFails)
{
    expectStatementError("undefined_bit", "  assign y = 1'bx;", {"1'bx", "x and z bits are not read"});
    expectStatementError("too_wide", "  assign a = 2'h7;", {"2'h7", "does not fit in 2 bits"});
    expectStatementError("no_base", "  assign y = 1'0;", {"cannot read constant 1'0"});
}
