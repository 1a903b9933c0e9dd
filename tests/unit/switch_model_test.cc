// Switch model and time unit
#include "support.hh"
#include "sheet/sheet.hh"
#include "switch/switch_model.hh"
#include "util/config.hh"
#include "liberty/pending.hh"
#include "spice/kit.hh"
#include "spice/runner.hh"
#include "util/error.hh"
#include "util/format.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>

namespace fs = std::filesystem;
using namespace imtau;

namespace {

fs::path stdcells()
{
    return imtau::test::stdcellSpice();
}

sheet::Sheet sampleSheet()
{
    sheet::Sheet sheet;
    sheet.corner = "tt";
    sheet.vdd = 1.2;
    sheet.temp = 25;
    sheet.madeFrom = imtau::test::sampleRecord();
    auto rows = [](sheet::DeviceRows& device, double full, double half, double cox, double cgso) {
        device.idFullPerWidth = full;
        device.idHalfPerWidth = half;
        device.cox = cox;
        device.cgso = cgso;
        for (auto* sweep : {&device.junctionPrimary, &device.junctionSecond})
            for (auto* fit : {&sweep->bottomFit, &sweep->sidewallFit, &sweep->gatewallFit})
                *fit = {1e-3, 0.6, 0.3, 0, 0, 0, 0, false};
    };
    rows(sheet.nmos, 480.124, 429.116, 12.64e-3, 0.6049e-9);
    rows(sheet.pmos, 203.379, 165.397, 12.19e-3, 0.485e-9);
    return sheet;
}

// Both overlap decks for a capacitance linear in the drain-to-gate voltage, C = zero - slope VDG on each
// device over VDD/24 steps of 1.2 V, with the gate charge of each transition given separately
struct OverlapDecks {
    spice::Measures ac, transient;
};

OverlapDecks linearOverlap(double nmosZero, double nmosSlope, double pmosZero, double pmosSlope)
{
    OverlapDecks decks;
    for (int k = 0; k <= 24; ++k) {
        double bias = 1.2 / 24 * k;
        std::string index = "[" + std::to_string(k) + "]";
        decks.ac["vdg" + index] = bias;
        decks.ac["cn" + index] = nmosZero - nmosSlope * bias;
        decks.ac["cp" + index] = pmosZero - pmosSlope * bias;
    }
    return decks;
}

// The sample sheet's devices: 6.049 fF and 4.85 fF of Cgso on 10 um, falling by 0.6 and 0.8 fF/V
OverlapDecks sampleOverlap()
{
    auto decks = linearOverlap(6.049e-15, 0.6e-15, 4.85e-15, 0.8e-15);
    decks.transient = {{"q_rise_nmos", 6.8268e-15}, {"q_fall_nmos", 3.3054e-15}, {"q_rise_pmos", 5.244e-15}, {"q_fall_pmos", 2.766e-15}};
    return decks;
}

switching::Overlap overlapOf(const OverlapDecks& decks, double cgso, bool isPmos)
{
    return switching::overlapFromMeasures(decks.ac, "switch/overlap_ac", decks.transient, "switch/overlap_tran", cgso, 10e-6, 1.2,
                                          isPmos);
}

TEST(SwitchModel, ReqTwoPointByHand)
{
    // 10 um nMOS at tt: 4.80124 mA at VDS = 1.2 V, 4.29116 mA at 0.6 V
    // Req = (1.2 / 4.80124e-3 + 0.6 / 4.29116e-3) / 2 = (249.93543 + 139.82233) / 2 = 194.87888 ohm
    EXPECT_NEAR(switching::reqTwoPoint(1.2, 4.80124e-3, 4.29116e-3), 194.87888, 1e-3);
}

TEST(SwitchModel, ReqTwoPointRefusesBadCurrents)
{
    EXPECT_THROW(switching::reqTwoPoint(1.2, 0, 1e-3), Error);
    EXPECT_THROW(switching::reqTwoPoint(1.2, 1e-3, -1e-3), Error);
    EXPECT_THROW(switching::reqTwoPoint(0, 1e-3, 1e-3), Error);
}

TEST(SwitchModel, GateCapacitanceByHand)
{
    // 12.64 fF/um2 x 1.48 um x 0.13 um + 2 x 0.6049 fF/um x 1.48 um = 2.43194 + 1.79050 = 4.22244 fF
    EXPECT_NEAR(switching::gateCapacitance(12.64e-3, 0.6049e-9, 1.48e-6, 0.13e-6), 4.22244e-15, 1e-20);
}

TEST(SwitchModel, TimeUnitByHandAndEdgesNotSwapped)
{
    switching::SwitchModel model;
    model.reqNmos = 1.949e-3;   // 1949 ohm um
    model.reqPmos = 4.764e-3;
    model.nmosWidth = 1.48e-6;
    model.pmosWidth = 2.24e-6;
    model.cg = 10e-15;

    // fall: 0.69 x 1949 / 1.48 ohm x 10 fF = 9.0866 ps; rise: 0.69 x 4764 / 2.24 x 10 fF = 14.675 ps
    EXPECT_NEAR(switching::tp0(model, RiseFall::Fall), 9.0866e-12, 1e-15);
    EXPECT_NEAR(switching::tp0(model, RiseFall::Rise), 14.675e-12, 1e-15);
}

TEST(SwitchModel, ReferenceInverterFromKitNetlist)
{
    auto model = switching::buildSwitchModel(sampleSheet(), stdcells(), "sg13g2_inv_2");
    EXPECT_NEAR(model.nmosWidth, 1.48e-6, 1e-12);
    EXPECT_NEAR(model.pmosWidth, 2.24e-6, 1e-12);
    double expected = switching::gateCapacitance(12.64e-3, 0.6049e-9, 1.48e-6, 0.13e-6)
                      + switching::gateCapacitance(12.19e-3, 0.485e-9, 2.24e-6, 0.13e-6);
    EXPECT_NEAR(model.cg, expected, 1e-21);
    EXPECT_NEAR(model.reqNmos, switching::reqTwoPoint(1.2, 480.124, 429.116), 1e-12);
}

TEST(SwitchModel, ReferenceThatIsNoInverterFails)
{
    EXPECT_THROW(switching::buildSwitchModel(sampleSheet(), stdcells(), "sg13g2_nokit_1"), Error);
}

// A model with every check filled in, as checkSwitchModel leaves it
switching::SwitchModel checkedModel()
{
    auto model = switching::buildSwitchModel(sampleSheet(), stdcells(), "sg13g2_inv_2");
    for (auto* device : {&model.nmos, &model.pmos}) {
        device->gdsPerWidth = 51.6;
        device->idsatPerWidth = device->idFullPerWidth - device->gdsPerWidth * 1.2;
        device->lambda = device->gdsPerWidth / device->idsatPerWidth;
        device->reqThreeQuarter = switching::reqThreeQuarter(1.2, device->idsatPerWidth, device->lambda);
        device->transientLoad = 200e-15;
        device->transientWidth = 10e-6;
        device->t50 = device == &model.nmos ? 29.7e-12 : 70.3e-12;
        device->reqTransient = device->t50 / (0.69 * 200e-15) * 10e-6;
        device->transient = switching::judge(device->reqTwoPoint, device->reqTransient, switching::transientBar);
        device->overlap = overlapOf(sampleOverlap(), device->cgso, device == &model.pmos);
    }
    auto& node = model.outputNode;
    node.junctionNmos = 0.29e-15;
    node.junctionPmos = 0.38e-15;
    node.overlapNmos = 0.84e-15;
    node.overlapPmos = 0.96e-15;
    node.bulkNmos = 0.29e-15;
    node.bulkPmos = 0.39e-15;
    node.gateNmos = 0.69e-15;
    node.gatePmos = 0.84e-15;
    node.junctions = switching::judge(0.67e-15, 0.68e-15, switching::outputNodeBar);
    node.total = switching::judge(2.47e-15, 2.22e-15, switching::outputNodeBar);
    return model;
}

}  // namespace

