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
    }
    auto& node = model.outputNode;
    node.junctionNmos = 0.29e-15;
    node.junctionPmos = 0.39e-15;
    node.overlapNmos = 0.90e-15;
    node.overlapPmos = 1.09e-15;
    node.bulkNmos = 0.29e-15;
    node.bulkPmos = 0.39e-15;
    node.gateNmos = 0.69e-15;
    node.gatePmos = 0.84e-15;
    node.junctions = switching::judge(0.68e-15, 0.68e-15, switching::outputNodeBar);
    node.total = switching::judge(2.67e-15, 2.21e-15, switching::outputNodeBar);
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
                             Case{"output node", switching::outputNodeBar}}) {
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
    model.nmos.transient.met = false;
    model.pmos.junctions[2].keq[1].verdict.met = false;
    auto keys = switching::missKeys(model);
    for (const auto& key : keys)
        std::cout << "miss " << key << "\n";
    std::vector<std::string> expected{"switch:tt/sg13_lv_nmos/req_transient", "switch:tt/sg13_lv_pmos/keq_gatewall",
                                      "switch:tt/sg13g2_inv_2/output_node"};
    EXPECT_EQ(keys, expected);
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
