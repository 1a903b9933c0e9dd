// Wire SPEF writer tests
#include "support.hh"
#include "wire/description.hh"
#include "wire/spef.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>
#include <vector>

namespace wire = imtau::wire;
using imtau::test::TempFolder;

namespace {

struct SpefResistor {
    std::string from, to;
    double ohms = 0;
};

// One *D_NET block as read back
struct SpefNet {
    double total = 0;
    std::vector<std::string> connections;
    std::map<std::string, double> capacitance;
    std::vector<SpefResistor> resistors;
};

std::map<std::string, SpefNet> parseNets(const std::string& spef)
{
    std::map<std::string, SpefNet> nets;
    std::istringstream lines(spef);
    SpefNet* net = nullptr;
    std::string section;
    for (std::string line; std::getline(lines, line);) {
        std::istringstream words(line);
        std::string first;
        if (!(words >> first))
            continue;
        if (first == "*D_NET") {
            std::string name;
            words >> name;
            net = &nets[name];
            words >> net->total;
            section.clear();
        } else if (first == "*CONN" || first == "*CAP" || first == "*RES") {
            section = first;
        } else if (first == "*END") {
            net = nullptr;
        } else if (net && section == "*CONN") {
            net->connections.push_back(line);
        } else if (net && section == "*CAP") {
            std::string node;
            double femtofarads = 0;
            words >> node >> femtofarads;
            net->capacitance[node] += femtofarads;
        } else if (net && section == "*RES") {
            SpefResistor resistor;
            words >> resistor.from >> resistor.to >> resistor.ohms;
            net->resistors.push_back(resistor);
        }
    }
    return nets;
}

class WireSpef : public ::testing::Test {
protected:
    TempFolder folder_{"imtau_wire_spef"};

    std::string spefOf(const std::string& text)
    {
        auto file = folder_.path() / "nets.wires";
        std::ofstream(file) << text;
        std::ostringstream out;
        wire::writeSpef(out, wire::readDescription(file), "wire_unit");
        return out.str();
    }
};

bool closeTo(double value, double expected) { return std::abs(value - expected) <= 1e-9 * std::abs(expected); }

}  // namespace

TEST_F(WireSpef, LumpedSegmentIsOneResistorAndFarCapacitance)
{
    std::printf("  lumped 250 ohm, 6 fF from u2/Y to port mux_out\n");
    auto nets = parseNets(spefOf("mux_out u2/Y mux_out 250 6 lumped\n"));
    ASSERT_EQ(nets.count("mux_out"), 1u);
    const SpefNet& net = nets["mux_out"];

    ASSERT_EQ(net.resistors.size(), 1u);
    EXPECT_EQ(net.resistors[0].from, "u2:Y");
    EXPECT_EQ(net.resistors[0].to, "mux_out");
    EXPECT_DOUBLE_EQ(net.resistors[0].ohms, 250);

    ASSERT_EQ(net.capacitance.size(), 1u);
    ASSERT_EQ(net.capacitance.count("mux_out"), 1u);
    EXPECT_TRUE(closeTo(net.capacitance.at("mux_out"), 6)) << net.capacitance.at("mux_out");
    EXPECT_TRUE(closeTo(net.total, 6)) << net.total;
}

TEST_F(WireSpef, DistributedSegmentIsTenSections)
{
    std::printf("  distributed 773 ohm, 140 fF from drv/X to far/A in %d sections\n", wire::spefSections);
    auto nets = parseNets(spefOf("w drv/X far/A 773 140 distributed\n"));
    ASSERT_EQ(nets.count("w"), 1u);
    const SpefNet& net = nets["w"];

    // check the chain of resistors
    ASSERT_EQ(net.resistors.size(), 10u);
    double ohms = 0;
    for (const auto& resistor : net.resistors)
        ohms += resistor.ohms;
    std::printf("  %zu resistors, %.12g ohm in all\n", net.resistors.size(), ohms);
    EXPECT_TRUE(closeTo(ohms, 773)) << ohms;
    EXPECT_EQ(net.resistors.front().from, "drv:X");
    EXPECT_EQ(net.resistors.back().to, "far:A");
    for (size_t i = 1; i < net.resistors.size(); ++i)
        EXPECT_EQ(net.resistors[i].from, net.resistors[i - 1].to) << "resistor " << i + 1;

    // check half a section at each end and a whole one inside
    double femtofarads = 0;
    for (const auto& [node, value] : net.capacitance)
        femtofarads += value;
    std::printf("  %zu capacitors, %.12g fF in all\n", net.capacitance.size(), femtofarads);
    EXPECT_TRUE(closeTo(femtofarads, 140)) << femtofarads;
    ASSERT_EQ(net.capacitance.count("drv:X"), 1u);
    ASSERT_EQ(net.capacitance.count("far:A"), 1u);
    EXPECT_TRUE(closeTo(net.capacitance.at("drv:X"), 7)) << net.capacitance.at("drv:X");
    EXPECT_TRUE(closeTo(net.capacitance.at("far:A"), 7)) << net.capacitance.at("far:A");
    for (const auto& [node, value] : net.capacitance)
        if (node != "drv:X" && node != "far:A") {
            EXPECT_TRUE(closeTo(value, 14)) << node << " " << value;
        }
    EXPECT_TRUE(closeTo(net.total, 140)) << net.total;
}

