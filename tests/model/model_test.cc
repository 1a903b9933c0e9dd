// Built models against hand calculations and a finer time step
#include "built_files.hh"
#include "cells/bench.hh"
#include "cells/cell_model.hh"
#include "cells/characterise.hh"
#include "cells/grid.hh"
#include "cells/spline.hh"
#include "sheet/sheet.hh"
#include "liberty/library.hh"
#include "spice/runner.hh"
#include "switch/switch_model.hh"
#include "util/config.hh"
#include "util/error.hh"
#include "util/error_shares.hh"
#include "util/format.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;
using namespace imtau;
using json = nlohmann::json;
using test::cellNode;
using test::library;
using test::model;
using test::readTable;
using test::senseOf;

namespace {

const cells::CellModel& cellOf(const cells::CellModels& models, const std::string& name)
{
    for (const auto& cell : models.cells)
        if (cell.name == name)
            return cell;
    throw Error(name + " is not in cells.json");
}

// What the checks that simulate again read: the configuration, the kit and the built cell models
struct Built {
    Config config = readConfig("config/sg13g2.toml");
    CornerConfig corner = config.corner("tt");
    spice::Kit kit = spice::Kit::locate(config.pdkRoot, config.kit);
    cells::CellModels models = cells::readCellModels(model / "cells.json");
    kit::LibertyHeader header = kit::readLibertyHeader(kit.typicalLiberty());
    spice::DeckTemplate deck = spice::DeckTemplate::load("decks/cell/arc.sp");
};

}  // namespace

// Req by hand from the sheet's two currents
TEST(ModelHand, ReqFromSheetCurrents)
{
    json sheet = readJson(model / "sheet.json");
    auto switchModel = switching::readSwitchModel(model / "switch.json");
    double vdd = sheet["made_from"]["corner"]["vdd"].get<double>();
    for (auto [device, req] : {std::make_pair("sg13_lv_nmos", switchModel.reqNmos), std::make_pair("sg13_lv_pmos", switchModel.reqPmos)}) {
        double full = sheet[device]["id_full_per_width"].get<double>();
        double half = sheet[device]["id_half_per_width"].get<double>();
        double hand = (vdd / full + (vdd / 2) / half) / 2;
        std::printf("  %s: Req %.6g ohm um by hand, %.6g in switch.json\n", device, hand * 1e6, req * 1e6);
        EXPECT_NEAR(req, hand, 1e-9 * hand) << device;
    }
}

// g and p of inv_2 from two measured delays at the fastest training slew
TEST(ModelHand, InverterEffortFromTwoDelays)
{
    Built built;
    auto& [config, corner, kit, models, header, deck] = built;
    auto switchModel = switching::readSwitchModel(model / "switch.json");
    const auto& inverter = cellOf(models, "sg13g2_inv_2");
    const auto& fitted = inverter.arcs.front();

    auto netlist = imtau::kit::readSubcircuit(kit.cellNetlist(), "sg13g2_inv_2");
    cells::ArcBench bench(netlist, fitted.arc, corner, header, deck);

    double slew = cells::trainingSlews().front();
    auto loads = cells::trainingLoads(inverter.topLoad);
    std::vector<cells::Point> points{{slew, loads[2]}, {slew, loads[3]}};
    spice::Runner runner(kit, corner.name, "build/tests/hand", 2);
    auto results = cells::measurePoints(runner, {&bench}, {points}, {inverter.settle}, "hand", "hand").front();

    for (RiseFall edge : riseAndFall) {
        double unit = switching::tp0(switchModel, edge);
        double cin = fitted.edge(edge).cin;
        double h1 = points[0].load / cin, h2 = points[1].load / cin;
        double d1 = results[0].delay[index(edge)], d2 = results[1].delay[index(edge)];
        double g = (d2 - d1) / (unit * (h2 - h1));
        double p = d1 / unit - g * h1;
        const auto& fit = fitted.edge(edge).delay;
        std::printf("  inv_2 %s at %.3g ps: by hand g %.4f p %.4f; fitted g %.4f p %.4f\n", nameOf(edge).c_str(), slew * 1e12, g, p,
                    fit.g, fit.p);

        // the fitted line spans every load at the two fastest slews, so it differs from a two-point line
        // by far less than a factor of two or an exchanged edge
        EXPECT_NEAR(fit.g, g, 0.25 * g);
        EXPECT_NEAR(fit.p, p, 0.5 * std::abs(p) + 0.2);

        // the model passes through its training points
        for (int k = 0; k < 2; ++k) {
            double modelled = cells::evaluate(fit, unit, cin, points[k].slew, points[k].load);
            EXPECT_NEAR(modelled, results[k].delay[index(edge)], 1e-3 * std::abs(results[k].delay[index(edge)]) + 1e-15);
        }
    }
}

