// RC ladder of a net
#pragma once

#include "wire/description.hh"

#include <functional>
#include <map>
#include <string>
#include <vector>

namespace imtau::wire {

struct Resistor {
    std::string from, to;
    double ohms = 0;
};

struct Ladder {
    std::vector<Resistor> resistors;
    std::vector<std::pair<std::string, double>> capacitors;   // node and farads to ground, in order of first use
    std::map<std::string, std::string> nodes;                 // each node of the description and its name here

    void addCapacitance(const std::string& node, double farads);

private:
    std::map<std::string, size_t> capacitorOf_;
};

// Cut every segment of the net into resistors and grounded capacitors: a lumped segment is its
// resistance followed by its capacitance, a distributed one is sections π sections. name gives the
// name of a node of the description and fresh one for a point between sections. With joinShorts a
// segment of no resistance puts its to-node under its from-node's name.
Ladder ladderOf(const Net& net, int sections, const std::function<std::string(const std::string&)>& name,
                const std::function<std::string()>& fresh, bool joinShorts);

}  // namespace imtau::wire