TEST(SwitchModel, RoundTripAndGarbledFile)
{
    fs::path folder = fs::temp_directory_path() / "imtau_switch_test";
    fs::create_directories(folder);
    auto model = checkedModel();
    model.madeFrom = test::sampleRecord({"sg13g2_inv_2"});
    switching::writeSwitchModel(model, folder / "switch.json");
    auto back = switching::readSwitchModel(folder / "switch.json");
    EXPECT_EQ(switching::tp0(back, RiseFall::Rise), switching::tp0(model, RiseFall::Rise));
    EXPECT_EQ(back.pmos.reqTransient, model.pmos.reqTransient);
    EXPECT_EQ(back.nmos.junction("gatewall").keq.back().closedForm, model.nmos.junction("gatewall").keq.back().closedForm);
    EXPECT_EQ(back.outputNode.total.gap, model.outputNode.total.gap);
    EXPECT_EQ(switching::missKeys(back), switching::missKeys(model));
    EXPECT_EQ(back.pmos.overlap.capacitance, model.pmos.overlap.capacitance);
    EXPECT_EQ(back.pmos.kov("fall").vLow, 0);
    EXPECT_EQ(back.nmos.kov("rise").ac, model.nmos.kov("rise").ac);
    EXPECT_EQ(back.nmos.kov("fall").charge, model.nmos.kov("fall").charge);
    EXPECT_EQ(back.pmos.kov("rise").verdict.gap, model.pmos.kov("rise").verdict.gap);

    // every kov key, missing or garbled, names the file
    auto rejects = [&](const std::string& name, const std::function<void(nlohmann::json&)>& garble) {
        auto garbled = readJson(folder / "switch.json");
        garble(garbled["devices"]["sg13_lv_pmos"]["overlap"]);
        std::ofstream(folder / name) << garbled.dump();
        auto message = test::errorOf([&] { switching::readSwitchModel(folder / name); });
        std::cout << name << ": " << message << "\n";
        EXPECT_NE(message.find((folder / name).string()), std::string::npos) << message;
    };
    rejects("nokov.json", [](nlohmann::json& overlap) { overlap.erase("kov"); });
    rejects("kovtext.json", [](nlohmann::json& overlap) { overlap["kov"][0]["ac"] = "0.89"; });
    rejects("nokovtran.json", [](nlohmann::json& overlap) { overlap["kov"][1].erase("transient"); });
    rejects("kovnegative.json", [](nlohmann::json& overlap) { overlap["kov"][1]["ac"] = -0.9; });
    rejects("onekov.json", [](nlohmann::json& overlap) { overlap["kov"].erase(1); });
    rejects("kovnomet.json", [](nlohmann::json& overlap) { overlap["kov"][0]["verdict"].erase("met"); });
    rejects("shortsweep.json", [](nlohmann::json& overlap) { overlap["capacitance"].erase(3); });
    rejects("sweeptext.json", [](nlohmann::json& overlap) { overlap["bias"][2] = "x"; });
    rejects("nooverlap.json", [](nlohmann::json& overlap) { overlap = nullptr; });

    std::ofstream(folder / "cut.json") << "{\"corner\": \"tt\", \"vdd\": 1.2, \"req_two_point\": {";
    EXPECT_THROW(switching::readSwitchModel(folder / "cut.json"), Error);
    auto root = readJson(folder / "switch.json");
    root["reference_inverter"].erase("cg");
    std::ofstream(folder / "nocg.json") << root.dump();
    EXPECT_THROW(switching::readSwitchModel(folder / "nocg.json"), Error);
    root = readJson(folder / "switch.json");
    root["devices"]["sg13_lv_pmos"]["junctions"].erase("sidewall");
    std::ofstream(folder / "noside.json") << root.dump();
    std::cout << "switch.json without a junction: " << test::errorOf([&] { switching::readSwitchModel(folder / "noside.json"); })
              << "\n";
    EXPECT_THROW(switching::readSwitchModel(folder / "noside.json"), Error);
    root = readJson(folder / "switch.json");
    root["devices"]["sg13_lv_nmos"]["junctions"]["bottom"]["keq"].erase(1);
    std::ofstream(folder / "onekeq.json") << root.dump();
    EXPECT_THROW(switching::readSwitchModel(folder / "onekeq.json"), Error);
    root = readJson(folder / "switch.json");
    root["output_node"]["total"].erase("met");
    std::ofstream(folder / "nomet.json") << root.dump();
    EXPECT_THROW(switching::readSwitchModel(folder / "nomet.json"), Error);
    EXPECT_THROW(switching::readSwitchModel(folder / "missing.json"), Error);
    root = readJson(folder / "switch.json");
    root["made_from"]["cells"] = nlohmann::json::array({"sg13g2_inv_1"});
    std::ofstream(folder / "otherinv.json") << root.dump();
    std::cout << "switch.json for another inverter: " << test::errorOf([&] { switching::readSwitchModel(folder / "otherinv.json"); })
              << "\n";
    EXPECT_THROW(switching::readSwitchModel(folder / "otherinv.json"), Error);
    fs::remove_all(folder);
}

