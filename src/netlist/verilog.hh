// Structural Verilog reader
#pragma once

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace imtau::netlist {

enum class Direction { Input, Output, Inout };

// One bit of a port: "adder_a[3]", or "mux_out" for a scalar
struct Port {
    std::string name;
    Direction direction = Direction::Input;
    int line = 0;   // of the direction declaration
};

struct Instance {
    std::string name;
    std::string cell;
    std::map<std::string, std::string> pins;   // pin -> net bit, "1'b0" or "1'b1"; an empty .PIN() is left out
    int line = 0;
};

// One bit of an assign statement
struct Assign {
    std::string target;
    std::string source;   // net bit, "1'b0" or "1'b1"
    int line = 0;
};

// Names are stored without the backslash and closing blank of an escaped identifier,
// so \adder.carry4 is "adder.carry4" and bit 2 of the escaped bus \adder.sum is "adder.sum[2]".
struct Module {
    std::filesystem::path file;
    std::string name;
    int line = 0;                        // of the module keyword
    std::vector<Port> ports;             // header order, the bits of each port in declared order
    std::vector<std::string> nets;       // every declared wire and port bit, in order of first declaration
    std::vector<Instance> instances;
    std::vector<Assign> assigns;

    const Instance* instance(const std::string& name) const;   // nullptr when absent
    const Port* port(const std::string& name) const;           // nullptr when absent
};

// Read one gate-level module as Yosys writes it with write_verilog -noattr. With top empty
// the file must hold exactly one module, else the module named top is read and the others
// are skipped. Anything that cannot be read is an imtau::Error naming the file and line.
Module readVerilog(const std::filesystem::path& file, const std::string& top = "");

}  // namespace imtau::netlist
