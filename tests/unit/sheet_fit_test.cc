// Device sheet fits
#include "support.hh"
#include "sheet/fits.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <iostream>
#include <vector>

using namespace imtau;
using imtau::test::errorOf;

namespace {

std::vector<double> steps(double first, double step, int count)
{
    std::vector<double> values;
    for (int i = 0; i < count; ++i)
        values.push_back(first + step * i);
    return values;
}

double bodyLaw(double vsb, double vt0, double gamma, double twoPhiF)
{
    return vt0 + gamma * (std::sqrt(twoPhiF + vsb) - std::sqrt(twoPhiF));
}

std::vector<double> bodyPoints(const std::vector<double>& vsb, double vt0, double gamma, double twoPhiF)
{
    std::vector<double> vt;
    for (double bias : vsb)
        vt.push_back(bodyLaw(bias, vt0, gamma, twoPhiF));
    return vt;
}

double junctionLaw(double voltage, double cj0, double phi0, double m)
{
    return cj0 / std::pow(1 - voltage / phi0, m);
}

std::vector<double> junctionPoints(const std::vector<double>& voltage, double cj0, double phi0, double m)
{
    std::vector<double> capacitance;
    for (double bias : voltage)
        capacitance.push_back(junctionLaw(bias, cj0, phi0, m));
    return capacitance;
}

// Biases in 0.1 V steps from first to last tenth of a volt, either way
std::vector<double> tenths(int first, int last)
{
    std::vector<double> values;
    const int direction = last >= first ? 1 : -1;
    for (int tenth = first; tenth != last + direction; tenth += direction)
        values.push_back(tenth / 10.0);
    return values;
}

std::vector<double> reverseSweep()
{
    return tenths(0, -12);
}

}  // namespace

TEST(SheetFit, BodyEffectRecoversItsLaw)
{
    // 0.20 + 0.22 (sqrt(2.03) - sqrt(0.83)) = 0.20 + 0.22 x 0.5137373 = 0.3130222 V at VSB = 1.2 V
    const auto vsb = steps(0, 0.2, 7);
    const auto vt = bodyPoints(vsb, 0.20, 0.22, 0.83);
    ASSERT_NEAR(vt.back(), 0.3130222, 1e-7);

    const sheet::BodyEffectFit fit = sheet::fitBodyEffect(vsb, vt);
    std::cout << "body effect: Vt0 " << fit.vt0 << " V, gamma " << fit.gamma << ", 2phiF " << fit.twoPhiF
              << " V, rms " << fit.rms << " V\n";
    EXPECT_NEAR(fit.vt0, 0.20, 0.01 * 0.20);
    EXPECT_NEAR(fit.gamma, 0.22, 0.01 * 0.22);
    EXPECT_NEAR(fit.twoPhiF, 0.83, 0.01 * 0.83);
    EXPECT_LT(fit.rms, 1e-9);
    EXPECT_FALSE(fit.atLimit);
}

TEST(SheetFit, BodyEffectTakesPmosMagnitudes)
{
    auto vsb = steps(0, 0.2, 7);
    auto vt = bodyPoints(vsb, 0.25, 0.18, 0.9);
    for (std::size_t i = 0; i < vsb.size(); ++i) {
        vsb[i] = -vsb[i];
        vt[i] = -vt[i];
    }
    const sheet::BodyEffectFit fit = sheet::fitBodyEffect(vsb, vt);
    EXPECT_NEAR(fit.vt0, 0.25, 0.01 * 0.25);
    EXPECT_NEAR(fit.gamma, 0.18, 0.01 * 0.18);
    EXPECT_NEAR(fit.twoPhiF, 0.9, 0.01 * 0.9);
}

