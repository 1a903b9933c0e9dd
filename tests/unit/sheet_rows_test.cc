// Device sheet rows, file and pending keys
#include "support.hh"
#include "liberty/pending.hh"
#include "sheet/sheet.hh"
#include "spice/runner.hh"
#include "util/config.hh"
#include "util/error.hh"
#include "util/format.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>

namespace fs = std::filesystem;
using namespace imtau;
using imtau::test::errorOf;

namespace {

sheet::JunctionSweep sampleSweep()
{
    sheet::JunctionSweep sweep;
    sweep.voltage = {0, -0.6, -1.2};
    sweep.bottom = {1.0e-3, 0.81e-3, 0.72e-3};
    sweep.sidewall = {2.6e-11, 2.2e-11, 2.0e-11};
    sweep.gatewall = {3.0e-11, 2.6e-11, 2.4e-11};
    sweep.longCapacitance = {1.0e-11, 0.9e-11, 0.8e-11};
    sweep.gatewallLong = {2.9e-11, 2.5e-11, 2.3e-11};
    sweep.shapeResidual = 1e-4;
    sweep.bottomFit = {1.0e-3, 0.62, 0.30, 1e-7, 1e-3, 1e-3, 1e-4, false};
    sweep.sidewallFit = {2.6e-11, 0.66, 0.26, 1e-15, 1e-3, 1e-3, 1e-4, false};
    sweep.gatewallFit = {3.0e-11, 20, 3.3, 1e-15, 1, 1, 4e-2, true};
    return sweep;
}

sheet::Sheet sampleSheet()
{
    sheet::Sheet sample;
    sample.corner = "tt";
    sample.vdd = 1.2;
    sample.temp = 25;
    sample.madeFrom = imtau::test::sampleRecord();
    for (auto* rows : {&sample.nmos, &sample.pmos}) {
        rows->idFullPerWidth = 480.124;
        rows->idHalfPerWidth = 429.116;
        rows->cox = 12.64e-3;
        rows->cgso = 0.6049e-9;
        rows->rows.push_back(sheet::judge("kprime", 436e-6, 437e-6, sheet::shareBar));
        rows->rows.back().teaching = 275e-6;
        rows->rows.back().inputs = {{"gm_peak", 2.18e-5}};
        rows->rows.push_back(sheet::judge("vt0_long", 0.2024, 0.2300, sheet::thresholdBar));
        rows->rows.back().other = 0.1365;
        rows->body.vsb = {0, 0.6, 1.2};
        rows->body.vtPrimary = {0.2024, 0.2642, 0.3139};
        rows->body.vtSecond = {0.2024, 0.2642, 0.3140};
        rows->body.worstGap = 1e-4;
        rows->body.met = true;
        rows->body.primary = {0.2024, 0.217, 0.826, 1e-5, 1e-4, 1e-3, 1e-6, false};
        rows->body.second = rows->body.primary;
        rows->body.teachingGamma = 0.4;
        rows->junctionPrimary = sampleSweep();
        rows->junctionSecond = sampleSweep();
    }
    return sample;
}

}  // namespace

// Relative bar: a pair 10.1% apart misses, 9.9% apart meets, in both orders
TEST(SheetRows, ShareBarJustInsideAndJustPast)
{
    EXPECT_TRUE(sheet::judge("cox", 100, 109.9, sheet::shareBar).met);
    EXPECT_TRUE(sheet::judge("cox", 100, 90.1, sheet::shareBar).met);
    EXPECT_FALSE(sheet::judge("cox", 100, 110.1, sheet::shareBar).met);
    EXPECT_FALSE(sheet::judge("cox", 100, 89.9, sheet::shareBar).met);
    EXPECT_NEAR(sheet::judge("cox", 100, 110.1, sheet::shareBar).gap, 0.101, 1e-12);
    EXPECT_NEAR(sheet::judge("cox", 110.1, 100, sheet::shareBar).gap, 10.1 / 110.1, 1e-12);
}