namespace {

// One table kind, its output edge, and the device and width of the reference inverter that set its time unit
struct TableCase {
    const char* group;
    const char* edge;
    const char* device;
    const char* width;
};
const TableCase tableCases[] = {{"cell_fall", "fall", "sg13_lv_nmos", "nmos_width"},
                                {"cell_rise", "rise", "sg13_lv_pmos", "pmos_width"},
                                {"fall_transition", "fall", "sg13_lv_nmos", "nmos_width"},
                                {"rise_transition", "rise", "sg13_lv_pmos", "pmos_width"}};

// A table entry by hand from one arc's edges in cells.json and switch.json: tp0 = 0.69 Req Cg, Req
// per width over the reference inverter's width; the slew normalised by the fit's own tp0
double byHand(const json& switchFile, const json& edges, const TableCase& table, double slew, double load)
{
    double cg = switchFile["reference_inverter"]["cg"].get<double>();
    double tp0 = 0.69 * switchFile["req_two_point"][table.device].get<double>()
                 / switchFile["reference_inverter"][table.width].get<double>() * cg;
    const json& fit = edges[table.edge][table.group];
    double cin = edges[table.edge]["cin"].get<double>();
    double h = load / cin;
    double sigma = slew / fit["tp0"].get<double>();
    cells::TensorSpline spline(fit["log_sigma"].get<std::vector<double>>(), fit["log_effort"].get<std::vector<double>>(),
                               fit["residual"].get<std::vector<std::vector<double>>>());
    return tp0 * (fit["p"].get<double>() + fit["g"].get<double>() * h + spline(std::log(sigma), std::log(h)));
}

}  // namespace

// One Liberty entry of each table of inv_2, rebuilt by hand from the model files
TEST(ModelHand, LibertyEntryFromModelFiles)
{
    json switchFile = readJson(model / "switch.json");
    json cellsFile = readJson(model / "cells.json");
    const json& edges = cellNode(cellsFile, "sg13g2_inv_2")["arcs"][0]["edges"];
    for (const TableCase& table : tableCases) {
        auto read = readTable("sg13g2_inv_2", table.group);
        size_t i = 2, j = 3;
        double slew = read.slews[i] * 1e-9, load = read.loads[j] * 1e-12;
        double liberty = read.values[i * read.loads.size() + j] * 1e-9;
        double hand = byHand(switchFile, edges, table, slew, load);
        std::printf("  inv_2 %s at %.4g ps, %.4g fF: %.6g ps by hand, %.6g ps in the library\n", table.group, slew * 1e12, load * 1e15,
                    hand * 1e12, liberty * 1e12);
        EXPECT_NEAR(liberty, hand, 1e-6 * hand + 1e-17) << table.group;
    }
}

// Two entries of each table of a conditional timing group, a221oi_1 from C1 with A2 and B2 high and
// A1 and B1 low, rebuilt by hand from that side state's arc in cells.json and the time unit of
// switch.json: one inside the index, and the last, at the slowest slew and the top load
TEST(ModelHand, ConditionalEntryFromModelFiles)
{
    json switchFile = readJson(model / "switch.json");
    json cellsFile = readJson(model / "cells.json");
    const json* arc = nullptr;
    for (const auto& node : cellNode(cellsFile, "sg13g2_a221oi_1")["arcs"])
        if (node["related"] == "C1" && node["side"] == json{{"A1", 0}, {"A2", 1}, {"B1", 0}, {"B2", 1}})
            arc = &node;
    ASSERT_NE(arc, nullptr) << "no arc from C1 with A2 and B2 high in cells.json";
    EXPECT_FALSE((*arc)["positive_unate"].get<bool>());

    for (const TableCase& table : tableCases) {
        auto read = readTable("sg13g2_a221oi_1", table.group, "C1", "!A1&A2&!B1&B2");
        auto standing = readTable("sg13g2_a221oi_1", table.group, "C1");
        for (auto [i, j] : {std::pair<size_t, size_t>{2, 3}, {read.slews.size() - 1, read.loads.size() - 1}}) {
            double slew = read.slews[i] * 1e-9, load = read.loads[j] * 1e-12;
            double liberty = read.values[i * read.loads.size() + j] * 1e-9;
            double hand = byHand(switchFile, (*arc)["edges"], table, slew, load);
            std::printf("  a221oi_1 C1 when !A1&A2&!B1&B2 %s at %.4g ps, %.4g fF: %.6g ps by hand, %.6g ps in the library, "
                        "%.6g ps in the default group\n",
                        table.group, slew * 1e12, load * 1e15, hand * 1e12, liberty * 1e12,
                        standing.values[i * standing.loads.size() + j] * 1e3);
            EXPECT_NEAR(liberty, hand, 1e-6 * hand + 1e-17) << table.group;
            // the default group is the slowest state, so it is never faster than this one
            EXPECT_GE(standing.values[i * standing.loads.size() + j], read.values[i * read.loads.size() + j]) << table.group;
        }
    }
}

