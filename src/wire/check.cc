// Wire term against ngspice
#include "wire/check.hh"

#include "util/error.hh"
#include "util/format.hh"
#include "wire/elmore.hh"
#include "wire/ladder.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace imtau::wire {

namespace {

// The net's ladder as SPICE cards, the driver as n0, with the pin loads of one edge at the sinks
std::string network(const Net& net, RiseFall edge, const PinLoads& loads, Ladder& ladder)
{
    int count = 0;
    ladder = ladderOf(
        net, checkSections, [&](const std::string&) { return "n" + std::to_string(count++); },
        [&] { return "n" + std::to_string(count++); }, true);
    for (const auto& sink : net.sinks)
        if (auto at = loads.find(sink); at != loads.end())
            ladder.addCapacitance(ladder.nodes.at(sink), at->second[index(edge)]);

    std::string text;
    int number = 0;
    for (const auto& resistor : ladder.resistors)
        text += "r" + std::to_string(++number) + " " + resistor.from + " " + resistor.to + " " + formatNumber(resistor.ohms) + "\n";
    number = 0;
    for (const auto& [node, farads] : ladder.capacitors)
        if (farads > 0)
            text += "c" + std::to_string(++number) + " " + node + " 0 " + formatNumber(farads) + "\n";
    return text;
}

}  // namespace

bool withinWireBar(double modelled, double measured)
{
    return std::abs(modelled - measured) <= wireBar.of(measured);
}

std::map<std::string, double> loadsOf(const PinLoads& loads, RiseFall edge, const Net& net)
{
    std::map<std::string, double> farads;
    for (const auto& sink : net.sinks)
        if (auto at = loads.find(sink); at != loads.end())
            farads[sink] = at->second[index(edge)];
    return farads;
}

spice::Job checkJob(const Net& net, RiseFall edge, const PinLoads& loads, const spice::DeckTemplate& deck)
{
    Ladder ladder;
    std::string body = network(net, edge, loads, ladder);

    // a step short against the nearest sink and a window long against the farthest
    auto terms = sinkTerms(net, loadsOf(loads, edge, net), "");
    double nearest = INFINITY, farthest = 0;
    for (const auto& term : terms) {
        nearest = std::min(nearest, term.elmore);
        farthest = std::max(farthest, term.elmore);
    }
    double step = std::max({nearest / 100, farthest / 2000, 1e-16});
    double start = 1e-12, stop = start + 10 * farthest + 1e-12;

    std::string rising = edge == RiseFall::Rise ? "rise" : "fall";
    std::string measures;
    std::vector<std::string> expected;
    std::string driver = ladder.nodes.at(net.driver);
    for (size_t i = 0; i < net.sinks.size(); ++i) {
        std::string sink = ladder.nodes.at(net.sinks[i]), n = std::to_string(i);
        std::string first = edge == RiseFall::Rise ? "0.2" : "0.8", last = edge == RiseFall::Rise ? "0.8" : "0.2";
        measures += "* " + net.sinks[i] + "\n";
        measures += "meas tran delay_" + n + " trig v(" + driver + ") val=0.5 " + rising + "=1 targ v(" + sink + ") val=0.5 " + rising + "=1\n";
        measures += "meas tran slew_" + n + " trig v(" + sink + ") val=" + first + " " + rising + "=1 targ v(" + sink + ") val=" + last + " "
                    + rising + "=1\n";
        expected.push_back("delay_" + n);
        expected.push_back("slew_" + n);
    }

    std::string text = deck.render({{"net", net.name},
                                    {"edge", rising},
                                    {"driver", net.driver},
                                    {"sections", std::to_string(checkSections)},
                                    {"sinks", std::to_string(net.sinks.size())},
                                    {"driver_node", driver},
                                    {"from", edge == RiseFall::Rise ? "0" : "1"},
                                    {"to", edge == RiseFall::Rise ? "1" : "0"},
                                    {"start", formatNumber(start)},
                                    {"end", formatNumber(start + 1e-15)},
                                    {"network", body},
                                    {"step", formatNumber(step)},
                                    {"stop", formatNumber(stop)},
                                    {"measures", measures}});
    return {net.name + "/" + rising, text, expected};
}

std::vector<SinkCheck> checkNets(spice::Runner& runner, const Description& description, const std::vector<std::string>& nets,
                                 const PinLoads& loads, const spice::DeckTemplate& deck)
{
    std::vector<const Net*> chosen;
    for (const auto& name : nets) {
        const Net* net = description.net(name);
        if (!net)
            throw Error(description.file, 0, "no net " + name + " in the wire description");
        chosen.push_back(net);
    }
    if (nets.empty())
        for (const auto& net : description.nets)
            chosen.push_back(&net);

    // a net that ends only in points along the wire has nothing to measure
    chosen.erase(std::remove_if(chosen.begin(), chosen.end(), [](const Net* net) { return net->sinks.empty(); }), chosen.end());

    std::vector<spice::Job> jobs;
    for (const auto* net : chosen)
        for (RiseFall edge : riseAndFall)
            jobs.push_back(checkJob(*net, edge, loads, deck));
    auto outcomes = runner.run(jobs, "wire");

    std::vector<SinkCheck> checks;
    size_t job = 0;
    for (const auto* net : chosen)
        for (RiseFall edge : riseAndFall) {
            const auto& outcome = outcomes[job++];
            auto terms = sinkTerms(*net, loadsOf(loads, edge, *net), description.file);
            for (size_t i = 0; i < terms.size(); ++i) {
                std::string n = std::to_string(i);
                checks.push_back({net->name, terms[i].sink, edge, terms[i].delay, outcome.measures.at("delay_" + n), terms[i].slew,
                                  outcome.measures.at("slew_" + n), outcome.entry});
            }
        }
    return checks;
}

