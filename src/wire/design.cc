// Wires of a gate-level netlist
#include "wire/design.hh"

#include "liberty/from_models.hh"
#include "netlist/connectivity.hh"
#include "util/error.hh"

#include <algorithm>
#include <cstdio>
#include <functional>
#include <set>

namespace imtau::wire {

namespace {

const cells::CellModel* modelOf(const cells::CellModels& models, const std::string& cell)
{
    for (const auto& model : models.cells)
        if (model.name == cell)
            return &model;
    return nullptr;
}

bool among(const std::vector<std::string>& names, const std::string& name)
{
    return std::find(names.begin(), names.end(), name) != names.end();
}

// each node with the line of the segment that reaches it, the driver first with the net's first
// segment, then in line order so that the first bad node is reported
std::vector<std::pair<std::string, int>> nodeLines(const Net& net)
{
    std::vector<std::pair<std::string, int>> lines;
    for (const auto& segment : net.segments)
        lines.push_back({segment.to, segment.line});
    std::sort(lines.begin(), lines.end(), [](const auto& first, const auto& second) { return first.second < second.second; });
    lines.insert(lines.begin(), {net.driver, net.segments.front().line});
    return lines;
}

}  // namespace

PinLoads designLoads(const Description& description, const netlist::Module& module, const cells::CellModels& models,
                     double outputLoad)
{
    const auto& file = description.file;
    netlist::Connectivity aliases(module);
    std::set<std::string> declared(module.nets.begin(), module.nets.end());
    PinLoads loads;

    for (const auto& net : description.nets) {
        if (!declared.count(net.name))
            throw Error(file, net.line, "net " + net.name + " is not in " + module.file.string());
        std::string electrical = aliases.net(net.name);
        auto lines = nodeLines(net);
        std::set<std::string> described;

        for (const auto& [node, line] : lines) {
            if (nodeKind(node) == NodeKind::Inner)
                continue;
            described.insert(node);
            bool driver = node == net.driver;

            // a port of the top module
            if (nodeKind(node) == NodeKind::Port) {
                const netlist::Port* port = module.port(node);
                if (!port)
                    throw Error(file, line, "port " + node + " is not a port of " + module.name + " in " + module.file.string());
                if (aliases.net(node) != electrical)
                    throw Error(file, line, "port " + node + " is not on net " + net.name + " in " + module.file.string());
                auto wanted = driver ? netlist::Direction::Input : netlist::Direction::Output;
                if (port->direction != wanted)
                    throw Error(file, line, std::string(driver ? "driver " : "sink ") + node + " is not an " + (driver ? "input" : "output")
                                                + " port of " + module.name);
                if (!driver)
                    loads[node] = {outputLoad, outputLoad};
                continue;
            }

            // an instance pin
            size_t slash = node.rfind('/');
            std::string name = node.substr(0, slash), pin = node.substr(slash + 1);
            const netlist::Instance* instance = aliases.instance(name);
            if (!instance)
                throw Error(file, line, "no instance " + name + " in " + module.file.string());
            const cells::CellModel* model = modelOf(models, instance->cell);
            if (!model)
                throw Error(file, line, "instance " + name + " is a " + instance->cell + ", which the model files of " + models.corner
                                            + " do not hold (" + module.file.string() + ":" + std::to_string(instance->line) + ")");
            bool output = among(model->outputs, pin);
            if (!output && !among(model->inputs, pin))
                throw Error(file, line, instance->cell + " has no pin " + pin);
            auto connected = instance->pins.find(pin);
            if (connected == instance->pins.end() || aliases.net(connected->second) != electrical)
                throw Error(file, line, node + " is connected to "
                                            + (connected == instance->pins.end() ? std::string("nothing") : "net " + connected->second)
                                            + " in " + module.file.string() + ":" + std::to_string(instance->line) + ", not to net "
                                            + net.name);
            if (driver != output)
                throw Error(file, line, std::string(driver ? "driver " : "sink ") + node + " is an " + (output ? "output" : "input")
                                            + " of " + instance->cell);
            if (!driver) {
                auto capacitance = liberty::inputPin(*model, pin);
                loads[node] = {capacitance.riseCapacitance, capacitance.fallCapacitance};
            }
        }

        // every pin and port of the net must be in the description
        for (const auto& terminal : aliases.terminals(electrical)) {
            if (described.count(terminal.node()))
                continue;
            if (terminal.port)
                throw Error(file, net.line, "net " + net.name + " leaves out port " + terminal.port->name);
            throw Error(file, net.line, "net " + net.name + " leaves out " + terminal.node() + ", which " + module.file.string() + ":"
                                            + std::to_string(terminal.instance->line) + " connects to it");
        }
    }
    return loads;
}

std::vector<std::string> overloadedNets(const Description& description, const netlist::Module& module,
                                        const cells::CellModels& models, const PinLoads& loads)
{
    netlist::Connectivity connectivity(module);
    std::vector<std::string> messages;
    for (const auto& net : description.nets) {
        if (nodeKind(net.driver) != NodeKind::Pin)
            continue;
        size_t slash = net.driver.rfind('/');
        const netlist::Instance* instance = connectivity.instance(net.driver.substr(0, slash));
        const cells::CellModel* model = instance ? modelOf(models, instance->cell) : nullptr;
        if (!model)
            throw Error(description.file, net.line, "driver " + net.driver + " has no cell model at " + models.corner);

        // the heavier edge
        double load[2] = {net.wireCapacitance(), net.wireCapacitance()};
        for (const auto& sink : net.sinks)
            if (auto at = loads.find(sink); at != loads.end())
                for (RiseFall edge : riseAndFall)
                    load[index(edge)] += at->second[index(edge)];
        double heavier = std::max(load[0], load[1]);
        if (heavier > model->topLoad) {
            char text[300];
            std::snprintf(text, sizeof text, "%s:%d: net %s loads %s (%s) with %.4g fF, over its max_capacitance of %.4g fF at %s",
                          description.file.c_str(), net.line, net.name.c_str(), net.driver.c_str(), instance->cell.c_str(),
                          heavier * 1e15, model->topLoad * 1e15, models.corner.c_str());
            messages.push_back(text);
        }
    }
    return messages;
}

}  // namespace imtau::wire
