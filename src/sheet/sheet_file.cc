// Device sheet file and table
#include "sheet/sheet.hh"

#include "util/error.hh"
#include "util/format.hh"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace imtau::sheet {

namespace {

const char* const devices[] = {"sg13_lv_nmos", "sg13_lv_pmos"};

json bodyFitJson(const BodyEffectFit& fit)
{
    return json{{"vt0", fit.vt0},           {"gamma", fit.gamma},           {"two_phi_f", fit.twoPhiF},
                {"vt0_error", fit.vt0Error}, {"gamma_error", fit.gammaError}, {"two_phi_f_error", fit.twoPhiFError},
                {"rms", fit.rms},           {"at_limit", fit.atLimit}};
}

json junctionFitJson(const JunctionFit& fit)
{
    return json{{"cj0", fit.cj0},           {"phi0", fit.phi0},           {"m", fit.m},   {"cj0_error", fit.cj0Error},
                {"phi0_error", fit.phi0Error}, {"m_error", fit.mError}, {"rms", fit.rms}, {"at_limit", fit.atLimit}};
}

json sweepJson(const JunctionSweep& sweep)
{
    return json{{"voltage", sweep.voltage},
                {"bottom", sweep.bottom},
                {"sidewall", sweep.sidewall},
                {"gatewall", sweep.gatewall},
                {"long_capacitance", sweep.longCapacitance},
                {"gatewall_long", sweep.gatewallLong},
                {"shape_residual", sweep.shapeResidual},
                {"fits",
                 {{"bottom", junctionFitJson(sweep.bottomFit)},
                  {"sidewall", junctionFitJson(sweep.sidewallFit)},
                  {"gatewall", junctionFitJson(sweep.gatewallFit)}}}};
}

json devicesJson(const DeviceRows& device)
{
    json rows = json::array();
    for (const auto& row : device.rows) {
        json entry{{"key", row.key},   {"primary", row.primary}, {"second", row.second},
                   {"bar", {{"relative", row.bar.relative}, {"limit", row.bar.limit}}},
                   {"gap", row.gap},   {"met", row.met}};
        if (!row.note.empty())
            entry["note"] = row.note;
        if (row.teaching)
            entry["teaching"] = *row.teaching;
        if (row.other)
            entry["other"] = *row.other;
        if (!row.inputs.empty())
            entry["inputs"] = row.inputs;
        rows.push_back(entry);
    }
    const BodyEffect& body = device.body;
    return json{{"id_full_per_width", device.idFullPerWidth},
                {"id_half_per_width", device.idHalfPerWidth},
                {"cox", device.cox},
                {"cgso", device.cgso},
                {"rows", rows},
                {"body_effect",
                 {{"vsb", body.vsb},
                  {"vt_primary", body.vtPrimary},
                  {"vt_second", body.vtSecond},
                  {"worst_gap", body.worstGap},
                  {"met", body.met},
                  {"fit_primary", bodyFitJson(body.primary)},
                  {"fit_second", bodyFitJson(body.second)},
                  {"teaching_gamma", body.teachingGamma ? json(*body.teachingGamma) : json()},
                  {"teaching_two_phi_f", body.teachingTwoPhiF ? json(*body.teachingTwoPhiF) : json()}}},
                {"junctions", {{"primary", sweepJson(device.junctionPrimary)}, {"second", sweepJson(device.junctionSecond)}}}};
}

const json& member(const json& node, const std::string& key, const fs::path& file)
{
    if (!node.is_object() || !node.contains(key))
        throw Error(file, 0, "missing " + key);
    return node[key];
}

bool flag(const json& node, const std::string& key, const fs::path& file)
{
    const json& value = member(node, key, file);
    if (!value.is_boolean())
        throw Error(file, 0, key + " must be true or false");
    return value.get<bool>();
}

std::vector<double> numbers(const json& node, const std::string& key, const fs::path& file)
{
    const json& list = member(node, key, file);
    if (!list.is_array())
        throw Error(file, 0, key + " must be a list of numbers");
    std::vector<double> values;
    for (const auto& value : list) {
        if (!value.is_number() || !std::isfinite(value.get<double>()))
            throw Error(file, 0, key + " holds something that is not a finite number");
        values.push_back(value.get<double>());
    }
    return values;
}

JunctionFit readJunctionFit(const json& node, const fs::path& file)
{
    JunctionFit fit;
    fit.cj0 = jsonNumber(node, "cj0", file);
    fit.phi0 = jsonNumber(node, "phi0", file);
    fit.m = jsonNumber(node, "m", file);
    fit.cj0Error = jsonNumber(node, "cj0_error", file);
    fit.phi0Error = jsonNumber(node, "phi0_error", file);
    fit.mError = jsonNumber(node, "m_error", file);
    fit.rms = jsonNumber(node, "rms", file);
    fit.atLimit = flag(node, "at_limit", file);
    if (!(fit.cj0 > 0) || !(fit.phi0 > 0))
        throw Error(file, 0, "a junction fit needs a positive Cj0 and built-in potential");
    return fit;
}

JunctionSweep readSweep(const json& node, const fs::path& file)
{
    JunctionSweep sweep;
    sweep.voltage = numbers(node, "voltage", file);
    sweep.bottom = numbers(node, "bottom", file);
    sweep.sidewall = numbers(node, "sidewall", file);
    sweep.gatewall = numbers(node, "gatewall", file);
    sweep.longCapacitance = numbers(node, "long_capacitance", file);
    sweep.gatewallLong = numbers(node, "gatewall_long", file);
    if (sweep.bottom.size() != sweep.voltage.size() || sweep.sidewall.size() != sweep.voltage.size()
        || sweep.gatewall.size() != sweep.voltage.size() || sweep.gatewallLong.size() != sweep.voltage.size()
        || sweep.longCapacitance.size() != sweep.voltage.size())
        throw Error(file, 0, "junction sweeps differ in length");
    sweep.shapeResidual = jsonNumber(node, "shape_residual", file);
    const json& fits = member(node, "fits", file);
    sweep.bottomFit = readJunctionFit(member(fits, "bottom", file), file);
    sweep.sidewallFit = readJunctionFit(member(fits, "sidewall", file), file);
    sweep.gatewallFit = readJunctionFit(member(fits, "gatewall", file), file);
    return sweep;
}

BodyEffectFit readBodyFit(const json& node, const fs::path& file)
{
    BodyEffectFit fit;
    fit.vt0 = jsonNumber(node, "vt0", file);
    fit.gamma = jsonNumber(node, "gamma", file);
    fit.twoPhiF = jsonNumber(node, "two_phi_f", file);
    fit.vt0Error = jsonNumber(node, "vt0_error", file);
    fit.gammaError = jsonNumber(node, "gamma_error", file);
    fit.twoPhiFError = jsonNumber(node, "two_phi_f_error", file);
    fit.rms = jsonNumber(node, "rms", file);
    fit.atLimit = flag(node, "at_limit", file);
    return fit;
}

DeviceRows readDevice(const json& node, const std::string& device, const fs::path& file)
{
    DeviceRows rows;
    rows.idFullPerWidth = jsonNumber(node, "id_full_per_width", file);
    rows.idHalfPerWidth = jsonNumber(node, "id_half_per_width", file);
    rows.cox = jsonNumber(node, "cox", file);
    rows.cgso = jsonNumber(node, "cgso", file);
    for (double value : {rows.idFullPerWidth, rows.idHalfPerWidth, rows.cox, rows.cgso})
        if (!(value > 0))
            throw Error(file, 0, "row of " + device + " is not positive");

    const json& list = member(node, "rows", file);
    if (!list.is_array())
        throw Error(file, 0, "rows of " + device + " must be a list");
    for (const auto& entry : list) {
        Row row;
        row.key = jsonString(entry, "key", file);
        row.primary = jsonNumber(entry, "primary", file);
        row.second = jsonNumber(entry, "second", file);
        row.bar.relative = flag(member(entry, "bar", file), "relative", file);
        row.bar.limit = jsonNumber(member(entry, "bar", file), "limit", file);
        row.gap = jsonNumber(entry, "gap", file);
        row.met = flag(entry, "met", file);
        if (entry.contains("note"))
            row.note = jsonString(entry, "note", file);
        if (entry.contains("teaching"))
            row.teaching = jsonNumber(entry, "teaching", file);
        if (entry.contains("other"))
            row.other = jsonNumber(entry, "other", file);
        if (entry.contains("inputs")) {
            const json& inputs = member(entry, "inputs", file);
            if (!inputs.is_object())
                throw Error(file, 0, "inputs of row " + row.key + " must be an object");
            for (const auto& [name, value] : inputs.items())
                row.inputs[name] = jsonNumber(inputs, name, file);
        }
        rows.rows.push_back(row);
    }

    const json& body = member(node, "body_effect", file);
    rows.body.vsb = numbers(body, "vsb", file);
    rows.body.vtPrimary = numbers(body, "vt_primary", file);
    rows.body.vtSecond = numbers(body, "vt_second", file);
    if (rows.body.vtPrimary.size() != rows.body.vsb.size() || rows.body.vtSecond.size() != rows.body.vsb.size())
        throw Error(file, 0, "body-effect curves of " + device + " differ in length");
    rows.body.worstGap = jsonNumber(body, "worst_gap", file);
    rows.body.met = flag(body, "met", file);
    rows.body.primary = readBodyFit(member(body, "fit_primary", file), file);
    rows.body.second = readBodyFit(member(body, "fit_second", file), file);
    if (body.contains("teaching_gamma") && !body["teaching_gamma"].is_null())
        rows.body.teachingGamma = jsonNumber(body, "teaching_gamma", file);
    if (body.contains("teaching_two_phi_f") && !body["teaching_two_phi_f"].is_null())
        rows.body.teachingTwoPhiF = jsonNumber(body, "teaching_two_phi_f", file);

    const json& junctions = member(node, "junctions", file);
    rows.junctionPrimary = readSweep(member(junctions, "primary", file), file);
    rows.junctionSecond = readSweep(member(junctions, "second", file), file);
    return rows;
}

// Printed unit of each row: name, unit text and the factor from SI.
struct Unit {
    const char* key;
    const char* label;
    const char* unit;
    double scale;
};
constexpr Unit units[] = {
    {"kprime", "k' at low VGS, 10/10", "uA/V2", 1e6},
    {"vt0_long", "Vt0, 10/10", "V", 1},
    {"vt0_short", "Vt0, 10/0.13", "V", 1},
    {"early_1_1", "V'A, 1/1", "V/um", 1e-6},
    {"early_10_10", "V'A, 10/10", "V/um", 1e-6},
    {"idsat", "IDSAT, 10/0.13", "mA/um", 1e-3},
    {"cox", "Cox", "fF/um2", 1e3},
    {"cgso", "Cgso", "fF/um", 1e9},
    {"cj_bottom", "Cj0 bottom", "fF/um2", 1e3},
    {"phi_bottom", "phi0 bottom", "V", 1},
    {"m_bottom", "m bottom", "", 1},
    {"cj_sidewall", "Cj0 sidewall", "fF/um", 1e9},
    {"phi_sidewall", "phi0 sidewall", "V", 1},
    {"m_sidewall", "m sidewall", "", 1},
    {"cj_gatewall", "Cj0 gate-wall", "fF/um", 1e9},
    {"phi_gatewall", "phi0 gate-wall", "V", 1},
    {"m_gatewall", "m gate-wall", "", 1},
    {"gatewall_length", "gate wall, L and 2L", "fF/um", 1e9},
};

const Unit& unitOf(const std::string& key)
{
    for (const auto& unit : units)
        if (key == unit.key)
            return unit;
    throw Error("the sheet table has no unit for row " + key);
}

std::string fixed(double value, int digits)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.*g", digits, value);
    return text;
}

