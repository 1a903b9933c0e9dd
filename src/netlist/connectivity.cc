// Nets of a module and the pins on them
#include "netlist/connectivity.hh"

namespace imtau::netlist {

std::string Terminal::node() const { return instance ? instance->name + "/" + pin : port->name; }

bool isConstant(const std::string& net) { return net == "1'b0" || net == "1'b1"; }

Connectivity::Connectivity(const Module& module) : module_(&module)
{
    // join assigned nets; a constant source stays the root
    for (const auto& assign : module.assigns) {
        std::string target = net(assign.target), source = net(assign.source);
        if (target != source)
            parent_[target] = source;
    }

    // index instances and terminals
    for (const auto& instance : module.instances) {
        instances_.emplace(instance.name, &instance);
        for (const auto& [pin, bit] : instance.pins)
            terminals_[net(bit)].push_back({&instance, nullptr, pin});
    }
    for (const auto& port : module.ports)
        terminals_[net(port.name)].push_back({nullptr, &port, ""});
}

std::string Connectivity::net(const std::string& bit) const
{
    std::string root = bit;
    for (auto at = parent_.find(root); at != parent_.end(); at = parent_.find(root))
        root = at->second;
    return root;
}

const Instance* Connectivity::instance(const std::string& name) const
{
    auto at = instances_.find(name);
    return at == instances_.end() ? nullptr : at->second;
}

const std::vector<Terminal>& Connectivity::terminals(const std::string& electrical) const
{
    auto at = terminals_.find(electrical);
    return at == terminals_.end() ? none_ : at->second;
}

}  // namespace imtau::netlist