TEST_F(WireSpef, NetTotalIsWireCapacitance)
{
    std::printf("  a net of lumped and distributed segments: *D_NET total against the segments\n");
    std::string text = "adder.carry4 adder.carry4_driver/X adder.carry4:1 120 8.25 lumped\n"
                       "adder.carry4 adder.carry4:1 _077_/A 773 140 distributed\n"
                       "adder.carry4 adder.carry4:1 adder_sum[1] 40 3.5 lumped\n";
    auto nets = parseNets(spefOf(text));
    ASSERT_EQ(nets.count("adder\\.carry4"), 1u);
    const SpefNet& net = nets["adder\\.carry4"];
    EXPECT_TRUE(closeTo(net.total, 151.75)) << net.total;

    // add up the capacitors
    double femtofarads = 0;
    for (const auto& [node, value] : net.capacitance)
        femtofarads += value;
    EXPECT_TRUE(closeTo(femtofarads, 151.75)) << femtofarads;
    EXPECT_EQ(net.resistors.size(), 12u);
}

TEST_F(WireSpef, ConnectionsGiveDirections)
{
    std::printf("  *CONN of a pin driver, a port driver, pin sinks and a port sink\n");
    std::string text = "adder.carry4 adder.carry4_driver/X adder.carry4:1 120 8 lumped\n"
                       "adder.carry4 adder.carry4:1 _077_/A 30 2 lumped\n"
                       "adder.carry4 adder.carry4:1 adder_sum[1] 40 3 lumped\n"
                       "adder_a[0] adder_a[0] adder.carry4_driver/A 10 1 lumped\n";
    auto nets = parseNets(spefOf(text));

    const SpefNet& carry = nets["adder\\.carry4"];
    for (const auto& line : carry.connections)
        std::printf("    %s\n", line.c_str());
    std::vector<std::string> expected{"*I adder\\.carry4_driver:X O", "*I _077_:A I", "*P adder_sum[1] O"};
    EXPECT_EQ(carry.connections, expected);

    const SpefNet& port = nets["adder_a[0]"];
    for (const auto& line : port.connections)
        std::printf("    %s\n", line.c_str());
    expected = {"*P adder_a[0] I", "*I adder\\.carry4_driver:A I"};
    EXPECT_EQ(port.connections, expected);

    // check that pins are written INSTANCE:PIN
    for (const auto& resistor : carry.resistors)
        for (const auto& node : {resistor.from, resistor.to})
            EXPECT_EQ(node.find('/'), std::string::npos) << node;
}

TEST(WireSpefName, EscapesPunctuation)
{
    std::printf("  spefName of plain, bus and punctuated names\n");
    EXPECT_EQ(wire::spefName("adder.carry4"), "adder\\.carry4");
    EXPECT_EQ(wire::spefName("adder_sum[3]"), "adder_sum[3]");
    EXPECT_EQ(wire::spefName("net$12"), "net\\$12");
    EXPECT_EQ(wire::spefName("top:n1"), "top\\:n1");
    EXPECT_EQ(wire::spefName("Abc_09_xyz"), "Abc_09_xyz");
    EXPECT_EQ(wire::spefName("a.b$c:d"), "a\\.b\\$c\\:d");
}

TEST_F(WireSpef, HeaderUnitsAndDelimiters)
{
    std::printf("  header lines of the SPEF\n");
    std::string spef = spefOf("mux_out u2/Y mux_out 250 6 lumped\n");
    std::vector<std::string> lines;
    std::istringstream in(spef);
    for (std::string line; std::getline(in, line);)
        lines.push_back(line);
    ASSERT_FALSE(lines.empty());
    EXPECT_EQ(lines.front().rfind("*SPEF ", 0), 0u) << lines.front();
    for (std::string wanted : {"*DESIGN \"wire_unit\"", "*DESIGN_FLOW \"PIN_CAP NONE\"", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*DIVIDER /",
                               "*DELIMITER :"}) {
        bool found = std::find(lines.begin(), lines.end(), wanted) != lines.end();
        std::printf("    %-30s %s\n", wanted.c_str(), found ? "present" : "missing");
        EXPECT_TRUE(found) << wanted;
    }
}
