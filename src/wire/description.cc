// Wire description
#include "wire/description.hh"

#include "util/error.hh"

#include <cmath>
#include <cstdlib>
#include <deque>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace imtau::wire {

namespace {

double value(const std::filesystem::path& file, int line, const std::string& text, const std::string& what, double unit)
{
    char* end = nullptr;
    double number = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(number))
        throw Error(file, line, "cannot read " + what + " '" + text + "' as a number");
    if (number < 0)
        throw Error(file, line, "negative " + what + " " + text);
    return number * unit;
}

Kind kindOf(const std::filesystem::path& file, int line, const std::string& text)
{
    if (text == "lumped")
        return Kind::Lumped;
    if (text == "distributed")
        return Kind::Distributed;
    throw Error(file, line, "unknown segment kind '" + text + "' (lumped or distributed)");
}

// Order the segments from the driver outwards, checking that they form one tree.
void makeTree(const std::filesystem::path& file, Net& net)
{
    std::map<std::string, const Segment*> reachedBy;
    for (const auto& segment : net.segments) {
        if (segment.from == segment.to)
            throw Error(file, segment.line, "segment of net " + net.name + " starts and ends at " + segment.from);
        auto [at, fresh] = reachedBy.emplace(segment.to, &segment);
        if (!fresh)
            throw Error(file, segment.line, "node " + segment.to + " of net " + net.name + " is also reached on line "
                                                + std::to_string(at->second->line) + ", so the net is not a tree");
    }

    // the driver is the one node that no segment reaches
    std::vector<const Segment*> starts;
    for (const auto& segment : net.segments)
        if (!reachedBy.count(segment.from)) {
            bool seen = false;
            for (const auto* start : starts)
                seen |= start->from == segment.from;
            if (!seen)
                starts.push_back(&segment);
        }
    if (starts.empty())
        throw Error(file, net.line, "net " + net.name + " has no driver: every node is reached by a segment, so its segments form a loop");
    if (starts.size() > 1)
        throw Error(file, starts[1]->line, "node " + starts[1]->from + " of net " + net.name + " has no path to the driver "
                                                + starts[0]->from + " (line " + std::to_string(starts[0]->line) + ")");
    net.driver = starts[0]->from;
    if (nodeKind(net.driver) == NodeKind::Inner)
        throw Error(file, starts[0]->line, "net " + net.name + " starts at " + net.driver
                                               + ", a point along the wire; it must start at its driver pin or input port");

    // breadth first from the driver, keeping file order among the segments of a node
    std::vector<Segment> ordered;
    std::set<std::string> reached{net.driver};
    std::deque<std::string> front{net.driver};
    while (!front.empty()) {
        std::string node = front.front();
        front.pop_front();
        for (const auto& segment : net.segments)
            if (segment.from == node) {
                ordered.push_back(segment);
                reached.insert(segment.to);
                front.push_back(segment.to);
            }
    }
    for (const auto& segment : net.segments)
        if (!reached.count(segment.from))
            throw Error(file, segment.line, "node " + segment.from + " of net " + net.name + " has no path to the driver " + net.driver
                                                + "; its segments form a loop");
    net.segments = std::move(ordered);

    for (const auto& segment : net.segments)
        if (nodeKind(segment.to) != NodeKind::Inner)
            net.sinks.push_back(segment.to);
}

}  // namespace

NodeKind nodeKind(const std::string& node)
{
    if (node.find('/') != std::string::npos)
        return NodeKind::Pin;
    size_t colon = node.rfind(':');
    if (colon != std::string::npos && colon > 0 && colon + 1 < node.size()
        && node.find_first_not_of("0123456789", colon + 1) == std::string::npos)
        return NodeKind::Inner;
    return NodeKind::Port;
}

double Net::wireCapacitance() const
{
    double total = 0;
    for (const auto& segment : segments)
        total += segment.capacitance;
    return total;
}

const Net* Description::net(const std::string& name) const
{
    for (const auto& net : nets)
        if (net.name == name)
            return &net;
    return nullptr;
}

Description readDescription(const std::filesystem::path& file)
{
    std::ifstream in(file);
    if (!in)
        throw Error(file, 0, "cannot read the wire description");
    Description description;
    description.file = file;
    std::map<std::string, size_t> byName;
    std::string text;
    for (int line = 1; std::getline(in, text); ++line) {
        if (size_t hash = text.find('#'); hash != std::string::npos)
            text.erase(hash);
        std::istringstream words(text);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;
        if (fields.size() != 6)
            throw Error(file, line, "a segment has 6 fields (net, from, to, ohms, femtofarads, lumped or distributed), not "
                                        + std::to_string(fields.size()));

        // one segment
        Segment segment{fields[1], fields[2], value(file, line, fields[3], "resistance", 1),
                        value(file, line, fields[4], "capacitance", 1e-15), kindOf(file, line, fields[5]), line};
        if (fields[0].find('/') != std::string::npos)
            throw Error(file, line, "net name " + fields[0] + " contains '/', which separates an instance from its pin");
        auto [at, fresh] = byName.emplace(fields[0], description.nets.size());
        if (fresh)
            description.nets.push_back({fields[0], "", {}, {}, line});
        description.nets[at->second].segments.push_back(segment);
    }
    if (description.nets.empty())
        throw Error(file, 0, "the wire description has no segment");

    // each net a tree, each pin and port on one net
    std::map<std::string, std::pair<std::string, int>> owner;
    for (auto& net : description.nets) {
        makeTree(file, net);
        std::vector<std::pair<std::string, int>> ends{{net.driver, net.segments.front().line}};
        for (const auto& segment : net.segments)
            if (nodeKind(segment.to) != NodeKind::Inner)
                ends.push_back({segment.to, segment.line});
        for (const auto& [node, line] : ends) {
            auto [at, fresh] = owner.emplace(node, std::make_pair(net.name, line));
            if (!fresh && at->second.first != net.name)
                throw Error(file, line, node + " is on net " + net.name + " and on net " + at->second.first + " (line "
                                            + std::to_string(at->second.second) + ")");
        }
    }
    return description;
}

}  // namespace imtau::wire
