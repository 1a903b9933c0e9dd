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
#include <functional>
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
};

// Each input edge is given 1 ns and eight output slews before the next, which leaves the output
// within the 1% that results() requires at every point measured so far.
double settleTime(double outputSlew);

// The input edge that makes this output edge
RiseFall inputEdgeFor(const Arc& arc, RiseFall output);

class ArcBench {
public:
    ArcBench(const kit::Subcircuit& cell, const Arc& arc, const CornerConfig& corner, const kit::LibertyHeader& header,
             const spice::DeckTemplate& deck);

    // Decks for these points, in chunks that each sweep up to chunk points in one ngspice process.
    // outputSlew predicts each point's output slew for its settle time; step, when positive,
    // replaces the maximum time step of 5 ps or a tenth of the slew.
    std::vector<spice::Job> jobs(const std::vector<Point>& points, const std::string& tag,
                                 const std::function<double(const Point&)>& outputSlew, double step = 0,
                                 size_t chunk = 12) const;

    // Results of those jobs' outcomes, in point order. An output that has not settled before the
    // next edge, or a slew or capacitance that is not positive, is an error naming the deck.
    std::vector<PointResult> results(const std::vector<Point>& points, const std::vector<spice::Job>& jobs,
                                     const std::vector<spice::Outcome>& outcomes) const;

    const Arc& arc() const { return arc_; }
    std::string name() const;

private:
    const kit::Subcircuit& cell_;
    Arc arc_;
    CornerConfig corner_;
    kit::LibertyHeader header_;
    const spice::DeckTemplate& deck_;
};

// The ramp's whole duration for a 20 to 80% slew under the header's thresholds.
double rampOf(double slew, const kit::LibertyHeader& header);

}  // namespace imtau::cells
