// Device sheet
#include "sheet/sheet.hh"

#include "sheet/extract.hh"
#include "spice/deck_template.hh"
#include "util/error.hh"
#include "util/format.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace imtau::sheet {

namespace {

// geometry of the sheet's decks
constexpr double driveWidth = 10e-6, driveLength = 0.13e-6;
constexpr double capWidth = 10e-6, capLong = 10e-6, capShort = 2e-6, capMinimum = 0.13e-6;
constexpr double capFrequency = 1e6;
constexpr double longWidth = 10e-6, longLength = 10e-6, shortWidth = 10e-6, shortLength = 0.13e-6;
constexpr double earlySmallWidth = 1e-6, earlySmallLength = 1e-6;

// bias of the linear-region decks
constexpr double linearVds = 0.05;
constexpr int gateSteps = 240, bodySteps = 6, acGateSteps = 60;
constexpr double constantCurrent = 100e-9;   // A per square, the comparison threshold's criterion
constexpr double smallSignalFrequency = 1e3;

// Early voltage: tangent at 0.8 V, chord from 0.7 to 0.9 V, |VGS| at half the supply
constexpr double earlyVds = 0.8, earlyLow = 0.7, earlyHigh = 0.9;

// saturation current by discharge
constexpr double idsatLoad = 100e-12, idsatDrop = 0.05;

// gate charge: a 100 mV ramp centred on the bias
constexpr double gateSwing = 0.1, gateRamp = 1e-9;

// Junction shapes: a 20 um square pad, a long strip, a drain dominated by its gate edge and a plain 10 um drain.
// The source is tied to the drain and drawn alike, so each device holds two equal junctions. The gate-edge
// shape is drawn again at twice the length, where no charge under the gate may hide in its gate wall.
struct JunctionShape {
    double width, area, perimeter;
};
constexpr JunctionShape junctionShapes[] = {
    {10e-6, 400e-12, 80e-6}, {10e-6, 15e-12, 210.3e-6}, {100e-6, 15e-12, 100.3e-6}, {10e-6, 3.4e-12, 20.68e-6}};
constexpr int junctionsPerDevice = 2;
constexpr size_t gateEdgeShape = 2;
constexpr double junctionLength = 0.13e-6, junctionLongLength = 0.26e-6;
constexpr int junctionSteps = 12;
constexpr double junctionHalfWindow = 0.01, junctionRamp = 100e-9;

const char* const devices[] = {"sg13_lv_nmos", "sg13_lv_pmos"};

std::string number(double value) { return formatNumber(value); }

std::string shortName(const std::string& device) { return device == "sg13_lv_nmos" ? "nmos" : "pmos"; }

// Run an extraction on a deck's figures, naming the deck when it fails.
template <typename Action>
auto inDeck(const std::string& deck, Action action)
{
    try {
        return action();
    } catch (const Error& error) {
        throw Error(deck + ": " + error.what());
    }
}

std::vector<double> series(const spice::Measures& measures, const std::string& name, int first, int count)
{
    std::vector<double> values;
    for (int k = first; k < first + count; ++k)
        values.push_back(measures.at(name + "[" + std::to_string(k) + "]"));
    return values;
}

// One geometry's linear-region sweep, split by body bias.
struct LinearSweep {
    std::vector<double> vsb;
    std::vector<std::vector<double>> vgs, id, gm;   // one vector per body bias
};

LinearSweep splitSweep(const spice::Measures& measures, int gatePoints, int bodyPoints, bool withGm, const std::string& deck)
{
    LinearSweep sweep;
    for (int j = 0; j < bodyPoints; ++j) {
        int first = j * gatePoints;
        auto body = series(measures, "vsb", first, gatePoints);
        if (std::any_of(body.begin(), body.end(), [&](double value) { return std::abs(value - body.front()) > 1e-9; }))
            throw Error(deck + ": body bias changes within one gate sweep at point " + std::to_string(first));
        sweep.vsb.push_back(body.front());
        sweep.vgs.push_back(series(measures, "vgs", first, gatePoints));
        sweep.id.push_back(series(measures, "id", first, gatePoints));
        if (withGm)
            sweep.gm.push_back(series(measures, "gm", first, gatePoints));
    }
    return sweep;
}

struct Jobs {
    std::vector<spice::Job> list;
    size_t add(spice::Job job)
    {
        list.push_back(std::move(job));
        return list.size() - 1;
    }
};

// One row from two decks, with the teaching value attached when the sheet has it.
Row attach(Row row, const TeachingSheet& teaching, bool isPmos)
{
    if (teaching.rows.count(row.key)) {
        const auto& value = teaching.at(row.key);
        row.teaching = isPmos ? value.pmos : value.nmos;
    }
    return row;
}

void junctionRows(DeviceRows& rows, const TeachingSheet& teaching, bool isPmos)
{
    struct Part {
        const char* name;
        const JunctionFit& primary;
        const JunctionFit& second;
    };
    const Part parts[] = {{"bottom", rows.junctionPrimary.bottomFit, rows.junctionSecond.bottomFit},
                          {"sidewall", rows.junctionPrimary.sidewallFit, rows.junctionSecond.sidewallFit},
                          {"gatewall", rows.junctionPrimary.gatewallFit, rows.junctionSecond.gatewallFit}};
    for (const auto& part : parts) {
        std::string suffix = part.name;
        bool atLimit = part.primary.atLimit || part.second.atLimit;
        for (auto [key, primary, second] : {std::make_tuple("cj_" + suffix, part.primary.cj0, part.second.cj0),
                                            std::make_tuple("phi_" + suffix, part.primary.phi0, part.second.phi0),
                                            std::make_tuple("m_" + suffix, part.primary.m, part.second.m)}) {
            Row row = attach(judge(key, primary, second, shareBar), teaching, isPmos);
            if (atLimit) {
                row.met = false;
                row.note = "the junction law does not fit: its built-in potential runs to the end of the search range";
            }
            rows.rows.push_back(row);
        }
    }
}

JunctionSweep junctionSweep(const spice::Measures& measures, int points, const std::string& deck)
{
    std::vector<Shape> shapes;
    for (const auto& shape : junctionShapes)
        shapes.push_back({junctionsPerDevice * shape.area, junctionsPerDevice * shape.perimeter, junctionsPerDevice * shape.width});

    JunctionSweep sweep;
    for (int k = 0; k < points; ++k) {
        std::vector<double> capacitance;
        for (int shape = 1; shape <= 4; ++shape) {
            std::string name = "c" + std::to_string(shape) + "[" + std::to_string(k) + "]";
            double value = measures.at(name);
            if (!(value > 0))
                throw Error(deck + ": " + name + " must be positive, got " + formatNumber(value));
            capacitance.push_back(value);
        }
        auto parts = inDeck(deck, [&] { return solveShapes(shapes, capacitance); });
        sweep.voltage.push_back(-measures.at("vr[" + std::to_string(k) + "]"));
        sweep.bottom.push_back(parts.bottom);
        sweep.sidewall.push_back(parts.sidewall);
        sweep.gatewall.push_back(parts.gatewall);
        sweep.shapeResidual = std::max(sweep.shapeResidual, parts.residual);

        // gate wall of the long gate-edge drain, its bottom and side wall taken from the split
        std::string name = "c5[" + std::to_string(k) + "]";
        double longCapacitance = measures.at(name);
        if (!(longCapacitance > 0))
            throw Error(deck + ": " + name + " must be positive, got " + formatNumber(longCapacitance));
        const Shape& shape = shapes[gateEdgeShape];
        sweep.longCapacitance.push_back(longCapacitance);
        sweep.gatewallLong.push_back(
            (longCapacitance - shape.area * parts.bottom - (shape.perimeter - shape.gateEdge) * parts.sidewall) / shape.gateEdge);
    }
    sweep.bottomFit = inDeck(deck + " bottom", [&] { return fitJunction(sweep.voltage, sweep.bottom); });
    sweep.sidewallFit = inDeck(deck + " sidewall", [&] { return fitJunction(sweep.voltage, sweep.sidewall); });
    sweep.gatewallFit = inDeck(deck + " gate-wall", [&] { return fitJunction(sweep.voltage, sweep.gatewall); });
    return sweep;
}

}  // namespace

