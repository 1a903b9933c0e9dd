// Wire description
#pragma once

#include <filesystem>
#include <string>
#include <vector>

namespace imtau::wire {

enum class Kind { Lumped, Distributed };

// One line of the description. A lumped segment is its resistance followed by its capacitance at
// the to-node; a distributed one is a uniform RC line.
struct Segment {
    std::string from, to;
    double resistance = 0;    // ohms
    double capacitance = 0;   // farads
    Kind kind = Kind::Lumped;
    int line = 0;
};

// Nodes are pins (INSTANCE/PIN), ports of the top module (a name with neither '/' nor ':') and
// points along the wire (NET:N).
enum class NodeKind { Pin, Port, Inner };
NodeKind nodeKind(const std::string& node);

// A net as a tree rooted at its driver. Segments run breadth first from the driver, in file order
// among those that leave one node, so every from-node is the driver or an earlier to-node.
struct Net {
    std::string name;
    std::string driver;
    std::vector<Segment> segments;
    std::vector<std::string> sinks;   // pin and port nodes other than the driver, in file order
    int line = 0;                     // of the net's first segment

    double wireCapacitance() const;   // farads, the segments only
};

struct Description {
    std::filesystem::path file;
    std::vector<Net> nets;   // in order of first appearance

    const Net* net(const std::string& name) const;
};

// Read a description: one segment a line, "net from to ohms femtofarads lumped|distributed", with
// '#' comments. A garbled or negative value, an unknown kind, a node reached twice or never from the
// net's first node (a loop or a second driver), or a net that starts at a point along the wire is an
// error naming the file and line.
Description readDescription(const std::filesystem::path& file);

}  // namespace imtau::wire