TEST(SwitchModel, ReqThreeQuarterByHand)
{
    // IDSAT 4.173 mA and lambda 0.1236 1/V at 1.2 V:
    // 3/4 x 1.2 / 4.173e-3 = 215.6722 ohm; 1 - 5/6 x 0.1236 x 1.2 = 0.8764; Req = 189.0151 ohm
    EXPECT_NEAR(switching::reqThreeQuarter(1.2, 4.173e-3, 0.1236), 189.0151, 1e-3);
    EXPECT_THROW(switching::reqThreeQuarter(1.2, 0, 0.1), Error);
    EXPECT_THROW(switching::reqThreeQuarter(1.2, 1e-3, -0.1), Error);
    EXPECT_THROW(switching::reqThreeQuarter(1.2, 1e-3, std::nan("")), Error);
}

TEST(SwitchModel, BarsJustPastEachSide)
{
    struct Case {
        const char* name;
        double bar;
    };
    for (auto [name, bar] : {Case{"transient Req", switching::transientBar}, Case{"Keq", switching::keqBar},
                             Case{"output node", switching::outputNodeBar}, Case{"Kov", switching::kovBar}}) {
        std::cout << name << " at " << bar * 100 << "%\n";
        EXPECT_TRUE(switching::judge(100 * (1 + bar * 0.999), 100, bar).met);
        EXPECT_TRUE(switching::judge(100 * (1 - bar * 0.999), 100, bar).met);
        EXPECT_FALSE(switching::judge(100 * (1 + bar * 1.001), 100, bar).met);
        EXPECT_FALSE(switching::judge(100 * (1 - bar * 1.001), 100, bar).met);
    }

    // the simulated figure is the reference, so the same pair judged the other way differs
    EXPECT_NEAR(switching::judge(120, 100, 0.2).gap, 0.2, 1e-12);
    EXPECT_NEAR(switching::judge(100, 120, 0.2).gap, 1.0 / 6, 1e-12);
    EXPECT_THROW(switching::judge(1, 0, 0.1), Error);
    EXPECT_THROW(switching::judge(std::nan(""), 1, 0.1), Error);
}