Row gatewallLength(const DeviceRows& rows)
{
    Row worst;
    bool found = false;
    for (auto [deck, sweep] : {std::make_pair(0, &rows.junctionPrimary), std::make_pair(1, &rows.junctionSecond)}) {
        if (sweep->gatewall.size() != sweep->voltage.size() || sweep->gatewallLong.size() != sweep->voltage.size()
            || sweep->longCapacitance.size() != sweep->voltage.size())
            throw Error("sheet row gatewall_length: the junction sweeps differ in length");
        for (size_t k = 0; k < sweep->voltage.size(); ++k) {
            Row row = judge("gatewall_length", sweep->gatewall[k], sweep->gatewallLong[k], shareBar);
            if (found && !(row.gap > worst.gap))
                continue;
            const auto& shape = junctionShapes[gateEdgeShape];
            row.inputs = {{"bias", sweep->voltage[k]},
                          {"deck", deck},
                          {"index", static_cast<double>(k)},
                          {"long_capacitance", sweep->longCapacitance[k]},
                          {"area", junctionsPerDevice * shape.area},
                          {"perimeter", junctionsPerDevice * shape.perimeter},
                          {"gate_edge", junctionsPerDevice * shape.width},
                          {"length", junctionLength},
                          {"long_length", junctionLongLength}};
            worst = row;
            found = true;
        }
    }
    if (!found)
        throw Error("sheet row gatewall_length: the junction sweeps hold no bias");
    return worst;
}

