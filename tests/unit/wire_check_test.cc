// Wire check against ngspice tests
#include "support.hh"
#include "spice/deck_template.hh"
#include "spice/kit.hh"
#include "spice/runner.hh"
#include "wire/check.hh"
#include "wire/description.hh"

#include <gtest/gtest.h>

#include <array>
#include <cmath>
#include <map>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;
namespace spice = imtau::spice;
namespace wire = imtau::wire;
using imtau::RiseFall;
using imtau::test::errorOf;
using imtau::test::TempFolder;

namespace {

const double ps = 1e-12, fF = 1e-15;

struct DeckParts {
    std::vector<std::array<std::string, 2>> resistorNodes;
    std::vector<double> resistorOhms;
    std::map<std::string, double> capacitance;   // farads by SPICE node
    std::string step;                             // the vstep line
    std::vector<std::string> measures;
};

DeckParts partsOf(const std::string& deck)
{
    DeckParts parts;
    std::regex resistor(R"(^r\d+ (\S+) (\S+) (\S+)$)"), capacitor(R"(^c\d+ (\S+) 0 (\S+)$)");
    std::istringstream lines(deck);
    for (std::string line; std::getline(lines, line);) {
        std::smatch match;
        if (std::regex_match(line, match, resistor)) {
            parts.resistorNodes.push_back({match[1], match[2]});
            parts.resistorOhms.push_back(std::stod(match[3]));
        } else if (std::regex_match(line, match, capacitor)) {
            parts.capacitance[match[1]] += std::stod(match[2]);
        } else if (line.rfind("vstep ", 0) == 0) {
            parts.step = line;
        } else if (line.rfind("meas ", 0) == 0) {
            parts.measures.push_back(line);
        }
    }
    return parts;
}

class WireCheck : public ::testing::Test {
protected:
    TempFolder folder_{"imtau_wire_check"};
    spice::DeckTemplate deck_ = spice::DeckTemplate::load(fs::path(IMTAU_SOURCE_DIR) / "decks/wire/rc_tree.sp");

    wire::Description describe(const std::string& text)
    {
        auto file = folder_.path() / "nets.wires";
        std::ofstream(file) << text;
        return wire::readDescription(file);
    }

    fs::path save(const std::string& name, const std::string& text)
    {
        auto file = folder_.path() / name;
        std::ofstream(file) << text;
        return file;
    }

    // The message must start with the file, and the line where one is given.
    void expectFileError(const fs::path& file, int line, const std::string& part)
    {
        std::string message = errorOf([&] { wire::readCheckFile(file); });
        std::printf("  %s\n", message.c_str());
        std::string where = file.string() + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": ";
        EXPECT_EQ(message.rfind(where, 0), 0u) << message;
        EXPECT_NE(message.find(part), std::string::npos) << message;
    }
};

bool within(double value, double expected, double share) { return std::abs(value - expected) <= share * std::abs(expected); }

}  // namespace

// The bar

TEST(WireBar, JustInsideAndPastFivePercent)
{
    std::printf("  measured 100 ps: 5%% is 5 ps either side\n");
    EXPECT_TRUE(wire::withinWireBar(104.9 * ps, 100 * ps));
    EXPECT_FALSE(wire::withinWireBar(105.1 * ps, 100 * ps));
    EXPECT_TRUE(wire::withinWireBar(95.1 * ps, 100 * ps));
    EXPECT_FALSE(wire::withinWireBar(94.9 * ps, 100 * ps));
}

TEST(WireBar, JustInsideAndPastTheFloor)
{
    std::printf("  measured 10 ps: the 2 ps floor holds either side\n");
    EXPECT_TRUE(wire::withinWireBar(11.9 * ps, 10 * ps));
    EXPECT_FALSE(wire::withinWireBar(12.1 * ps, 10 * ps));
    EXPECT_TRUE(wire::withinWireBar(8.1 * ps, 10 * ps));
    EXPECT_FALSE(wire::withinWireBar(7.9 * ps, 10 * ps));
}

