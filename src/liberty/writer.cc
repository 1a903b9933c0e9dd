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
#include <utility>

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

void checkTimingArc(const Cell& cell, const OutputPin& pin, const TimingArc& arc) {
    std::string name = detail::arcName(cell, pin, arc);
    bool related = std::any_of(cell.inputs.begin(), cell.inputs.end(),
                               [&](const InputPin& input) { return input.name == arc.relatedPin; });
    if (!related) throw Error(name + ": related pin " + arc.relatedPin + " is not an input of the cell");
    if (arc.sense != "positive_unate" && arc.sense != "negative_unate" && arc.sense != "non_unate")
        throw Error(name + ": timing_sense '" + arc.sense + "' is not a Liberty unateness");
    checkText(arc.when, name + " when");
    checkText(arc.sdfCond, name + " sdf_cond");
    if (arc.when.empty() != arc.sdfCond.empty()) throw Error(name + ": when and sdf_cond must be given together");
}

void checkOutputPin(const Cell& cell, const OutputPin& pin) {
    if (pin.function.empty()) throw Error(cell.name + " pin " + pin.name + " has no function");
    checkText(pin.function, cell.name + " pin " + pin.name + " function");
    checkPositive(pin.maxCapacitance, cell.name + " pin " + pin.name + " max_capacitance");
    checkPositive(pin.maxTransition, cell.name + " pin " + pin.name + " max_transition");

    // Reject limits past the index, which would let a reader look a table up beyond its end.
    if (pin.maxCapacitance > cell.loads.back() * (1 + 1e-9))
        throw Error(cell.name + " pin " + pin.name + " max_capacitance " + number(pin.maxCapacitance) +
                    " F lies beyond the load index, which ends at " + number(cell.loads.back()) + " F");
    if (pin.maxTransition > cell.slews.back() * (1 + 1e-9))
        throw Error(cell.name + " pin " + pin.name + " max_transition " + number(pin.maxTransition) +
                    " s lies beyond the slew index, which ends at " + number(cell.slews.back()) + " s");
    for (const TimingArc& arc : pin.arcs) checkTimingArc(cell, pin, arc);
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
        checkOutputPin(cell, pin);
    }
}

// The command as the banner shows it: on one line, and unable to close the comment
std::string bannerCommand(const std::string& generator) {
    std::string command = generator.empty() ? std::string("(not given)") : generator;
    std::replace(command.begin(), command.end(), '\n', ' ');
    std::replace(command.begin(), command.end(), '\r', ' ');
    for (std::size_t at = command.find("*/"); at != std::string::npos; at = command.find("*/", at))
        command.replace(at, 2, "* /");
    return command;
}

// Writes one library, as OpenSTA's LibertyWriter does: one member per Liberty group. Everything is checked
// before the first line is rendered, and the text reaches the stream whole at the end or not at all.
class LibertyWriter {
public:
    LibertyWriter(const std::string& libraryName, const kit::LibertyHeader& header, const Corner& corner,
                  const std::vector<Cell>& cells, const std::string& generator)
        : libraryName_(libraryName), header_(header), corner_(corner), cells_(cells), generator_(generator) {}

    void write(std::ostream& out);

private:
    struct TableTemplate {
        std::string name;
        std::string slews;  // index_1 as written
        std::string loads;  // index_2 as written
    };

    void checkLibrary() const;
    void checkHeader() const;
    void checkCells() const;
    std::string indexKey(const Cell& cell) const;
    void nameTableTemplates();

    void writeBanner();
    void writeHeader();
    void writeUnits();
    void writeThresholds();
    void writeOperatingConditions();
    void writeDefaultMaxTransition();
    void writeTableTemplates();
    void writeCell(const Cell& cell);
    void writePgPin(const char* name, const char* type);
    void writeInputPin(const InputPin& pin);
    void writeOutputPin(const Cell& cell, const OutputPin& pin);
    void writeTimingGroup(const Cell& cell, const OutputPin& pin, const TimingArc& arc);
    void writeTable(const Cell& cell, const detail::TableModel& table, const std::string& where);
    void writeFooter();

    const std::string& libraryName_;
    const kit::LibertyHeader& header_;
    const Corner& corner_;
    const std::vector<Cell>& cells_;
    const std::string& generator_;
    std::map<std::string, std::string> templates_;  // index text -> template name
    std::vector<TableTemplate> tableTemplates_;     // in the order they are written
    std::ostringstream text_;
};

void LibertyWriter::write(std::ostream& out) {
    // Check everything before writing
    checkLibrary();
    checkCells();
    nameTableTemplates();

    writeBanner();
    writeHeader();
    writeTableTemplates();
    for (const Cell& cell : cells_) writeCell(cell);
    writeFooter();

    out << text_.str();
    if (!out) throw Error("library " + libraryName_ + ": the output stream failed");
}

void LibertyWriter::checkLibrary() const {
    checkName(libraryName_, "library");
    checkName(corner_.name, "corner");
    checkName(corner_.process, "corner process");
    checkHeader();
    checkPositive(corner_.voltage, "corner " + corner_.name + " voltage");
    if (!std::isfinite(corner_.temperature)) throw Error("corner " + corner_.name + " temperature is not finite");
    if (cells_.empty()) throw Error("library " + libraryName_ + " has no cells");
}

