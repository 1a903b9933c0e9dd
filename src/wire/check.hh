// Wire term against ngspice
#pragma once

#include "spice/deck_template.hh"
#include "spice/runner.hh"
#include "util/error_shares.hh"
#include "util/rise_fall.hh"
#include "wire/description.hh"

#include <array>
#include <map>
#include <string>
#include <vector>

namespace imtau::wire {

constexpr int checkSections = 50;   // sections of each distributed segment in the check's decks

// capacitance on each pin or port node for a rising and a falling edge, farads
using PinLoads = std::map<std::string, std::array<double, 2>>;

struct SinkCheck {
    std::string net, sink;
    RiseFall edge = RiseFall::Rise;
    double delay = 0, measuredDelay = 0;   // seconds, 50% at the driver to 50% at the sink
    double slew = 0, measuredSlew = 0;     // seconds, 20 to 80% at the sink
    std::string entry;                     // cache entry of the ngspice run
};

// 5% or 2 ps of the ngspice figure, whichever is larger
bool withinWireBar(double modelled, double measured);

// The pin loads of one edge on the net's sinks, as the Elmore term takes them
std::map<std::string, double> loadsOf(const PinLoads& loads, RiseFall edge, const Net& net);

// The deck of one net and edge: an ideal 1 V step at the driver, each distributed segment cut into
// checkSections π sections, each sink's pin load as a capacitor, and a delay and slew measure for
// every sink (delay_N and slew_N, N counting the net's sinks from 0).
spice::Job checkJob(const Net& net, RiseFall edge, const PinLoads& loads, const spice::DeckTemplate& deck);

// Every sink of the named nets (every net when nets is empty), both edges, against ngspice.
std::vector<SinkCheck> checkNets(spice::Runner& runner, const Description& description, const std::vector<std::string>& nets,
                                 const PinLoads& loads, const spice::DeckTemplate& deck);

// Pending-list keys of a check's misses: wire:CORNER/NET/SINK/delay|slew/rise|fall
std::vector<std::string> missKeys(const SinkCheck& check, const std::string& corner);

// A check's results as written to build/wire/CORNER/NAME.check: the description and its digest,
// one line a sink and edge, and a line for each miss with its pending-list key.
struct CheckFile {
    std::filesystem::path description;
    std::string digest;                 // sha256 of the description as checked
    std::string corner;
    std::vector<std::string> nets;      // nets checked
    std::vector<std::string> misses;    // pending-list keys
};

std::string formatCheckFile(const CheckFile& header, const std::vector<SinkCheck>& checks);
CheckFile readCheckFile(const std::filesystem::path& file);

// Every miss must stand on the pending list, and every wire: row of this corner whose net a check
// covers must still miss; a wire: row whose net no check covers is a problem too. Returns the
// problems, one a line.
std::vector<std::string> comparePending(const std::vector<CheckFile>& checks, const std::vector<std::pair<std::string, int>>& rows,
                                        const std::string& corner);

}  // namespace imtau::wire
