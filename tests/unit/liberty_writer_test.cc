// Liberty writer tests
#include "support.hh"
#include "liberty/library.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include <sys/wait.h>
#include <unistd.h>

namespace liberty = imtau::liberty;
namespace kit = imtau::kit;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

std::filesystem::path kitLib() {
    return imtau::test::typicalLiberty();
}

const liberty::Corner corner{"tt", "tt", 1.2, 25};

// Straight-line models: intrinsic + resistance * load + share * slew
liberty::Model line(double intrinsic, double resistance, double share) {
    return [=](double slew, double load) { return intrinsic + resistance * load + share * slew; };
}

liberty::TimingArc arc(const std::string& related, const std::string& sense, double scale,
                       const std::string& when = "", const std::string& sdfCond = "") {
    liberty::TimingArc timing;
    timing.relatedPin = related;
    timing.sense = sense;
    timing.when = when;
    timing.sdfCond = sdfCond;
    timing.cellRise = line(scale * 10 * ps, scale * 5e3, 0.2);
    timing.cellFall = line(scale * 8 * ps, scale * 4e3, 0.15);
    timing.riseTransition = line(scale * 6 * ps, scale * 9e3, 0.1);
    timing.fallTransition = line(scale * 5 * ps, scale * 7e3, 0.1);
    return timing;
}

liberty::Cell cell(const std::string& name, const std::vector<std::string>& inputs, const std::string& function,
                   const std::vector<liberty::TimingArc>& arcs) {
    liberty::Cell result;
    result.name = name;
    result.area = 7.2576;
    for (const std::string& input : inputs) result.inputs.push_back({input, 2 * fF, 2.2 * fF});
    liberty::OutputPin output;
    output.name = "Y";
    output.function = function;
    output.maxCapacitance = 64 * fF;
    output.maxTransition = 640 * ps;
    output.arcs = arcs;
    result.outputs.push_back(output);
    result.slews = {10 * ps, 40 * ps, 160 * ps, 640 * ps};
    result.loads = {1 * fF, 4 * fF, 16 * fF, 64 * fF};
    return result;
}

// An inverter, a NAND with a conditional arc beside the default, and an XOR whose input works both ways
std::vector<liberty::Cell> smallLibrary() {
    std::vector<liberty::Cell> cells;
    cells.push_back(cell("nokit_inv_1", {"A"}, "!A", {arc("A", "negative_unate", 1)}));
    cells.push_back(cell("nokit_nand2_1", {"A", "B"}, "!(A&B)",
                         {arc("A", "negative_unate", 1.1), arc("B", "negative_unate", 1.2, "A", "A == 1'b1"),
                          arc("B", "negative_unate", 1.2)}));
    liberty::Cell xorCell = cell("nokit_xor2_1", {"A", "B"}, "(A^B)",
                                 {arc("A", "positive_unate", 1.5, "!B", "B == 1'b0"),
                                  arc("A", "negative_unate", 1.6, "B", "B == 1'b1"), arc("A", "positive_unate", 1.5),
                                  arc("A", "negative_unate", 1.6), arc("B", "positive_unate", 1.5),
                                  arc("B", "negative_unate", 1.6)});
    xorCell.loads = {1 * fF, 3 * fF, 9 * fF, 27 * fF, 64 * fF};
    cells.push_back(xorCell);
    return cells;
}

std::string written(const std::vector<liberty::Cell>& cells) {
    std::ostringstream out;
    liberty::write(out, "nokit_typ", kit::readLibertyHeader(kitLib()), corner, cells, "imtau liberty --corner tt");
    return out.str();
}

// The group opened by the first '{' at or after from, braces included
std::string group(const std::string& text, std::size_t from) {
    std::size_t open = text.find('{', from);
    if (open == std::string::npos) throw std::runtime_error("no group");
    int depth = 0;
    for (std::size_t at = open; at < text.size(); ++at) {
        if (text[at] == '{') ++depth;
        if (text[at] == '}' && --depth == 0) return text.substr(open, at - open + 1);
    }
    throw std::runtime_error("unclosed group");
}

std::vector<double> numbers(const std::string& text) {
    std::vector<double> result;
    std::string cleaned = text;
    for (char& c : cleaned)
        if (c == ',' || c == '"' || c == '\\') c = ' ';
    std::istringstream in(cleaned);
    double value = 0;
    while (in >> value) result.push_back(value);
    return result;
}