TEST(SheetFit, BodyEffectErrorsFollowTheScatter)
{
    // Alternate 1 mV either way, so the law misses by roughly that much
    const auto vsb = steps(0, 0.2, 7);
    auto vt = bodyPoints(vsb, 0.20, 0.22, 0.83);
    for (std::size_t i = 0; i < vt.size(); ++i)
        vt[i] += i % 2 ? 1e-3 : -1e-3;

    const sheet::BodyEffectFit fit = sheet::fitBodyEffect(vsb, vt);
    std::cout << "scattered body effect: Vt0 " << fit.vt0 << " +- " << fit.vt0Error << ", gamma " << fit.gamma
              << " +- " << fit.gammaError << ", 2phiF " << fit.twoPhiF << " +- " << fit.twoPhiFError << ", rms "
              << fit.rms << '\n';
    EXPECT_GT(fit.rms, 0.5e-3);
    EXPECT_LT(fit.rms, 1e-3);
    EXPECT_GT(fit.vt0Error, 0.1e-3);
    EXPECT_LT(fit.vt0Error, 10e-3);
    EXPECT_GT(fit.twoPhiFError, 0);
}

TEST(SheetFit, BodyEffectStraightLineIsAtLimit)
{
    const auto vsb = steps(0, 0.2, 7);
    std::vector<double> vt;
    for (double bias : vsb)
        vt.push_back(0.2 + 0.05 * bias);
    sheet::BodyEffectFit fit;
    EXPECT_EQ(errorOf([&] { fit = sheet::fitBodyEffect(vsb, vt); }), "");
    std::cout << "straight line: 2phiF " << fit.twoPhiF << " V, gamma " << fit.gamma << '\n';
    EXPECT_TRUE(fit.atLimit);
    EXPECT_NEAR(fit.twoPhiF, 5, 1e-6);
}

TEST(SheetFit, BodyEffectLimitsEitherSide)
{
    const auto vsb = steps(0, 0.2, 7);
    EXPECT_FALSE(sheet::fitBodyEffect(vsb, bodyPoints(vsb, 0.2, 0.22, 4.0)).atLimit);
    EXPECT_TRUE(sheet::fitBodyEffect(vsb, bodyPoints(vsb, 0.2, 0.22, 6.0)).atLimit);
    EXPECT_FALSE(sheet::fitBodyEffect(vsb, bodyPoints(vsb, 0.2, 0.22, 0.07)).atLimit);
    EXPECT_TRUE(sheet::fitBodyEffect(vsb, bodyPoints(vsb, 0.2, 0.22, 0.04)).atLimit);
}

TEST(SheetFit, BodyEffectRefusesBadInput)
{
    const std::string three = errorOf([] { sheet::fitBodyEffect({0, 0.2, 0.4}, {0.2, 0.22, 0.24}); });
    std::cout << "three points: " << three << '\n';
    EXPECT_NE(three.find("at least 4"), std::string::npos);
    EXPECT_NE(errorOf([] { sheet::fitBodyEffect({0, 0.2, 0.4, 0.6}, {0.2, 0.22, 0.24}); }), "");
    EXPECT_NE(errorOf([] { sheet::fitBodyEffect({0.1, 0.2, 0.4, 0.6}, {0.2, 0.21, 0.22, 0.23}); }), "");
    EXPECT_NE(errorOf([] { sheet::fitBodyEffect({0, 0.4, 0.2, 0.6}, {0.2, 0.21, 0.22, 0.23}); }), "");
    EXPECT_NE(errorOf([] { sheet::fitBodyEffect({0, 0.2, 0.4, 0.6}, {0.2, NAN, 0.22, 0.23}); }), "");
}

