// Switch model and the time unit
#pragma once

#include "sheet/sheet.hh"
#include "spice/runner.hh"
#include "util/config.hh"
#include "util/provenance.hh"
#include "util/rise_fall.hh"

#include <filesystem>
#include <string>
#include <utility>
#include <vector>

namespace imtau::switching {

// Bars of the switch model's second simulations, each a share of the simulated figure
constexpr double transientBar = 0.10;
constexpr double keqBar = 0.01;
constexpr double outputNodeBar = 0.20;
constexpr double kovBar = 0.10;

// Gap of a model figure from its simulated reference, as a share of the reference.
// A gap exactly at the bar meets it.
struct Verdict {
    double model = 0;
    double reference = 0;
    double gap = 0;
    bool met = false;
};
Verdict judge(double model, double reference, double bar);

// Output-node transitions of the formula card, in volts of the output
struct Transition {
    const char* name;
    double from, to;
};
std::vector<Transition> transitions(double vdd);

// Keq of one junction component over one transition of its forward bias (vLow < vHigh <= 0)
struct JunctionKeq {
    std::string transition;
    double vLow = 0, vHigh = 0;
    double closedForm = 0;
    double integrated = 0;
    Verdict verdict;   // closed form against the integral
};

struct JunctionPart {
    std::string component;   // bottom, sidewall, gatewall
    sheet::JunctionFit fit;  // of the sheet's primary deck
    std::vector<JunctionKeq> keq;
};

// Drain-to-gate voltage of an off device over an output transition, as (low, high). The nMOS gate
// sits at ground and the pMOS gate at VDD, so the pMOS sees VDD less the output.
std::pair<double, double> overlapBias(const Transition& transition, double vdd, bool isPmos);

// Kov of the gate-drain overlap over one output transition: the average gate capacitance while the
// drain moves, over Cgso. The AC figure feeds the model and is judged against the transient one.
struct OverlapKov {
    std::string transition;
    double vLow = 0, vHigh = 0;   // V, drain away from the gate
    double charge = 0;            // C, at the gate over the transition
    double ac = 0;
    double transient = 0;
    Verdict verdict;              // AC against transient
};

struct Overlap {
    double width = 0;                  // m, the sheet's 10/0.13 device
    std::vector<double> bias;          // V, drain away from the gate
    std::vector<double> capacitance;   // F, at the gate by AC
    std::vector<OverlapKov> kov;       // rise, then fall
};

struct DeviceSwitch {
    std::string model;              // sg13_lv_nmos
    double idFullPerWidth = 0;      // A/m at VGS = VDS = VDD
    double idHalfPerWidth = 0;      // A/m at VGS = VDD, VDS = VDD/2
    double reqTwoPoint = 0;         // ohm m

    // 3/4 approximation from the tangent at VDS = VDD
    double gdsPerWidth = 0;         // S/m
    double idsatPerWidth = 0;       // A/m, ID(VDD) less gds VDD
    double lambda = 0;              // 1/V
    double reqThreeQuarter = 0;     // ohm m

    // second simulation: load discharged through the device
    double transientLoad = 0;       // F
    double transientWidth = 0;      // m
    double t50 = 0;                 // s
    double reqTransient = 0;        // ohm m
    Verdict transient;              // two-point against transient

    double cgso = 0;                // F/m
    Overlap overlap;
    std::vector<JunctionPart> junctions;

    const JunctionPart& junction(const std::string& component) const;
    const OverlapKov& kov(const std::string& transition) const;
};

// Output-node capacitance of the reference inverter over 0 to VDD, predicted and simulated
struct OutputNode {
    std::string cell;
    double junctionNmos = 0, junctionPmos = 0;   // F, Keq times the drain terms
    double overlapNmos = 0, overlapPmos = 0;     // F, Kov of the rise times Cgso times the width
    double bulkNmos = 0, bulkPmos = 0;           // F, simulated charge over swing at each bulk
    double gateNmos = 0, gatePmos = 0;           // F, simulated charge over swing at each gate
    Verdict junctions;                           // junction terms against the bulk charge
    Verdict total;                               // prediction against the node charge
};

struct SwitchModel {
    std::string corner;
    double vdd = 0;
    double temp = 0;
    double reqNmos = 0;          // ohm metres, two-point Req times width
    double reqPmos = 0;
    std::string referenceCell;   // sg13g2_inv_2
    double nmosWidth = 0;        // metres, all fingers
    double pmosWidth = 0;
    double cg = 0;               // farads, input capacitance of the reference inverter

    DeviceSwitch nmos, pmos;
    OutputNode outputNode;
    Provenance madeFrom;  // process, kit and sheet.json; the writer takes corner, vdd and temp from above
};

// Two-point Req of the formula card from the currents at VDS = VDD and VDS = VDD/2.
double reqTwoPoint(double vdd, double idFull, double idHalf);

// 3/4 Req of the formula card, 3/4 VDD/IDSAT (1 - 5/6 lambda VDD).
double reqThreeQuarter(double vdd, double idsat, double lambda);

// Cox * W * L + 2 * Cgso * W for one transistor.
double gateCapacitance(double cox, double cgso, double width, double length);

// Keq of Cj0 / (1 - V/phi0)^m over [vLow, vHigh] by the formula card's closed form, and by
// composite Simpson integration of the law over the given number of intervals.
double keqClosedForm(const sheet::JunctionFit& fit, double vLow, double vHigh);
double keqIntegrated(const sheet::JunctionFit& fit, double vLow, double vHigh, int intervals = 200);

// Average of a sampled capacitance over [vLow, vHigh] by composite Simpson. Both ends must be points
// of a uniform sweep and an even number of steps apart.
double averageCapacitance(const std::vector<double>& bias, const std::vector<double>& capacitance, double vLow, double vHigh);

// Overlap of one device from the AC sweep (vdg[k] with cn[k] or cp[k]) and the transient gate charges
// (q_TRANSITION_nmos or _pmos) of a device of the given width. A figure that is missing or not
// positive is an error naming its deck.
Overlap overlapFromMeasures(const spice::Measures& ac, const std::string& acDeck, const spice::Measures& transient,
                            const std::string& transientDeck, double cgso, double width, double vdd, bool isPmos);

// Junction charge of one drain over 0 to VDD, Keq times each term of its geometry: bottom by the drain
// area, side wall by the perimeter less the gate edge, gate wall by the gate edge (the width).
double drainJunction(const DeviceSwitch& device, double area, double perimeter, double width);

// Req, Cg and Keq from the sheet, with the reference inverter's geometry from its netlist.
SwitchModel buildSwitchModel(const sheet::Sheet& sheet, const std::filesystem::path& cellNetlist, const std::string& referenceCell);

// Run the second simulations (transient Req, output slope, output node) and judge them.
void checkSwitchModel(SwitchModel& model, spice::Runner& runner, const CornerConfig& corner, const std::filesystem::path& decks,
                      const std::filesystem::path& cellNetlist);

// The time unit of an output edge: 0.69 Req Cg, with the falling edge pulled down by the nMOS and
// the rising edge pulled up by the pMOS of the reference inverter. Every consumer calls this.
double tp0(const SwitchModel& model, RiseFall edge);

// Keys of the checks that miss, as the pending list names them: switch:CORNER/DEVICE/CHECK.
std::vector<std::string> missKeys(const SwitchModel& model);

// The switch model as a table for the CI log and the user guide.
std::string formatSwitchModel(const SwitchModel& model);

void writeSwitchModel(const SwitchModel& model, const std::filesystem::path& file);
SwitchModel readSwitchModel(const std::filesystem::path& file);

}  // namespace imtau::switching
