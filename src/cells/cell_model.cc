// Cell models: the fitted arcs of every cell at one corner
#include "cells/cell_model.hh"

#include "util/error.hh"
#include "util/format.hh"

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace imtau::cells {

namespace {

const char* edgeName(int edge) { return edge == 0 ? "rise" : "fall"; }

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

}  // namespace

void writeCellModels(const CellModels& models, const fs::path& file)
{
    json cells = json::array();
    for (const auto& cell : models.cells) {
        json arcs = json::array();
        for (const auto& model : cell.arcs) {
            json edges;
            for (int edge = 0; edge < 2; ++edge) {
                const EdgeModel& fitted = model.edges[edge];
                edges[edgeName(edge)] = {{"delay", toJson(fitted.delay)}, {"slew", toJson(fitted.slew)}, {"cin", fitted.cin},
                                         {"holdout", {{"delay_worst", fitted.delayWorst}, {"delay_where", fitted.delayWhere},
                                                      {"slew_worst", fitted.slewWorst}, {"slew_where", fitted.slewWhere}}},
                                         {"accepted", fitted.accepted()}};
            }
            arcs.push_back({{"key", model.arc.key()}, {"related", model.arc.related}, {"output", model.arc.output},
                            {"side", model.arc.side}, {"positive_unate", model.arc.positiveUnate},
                            {"cin_rise", model.cinRise}, {"cin_fall", model.cinFall}, {"edges", edges}});
        }
        cells.push_back({{"name", cell.name}, {"inputs", cell.inputs}, {"outputs", cell.outputs}, {"functions", cell.functions},
                         {"top_load", cell.topLoad}, {"arcs", arcs}});
    }
    writeJson(file, {{"generator", "imtau fit"},
                     {"units", "tp0 of each fit in s, log_sigma = log(slew / tp0); g, p and residual in units of tp0 of the output edge; "
                               "cin and top_load in F"},
                     {"made_from", recordOf(models)},
                     {"cells", cells}});
}

CellModels readCellModels(const fs::path& file)
{
    json root = readJson(file);
    CellModels models;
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
            checkFunctions(cell, file);
            for (const auto& arcNode : node.at("arcs")) {
                ArcModel model;
                model.arc.related = jsonString(arcNode, "related", file);
                model.arc.output = jsonString(arcNode, "output", file);
                model.arc.side = arcNode.at("side").get<std::map<std::string, int>>();
                model.arc.positiveUnate = arcNode.at("positive_unate").get<bool>();
                model.cinRise = jsonNumber(arcNode, "cin_rise", file);
                model.cinFall = jsonNumber(arcNode, "cin_fall", file);
                std::string where = file.string() + " " + cell.name + " " + model.arc.key();
                for (int edge = 0; edge < 2; ++edge) {
                    const json& edgeNode = arcNode.at("edges").at(edgeName(edge));
                    EdgeModel& fitted = model.edges[edge];
                    fitted.delay = edgeFitFromJson(edgeNode.at("delay"), where + " delay");
                    fitted.slew = edgeFitFromJson(edgeNode.at("slew"), where + " slew");
                    fitted.cin = jsonNumber(edgeNode, "cin", file);
                    const json& holdout = edgeNode.at("holdout");
                    fitted.delayWorst = jsonNumber(holdout, "delay_worst", file);
                    fitted.slewWorst = jsonNumber(holdout, "slew_worst", file);
                    fitted.delayWhere = jsonString(holdout, "delay_where", file);
                    fitted.slewWhere = jsonString(holdout, "slew_where", file);
                }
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