std::string padded(const std::string& text, size_t width)
{
    return text.size() >= width ? text + " " : text + std::string(width - text.size(), ' ');
}

std::string gapText(const Row& row)
{
    if (row.bar.relative)
        return fixed(row.gap * 100, 3) + "% of " + fixed(row.bar.limit * 100, 3) + "%";
    return fixed(row.gap * 1e3, 3) + " mV of " + fixed(row.bar.limit * 1e3, 3) + " mV";
}

}  // namespace

json toJson(const Sheet& sheet)
{
    return json{{"generator", "imtau sheet"},
                {"units", "SI (A/m, A/V^2, V, V/m, F/m^2, F/m)"},
                {"made_from", toJson(sheet.madeFrom, sheet.corner, sheet.vdd, sheet.temp)},
                {"sg13_lv_nmos", devicesJson(sheet.nmos)},
                {"sg13_lv_pmos", devicesJson(sheet.pmos)},
                {"misses", missKeys(sheet)}};
}

void writeSheet(const Sheet& sheet, const fs::path& file)
{
    writeJson(file, toJson(sheet));
}

Sheet readSheet(const fs::path& file)
{
    json root = readJson(file);
    Sheet sheet;
    sheet.madeFrom = readProvenance(root, file);
    sheet.corner = sheet.madeFrom.corner.name;
    sheet.vdd = sheet.madeFrom.corner.vdd;
    sheet.temp = sheet.madeFrom.corner.temp;
    for (auto [rows, device] : {std::make_pair(&sheet.nmos, "sg13_lv_nmos"), std::make_pair(&sheet.pmos, "sg13_lv_pmos")}) {
        if (!root.contains(device) || !root[device].is_object())
            throw Error(file, 0, std::string("missing device ") + device);
        *rows = readDevice(root[device], device, file);
    }
    return sheet;
}