Row judge(const std::string& key, double primary, double second, Bar bar)
{
    if (!std::isfinite(primary) || !std::isfinite(second))
        throw Error("sheet row " + key + ": a deck gave no finite value");
    if (bar.relative && primary == 0)
        throw Error("sheet row " + key + ": the primary value is zero, so no share can be taken of it");
    Row row;
    row.key = key;
    row.primary = primary;
    row.second = second;
    row.bar = bar;
    row.gap = bar.relative ? std::abs(second - primary) / std::abs(primary) : std::abs(second - primary);
    row.met = row.gap <= bar.limit;
    return row;
}

const Row& DeviceRows::row(const std::string& key) const
{
    for (const auto& row : rows)
        if (row.key == key)
            return row;
    throw Error("the sheet has no row " + key);
}

double oxideCapacitance(double cggLong, double cggShort, double width, double longLength, double shortLength)
{
    if (!(longLength > shortLength) || !(width > 0))
        throw Error("oxide capacitance needs two lengths, the long one first, and a positive width");
    double cox = (cggLong - cggShort) / (width * (longLength - shortLength));
    if (!(cox > 0))
        throw Error("gate capacitance does not grow with length: Cgg " + formatNumber(cggLong) + " F at the long length, "
                    + formatNumber(cggShort) + " F at the short one");
    return cox;
}

