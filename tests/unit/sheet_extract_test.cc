// Device sheet extractions
#include "support.hh"
#include "sheet/extract.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <iostream>
#include <vector>

using namespace imtau;
using imtau::test::errorOf;

namespace {

// Triode law of the formula card with mobility degradation, ID = k s VDS / (1 + theta s), where the
// overdrive s = (x + sqrt(x^2 + 4 a^2)) / 2 of x = VGS - Vt - VDS/2 gives a smooth tail below Vt.
// With x = s - a^2/s, gm = k VDS s^2 / ((1 + theta s)^2 (s^2 + a^2)), which peaks where a^2 = theta s^3.
// Taking theta = 0.5 /V and s* = 0.2 V sets a^2 = 4e-3 V^2, and at the peak
//   VGS* = Vt + VDS/2 + s* - theta s*^2 = 0.352 + 0.025 + 0.2 - 0.02 = 0.557 V
//   gm*  = k VDS / (1 + theta s*)^3 = 15e-6 / 1.331 = 11.26972 uA/V
//   ID*  = k VDS s* / (1 + theta s*) = 3e-6 / 1.1 = 2.727273 uA
//   VGS* - ID*/gm* - VDS/2 = Vt - theta s*^2 (3 + theta s*) = 0.352 - 0.062 = 0.290 V
constexpr double k = 300e-6, vt = 0.352, vds = 0.05, theta = 0.5, aSquared = 4e-3;

double overdrive(double vgs)
{
    const double x = vgs - vt - vds / 2;
    return (x + std::sqrt(x * x + 4 * aSquared)) / 2;
}

double current(double vgs)
{
    const double s = overdrive(vgs);
    return k * s * vds / (1 + theta * s);
}

double transconductance(double vgs)
{
    const double s = overdrive(vgs);
    return k * vds * s * s / ((1 + theta * s) * (1 + theta * s) * (s * s + aSquared));
}

std::vector<double> sweep(double step)
{
    std::vector<double> vgs;
    for (int i = 0; i * step <= 1.2 + 1e-12; ++i)
        vgs.push_back(i * step);
    return vgs;
}

std::vector<double> apply(const std::vector<double>& vgs, double (*law)(double))
{
    std::vector<double> values;
    for (double value : vgs)
        values.push_back(law(value));
    return values;
}

// Junction parts and four drains of different proportions
constexpr double bottom = 9.5e-4, sidewall = 7e-11, gatewall = 1.6e-10;

std::vector<sheet::Shape> drains()
{
    return {{5e-12, 21e-6, 10e-6}, {0.5e-12, 3e-6, 1e-6}, {400e-12, 80e-6, 0}, {2e-12, 42e-6, 20e-6}};
}

double capacitanceOf(const sheet::Shape& shape, double bottomPart, double sidewallPart, double gatewallPart)
{
    return shape.area * bottomPart + (shape.perimeter - shape.gateEdge) * sidewallPart + shape.gateEdge * gatewallPart;
}

std::vector<double> capacitancesOf(const std::vector<sheet::Shape>& shapes)
{
    std::vector<double> values;
    for (const auto& shape : shapes)
        values.push_back(capacitanceOf(shape, bottom, sidewall, gatewall));
    return values;
}

}  // namespace

TEST(SheetExtract, PeakFromCurrentFindsTheAnalyticPeak)
{
    const auto vgs = sweep(5e-3);
    const sheet::GmPeak peak = sheet::peakFromCurrent(vgs, apply(vgs, current));
    const double threshold = sheet::extrapolatedThreshold(peak, vds);
    std::cout << "5 mV current sweep: peak at " << peak.vgs << " V, gm " << peak.gm << " A/V, id " << peak.id
              << " A, extrapolated Vt " << threshold << " V\n";

    EXPECT_NEAR(peak.vgs, 0.557, 0.5e-3);
    EXPECT_NEAR(threshold, 0.290, 0.5e-3);
    EXPECT_NEAR(peak.gm, 11.26972e-6, 1e-3 * 11.26972e-6);
    EXPECT_NEAR(peak.id, current(peak.vgs), 1e-4 * peak.id);
}