// xnor2_1's A and B as the library holds them: each pin's two conditional groups have opposite senses, and each
// entry of the non-unate default is the larger of theirs, for all four tables
TEST(ModelHand, NonUnateDefaultIsTheSlowerStateInTheLibrary)
{
    for (const char* pin : {"A", "B"}) {
        std::string other = std::string(pin) == "A" ? "B" : "A";
        EXPECT_EQ(senseOf("sg13g2_xnor2_1", pin, "!" + other), "negative_unate") << pin;
        EXPECT_EQ(senseOf("sg13g2_xnor2_1", pin, other), "positive_unate") << pin;
        EXPECT_EQ(senseOf("sg13g2_xnor2_1", pin, ""), "non_unate") << pin;
        int entries = 0, lowSlower = 0, highSlower = 0;
        for (const TableCase& table : tableCases) {
            auto low = readTable("sg13g2_xnor2_1", table.group, pin, "!" + other);
            auto high = readTable("sg13g2_xnor2_1", table.group, pin, other);
            auto standing = readTable("sg13g2_xnor2_1", table.group, pin);
            ASSERT_EQ(low.values.size(), standing.values.size());
            ASSERT_EQ(high.values.size(), standing.values.size());
            for (size_t k = 0; k < standing.values.size(); ++k) {
                EXPECT_EQ(standing.values[k], std::max(low.values[k], high.values[k])) << pin << " " << table.group << " entry " << k;
                lowSlower += low.values[k] > high.values[k];
                highSlower += high.values[k] > low.values[k];
                ++entries;
            }
        }
        std::printf("  xnor2_1 %s: %d entries, the state with %s low slower at %d, high at %d\n", pin, entries, other.c_str(), lowSlower,
                    highSlower);
    }
}

// Every cell's first arc at a 0.5 ps step against the 5 ps (or slew/10) step of the fits, at the
// corners of the grid and at light loads from middle slews, where the output edge is several
// times faster than the input and the step
TEST(ModelTimeStep, FineStepAgrees)
{
    Built built;
    auto& [config, corner, kit, models, header, deck] = built;
    spice::Runner runner(kit, corner.name, "build/tests/timestep", 4);

    for (const auto& cell : models.cells) {
        auto netlist = imtau::kit::readSubcircuit(kit.cellNetlist(), cell.name);
        cells::ArcBench bench(netlist, cell.arcs.front().arc, corner, header, deck);
        double top = cell.topLoad;
        std::vector<cells::Point> points{{10e-12, 1e-15}, {41.4e-12, 1.24e-15}, {50e-12, 1e-15},    {135e-12, 0.5e-15},
                                         {245e-12, 4.65e-15}, {100e-12, top / 4}, {640e-12, top}};
        auto coarse = cells::measurePoints(runner, {&bench}, {points}, {cell.settle}, "step-usual", "time step").front();
        auto exact = cells::measurePoints(runner, {&bench}, {points}, {cell.settle}, "step-fine", "time step", 0.5e-12).front();
        for (size_t k = 0; k < points.size(); ++k)
            for (RiseFall edge : riseAndFall)
                for (auto [name, a, b] : {std::make_tuple(cellTable(edge), coarse[k].delay[index(edge)], exact[k].delay[index(edge)]),
                                          std::make_tuple(transitionTable(edge), coarse[k].transition[index(edge)],
                                                          exact[k].transition[index(edge)])}) {
                    double allowed = timeStepShare.of(b);
                    std::printf("  %s %s at %.3g ps, %.3g fF: %.5g ps at the usual step, %.5g ps at 0.5 ps\n", cell.name.c_str(),
                                name.c_str(), points[k].slew * 1e12, points[k].load * 1e15, a * 1e12, b * 1e12);
                    EXPECT_LE(std::abs(a - b), allowed) << cell.name << " " << name;
                }
    }
}