Sheet measureSheet(spice::Runner& runner, const CornerConfig& corner, const fs::path& decks, const TeachingSheet& teaching)
{
    std::map<std::string, std::string> common{
        {"corner", corner.process}, {"temp", number(corner.temp)}, {"vdd", number(corner.vdd)}};
    auto load = [&decks](const std::string& name) { return spice::DeckTemplate::load(decks / ("device/" + name + ".sp")); };
    Jobs jobs;

    // drive currents
    auto drive = common;
    drive["half"] = number(corner.vdd / 2);
    drive["width"] = number(driveWidth);
    drive["length"] = number(driveLength);
    size_t driveJob = jobs.add({"device/drive", load("drive").render(drive),
                                {"id_nmos_full", "id_nmos_half", "id_pmos_full", "id_pmos_half"}});

    // gate capacitance by AC and by charge
    auto gate = common;
    gate["width"] = number(capWidth);
    gate["long"] = number(capLong);
    gate["short"] = number(capShort);
    gate["minimum"] = number(capMinimum);
    gate["frequency"] = number(capFrequency);
    size_t gateJob = jobs.add({"device/gatecap", load("gatecap").render(gate),
                               {"cgg_nmos_long", "cgg_nmos_short", "cgd_nmos_off", "cgg_nmos_minimum", "cgg_pmos_long",
                                "cgg_pmos_short", "cgd_pmos_off", "cgg_pmos_minimum"}});
    auto charge = common;
    charge.erase("vdd");
    charge["swing"] = number(gateSwing);
    charge["width"] = number(capWidth);
    charge["long"] = number(capLong);
    charge["short"] = number(capShort);
    charge["minimum"] = number(capMinimum);
    charge["on_low"] = number(corner.vdd - gateSwing / 2);
    charge["on_high"] = number(corner.vdd + gateSwing / 2);
    charge["off_low"] = number(-gateSwing / 2);
    charge["off_high"] = number(gateSwing / 2);
    charge["pmos_on_low"] = number(-(corner.vdd - gateSwing / 2));
    charge["pmos_on_high"] = number(-(corner.vdd + gateSwing / 2));
    charge["pmos_off_low"] = number(gateSwing / 2);
    charge["pmos_off_high"] = number(-gateSwing / 2);
    charge["ramp"] = number(gateRamp);
    charge["step"] = number(gateRamp / 1000);
    charge["stop"] = number(2 * gateRamp);
    size_t chargeJob = jobs.add({"device/gatecharge", load("gatecharge").render(charge),
                                 {"q_nmos_long", "q_nmos_short", "q_nmos_drain", "q_pmos_long", "q_pmos_short", "q_pmos_drain"}});

    // saturation current by discharge
    auto discharge = common;
    discharge["label"] = "10/0.13";
    discharge["width"] = number(driveWidth);
    discharge["length"] = number(driveLength);
    discharge["load"] = number(idsatLoad);
    discharge["drop"] = number(idsatDrop * corner.vdd);
    discharge["level"] = number((1 - idsatDrop) * corner.vdd);
    discharge["step"] = "1e-12";
    discharge["stop"] = "1e-08";
    size_t dischargeJob = jobs.add({"device/idsat_tran", load("idsat_tran").render(discharge), {"t_nmos", "t_pmos"}});

    // Early voltage by AC and by a chord
    auto early = common;
    early.erase("vdd");
    early["vgs"] = number(corner.vdd / 2);
    early["short_label"] = "1/1";
    early["long_label"] = "10/10";
    early["short_width"] = number(earlySmallWidth);
    early["short_length"] = number(earlySmallLength);
    early["long_width"] = number(longWidth);
    early["long_length"] = number(longLength);
    auto tangent = early;
    tangent["vds"] = number(earlyVds);
    tangent["frequency"] = number(smallSignalFrequency);
    size_t tangentJob = jobs.add({"device/early_ac", load("early_ac").render(tangent),
                                  {"id_nmos_short", "id_nmos_long", "id_pmos_short", "id_pmos_long", "gds_nmos_short",
                                   "gds_nmos_long", "gds_pmos_short", "gds_pmos_long"}});
    auto chord = early;
    chord["low"] = number(earlyLow);
    chord["high"] = number(earlyHigh);
    std::vector<std::string> chordNames;
    for (const char* device : {"nmos", "pmos"})
        for (const char* size : {"short", "long"})
            for (const char* end : {"low", "high"})
                chordNames.push_back(std::string("id_") + device + "_" + size + "_" + end);
    size_t chordJob = jobs.add({"device/early_chord", load("early_chord").render(chord), chordNames});

    // linear region and body effect, by DC sweep and by AC, per device and geometry
    struct Geometry {
        const char* label;
        double width, length;
        int bodyPoints;
    };
    const Geometry geometries[] = {{"10/10", longWidth, longLength, bodySteps + 1}, {"10/0.13", shortWidth, shortLength, 1}};
    std::map<std::string, size_t> linearJobs;
    for (const char* device : devices) {
        double sign = std::string(device) == "sg13_lv_pmos" ? -1 : 1;
        for (const auto& geometry : geometries) {
            auto linear = common;
            linear.erase("vdd");
            linear["model"] = device;
            linear["label"] = geometry.label;
            linear["width"] = number(geometry.width);
            linear["length"] = number(geometry.length);
            linear["vds"] = number(sign * linearVds);
            double bodyStop = geometry.bodyPoints > 1 ? corner.vdd : 0;
            auto dc = linear;
            dc["gate_stop"] = number(sign * corner.vdd);
            dc["gate_step"] = number(sign * corner.vdd / gateSteps);
            dc["body_stop"] = number(-sign * bodyStop);
            dc["body_step"] = number(-sign * corner.vdd / bodySteps);
            std::string key = shortName(device) + "_" + geometry.label;
            linearJobs[key + "_dc"] = jobs.add({"device/linear_dc " + std::string(device) + " " + geometry.label,
                                                load("linear_dc").render(dc),
                                                spice::sweepNames({"vgs", "vsb", "id"}, (gateSteps + 1) * geometry.bodyPoints)});
            auto ac = linear;
            ac["gate_points"] = std::to_string(acGateSteps + 1);
            ac["gate_step"] = number(sign * corner.vdd / acGateSteps);
            ac["body_points"] = std::to_string(geometry.bodyPoints);
            ac["body_step"] = number(-sign * corner.vdd / bodySteps);
            ac["frequency"] = number(smallSignalFrequency);
            linearJobs[key + "_ac"] = jobs.add({"device/linear_ac " + std::string(device) + " " + geometry.label,
                                                load("linear_ac").render(ac),
                                                spice::sweepNames({"vgs", "vsb", "id", "gm"}, (acGateSteps + 1) * geometry.bodyPoints)});
        }
    }

    // junctions by AC and by charge
    std::map<std::string, size_t> junctionJobs;
    for (const char* device : devices) {
        double sign = std::string(device) == "sg13_lv_pmos" ? -1 : 1;
        auto junction = common;
        junction.erase("vdd");
        junction["model"] = device;
        junction["sign"] = number(sign);
        junction["length"] = number(junctionLength);
        junction["long_length"] = number(junctionLongLength);
        junction["points"] = std::to_string(junctionSteps + 1);
        junction["reverse_stop"] = number(corner.vdd);
        junction["reverse_step"] = number(corner.vdd / junctionSteps);
        for (int shape = 0; shape < 4; ++shape) {
            std::string index = std::to_string(shape + 1);
            junction["width" + index] = number(junctionShapes[shape].width);
            junction["area" + index] = number(junctionShapes[shape].area);
            junction["perimeter" + index] = number(junctionShapes[shape].perimeter);
        }
        auto names = spice::sweepNames({"vr", "c1", "c2", "c3", "c4", "c5"}, junctionSteps + 1);
        auto ac = junction;
        ac["frequency"] = number(capFrequency);
        junctionJobs[shortName(device) + "_ac"] =
            jobs.add({"device/junction_ac " + std::string(device), load("junction_ac").render(ac), names});
        auto transient = junction;
        transient.erase("sign");
        transient["half_window"] = number(junctionHalfWindow);
        transient["ramp"] = number(junctionRamp);
        transient["ramp_start"] = number(-sign * junctionHalfWindow);
        transient["ramp_end"] = number(sign * (corner.vdd + junctionHalfWindow));
        transient["step"] = number(junctionRamp / 2000);
        junctionJobs[shortName(device) + "_tran"] =
            jobs.add({"device/junction_tran " + std::string(device), load("junction_tran").render(transient), names});
    }

    auto outcomes = runner.run(jobs.list, "sheet");
    auto measures = [&](size_t job) -> const spice::Measures& { return outcomes[job].measures; };
    auto deckName = [&](size_t job) -> const std::string& { return jobs.list[job].name; };

    Sheet sheet;
    sheet.corner = corner.name;
    sheet.vdd = corner.vdd;
    sheet.temp = corner.temp;
    for (const char* device : devices) {
        bool isPmos = std::string(device) == "sg13_lv_pmos";
        DeviceRows& rows = isPmos ? sheet.pmos : sheet.nmos;
        std::string name = shortName(device);
        double sign = isPmos ? -1 : 1;

        // time unit figures
        rows.idFullPerWidth = spice::positiveMeasure(measures(driveJob), "id_" + name + "_full", deckName(driveJob)) / driveWidth;
        rows.idHalfPerWidth = spice::positiveMeasure(measures(driveJob), "id_" + name + "_half", deckName(driveJob)) / driveWidth;
        double cggLong = spice::positiveMeasure(measures(gateJob), "cgg_" + name + "_long", deckName(gateJob));
        double cggShort = spice::positiveMeasure(measures(gateJob), "cgg_" + name + "_short", deckName(gateJob));
        double cggMinimum = spice::positiveMeasure(measures(gateJob), "cgg_" + name + "_minimum", deckName(gateJob));
        rows.cox = oxideCapacitance(cggLong, cggShort, capWidth, capLong, capShort);
        rows.cgso = spice::positiveMeasure(measures(gateJob), "cgd_" + name + "_off", deckName(gateJob)) / capWidth;

        // linear region of both geometries
        auto longDc = splitSweep(measures(linearJobs[name + "_10/10_dc"]), gateSteps + 1, bodySteps + 1, false,
                                 deckName(linearJobs[name + "_10/10_dc"]));
        auto longAc = splitSweep(measures(linearJobs[name + "_10/10_ac"]), acGateSteps + 1, bodySteps + 1, true,
                                 deckName(linearJobs[name + "_10/10_ac"]));
        auto shortDc = splitSweep(measures(linearJobs[name + "_10/0.13_dc"]), gateSteps + 1, 1, false,
                                  deckName(linearJobs[name + "_10/0.13_dc"]));
        auto shortAc = splitSweep(measures(linearJobs[name + "_10/0.13_ac"]), acGateSteps + 1, 1, true,
                                  deckName(linearJobs[name + "_10/0.13_ac"]));

        // k' and Vt0 at 10/10
        std::string longDcDeck = deckName(linearJobs[name + "_10/10_dc"]), longAcDeck = deckName(linearJobs[name + "_10/10_ac"]);
        std::string shortDcDeck = deckName(linearJobs[name + "_10/0.13_dc"]), shortAcDeck = deckName(linearJobs[name + "_10/0.13_ac"]);
        auto longPeak = inDeck(longDcDeck, [&] { return peakFromCurrent(longDc.vgs[0], longDc.id[0]); });
        auto longPeakAc = inDeck(longAcDeck, [&] { return peakFromGm(longAc.vgs[0], longAc.id[0], longAc.gm[0]); });
        Row gain = attach(judge("kprime", linearGain(longPeak, linearVds, longWidth, longLength),
                                linearGain(longPeakAc, linearVds, longWidth, longLength), shareBar),
                          teaching, isPmos);
        gain.inputs = {{"gm_peak", longPeak.gm}, {"gm_peak_ac", longPeakAc.gm}, {"vds", linearVds}, {"width", longWidth}, {"length", longLength}};
        rows.rows.push_back(gain);
        Row vtLong = attach(judge("vt0_long", sign * extrapolatedThreshold(longPeak, linearVds),
                                  sign * extrapolatedThreshold(longPeakAc, linearVds), thresholdBar),
                            teaching, isPmos);
        vtLong.other = sign * inDeck(longDcDeck, [&] {
            return constantCurrentThreshold(longDc.vgs[0], longDc.id[0], constantCurrent * longWidth / longLength);
        });
        vtLong.inputs = {{"vgs_peak", longPeak.vgs}, {"id_peak", longPeak.id}, {"gm_peak", longPeak.gm}, {"vds", linearVds}};
        rows.rows.push_back(vtLong);

        // Vt0 at the minimum length
        auto shortPeak = inDeck(shortDcDeck, [&] { return peakFromCurrent(shortDc.vgs[0], shortDc.id[0]); });
        auto shortPeakAc = inDeck(shortAcDeck, [&] { return peakFromGm(shortAc.vgs[0], shortAc.id[0], shortAc.gm[0]); });
        Row vtShort = attach(judge("vt0_short", sign * extrapolatedThreshold(shortPeak, linearVds),
                                   sign * extrapolatedThreshold(shortPeakAc, linearVds), thresholdBar),
                             teaching, isPmos);
        vtShort.other = sign * inDeck(shortDcDeck, [&] {
            return constantCurrentThreshold(shortDc.vgs[0], shortDc.id[0], constantCurrent * shortWidth / shortLength);
        });
        rows.rows.push_back(vtShort);

        // body effect on the Vt(VSB) curves of both decks
        BodyEffect& body = rows.body;
        for (size_t j = 0; j < longDc.vsb.size(); ++j) {
            if (std::abs(longDc.vsb[j] - longAc.vsb[j]) > 1e-6)
                throw Error("the two linear-region decks of " + std::string(device) + " differ in body bias at step "
                            + std::to_string(j));
            body.vsb.push_back(longDc.vsb[j]);
            auto primary = inDeck(longDcDeck, [&] { return peakFromCurrent(longDc.vgs[j], longDc.id[j]); });
            auto second = inDeck(longAcDeck, [&] { return peakFromGm(longAc.vgs[j], longAc.id[j], longAc.gm[j]); });
            body.vtPrimary.push_back(extrapolatedThreshold(primary, linearVds));
            body.vtSecond.push_back(extrapolatedThreshold(second, linearVds));
            body.worstGap = std::max(body.worstGap, std::abs(body.vtPrimary.back() - body.vtSecond.back()));
        }
        body.primary = inDeck(longDcDeck, [&] { return fitBodyEffect(body.vsb, body.vtPrimary); });
        body.second = inDeck(longAcDeck, [&] { return fitBodyEffect(body.vsb, body.vtSecond); });
        body.met = body.worstGap <= thresholdBar.limit && !body.primary.atLimit && !body.second.atLimit;
        if (teaching.rows.count("gamma") && teaching.rows.count("two_phi_f")) {
            body.teachingGamma = isPmos ? teaching.at("gamma").pmos : teaching.at("gamma").nmos;
            body.teachingTwoPhiF = isPmos ? teaching.at("two_phi_f").pmos : teaching.at("two_phi_f").nmos;
        }

        // Early factor at both geometries; the lower chord point must lie in saturation
        double overdrive = corner.vdd / 2 - std::abs(vtLong.primary);
        if (!(earlyLow > overdrive))
            throw Error(std::string(device) + ": the Early voltage decks at VDS = " + number(earlyLow) + " V are not in saturation (VGS - Vt0 = "
                        + number(overdrive) + " V)");
        for (auto [size, key, length] : {std::make_tuple("short", "early_1_1", earlySmallLength),
                                         std::make_tuple("long", "early_10_10", longLength)}) {
            std::string stem = name + "_" + size;
            double id = spice::positiveMeasure(measures(tangentJob), "id_" + stem, deckName(tangentJob));
            double gds = spice::positiveMeasure(measures(tangentJob), "gds_" + stem, deckName(tangentJob));
            double low = spice::positiveMeasure(measures(chordJob), "id_" + stem + "_low", deckName(chordJob));
            double high = spice::positiveMeasure(measures(chordJob), "id_" + stem + "_high", deckName(chordJob));
            double slope = (high - low) / (earlyHigh - earlyLow);
            if (!(slope > 0))
                throw Error(deckName(chordJob) + ": drain current of " + stem + " falls between " + number(earlyLow) + " and "
                            + number(earlyHigh) + " V");
            Row row = attach(judge(key, earlyVoltage(id, gds, earlyVds) / length,
                                   earlyVoltage((low + high) / 2, slope, (earlyLow + earlyHigh) / 2) / length, shareBar),
                             teaching, isPmos);
            row.inputs = {{"id", id}, {"gds", gds}, {"vds", earlyVds}, {"id_low", low}, {"id_high", high},
                          {"vds_low", earlyLow}, {"vds_high", earlyHigh}, {"length", length}};
            rows.rows.push_back(row);
        }

        // saturation current
        double fallTime = spice::positiveMeasure(measures(dischargeJob), "t_" + name, deckName(dischargeJob));
        Row saturation = attach(
            judge("idsat", rows.idFullPerWidth, idsatLoad * idsatDrop * corner.vdd / fallTime / driveWidth, shareBar), teaching, isPmos);
        saturation.inputs = {{"id_full", rows.idFullPerWidth * driveWidth}, {"width", driveWidth}, {"fall_time", fallTime},
                             {"load", idsatLoad}, {"drop", idsatDrop * corner.vdd}};
        rows.rows.push_back(saturation);

        // oxide and overlap capacitance
        double chargeLong = spice::measureMagnitude(measures(chargeJob), "q_" + name + "_long", deckName(chargeJob)) / gateSwing;
        double chargeShort = spice::measureMagnitude(measures(chargeJob), "q_" + name + "_short", deckName(chargeJob)) / gateSwing;
        Row oxide = attach(judge("cox", rows.cox, oxideCapacitance(chargeLong, chargeShort, capWidth, capLong, capShort), shareBar),
                           teaching, isPmos);
        oxide.inputs = {{"cgg_long", cggLong},       {"cgg_short", cggShort},         {"charge_long", chargeLong * gateSwing},
                        {"charge_short", chargeShort * gateSwing}, {"swing", gateSwing}, {"width", capWidth},
                        {"long", capLong},           {"short", capShort}};
        rows.rows.push_back(oxide);
        Row overlap = attach(
            judge("cgso", rows.cgso, spice::measureMagnitude(measures(chargeJob), "q_" + name + "_drain", deckName(chargeJob)) / gateSwing / capWidth,
                  shareBar),
            teaching, isPmos);
        overlap.other = fitLine({capMinimum, capShort, capLong}, {cggMinimum, cggShort, cggLong}).intercept / (2 * capWidth);
        overlap.inputs = {{"cgd_off", rows.cgso * capWidth},
                          {"charge_drain", spice::measureMagnitude(measures(chargeJob), "q_" + name + "_drain", deckName(chargeJob))},
                          {"swing", gateSwing},
                          {"width", capWidth}};
        rows.rows.push_back(overlap);

        // junctions
        rows.junctionPrimary = junctionSweep(measures(junctionJobs[name + "_ac"]), junctionSteps + 1, deckName(junctionJobs[name + "_ac"]));
        rows.junctionSecond =
            junctionSweep(measures(junctionJobs[name + "_tran"]), junctionSteps + 1, deckName(junctionJobs[name + "_tran"]));
        junctionRows(rows, teaching, isPmos);
        for (auto& row : rows.rows)
            if (row.key == "cj_bottom")
                row.inputs = {{"pad_capacitance", measures(junctionJobs[name + "_ac"]).at("c1[0]")},
                              {"pad_area", junctionsPerDevice * junctionShapes[0].area}};
        rows.rows.push_back(gatewallLength(rows));
    }
    return sheet;
}

std::vector<std::string> missKeys(const Sheet& sheet)
{
    std::vector<std::string> keys;
    for (const char* device : devices) {
        const DeviceRows& rows = std::string(device) == "sg13_lv_pmos" ? sheet.pmos : sheet.nmos;
        for (const auto& row : rows.rows)
            if (!row.met)
                keys.push_back("sheet:" + sheet.corner + "/" + device + "/" + row.key);
        if (!rows.body.vsb.empty() && !rows.body.met)
            keys.push_back("sheet:" + sheet.corner + "/" + device + "/body_effect");
    }
    return keys;
}

}  // namespace imtau::sheet