// With the figures swapped, 5% of 105.1 ps covers 5.1 ps and 5% of 95.1 ps does not cover 4.9 ps.
TEST(WireBar, TakenOnTheNgspiceFigure)
{
    std::printf("  modelled 100 ps against measured 105.1 and 95.1 ps\n");
    EXPECT_TRUE(wire::withinWireBar(100 * ps, 105.1 * ps));
    EXPECT_FALSE(wire::withinWireBar(100 * ps, 95.1 * ps));
    EXPECT_TRUE(wire::withinWireBar(100 * ps, 104.9 * ps));
    EXPECT_FALSE(wire::withinWireBar(100 * ps, 94.9 * ps));
}

// Deck text

TEST_F(WireCheck, DistributedSegmentIsFiftySections)
{
    std::printf("  deck of one distributed segment of 773 ohm and 140 fF, 5 fF rise and 7 fF fall at the sink\n");
    auto description = describe("w drv/X far/A 773 140 distributed\n");
    wire::PinLoads loads{{"far/A", {5 * fF, 7 * fF}}, {"drv/X", {9 * fF, 9 * fF}}, {"other/A", {11 * fF, 11 * fF}}};

    for (RiseFall edge : imtau::riseAndFall) {
        auto job = wire::checkJob(description.nets.front(), edge, loads, deck_);
        auto parts = partsOf(job.deck);
        std::printf("  %s: %zu resistors, %zu capacitors\n", job.name.c_str(), parts.resistorOhms.size(), parts.capacitance.size());

        // check the ladder
        ASSERT_EQ(parts.resistorOhms.size(), 50u);
        for (double ohms : parts.resistorOhms)
            EXPECT_TRUE(within(ohms, 773.0 / 50, 1e-12)) << ohms;
        std::string driver = parts.resistorNodes.front()[0], sink = parts.resistorNodes.back()[1];
        for (size_t i = 1; i < parts.resistorNodes.size(); ++i)
            EXPECT_EQ(parts.resistorNodes[i][0], parts.resistorNodes[i - 1][1]) << "resistor " << i + 1;

        // check the pin load, which is on the sink alone
        double load = edge == RiseFall::Rise ? 5 * fF : 7 * fF, section = 140 * fF / 50;
        double total = 0;
        for (const auto& [node, farads] : parts.capacitance)
            total += farads;
        EXPECT_TRUE(within(total, 140 * fF + load, 1e-9)) << total;
        EXPECT_TRUE(within(parts.capacitance[sink], section / 2 + load, 1e-9)) << parts.capacitance[sink];
        EXPECT_TRUE(within(parts.capacitance[driver], section / 2, 1e-9)) << parts.capacitance[driver];
    }
}

TEST_F(WireCheck, StepDirectionFollowsTheEdge)
{
    auto description = describe("s drv/Y load/A 1000 10 lumped\n");
    std::regex pwl(R"(pwl\(0 (\S+) \S+ (\S+) \S+ (\S+)\))");
    for (RiseFall edge : imtau::riseAndFall) {
        auto parts = partsOf(wire::checkJob(description.nets.front(), edge, {}, deck_).deck);
        std::printf("  %s: %s\n", imtau::nameOf(edge).c_str(), parts.step.c_str());
        std::smatch match;
        ASSERT_TRUE(std::regex_search(parts.step, match, pwl)) << parts.step;
        std::string from = edge == RiseFall::Rise ? "0" : "1", to = edge == RiseFall::Rise ? "1" : "0";
        EXPECT_EQ(match[1], from);
        EXPECT_EQ(match[2], from);
        EXPECT_EQ(match[3], to);
    }
}

