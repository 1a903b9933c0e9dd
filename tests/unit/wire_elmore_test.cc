// Wire description and Elmore term tests
#include "support.hh"
#include "wire/description.hh"
#include "wire/elmore.hh"

#include <gtest/gtest.h>

#include <cmath>

namespace wire = imtau::wire;
using imtau::test::errorOf;
using imtau::test::TempFolder;

namespace {

class WireFiles : public ::testing::Test {
protected:
    TempFolder folder_{"imtau_wire"};

    std::filesystem::path save(const std::string& text, const std::string& name = "nets.wires")
    {
        auto file = folder_.path() / name;
        std::ofstream(file) << text;
        return file;
    }

    // The message must name the file and the line.
    void expectError(const std::string& text, int line, const std::string& part)
    {
        auto file = save(text);
        std::string message = errorOf([&] { wire::readDescription(file); });
        std::printf("  %s\n", message.c_str());
        std::string where = file.string() + (line > 0 ? ":" + std::to_string(line) + ":" : std::string(":"));
        EXPECT_NE(message.find(where), std::string::npos) << message;
        EXPECT_NE(message.find(part), std::string::npos) << message;
    }

    std::vector<wire::SinkTerm> termsOf(const std::string& text, const std::map<std::string, double>& pins = {})
    {
        auto file = save(text);
        auto description = wire::readDescription(file);
        return wire::sinkTerms(description.nets.front(), pins, file);
    }
};

const double ln4 = std::log(4.0);

}  // namespace

// R1 (C1 + C2 + C3) + R2 (C2 + C3) + R3 C3 = 6 + 10 + 9 ps. The Elmore constants of the three
// nodes are 6, 16 and 25 ps, so m2 = 1 ps x 6 ps + 6 ps x 16 ps + 18 ps x 25 ps = 552 ps^2, and
// the step slew is ln 4 sqrt(2 x 552 - 625) ps.
TEST_F(WireFiles, ThreeSegmentChainByHand)
{
    auto terms = termsOf("# net from to ohms fF kind\n"
                         "n1 drv/Y n1:1 100 10 lumped\n"
                         "n1 n1:1 n1:2 200 20 lumped\n"
                         "n1 n1:2 load/A 300 30 lumped\n");
    ASSERT_EQ(terms.size(), 1u);
    EXPECT_EQ(terms[0].sink, "load/A");
    EXPECT_NEAR(terms[0].elmore, 25e-12, 1e-24);
    EXPECT_NEAR(terms[0].elmoreByCapacitance, 25e-12, 1e-24);
    EXPECT_NEAR(terms[0].delay, 0.69 * 25e-12, 1e-24);
    EXPECT_NEAR(terms[0].secondMoment, 552e-24, 1e-35);
    EXPECT_NEAR(terms[0].slew, ln4 * std::sqrt(479.0) * 1e-12, 1e-24);
}

// A single RC is one pole: the step slew is ln 4 RC, twice the delay's ln 2 RC.
TEST_F(WireFiles, SinglePoleSlewIsLn4TimesRC)
{
    auto terms = termsOf("p drv/Y load/A 1000 10 lumped\n");
    EXPECT_NEAR(terms[0].secondMoment, 100e-24, 1e-35);
    EXPECT_NEAR(terms[0].slew, ln4 * 10e-12, 1e-24);
}

// The same chain written sink first must give the same figures, so the order of lines is free.
TEST_F(WireFiles, LinesInAnyOrder)
{
    auto terms = termsOf("n1 n1:2 load/A 300 30 lumped\n"
                         "n1 n1:1 n1:2 200 20 lumped\n"
                         "n1 drv/Y n1:1 100 10 lumped\n");
    ASSERT_EQ(terms.size(), 1u);
    EXPECT_NEAR(terms[0].elmore, 25e-12, 1e-24);
}

// A trunk of 100 ohm and 10 fF to a branch point, a near branch of 50 ohm into 5 fF and a far one
// of 1000 ohm into 40 fF. The near sink sees the whole net through the trunk.
TEST_F(WireFiles, TreeBothSinksByHand)
{
    auto terms = termsOf("t drv/Y t:1 100 10 lumped\n"
                         "t t:1 near/A 50 5 lumped\n"
                         "t t:1 far/A 1000 40 lumped\n");
    ASSERT_EQ(terms.size(), 2u);
    double near = 100 * 55e-15 + 50 * 5e-15, far = 100 * 55e-15 + 1000 * 40e-15;
    EXPECT_EQ(terms[0].sink, "near/A");
    EXPECT_NEAR(terms[0].elmore, near, 1e-24);
    EXPECT_NEAR(terms[0].elmoreByCapacitance, near, 1e-24);
    EXPECT_EQ(terms[1].sink, "far/A");
    EXPECT_NEAR(terms[1].elmore, far, 1e-24);
    EXPECT_NEAR(terms[1].elmoreByCapacitance, far, 1e-24);
}