// A slow ramp into a light load settles when the ramp ends, long after the output's 50% point, so
// its window must hold the whole ramp: inv_2 at 800 ps and 0.5 fF settles in its first window
TEST(ModelSettle, SlowRampIntoLightLoadSettlesInItsFirstWindow)
{
    Built built;
    auto& [config, corner, kit, models, header, deck] = built;
    const auto& inverter = cellOf(models, "sg13g2_inv_2");
    auto netlist = imtau::kit::readSubcircuit(kit.cellNetlist(), "sg13g2_inv_2");
    cells::ArcBench bench(netlist, inverter.arcs.front().arc, corner, header, deck);

    cells::Point point{800e-12, 0.5e-15};
    double ramp = cells::rampOf(point.slew, header);
    auto predicted = inverter.settle.at(point.slew, point.load);
    double window = cells::settleWindow(ramp, predicted, 0);
    fs::remove_all("build/tests/settle");
    spice::Runner runner(kit, corner.name, "build/tests/settle", 1);
    auto results = cells::measurePoints(runner, {&bench}, {{point}}, {inverter.settle}, "slow ramp", "settle").front();
    std::printf("  inv_2 at 800 ps and 0.5 fF: %.4g ps ramp, %.4g ps window (predicted delay %.4g ps, slew %.4g ps); cell_rise %.4g ps, "
                "levels %.4g V and %.4g V\n",
                ramp * 1e12, window * 1e12, predicted.delay * 1e12, predicted.slew * 1e12, results[0].delay[index(RiseFall::Rise)] * 1e12,
                results[0].level[0], results[0].level[1]);
    EXPECT_GE(window, ramp + 3 * predicted.slew);
    EXPECT_TRUE(results[0].settled);
    EXPECT_EQ(runner.tallies().at("settle").retries, 0);
}

// max_capacitance: at the top load and the slowest index slew, the worst output slew of a cell is 500 ps
TEST(ModelTopLoad, WorstSlewAtTopLoadIsFiveHundredPicoseconds)
{
    Built built;
    auto& [config, corner, kit, models, header, deck] = built;
    spice::Runner runner(kit, corner.name, "build/tests/topload", 4);

    for (const auto& cell : models.cells) {
        auto netlist = imtau::kit::readSubcircuit(kit.cellNetlist(), cell.name);
        double top = cell.topLoad, worst = 0;
        std::vector<cells::Point> points{{cells::indexSlews().back(), top}};
        for (const auto& arc : cell.arcs) {
            cells::ArcBench bench(netlist, arc.arc, corner, header, deck);
            auto results = cells::measurePoints(runner, {&bench}, {points}, {cell.settle}, "top", "top load").front();
            worst = std::max({worst, results[0].transition[0], results[0].transition[1]});
        }
        std::printf("  %s: worst output slew %.4g ps at %.4g ps and max_capacitance %.4g fF\n", cell.name.c_str(), worst * 1e12,
                    cells::indexSlews().back() * 1e12, top * 1e15);

        // the top load is rounded to three digits and found by linear interpolation, so allow 2%
        EXPECT_NEAR(worst, 500e-12, 10e-12) << cell.name;
    }
}