// Rows of one table of one timing group, read back from the written text
std::vector<std::vector<double>> readTable(const std::string& text, const std::string& cellName,
                                           const std::string& related, const std::string& when,
                                           const std::string& table) {
    std::string body = group(text, text.find("cell (" + cellName + ")"));
    std::size_t at = 0;
    while ((at = body.find("timing ()", at)) != std::string::npos) {
        std::string timing = group(body, at);
        at += timing.size();
        bool sameWhen = when.empty() ? timing.find("when :") == std::string::npos
                                     : timing.find("when : \"" + when + "\";") != std::string::npos;
        if (timing.find("related_pin : \"" + related + "\";") == std::string::npos || !sameWhen) continue;
        std::string values = group(timing, timing.find(table + " ("));
        std::size_t open = values.find("values (");
        std::size_t close = values.find(");", open);
        std::vector<std::vector<double>> rows;
        std::size_t quote = values.find('"', open);
        while (quote < close) {
            std::size_t end = values.find('"', quote + 1);
            rows.push_back(numbers(values.substr(quote + 1, end - quote - 1)));
            quote = values.find('"', end + 1);
        }
        return rows;
    }
    throw std::runtime_error("no timing group for " + related + " in " + cellName);
}

std::vector<double> readIndex(const std::string& text, const std::string& templateName, const std::string& index) {
    std::string body = group(text, text.find("lu_table_template (" + templateName + ")"));
    std::size_t at = body.find(index + " (\"");
    return numbers(body.substr(at + index.size() + 2, body.find(')', at) - at - index.size() - 2));
}

int count(const std::string& text, const std::string& part) {
    int found = 0;
    for (std::size_t at = text.find(part); at != std::string::npos; at = text.find(part, at + 1)) ++found;
    return found;
}

class LibertyWriterFiles : public ::testing::Test {
protected:
    void SetUp() override {
        folder_ = std::filesystem::temp_directory_path() / ("imtau_liberty_writer_" + std::to_string(::getpid()));
        std::filesystem::create_directories(folder_);
    }
    void TearDown() override { std::filesystem::remove_all(folder_); }

    std::filesystem::path save(const std::string& name, const std::string& text) {
        std::filesystem::path path = folder_ / name;
        std::ofstream(path) << text;
        return path;
    }

    std::filesystem::path folder_;
};

void expectFailure(const std::vector<liberty::Cell>& cells, const std::vector<std::string>& parts) {
    std::ostringstream out;
    try {
        liberty::write(out, "nokit_typ", kit::readLibertyHeader(kitLib()), corner, cells, "test");
        ADD_FAILURE() << "no error raised";
    } catch (const imtau::Error& error) {
        std::cout << "  " << error.what() << '\n';
        for (const std::string& part : parts)
            EXPECT_NE(std::string(error.what()).find(part), std::string::npos) << error.what();
    }
    EXPECT_TRUE(out.str().empty()) << "text was written before the failure";
}

}  // namespace

TEST(LibertyWriter, EntryMatchesHandCalculation) {
    std::string text = written(smallLibrary());

    // nokit_inv_1 cell_rise at 40 ps, 16 fF: 10 ps + 5 kohm x 16 fF + 0.2 x 40 ps = 10 + 80 + 8 = 98 ps = 0.098 ns
    auto rows = readTable(text, "nokit_inv_1", "A", "", "cell_rise");
    ASSERT_EQ(rows.size(), 4u);
    ASSERT_EQ(rows[1].size(), 4u);
    std::cout << "nokit_inv_1 cell_rise at 40 ps, 16 fF: " << rows[1][2] << " ns\n";
    EXPECT_NEAR(rows[1][2], 0.098, 0.098 * 1e-6);

    // nokit_nand2_1 B fall_transition when A at 640 ps, 64 fF: 1.2 x (5 ps + 7 kohm x 64 fF) + 0.1 x 640 ps
    // = 1.2 x (5 + 448) + 64 = 607.6 ps = 0.6076 ns
    rows = readTable(text, "nokit_nand2_1", "B", "A", "fall_transition");
    std::cout << "nokit_nand2_1 B fall_transition when A at 640 ps, 64 fF: " << rows[3][3] << " ns\n";
    EXPECT_NEAR(rows[3][3], 0.6076, 0.6076 * 1e-6);

    // inverter and NAND share one index, so one template, named after the inverter
    EXPECT_EQ(count(text, "lu_table_template ("), 2);
    EXPECT_EQ(count(text, "(nokit_inv_1_Y)"), 1 + 4 + 4 * 3);
    EXPECT_EQ(readIndex(text, "nokit_inv_1_Y", "index_1"), (std::vector<double>{0.01, 0.04, 0.16, 0.64}));
    EXPECT_EQ(readIndex(text, "nokit_xor2_1_Y", "index_2"), (std::vector<double>{0.001, 0.003, 0.009, 0.027, 0.064}));

    // input capacitance is the mean of 2 fF and 2.2 fF, in pF
    EXPECT_NE(text.find("capacitance : 0.0021;"), std::string::npos);
    EXPECT_NE(text.find("rise_capacitance : 0.002;"), std::string::npos);
    EXPECT_NE(text.find("fall_capacitance : 0.0022;"), std::string::npos);
    EXPECT_NE(text.find("sdf_cond : \"A == 1'b1\";"), std::string::npos);
    EXPECT_NE(text.find("default_max_transition : 0.64;"), std::string::npos);
    EXPECT_NE(text.find("operating_conditions (tt)"), std::string::npos);
}