void LibertyWriter::checkHeader() const {
    checkPositive(header_.timeUnit, "header time unit");
    checkPositive(header_.capacitanceUnit, "header capacitance unit");
    checkUnit(header_.timeUnitText, "s", header_.timeUnit, "time_unit");
    checkUnit(header_.capacitanceUnitText, "f", header_.capacitanceUnit, "capacitive_load_unit");
    checkUnit(header_.voltageUnitText, "V", 0, "voltage_unit");
    checkUnit(header_.currentUnitText, "A", 0, "current_unit");
    checkUnit(header_.pullingResistanceUnitText, "ohm", 0, "pulling_resistance_unit");
    checkUnit(header_.leakagePowerUnitText, "W", 0, "leakage_power_unit");
}

void LibertyWriter::checkCells() const {
    std::set<std::string> names;
    for (const Cell& cell : cells_) {
        checkCell(cell);
        if (!names.insert(cell.name).second) throw Error("cell " + cell.name + " is given twice");
    }
    for (const Cell& cell : cells_) {
        checkWritten(cell.slews, header_.timeUnit, cell.name + " slew index");
        checkWritten(cell.loads, header_.capacitanceUnit, cell.name + " load index");
    }
}

// Cells whose index prints alike share a template.
std::string LibertyWriter::indexKey(const Cell& cell) const {
    return list(cell.slews, header_.timeUnit) + "|" + list(cell.loads, header_.capacitanceUnit);
}

// Name one template per index, after the first cell and output pin with arcs that use it
void LibertyWriter::nameTableTemplates() {
    std::set<std::string> names;
    for (const Cell& cell : cells_) {
        std::string key = indexKey(cell);
        for (const OutputPin& pin : cell.outputs) {
            if (pin.arcs.empty() || templates_.count(key)) continue;
            std::string name = cell.name + "_" + pin.name;
            for (int suffix = 2; names.count(name); ++suffix)
                name = cell.name + "_" + pin.name + "_" + std::to_string(suffix);
            names.insert(name);
            templates_[key] = name;
            tableTemplates_.push_back(
                {name, list(cell.slews, header_.timeUnit), list(cell.loads, header_.capacitanceUnit)});
        }
    }
}

void LibertyWriter::writeBanner() {
    text_ << "/*\n"
          << " * Generated by imtau from fitted cell models. Do not edit, regenerate instead.\n"
          << " * Command: " << bannerCommand(generator_) << "\n"
          << " * Corner " << corner_.name << ": process " << corner_.process << ", " << number(corner_.voltage)
          << " V, " << number(corner_.temperature) << " C\n"
          << " */\n";
}

void LibertyWriter::writeHeader() {
    text_ << "library (" << libraryName_ << ") {\n"
          << "  delay_model : table_lookup;\n";
    writeUnits();
    writeThresholds();
    writeOperatingConditions();
    writeDefaultMaxTransition();
}

void LibertyWriter::writeUnits() {
    text_ << "  time_unit : \"" << header_.timeUnitText << "\";\n"
          << "  voltage_unit : \"" << header_.voltageUnitText << "\";\n"
          << "  current_unit : \"" << header_.currentUnitText << "\";\n"
          << "  pulling_resistance_unit : \"" << header_.pullingResistanceUnitText << "\";\n"
          << "  leakage_power_unit : \"" << header_.leakagePowerUnitText << "\";\n"
          << "  capacitive_load_unit (" << header_.capacitanceUnitText << ");\n";
}

void LibertyWriter::writeThresholds() {
    const std::pair<const char*, double> shares[] = {
        {"input_threshold_pct_rise", header_.inputThresholdRise},
        {"input_threshold_pct_fall", header_.inputThresholdFall},
        {"output_threshold_pct_rise", header_.outputThresholdRise},
        {"output_threshold_pct_fall", header_.outputThresholdFall},
        {"slew_lower_threshold_pct_rise", header_.slewLowerRise},
        {"slew_lower_threshold_pct_fall", header_.slewLowerFall},
        {"slew_upper_threshold_pct_rise", header_.slewUpperRise},
        {"slew_upper_threshold_pct_fall", header_.slewUpperFall},
    };
    for (const auto& [name, share] : shares) text_ << "  " << name << " : " << number(share * 100) << ";\n";
    text_ << "  slew_derate_from_library : " << number(header_.slewDerate) << ";\n";
}

void LibertyWriter::writeOperatingConditions() {
    std::string voltage = number(corner_.voltage / kit::unitScale(header_.voltageUnitText, "V"));
    std::string temperature = number(corner_.temperature);
    text_ << "  nom_process : 1;\n"
          << "  nom_voltage : " << voltage << ";\n"
          << "  nom_temperature : " << temperature << ";\n"
          << "  operating_conditions (" << corner_.name << ") {\n"
          << "    process : 1;\n"
          << "    voltage : " << voltage << ";\n"
          << "    temperature : " << temperature << ";\n"
          << "  }\n"
          << "  default_operating_conditions : " << corner_.name << ";\n"
          << "  voltage_map (VDD, " << voltage << ");\n"
          << "  voltage_map (VSS, 0);\n";
}

