// Nets of a module and the pins on them
#pragma once

#include "netlist/verilog.hh"

#include <map>
#include <string>
#include <unordered_map>
#include <vector>

namespace imtau::netlist {

// An instance pin or a port bit on a net. Its node name is INSTANCE/PIN for a pin and the bit's
// name for a port, as in the wire description.
struct Terminal {
    const Instance* instance = nullptr;   // nullptr for a port
    const Port* port = nullptr;           // nullptr for a pin
    std::string pin;

    std::string node() const;
};

// "1'b0" or "1'b1"
bool isConstant(const std::string& net);

// The nets of a module as assign statements join them, each named by one of its members, with an
// index of instances and of the terminals on each net. Built once, so that a large netlist is read
// in time that grows with its size.
class Connectivity {
public:
    explicit Connectivity(const Module& module);

    const Module& module() const { return *module_; }

    // The electrical net of a net bit or port bit, or the constant that an assign ties it to
    std::string net(const std::string& bit) const;

    const Instance* instance(const std::string& name) const;   // nullptr when absent

    // Every instance pin and port bit on an electrical net, pins in netlist order, then ports
    const std::vector<Terminal>& terminals(const std::string& electrical) const;

private:
    const Module* module_;
    std::unordered_map<std::string, std::string> parent_;
    std::unordered_map<std::string, const Instance*> instances_;
    std::unordered_map<std::string, std::vector<Terminal>> terminals_;
    std::vector<Terminal> none_;
};

}  // namespace imtau::netlist