TEST(LibertyWriter, DefaultMaxTransitionIsSmallestTopSlew) {
    // the first cell reaches furthest
    std::vector<liberty::Cell> cells = smallLibrary();
    cells[0].slews.back() = 800 * ps;
    std::string text = written(cells);
    std::cout << "first cell to 800 ps: " << text.substr(text.find("default_max_transition"), 32) << '\n';
    EXPECT_NE(text.find("default_max_transition : 0.64;"), std::string::npos);

    // the first cell stops soonest
    cells = smallLibrary();
    cells[0].slews.back() = 500 * ps;
    cells[0].outputs[0].maxTransition = 500 * ps;
    text = written(cells);
    std::cout << "first cell to 500 ps: " << text.substr(text.find("default_max_transition"), 32) << '\n';
    EXPECT_NE(text.find("default_max_transition : 0.5;"), std::string::npos);
}

TEST(LibertyWriter, BannerNamesTheCommand) {
    std::ostringstream out;
    liberty::write(out, "nokit_typ", kit::readLibertyHeader(kitLib()), corner, smallLibrary(),
                   "imtau liberty --note */ closes\ncomments");
    std::string text = out.str();
    std::cout << text.substr(0, text.find("library ("));
    EXPECT_EQ(text.rfind("/*", 0), 0u);
    EXPECT_NE(text.find("Generated by imtau"), std::string::npos);
    EXPECT_NE(text.find("imtau liberty --note * / closes comments"), std::string::npos);
    EXPECT_EQ(count(text, "*/"), 1);
}

TEST_F(LibertyWriterFiles, HeaderReadsBack) {
    kit::LibertyHeader kit = kit::readLibertyHeader(kitLib());
    std::filesystem::path path = save("nokit_typ.lib", written(smallLibrary()));
    kit::LibertyHeader back = kit::readLibertyHeader(path);
    std::cout << "header of " << path << " read back\n";
    EXPECT_EQ(back.timeUnitText, kit.timeUnitText);
    EXPECT_EQ(back.capacitanceUnitText, kit.capacitanceUnitText);
    EXPECT_EQ(back.voltageUnitText, kit.voltageUnitText);
    EXPECT_EQ(back.currentUnitText, kit.currentUnitText);
    EXPECT_EQ(back.pullingResistanceUnitText, kit.pullingResistanceUnitText);
    EXPECT_EQ(back.leakagePowerUnitText, kit.leakagePowerUnitText);
    EXPECT_DOUBLE_EQ(back.timeUnit, kit.timeUnit);
    EXPECT_DOUBLE_EQ(back.capacitanceUnit, kit.capacitanceUnit);
    EXPECT_DOUBLE_EQ(back.inputThresholdRise, kit.inputThresholdRise);
    EXPECT_DOUBLE_EQ(back.outputThresholdFall, kit.outputThresholdFall);
    EXPECT_DOUBLE_EQ(back.slewLowerRise, kit.slewLowerRise);
    EXPECT_DOUBLE_EQ(back.slewUpperFall, kit.slewUpperFall);
    EXPECT_DOUBLE_EQ(back.slewDerate, kit.slewDerate);
}