TEST(SheetExtract, PeakFromGmOnACoarseSweep)
{
    const auto vgs = sweep(20e-3);
    const sheet::GmPeak peak = sheet::peakFromGm(vgs, apply(vgs, current), apply(vgs, transconductance));
    const double threshold = sheet::extrapolatedThreshold(peak, vds);
    std::cout << "20 mV gm sweep: peak at " << peak.vgs << " V, gm " << peak.gm << " A/V, extrapolated Vt "
              << threshold << " V\n";

    // The top is broad, so a 20 mV step moves the vertex more than it moves the extrapolation
    EXPECT_NEAR(peak.vgs, 0.557, 5e-3);
    EXPECT_NEAR(threshold, 0.290, 0.5e-3);
    EXPECT_NEAR(peak.gm, 11.26972e-6, 5e-3 * 11.26972e-6);
}

TEST(SheetExtract, PeakVertexByHand)
{
    // u = -2..2 at 0.1 V, gm = 0, 2, 3, 2.5, 1 mA/V
    // b = sum(u gm) / 10 = 0.25, c = sum((u^2 - 2) gm) / 14 = -8.5 / 14
    // u* = -b / 2c = 0.25 * 14 / 17 = 0.2058824, so VGS* = 0.2 + 0.02058824 = 0.2205882 V
    // gm* = mean(gm) - 2c - b^2 / 4c = 1.7 + 1.2142857 + 0.0257353 = 2.9400210 mA/V
    const std::vector<double> vgs{0, 0.1, 0.2, 0.3, 0.4};
    const std::vector<double> id{0, 1e-6, 2e-6, 3e-6, 4e-6};
    const sheet::GmPeak peak = sheet::peakFromGm(vgs, id, {0, 2e-3, 3e-3, 2.5e-3, 1e-3});
    EXPECT_NEAR(peak.vgs, 0.2205882, 1e-7);
    EXPECT_NEAR(peak.gm, 2.9400210e-3, 1e-9);
    EXPECT_NEAR(peak.id, 2.205882e-6, 1e-12);

    // VGS* - ID*/gm* - VDS/2 = 0.2205882 - 0.00075030 - 0.025 = 0.1948379 V
    EXPECT_NEAR(sheet::extrapolatedThreshold(peak, 0.05), 0.1948379, 1e-7);
}

TEST(SheetExtract, LinearGainByHand)
{
    // 13 uA/V x 0.13 um / (1 um x 50 mV) = 33.8 uA/V^2
    sheet::GmPeak peak;
    peak.vgs = 0.5;
    peak.gm = 13e-6;
    peak.id = 1e-6;
    EXPECT_NEAR(sheet::linearGain(peak, 0.05, 1e-6, 0.13e-6), 33.8e-6, 1e-12);
    EXPECT_NE(errorOf([&] { sheet::linearGain(peak, 0, 1e-6, 0.13e-6); }), "");
}

TEST(SheetExtract, PeakTwoPointsFromEitherEnd)
{
    const std::vector<double> vgs{0, 0.1, 0.2, 0.3, 0.4};
    const std::vector<double> id{0, 1e-6, 2e-6, 3e-6, 4e-6};
    EXPECT_EQ(errorOf([&] { sheet::peakFromGm(vgs, id, {1, 2, 3, 2, 1}); }), "");

    const std::string early = errorOf([&] { sheet::peakFromGm(vgs, id, {1, 3, 2, 1.5, 1}); });
    const std::string late = errorOf([&] { sheet::peakFromGm(vgs, id, {1, 1.5, 2, 3, 1}); });
    std::cout << "peak one point in: " << early << '\n';
    EXPECT_NE(early.find("end of the sweep"), std::string::npos);
    EXPECT_NE(late.find("end of the sweep"), std::string::npos);

    // A current that only rises faster puts the largest gm at the last point
    EXPECT_NE(errorOf([&] { sheet::peakFromCurrent(vgs, {0, 1e-6, 3e-6, 6e-6, 10e-6}); }).find("end of the sweep"),
              std::string::npos);
}

