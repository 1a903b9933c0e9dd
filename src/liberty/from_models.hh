// Liberty cells evaluated from the fitted models
#pragma once

#include "cells/cell_model.hh"
#include "liberty/library.hh"
#include "switch/switch_model.hh"

#include <filesystem>
#include <string>
#include <vector>

namespace imtau::liberty {

// The slew limit of every output: the slowest index slew.
constexpr double maxTransition = 640e-12;

// An arc edge left out of the library, with its measured worst hold-out error.
struct Miss {
    std::string cell;
    std::string arc;
    std::string edge;
    std::string text;
};

struct Evaluated {
    std::vector<Cell> cells;
    std::vector<Miss> misses;
};

// An input pin's rise and fall capacitance: the mean over the side states of its arcs. A pin with
// no arc is an error naming the cell.
InputPin inputPin(const cells::CellModel& model, const std::string& pin);

// Build the library's cells. Every figure goes through switching::tp0 of the output edge.
// An arc with an edge that missed its hold-out share is left out whole, and listed. Without refine
// each cell keeps its starting index, which has the same first and last points. An error, also one
// raised later when a table is evaluated, names the file that models was read from and the arc, and
// a transition table that gives a slew that is not positive is an error.
Evaluated evaluateCells(const cells::CellModels& models, const switching::SwitchModel& switchModel,
                        const std::filesystem::path& lef, bool refine = true);

}  // namespace imtau::liberty
