// Switch-level logic of a transistor netlist, and the arcs it gives
#pragma once

#include "kit/netlist.hh"

#include <map>
#include <string>
#include <vector>

namespace imtau::cells {

// Most inputs a cell may have for evaluate and functionOf (256 vectors)
constexpr int kMaxInputs = 8;

// Level of a net in one input vector: 0, 1, or unknown (floating or fought over).
enum class Level { Low, High, Unknown };

struct CellLogic {
    std::vector<std::string> inputs;    // signal ports, in .subckt order
    std::vector<std::string> outputs;
    std::string power, ground;          // VDD, VSS
    // outputs[k] level for each input vector; vector bit i is inputs[i] (bit 0 = first input)
    std::vector<std::vector<Level>> table;  // [output][vector]
};

// Every input vector evaluated by switch-level rules: an nMOS conducts with its gate high, a pMOS
// with its gate low, and inner nets are settled to a fixed point. A signal port on a transistor
// channel is an output and one read only by gates is an input; power and ground are found by name.
CellLogic evaluate(const kit::Subcircuit& cell);

// Liberty function of output k, e.g. "!(A&B)", minimised to a sum of products. Vectors where the
// output is unknown are taken as don't-cares.
std::string functionOf(const CellLogic& logic, int output);

struct Arc {
    std::string related;                 // input pin that switches
    std::string output;
    std::map<std::string, int> side;     // the other inputs' levels
    bool positiveUnate = false;          // output follows the input
    std::string when() const;            // "B&!C", empty where there is no other input
    std::string sdfCond() const;         // "B == 1'b1 && C == 1'b0"
    std::string key() const;             // file-safe name, e.g. "A_Y" or "A_Y_B1_C0"

    // Set by arcsOf: the side pins in input order, and whether key() must name the side
    // state because the pin pair has more than one arc. An empty sidePins gives name order.
    std::vector<std::string> sidePins;
    bool keyedBySide = false;
};

// Every side state that sensitises each input to each output, in a fixed order
// (outputs, then inputs, then side vectors counting up).
std::vector<Arc> arcsOf(const CellLogic& logic);

// Value of a Liberty function for the given pin levels. Accepts ! ' & * | + ^, parentheses,
// 0 and 1; a garbled expression or a pin missing from levels is an error.
bool evaluateFunction(const std::string& function, const std::map<std::string, bool>& levels);

}  // namespace imtau::cells