// Each kind of sheet figure by hand from the measured currents and charges that sheet.json keeps
TEST(ModelHand, SheetRowsFromTheirMeasures)
{
    auto sheet = sheet::readSheet(model / "sheet.json");
    for (auto [device, rows] : {std::make_pair("sg13_lv_nmos", &sheet.nmos), std::make_pair("sg13_lv_pmos", &sheet.pmos)}) {
        double sign = std::string(device) == "sg13_lv_pmos" ? -1 : 1;
        auto near = [device](double value, double hand, double share, const std::string& what) {
            std::printf("  %s %s: %.6g by hand, %.6g in sheet.json\n", device, what.c_str(), hand, value);
            EXPECT_NEAR(value, hand, share * std::abs(hand)) << device << " " << what;
        };

        // k' = gm L / (W VDS), Vt0 = VGS - ID/gm - VDS/2 at the peak of gm
        const auto& gain = rows->row("kprime").inputs;
        near(rows->row("kprime").primary, gain.at("gm_peak") * gain.at("length") / (gain.at("width") * gain.at("vds")), 1e-9, "k'");
        near(rows->row("kprime").second, gain.at("gm_peak_ac") * gain.at("length") / (gain.at("width") * gain.at("vds")), 1e-9,
             "k' (AC)");
        const auto& threshold = rows->row("vt0_long").inputs;
        near(rows->row("vt0_long").primary,
             sign * (threshold.at("vgs_peak") - threshold.at("id_peak") / threshold.at("gm_peak") - threshold.at("vds") / 2), 1e-9,
             "Vt0 10/10");

        // V'A = (ID/gds - VDS)/L, and the chord's ID at its middle over its slope
        const auto& early = rows->row("early_10_10").inputs;
        near(rows->row("early_10_10").primary, (early.at("id") / early.at("gds") - early.at("vds")) / early.at("length"), 1e-9,
             "V'A 10/10");
        double slope = (early.at("id_high") - early.at("id_low")) / (early.at("vds_high") - early.at("vds_low"));
        double middle = (early.at("vds_high") + early.at("vds_low")) / 2;
        near(rows->row("early_10_10").second,
             ((early.at("id_high") + early.at("id_low")) / 2 / slope - middle) / early.at("length"), 1e-9, "V'A 10/10 (chord)");

        // IDSAT from the drain current, and from C dV/dt of the discharge
        const auto& drive = rows->row("idsat").inputs;
        near(rows->row("idsat").primary, drive.at("id_full") / drive.at("width"), 1e-9, "IDSAT");
        near(rows->row("idsat").second, drive.at("load") * drive.at("drop") / drive.at("fall_time") / drive.at("width"), 1e-9,
             "IDSAT (discharge)");

        // Cox from two lengths by AC and by charge, Cgso from the drain's share
        const auto& oxide = rows->row("cox").inputs;
        double area = oxide.at("width") * (oxide.at("long") - oxide.at("short"));
        near(rows->row("cox").primary, (oxide.at("cgg_long") - oxide.at("cgg_short")) / area, 1e-9, "Cox");
        near(rows->row("cox").second, (oxide.at("charge_long") - oxide.at("charge_short")) / oxide.at("swing") / area, 1e-9,
             "Cox (charge)");
        const auto& overlap = rows->row("cgso").inputs;
        near(rows->row("cgso").primary, overlap.at("cgd_off") / overlap.at("width"), 1e-9, "Cgso");
        near(rows->row("cgso").second, overlap.at("charge_drain") / overlap.at("swing") / overlap.at("width"), 1e-9,
             "Cgso (charge)");

        // the 20 um pad is nearly all bottom: its sidewall adds under 1% at these densities
        const auto& pad = rows->row("cj_bottom").inputs;
        near(rows->row("cj_bottom").primary, pad.at("pad_capacitance") / pad.at("pad_area"), 0.02, "Cj0 bottom (pad)");

        // gate wall at twice the length: what the split's bottom and side wall leave of the long drain
        const auto& length = rows->row("gatewall_length").inputs;
        const auto& sweep = length.at("deck") == 0 ? rows->junctionPrimary : rows->junctionSecond;
        auto k = static_cast<size_t>(length.at("index"));
        double rest = length.at("long_capacitance") - length.at("area") * sweep.bottom.at(k)
                      - (length.at("perimeter") - length.at("gate_edge")) * sweep.sidewall.at(k);
        near(rows->row("gatewall_length").second, rest / length.at("gate_edge"), 1e-9, "gate wall at 2L");
        near(rows->row("gatewall_length").primary, sweep.gatewall.at(k), 1e-12, "gate wall at L");
    }
}