// Threshold bar: 20.1 mV apart misses, 19.9 mV meets, for either deck the larger and for a negative pMOS threshold
TEST(SheetRows, ThresholdBarJustInsideAndJustPast)
{
    EXPECT_TRUE(sheet::judge("vt0_long", 0.2000, 0.2199, sheet::thresholdBar).met);
    EXPECT_TRUE(sheet::judge("vt0_long", 0.2199, 0.2000, sheet::thresholdBar).met);
    EXPECT_FALSE(sheet::judge("vt0_long", 0.2000, 0.2201, sheet::thresholdBar).met);
    EXPECT_FALSE(sheet::judge("vt0_long", 0.2201, 0.2000, sheet::thresholdBar).met);
    EXPECT_FALSE(sheet::judge("vt0_long", -0.3700, -0.3499, sheet::thresholdBar).met);
    EXPECT_NEAR(sheet::judge("vt0_long", -0.3700, -0.3501, sheet::thresholdBar).gap, 0.0199, 1e-12);
}

TEST(SheetRows, UnjudgeablePairsFail)
{
    EXPECT_NE(errorOf([] { sheet::judge("cox", 0, 1e-3, sheet::shareBar); }), "");
    EXPECT_NE(errorOf([] { sheet::judge("cox", NAN, 1e-3, sheet::shareBar); }), "");
    EXPECT_NE(errorOf([] { sheet::judge("vt0_long", 0.2, INFINITY, sheet::thresholdBar); }), "");
}

// Oxide capacitance from two gate capacitances by hand: (1.26756 - 0.256017) pF over 10 um x 8 um
TEST(SheetRows, OxideCapacitanceByHand)
{
    double cox = sheet::oxideCapacitance(1.26756e-12, 0.256017e-12, 10e-6, 10e-6, 2e-6);
    EXPECT_NEAR(cox, 1.011543e-12 / 80e-12, 1e-9);
    EXPECT_NE(errorOf([] { sheet::oxideCapacitance(0.2e-12, 1.2e-12, 10e-6, 10e-6, 2e-6); }), "");
    EXPECT_NE(errorOf([] { sheet::oxideCapacitance(1.2e-12, 0.2e-12, 10e-6, 2e-6, 10e-6); }), "");
}

TEST(SheetRows, MissKeysNameCornerDeviceAndRow)
{
    auto sample = sampleSheet();
    auto keys = sheet::missKeys(sample);
    EXPECT_EQ(keys, (std::vector<std::string>{"sheet:tt/sg13_lv_nmos/vt0_long", "sheet:tt/sg13_lv_pmos/vt0_long"}));

    sample.pmos.body.met = false;
    keys = sheet::missKeys(sample);
    EXPECT_EQ(keys.back(), "sheet:tt/sg13_lv_pmos/body_effect");
}

TEST(SheetRows, FileReadsBackWhatWasWritten)
{
    test::TempFolder folder("imtau_sheet");
    auto sample = sampleSheet();
    sheet::writeSheet(sample, folder.path() / "sheet.json");
    auto back = sheet::readSheet(folder.path() / "sheet.json");

    EXPECT_EQ(back.corner, "tt");
    EXPECT_DOUBLE_EQ(back.nmos.idFullPerWidth, 480.124);
    EXPECT_DOUBLE_EQ(back.pmos.row("kprime").second, 437e-6);
    EXPECT_DOUBLE_EQ(*back.pmos.row("kprime").teaching, 275e-6);
    EXPECT_DOUBLE_EQ(back.pmos.row("kprime").inputs.at("gm_peak"), 2.18e-5);
    EXPECT_FALSE(back.nmos.row("vt0_long").met);
    EXPECT_FALSE(back.nmos.row("vt0_long").bar.relative);
    EXPECT_DOUBLE_EQ(*back.nmos.row("vt0_long").other, 0.1365);
    EXPECT_EQ(back.nmos.body.vtSecond.size(), 3u);
    EXPECT_DOUBLE_EQ(back.nmos.body.primary.twoPhiF, 0.826);
    EXPECT_DOUBLE_EQ(*back.nmos.body.teachingGamma, 0.4);
    EXPECT_FALSE(back.nmos.body.teachingTwoPhiF.has_value());
    EXPECT_TRUE(back.nmos.junctionSecond.gatewallFit.atLimit);
    EXPECT_DOUBLE_EQ(back.pmos.junctionPrimary.sidewallFit.phi0, 0.66);
    EXPECT_DOUBLE_EQ(back.pmos.junctionSecond.gatewallLong[1], 2.5e-11);
    EXPECT_DOUBLE_EQ(back.pmos.junctionSecond.longCapacitance[2], 0.8e-11);
    EXPECT_EQ(sheet::missKeys(back), sheet::missKeys(sample));
}