TEST(SwitchModel, KeqClosedFormByHand)
{
    // Keq = -phi0^m / ((Vh - Vl)(1 - m)) x [(phi0 - Vh)^(1-m) - (phi0 - Vl)^(1-m)] over Vl = -1.2 V, Vh = 0
    // bottom   phi0 0.62 m 0.30: 0.866398 / 0.84  x (1.520722 - 0.715606) = 0.830418
    // sidewall phi0 0.66 m 0.26: 0.897597 / 0.888 x (1.582849 - 0.735297) = 0.856713
    // gatewall phi0 1.94 m 0.54: 1.430253 / 0.552 x (1.692730 - 1.356403) = 0.871435
    struct Case {
        double phi0, m, keq;
    };
    for (auto [phi0, m, keq] : {Case{0.62, 0.30, 0.830418}, Case{0.66, 0.26, 0.856713}, Case{1.94, 0.54, 0.871435}}) {
        sheet::JunctionFit fit;
        fit.cj0 = 1e-3;
        fit.phi0 = phi0;
        fit.m = m;
        std::cout << "phi0 " << phi0 << " m " << m << ": Keq " << switching::keqClosedForm(fit, -1.2, 0) << "\n";
        EXPECT_NEAR(switching::keqClosedForm(fit, -1.2, 0), keq, 2e-6);
        EXPECT_NEAR(switching::keqIntegrated(fit, -1.2, 0), keq, 2e-6);
    }
}

TEST(SwitchModel, KeqIntegratedAgainstSquareRootLaw)
{
    // m = 0.5: the integral of (1 - V/phi0)^-1/2 is -2 phi0 sqrt(1 - V/phi0), so over -1.2 to -0.6 V with
    // phi0 0.7 V: 2 x 0.7 x (1.6475089 - 1.3627703) / 0.6 = 0.6643902
    sheet::JunctionFit fit;
    fit.cj0 = 1e-3;
    fit.phi0 = 0.7;
    fit.m = 0.5;
    EXPECT_NEAR(switching::keqIntegrated(fit, -1.2, -0.6), 0.6643902, 1e-7);
    EXPECT_NEAR(switching::keqClosedForm(fit, -1.2, -0.6), 0.6643902, 1e-7);

    // m = 1 takes the logarithm
    fit.m = 1;
    EXPECT_NEAR(switching::keqClosedForm(fit, -1.2, 0), switching::keqIntegrated(fit, -1.2, 0), 1e-9);
}

