// Arc testbench: decks for one arc of one cell
#pragma once

#include "cells/logic.hh"
#include "kit/netlist.hh"
#include "kit/liberty_header.hh"
#include "spice/deck_template.hh"
#include "spice/runner.hh"
#include "util/config.hh"

#include <functional>
#include <string>
#include <utility>
#include <vector>

namespace imtau::cells {

struct Point {
    double slew = 0;   // input 20 to 80% time, seconds
    double load = 0;   // farads
};

// Measured at one point; index 0 is the output's rising edge, 1 its falling edge.
struct PointResult {
    Point point;
    double delay[2] = {0, 0};
    double slew[2] = {0, 0};
    double cinRise = 0;   // input charge over swing while the related pin rises
    double cinFall = 0;
};

enum { Rise = 0, Fall = 1 };

class ArcBench {
public:
    ArcBench(const kit::Subcircuit& cell, const Arc& arc, const CellLogic& logic, const CornerConfig& corner,
             const kit::LibertyHeader& header, const spice::DeckTemplate& deck);

    // Decks for these points, in chunks that each sweep up to chunk points in one ngspice process.
    // settle gives the time allowed after each input edge; step, when positive, replaces the
    // maximum time step of 5 ps or a tenth of the slew.
    std::vector<spice::Job> jobs(const std::vector<Point>& points, const std::string& tag,
                                 const std::function<double(const Point&)>& settle, double step = 0, size_t chunk = 12) const;

    // Results of those jobs' outcomes, in point order. An output that has not settled before the
    // next edge, or a charge of the wrong sign, is an error naming the deck.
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
    std::string inputs_;
};

// The ramp's whole duration for a 20 to 80% slew under the header's thresholds.
double rampOf(double slew, const kit::LibertyHeader& header);

}  // namespace imtau::cells
