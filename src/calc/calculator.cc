// Delay calculator
#include "calc/calculator.hh"

#include "netlist/connectivity.hh"
#include "util/error.hh"
#include "wire/check.hh"
#include "wire/elmore.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <deque>
#include <set>
#include <unordered_map>

namespace imtau::calc {

namespace {

using netlist::Instance;
using netlist::Terminal;

// A net with its driver, sinks and wire
struct NetTiming {
    std::string name;
    Terminal driver;
    bool driven = false;
    std::vector<Terminal> sinks;
    const wire::Net* wire = nullptr;
    Pair load{};                                    // on the driver, farads
    std::map<std::string, wire::SinkTerm> term[2];  // by sink node, for a rising and a falling signal
};

bool among(const std::vector<liberty::InputPin>& pins, const std::string& name)
{
    return std::any_of(pins.begin(), pins.end(), [&](const liberty::InputPin& pin) { return pin.name == name; });
}

const liberty::OutputPin* outputOf(const liberty::Cell& cell, const std::string& name)
{
    for (const auto& pin : cell.outputs)
        if (pin.name == name)
            return &pin;
    return nullptr;
}

std::string picoseconds(double seconds)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g ps", seconds * 1e12);
    return text;
}

std::string femtofarads(double farads)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g fF", farads * 1e15);
    return text;
}

// input edges that give an output edge through an arc of this sense
std::vector<RiseFall> inputEdges(const std::string& sense, RiseFall output)
{
    if (sense == "positive_unate")
        return {output};
    if (sense == "negative_unate")
        return {opposite(output)};
    return {RiseFall::Rise, RiseFall::Fall};
}

class Calculator {
public:
    Calculator(const netlist::Module& module, const wire::Description& description, const std::vector<liberty::Cell>& cells,
               const Settings& settings)
        : module_(module), connectivity_(module), description_(description), settings_(settings)
    {
        for (const auto& cell : cells)
            cells_.emplace(cell.name, &cell);
    }

    Timing run()
    {
        checkInstances();
        collectNets();
        loadNets();
        auto order = levelise();
        for (const auto& port : module_.ports)
            if (port.direction == netlist::Direction::Input)
                timing_.slews[port.name] = {settings_.inputSlew, settings_.inputSlew};
        for (const Instance* instance : order)
            evaluate(*instance);
        for (const auto& port : module_.ports) {
            std::string electrical = connectivity_.net(port.name);
            if (port.direction == netlist::Direction::Output && !netlist::isConstant(electrical)
                && !steady_.count(nets_.at(electrical).driver.node()))
                sinkSlew(port.name, electrical);
        }
        interconnects();
        return std::move(timing_);
    }

private:
    // "instance NAME (CELL)" after an error's own file and line, and with its line in a list
    static std::string label(const Instance& instance) { return "instance " + instance.name + " (" + instance.cell + ")"; }

    std::string where(const Instance& instance) const
    {
        return "instance " + instance.name + " (" + instance.cell + ", " + module_.file.string() + ":" + std::to_string(instance.line) + ")";
    }

    const liberty::Cell& cellOf(const Instance& instance) const { return *cells_.at(instance.cell); }

    // every cell known, every pin the cell's, every pin connected
    void checkInstances() const
    {
        for (const auto& instance : module_.instances) {
            auto found = cells_.find(instance.cell);
            if (found == cells_.end())
                throw Error(module_.file, instance.line, "instance " + instance.name + " is a " + instance.cell
                                                             + ", which imtau has not characterised (it is not in the library's cells)");
            const liberty::Cell& cell = *found->second;
            for (const auto& [pin, bit] : instance.pins)
                if (!among(cell.inputs, pin) && !outputOf(cell, pin))
                    throw Error(module_.file, instance.line, "instance " + instance.name + ": " + cell.name + " has no pin " + pin);
            for (const auto& input : cell.inputs)
                if (!instance.pins.count(input.name))
                    throw Error(module_.file, instance.line, "instance " + instance.name + " (" + cell.name + ") leaves input " + input.name
                                                                 + " unconnected");
            for (const auto& output : cell.outputs)
                if (!instance.pins.count(output.name))
                    throw Error(module_.file, instance.line, "instance " + instance.name + " (" + cell.name + ") leaves output " + output.name
                                                                 + " unconnected, so it has no load within the index");
        }
    }

