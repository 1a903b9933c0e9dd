// Run configuration
#include "util/config.hh"

#include "util/error.hh"

#include <toml++/toml.hpp>

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <set>

namespace imtau {

namespace {

int lineOf(const toml::node& node) { return static_cast<int>(node.source().begin.line); }

void onlyKeys(const toml::table& table, const std::set<std::string>& allowed, const std::filesystem::path& file)
{
    for (const auto& [key, value] : table)
        if (!allowed.count(std::string(key.str())))
            throw Error(file, lineOf(value), "unknown key " + std::string(key.str()));
}

template <typename T>
T required(const toml::table& table, const std::string& key, const std::filesystem::path& file)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw Error(file, lineOf(table), "missing key " + key);
    if constexpr (std::is_same_v<T, double>) {
        if (auto value = node->value<double>())
            return *value;
    } else if (auto value = node->value<T>()) {
        return *value;
    }
    throw Error(file, lineOf(*node), "key " + key + " has a value of the wrong kind");
}

// A Liberty group or SDF name: a letter or underscore, then letters, digits and underscores.
bool plainIdentifier(const std::string& text)
{
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text.front())) || text.front() == '_'))
        return false;
    for (char c : text)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            return false;
    return true;
}

int lineOfKey(const toml::table& table, const std::string& key)
{
    const toml::node* node = table.get(key);
    return node ? lineOf(*node) : lineOf(table);
}

}  // namespace

const CornerConfig& Config::corner(const std::string& name) const
{
    for (const auto& corner : corners)
        if (corner.name == name)
            return corner;
    throw Error(file, 0, "no corner named " + name);
}

Config readConfig(const std::filesystem::path& file)
{
    toml::table root;
    try {
        root = toml::parse_file(file.string());
    } catch (const toml::parse_error& error) {
        throw Error(file, static_cast<int>(error.source().begin.line), std::string(error.description()));
    }

    Config config;
    config.file = file;
    onlyKeys(root, {"kit", "pdk_root", "build", "corner", "cells", "design"}, file);
    config.kit = required<std::string>(root, "kit", file);
    config.build = required<std::string>(root, "build", file);
    for (const char* key : {"kit", "build", "cells"})
        config.lines[key] = lineOfKey(root, key);
    if (auto given = root["pdk_root"].value<std::string>())
        config.pdkRoot = *given;
    else if (const char* environment = std::getenv("PDK_ROOT"))
        config.pdkRoot = environment;
    else
        throw Error(file, 0, "no pdk_root given and PDK_ROOT is not set");

    // corners
    const toml::array* corners = root["corner"].as_array();
    if (!corners || corners->empty())
        throw Error(file, 0, "no [[corner]] given");
    for (const auto& node : *corners) {
        const toml::table* table = node.as_table();
        if (!table)
            throw Error(file, lineOf(node), "[[corner]] must be a table");
        onlyKeys(*table, {"name", "process", "vdd", "temp"}, file);
        CornerConfig corner;
        corner.name = required<std::string>(*table, "name", file);
        corner.process = required<std::string>(*table, "process", file);
        corner.vdd = required<double>(*table, "vdd", file);
        corner.temp = required<double>(*table, "temp", file);
        for (const char* key : {"name", "process", "vdd", "temp"})
            corner.lines[key] = lineOfKey(*table, key);
        if (!plainIdentifier(corner.name))
            throw Error(file, corner.lines["name"],
                        "corner name '" + corner.name + "' must be a plain Liberty identifier (letters, digits and _, not first a digit)");
        if (!plainIdentifier(corner.process))
            throw Error(file, corner.lines["process"], "process '" + corner.process + "' is not a section name of the kit's corner library");
        if (!(corner.vdd > 0) || !std::isfinite(corner.vdd))
            throw Error(file, corner.lines["vdd"], "corner " + corner.name + " needs a positive, finite vdd");
        if (!std::isfinite(corner.temp))
            throw Error(file, corner.lines["temp"], "corner " + corner.name + " needs a finite temp");
        for (const auto& earlier : config.corners)
            if (earlier.name == corner.name)
                throw Error(file, corner.lines["name"], "corner " + corner.name + " is named twice");
        config.corners.push_back(corner);
    }

    // cells
    const toml::table* cells = root["cells"].as_table();
    if (!cells)
        throw Error(file, 0, "missing [cells]");
    onlyKeys(*cells, {"names"}, file);
    const toml::array* names = (*cells)["names"].as_array();
    if (!names || names->empty())
        throw Error(file, lineOf(*cells), "[cells] names must list at least one cell");
    for (const auto& name : *names) {
        auto text = name.value<std::string>();
        if (!text)
            throw Error(file, lineOf(name), "cell names are strings");
        for (const auto& earlier : config.cells)
            if (earlier == *text)
                throw Error(file, lineOf(name), "cell " + *text + " is named twice");
        config.cells.push_back(*text);
        config.cellLines.push_back(lineOf(name));
    }

    // test design, optional
    if (const toml::node* node = root.get("design")) {
        const toml::table* design = node->as_table();
        if (!design)
            throw Error(file, lineOf(*node), "[design] must be a table");
        onlyKeys(*design, {"top", "netlist", "wires", "input_slew_ps", "output_load_ff"}, file);
        config.design.top = required<std::string>(*design, "top", file);
        config.design.netlist = required<std::string>(*design, "netlist", file);
        config.design.wires = required<std::string>(*design, "wires", file);
        double slew = required<double>(*design, "input_slew_ps", file);
        double load = required<double>(*design, "output_load_ff", file);
        for (const char* key : {"top", "netlist", "wires", "input_slew_ps", "output_load_ff"})
            config.design.lines[key] = lineOfKey(*design, key);
        if (config.design.top.empty() || config.design.netlist.empty() || config.design.wires.empty())
            throw Error(file, lineOf(*design), "[design] top, netlist and wires must not be empty");
        if (!(slew > 0) || !std::isfinite(slew))
            throw Error(file, config.design.lines["input_slew_ps"], "input_slew_ps must be a positive, finite number of picoseconds");
        if (!(load >= 0) || !std::isfinite(load))
            throw Error(file, config.design.lines["output_load_ff"], "output_load_ff must be a finite number of femtofarads, not negative");
        config.design.inputSlew = slew * 1e-12;
        config.design.outputLoad = load * 1e-15;
    }
    return config;
}

}  // namespace imtau
