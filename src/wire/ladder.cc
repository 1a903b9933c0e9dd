// RC ladder of a net
#include "wire/ladder.hh"

namespace imtau::wire {

void Ladder::addCapacitance(const std::string& node, double farads)
{
    auto [at, added] = capacitorOf_.emplace(node, capacitors.size());
    if (added)
        capacitors.push_back({node, 0});
    capacitors[at->second].second += farads;
}

Ladder ladderOf(const Net& net, int sections, const std::function<std::string(const std::string&)>& name,
                const std::function<std::string()>& fresh, bool joinShorts)
{
    Ladder ladder;
    auto nodeOf = [&](const std::string& node) {
        auto [at, added] = ladder.nodes.emplace(node, "");
        if (added)
            at->second = name(node);
        return at->second;
    };
    nodeOf(net.driver);

    for (const auto& segment : net.segments) {
        std::string from = nodeOf(segment.from);
        if (joinShorts && segment.resistance == 0) {
            ladder.nodes[segment.to] = from;
            ladder.addCapacitance(from, segment.capacitance);
            continue;
        }
        std::string to = nodeOf(segment.to);
        if (segment.kind == Kind::Lumped) {
            ladder.resistors.push_back({from, to, segment.resistance});
            ladder.addCapacitance(to, segment.capacitance);
            continue;
        }

        // π sections, half of each one's capacitance at either end
        double ohms = segment.resistance / sections, farads = segment.capacitance / sections;
        std::string at = from;
        for (int section = 1; section <= sections; ++section) {
            std::string next = section == sections ? to : fresh();
            ladder.resistors.push_back({at, next, ohms});
            ladder.addCapacitance(at, farads / 2);
            ladder.addCapacitance(next, farads / 2);
            at = next;
        }
    }
    return ladder;
}

}  // namespace imtau::wire