TEST(SwitchModel, KeqRefusesBadRanges)
{
    sheet::JunctionFit fit;
    fit.cj0 = 1e-3;
    fit.phi0 = 0.7;
    fit.m = 0.3;
    EXPECT_THROW(switching::keqClosedForm(fit, 0, -1.2), Error);
    EXPECT_THROW(switching::keqClosedForm(fit, -1.2, 0.7), Error);
    EXPECT_THROW(switching::keqIntegrated(fit, -1.2, 0.8), Error);
    EXPECT_THROW(switching::keqIntegrated(fit, -1.2, 0, 199), Error);
    fit.m = 0;
    EXPECT_THROW(switching::keqClosedForm(fit, -1.2, 0), Error);
}

TEST(SwitchModel, TransitionsMapToEachJunctionsBias)
{
    // every Keq of the sample sheet has phi0 0.6 V and m 0.3, so the transitions tell apart only by range
    auto model = switching::buildSwitchModel(sampleSheet(), stdcells(), "sg13g2_inv_2");
    const auto& nmosRise = model.nmos.junction("bottom").keq[0];
    const auto& nmosFall = model.nmos.junction("bottom").keq[1];
    const auto& pmosFall = model.pmos.junction("bottom").keq[1];
    EXPECT_EQ(nmosRise.vLow, -1.2);
    EXPECT_EQ(nmosRise.vHigh, 0);
    EXPECT_EQ(nmosFall.vLow, -1.2);
    EXPECT_EQ(nmosFall.vHigh, -0.6);
    EXPECT_EQ(pmosFall.vLow, -0.6);
    EXPECT_EQ(pmosFall.vHigh, 0);

    // the deeper range has the smaller Keq
    EXPECT_LT(nmosFall.closedForm, pmosFall.closedForm);
}

TEST(SwitchModel, DrainJunctionByHand)
{
    // inv_2 nMOS drain: 0.2812 um2, perimeter 2.24 um of which 1.48 um faces the gate.
    // Keq with phi0 0.6 V, m 0.3 over -1.2 to 0 V is 0.857917 / 0.84 x (1.509005 - 0.699368) = 0.826907
    // for each part, so 0.826907 x (1 fF/um2 x 0.2812 + 1 fF/um x 0.76 + 1 fF/um x 1.48) = 0.826907 x 2.5212 fF
    // = 2.08480 fF
    auto model = switching::buildSwitchModel(sampleSheet(), stdcells(), "sg13g2_inv_2");
    for (auto* part : {&model.nmos.junctions[1], &model.nmos.junctions[2]})
        part->fit.cj0 = 1e-9;
    EXPECT_NEAR(model.nmos.junction("bottom").keq[0].closedForm, 0.826907, 1e-6);
    EXPECT_NEAR(switching::drainJunction(model.nmos, 0.2812e-12, 2.24e-6, 1.48e-6), 2.08480e-15, 1e-20);
    EXPECT_THROW(switching::drainJunction(model.nmos, 0.2812e-12, 1e-6, 1.48e-6), Error);
}

TEST(SwitchModel, MissKeysNameDeviceAndCell)
{
    auto model = checkedModel();
    EXPECT_TRUE(switching::missKeys(model).empty());
    model.nmos.transient.met = false;
    model.pmos.junctions[2].keq[1].verdict.met = false;
    model.pmos.overlap.kov[1].verdict.met = false;
    model.outputNode.total.met = false;
    auto keys = switching::missKeys(model);
    for (const auto& key : keys)
        std::cout << "miss " << key << "\n";
    std::vector<std::string> expected{"switch:tt/sg13_lv_nmos/req_transient", "switch:tt/sg13_lv_pmos/kov",
                                      "switch:tt/sg13_lv_pmos/keq_gatewall", "switch:tt/sg13g2_inv_2/output_node"};
    EXPECT_EQ(keys, expected);
}

TEST(SwitchModel, OverlapBiasOfEachDevice)
{
    // the nMOS drain lies the output above its gate, the pMOS drain VDD less the output below it
    auto rise = switching::transitions(1.2)[0], fall = switching::transitions(1.2)[1];
    EXPECT_EQ(switching::overlapBias(rise, 1.2, false), std::make_pair(0.0, 1.2));
    EXPECT_EQ(switching::overlapBias(rise, 1.2, true), std::make_pair(0.0, 1.2));
    EXPECT_EQ(switching::overlapBias(fall, 1.2, false), std::make_pair(0.6, 1.2));
    EXPECT_EQ(switching::overlapBias(fall, 1.2, true), std::make_pair(0.0, 0.6));
}