    NetTiming& netOf(const std::string& electrical)
    {
        auto [at, added] = nets_.try_emplace(electrical);
        if (added) {
            at->second.name = electrical;
            netOrder_.push_back(electrical);
        }
        return at->second;
    }

    std::string describe(const Terminal& terminal) const
    {
        if (terminal.port)
            return "port " + terminal.port->name + " (" + module_.file.string() + ":" + std::to_string(terminal.port->line) + ")";
        return terminal.node() + " (" + module_.file.string() + ":" + std::to_string(terminal.instance->line) + ")";
    }

    void addDriver(NetTiming& net, const Terminal& terminal)
    {
        if (net.driven)
            throw Error(module_.file, terminal.instance ? terminal.instance->line : terminal.port->line,
                        "net " + net.name + " has two drivers, " + describe(net.driver) + " and " + describe(terminal));
        net.driver = terminal;
        net.driven = true;
    }

    // drivers and sinks of every signal net; constants drive nothing that is timed
    void collectNets()
    {
        for (const auto& port : module_.ports) {
            if (port.direction == netlist::Direction::Inout)
                throw Error(module_.file, port.line, "port " + port.name + " is an inout, which the calculator cannot time");
            std::string electrical = connectivity_.net(port.name);
            if (netlist::isConstant(electrical))
                continue;
            Terminal terminal{nullptr, &port, ""};
            if (port.direction == netlist::Direction::Input)
                addDriver(netOf(electrical), terminal);
            else
                netOf(electrical).sinks.push_back(terminal);
        }
        for (const auto& instance : module_.instances) {
            const liberty::Cell& cell = cellOf(instance);
            for (const auto& [pin, bit] : instance.pins) {
                std::string electrical = connectivity_.net(bit);
                bool output = outputOf(cell, pin) != nullptr;
                if (output && netlist::isConstant(electrical))
                    throw Error(module_.file, instance.line, "instance " + instance.name + " drives its output " + pin + " into the constant " + electrical);
                if (netlist::isConstant(electrical))
                    continue;
                Terminal terminal{&instance, nullptr, pin};
                if (output)
                    addDriver(netOf(electrical), terminal);
                else
                    netOf(electrical).sinks.push_back(terminal);
            }
        }

        // every sink needs a driver
        for (const auto& name : netOrder_) {
            const NetTiming& net = nets_.at(name);
            if (!net.driven && !net.sinks.empty())
                throw Error(module_.file, net.sinks.front().instance ? net.sinks.front().instance->line : net.sinks.front().port->line,
                            "net " + net.name + " has no driver, and " + describe(net.sinks.front()) + " reads it");
        }

        // wires of the description
        for (const auto& wire : description_.nets) {
            std::string electrical = connectivity_.net(wire.name);
            auto at = nets_.find(electrical);
            if (at == nets_.end())
                throw Error(description_.file, wire.line, "net " + wire.name + " carries no signal in " + module_.file.string());
            at->second.wire = &wire;
        }
    }

    // pin capacitance of a sink on a rising and a falling signal
    Pair pinLoad(const Terminal& terminal) const
    {
        if (terminal.port)
            return {settings_.outputLoad, settings_.outputLoad};
        for (const auto& input : cellOf(*terminal.instance).inputs)
            if (input.name == terminal.pin)
                return {input.riseCapacitance, input.fallCapacitance};
        throw Error(module_.file, terminal.instance->line, terminal.node() + " is not an input");
    }