TEST(SheetRows, GarbledFileFailsNamingIt)
{
    test::TempFolder folder("imtau_sheet");
    fs::path file = folder.path() / "sheet.json";
    auto write = [&](const nlohmann::json& root) { std::ofstream(file) << root.dump(); };
    auto good = sheet::toJson(sampleSheet());

    // a missing file, text that is no JSON, a missing device, rows that are no list, a flag that is no boolean
    EXPECT_NE(errorOf([&] { sheet::readSheet(folder.path() / "none.json"); }).find("none.json"), std::string::npos);
    std::ofstream(file) << "{\"corner\": \"tt\",";
    EXPECT_NE(errorOf([&] { sheet::readSheet(file); }).find("sheet.json"), std::string::npos);
    auto broken = good;
    broken.erase("sg13_lv_pmos");
    write(broken);
    EXPECT_NE(errorOf([&] { sheet::readSheet(file); }).find("sg13_lv_pmos"), std::string::npos);
    broken = good;
    broken["sg13_lv_nmos"]["rows"] = "kprime";
    write(broken);
    EXPECT_NE(errorOf([&] { sheet::readSheet(file); }), "");
    broken = good;
    broken["sg13_lv_nmos"]["rows"][0]["met"] = "yes";
    write(broken);
    EXPECT_NE(errorOf([&] { sheet::readSheet(file); }).find("met"), std::string::npos);
    broken = good;
    broken["sg13_lv_nmos"]["body_effect"]["vt_second"] = {0.2};
    write(broken);
    EXPECT_NE(errorOf([&] { sheet::readSheet(file); }).find("differ in length"), std::string::npos);
    broken = good;
    broken["sg13_lv_nmos"]["junctions"]["second"].erase("gatewall_long");
    write(broken);
    EXPECT_NE(errorOf([&] { sheet::readSheet(file); }).find("gatewall_long"), std::string::npos);
    broken = good;
    broken["sg13_lv_pmos"]["junctions"]["primary"]["long_capacitance"] = {1e-11};
    write(broken);
    EXPECT_NE(errorOf([&] { sheet::readSheet(file); }).find("differ in length"), std::string::npos);
    broken = good;
    broken["sg13_lv_pmos"]["cox"] = -1;
    write(broken);
    EXPECT_NE(errorOf([&] { sheet::readSheet(file); }), "");
}

// The gate wall at two lengths: the worst bias of either deck stands, in both orders of the decks
TEST(SheetRows, GateWallAtTwoLengthsTakesTheWorstBiasAndDeck)
{
    sheet::DeviceRows rows;
    rows.junctionPrimary = sampleSweep();
    rows.junctionSecond = sampleSweep();
    rows.junctionPrimary.gatewallLong = {3.0e-11, 2.6e-11 * 1.099, 2.4e-11};
    rows.junctionSecond.gatewallLong = {3.0e-11, 2.6e-11, 2.4e-11 * 0.898};
    auto row = sheet::gatewallLength(rows);
    EXPECT_FALSE(row.met);
    EXPECT_NEAR(row.gap, 0.102, 1e-9);
    EXPECT_DOUBLE_EQ(row.primary, 2.4e-11);
    EXPECT_DOUBLE_EQ(row.inputs.at("deck"), 1);
    EXPECT_DOUBLE_EQ(row.inputs.at("bias"), -1.2);
    EXPECT_DOUBLE_EQ(row.inputs.at("long_capacitance"), 0.8e-11);

    std::swap(rows.junctionPrimary, rows.junctionSecond);
    row = sheet::gatewallLength(rows);
    EXPECT_NEAR(row.gap, 0.102, 1e-9);
    EXPECT_DOUBLE_EQ(row.inputs.at("deck"), 0);

    // just inside the bar at its worst point
    rows.junctionPrimary.gatewallLong[2] = 2.4e-11 * 0.9015;
    row = sheet::gatewallLength(rows);
    EXPECT_TRUE(row.met);
    EXPECT_NEAR(row.gap, 0.099, 1e-9);
    EXPECT_DOUBLE_EQ(row.inputs.at("deck"), 1);

    // a sweep whose long drain is missing a point
    rows.junctionSecond.gatewallLong.pop_back();
    EXPECT_NE(errorOf([&] { sheet::gatewallLength(rows); }).find("differ in length"), std::string::npos);
}

