// Cell models: the fitted arcs of every cell at one corner
#pragma once

#include "cells/edge_fit.hh"
#include "cells/logic.hh"
#include "util/provenance.hh"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace imtau::cells {

// One output edge of an arc: fitted delay and slew, and how they met the hold-out points.
struct EdgeModel {
    EdgeFit delay;
    EdgeFit slew;
    double cin = 0;             // capacitance of the related pin on the input edge that causes it
    double delayWorst = 0;      // worst hold-out error as a multiple of the model's share
    double slewWorst = 0;
    std::string delayWhere;     // the point where it lies
    std::string slewWhere;
    bool accepted() const { return delayWorst <= 1 && slewWorst <= 1; }
};

struct ArcModel {
    Arc arc;
    double cinRise = 0;         // related pin, measured in this side state
    double cinFall = 0;
    EdgeModel edges[2];         // [0] output rise, [1] output fall
};

struct CellModel {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::map<std::string, std::string> functions;  // output -> Liberty function
    double topLoad = 0;                             // farads
    std::vector<ArcModel> arcs;
};

struct CellModels {
    std::string corner;
    std::vector<CellModel> cells;
    Provenance madeFrom;  // corner, kit and switch.json; the writer takes the corner name and cells from above
};

void writeCellModels(const CellModels& models, const std::filesystem::path& file);
CellModels readCellModels(const std::filesystem::path& file);

}  // namespace imtau::cells
