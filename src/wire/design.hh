// Wires of a gate-level netlist
#pragma once

#include "cells/cell_model.hh"
#include "netlist/verilog.hh"
#include "wire/check.hh"
#include "wire/description.hh"

#include <string>
#include <vector>

namespace imtau::wire {

// Check every net of the description against the netlist and give the pin load of each sink for
// both edges, from the model files. A net, instance, pin or port that the netlist does not have,
// a driver that is not an output pin or input port, a sink that is not an input pin or output port,
// a pin on another net, or a pin of the net that the description leaves out is an error naming the
// description's file and line. Each output port carries outputLoad (farads) on both edges.
PinLoads designLoads(const Description& description, const netlist::Module& module, const cells::CellModels& models,
                     double outputLoad);

// Nets whose load (wire and sink pins, on the heavier edge) exceeds the max_capacitance of their
// driver, the top load of its cell's model, one message each. Input ports have no limit.
std::vector<std::string> overloadedNets(const Description& description, const netlist::Module& module,
                                        const cells::CellModels& models, const PinLoads& loads);

}  // namespace imtau::wire