std::string formatSheet(const Sheet& sheet)
{
    std::ostringstream out;
    out << "Device sheet at corner " << sheet.corner << " (" << fixed(sheet.vdd, 4) << " V, " << fixed(sheet.temp, 4) << " C)\n";
    out << padded("row", 22) << padded("device", 14) << padded("unit", 8) << padded("primary", 11) << padded("second", 11)
        << padded("gap of bar", 24) << padded("teaching", 10) << "other definition\n";
    for (const char* device : devices) {
        const DeviceRows& rows = std::string(device) == "sg13_lv_pmos" ? sheet.pmos : sheet.nmos;
        for (const auto& row : rows.rows) {
            const Unit& unit = unitOf(row.key);
            out << padded(unit.label, 22) << padded(device, 14) << padded(unit.unit, 8) << padded(fixed(row.primary * unit.scale, 5), 11)
                << padded(fixed(row.second * unit.scale, 5), 11) << padded(gapText(row) + (row.met ? "" : " MISS"), 24)
                << padded(row.teaching ? fixed(*row.teaching * unit.scale, 4) : "", 10);
            if (row.other)
                out << fixed(*row.other * unit.scale, 5) << (row.key == "cgso" ? " (Cgg(L) intercept, VGS = VDD)" : " (100 nA per square)");
            out << "\n";
            if (!row.note.empty())
                out << "    " << row.note << "\n";
        }

        // body effect: the curves are judged, the fits are printed with their standard errors
        const BodyEffect& body = rows.body;
        out << padded("Vt(VSB), 10/10", 22) << padded(device, 14) << padded("V", 8) << "worst gap " << fixed(body.worstGap * 1e3, 3)
            << " mV of " << fixed(thresholdBar.limit * 1e3, 3) << " mV" << (body.met ? "" : " MISS") << "\n";
        for (size_t k = 0; k < body.vsb.size(); ++k)
            out << "    VSB " << fixed(body.vsb[k], 4) << " V: |Vt| " << fixed(body.vtPrimary[k], 5) << " and " << fixed(body.vtSecond[k], 5)
                << " V\n";
        for (auto [label, fit] : {std::make_pair("primary", body.primary), std::make_pair("second", body.second)})
            out << "    " << label << " fit: gamma " << fixed(fit.gamma, 4) << " +- " << fixed(fit.gammaError, 2) << " V^0.5, 2phiF "
                << fixed(fit.twoPhiF, 4) << " +- " << fixed(fit.twoPhiFError, 2) << " V, rms " << fixed(fit.rms * 1e3, 3) << " mV"
                << (fit.atLimit ? " (2phiF at the end of its search range)" : "") << "\n";
        if (body.teachingGamma && body.teachingTwoPhiF)
            out << "    teaching sheet: gamma " << fixed(*body.teachingGamma, 4) << " V^0.5, 2phiF " << fixed(*body.teachingTwoPhiF, 4) << " V\n";

        // junctions: how well the shapes split into three parts, and how well each part follows the law
        for (auto [label, sweep] : {std::make_pair("primary", &rows.junctionPrimary), std::make_pair("second", &rows.junctionSecond)})
            out << "    junctions, " << label << " deck: shapes miss the three-part split by " << fixed(sweep->shapeResidual * 100, 3)
                << "% at worst; law rms bottom " << fixed(sweep->bottomFit.rms * 100, 3) << "%, sidewall "
                << fixed(sweep->sidewallFit.rms * 100, 3) << "%, gate-wall " << fixed(sweep->gatewallFit.rms * 100, 3) << "%\n";
    }
    return out.str();
}

}  // namespace imtau::sheet