std::vector<std::string> missKeys(const SinkCheck& check, const std::string& corner)
{
    std::vector<std::string> keys;
    std::string front = "wire:" + corner + "/" + check.net + "/" + check.sink + "/";
    if (!withinWireBar(check.delay, check.measuredDelay))
        keys.push_back(front + "delay/" + nameOf(check.edge));
    if (!withinWireBar(check.slew, check.measuredSlew))
        keys.push_back(front + "slew/" + nameOf(check.edge));
    return keys;
}

namespace {

const std::string checkTitle = "# imtau wire check of ";

std::string percent(double modelled, double measured)
{
    char text[64];
    std::snprintf(text, sizeof text, "%+.2f%%", 100 * (modelled - measured) / measured);
    return text;
}

std::string picoseconds(double seconds)
{
    char text[64];
    std::snprintf(text, sizeof text, "%.4f", seconds * 1e12);
    return text;
}

}  // namespace

std::string formatCheckFile(const CheckFile& header, const std::vector<SinkCheck>& checks)
{
    std::string text = checkTitle + header.description.string() + " (sha256 " + header.digest + ") at " + header.corner + "\n";
    text += "# each sink and edge: delay and 20 to 80% slew in ps, imtau then ngspice, and the ngspice run's cache entry\n";
    for (const auto& check : checks)
        text += "sink " + check.net + " " + check.sink + " " + nameOf(check.edge) + " " + picoseconds(check.delay) + " "
                + picoseconds(check.measuredDelay) + " " + picoseconds(check.slew) + " " + picoseconds(check.measuredSlew) + " "
                + check.entry + "\n";
    for (const auto& check : checks)
        for (const auto& key : missKeys(check, header.corner)) {
            bool delay = key.find("/delay/") != std::string::npos;
            double modelled = delay ? check.delay : check.slew, measured = delay ? check.measuredDelay : check.measuredSlew;
            text += "miss " + key + "  " + (delay ? "delay " : "slew ") + picoseconds(modelled) + " ps against " + picoseconds(measured)
                    + " ps from ngspice (" + percent(modelled, measured) + ", bar 5% or 2 ps)\n";
        }
    return text;
}

CheckFile readCheckFile(const std::filesystem::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw Error(file, 0, "cannot read the wire check (run imtau wire --check)");
    CheckFile result;
    std::string text;
    if (!std::getline(in, text) || text.rfind(checkTitle, 0) != 0)
        throw Error(file, 1, "is not an imtau wire check");

    // title: description, digest and corner
    std::string rest = text.substr(checkTitle.size());
    size_t open = rest.rfind(" (sha256 "), close = rest.rfind(") at ");
    if (open == std::string::npos || close == std::string::npos || close < open)
        throw Error(file, 1, "title does not name the description, its digest and the corner");
    result.description = rest.substr(0, open);
    result.digest = rest.substr(open + 9, close - open - 9);
    result.corner = rest.substr(close + 5);

    std::set<std::string> nets;
    for (int line = 2; std::getline(in, text); ++line) {
        std::istringstream words(text);
        std::string kind, name;
        if (!(words >> kind) || kind[0] == '#')
            continue;
        if (!(words >> name))
            throw Error(file, line, "line has no net or key");
        if (kind == "sink") {
            if (nets.insert(name).second)
                result.nets.push_back(name);
        } else if (kind == "miss") {
            result.misses.push_back(name);
        } else {
            throw Error(file, line, "unknown line '" + kind + "'");
        }
    }
    if (result.nets.empty())
        throw Error(file, 0, "the wire check holds no sink");
    return result;
}

std::vector<std::string> comparePending(const std::vector<CheckFile>& checks, const std::vector<std::pair<std::string, int>>& rows,
                                        const std::string& corner)
{
    std::set<std::string> listed, missed, covered;
    for (const auto& [key, line] : rows)
        listed.insert(key);
    std::vector<std::string> problems;
    for (const auto& check : checks) {
        covered.insert(check.nets.begin(), check.nets.end());
        for (const auto& key : check.misses) {
            missed.insert(key);
            if (!listed.count(key))
                problems.push_back(key + " misses but is not listed in the pending list");
        }
    }

    // rows of this corner: wire:CORNER/NET/SINK/FIGURE/EDGE, where the sink may hold a '/'
    std::string front = "wire:" + corner + "/";
    for (const auto& [key, line] : rows) {
        if (key.rfind("wire:", 0) != 0)
            continue;
        if (key.rfind(front, 0) != 0)
            continue;
        std::string net = key.substr(front.size(), key.find('/', front.size()) - front.size());
        if (!covered.count(net))
            problems.push_back("pending row " + key + " (line " + std::to_string(line) + ") names net " + net
                               + ", which no wire check at " + corner + " covers");
        else if (!missed.count(key))
            problems.push_back("pending row " + key + " (line " + std::to_string(line) + ") no longer misses; remove it");
    }
    return problems;
}

}  // namespace imtau::wire
