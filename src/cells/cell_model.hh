// Cell models: the fitted arcs of every cell at one corner
#pragma once

#include "cells/edge_fit.hh"
#include "cells/grid.hh"
#include "cells/logic.hh"
#include "util/provenance.hh"
#include "util/rise_fall.hh"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace imtau::cells {

// A point measured in an arc deck. values holds the figures by their Liberty names (cell_rise,
// rise_transition, rise_capacitance, ...), in seconds and farads. The deck's job name, its cache
// entry (build/cache/ENTRY.json) and index k lead to the echo lines cell_rise_k and so on.
struct Measured {
    PointUse use = PointUse::Check;
    double slew = 0;
    double load = 0;
    std::map<std::string, double> values;
    std::string deck;
    std::string entry;
    int index = 0;
};

// One output edge of an arc: the fitted delay and transition, and how they met the hold-out points.
struct EdgeModel {
    EdgeFit delay;              // cell_rise or cell_fall
    EdgeFit transition;         // rise_transition or fall_transition
    double cin = 0;             // capacitance of the related pin on the input edge that causes it
    double delayWorst = 0;      // worst hold-out error as a multiple of the model's share
    double transitionWorst = 0;
    std::string delayWhere;     // the point where it lies
    std::string transitionWhere;
    std::vector<Measured> samples;  // the training and hold-out points, as measured
    bool accepted() const { return delayWorst <= 1 && transitionWorst <= 1; }
};

struct ArcModel {
    Arc arc;
    double riseCapacitance = 0;    // related pin, measured in this side state
    double fallCapacitance = 0;
    Measured capacitancePoint;     // where they were measured
    EdgeModel edges[2];            // by index(RiseFall) of the output edge
    EdgeModel& edge(RiseFall output) { return edges[index(output)]; }
    const EdgeModel& edge(RiseFall output) const { return edges[index(output)]; }
};

struct CellModel {
    std::string name;
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::map<std::string, std::string> functions;  // output -> Liberty function
    double topLoad = 0;                             // farads
    SettlePrediction settle;                        // worst output delay and slew, which set the settle windows
    std::vector<ArcModel> arcs;
};

struct CellModels {
    std::string corner;
    std::vector<CellModel> cells;
    Provenance madeFrom;         // corner, kit and switch.json; the writer takes the corner name and cells from above
    std::filesystem::path file;  // where the models were read from, for messages; empty when built in memory
};

void writeCellModels(const CellModels& models, const std::filesystem::path& file);
CellModels readCellModels(const std::filesystem::path& file);

}  // namespace imtau::cells