TEST(SwitchModel, KovFromLinearSweepByHand)
{
    // C linear in VDG, so the average over a range is C at its midpoint:
    // nMOS, Cgso W = 6.049 fF, C = 6.049 - 0.6 VDG fF
    //   rise 0 to 1.2 V, midpoint 0.6 V: 5.689 fF, Kov 5.689 / 6.049 = 0.940486
    //   fall 0.6 to 1.2 V, midpoint 0.9 V: 5.509 fF, Kov 5.509 / 6.049 = 0.910729
    // pMOS, Cgso W = 4.85 fF, C = 4.85 - 0.8 VDG fF
    //   rise 0 to 1.2 V, midpoint 0.6 V: 4.37 fF, Kov 4.37 / 4.85 = 0.901031
    //   fall: the output from 1.2 to 0.6 V is VDG 0 to 0.6 V, midpoint 0.3 V: 4.61 fF, Kov 4.61 / 4.85 = 0.950515
    //   (taken over 0.6 to 1.2 V as on the nMOS, it would be 4.13 / 4.85 = 0.851546)
    // The transient charges are those averages times each swing (5.689 fF x 1.2 V = 6.8268 fC, and so on).
    auto decks = sampleOverlap();
    auto nmos = overlapOf(decks, 0.6049e-9, false);
    auto pmos = overlapOf(decks, 0.485e-9, true);
    struct Case {
        const switching::Overlap* overlap;
        int transition;
        double low, high, kov;
    };
    for (auto [overlap, transition, low, high, kov] : {Case{&nmos, 0, 0, 1.2, 0.940486}, Case{&nmos, 1, 0.6, 1.2, 0.910729},
                                                       Case{&pmos, 0, 0, 1.2, 0.901031}, Case{&pmos, 1, 0, 0.6, 0.950515}}) {
        const auto& entry = overlap->kov[transition];
        std::cout << (overlap == &nmos ? "nMOS " : "pMOS ") << entry.transition << " over " << entry.vLow << " to " << entry.vHigh
                  << " V: Kov " << entry.ac << " by AC, " << entry.transient << " by charge\n";
        EXPECT_EQ(entry.transition, transition ? "fall" : "rise");
        EXPECT_NEAR(entry.vLow, low, 1e-12);
        EXPECT_NEAR(entry.vHigh, high, 1e-12);
        EXPECT_NEAR(entry.ac, kov, 1e-6);
        EXPECT_NEAR(entry.transient, kov, 1e-6);
        EXPECT_TRUE(entry.verdict.met);
    }
    EXPECT_EQ(nmos.capacitance.size(), 25u);
    EXPECT_EQ(pmos.width, 10e-6);

    // a charge of either sign gives the same Kov
    decks.transient["q_rise_pmos"] = -5.244e-15;
    EXPECT_NEAR(overlapOf(decks, 0.485e-9, true).kov[0].transient, 0.901031, 1e-6);
}

TEST(SwitchModel, AverageCapacitanceOnTheSweepOnly)
{
    // Simpson is exact for C = VDG^2: the average over 0 to 1.2 V is 1.2^2 / 3 = 0.48, over 0.6 to 1.2 V it is
    // (1.728 - 0.216) / 3 / 0.6 = 0.84
    std::vector<double> bias, capacitance;
    for (int k = 0; k <= 24; ++k) {
        bias.push_back(0.05 * k);
        capacitance.push_back(bias.back() * bias.back());
    }
    EXPECT_NEAR(switching::averageCapacitance(bias, capacitance, 0, 1.2), 0.48, 1e-12);
    EXPECT_NEAR(switching::averageCapacitance(bias, capacitance, 0.6, 1.2), 0.84, 1e-12);

    // an odd number of steps, an end off the sweep or past it, a sweep of uneven steps
    EXPECT_THROW(switching::averageCapacitance(bias, capacitance, 0.05, 1.2), Error);
    EXPECT_THROW(switching::averageCapacitance(bias, capacitance, 0.6, 1.23), Error);
    EXPECT_THROW(switching::averageCapacitance(bias, capacitance, 0, 1.3), Error);
    EXPECT_THROW(switching::averageCapacitance(bias, capacitance, 0.6, 0.6), Error);
    bias[5] = 0.26;
    EXPECT_THROW(switching::averageCapacitance(bias, capacitance, 0, 1.2), Error);
    EXPECT_THROW(switching::averageCapacitance({0, 0.6}, {1, 1}, 0, 0.6), Error);
}

