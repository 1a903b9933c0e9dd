// Liberty writer
#include "liberty/detail.hh"
#include "liberty/library.hh"
#include "util/error.hh"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace imtau::liberty {

namespace {

// Eight significant digits keep a round trip well inside 1e-7 of the value.
std::string number(double value) {
    if (value == 0) return "0";
    char text[32];
    std::snprintf(text, sizeof text, "%.8g", value);
    return text;
}

void checkName(const std::string& name, const std::string& what) {
    bool plain = !name.empty() && std::all_of(name.begin(), name.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    });
    if (!plain) throw Error(what + " '" + name + "' is not a plain Liberty name (letters, digits and '_')");
}

void checkText(const std::string& text, const std::string& what) {
    if (text.find_first_of("\"\\\n\r") != std::string::npos)
        throw Error(what + " '" + text + "' contains a quote, backslash or line break");
}

void checkPositive(double value, const std::string& what) {
    if (!std::isfinite(value) || value <= 0) throw Error(what + " must be positive, not " + number(value));
}

// The unit text must name the same unit that the conversions use.
void checkUnit(const std::string& text, const std::string& base, double expected, const std::string& what) {
    double scale = 0;
    try {
        scale = kit::unitScale(text, base);
    } catch (const std::invalid_argument& problem) {
        throw Error(std::string("header ") + what + ": " + problem.what());
    }
    if (expected > 0 && std::fabs(scale - expected) > 1e-9 * expected)
        throw Error("header " + what + " '" + text + "' does not match its scale " + number(expected));
}

std::string list(const std::vector<double>& values, double scale) {
    std::string text;
    for (std::size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + number(values[i] / scale);
    return text;
}

// The index as written must still increase, or readers reject the table.
void checkWritten(const std::vector<double>& values, double scale, const std::string& what) {
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(std::strtod(number(values[i] / scale).c_str(), nullptr) >
              std::strtod(number(values[i - 1] / scale).c_str(), nullptr)))
            throw Error(what + " points " + number(values[i - 1]) + " and " + number(values[i]) +
                        " print as the same number");
}

void checkCell(const Cell& cell) {
    checkName(cell.name, "cell");
    checkPositive(cell.area, cell.name + " area");
    detail::checkAxis(cell.slews, cell.name + " slew index");
    detail::checkAxis(cell.loads, cell.name + " load index");
    if (cell.slews.front() < 0 || cell.loads.front() < 0) throw Error(cell.name + ": the index must not be negative");

    std::set<std::string> pins = {"VDD", "VSS"};
    for (const InputPin& pin : cell.inputs) {
        checkName(pin.name, cell.name + " input pin");
        if (!pins.insert(pin.name).second) throw Error(cell.name + ": pin " + pin.name + " is given twice");
        checkPositive(pin.riseCapacitance, cell.name + " pin " + pin.name + " rise capacitance");
        checkPositive(pin.fallCapacitance, cell.name + " pin " + pin.name + " fall capacitance");
    }
    for (const OutputPin& pin : cell.outputs) {
        checkName(pin.name, cell.name + " output pin");
        if (!pins.insert(pin.name).second) throw Error(cell.name + ": pin " + pin.name + " is given twice");
        if (pin.function.empty()) throw Error(cell.name + " pin " + pin.name + " has no function");
        checkText(pin.function, cell.name + " pin " + pin.name + " function");
        checkPositive(pin.maxCapacitance, cell.name + " pin " + pin.name + " max_capacitance");
        checkPositive(pin.maxTransition, cell.name + " pin " + pin.name + " max_transition");
        for (const TimingArc& arc : pin.arcs) {
            std::string name = detail::arcName(cell, pin, arc);
            bool related = std::any_of(cell.inputs.begin(), cell.inputs.end(),
                                       [&](const InputPin& input) { return input.name == arc.relatedPin; });
            if (!related) throw Error(name + ": related pin " + arc.relatedPin + " is not an input of the cell");
            if (arc.sense != "positive_unate" && arc.sense != "negative_unate" && arc.sense != "non_unate")
                throw Error(name + ": timing_sense '" + arc.sense + "' is not a Liberty unateness");
            checkText(arc.when, name + " when");
            checkText(arc.sdfCond, name + " sdf_cond");
            if (arc.when.empty() != arc.sdfCond.empty())
                throw Error(name + ": when and sdf_cond must be given together");
        }
    }
}

}  // namespace

