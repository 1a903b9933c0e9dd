// Switch model and time unit
#include "support.hh"
#include "sheet/sheet.hh"
#include "switch/switch_model.hh"
#include "util/error.hh"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>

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

}  // namespace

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
    EXPECT_NEAR(switching::tp0(model, switching::Edge::Fall), 9.0866e-12, 1e-15);
    EXPECT_NEAR(switching::tp0(model, switching::Edge::Rise), 14.675e-12, 1e-15);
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

TEST(SwitchModel, RoundTripAndGarbledFile)
{
    fs::path folder = fs::temp_directory_path() / "imtau_switch_test";
    fs::create_directories(folder);
    auto model = switching::buildSwitchModel(sampleSheet(), stdcells(), "sg13g2_inv_2");
    switching::writeSwitchModel(model, folder / "switch.json");
    auto back = switching::readSwitchModel(folder / "switch.json");
    EXPECT_EQ(switching::tp0(back, switching::Edge::Rise), switching::tp0(model, switching::Edge::Rise));

    std::ofstream(folder / "cut.json") << "{\"corner\": \"tt\", \"vdd\": 1.2, \"req_two_point\": {";
    EXPECT_THROW(switching::readSwitchModel(folder / "cut.json"), Error);
    std::ofstream(folder / "nocg.json") << R"({"corner": "tt", "vdd": 1.2, "req_two_point": {"sg13_lv_nmos": 1e-3, "sg13_lv_pmos": 2e-3},
        "reference_inverter": {"cell": "sg13g2_inv_2", "nmos_width": 1e-6, "pmos_width": 2e-6}})";
    EXPECT_THROW(switching::readSwitchModel(folder / "nocg.json"), Error);
    EXPECT_THROW(switching::readSwitchModel(folder / "missing.json"), Error);
    fs::remove_all(folder);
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