    // load on each driver and the wire term to each sink
    void loadNets()
    {
        for (const auto& name : netOrder_) {
            NetTiming& net = nets_.at(name);
            wire::PinLoads pins;
            for (const auto& sink : net.sinks)
                pins[sink.node()] = pinLoad(sink);
            double wireCapacitance = net.wire ? net.wire->wireCapacitance() : 0;
            for (RiseFall edge : riseAndFall) {
                net.load[index(edge)] = wireCapacitance;
                for (const auto& [node, load] : pins)
                    net.load[index(edge)] += load[index(edge)];
                if (net.wire)
                    for (auto& term : wire::sinkTerms(*net.wire, wire::loadsOf(pins, edge, *net.wire), description_.file))
                        net.term[index(edge)].emplace(term.sink, term);
            }
            if (net.driven && !net.sinks.empty())
                ++(net.wire ? timing_.wiredNets : timing_.unwiredNets);
            if (net.driver.instance)
                timing_.loads[net.driver.node()] = net.load;
        }
    }

    // instances in level order; a loop is an error naming its instances
    std::vector<const Instance*> levelise()
    {
        std::unordered_map<const Instance*, std::vector<const Instance*>> fanout;
        std::unordered_map<const Instance*, size_t> waiting, level;
        for (const auto& instance : module_.instances) {
            waiting[&instance] = 0;
            for (const auto& [pin, bit] : instance.pins) {
                std::string electrical = connectivity_.net(bit);
                if (netlist::isConstant(electrical) || outputOf(cellOf(instance), pin))
                    continue;
                const NetTiming& net = nets_.at(electrical);
                if (net.driver.instance) {
                    fanout[net.driver.instance].push_back(&instance);
                    ++waiting[&instance];
                }
            }
        }

        std::deque<const Instance*> ready;
        for (const auto& instance : module_.instances)
            if (waiting[&instance] == 0) {
                ready.push_back(&instance);
                level[&instance] = 1;
            }
        std::vector<const Instance*> order;
        while (!ready.empty()) {
            const Instance* instance = ready.front();
            ready.pop_front();
            order.push_back(instance);
            timing_.levels = std::max(timing_.levels, level[instance]);
            for (const Instance* next : fanout[instance]) {
                level[next] = std::max(level[next], level[instance] + 1);
                if (--waiting[next] == 0)
                    ready.push_back(next);
            }
        }
        if (order.size() != module_.instances.size()) {
            const Instance* first = nullptr;
            for (const auto& instance : module_.instances)
                if (!first && waiting.at(&instance) > 0)
                    first = &instance;
            throw Error(module_.file, first->line, loopText(waiting));
        }
        return order;
    }

    // walk back through unfinished instances until one repeats
    std::string loopText(const std::unordered_map<const Instance*, size_t>& waiting) const
    {
        const Instance* start = nullptr;
        for (const auto& instance : module_.instances)
            if (waiting.at(&instance) > 0) {
                start = &instance;
                break;
            }
        std::vector<const Instance*> walk;
        std::set<const Instance*> seen;
        const Instance* at = start;
        while (!seen.count(at)) {
            seen.insert(at);
            walk.push_back(at);
            const Instance* previous = nullptr;
            for (const auto& [pin, bit] : at->pins) {
                std::string electrical = connectivity_.net(bit);
                if (netlist::isConstant(electrical) || outputOf(cellOf(*at), pin))
                    continue;
                const Instance* driver = nets_.at(electrical).driver.instance;
                if (driver && waiting.at(driver) > 0) {
                    previous = driver;
                    break;
                }
            }
            if (!previous)
                throw Error(module_.file, at->line, label(*at) + " waits on no unfinished driver, yet was never reached");
            at = previous;
        }
        std::string text = "combinational loop:";
        for (auto step = walk.rbegin(); step != walk.rend(); ++step) {
            text += " " + where(**step) + " drives";
            if (*step == at)
                break;
        }
        text += " " + (*walk.rbegin())->name + " again";
        return text;
    }

    // slew at a sink node after its net's wire
    Pair sinkSlew(const std::string& node, const std::string& electrical)
    {
        const NetTiming& net = nets_.at(electrical);
        const Pair& driver = timing_.slews.at(net.driver.node());
        Pair slew = driver;
        if (net.wire)
            for (RiseFall edge : riseAndFall)
                slew[index(edge)] = wire::sinkSlew(driver[index(edge)], net.term[index(edge)].at(node).slew);
        timing_.slews[node] = slew;
        return slew;
    }

