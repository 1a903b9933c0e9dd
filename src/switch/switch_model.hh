// Switch model and the time unit
#pragma once

#include "sheet/sheet.hh"

#include <filesystem>
#include <string>

namespace imtau::switching {

enum class Edge { Rise, Fall };

struct SwitchModel {
    std::string corner;
    double vdd = 0;
    double reqNmos = 0;          // ohm metres (two-point Req times width)
    double reqPmos = 0;
    std::string referenceCell;   // sg13g2_inv_2
    double nmosWidth = 0;        // metres, all fingers
    double pmosWidth = 0;
    double cg = 0;               // farads, input capacitance of the reference inverter
};

// Two-point Req of the formula card from the currents at VDS = VDD and VDS = VDD/2.
double reqTwoPoint(double vdd, double idFull, double idHalf);

// Cox * W * L + 2 * Cgso * W for one transistor.
double gateCapacitance(double cox, double cgso, double width, double length);

// Req from the sheet, and Cg of the reference inverter from its netlist geometry.
SwitchModel buildSwitchModel(const sheet::Sheet& sheet, const std::filesystem::path& cellNetlist, const std::string& referenceCell);

// The time unit of an output edge: 0.69 Req Cg, with the falling edge pulled down by the nMOS and
// the rising edge pulled up by the pMOS of the reference inverter. Every consumer calls this.
double tp0(const SwitchModel& model, Edge edge);

void writeSwitchModel(const SwitchModel& model, const std::filesystem::path& file);
SwitchModel readSwitchModel(const std::filesystem::path& file);

}  // namespace imtau::switching
