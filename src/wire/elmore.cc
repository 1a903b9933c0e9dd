// Wire term of an RC tree
#include "wire/elmore.hh"

#include "util/error.hh"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>

namespace imtau::wire {

namespace {

// Node 0 is the driver and node i + 1 the to-node of segment i, which the reader put in
// breadth-first order. A distributed segment counts half its capacitance at each end, which gives
// the exact Elmore constant at every node.
struct Tree {
    std::vector<int> parentSegment;    // -1 at the driver
    std::vector<double> capacitance;   // at each node
    std::vector<double> lumped;        // of it, the lumped segments' and the pins'
    std::vector<double> downstream;    // at the node and beyond it
    std::vector<double> upstream;      // resistance from the driver
    std::vector<double> elmore;        // first moment at each node
    std::map<std::string, int> node;

    int from(const Net& net, int at) const { return node.at(net.segments[parentSegment[at]].from); }
};

Tree treeOf(const Net& net, const std::map<std::string, double>& pinCapacitance)
{
    Tree tree;
    size_t count = net.segments.size() + 1;
    tree.parentSegment.assign(count, -1);
    tree.capacitance.assign(count, 0);
    tree.lumped.assign(count, 0);
    tree.upstream.assign(count, 0);
    tree.elmore.assign(count, 0);
    tree.node[net.driver] = 0;

    // place each segment's capacitance
    for (size_t i = 0; i < net.segments.size(); ++i) {
        const Segment& segment = net.segments[i];
        int from = tree.node.at(segment.from), to = static_cast<int>(i) + 1;
        tree.node[segment.to] = to;
        tree.parentSegment[to] = static_cast<int>(i);
        tree.upstream[to] = tree.upstream[from] + segment.resistance;
        if (segment.kind == Kind::Distributed) {
            tree.capacitance[from] += segment.capacitance / 2;
            tree.capacitance[to] += segment.capacitance / 2;
        } else {
            tree.capacitance[to] += segment.capacitance;
            tree.lumped[to] += segment.capacitance;
        }
    }
    for (const auto& [name, farads] : pinCapacitance)
        if (auto at = tree.node.find(name); at != tree.node.end()) {
            tree.capacitance[at->second] += farads;
            tree.lumped[at->second] += farads;
        }

    // sum beyond each node, leaves first, then the Elmore constants from the driver out
    tree.downstream = tree.capacitance;
    for (size_t i = net.segments.size(); i-- > 0;)
        tree.downstream[tree.node.at(net.segments[i].from)] += tree.downstream[i + 1];
    for (size_t i = 0; i < net.segments.size(); ++i)
        tree.elmore[i + 1] = tree.elmore[tree.node.at(net.segments[i].from)] + net.segments[i].resistance * tree.downstream[i + 1];
    return tree;
}

// Second moment at a sink: each capacitance times its node's Elmore constant times the resistance
// it shares with the sink's path. A distributed segment's capacitance is integrated along it, with
// the Elmore constant at a fraction u of the way M + R (C (u - u^2/2) + D u), where D is the
// capacitance beyond its far end.
double secondMoment(const Net& net, const Tree& tree, const std::set<int>& path)
{
    auto shared = [&](int at) {
        while (!path.count(at))
            at = tree.from(net, at);
        return tree.upstream[at];
    };
    double moment = 0;
    for (size_t at = 0; at < tree.lumped.size(); ++at)
        moment += tree.lumped[at] * tree.elmore[at] * shared(static_cast<int>(at));
    for (size_t i = 0; i < net.segments.size(); ++i) {
        const Segment& segment = net.segments[i];
        if (segment.kind != Kind::Distributed)
            continue;
        int from = tree.node.at(segment.from), to = static_cast<int>(i) + 1;
        double r = segment.resistance, c = segment.capacitance;
        double beyond = tree.downstream[to] - c / 2, start = tree.elmore[from];
        if (path.count(to)) {
            double a = tree.upstream[from];
            moment += c * (a * start + a * r * (c / 3 + beyond / 2) + r * start / 2 + r * r * (5 * c / 24 + beyond / 3));
        } else {
            moment += shared(from) * c * (start + r * (c / 3 + beyond / 2));
        }
    }
    return moment;
}

}  // namespace

bool ordersAgree(double first, double second)
{
    return std::abs(first - second) <= ordersAgreement * std::max(std::abs(first), std::abs(second));
}

std::vector<SinkTerm> sinkTerms(const Net& net, const std::map<std::string, double>& pinCapacitance, const std::filesystem::path& file)
{
    Tree tree = treeOf(net, pinCapacitance);
    std::vector<SinkTerm> terms;
    for (const auto& sink : net.sinks) {
        SinkTerm term{sink};
        int at = tree.node.at(sink);

        // resistance on the path times the capacitance beyond it
        std::set<int> path{0};
        for (int node = at; node != 0; node = tree.from(net, node)) {
            path.insert(node);
            const Segment& segment = net.segments[tree.parentSegment[node]];
            double beyond = tree.downstream[node];
            term.elmore += segment.resistance * beyond;
            if (segment.kind == Kind::Distributed)
                term.delay += distributedCoefficient * segment.resistance * segment.capacitance
                              + lumpedCoefficient * segment.resistance * (beyond - segment.capacitance / 2);
            else
                term.delay += lumpedCoefficient * segment.resistance * beyond;
        }

        // each capacitance times the resistance shared with the sink's path
        for (size_t node = 0; node < tree.capacitance.size(); ++node) {
            int shared = static_cast<int>(node);
            while (!path.count(shared))
                shared = tree.from(net, shared);
            term.elmoreByCapacitance += tree.capacitance[node] * tree.upstream[shared];
        }

        if (!ordersAgree(term.elmore, term.elmoreByCapacitance)) {
            char text[200];
            std::snprintf(text, sizeof text, "the Elmore sums at %s disagree: %.12g s by resistance, %.12g s by capacitance",
                          sink.c_str(), term.elmore, term.elmoreByCapacitance);
            throw Error(file, net.line, "net " + net.name + ": " + text);
        }
        term.secondMoment = secondMoment(net, tree, path);
        term.slew = std::log(4.0) * std::sqrt(std::max(0.0, 2 * term.secondMoment - term.elmore * term.elmore));
        terms.push_back(term);
    }
    return terms;
}

double sinkSlew(double driverSlew, double stepSlew)
{
    return std::hypot(driverSlew, stepSlew);
}

}  // namespace imtau::wire
