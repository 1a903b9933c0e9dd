// Cell characterisation and fits
#pragma once

#include "cells/cell_model.hh"
#include "kit/liberty_header.hh"
#include "spice/runner.hh"
#include "switch/switch_model.hh"
#include "util/config.hh"

#include <filesystem>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace imtau::cells {

// Output slew that sets a cell's top load, at the slowest index slew.
constexpr double topLoadSlew = 500e-12;

// The load at which the slew reaches target, by linear interpolation between the two measured
// loads that bracket it; none when no pair brackets it. Points need not be sorted.
std::optional<double> crossing(std::vector<std::pair<double, double>> loadSlew, double target);

// The lightest load at which any arc's straight line of slew against load reaches 500 ps.
double topLoadGuess(const std::vector<std::vector<std::pair<double, double>>>& arcs, const std::string& cell);

// Two sets of output points in one, load by load. Where both hold a load, the larger delay and
// the larger slew stand, each on its own.
std::vector<OutputPoint> worstOutput(const std::vector<OutputPoint>& first, const std::vector<OutputPoint>& second);

// The first decks of every arc's points, rendered as characterise renders them once the top-load
// search has run. They depend on the configuration and the kit alone, never on the cache.
std::vector<spice::Job> pointDecks(spice::Runner& runner, const CornerConfig& corner, const kit::LibertyHeader& header,
                                   const std::vector<std::string>& cells, const std::filesystem::path& decks);

// Measure, fit and judge every arc of the cells.
CellModels characterise(spice::Runner& runner, const CornerConfig& corner, const kit::LibertyHeader& header,
                        const switching::SwitchModel& switchModel, const std::vector<std::string>& cells,
                        const std::filesystem::path& decks);

}  // namespace imtau::cells
