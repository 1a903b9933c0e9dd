// SPEF writer
#include "wire/spef.hh"

#include "util/format.hh"
#include "wire/ladder.hh"

#include <cctype>
#include <map>
#include <vector>

namespace imtau::wire {

namespace {

// SPEF name of a node: INSTANCE:PIN, PORT, or NET:N for points along the wire
class NodeNames {
public:
    explicit NodeNames(const std::string& net) : net_(net) {}

    std::string of(const std::string& node)
    {
        if (auto at = names_.find(node); at != names_.end())
            return at->second;
        std::string name;
        switch (nodeKind(node)) {
        case NodeKind::Pin: {
            size_t slash = node.rfind('/');
            name = spefName(node.substr(0, slash)) + ":" + spefName(node.substr(slash + 1));
            break;
        }
        case NodeKind::Port:
            name = spefName(node);
            break;
        case NodeKind::Inner:
            name = fresh();
            break;
        }
        names_[node] = name;
        return name;
    }

    std::string fresh() { return spefName(net_) + ":" + std::to_string(++count_); }

private:
    std::string net_;
    std::map<std::string, std::string> names_;
    int count_ = 0;
};

std::string femtofarads(double farads) { return formatNumber(farads * 1e15); }

void writeNet(std::ostream& out, const Net& net)
{
    NodeNames names(net.name);
    Ladder ladder = ladderOf(
        net, spefSections, [&](const std::string& node) { return names.of(node); }, [&] { return names.fresh(); }, false);

    out << "\n*D_NET " << spefName(net.name) << " " << femtofarads(net.wireCapacitance()) << "\n";

    // A pin's direction is the cell's, a port's the module's, so an input port drives its net.
    out << "*CONN\n";
    auto connection = [&](const std::string& node, bool driver) {
        bool pin = nodeKind(node) == NodeKind::Pin;
        std::string direction = pin == driver ? "O" : "I";
        out << (pin ? "*I " : "*P ") << names.of(node) << " " << direction << "\n";
    };
    connection(net.driver, true);
    for (const auto& sink : net.sinks)
        connection(sink, false);

    out << "*CAP\n";
    int count = 0;
    for (const auto& [node, farads] : ladder.capacitors)
        if (farads > 0)
            out << ++count << " " << node << " " << femtofarads(farads) << "\n";
    out << "*RES\n";
    count = 0;
    for (const auto& resistor : ladder.resistors)
        out << ++count << " " << resistor.from << " " << resistor.to << " " << formatNumber(resistor.ohms) << "\n";
    out << "*END\n";
}

}  // namespace

std::string spefName(const std::string& name)
{
    std::string escaped;
    for (char c : name) {
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_' && c != '[' && c != ']')
            escaped += '\\';
        escaped += c;
    }
    return escaped;
}

void writeSpef(std::ostream& out, const Description& description, const std::string& design)
{
    out << "*SPEF \"IEEE 1481-1998\"\n"
        << "*DESIGN \"" << design << "\"\n"
        << "*DATE \"\"\n"
        << "*VENDOR \"imtau\"\n"
        << "*PROGRAM \"imtau wire\"\n"
        << "*VERSION \"1\"\n"
        << "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
        << "*DIVIDER /\n"
        << "*DELIMITER :\n"
        << "*BUS_DELIMITER [ ]\n"
        << "*T_UNIT 1 PS\n"
        << "*C_UNIT 1 FF\n"
        << "*R_UNIT 1 OHM\n"
        << "*L_UNIT 1 HENRY\n";
    for (const auto& net : description.nets)
        writeNet(out, net);
}

}  // namespace imtau::wire