TEST(SheetRows, TableMarksMissesAndNotes)
{
    auto sample = sampleSheet();
    sample.pmos.rows.back().note = "a note on the row";
    auto table = sheet::formatSheet(sample);
    EXPECT_NE(table.find("k' at low VGS, 10/10"), std::string::npos);
    EXPECT_NE(table.find("27.6 mV of 20 mV MISS"), std::string::npos);
    EXPECT_NE(table.find("a note on the row"), std::string::npos);
    EXPECT_NE(table.find("0.1365 (100 nA per square)"), std::string::npos);

    sample.nmos.rows.push_back(sheet::judge("nokit_row", 1, 1, sheet::shareBar));
    EXPECT_NE(errorOf([&] { sheet::formatSheet(sample); }).find("nokit_row"), std::string::npos);
}

// Sheet misses against sheet: rows of the pending list
TEST(SheetRows, PendingRowsMustMatchTheMisses)
{
    std::vector<liberty::PendingRow> rows{{"sheet:tt/sg13_lv_pmos/phi_gatewall", "law does not fit", 1},
                                          {"sheet:ss/sg13_lv_pmos/phi_gatewall", "law does not fit", 2},
                                          {"arc:sg13g2_inv_2/tt/A_Y/rise", "worst 1.2", 3}};
    EXPECT_TRUE(liberty::comparePending({"sheet:tt/sg13_lv_pmos/phi_gatewall"}, rows, "tt", "sheet:").empty());

    // a miss not listed, and a listed row of this corner that now meets
    auto problems = liberty::comparePending({"sheet:tt/sg13_lv_nmos/cgso"}, rows, "tt", "sheet:");
    ASSERT_EQ(problems.size(), 2u);
    EXPECT_NE(problems[0].find("sg13_lv_nmos/cgso"), std::string::npos);
    EXPECT_NE(problems[1].find("no longer misses"), std::string::npos);

    // a garbled sheet row
    std::vector<liberty::PendingRow> garbled{{"sheet:tt/sg13_lv_pmos", "law", 4}};
    auto garbledProblems = liberty::comparePending({}, garbled, "tt", "sheet:");
    ASSERT_EQ(garbledProblems.size(), 1u);
    EXPECT_NE(garbledProblems[0].find("line 4"), std::string::npos);
}

// A deck that prints a garbled or no measure stops the sheet with its name
TEST(SheetRows, GarbledOrMissingMeasureFails)
{
    test::TempFolder folder("imtau_sheet_decks");
    fs::copy(fs::path(IMTAU_SOURCE_DIR) / "decks", folder.path() / "decks", fs::copy_options::recursive);
    auto teaching = sheet::readTeachingSheet(fs::path(IMTAU_SOURCE_DIR) / "reference/technology-parameters-0.13um-cmos.txt");
    CornerConfig corner{"tt", "tt", 1.2, 25, {}};
    auto kit = spice::Kit::locate(test::pdkRoot(), "ihp-sg13g2");
    auto garble = [&](const std::string& from, const std::string& to) {
        test::replaceInFile(folder.path() / "decks/device/drive.sp", from, to);
    };

    // a word where the nMOS full current should be
    garble("echo \"id_nmos_full = $&idn\"", "echo \"id_nmos_full = garbled\"");
    {
        spice::Runner runner(kit, "tt", folder.path() / "build1", 1);
        auto message = errorOf([&] { sheet::measureSheet(runner, corner, folder.path() / "decks", teaching); });
        EXPECT_NE(message.find("device/drive"), std::string::npos) << message;
        EXPECT_NE(message.find("id_nmos_full"), std::string::npos) << message;
    }

    // no line at all for it
    garble("echo \"id_nmos_full = garbled\"", "echo \"nothing\"");
    {
        spice::Runner runner(kit, "tt", folder.path() / "build2", 1);
        auto message = errorOf([&] { sheet::measureSheet(runner, corner, folder.path() / "decks", teaching); });
        EXPECT_NE(message.find("id_nmos_full missing"), std::string::npos) << message;
    }
}
