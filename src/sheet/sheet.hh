// Device sheet
#pragma once

#include "spice/runner.hh"
#include "util/config.hh"

#include <filesystem>
#include <nlohmann/json.hpp>

namespace imtau::sheet {

// Device rows measured so far: the currents of the two-point Req and the gate capacitances.
struct DeviceRows {
    double idFullPerWidth = 0;   // A/m at VGS = VDS = VDD
    double idHalfPerWidth = 0;   // A/m at VGS = VDD, VDS = VDD/2
    double cox = 0;              // F/m^2
    double cgso = 0;             // F/m
};

struct Sheet {
    std::string corner;
    double vdd = 0;
    double temp = 0;
    DeviceRows nmos, pmos;
};

// Oxide capacitance from the gate capacitance at two lengths of one width.
double oxideCapacitance(double cggLong, double cggShort, double width, double longLength, double shortLength);

Sheet measureSheet(spice::Runner& runner, const CornerConfig& corner, const std::filesystem::path& decks);

nlohmann::json toJson(const Sheet& sheet);
Sheet readSheet(const std::filesystem::path& file);
void writeSheet(const Sheet& sheet, const std::filesystem::path& file);

}  // namespace imtau::sheet
