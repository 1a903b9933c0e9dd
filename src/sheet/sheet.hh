// Device sheet
#pragma once

#include "sheet/fits.hh"
#include "sheet/teaching.hh"
#include "spice/runner.hh"
#include "util/config.hh"
#include "util/provenance.hh"

#include <filesystem>
#include <map>
#include <nlohmann/json.hpp>
#include <optional>
#include <string>
#include <vector>

namespace imtau::sheet {

// Agreement of a row's two decks: a share of the primary value, or an absolute gap for thresholds.
struct Bar {
    bool relative = true;
    double limit = 0.10;
};
constexpr Bar shareBar{true, 0.10};
constexpr Bar thresholdBar{false, 0.020};

// One figure of the teaching sheet measured by two decks, SI units.
struct Row {
    std::string key;          // kprime, vt0_long, ... as in the teaching sheet reader
    double primary = 0;
    double second = 0;
    Bar bar;
    double gap = 0;           // share of the primary value, or volts
    bool met = false;
    std::string note;         // why the row misses besides its gap
    std::optional<double> teaching;
    std::optional<double> other;   // the same figure by another common definition, judged against nothing
    std::map<std::string, double> inputs;   // measured figures the two values were computed from, by name
};

// Gap between the two decks against the bar. A gap exactly at the bar meets it.
Row judge(const std::string& key, double primary, double second, Bar bar);

// Threshold against source-body bias from both decks, with the body-effect law fitted to each.
struct BodyEffect {
    std::vector<double> vsb;          // V, magnitudes
    std::vector<double> vtPrimary;    // V, magnitudes
    std::vector<double> vtSecond;
    BodyEffectFit primary, second;
    double worstGap = 0;              // V, largest |primary - second| over the sweep
    bool met = false;
    std::optional<double> teachingGamma, teachingTwoPhiF;
};

// Junction components of one deck at each reverse bias, and the law fitted to each.
struct JunctionSweep {
    std::vector<double> voltage;      // V, forward bias of the junction (zero or negative)
    std::vector<double> bottom, sidewall, gatewall;   // F/m^2, F/m, F/m
    std::vector<double> longCapacitance;              // F, the gate-edge device at twice the length
    std::vector<double> gatewallLong;                 // F/m, its gate wall, with the bottom and side wall of the split
    double shapeResidual = 0;         // worst share by which the shapes miss the three-part split
    JunctionFit bottomFit, sidewallFit, gatewallFit;
};

struct DeviceRows {
    // time unit figures: the currents of the two-point Req and the gate capacitance
    double idFullPerWidth = 0;   // A/m at VGS = VDS = VDD
    double idHalfPerWidth = 0;   // A/m at VGS = VDD, VDS = VDD/2
    double cox = 0;              // F/m^2
    double cgso = 0;             // F/m

    std::vector<Row> rows;       // judged rows in the teaching sheet's order
    BodyEffect body;
    JunctionSweep junctionPrimary, junctionSecond;

    const Row& row(const std::string& key) const;
};

struct Sheet {
    std::string corner;
    double vdd = 0;
    double temp = 0;
    DeviceRows nmos, pmos;
    Provenance madeFrom;  // process and kit; the writer takes corner, vdd and temp from above
};

// The gate wall of the split at L = 0.13 um against that of the gate-edge drain at 0.26 um, at the
// bias and deck where they differ most; the first of equal gaps stands.
Row gatewallLength(const DeviceRows& rows);

// Oxide capacitance from the gate capacitance at two lengths of one width.
double oxideCapacitance(double cggLong, double cggShort, double width, double longLength, double shortLength);

// Run every deck of the sheet for one corner and judge each row; teaching values are attached for comparison.
Sheet measureSheet(spice::Runner& runner, const CornerConfig& corner, const std::filesystem::path& decks,
                   const TeachingSheet& teaching);

// Keys of the rows that miss, as the pending list names them: sheet:CORNER/DEVICE/ROW.
std::vector<std::string> missKeys(const Sheet& sheet);

// The sheet as a table for the CI log and the user guide.
std::string formatSheet(const Sheet& sheet);

nlohmann::json toJson(const Sheet& sheet);
Sheet readSheet(const std::filesystem::path& file);
void writeSheet(const Sheet& sheet, const std::filesystem::path& file);

}  // namespace imtau::sheet
