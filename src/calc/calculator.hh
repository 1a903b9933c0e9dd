// Delay calculator
#pragma once

#include "liberty/library.hh"
#include "netlist/verilog.hh"
#include "util/rise_fall.hh"
#include "wire/description.hh"

#include <array>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace imtau::calc {

using Pair = std::array<double, 2>;   // by index(RiseFall)

struct Settings {
    double inputSlew = 0;    // seconds at every input port, both edges
    double outputLoad = 0;   // farads on every output port
};

// One IOPATH of an instance: the arc's delay for each output edge. A non-unate default arc is
// given once for each input edge, because each is evaluated at that edge's slew.
struct Iopath {
    std::string from, to;
    std::string condition;                 // the arc's sdf_cond, empty for the default arc
    std::optional<RiseFall> inputEdge;     // set for a non-unate default arc
    Pair delay{};                          // seconds
};

struct InstanceDelays {
    std::string name;
    std::string cell;
    std::vector<Iopath> paths;   // per pin pair the default first, then its conditional arcs
};

// Wire delay from a driver to one sink, nodes named as in the wire description
struct Interconnect {
    std::string from, to;
    Pair delay{};   // seconds, for a rising and a falling signal
};

struct Timing {
    std::vector<InstanceDelays> instances;     // netlist order
    std::vector<Interconnect> interconnects;   // by driver, input ports first
    std::map<std::string, Pair> slews;         // every pin and port node, 20 to 80% in seconds
    std::map<std::string, Pair> loads;         // every output pin, farads
    size_t levels = 0;                         // of instances, counted from the inputs
    size_t wiredNets = 0;                      // nets with a wire in the description
    size_t unwiredNets = 0;                    // nets with a driver and a sink but no wire
};

// Levelise the netlist, load each driver with its wire and its sinks' pin capacitances, and
// propagate slews from the input ports in level order. The slew of a net is the largest that any
// arc into it gives for that edge, and a sink's slew is the root sum of squares with its step slew.
// An instance of a cell that cells does not hold, a pin the cell lacks, an unconnected input or
// output, a net with no driver or with two, a combinational loop, and a slew or load outside the
// cell's Liberty index are errors naming the netlist's file, the instance and its line.
// description must have been checked against the netlist (wire::designLoads).
Timing calculate(const netlist::Module& module, const wire::Description& description, const std::vector<liberty::Cell>& cells,
                 const Settings& settings);

}  // namespace imtau::calc