TEST_F(WireCheck, ZeroResistanceJoinsItsEnds)
{
    std::printf("  1000 ohm into z:1, then 0 ohm and 5 fF to load/A with a 3 fF pin\n");
    auto description = describe("z drv/Y z:1 1000 10 lumped\nz z:1 load/A 0 5 lumped\n");
    wire::PinLoads loads{{"load/A", {3 * fF, 3 * fF}}};
    auto job = wire::checkJob(description.nets.front(), RiseFall::Rise, loads, deck_);
    auto parts = partsOf(job.deck);

    ASSERT_EQ(parts.resistorOhms.size(), 1u);
    EXPECT_DOUBLE_EQ(parts.resistorOhms[0], 1000);
    std::string joined = parts.resistorNodes[0][1];
    ASSERT_EQ(parts.capacitance.size(), 1u);
    EXPECT_TRUE(within(parts.capacitance[joined], 18 * fF, 1e-9)) << parts.capacitance[joined];

    // measure at the node the resistor reaches
    ASSERT_EQ(parts.measures.size(), 2u);
    for (const auto& measure : parts.measures) {
        std::printf("  %s\n", measure.c_str());
        EXPECT_NE(measure.find("targ v(" + joined + ")"), std::string::npos) << measure;
    }
}

TEST_F(WireCheck, MeasuresForEverySink)
{
    auto description = describe("t drv/Y t:1 100 10 lumped\nt t:1 near/A 50 5 lumped\nt t:1 far/A 1000 40 lumped\n");
    for (RiseFall edge : imtau::riseAndFall) {
        auto job = wire::checkJob(description.nets.front(), edge, {}, deck_);
        auto parts = partsOf(job.deck);
        std::string name = imtau::nameOf(edge);
        std::string first = edge == RiseFall::Rise ? "0.2" : "0.8", last = edge == RiseFall::Rise ? "0.8" : "0.2";
        std::printf("  %s: %zu measures\n", job.name.c_str(), parts.measures.size());
        std::vector<std::string> expected{"delay_0", "slew_0", "delay_1", "slew_1"};
        EXPECT_EQ(job.expected, expected);
        ASSERT_EQ(parts.measures.size(), 4u);

        // find each sink's node from the resistor that reaches it
        std::string driver = parts.resistorNodes[0][0];
        std::string sinks[2] = {parts.resistorNodes[1][1], parts.resistorNodes[2][1]};
        for (int i = 0; i < 2; ++i) {
            std::string n = std::to_string(i), at = "v(" + sinks[i] + ")";
            std::string delay = "meas tran delay_" + n + " trig v(" + driver + ") val=0.5 " + name + "=1 targ " + at + " val=0.5 " + name + "=1";
            std::string slew = "meas tran slew_" + n + " trig " + at + " val=" + first + " " + name + "=1 targ " + at + " val=" + last + " "
                               + name + "=1";
            std::printf("    %s\n    %s\n", parts.measures[2 * i].c_str(), parts.measures[2 * i + 1].c_str());
            EXPECT_EQ(parts.measures[2 * i], delay);
            EXPECT_EQ(parts.measures[2 * i + 1], slew);
        }
    }
}

// Hand calculations through ngspice

