// Device sheet
#include "sheet/sheet.hh"

#include "spice/deck_template.hh"
#include "util/error.hh"
#include "util/format.hh"

#include <cmath>
#include <fstream>

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace imtau::sheet {

namespace {

// geometry of the sheet's decks
constexpr double driveWidth = 10e-6, driveLength = 0.13e-6;
constexpr double capWidth = 10e-6, capLong = 10e-6, capShort = 2e-6, capMinimum = 0.13e-6;
constexpr double capFrequency = 1e6;

double positive(const spice::Measures& measures, const std::string& name, const std::string& deck)
{
    double value = measures.at(name);
    if (!(value > 0))
        throw Error(deck + ": " + name + " must be positive, got " + formatNumber(value));
    return value;
}

}  // namespace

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

Sheet measureSheet(spice::Runner& runner, const CornerConfig& corner, const fs::path& decks)
{
    std::map<std::string, std::string> common{
        {"corner", corner.process}, {"temp", formatNumber(corner.temp)}, {"vdd", formatNumber(corner.vdd)}};

    // drive currents
    auto drive = common;
    drive["half"] = formatNumber(corner.vdd / 2);
    drive["width"] = formatNumber(driveWidth);
    drive["length"] = formatNumber(driveLength);
    spice::Job driveJob{"device/drive", spice::DeckTemplate::load(decks / "device/drive.sp").render(drive),
                        {"id_nmos_full", "id_nmos_half", "id_pmos_full", "id_pmos_half"}};

    // gate capacitance
    auto gate = common;
    gate["width"] = formatNumber(capWidth);
    gate["long"] = formatNumber(capLong);
    gate["short"] = formatNumber(capShort);
    gate["minimum"] = formatNumber(capMinimum);
    gate["frequency"] = formatNumber(capFrequency);
    spice::Job gateJob{"device/gatecap", spice::DeckTemplate::load(decks / "device/gatecap.sp").render(gate),
                       {"cgg_nmos_long", "cgg_nmos_short", "cgd_nmos_off", "cgg_pmos_long", "cgg_pmos_short", "cgd_pmos_off"}};

    auto outcomes = runner.run({driveJob, gateJob}, "sheet");
    const auto& current = outcomes[0].measures;
    const auto& charge = outcomes[1].measures;

    Sheet sheet;
    sheet.corner = corner.name;
    sheet.vdd = corner.vdd;
    sheet.temp = corner.temp;
    for (auto [rows, device] : {std::make_pair(&sheet.nmos, std::string("nmos")), std::make_pair(&sheet.pmos, std::string("pmos"))}) {
        rows->idFullPerWidth = positive(current, "id_" + device + "_full", driveJob.name) / driveWidth;
        rows->idHalfPerWidth = positive(current, "id_" + device + "_half", driveJob.name) / driveWidth;
        rows->cox = oxideCapacitance(positive(charge, "cgg_" + device + "_long", gateJob.name),
                                     positive(charge, "cgg_" + device + "_short", gateJob.name), capWidth, capLong, capShort);
        rows->cgso = positive(charge, "cgd_" + device + "_off", gateJob.name) / capWidth;
    }
    return sheet;
}

json toJson(const Sheet& sheet)
{
    auto rows = [](const DeviceRows& device) {
        return json{{"id_full_per_width", device.idFullPerWidth}, {"id_half_per_width", device.idHalfPerWidth},
                    {"cox", device.cox}, {"cgso", device.cgso}};
    };
    return json{{"generator", "imtau sheet"}, {"units", "SI (A/m, F/m^2, F/m)"}, {"corner", sheet.corner}, {"vdd", sheet.vdd},
                {"temp", sheet.temp}, {"sg13_lv_nmos", rows(sheet.nmos)}, {"sg13_lv_pmos", rows(sheet.pmos)}};
}

void writeSheet(const Sheet& sheet, const fs::path& file)
{
    writeJson(file, toJson(sheet));
}

Sheet readSheet(const fs::path& file)
{
    json root = readJson(file);
    Sheet sheet;
    sheet.corner = jsonString(root, "corner", file);
    sheet.vdd = jsonNumber(root, "vdd", file);
    sheet.temp = jsonNumber(root, "temp", file);
    for (auto [rows, device] : {std::make_pair(&sheet.nmos, "sg13_lv_nmos"), std::make_pair(&sheet.pmos, "sg13_lv_pmos")}) {
        if (!root.contains(device) || !root[device].is_object())
            throw Error(file, 0, std::string("missing device ") + device);
        const json& node = root[device];
        rows->idFullPerWidth = jsonNumber(node, "id_full_per_width", file);
        rows->idHalfPerWidth = jsonNumber(node, "id_half_per_width", file);
        rows->cox = jsonNumber(node, "cox", file);
        rows->cgso = jsonNumber(node, "cgso", file);
        for (double value : {rows->idFullPerWidth, rows->idHalfPerWidth, rows->cox, rows->cgso})
            if (!(value > 0))
                throw Error(file, 0, std::string("row of ") + device + " is not positive");
    }
    return sheet;
}

}  // namespace imtau::sheet
