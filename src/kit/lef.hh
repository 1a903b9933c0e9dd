// Kit LEF reader
#pragma once

#include <filesystem>
#include <string>

namespace imtau::kit {

// Cell area (width x height, square micrometres) from a LEF MACRO's SIZE.
double cellArea(const std::filesystem::path& lef, const std::string& cell);

// Wire parasitics of a routing layer, in SI units
struct RoutingLayer {
    std::string name;
    double width = 0;              // metres, the layer's default WIDTH
    double sheetResistance = 0;    // ohms per square (RESISTANCE RPERSQ)
    double areaCapacitance = 0;    // farads per square metre (CAPACITANCE CPERSQDIST)
    double edgeCapacitance = 0;    // farads per metre of each edge (EDGECAPACITANCE)
    int line = 0;                  // of the LAYER statement

    // Per metre of a wire of the default width, with both edges counted
    double resistancePerMetre() const;
    double capacitancePerMetre() const;
};

// Read a TYPE ROUTING layer from a technology LEF. LEF values are micrometres, ohms and
// picofarads, and a UNITS block that names any other resistance or capacitance unit is refused.
RoutingLayer routingLayer(const std::filesystem::path& techLef, const std::string& layer);

}  // namespace imtau::kit