TEST(SwitchModel, KovVerdictAtTheBarInBothOrders)
{
    // A flat AC sweep gives Kov 1, so a transient Kov of 1 / (1 + gap) or 1 / (1 - gap) puts the AC figure
    // that share of the transient one above or below it
    auto decks = linearOverlap(6.049e-15, 0, 4.85e-15, 0);
    for (double share : {0.0999, 0.1001})
        for (double sense : {1.0, -1.0}) {
            double scale = 1 / (1 + sense * share);
            decks.transient = {{"q_rise_nmos", 6.049e-15 * 1.2 * scale}, {"q_fall_nmos", 6.049e-15 * 0.6 * scale},
                               {"q_rise_pmos", 4.85e-15 * 1.2 * scale}, {"q_fall_pmos", 4.85e-15 * 0.6 * scale}};
            bool expected = share < switching::kovBar;
            std::cout << "AC " << (sense > 0 ? "above" : "below") << " the transient by " << share * 100 << "%: "
                      << (expected ? "met" : "misses") << "\n";
            for (auto [cgso, isPmos] : {std::pair{0.6049e-9, false}, std::pair{0.485e-9, true}})
                for (const auto& kov : overlapOf(decks, cgso, isPmos).kov) {
                    EXPECT_NEAR(kov.ac, 1, 1e-12);
                    EXPECT_NEAR(kov.verdict.gap, share, 1e-9);
                    EXPECT_EQ(kov.verdict.met, expected) << (isPmos ? "pMOS " : "nMOS ") << kov.transition;
                }
        }

    // one transition past the bar names the device
    auto model = checkedModel();
    decks.transient = {{"q_rise_nmos", 6.049e-15 * 1.2}, {"q_fall_nmos", 6.049e-15 * 0.6 / 1.2}};
    model.nmos.overlap = overlapOf(decks, 0.6049e-9, false);
    EXPECT_EQ(switching::missKeys(model), std::vector<std::string>{"switch:tt/sg13_lv_nmos/kov"});
}

TEST(SwitchModel, KovMeasureMissingOrGarbledNamesItsDeck)
{
    struct Case {
        const char* what;
        std::function<void(OverlapDecks&)> garble;
        bool isPmos;
        const char* deck;
        const char* names;
    };
    std::vector<Case> cases{
        {"AC point missing", [](OverlapDecks& decks) { decks.ac.erase("cp[7]"); }, true, "switch/overlap_ac", "cp[7]"},
        {"AC point negative", [](OverlapDecks& decks) { decks.ac["cn[3]"] = -1e-15; }, false, "switch/overlap_ac", "cn[3]"},
        {"sweep cut short", [](OverlapDecks& decks) { decks.ac.erase("vdg[24]"); }, false, "switch/overlap_ac", "1.2 V"},
        {"charge missing", [](OverlapDecks& decks) { decks.transient.erase("q_fall_pmos"); }, true, "switch/overlap_tran", "q_fall_pmos"},
        {"charge zero", [](OverlapDecks& decks) { decks.transient["q_rise_nmos"] = 0; }, false, "switch/overlap_tran", "q_rise_nmos"},
    };
    for (const auto& entry : cases) {
        auto decks = sampleOverlap();
        entry.garble(decks);
        auto message = test::errorOf([&] { overlapOf(decks, 0.6049e-9, entry.isPmos); });
        std::cout << entry.what << ": " << message << "\n";
        EXPECT_NE(message.find(entry.deck), std::string::npos) << message;
        EXPECT_NE(message.find(entry.names), std::string::npos) << message;
    }
}

TEST(DeviceSheet, OxideCapacitanceByHand)
{
    // (1.26756 pF - 0.256017 pF) / (10 um x 8 um) = 12.644 fF/um2
    EXPECT_NEAR(sheet::oxideCapacitance(1.26756e-12, 0.256017e-12, 10e-6, 10e-6, 2e-6), 12.6443e-3, 1e-7);
    EXPECT_THROW(sheet::oxideCapacitance(0.2e-12, 0.3e-12, 10e-6, 10e-6, 2e-6), Error);
    EXPECT_THROW(sheet::oxideCapacitance(1e-12, 0.3e-12, 10e-6, 2e-6, 10e-6), Error);
}

TEST(DeviceSheet, MissingOrGarbledSheetFails)
{
    fs::path folder = fs::temp_directory_path() / "imtau_sheet_test";
    fs::create_directories(folder);
    sheet::writeSheet(sampleSheet(), folder / "sheet.json");
    EXPECT_NEAR(sheet::readSheet(folder / "sheet.json").pmos.cox, 12.19e-3, 1e-12);

    auto negative = sheet::toJson(sampleSheet());
    negative["sg13_lv_nmos"]["cgso"] = -1;
    std::ofstream(folder / "negative.json") << negative.dump();
    EXPECT_THROW(sheet::readSheet(folder / "negative.json"), Error);
    std::ofstream(folder / "text.json") << "not json";
    EXPECT_THROW(sheet::readSheet(folder / "text.json"), Error);
    EXPECT_THROW(sheet::readSheet(folder / "missing.json"), Error);
    fs::remove_all(folder);
}