void write(std::ostream& out, const std::string& libraryName, const kit::LibertyHeader& header, const Corner& corner,
           const std::vector<Cell>& cells, const std::string& generator) {
    // Check everything before writing
    checkName(libraryName, "library");
    checkName(corner.name, "corner");
    checkPositive(header.timeUnit, "header time unit");
    checkPositive(header.capacitanceUnit, "header capacitance unit");
    checkUnit(header.timeUnitText, "s", header.timeUnit, "time_unit");
    checkUnit(header.capacitanceUnitText, "f", header.capacitanceUnit, "capacitive_load_unit");
    checkUnit(header.voltageUnitText, "V", 0, "voltage_unit");
    checkUnit(header.currentUnitText, "A", 0, "current_unit");
    checkUnit(header.pullingResistanceUnitText, "ohm", 0, "pulling_resistance_unit");
    checkUnit(header.leakagePowerUnitText, "W", 0, "leakage_power_unit");
    checkPositive(corner.voltage, "corner " + corner.name + " voltage");
    if (!std::isfinite(corner.temperature)) throw Error("corner " + corner.name + " temperature is not finite");
    if (cells.empty()) throw Error("library " + libraryName + " has no cells");
    std::set<std::string> cellNames;
    for (const Cell& cell : cells) {
        checkCell(cell);
        if (!cellNames.insert(cell.name).second) throw Error("cell " + cell.name + " is given twice");
    }

    double time = header.timeUnit;
    double capacitance = header.capacitanceUnit;
    double voltage = kit::unitScale(header.voltageUnitText, "V");

    // Name one template per index
    std::map<std::string, std::string> templates;  // index text -> name
    std::vector<std::pair<std::string, std::string>> templateOrder;
    std::set<std::string> templateNames;
    auto indexKey = [&](const Cell& cell) { return list(cell.slews, time) + "|" + list(cell.loads, capacitance); };
    for (const Cell& cell : cells) {
        checkWritten(cell.slews, time, cell.name + " slew index");
        checkWritten(cell.loads, capacitance, cell.name + " load index");
        for (const OutputPin& pin : cell.outputs) {
            if (pin.arcs.empty() || templates.count(indexKey(cell))) continue;
            std::string name = cell.name + "_" + pin.name;
            for (int suffix = 2; templateNames.count(name); ++suffix)
                name = cell.name + "_" + pin.name + "_" + std::to_string(suffix);
            templateNames.insert(name);
            templates[indexKey(cell)] = name;
            templateOrder.emplace_back(name, indexKey(cell));
        }
    }

    // Inputs are held to the smallest top slew of any cell, so no table is read past its index.
    double defaultMaxTransition = cells.front().slews.back();
    for (const Cell& cell : cells) defaultMaxTransition = std::min(defaultMaxTransition, cell.slews.back());

    std::ostringstream text;

    // Write the banner and header
    std::string command = generator.empty() ? std::string("(not given)") : generator;
    std::replace(command.begin(), command.end(), '\n', ' ');
    std::replace(command.begin(), command.end(), '\r', ' ');
    for (std::size_t at = command.find("*/"); at != std::string::npos; at = command.find("*/", at))
        command.replace(at, 2, "* /");
    text << "/*\n"
         << " * Generated by imtau from fitted cell models. Do not edit, regenerate instead.\n"
         << " * Command: " << command << "\n"
         << " * Corner " << corner.name << ": process " << corner.process << ", " << number(corner.voltage) << " V, "
         << number(corner.temperature) << " C\n"
         << " */\n";
    text << "library (" << libraryName << ") {\n"
         << "  delay_model : table_lookup;\n"
         << "  time_unit : \"" << header.timeUnitText << "\";\n"
         << "  voltage_unit : \"" << header.voltageUnitText << "\";\n"
         << "  current_unit : \"" << header.currentUnitText << "\";\n"
         << "  pulling_resistance_unit : \"" << header.pullingResistanceUnitText << "\";\n"
         << "  leakage_power_unit : \"" << header.leakagePowerUnitText << "\";\n"
         << "  capacitive_load_unit (" << header.capacitanceUnitText << ");\n";
    auto percent = [&](const char* name, double share) { text << "  " << name << " : " << number(share * 100) << ";\n"; };
    percent("input_threshold_pct_rise", header.inputThresholdRise);
    percent("input_threshold_pct_fall", header.inputThresholdFall);
    percent("output_threshold_pct_rise", header.outputThresholdRise);
    percent("output_threshold_pct_fall", header.outputThresholdFall);
    percent("slew_lower_threshold_pct_rise", header.slewLowerRise);
    percent("slew_lower_threshold_pct_fall", header.slewLowerFall);
    percent("slew_upper_threshold_pct_rise", header.slewUpperRise);
    percent("slew_upper_threshold_pct_fall", header.slewUpperFall);
    text << "  slew_derate_from_library : " << number(header.slewDerate) << ";\n"
         << "  nom_process : 1;\n"
         << "  nom_voltage : " << number(corner.voltage / voltage) << ";\n"
         << "  nom_temperature : " << number(corner.temperature) << ";\n"
         << "  operating_conditions (" << corner.name << ") {\n"
         << "    process : 1;\n"
         << "    voltage : " << number(corner.voltage / voltage) << ";\n"
         << "    temperature : " << number(corner.temperature) << ";\n"
         << "  }\n"
         << "  default_operating_conditions : " << corner.name << ";\n"
         << "  voltage_map (VDD, " << number(corner.voltage / voltage) << ");\n"
         << "  voltage_map (VSS, 0);\n"
         << "  default_max_transition : " << number(defaultMaxTransition / time) << ";\n";

    // Write the templates
    for (const auto& [name, key] : templateOrder) {
        std::size_t bar = key.find('|');
        text << "  lu_table_template (" << name << ") {\n"
             << "    variable_1 : input_net_transition;\n"
             << "    variable_2 : total_output_net_capacitance;\n"
             << "    index_1 (\"" << key.substr(0, bar) << "\");\n"
             << "    index_2 (\"" << key.substr(bar + 1) << "\");\n"
             << "  }\n";
    }

    // Write the cells
    for (const Cell& cell : cells) {
        text << "  cell (" << cell.name << ") {\n"
             << "    area : " << number(cell.area) << ";\n"
             << "    pg_pin (VDD) {\n      pg_type : primary_power;\n      voltage_name : VDD;\n    }\n"
             << "    pg_pin (VSS) {\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }\n";

        for (const InputPin& pin : cell.inputs) {
            text << "    pin (" << pin.name << ") {\n"
                 << "      direction : input;\n"
                 << "      related_power_pin : VDD;\n"
                 << "      related_ground_pin : VSS;\n"
                 << "      capacitance : " << number((pin.riseCapacitance + pin.fallCapacitance) / 2 / capacitance)
                 << ";\n"
                 << "      rise_capacitance : " << number(pin.riseCapacitance / capacitance) << ";\n"
                 << "      fall_capacitance : " << number(pin.fallCapacitance / capacitance) << ";\n"
                 << "    }\n";
        }

        for (const OutputPin& pin : cell.outputs) {
            text << "    pin (" << pin.name << ") {\n"
                 << "      direction : output;\n"
                 << "      related_power_pin : VDD;\n"
                 << "      related_ground_pin : VSS;\n"
                 << "      function : \"" << pin.function << "\";\n"
                 << "      max_capacitance : " << number(pin.maxCapacitance / capacitance) << ";\n"
                 << "      max_transition : " << number(pin.maxTransition / time) << ";\n";
            for (const TimingArc& arc : pin.arcs) {
                std::string arcName = detail::arcName(cell, pin, arc);
                text << "      timing () {\n"
                     << "        related_pin : \"" << arc.relatedPin << "\";\n"
                     << "        timing_sense : " << arc.sense << ";\n"
                     << "        timing_type : combinational;\n";
                if (!arc.when.empty())
                    text << "        when : \"" << arc.when << "\";\n"
                         << "        sdf_cond : \"" << arc.sdfCond << "\";\n";

                // Evaluate the four tables
                for (const detail::TableModel& table : detail::tablesOf(arc)) {
                    std::string where = arcName + " " + table.name;
                    text << "        " << table.name << " (" << templates.at(indexKey(cell)) << ") {\n"
                         << "          values ( \\\n";
                    for (std::size_t i = 0; i < cell.slews.size(); ++i) {
                        text << "            \"";
                        for (std::size_t j = 0; j < cell.loads.size(); ++j)
                            text << (j ? ", " : "")
                                 << number(detail::evaluate(*table.model, cell.slews[i], cell.loads[j], where) / time);
                        text << "\"" << (i + 1 < cell.slews.size() ? ", \\\n" : " \\\n");
                    }
                    text << "          );\n"
                         << "        }\n";
                }
                text << "      }\n";
            }
            text << "    }\n";
        }
        text << "  }\n";
    }
    text << "}\n";

    out << text.str();
    if (!out) throw Error("library " + libraryName + ": the output stream failed");
}

}  // namespace imtau::liberty
