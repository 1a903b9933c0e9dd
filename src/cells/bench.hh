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
#include <optional>
#include <string>
#include <vector>

namespace imtau::cells {

struct Point {
    double slew = 0;   // input 20 to 80% time, seconds
    double load = 0;   // farads
    PointUse use = PointUse::Check;
};

struct Window {
    double from = 0;
    double to = 0;
};

// What the deck measured at one point, by output edge (index(RiseFall)), and where: the deck's
// job name, its cache entry and the k of its echo lines (cell_rise_k and so on). The level, charge
// and next-edge figures are by input edge.
struct PointResult {
    Point point;
    std::array<double, 2> delay{};        // cell_rise, cell_fall
    std::array<double, 2> transition{};   // rise_transition, fall_transition
    std::optional<double> riseCapacitance;   // related pin, rising input; none where not integrated
    std::optional<double> fallCapacitance;
    std::string deck;
    std::string entry;
    int index = 0;
    bool settled = false;                 // within 1% of its rail at the end of each window, and a needed charge window fits
    bool chargeTooLong = false;           // settled levels, but a needed charge window runs past its next edge
    std::array<double, 2> level{};        // output at the end of the window of each input edge
    std::array<Window, 2> charge{};       // integration limits of each input edge's charge
    std::array<double, 2> nextEdge{};     // the next input edge, or the end of the run
};

// Each input edge gets its ramp, the predicted delay and settleSlews predicted output slews before
// the next edge. A point that has not settled is run again with the window doubled, at most
// settleRetries times.
constexpr double settleSlews = 3;
constexpr int settleRetries = 2;
double settleWindow(double ramp, const OutputPoint& predicted, int retry);

// An input edge's charge is integrated from the start of its ramp to the later of the ramp's end
// and the output's last slew threshold, plus chargeSlews of the larger of the input and output
// 20 to 80% times. Three is the fewest that leave every rising-input charge of nand2_1 and nand3_1
// at 50 ps and 1 fF within 0.01% of its value after 6 ns (one left nand3_1 B 0.37% short, two
// 0.02%). The falling-input charge of an inner input never settles, because its stack node keeps
// charging for nanoseconds, so the count is fixed to keep it independent of the wait.
constexpr double chargeSlews = 3;
Window chargeWindow(double rampStart, double ramp, double inputSlew, double outputLast, double outputSlew);

// The settle window of an input capacitance point, which also holds the charge window as the
// prediction gives it, with 10% to spare
double capacitanceWindow(double ramp, double inputSlew, const OutputPoint& predicted, int retry);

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

    // Results of those jobs' outcomes, in point order, each marked settled or not; settle and
    // retry must be those the jobs were made with. Every settled point's charge limits are
    // checked against chargeWindow. A limit that does not match, a slew or capacitance that is not
    // positive, or a charge integrated past the next input edge is an error naming the deck and
    // point. An input capacitance point whose charge window ends after its next edge has not
    // settled.
    std::vector<PointResult> results(const std::vector<Point>& points, const std::vector<spice::Job>& jobs,
                                     const std::vector<spice::Outcome>& outcomes, const SettlePrediction& settle,
                                     int retry = 0) const;

    const Arc& arc() const { return arc_; }
    const kit::LibertyHeader& header() const { return header_; }
    std::string name() const;

private:
    struct Timing {
        double ramp = 0;
        double inputSlew = 0;
        double second = 0;   // start of the falling input edge
        double stop = 0;
    };
    Timing timing(const Point& point, const SettlePrediction& settle, int retry) const;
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
