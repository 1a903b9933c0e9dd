// Arc testbench: decks for one arc of one cell
#pragma once

#include "cells/grid.hh"
#include "cells/logic.hh"
#include "kit/liberty_header.hh"
#include "kit/netlist.hh"
#include "spice/deck_template.hh"
#include "spice/runner.hh"
#include "util/config.hh"
#include "util/rise_fall.hh"

#include <array>
#include <string>
#include <vector>

namespace imtau::cells {

struct Point {
    double slew = 0;   // input 20 to 80% time, seconds
    double load = 0;   // farads
    PointUse use = PointUse::Check;
};

// What the deck measured at one point, by output edge (index(RiseFall)), and where: the deck's
// job name, its cache entry and the k of its echo lines (cell_rise_k and so on).
struct PointResult {
    Point point;
    std::array<double, 2> delay{};        // cell_rise, cell_fall
    std::array<double, 2> transition{};   // rise_transition, fall_transition
    double riseCapacitance = 0;           // related pin, rising input
    double fallCapacitance = 0;
    std::string deck;
    std::string entry;
    int index = 0;
    bool settled = false;                 // within 1% of its rail at the end of each window
    std::array<double, 2> level{};        // output at the end of the window of each input edge
};

// Each input edge gets its ramp, the predicted delay and settleSlews predicted output slews before
// the next edge. A point that has not settled is run again with the window doubled, at most
// settleRetries times.
constexpr double settleSlews = 3;
constexpr int settleRetries = 2;
double settleWindow(double ramp, const OutputPoint& predicted, int retry);

// The input edge that makes this output edge
RiseFall inputEdgeFor(const Arc& arc, RiseFall output);

class ArcBench {
public:
    ArcBench(const kit::Subcircuit& cell, const Arc& arc, const CornerConfig& corner, const kit::LibertyHeader& header,
             const spice::DeckTemplate& deck);

    // Decks for these points, in chunks that each sweep up to chunk points in one ngspice process.
    // settle predicts each point's output delay and slew for its settle window, and retry doubles
    // the window that many times; step, when positive, replaces the maximum time step of 5 ps or a
    // tenth of the slew.
    std::vector<spice::Job> jobs(const std::vector<Point>& points, const std::string& tag, const SettlePrediction& settle, int retry = 0,
                                 double step = 0, size_t chunk = 24) const;

    // Results of those jobs' outcomes, in point order, each marked settled or not. A slew or
    // capacitance that is not positive is an error naming the deck.
    std::vector<PointResult> results(const std::vector<Point>& points, const std::vector<spice::Job>& jobs,
                                     const std::vector<spice::Outcome>& outcomes) const;

    const Arc& arc() const { return arc_; }
    const kit::LibertyHeader& header() const { return header_; }
    std::string name() const;

private:
    double levelAfter(RiseFall input) const;   // the output level that an input edge leaves

    const kit::Subcircuit& cell_;
    Arc arc_;
    CornerConfig corner_;
    kit::LibertyHeader header_;
    const spice::DeckTemplate& deck_;
};

// The ramp's whole duration for a 20 to 80% slew under the header's thresholds.
double rampOf(double slew, const kit::LibertyHeader& header);

// Run the points of every bench as one batch, so that the pool stays full, and run again each
// point that has not settled, with its window doubled. A point still unsettled after the last
// retry is an error naming the cell, arc, slew and load. Results come back per bench, in point
// order.
std::vector<std::vector<PointResult>> measurePoints(spice::Runner& runner, const std::vector<const ArcBench*>& benches,
                                                    const std::vector<std::vector<Point>>& points,
                                                    const std::vector<SettlePrediction>& settle, const std::string& tag,
                                                    const std::string& stage, double step = 0);

}  // namespace imtau::cells