    void checkSlew(const Instance& instance, const liberty::Cell& cell, const std::string& pin, RiseFall edge, double slew) const
    {
        if (slew < cell.slews.front() || slew > cell.slews.back())
            throw Error(module_.file, instance.line, label(instance) + ": input " + pin + " has a " + nameOf(edge) + " slew of "
                                                         + picoseconds(slew) + ", outside the cell's index of " + picoseconds(cell.slews.front())
                                                         + " to " + picoseconds(cell.slews.back()));
    }

    void checkLoad(const Instance& instance, const liberty::Cell& cell, const std::string& pin, RiseFall edge, double load) const
    {
        if (load < cell.loads.front() || load > cell.loads.back())
            throw Error(module_.file, instance.line, label(instance) + ": output " + pin + " carries " + femtofarads(load) + " on its "
                                                         + nameOf(edge) + " edge, outside the cell's index of " + femtofarads(cell.loads.front())
                                                         + " to " + femtofarads(cell.loads.back()));
    }

    // The arcs from one input pin to one output. Each side state's arc is unate and is evaluated at
    // the slew of the input edge that moves the output. The default arc takes, for each output edge,
    // the slowest state that gives it, and a non-unate default is written once for each input edge.
    void evaluatePin(const Instance& instance, const liberty::Cell& cell, const liberty::OutputPin& output, const std::string& pin,
                     const Pair& inputSlew, const Pair& load, InstanceDelays& delays, Pair& slew) const
    {
        const liberty::TimingArc* fallback = nullptr;
        std::vector<const liberty::TimingArc*> states;
        for (const auto& arc : output.arcs) {
            if (arc.relatedPin != pin)
                continue;
            if (arc.when.empty())
                fallback = &arc;
            else
                states.push_back(&arc);
        }
        if (!fallback)
            throw Error(module_.file, instance.line, label(instance) + ": the library has no default arc from " + pin + " to " + output.name);
        if (states.empty())
            states.push_back(fallback);

        // each side state at the slew of its own input edge
        std::vector<Iopath> conditional;
        Pair slowest[2] = {{0, 0}, {0, 0}};   // [input edge][output edge]
        bool given[2][2] = {{false, false}, {false, false}};
        for (const auto* arc : states) {
            Iopath path{pin, output.name, arc->sdfCond, std::nullopt, {0, 0}};
            for (RiseFall out : riseAndFall) {
                std::vector<RiseFall> ins = inputEdges(arc->sense, out);
                if (ins.size() != 1)
                    throw Error(module_.file, instance.line, label(instance) + ": the side-state arc from " + pin + " to " + output.name
                                                                 + " is " + arc->sense + ", not unate");
                RiseFall in = ins.front();
                double inputSlewOfEdge = inputSlew[index(in)];
                checkSlew(instance, cell, pin, in, inputSlewOfEdge);
                const auto& delayModel = out == RiseFall::Rise ? arc->cellRise : arc->cellFall;
                const auto& transitionModel = out == RiseFall::Rise ? arc->riseTransition : arc->fallTransition;
                double delay = delayModel(inputSlewOfEdge, load[index(out)]);
                path.delay[index(out)] = delay;
                slew[index(out)] = std::max(slew[index(out)], transitionModel(inputSlewOfEdge, load[index(out)]));
                slowest[index(in)][index(out)] = std::max(slowest[index(in)][index(out)], delay);
                given[index(in)][index(out)] = true;
            }
            conditional.push_back(path);
        }

        // the default arc, then the conditional ones
        if (fallback->sense == "non_unate") {
            for (RiseFall in : riseAndFall) {
                for (RiseFall out : riseAndFall)
                    if (!given[index(in)][index(out)])
                        throw Error(module_.file, instance.line, label(instance) + ": no side state of the non-unate arc from " + pin + " to "
                                                                     + output.name + " gives a " + nameOf(out) + " output for a " + nameOf(in) + " input");
                delays.paths.push_back({pin, output.name, "", in, slowest[index(in)]});
            }
        } else {
            Iopath path{pin, output.name, "", std::nullopt, {0, 0}};
            for (RiseFall out : riseAndFall)
                path.delay[index(out)] = std::max(slowest[0][index(out)], slowest[1][index(out)]);
            delays.paths.push_back(path);
        }
        if (states.front() != fallback)
            delays.paths.insert(delays.paths.end(), conditional.begin(), conditional.end());
    }