// A switch deck that prints a garbled or no measure stops the stage with the deck's name
TEST(SwitchModel, GarbledOrMissingMeasureFails)
{
    test::TempFolder folder("imtau_switch_decks");
    fs::copy(fs::path(IMTAU_SOURCE_DIR) / "decks", folder.path() / "decks", fs::copy_options::recursive);
    CornerConfig corner{"tt", "tt", 1.2, 25, {}};
    auto kit = spice::Kit::locate(test::pdkRoot(), "ihp-sg13g2");
    auto garble = [&](const std::string& from, const std::string& to) {
        test::replaceInFile(folder.path() / "decks/switch/slope_ac.sp", from, to);
    };

    // the pMOS slope printed as text
    garble("print gds_nmos gds_pmos", "print gds_nmos\necho \"gds_pmos = garbled\"");
    {
        spice::Runner runner(kit, "tt", folder.path() / "build1", 2);
        auto model = switching::buildSwitchModel(sampleSheet(), stdcells(), "sg13g2_inv_2");
        auto message = test::errorOf([&] { switching::checkSwitchModel(model, runner, corner, folder.path() / "decks", stdcells()); });
        std::cout << "garbled: " << message << "\n";
        EXPECT_NE(message.find("switch/slope_ac"), std::string::npos) << message;
        EXPECT_NE(message.find("gds_pmos"), std::string::npos) << message;
    }

    // no line for it
    garble("echo \"gds_pmos = garbled\"", "echo \"nothing\"");
    {
        spice::Runner runner(kit, "tt", folder.path() / "build2", 2);
        auto model = switching::buildSwitchModel(sampleSheet(), stdcells(), "sg13g2_inv_2");
        auto message = test::errorOf([&] { switching::checkSwitchModel(model, runner, corner, folder.path() / "decks", stdcells()); });
        EXPECT_NE(message.find("gds_pmos missing"), std::string::npos) << message;
    }

    // the slope deck mended, and a gate charge of the overlap ramp measured under another name
    garble("print gds_nmos\necho \"nothing\"", "print gds_nmos gds_pmos");
    test::replaceInFile(folder.path() / "decks/switch/overlap_tran.sp", "meas tran q_fall_pmos", "meas tran q_fall_other");
    {
        spice::Runner runner(kit, "tt", folder.path() / "build3", 2);
        auto model = switching::buildSwitchModel(sampleSheet(), stdcells(), "sg13g2_inv_2");
        auto message = test::errorOf([&] { switching::checkSwitchModel(model, runner, corner, folder.path() / "decks", stdcells()); });
        std::cout << "overlap charge missing: " << message << "\n";
        EXPECT_NE(message.find("switch/overlap_tran"), std::string::npos) << message;
        EXPECT_NE(message.find("q_fall_pmos missing"), std::string::npos) << message;
    }
}

// Switch misses against switch: rows of the pending list
TEST(SwitchModel, PendingRowsMustMatchTheMisses)
{
    std::vector<liberty::PendingRow> rows{{"switch:tt/sg13g2_inv_2/output_node", "overlap", 1},
                                          {"sheet:tt/sg13_lv_pmos/phi_gatewall", "law does not fit", 2}};
    EXPECT_TRUE(liberty::comparePending({"switch:tt/sg13g2_inv_2/output_node"}, rows, "tt", "switch:").empty());

    // a miss not listed, and a listed row that now meets
    auto problems = liberty::comparePending({"switch:tt/sg13_lv_nmos/req_transient"}, rows, "tt", "switch:");
    ASSERT_EQ(problems.size(), 2u);
    EXPECT_NE(problems[0].find("req_transient misses"), std::string::npos) << problems[0];
    EXPECT_NE(problems[1].find("no longer misses"), std::string::npos) << problems[1];

    std::vector<liberty::PendingRow> garbled{{"switch:tt/output_node", "short", 7}};
    auto garbledProblems = liberty::comparePending({}, garbled, "tt", "switch:");
    ASSERT_EQ(garbledProblems.size(), 1u);
    EXPECT_NE(garbledProblems[0].find("switch:CORNER/NAME/ITEM"), std::string::npos) << garbledProblems[0];
}