TEST_F(WireCheck, LumpedSegmentAgainstNgspice)
{
    std::printf("  1000 ohm into 10 fF: 50%% at RC ln 2, 20 to 80%% at RC ln 4\n");
    auto description = describe("rc drv/Y load/A 1000 10 lumped\n");
    spice::Runner runner(spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2"), "tt", folder_.path() / "build", 1);
    auto checks = wire::checkNets(runner, description, {}, {}, deck_);

    double rc = 1000 * 10 * fF;
    ASSERT_EQ(checks.size(), 2u);
    for (const auto& check : checks) {
        std::printf("  %s: delay %.4f ps (ngspice %.4f), slew %.4f ps (ngspice %.4f)\n", imtau::nameOf(check.edge).c_str(),
                    check.delay / ps, check.measuredDelay / ps, check.slew / ps, check.measuredSlew / ps);
        EXPECT_TRUE(within(check.measuredDelay, rc * std::log(2.0), 0.005)) << check.measuredDelay;
        EXPECT_TRUE(within(check.measuredSlew, rc * std::log(4.0), 0.005)) << check.measuredSlew;
        EXPECT_NEAR(check.delay, 0.69 * rc, 1e-24);
        EXPECT_NEAR(check.slew, std::log(4.0) * rc, 1e-24);
        EXPECT_EQ(check.sink, "load/A");
    }
    EXPECT_EQ(checks[0].edge, RiseFall::Rise);
    EXPECT_EQ(checks[1].edge, RiseFall::Fall);
}

TEST_F(WireCheck, DistributedSegmentAgainstNgspice)
{
    std::printf("  773 ohm and 140 fF distributed, no load: 50%% near 0.38 RC\n");
    auto description = describe("w drv/X far/A 773 140 distributed\n");
    spice::Runner runner(spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2"), "tt", folder_.path() / "build", 1);
    auto checks = wire::checkNets(runner, description, {"w"}, {}, deck_);

    double rc = 773 * 140 * fF;
    ASSERT_EQ(checks.size(), 2u);
    for (const auto& check : checks) {
        std::printf("  %s: delay %.4f ps (ngspice %.4f, 0.38 RC %.4f)\n", imtau::nameOf(check.edge).c_str(), check.delay / ps,
                    check.measuredDelay / ps, 0.38 * rc / ps);
        EXPECT_TRUE(within(check.measuredDelay, 0.38 * rc, 0.02)) << check.measuredDelay;
    }
}

// Check files

TEST_F(WireCheck, CheckFileRoundTrip)
{
    std::vector<wire::SinkCheck> checks{
        {"adder.carry4", "_077_/A", RiseFall::Rise, 10 * ps, 10.5 * ps, 20 * ps, 30 * ps, "0a1b"},
        {"mux_out", "mux_out", RiseFall::Fall, 30 * ps, 20 * ps, 40 * ps, 41 * ps, "2c3d"},
        {"adder.carry4", "adder_sum[1]", RiseFall::Fall, 8 * ps, 9 * ps, 16 * ps, 17 * ps, "4e5f"},
    };
    wire::CheckFile header{"tests/cases/wire/unit/two nets.wires", std::string(64, 'a'), "tt", {}, {}};
    std::string text = wire::formatCheckFile(header, checks);
    std::printf("%s", text.c_str());

    auto read = wire::readCheckFile(save("two.check", text));
    EXPECT_EQ(read.description, header.description);
    EXPECT_EQ(read.digest, header.digest);
    EXPECT_EQ(read.corner, "tt");
    EXPECT_EQ(read.nets, (std::vector<std::string>{"adder.carry4", "mux_out"}));
    std::vector<std::string> misses{"wire:tt/adder.carry4/_077_/A/slew/rise", "wire:tt/mux_out/mux_out/delay/fall"};
    EXPECT_EQ(read.misses, misses);
}

TEST_F(WireCheck, MissingCheckFileFails)
{
    expectFileError(folder_.path() / "absent.check", 0, "cannot read the wire check");
}

TEST_F(WireCheck, EmptyCheckFileFails)
{
    expectFileError(save("empty.check", ""), 1, "not an imtau wire check");
}

TEST_F(WireCheck, GarbledTitleFails)
{
    expectFileError(save("garbled.check", "# imtau wire check of nets.wires at tt\nsink n a/A rise 1 1 1 1 0a\n"), 1, "title");
    expectFileError(save("foreign.check", "# some other file\n"), 1, "not an imtau wire check");
}

TEST_F(WireCheck, UnknownLineKindFails)
{
    std::string text = "# imtau wire check of nets.wires (sha256 " + std::string(64, '0') + ") at tt\n"
                       "# comment\n"
                       "sink n a/A rise 1 1 1 1 0a\n"
                       "spike n a/A\n";
    expectFileError(save("kind.check", text), 4, "unknown line 'spike'");
}

// Pending list

TEST(WirePending, UnlistedMissIsAProblem)
{
    wire::CheckFile check{"nets.wires", "", "tt", {"mux_out"}, {"wire:tt/mux_out/mux_out/delay/rise"}};
    auto problems = wire::comparePending({check}, {}, "tt");
    for (const auto& problem : problems)
        std::printf("  %s\n", problem.c_str());
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("wire:tt/mux_out/mux_out/delay/rise"), std::string::npos);
    EXPECT_NE(problems[0].find("not listed"), std::string::npos);
}

TEST(WirePending, ListedRowThatNoLongerMissesIsAProblem)
{
    wire::CheckFile check{"nets.wires", "", "tt", {"mux_out"}, {}};
    auto problems = wire::comparePending({check}, {{"wire:tt/mux_out/mux_out/slew/fall", 7}}, "tt");
    for (const auto& problem : problems)
        std::printf("  %s\n", problem.c_str());
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("(line 7)"), std::string::npos);
    EXPECT_NE(problems[0].find("no longer misses"), std::string::npos);
}