    // every arc of one instance at its own input slews and load
    void evaluate(const Instance& instance)
    {
        const liberty::Cell& cell = cellOf(instance);
        std::map<std::string, Pair> inputSlews;
        for (const auto& input : cell.inputs) {
            std::string electrical = connectivity_.net(instance.pins.at(input.name));
            if (!netlist::isConstant(electrical) && !steady_.count(nets_.at(electrical).driver.node()))
                inputSlews[input.name] = sinkSlew(instance.name + "/" + input.name, electrical);
        }

        // an instance whose inputs never switch has steady outputs and no arc to time
        if (inputSlews.empty()) {
            for (const auto& output : cell.outputs)
                steady_.insert(instance.name + "/" + output.name);
            timing_.instances.push_back({instance.name, instance.cell, {}});
            return;
        }

        InstanceDelays delays{instance.name, instance.cell, {}};
        for (const auto& output : cell.outputs) {
            std::string node = instance.name + "/" + output.name;
            const Pair& load = timing_.loads.at(node);
            for (RiseFall edge : riseAndFall)
                checkLoad(instance, cell, output.name, edge, load[index(edge)]);

            // related pins in the order of their arcs, each with its default arc first
            std::vector<std::string> related;
            for (const auto& arc : output.arcs)
                if (std::find(related.begin(), related.end(), arc.relatedPin) == related.end())
                    related.push_back(arc.relatedPin);
            Pair slew{0, 0};
            for (const auto& pin : related) {
                auto driven = inputSlews.find(pin);
                if (driven != inputSlews.end())
                    evaluatePin(instance, cell, output, pin, driven->second, load, delays, slew);
            }
            timing_.slews[node] = slew;
        }
        timing_.instances.push_back(std::move(delays));
    }

    // driver to sink pairs, input ports first, then instance outputs in netlist order
    void interconnects()
    {
        auto add = [this](const std::string& electrical) {
            const NetTiming& net = nets_.at(electrical);
            for (const auto& sink : net.sinks) {
                Interconnect link{net.driver.node(), sink.node(), {0, 0}};
                if (net.wire)
                    for (RiseFall edge : riseAndFall)
                        link.delay[index(edge)] = net.term[index(edge)].at(sink.node()).delay;
                timing_.interconnects.push_back(link);
            }
        };
        for (const auto& port : module_.ports)
            if (port.direction == netlist::Direction::Input && !netlist::isConstant(connectivity_.net(port.name)))
                add(connectivity_.net(port.name));
        for (const auto& instance : module_.instances)
            for (const auto& output : cellOf(instance).outputs) {
                std::string electrical = connectivity_.net(instance.pins.at(output.name));
                if (!netlist::isConstant(electrical))
                    add(electrical);
            }

        // keep netlist order of the instances
        std::unordered_map<std::string, size_t> position;
        for (size_t i = 0; i < module_.instances.size(); ++i)
            position[module_.instances[i].name] = i;
        std::sort(timing_.instances.begin(), timing_.instances.end(),
                  [&](const InstanceDelays& first, const InstanceDelays& second) { return position.at(first.name) < position.at(second.name); });
    }

    const netlist::Module& module_;
    netlist::Connectivity connectivity_;
    const wire::Description& description_;
    Settings settings_;
    std::unordered_map<std::string, const liberty::Cell*> cells_;
    std::unordered_map<std::string, NetTiming> nets_;
    std::vector<std::string> netOrder_;
    std::set<std::string> steady_;   // outputs of instances whose inputs are all constant
    Timing timing_;
};

}  // namespace

Timing calculate(const netlist::Module& module, const wire::Description& description, const std::vector<liberty::Cell>& cells,
                 const Settings& settings)
{
    return Calculator(module, description, cells, settings).run();
}

}  // namespace imtau::calc