TEST_F(LibertyWriterFiles, OpenStaReadsWithoutWarning) {
    std::filesystem::path lib = save("nokit_typ.lib", written(smallLibrary()));

    // One inverter from in to out, driven at 40 ps into 16 fF, so its rise delay is the 98 ps table entry.
    std::filesystem::path netlist = save("top.v",
                                         "module top (in, out);\n"
                                         "  input in;\n"
                                         "  output out;\n"
                                         "  nokit_inv_1 u1 (.A(in), .Y(out));\n"
                                         "endmodule\n");
    std::filesystem::path script = save("read.tcl", "read_liberty " + lib.string() + "\n" +
                                                        "puts \"cells [llength [get_lib_cells nokit_typ/*]]\"\n" +
                                                        "read_verilog " + netlist.string() + "\n" +
                                                        "link_design top\n"
                                                        "set_input_transition 0.04 [get_ports in]\n"
                                                        "set_load 0.016 [get_ports out]\n"
                                                        "report_checks -unconstrained -rise_to [get_ports out] "
                                                        "-format full -digits 4\n");
    std::string output;
    int status = imtau::test::runCommand("sta -no_init -no_splash -exit " + script.string(), output);
    std::cout << output;
    ASSERT_NE(status, 127) << "sta is not on PATH; CI installs OpenSTA 3.1";
    EXPECT_EQ(status, 0);
    EXPECT_EQ(output.find("Warning"), std::string::npos);
    EXPECT_EQ(output.find("Error"), std::string::npos);
    EXPECT_NE(output.find("cells 3"), std::string::npos);
    EXPECT_NE(output.find("0.0980"), std::string::npos) << "sta did not find the 98 ps rise delay";
}

TEST_F(LibertyWriterFiles, YosysReadsIt) {
    std::filesystem::path lib = save("nokit_typ.lib", written(smallLibrary()));
    std::string output;
    int status = imtau::test::runCommand("yosys -p \"read_liberty -lib " + lib.string() + "\"", output);
    ASSERT_NE(status, 127) << "yosys is not on PATH";
    EXPECT_EQ(status, 0) << output;
    EXPECT_EQ(output.find("ERROR"), std::string::npos) << output;
    EXPECT_NE(output.find("Imported 3 cell types"), std::string::npos) << output;
    std::cout << "yosys read the library\n";
}

TEST(LibertyWriter, ThrowingModelNamesCellAndArc) {
    std::vector<liberty::Cell> cells = smallLibrary();
    cells[1].outputs[0].arcs[1].riseTransition = [](double slew, double) -> double {
        if (slew > 200 * ps) throw std::domain_error("slew beyond the fit");
        return 20 * ps;
    };
    std::cout << "throwing model\n";
    expectFailure(cells, {"nokit_nand2_1 arc B -> Y when A rise_transition", "slew beyond the fit"});
}

TEST(LibertyWriter, BadCellsFail) {
    std::vector<liberty::Cell> cells = smallLibrary();
    cells[0].outputs[0].arcs[0].relatedPin = "nokit";
    std::cout << "unknown related pin\n";
    expectFailure(cells, {"nokit_inv_1", "nokit"});

    cells = smallLibrary();
    cells[0].outputs[0].arcs[0].sense = "nokit_unate";
    std::cout << "unknown sense\n";
    expectFailure(cells, {"nokit_inv_1", "nokit_unate"});

    cells = smallLibrary();
    cells[2].outputs[0].arcs[0].sdfCond.clear();
    std::cout << "when without sdf_cond\n";
    expectFailure(cells, {"nokit_xor2_1", "sdf_cond"});

    cells = smallLibrary();
    cells.push_back(cells[0]);
    std::cout << "repeated cell\n";
    expectFailure(cells, {"nokit_inv_1", "twice"});

    cells = smallLibrary();
    cells[0].inputs[0].fallCapacitance = 0;
    std::cout << "zero capacitance\n";
    expectFailure(cells, {"nokit_inv_1", "fall capacitance"});

    cells = smallLibrary();
    cells[0].outputs[0].arcs[0].cellFall = nullptr;
    std::cout << "missing model\n";
    expectFailure(cells, {"nokit_inv_1 arc A -> Y cell_fall"});

    // 8 significant digits are written, so points 1e-9 apart print alike.
    cells = smallLibrary();
    cells[0].slews[1] = cells[0].slews[0] * (1 + 1e-9);
    std::cout << "index points that print alike\n";
    expectFailure(cells, {"nokit_inv_1 slew index"});
    cells[0].slews[1] = cells[0].slews[0] * (1 + 1e-6);
    std::ostringstream out;
    EXPECT_NO_THROW(liberty::write(out, "nokit_typ", kit::readLibertyHeader(kitLib()), corner, cells, "test"));

    std::cout << "no cells\n";
    expectFailure({}, {"no cells"});
}