TEST(SheetExtract, PeakRefusesBadSweeps)
{
    const std::vector<double> vgs{0, 0.1, 0.2, 0.3, 0.4};
    const std::vector<double> id{0, 1e-6, 2e-6, 3e-6, 4e-6};
    const std::vector<double> gm{1, 2, 3, 2, 1};

    const std::string four = errorOf([&] { sheet::peakFromCurrent({0, 0.1, 0.2, 0.3}, {0, 1e-6, 2e-6, 3e-6}); });
    std::cout << "four points: " << four << '\n';
    EXPECT_NE(four.find("at least 5"), std::string::npos);
    EXPECT_NE(errorOf([&] { sheet::peakFromCurrent(vgs, {0, 1e-6, 2e-6, 3e-6}); }), "");
    EXPECT_NE(errorOf([&] { sheet::peakFromGm(vgs, id, {1, 2, 3, 2}); }), "");
    EXPECT_NE(errorOf([&] { sheet::peakFromGm({0, 0.1, 0.1, 0.3, 0.4}, id, gm); }).find("rise"), std::string::npos);
    EXPECT_NE(errorOf([&] { sheet::peakFromGm(vgs, {0, 1e-6, NAN, 3e-6, 4e-6}, gm); }), "");

    const std::string negative = errorOf([&] { sheet::peakFromGm(vgs, id, {-3, -2, -1, -2, -3}); });
    std::cout << "negative gm: " << negative << '\n';
    EXPECT_NE(negative.find("not positive"), std::string::npos);
}

TEST(SheetExtract, ConstantCurrentOnAnExponentialTail)
{
    // 80 mV per decade from 1 nA at 0 V, so 100 nA is two decades up at 0.16 V.
    // Between 0.15 V (74.99 nA) and 0.20 V (316.2 nA) a straight line in id would give 0.1552 V.
    std::vector<double> vgs, id;
    for (int i = 0; i <= 8; ++i) {
        vgs.push_back(0.05 * i);
        id.push_back(1e-9 * std::pow(10.0, vgs.back() / 0.08));
    }
    EXPECT_NEAR(sheet::constantCurrentThreshold(vgs, id, 1e-7), 0.16, 1e-12);

    // Off the grid in the last interval, between 0.35 and 0.40 V
    EXPECT_NEAR(sheet::constantCurrentThreshold(vgs, id, 1e-9 * std::pow(10.0, 0.37 / 0.08)), 0.37, 1e-12);

    // Reach the largest current exactly, then ask for a little more
    EXPECT_NEAR(sheet::constantCurrentThreshold(vgs, id, id.back()), 0.4, 1e-12);
    const std::string never = errorOf([&] { sheet::constantCurrentThreshold(vgs, id, id.back() * (1 + 1e-9)); });
    std::cout << "current never reached: " << never << '\n';
    EXPECT_NE(never.find("never reaches"), std::string::npos);
    EXPECT_NE(errorOf([&] { sheet::constantCurrentThreshold(vgs, id, 0.5e-9); }), "");
    EXPECT_NE(errorOf([&] { sheet::constantCurrentThreshold(vgs, {1, 2}, 1.5); }), "");
}

TEST(SheetExtract, EarlyVoltageByHand)
{
    // 20 uA / 3 uS - 0.8 V = 6.6667 - 0.8 = 5.8667 V
    EXPECT_NEAR(sheet::earlyVoltage(20e-6, 3e-6, 0.8), 5.866667, 1e-6);
    EXPECT_NE(errorOf([] { sheet::earlyVoltage(20e-6, 0, 0.8); }), "");
    EXPECT_NE(errorOf([] { sheet::earlyVoltage(20e-6, -1e-9, 0.8); }), "");
    EXPECT_NE(errorOf([] { sheet::earlyVoltage(0, 3e-6, 0.8); }), "");
    EXPECT_NE(errorOf([] { sheet::earlyVoltage(20e-6, NAN, 0.8); }), "");
}

TEST(SheetExtract, LineThroughExactPoints)
{
    const sheet::Line line = sheet::fitLine({-1, 0.5, 2, 4}, {5, 0.5, -4, -10});
    EXPECT_NEAR(line.slope, -3, 1e-12);
    EXPECT_NEAR(line.intercept, 2, 1e-12);
    EXPECT_NEAR(line.rms, 0, 1e-12);
}

TEST(SheetExtract, LineThroughNoisyPointsByHand)
{
    // Means 1 and 7/3; slope = (4/3 + 7/6) / 2 = 1.25; intercept = 7/3 - 1.25 = 1.083333
    // Residuals -1/12, 1/6, -1/12, so rms = sqrt(6 / 144 / 3) = 0.1178511
    const sheet::Line line = sheet::fitLine({0, 1, 2}, {1, 2.5, 3.5});
    EXPECT_NEAR(line.slope, 1.25, 1e-12);
    EXPECT_NEAR(line.intercept, 1.0833333, 1e-7);
    EXPECT_NEAR(line.rms, 0.1178511, 1e-7);
}