// Elmore RC/2 and 50% at 0.38 RC; a load adds R CL to both, at 0.69 in the delay
TEST_F(WireFiles, DistributedSegmentAgainstClosedForm)
{
    double r = 773, c = 140e-15, load = 20e-15;
    auto open = termsOf("w drv/X far/A 773 140 distributed\n");
    ASSERT_EQ(open.size(), 1u);
    EXPECT_NEAR(open[0].elmore, r * c / 2, 1e-24);
    EXPECT_NEAR(open[0].delay, 0.38 * r * c, 1e-24);

    // 1 / cosh sqrt(sRC) = 1 - sRC/2 + 5 (sRC)^2 / 24 - ..., so sigma is RC / sqrt 6
    EXPECT_NEAR(open[0].secondMoment, 5 * r * r * c * c / 24, 1e-35);
    EXPECT_NEAR(open[0].slew, ln4 * r * c / std::sqrt(6.0), 1e-24);

    // with a load CL at the end, m2 = R^2 (5 C^2 / 24 + 5 C CL / 6 + CL^2)
    auto loaded = termsOf("w drv/X far/A 773 140 distributed\n", {{"far/A", load}});
    EXPECT_NEAR(loaded[0].elmore, r * (c / 2 + load), 1e-24);
    EXPECT_NEAR(loaded[0].delay, 0.38 * r * c + 0.69 * r * load, 1e-24);
    EXPECT_NEAR(loaded[0].secondMoment, r * r * (5 * c * c / 24 + 5 * c * load / 6 + load * load), 1e-35);

    // the load as a segment of no resistance gives the same figures
    auto segment = termsOf("w drv/X w:1 773 140 distributed\nw w:1 far/A 0 20 lumped\n");
    EXPECT_NEAR(segment[0].elmore, loaded[0].elmore, 1e-24);
    EXPECT_NEAR(segment[0].delay, loaded[0].delay, 1e-24);
    EXPECT_NEAR(segment[0].secondMoment, loaded[0].secondMoment, 1e-35);
}

// The second moment of a distributed segment in closed form against the same segment cut into 2000
// lumped sections of R/2000 with C/2000 at each far end, both with a branch off its far end and a
// sink off its near end.
TEST_F(WireFiles, DistributedSecondMomentAgainstFineSections)
{
    std::string fine = "# cut into sections\n";
    int sections = 2000;
    for (int k = 0; k < sections; ++k) {
        std::string from = k == 0 ? "f:100" : "f:" + std::to_string(1000 + k), to = "f:" + std::to_string(1001 + k);
        fine += "f " + from + " " + to + " " + std::to_string(773.0 / sections) + " " + std::to_string(140.0 / sections) + " lumped\n";
    }
    std::string rest = "f drv/Y f:100 300 0 lumped\n"
                       "f f:100 near/A 50 4 lumped\n";
    std::string end = "f:" + std::to_string(1000 + sections);
    std::string far = "f " + end + " far/A 100 20 lumped\n";
    auto exact = termsOf(rest + "f f:100 " + end + " 773 140 distributed\n" + far);
    auto cut = termsOf(rest + fine + far);
    ASSERT_EQ(exact.size(), 2u);
    ASSERT_EQ(cut.size(), 2u);
    for (size_t i = 0; i < 2; ++i) {
        std::printf("  %s: m2 %.6g against %.6g ps^2 in sections\n", exact[i].sink.c_str(), exact[i].secondMoment * 1e24,
                    cut[i].secondMoment * 1e24);
        EXPECT_NEAR(exact[i].secondMoment / cut[i].secondMoment, 1, 1e-3);
        EXPECT_NEAR(exact[i].elmore / cut[i].elmore, 1, 1e-3);
    }
}

// A driver resistance ahead of a distributed wire and a load: the formula card's chain
TEST_F(WireFiles, DrivenDistributedChain)
{
    auto terms = termsOf("c src/Y c:1 3000 0 lumped\nc c:1 c:2 773 140 distributed\nc c:2 load/A 0 500 lumped\n");
    double driver = 3000, r = 773, c = 140e-15, load = 500e-15;
    EXPECT_NEAR(terms[0].delay, 0.38 * r * c + 0.69 * (driver * (c + load) + r * load), 1e-24);
    EXPECT_NEAR(terms[0].elmore, driver * (c + load) + r * (c / 2 + load), 1e-24);
}

// A distributed segment beyond another: the first one's whole capacitance counts at 0.69 for the far sink
TEST_F(WireFiles, DistributedSegmentsInSeries)
{
    auto terms = termsOf("s drv/Y s:1 100 10 distributed\ns s:1 far/A 200 30 distributed\n");
    double elmore = 100 * (5e-15 + 30e-15) + 200 * 15e-15;
    double delay = 0.38 * 100 * 10e-15 + 0.69 * 100 * 30e-15 + 0.38 * 200 * 30e-15;
    EXPECT_NEAR(terms[0].elmore, elmore, 1e-24);
    EXPECT_NEAR(terms[0].elmoreByCapacitance, elmore, 1e-24);
    EXPECT_NEAR(terms[0].delay, delay, 1e-24);
}