TEST(LibertyWriter, InconsistentHeaderFails) {
    kit::LibertyHeader header = kit::readLibertyHeader(kitLib());
    header.timeUnitText = "1ps";
    std::ostringstream out;
    try {
        liberty::write(out, "nokit_typ", header, corner, smallLibrary(), "test");
        ADD_FAILURE() << "no error raised";
    } catch (const imtau::Error& error) {
        std::cout << "  " << error.what() << '\n';
        EXPECT_NE(std::string(error.what()).find("time_unit"), std::string::npos);
    }

    header = kit::readLibertyHeader(kitLib());
    header.voltageUnitText = "1nokit";
    EXPECT_THROW(liberty::write(out, "nokit_typ", header, corner, smallLibrary(), "test"), imtau::Error);
}

TEST(LibertyWriter, TemplateNamesStayDistinct) {
    // x's pin y_Z and x_y's pin Z both make the name x_y_Z, so the second index takes a suffix;
    // a cell without arcs needs no template.
    std::vector<liberty::Cell> cells;
    cells.push_back(cell("x", {"A"}, "!A", {arc("A", "negative_unate", 1)}));
    cells[0].outputs[0].name = "y_Z";
    cells.push_back(cell("x_y", {"A"}, "!A", {arc("A", "negative_unate", 1)}));
    cells[1].outputs[0].name = "Z";
    cells[1].slews = {5 * ps, 50 * ps, 500 * ps};
    cells[1].outputs[0].maxTransition = 500 * ps;
    cells.push_back(cell("nokit_tie_1", {}, "1", {}));
    cells[2].slews = {7 * ps, 70 * ps};
    cells[2].outputs[0].maxTransition = 70 * ps;
    std::string text = written(cells);

    EXPECT_EQ(count(text, "lu_table_template ("), 2);
    EXPECT_EQ(readIndex(text, "x_y_Z", "index_1"), (std::vector<double>{0.01, 0.04, 0.16, 0.64}));
    EXPECT_EQ(readIndex(text, "x_y_Z_2", "index_1"), (std::vector<double>{0.005, 0.05, 0.5}));
    EXPECT_EQ(count(group(text, text.find("cell (x)")), "(x_y_Z) {"), 4);
    EXPECT_EQ(count(group(text, text.find("cell (x_y)")), "(x_y_Z_2) {"), 4);
    EXPECT_EQ(group(text, text.find("cell (nokit_tie_1)")).find("timing ()"), std::string::npos);
}

TEST(LibertyWriter, LimitsPastTheIndexFail) {
    // max_capacitance and max_transition may reach the last index point and not a step beyond it
    std::vector<liberty::Cell> cells = smallLibrary();
    EXPECT_NO_THROW(written(cells));
    cells[0].outputs[0].maxCapacitance = 64 * fF * (1 + 1e-6);
    std::cout << "max_capacitance past the load index\n";
    expectFailure(cells, {"nokit_inv_1", "max_capacitance", "load index"});

    cells = smallLibrary();
    cells[0].outputs[0].maxTransition = 640 * ps * (1 + 1e-6);
    std::cout << "max_transition past the slew index\n";
    expectFailure(cells, {"nokit_inv_1", "max_transition", "slew index"});
}

TEST(LibertyWriter, CornerProcessThatCouldCloseTheBannerFails) {
    // the process name stands in the banner comment, so it must be a plain name
    for (const std::string process : {"t*/t", "t t", "t\nt"}) {
        std::ostringstream out;
        liberty::Corner odd = corner;
        odd.process = process;
        EXPECT_THROW(liberty::write(out, "nokit_typ", kit::readLibertyHeader(kitLib()), odd, smallLibrary(), "test"),
                     imtau::Error)
            << process;
        EXPECT_TRUE(out.str().empty());
    }
}