// Inputs are held to the smallest top slew of any cell, so no table is read past its index.
void LibertyWriter::writeDefaultMaxTransition() {
    double slew = cells_.front().slews.back();
    for (const Cell& cell : cells_) slew = std::min(slew, cell.slews.back());
    text_ << "  default_max_transition : " << number(slew / header_.timeUnit) << ";\n";
}

void LibertyWriter::writeTableTemplates() {
    for (const TableTemplate& table : tableTemplates_)
        text_ << "  lu_table_template (" << table.name << ") {\n"
              << "    variable_1 : input_net_transition;\n"
              << "    variable_2 : total_output_net_capacitance;\n"
              << "    index_1 (\"" << table.slews << "\");\n"
              << "    index_2 (\"" << table.loads << "\");\n"
              << "  }\n";
}

void LibertyWriter::writeCell(const Cell& cell) {
    text_ << "  cell (" << cell.name << ") {\n"
          << "    area : " << number(cell.area) << ";\n";
    writePgPin("VDD", "primary_power");
    writePgPin("VSS", "primary_ground");
    for (const InputPin& pin : cell.inputs) writeInputPin(pin);
    for (const OutputPin& pin : cell.outputs) writeOutputPin(cell, pin);
    text_ << "  }\n";
}

void LibertyWriter::writePgPin(const char* name, const char* type) {
    text_ << "    pg_pin (" << name << ") {\n"
          << "      pg_type : " << type << ";\n"
          << "      voltage_name : " << name << ";\n"
          << "    }\n";
}

void LibertyWriter::writeInputPin(const InputPin& pin) {
    double capacitance = header_.capacitanceUnit;
    text_ << "    pin (" << pin.name << ") {\n"
          << "      direction : input;\n"
          << "      related_power_pin : VDD;\n"
          << "      related_ground_pin : VSS;\n"
          << "      capacitance : " << number((pin.riseCapacitance + pin.fallCapacitance) / 2 / capacitance) << ";\n"
          << "      rise_capacitance : " << number(pin.riseCapacitance / capacitance) << ";\n"
          << "      fall_capacitance : " << number(pin.fallCapacitance / capacitance) << ";\n"
          << "    }\n";
}

void LibertyWriter::writeOutputPin(const Cell& cell, const OutputPin& pin) {
    text_ << "    pin (" << pin.name << ") {\n"
          << "      direction : output;\n"
          << "      related_power_pin : VDD;\n"
          << "      related_ground_pin : VSS;\n"
          << "      function : \"" << pin.function << "\";\n"
          << "      max_capacitance : " << number(pin.maxCapacitance / header_.capacitanceUnit) << ";\n"
          << "      max_transition : " << number(pin.maxTransition / header_.timeUnit) << ";\n";
    for (const TimingArc& arc : pin.arcs) writeTimingGroup(cell, pin, arc);
    text_ << "    }\n";
}

void LibertyWriter::writeTimingGroup(const Cell& cell, const OutputPin& pin, const TimingArc& arc) {
    text_ << "      timing () {\n"
          << "        related_pin : \"" << arc.relatedPin << "\";\n"
          << "        timing_sense : " << arc.sense << ";\n"
          << "        timing_type : combinational;\n";
    if (!arc.when.empty())
        text_ << "        when : \"" << arc.when << "\";\n"
              << "        sdf_cond : \"" << arc.sdfCond << "\";\n";
    std::string arcName = detail::arcName(cell, pin, arc);
    for (const detail::TableModel& table : detail::tablesOf(arc)) writeTable(cell, table, arcName + " " + table.name);
    text_ << "      }\n";
}

// Evaluate one table over the cell's index; where names it in a model's error.
void LibertyWriter::writeTable(const Cell& cell, const detail::TableModel& table, const std::string& where) {
    text_ << "        " << table.name << " (" << templates_.at(indexKey(cell)) << ") {\n"
          << "          values ( \\\n";
    for (std::size_t i = 0; i < cell.slews.size(); ++i) {
        text_ << "            \"";
        for (std::size_t j = 0; j < cell.loads.size(); ++j)
            text_ << (j ? ", " : "")
                  << number(detail::evaluate(*table.model, cell.slews[i], cell.loads[j], where) / header_.timeUnit);
        text_ << "\"" << (i + 1 < cell.slews.size() ? ", \\\n" : " \\\n");
    }
    text_ << "          );\n"
          << "        }\n";
}

void LibertyWriter::writeFooter() { text_ << "}\n"; }

}  // namespace

void write(std::ostream& out, const std::string& libraryName, const kit::LibertyHeader& header, const Corner& corner,
           const std::vector<Cell>& cells, const std::string& generator) {
    LibertyWriter(libraryName, header, corner, cells, generator).write(out);
}

}  // namespace imtau::liberty
