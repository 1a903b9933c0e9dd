// SDF writer
#include "calc/sdf.hh"

#include <cctype>
#include <cstdio>

namespace imtau::calc {

namespace {

std::string escaped(const std::string& name)
{
    std::string text;
    for (char c : name) {
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '_')
            text += '\\';
        text += c;
    }
    return text;
}

std::string value(double seconds)
{
    char text[48];
    std::snprintf(text, sizeof text, "(%.3f)", seconds * 1e12);
    return text;
}

std::string number(double figure)
{
    char text[48];
    std::snprintf(text, sizeof text, "%.6g", figure);
    return text;
}

}  // namespace

std::string sdfName(const std::string& node)
{
    size_t slash = node.rfind('/');
    if (slash != std::string::npos)
        return escaped(node.substr(0, slash)) + "/" + escaped(node.substr(slash + 1));

    // a port bit keeps its index
    size_t open = node.rfind('[');
    if (open != std::string::npos && node.back() == ']' && open + 2 < node.size()
        && node.find_first_not_of("0123456789", open + 1) == node.size() - 1)
        return escaped(node.substr(0, open)) + node.substr(open);
    return escaped(node);
}

void writeSdf(std::ostream& out, const Timing& timing, const SdfHeader& header)
{
    // header
    out << "(DELAYFILE\n"
        << "  (SDFVERSION \"3.0\")\n"
        << "  (DESIGN \"" << header.design << "\")\n"
        << "  (VENDOR \"imtau\")\n"
        << "  (PROGRAM \"" << header.program << "\")\n"
        << "  (DIVIDER /)\n"
        << "  (VOLTAGE " << number(header.voltage) << "::" << number(header.voltage) << ")\n"
        << "  (PROCESS \"" << header.process << "\")\n"
        << "  (TEMPERATURE " << number(header.temperature) << "::" << number(header.temperature) << ")\n"
        << "  (TIMESCALE 1ps)\n";

    // wires
    out << "  (CELL\n"
        << "    (CELLTYPE \"" << header.design << "\")\n"
        << "    (INSTANCE)\n"
        << "    (DELAY\n"
        << "      (ABSOLUTE\n";
    for (const auto& link : timing.interconnects)
        out << "        (INTERCONNECT " << sdfName(link.from) << " " << sdfName(link.to) << " " << value(link.delay[0]) << " "
            << value(link.delay[1]) << ")\n";
    out << "      )\n"
        << "    )\n"
        << "  )\n";

    // cells
    for (const auto& instance : timing.instances) {
        out << "  (CELL\n"
            << "    (CELLTYPE \"" << instance.cell << "\")\n"
            << "    (INSTANCE " << escaped(instance.name) << ")\n";
        if (!instance.paths.empty()) {
            out << "    (DELAY\n"
                << "      (ABSOLUTE\n";
            for (const auto& path : instance.paths) {
                std::string from = escaped(path.from);
                if (path.inputEdge)
                    from = std::string(*path.inputEdge == RiseFall::Rise ? "(posedge " : "(negedge ") + from + ")";
                std::string entry = "(IOPATH " + from + " " + escaped(path.to) + " " + value(path.delay[0]) + " " + value(path.delay[1]) + ")";
                if (!path.condition.empty())
                    entry = "(COND " + path.condition + " " + entry + ")";
                out << "        " << entry << "\n";
            }
            out << "      )\n"
                << "    )\n";
        }
        out << "  )\n";
    }
    out << ")\n";
}

}  // namespace imtau::calc