TEST(WirePending, OtherCornerAndOtherRowsAreIgnored)
{
    std::printf("  rows of ss and a cell row beside a check at tt\n");
    wire::CheckFile check{"nets.wires", "", "tt", {"mux_out"}, {"wire:tt/mux_out/mux_out/delay/rise"}};
    std::vector<std::pair<std::string, int>> rows{{"wire:tt/mux_out/mux_out/delay/rise", 3},
                                                  {"wire:ss/mux_out/mux_out/slew/rise", 4},
                                                  {"wire:ss/ghost/_001_/A/delay/fall", 5},
                                                  {"wire:tt_hot/ghost/_001_/A/delay/fall", 6},
                                                  {"cell:tt/sg13g2_nand2_1/A_Y/rise", 7}};
    auto problems = wire::comparePending({check}, rows, "tt");
    for (const auto& problem : problems)
        std::printf("  %s\n", problem.c_str());
    EXPECT_TRUE(problems.empty());
}

TEST(WirePending, RowOfAnUncoveredNetIsAProblem)
{
    wire::CheckFile check{"nets.wires", "", "tt", {"mux_out"}, {}};
    auto problems = wire::comparePending({check}, {{"wire:tt/adder.carry4/_077_/A/delay/rise", 9}}, "tt");
    for (const auto& problem : problems)
        std::printf("  %s\n", problem.c_str());
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("names net adder.carry4"), std::string::npos) << problems[0];
    EXPECT_NE(problems[0].find("no wire check"), std::string::npos) << problems[0];
}

TEST(WirePending, SinkWithSlashIsMatchedWhole)
{
    std::printf("  a miss at _077_/A listed, and a row at _077_/B that no longer misses\n");
    std::string key = "wire:tt/adder.carry4/_077_/A/slew/rise";
    wire::CheckFile check{"nets.wires", "", "tt", {"adder.carry4"}, {key}};
    auto problems = wire::comparePending({check}, {{key, 2}}, "tt");
    EXPECT_TRUE(problems.empty());

    problems = wire::comparePending({check}, {{key, 2}, {"wire:tt/adder.carry4/_077_/B/slew/rise", 3}}, "tt");
    for (const auto& problem : problems)
        std::printf("  %s\n", problem.c_str());
    ASSERT_EQ(problems.size(), 1u);
    EXPECT_NE(problems[0].find("_077_/B"), std::string::npos);
    EXPECT_NE(problems[0].find("no longer misses"), std::string::npos);
}

// A net whose leaves are all points along the wire gives no deck, so no step is set from an empty net.
TEST_F(WireCheck, NetWithoutSinksIsLeftOut)
{
    auto description = describe("stub drv/Y stub:1 10 1 lumped\nw drv2/Y far/A 1000 10 lumped\n");
    spice::Runner runner(spice::Kit::locate(imtau::test::pdkRoot(), "ihp-sg13g2"), "tt", folder_.path() / "build", 1);
    auto checks = wire::checkNets(runner, description, {}, {}, deck_);
    std::printf("  %zu sink edges checked\n", checks.size());
    ASSERT_EQ(checks.size(), 2u);
    EXPECT_EQ(checks[0].net, "w");
}