TEST(SheetFit, JunctionRecoversBothLaws)
{
    // 1e-3 / (1 + 1.2 / 0.62)^0.3 = 1e-3 / 2.935484^0.3 = 1e-3 / 1.381357 = 0.723929e-3 F/m^2 at -1.2 V
    const auto voltage = reverseSweep();
    const auto bottom = junctionPoints(voltage, 1e-3, 0.62, 0.30);
    ASSERT_NEAR(bottom.back(), 0.723929e-3, 1e-9);

    const sheet::JunctionFit area = sheet::fitJunction(voltage, bottom);
    const sheet::JunctionFit edge = sheet::fitJunction(voltage, junctionPoints(voltage, 3e-11, 1.9, 0.54));
    std::cout << "bottom: Cj0 " << area.cj0 << ", phi0 " << area.phi0 << " V, m " << area.m << ", rms " << area.rms
              << "\nsidewall: Cj0 " << edge.cj0 << ", phi0 " << edge.phi0 << " V, m " << edge.m << ", rms " << edge.rms
              << '\n';

    EXPECT_NEAR(area.cj0, 1e-3, 0.01 * 1e-3);
    EXPECT_NEAR(area.phi0, 0.62, 0.01 * 0.62);
    EXPECT_NEAR(area.m, 0.30, 0.01 * 0.30);
    EXPECT_LT(area.rms, 1e-9);
    EXPECT_FALSE(area.atLimit);

    EXPECT_NEAR(edge.cj0, 3e-11, 0.01 * 3e-11);
    EXPECT_NEAR(edge.phi0, 1.9, 0.01 * 1.9);
    EXPECT_NEAR(edge.m, 0.54, 0.01 * 0.54);
    EXPECT_LT(edge.rms, 1e-9);
    EXPECT_FALSE(edge.atLimit);
}

TEST(SheetFit, JunctionCapacitanceThatTurnsBack)
{
    // Rises from 0 to -0.6 V, then falls, which no Cj0, phi0 and m can follow
    const auto voltage = reverseSweep();
    std::vector<double> capacitance;
    for (double bias : voltage)
        capacitance.push_back(1e-3 * (1 - 0.5 * (bias + 0.6) * (bias + 0.6)));

    sheet::JunctionFit fit;
    EXPECT_EQ(errorOf([&] { fit = sheet::fitJunction(voltage, capacitance); }), "");
    std::cout << "turning capacitance: phi0 " << fit.phi0 << " V, m " << fit.m << ", rms " << fit.rms
              << ", at limit " << fit.atLimit << '\n';
    EXPECT_TRUE(fit.atLimit || fit.rms > 0.01);
}

TEST(SheetFit, JunctionForwardBiasBelowAndAbovePhi0)
{
    // Forward points to +0.5 V stay below phi0 = 0.62 V and fit as usual
    const auto below = tenths(-12, 5);
    const sheet::JunctionFit fit = sheet::fitJunction(below, junctionPoints(below, 1e-3, 0.62, 0.30));
    EXPECT_NEAR(fit.phi0, 0.62, 0.01 * 0.62);

    // Continue on to +0.9 V with a capacitance that doubles each step past +0.6 V, as near the pole at 0.62 V
    const auto beyond = tenths(-12, 9);
    std::vector<double> capacitance = junctionPoints(tenths(-12, 6), 1e-3, 0.62, 0.30);
    for (int extra = 1; extra <= 3; ++extra)
        capacitance.push_back(capacitance.back() * 2);
    const std::string message = errorOf([&] { sheet::fitJunction(beyond, capacitance); });
    std::cout << "sweep to +0.9 V: " << message << '\n';
    EXPECT_NE(message.find("0.9 V"), std::string::npos);
}

TEST(SheetFit, JunctionRefusesBadInput)
{
    const auto voltage = reverseSweep();
    auto capacitance = junctionPoints(voltage, 1e-3, 0.62, 0.30);
    capacitance[4] = 0;
    EXPECT_NE(errorOf([&] { sheet::fitJunction(voltage, capacitance); }).find("positive"), std::string::npos);
    capacitance[4] = -1e-4;
    EXPECT_NE(errorOf([&] { sheet::fitJunction(voltage, capacitance); }).find("positive"), std::string::npos);
    capacitance[4] = NAN;
    EXPECT_NE(errorOf([&] { sheet::fitJunction(voltage, capacitance); }), "");

    EXPECT_NE(errorOf([] { sheet::fitJunction({0, -0.1, -0.2}, {1e-3, 0.9e-3, 0.8e-3}); }).find("at least 4"),
              std::string::npos);
    EXPECT_NE(errorOf([] { sheet::fitJunction({0, -0.1, -0.2, -0.3}, {1e-3, 0.9e-3, 0.8e-3}); }), "");
    EXPECT_NE(errorOf([] { sheet::fitJunction({0, 0, 0, 0}, {1e-3, 1e-3, 1e-3, 1e-3}); }).find("singular"),
              std::string::npos);
}