TEST(WireElmore, OrdersAgreeJustInsideAndPastTheLimit)
{
    EXPECT_TRUE(wire::ordersAgree(1.0, 1.0 + 0.9e-9));
    EXPECT_TRUE(wire::ordersAgree(1.0 + 0.9e-9, 1.0));
    EXPECT_FALSE(wire::ordersAgree(1.0, 1.0 + 1.1e-9));
    EXPECT_FALSE(wire::ordersAgree(1.0 + 1.1e-9, 1.0));
    EXPECT_TRUE(wire::ordersAgree(0.0, 0.0));
}

TEST(WireElmore, SlewIsRootSumOfSquares)
{
    EXPECT_NEAR(wire::sinkSlew(30e-12, 40e-12), 50e-12, 1e-24);
    EXPECT_NEAR(wire::sinkSlew(40e-12, 30e-12), 50e-12, 1e-24);
    EXPECT_NEAR(wire::sinkSlew(0, 10e-12), 10e-12, 1e-24);
}

TEST(WireElmore, NodeKinds)
{
    EXPECT_EQ(wire::nodeKind("adder.carry4_driver/X"), wire::NodeKind::Pin);
    EXPECT_EQ(wire::nodeKind("adder.carry4:12"), wire::NodeKind::Inner);
    EXPECT_EQ(wire::nodeKind("adder_sum[3]"), wire::NodeKind::Port);
    EXPECT_EQ(wire::nodeKind("n:"), wire::NodeKind::Port);
    EXPECT_EQ(wire::nodeKind("n:1a"), wire::NodeKind::Port);
}

TEST_F(WireFiles, WireCapacitanceIsTheSegmentsSum)
{
    auto description = wire::readDescription(save("t drv/Y t:1 100 10 lumped\nt t:1 a/A 50 5.5 distributed\n"));
    EXPECT_NEAR(description.nets.front().wireCapacitance(), 15.5e-15, 1e-27);
}

// Bad descriptions

TEST_F(WireFiles, LoopFails)
{
    expectError("l drv/Y l:1 10 1 lumped\nl l:1 l:2 10 1 lumped\nl l:2 l:3 10 1 lumped\nl l:3 l:1 10 1 lumped\n", 4, "not a tree");
}

TEST_F(WireFiles, LoopWithoutDriverFails)
{
    expectError("l l:1 l:2 10 1 lumped\nl l:2 l:1 10 1 lumped\n", 1, "loop");
}

TEST_F(WireFiles, LoopApartFromTheDriverFails)
{
    expectError("l drv/Y a/A 10 1 lumped\nl l:1 l:2 10 1 lumped\nl l:2 l:1 10 1 lumped\n", 2, "no path to the driver");
}

TEST_F(WireFiles, SecondDriverFails)
{
    expectError("d drv/Y d:1 10 1 lumped\nd other/Y d:1x 10 1 lumped\n", 2, "no path to the driver drv/Y");
}

TEST_F(WireFiles, SinkWithNoDriverFails)
{
    expectError("s s:1 a/A 10 1 lumped\n", 1, "point along the wire");
}

TEST_F(WireFiles, NegativeResistanceFails)
{
    expectError("n drv/Y n:1 10 1 lumped\nn n:1 a/A -5 1 lumped\n", 2, "negative resistance");
}

TEST_F(WireFiles, NegativeCapacitanceFails)
{
    expectError("n drv/Y a/A 5 -1e-3 lumped\n", 1, "negative capacitance");
}

TEST_F(WireFiles, GarbledNumberFails)
{
    expectError("n drv/Y a/A 5ohm 1 lumped\n", 1, "cannot read resistance '5ohm'");
    expectError("n drv/Y a/A 5 nan lumped\n", 1, "cannot read capacitance 'nan'");
}

TEST_F(WireFiles, UnknownKindFails)
{
    expectError("\n# comment\nn drv/Y a/A 5 1 pi\n", 3, "unknown segment kind 'pi'");
}

TEST_F(WireFiles, WrongFieldCountFails)
{
    expectError("n drv/Y a/A 5 1\n", 1, "6 fields");
}

TEST_F(WireFiles, PinOnTwoNetsFails)
{
    expectError("n drv/Y a/A 5 1 lumped\nm other/Y a/A 5 1 lumped\n", 2, "on net n");
}

TEST_F(WireFiles, SegmentToItselfFails)
{
    expectError("n drv/Y drv/Y 5 1 lumped\n", 1, "starts and ends");
}

TEST_F(WireFiles, EmptyDescriptionFails)
{
    expectError("# nothing\n", 0, "no segment");
}

TEST(WireDescription, MissingFileFails)
{
    std::string message = errorOf([] { wire::readDescription("/nonexistent/imtau.wires"); });
    EXPECT_NE(message.find("/nonexistent/imtau.wires"), std::string::npos) << message;
}
