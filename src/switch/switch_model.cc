// Switch model and the time unit
#include "switch/switch_model.hh"

#include "cells/netlist.hh"
#include "util/error.hh"
#include "util/format.hh"

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace imtau::switching {

double reqTwoPoint(double vdd, double idFull, double idHalf)
{
    if (!(idFull > 0) || !(idHalf > 0) || !(vdd > 0))
        throw Error("two-point Req needs positive currents and supply");
    return 0.5 * (vdd / idFull + (vdd / 2) / idHalf);
}

double gateCapacitance(double cox, double cgso, double width, double length)
{
    return cox * width * length + 2 * cgso * width;
}

SwitchModel buildSwitchModel(const sheet::Sheet& sheet, const fs::path& cellNetlist, const std::string& referenceCell)
{
    SwitchModel model;
    model.corner = sheet.corner;
    model.vdd = sheet.vdd;

    // Req per unit width: the currents are per metre, so the product is ohm metres
    model.reqNmos = reqTwoPoint(sheet.vdd, sheet.nmos.idFullPerWidth, sheet.nmos.idHalfPerWidth);
    model.reqPmos = reqTwoPoint(sheet.vdd, sheet.pmos.idFullPerWidth, sheet.pmos.idHalfPerWidth);

    // reference inverter geometry
    auto cell = cells::readSubcircuit(cellNetlist, referenceCell);
    model.referenceCell = referenceCell;
    for (const auto& device : cell.devices) {
        double width = device.width * device.multiplier;
        const auto& rows = device.isPmos() ? sheet.pmos : sheet.nmos;
        (device.isPmos() ? model.pmosWidth : model.nmosWidth) += width;
        model.cg += gateCapacitance(rows.cox, rows.cgso, width, device.length);
    }
    if (!(model.nmosWidth > 0) || !(model.pmosWidth > 0))
        throw Error(cell.file, cell.line, referenceCell + " is no inverter: it needs an nMOS and a pMOS");
    return model;
}

double tp0(const SwitchModel& model, Edge edge)
{
    double req = edge == Edge::Fall ? model.reqNmos / model.nmosWidth : model.reqPmos / model.pmosWidth;
    return 0.69 * req * model.cg;
}

void writeSwitchModel(const SwitchModel& model, const fs::path& file)
{
    writeJson(file, json{{"generator", "imtau switch"},
                         {"units", "SI (ohm m, m, F)"},
                         {"corner", model.corner},
                         {"vdd", model.vdd},
                         {"req_two_point", {{"sg13_lv_nmos", model.reqNmos}, {"sg13_lv_pmos", model.reqPmos}}},
                         {"reference_inverter",
                          {{"cell", model.referenceCell}, {"nmos_width", model.nmosWidth}, {"pmos_width", model.pmosWidth}, {"cg", model.cg}}}});
}

SwitchModel readSwitchModel(const fs::path& file)
{
    json root = readJson(file);
    SwitchModel model;
    model.corner = jsonString(root, "corner", file);
    model.vdd = jsonNumber(root, "vdd", file);
    if (!root.contains("req_two_point") || !root.contains("reference_inverter"))
        throw Error(file, 0, "missing req_two_point or reference_inverter");
    model.reqNmos = jsonNumber(root["req_two_point"], "sg13_lv_nmos", file);
    model.reqPmos = jsonNumber(root["req_two_point"], "sg13_lv_pmos", file);
    const json& inverter = root["reference_inverter"];
    model.referenceCell = jsonString(inverter, "cell", file);
    model.nmosWidth = jsonNumber(inverter, "nmos_width", file);
    model.pmosWidth = jsonNumber(inverter, "pmos_width", file);
    model.cg = jsonNumber(inverter, "cg", file);
    for (double value : {model.vdd, model.reqNmos, model.reqPmos, model.nmosWidth, model.pmosWidth, model.cg})
        if (!(value > 0))
            throw Error(file, 0, "switch model figures must be positive");
    return model;
}

}  // namespace imtau::switching