TEST(SheetExtract, LineRefusesBadInput)
{
    EXPECT_NE(errorOf([] { sheet::fitLine({1}, {1}); }), "");
    EXPECT_NE(errorOf([] { sheet::fitLine({1, 2}, {1, 2, 3}); }), "");
    EXPECT_NE(errorOf([] { sheet::fitLine({1, 1, 1}, {1, 2, 3}); }), "");
    EXPECT_NE(errorOf([] { sheet::fitLine({1, 2, INFINITY}, {1, 2, 3}); }), "");
}

TEST(SheetExtract, ShapesRecoverTheirParts)
{
    const auto shapes = drains();
    const sheet::JunctionParts parts = sheet::solveShapes(shapes, capacitancesOf(shapes));
    std::cout << "parts: bottom " << parts.bottom << " F/m^2, sidewall " << parts.sidewall << " F/m, gatewall "
              << parts.gatewall << " F/m, residual " << parts.residual << '\n';
    EXPECT_NEAR(parts.bottom, bottom, 1e-9 * bottom);
    EXPECT_NEAR(parts.sidewall, sidewall, 1e-9 * sidewall);
    EXPECT_NEAR(parts.gatewall, gatewall, 1e-9 * gatewall);
    EXPECT_LT(parts.residual, 1e-12);
}

TEST(SheetExtract, ShapesWorstResidualInBothOrders)
{
    // A 2% high first drain is the worst fit at about 1.22% when every row counts relatively
    auto shapes = drains();
    auto measured = capacitancesOf(shapes);
    measured[0] *= 1.02;

    for (int order = 0; order < 2; ++order) {
        const sheet::JunctionParts parts = sheet::solveShapes(shapes, measured);
        const std::size_t worst = order == 0 ? 0 : shapes.size() - 1;
        const double miss =
            std::abs(capacitanceOf(shapes[worst], parts.bottom, parts.sidewall, parts.gatewall) - measured[worst]) /
            measured[worst];
        std::cout << (order == 0 ? "worst shape first: " : "worst shape last: ") << parts.residual << '\n';
        EXPECT_NEAR(parts.residual, miss, 1e-12);
        EXPECT_NEAR(parts.residual, 0.01224, 1e-4);

        std::reverse(shapes.begin(), shapes.end());
        std::reverse(measured.begin(), measured.end());
    }
}

TEST(SheetExtract, ShapesRefuseAnIllConditionedSet)
{
    // Two copies of one drain leave only two independent rows
    const auto all = drains();
    const std::vector<sheet::Shape> twins{all[0], all[0], all[2]};
    const std::string twinError = errorOf([&] { sheet::solveShapes(twins, capacitancesOf(twins)); });
    std::cout << "twin shapes: " << twinError << '\n';
    EXPECT_NE(twinError.find("condition number"), std::string::npos);

    // Stretching the second gate edge by eps gives a condition number of about 2.43 / eps
    const auto near = [&](double stretch) {
        std::vector<sheet::Shape> shapes{all[0], all[0], all[2]};
        shapes[1].gateEdge *= 1 + stretch;
        return errorOf([&] { sheet::solveShapes(shapes, capacitancesOf(shapes)); });
    };
    EXPECT_EQ(near(3e-6), "");
    EXPECT_NE(near(2e-6).find("condition number"), std::string::npos);
}

TEST(SheetExtract, ShapesRefuseBadInput)
{
    const auto shapes = drains();
    auto measured = capacitancesOf(shapes);
    EXPECT_NE(errorOf([&] { sheet::solveShapes(shapes, {measured[0], measured[1], measured[2]}); }), "");
    EXPECT_NE(errorOf([&] {
                  sheet::solveShapes({shapes[0], shapes[1]}, {measured[0], measured[1]});
              }),
              "");
    measured[1] = 0;
    EXPECT_NE(errorOf([&] { sheet::solveShapes(shapes, measured); }).find("positive"), std::string::npos);
    measured[1] = NAN;
    EXPECT_NE(errorOf([&] { sheet::solveShapes(shapes, measured); }).find("non-finite"), std::string::npos);
}
