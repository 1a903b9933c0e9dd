// Cell models: the fitted arcs of every cell at one corner
#include "cells/cell_model.hh"

#include "util/error.hh"
#include "util/format.hh"

#include <algorithm>
#include <cmath>

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace imtau::cells {

namespace {

const char* const placeKeys[] = {"use", "slew", "load", "deck", "entry", "index"};

// every output has a function of the inputs that the evaluator reads
void checkFunctions(const CellModel& cell, const fs::path& file)
{
    std::map<std::string, bool> levels;
    for (const auto& input : cell.inputs)
        levels[input] = false;
    for (const auto& output : cell.outputs) {
        auto found = cell.functions.find(output);
        if (found == cell.functions.end() || found->second.empty())
            throw Error(file, 0, cell.name + " output " + output + " has no function");
        try {
            evaluateFunction(found->second, levels);
        } catch (const Error& error) {
            throw Error(file, 0, cell.name + " output " + output + " function '" + found->second + "' cannot be read: " + error.what());
        }
    }
    if (cell.functions.size() != cell.outputs.size())
        throw Error(file, 0, cell.name + " has functions for pins that are not its outputs");
}

json recordOf(const CellModels& models)
{
    Provenance record = models.madeFrom;
    record.corner.name = models.corner;
    record.cells.clear();
    for (const auto& cell : models.cells)
        record.cells.push_back(cell.name);
    return toJson(record);
}

json toJson(const Measured& sample)
{
    json node{{"use", nameOf(sample.use)}, {"slew", sample.slew}, {"load", sample.load}};
    for (const auto& [name, value] : sample.values)
        node[name] = value;
    node["deck"] = sample.deck;
    node["entry"] = sample.entry;
    node["index"] = sample.index;
    return node;
}

Measured measuredFromJson(const json& node, const fs::path& file, const std::string& where)
{
    if (!node.is_object())
        throw Error(file, 0, where + ": a measured point is not an object");
    Measured sample;
    try {
        sample.use = pointUseNamed(jsonString(node, "use", file));
    } catch (const Error& error) {
        throw Error(file, 0, where + ": " + error.what());
    }
    sample.slew = jsonNumber(node, "slew", file);
    sample.load = jsonNumber(node, "load", file);
    sample.deck = jsonString(node, "deck", file);
    sample.entry = jsonString(node, "entry", file);
    if (!node.contains("index") || !node["index"].is_number_unsigned())
        throw Error(file, 0, where + ": a measured point has no whole index");
    sample.index = node["index"].get<int>();

    // the rest are figures by their Liberty names
    for (const auto& [name, value] : node.items()) {
        if (std::find(std::begin(placeKeys), std::end(placeKeys), name) != std::end(placeKeys))
            continue;
        if (!value.is_number() || !std::isfinite(value.get<double>()))
            throw Error(file, 0, where + ": measured " + name + " is not a finite number");
        sample.values[name] = value.get<double>();
    }
    if (!(sample.slew > 0) || !(sample.load > 0) || sample.values.empty())
        throw Error(file, 0, where + ": a measured point needs a positive slew and load and at least one figure");
    return sample;
}

json toJson(const EdgeModel& fitted, RiseFall edge)
{
    std::string cell = cellTable(edge), transition = transitionTable(edge);
    json samples = json::array();
    for (const auto& sample : fitted.samples)
        samples.push_back(toJson(sample));
    return {{"cin", fitted.cin},
            {cell, toJson(fitted.delay)},
            {transition, toJson(fitted.transition)},
            {"hold_out", {{cell, {{"worst", fitted.delayWorst}, {"where", fitted.delayWhere}}},
                          {transition, {{"worst", fitted.transitionWorst}, {"where", fitted.transitionWhere}}}}},
            {"accepted", fitted.accepted()},
            {"samples", samples}};
}

EdgeModel edgeModelFromJson(const json& node, RiseFall edge, const fs::path& file, const std::string& where)
{
    std::string cell = cellTable(edge), transition = transitionTable(edge);
    EdgeModel fitted;
    fitted.delay = edgeFitFromJson(node.at(cell), file.string() + ": " + where + " " + cell);
    fitted.transition = edgeFitFromJson(node.at(transition), file.string() + ": " + where + " " + transition);
    fitted.cin = jsonNumber(node, "cin", file);
    const json& holdout = node.at("hold_out");
    fitted.delayWorst = jsonNumber(holdout.at(cell), "worst", file);
    fitted.delayWhere = jsonString(holdout.at(cell), "where", file);
    fitted.transitionWorst = jsonNumber(holdout.at(transition), "worst", file);
    fitted.transitionWhere = jsonString(holdout.at(transition), "where", file);

    // every edge keeps the training and hold-out points it was fitted and judged on
    bool training = false, heldOut = false;
    for (const auto& item : node.at("samples")) {
        Measured sample = measuredFromJson(item, file, where + " " + nameOf(edge));
        if (!sample.values.count(cell) || !sample.values.count(transition))
            throw Error(file, 0, where + ": a measured point of the " + nameOf(edge) + " edge lacks " + cell + " or " + transition);
        training |= sample.use == PointUse::Training;
        heldOut |= sample.use == PointUse::HoldOut;
        fitted.samples.push_back(sample);
    }
    if (!training || !heldOut)
        throw Error(file, 0, where + ": the " + nameOf(edge) + " edge keeps no training or no hold-out points");
    return fitted;
}

json settleJson(const SettlePrediction& settle)
{
    json found;
    for (auto [name, slew, curve] :
         {std::make_tuple("fast", settle.fastInput, &settle.fast), std::make_tuple("slow", settle.slowInput, &settle.slow)}) {
        json points = json::array();
        for (const OutputPoint& point : curve->points())
            points.push_back({{"load", point.load}, {"delay", point.delay}, {"slew", point.slew}});
        found[name] = {{"input_slew", slew}, {"curve", points}};
    }
    return found;
}

SettlePrediction settleFromJson(const json& cell, const std::string& name, const fs::path& file)
{
    if (!cell.contains("settle_prediction") || !cell["settle_prediction"].is_object())
        throw Error(file, 0, name + ": missing settle_prediction; run imtau fit again");
    std::map<std::string, std::pair<double, std::vector<OutputPoint>>> read;
    for (const char* which : {"fast", "slow"}) {
        const json& settle = cell["settle_prediction"];
        if (!settle.contains(which) || !settle[which].contains("curve") || !settle[which]["curve"].is_array())
            throw Error(file, 0, name + ": settle_prediction: missing the " + which + " curve");
        read[which].first = jsonNumber(settle[which], "input_slew", file);
        for (const auto& point : settle[which]["curve"])
            read[which].second.push_back(
                {jsonNumber(point, "load", file), jsonNumber(point, "delay", file), jsonNumber(point, "slew", file)});
    }
    try {
        return SettlePrediction(read["fast"].first, OutputCurve(read["fast"].second), read["slow"].first, OutputCurve(read["slow"].second));
    } catch (const Error& error) {
        throw Error(file, 0, name + ": settle_prediction: " + error.what());
    }
}

}  // namespace

void writeCellModels(const CellModels& models, const fs::path& file)
{
    json cells = json::array();
    for (const auto& cell : models.cells) {
        json arcs = json::array();
        for (const auto& model : cell.arcs) {
            json edges;
            for (RiseFall edge : riseAndFall)
                edges[nameOf(edge)] = toJson(model.edge(edge), edge);
            arcs.push_back({{"key", model.arc.key()}, {"related", model.arc.related}, {"output", model.arc.output},
                            {"side", model.arc.side}, {"positive_unate", model.arc.positiveUnate},
                            {"rise_capacitance", model.riseCapacitance}, {"fall_capacitance", model.fallCapacitance},
                            {"capacitance_point", toJson(model.capacitancePoint)}, {"edges", edges}});
        }
        cells.push_back({{"name", cell.name}, {"inputs", cell.inputs}, {"outputs", cell.outputs}, {"functions", cell.functions},
                         {"top_load", cell.topLoad}, {"settle_prediction", settleJson(cell.settle)}, {"arcs", arcs}});
    }
    writeJson(file, {{"generator", "imtau fit"},
                     {"units", "tp0 of each fit in s, log_sigma = log(slew / tp0); g, p and residual in units of tp0 of the output edge; "
                               "cin, capacitances and top_load in F; settle_prediction input_slew, delay and slew in s and load in F; "
                               "measured points in s and F, each from echo line NAME_INDEX of the deck whose cache entry is "
                               "build/cache/ENTRY.json"},
                     {"made_from", recordOf(models)},
                     {"cells", cells}});
}

CellModels readCellModels(const fs::path& file)
{
    json root = readJson(file);
    CellModels models;
    models.file = file;
    models.madeFrom = readProvenance(root, file);
    models.corner = models.madeFrom.corner.name;
    if (!root.contains("cells") || !root["cells"].is_array())
        throw Error(file, 0, "missing cells");
    try {
        for (const auto& node : root["cells"]) {
            CellModel cell;
            cell.name = jsonString(node, "name", file);
            cell.inputs = node.at("inputs").get<std::vector<std::string>>();
            cell.outputs = node.at("outputs").get<std::vector<std::string>>();
            cell.functions = node.at("functions").get<std::map<std::string, std::string>>();
            cell.topLoad = jsonNumber(node, "top_load", file);
            cell.settle = settleFromJson(node, cell.name, file);
            checkFunctions(cell, file);
            for (const auto& arcNode : node.at("arcs")) {
                ArcModel model;
                model.arc.related = jsonString(arcNode, "related", file);
                model.arc.output = jsonString(arcNode, "output", file);
                model.arc.side = arcNode.at("side").get<std::map<std::string, int>>();
                model.arc.positiveUnate = arcNode.at("positive_unate").get<bool>();
                std::string where = cell.name + " " + model.arc.key();
                model.riseCapacitance = jsonNumber(arcNode, "rise_capacitance", file);
                model.fallCapacitance = jsonNumber(arcNode, "fall_capacitance", file);
                model.capacitancePoint = measuredFromJson(arcNode.at("capacitance_point"), file, where + " capacitance_point");
                for (RiseFall edge : riseAndFall)
                    model.edge(edge) = edgeModelFromJson(arcNode.at("edges").at(nameOf(edge)), edge, file, where);
                cell.arcs.push_back(model);
            }
            models.cells.push_back(cell);
        }
    } catch (const json::exception& error) {
        throw Error(file, 0, std::string("garbled cell model: ") + error.what());
    }

    // the record must list exactly the cells the file holds
    std::vector<std::string> names;
    for (const auto& cell : models.cells)
        names.push_back(cell.name);
    if (names != models.madeFrom.cells)
        throw Error(file, 0, "made_from lists other cells than the file holds; run imtau fit again");
    return models;
}

}  // namespace imtau::cells