// The switch model's figures recomputed from the numbers they were made from
TEST(ModelHand, SwitchFiguresFromTheirInputs)
{
    json sheet = readJson(model / "sheet.json");
    json switchFile = readJson(model / "switch.json");
    double vdd = switchFile["made_from"]["corner"]["vdd"].get<double>();

    // 3/4 Req from the tangent, and Req from the discharge
    for (const char* device : {"sg13_lv_nmos", "sg13_lv_pmos"}) {
        const json& entry = switchFile["devices"][device];
        double full = sheet[device]["id_full_per_width"].get<double>();
        double gds = entry["three_quarter"]["gds_per_width"].get<double>();
        double idsat = full - gds * vdd;
        double lambda = gds / idsat;
        double quarter = 0.75 * vdd / idsat * (1 - 5.0 / 6.0 * lambda * vdd);
        const json& transient = entry["transient"];
        double discharge = transient["t50"].get<double>() / (0.69 * 200e-15) * transient["width"].get<double>();
        std::printf("  %s: Req 3/4 %.6g ohm um by hand, %.6g in switch.json; transient %.6g by hand, %.6g in switch.json\n", device,
                    quarter * 1e6, entry["three_quarter"]["req"].get<double>() * 1e6, discharge * 1e6,
                    transient["req"].get<double>() * 1e6);
        EXPECT_NEAR(entry["three_quarter"]["req"].get<double>(), quarter, 1e-9 * quarter) << device;
        EXPECT_NEAR(transient["req"].get<double>(), discharge, 1e-9 * discharge) << device;
        EXPECT_EQ(transient["load"].get<double>(), 200e-15);
    }

    // nMOS drain of inv_2 over 0 to VDD from the sheet's junction fits and the kit netlist's
    // XN0 geometry (w=1.48u ad=2.812e-13 pd=2.24e-06)
    auto keq = [vdd](const json& fit) {
        double phi0 = fit["phi0"].get<double>(), m = fit["m"].get<double>();
        return -std::pow(phi0, m) / (vdd * (1 - m)) * (std::pow(phi0, 1 - m) - std::pow(phi0 + vdd, 1 - m));
    };
    const json& fits = sheet["sg13_lv_nmos"]["junctions"]["primary"]["fits"];
    double junction = fits["bottom"]["cj0"].get<double>() * keq(fits["bottom"]) * 2.812e-13
                      + fits["sidewall"]["cj0"].get<double>() * keq(fits["sidewall"]) * (2.24e-6 - 1.48e-6)
                      + fits["gatewall"]["cj0"].get<double>() * keq(fits["gatewall"]) * 1.48e-6;
    // Kov of the nMOS over the rise by Simpson's rule on its stored AC sweep, and from its stored gate charge
    const json& stored = switchFile["devices"]["sg13_lv_nmos"]["overlap"];
    const json& sweep = stored["capacitance"];
    size_t steps = sweep.size() - 1;
    double sum = sweep[0].get<double>() + sweep[steps].get<double>();
    for (size_t k = 1; k < steps; ++k)
        sum += (k % 2 ? 4 : 2) * sweep[k].get<double>();
    double cgso = sheet["sg13_lv_nmos"]["cgso"].get<double>();
    double reference = cgso * stored["width"].get<double>();
    double kovAc = sum / (3.0 * steps) / reference;
    double kovTransient = stored["kov"][0]["charge"].get<double>() / vdd / reference;
    std::printf("  nMOS Kov of the rise: AC %.6g by hand, %.6g in switch.json; transient %.6g by hand, %.6g in switch.json\n", kovAc,
                stored["kov"][0]["ac"].get<double>(), kovTransient, stored["kov"][0]["transient"].get<double>());
    EXPECT_EQ(steps % 2, 0u);
    EXPECT_EQ(stored["bias"][0].get<double>(), 0.0);
    EXPECT_NEAR(stored["bias"][steps].get<double>(), vdd, 1e-9);
    EXPECT_NEAR(stored["kov"][0]["ac"].get<double>(), kovAc, 1e-9);
    EXPECT_NEAR(stored["kov"][0]["transient"].get<double>(), kovTransient, 1e-9);

    double overlap = kovAc * cgso * 1.48e-6;
    const json& node = switchFile["output_node"];
    std::printf("  inv_2 nMOS drain: junctions %.6g fF by hand, %.6g in switch.json; overlap %.6g fF by hand, %.6g in switch.json\n",
                junction * 1e15, node["junction_nmos"].get<double>() * 1e15, overlap * 1e15, node["overlap_nmos"].get<double>() * 1e15);
    EXPECT_NEAR(node["junction_nmos"].get<double>(), junction, 1e-9 * junction);
    EXPECT_NEAR(node["overlap_nmos"].get<double>(), overlap, 1e-9 * overlap);
    EXPECT_NEAR(keq(fits["bottom"]), switchFile["devices"]["sg13_lv_nmos"]["junctions"]["bottom"]["keq"][0]["closed_form"].get<double>(),
                1e-9);
}
