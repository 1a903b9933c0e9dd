// Switch model and the time unit
#include "switch/switch_model.hh"

#include "kit/netlist.hh"
#include "spice/deck_template.hh"
#include "util/error.hh"
#include "util/format.hh"

#include <cmath>
#include <cstdio>
#include <map>

namespace fs = std::filesystem;
using json = nlohmann::json;

namespace imtau::switching {

namespace {

// transient Req: the sheet's drive device, a gate step of 1 ps
constexpr double deviceWidth = 10e-6, deviceLength = 0.13e-6;
constexpr double transientLoad = 200e-15;
constexpr double stepAt = 10e-12, stepRise = 1e-12, transientStep = 0.2e-12, transientStop = 0.5e-9;
constexpr double slopeFrequency = 1e3;

// output node: a slow ramp, so the charge is quasi-static
constexpr double nodeRamp = 10e-9, nodeStep = 10e-12;

// overlap: the AC sweep in steps of VDD/24, so each transition spans an even number of them
constexpr int overlapSteps = 24;
constexpr double overlapFrequency = 1e6;

const char* const components[] = {"bottom", "sidewall", "gatewall"};

std::string number(double value) { return formatNumber(value); }

double present(const spice::Measures& measures, const std::string& name, const std::string& deck)
{
    auto found = measures.find(name);
    if (found == measures.end())
        throw Error(spice::titleLine(deck) + ": " + name + " missing");
    return found->second;
}

const sheet::JunctionFit& sheetFit(const sheet::JunctionSweep& sweep, const std::string& component)
{
    if (component == "bottom")
        return sweep.bottomFit;
    if (component == "sidewall")
        return sweep.sidewallFit;
    return sweep.gatewallFit;
}

// Forward bias of a drain junction over an output transition: the nMOS body sits at ground,
// the pMOS body at VDD.
std::pair<double, double> junctionBias(const Transition& transition, double vdd, bool isPmos)
{
    double from = isPmos ? transition.from - vdd : -transition.from;
    double to = isPmos ? transition.to - vdd : -transition.to;
    return {std::min(from, to), std::max(from, to)};
}

// Copy the junction rows of the sheet and linearise each over every transition.
std::vector<JunctionPart> junctionParts(const sheet::DeviceRows& rows, double vdd, bool isPmos)
{
    std::vector<JunctionPart> parts;
    for (const char* component : components) {
        JunctionPart part{component, sheetFit(rows.junctionPrimary, component), {}};
        for (const auto& transition : transitions(vdd)) {
            auto [low, high] = junctionBias(transition, vdd, isPmos);
            JunctionKeq keq{transition.name, low, high, keqClosedForm(part.fit, low, high), keqIntegrated(part.fit, low, high), {}};
            keq.verdict = judge(keq.closedForm, keq.integrated, keqBar);
            part.keq.push_back(keq);
        }
        parts.push_back(part);
    }
    return parts;
}

DeviceSwitch deviceSwitch(const std::string& model, const sheet::DeviceRows& rows, double vdd, bool isPmos)
{
    DeviceSwitch device;
    device.model = model;
    device.idFullPerWidth = rows.idFullPerWidth;
    device.idHalfPerWidth = rows.idHalfPerWidth;
    device.reqTwoPoint = reqTwoPoint(vdd, rows.idFullPerWidth, rows.idHalfPerWidth);
    device.cgso = rows.cgso;
    device.junctions = junctionParts(rows, vdd, isPmos);
    return device;
}

std::string geometry(const kit::Transistor& device)
{
    return "w=" + number(device.width) + " l=" + number(device.length) + " ng=" + std::to_string(device.fingers) + " ad=" +
           number(device.drainArea) + " as=" + number(device.sourceArea) + " pd=" + number(device.drainPerimeter) +
           " ps=" + number(device.sourcePerimeter) + " m=" + std::to_string(device.multiplier);
}

json verdictJson(const Verdict& verdict)
{
    return {{"model", verdict.model}, {"reference", verdict.reference}, {"gap", verdict.gap}, {"met", verdict.met}};
}

Verdict readVerdict(const json& node, const std::string& key, const fs::path& file)
{
    if (!node.contains(key) || !node[key].is_object())
        throw Error(file, 0, "missing verdict " + key);
    const json& entry = node[key];
    Verdict verdict{jsonNumber(entry, "model", file), jsonNumber(entry, "reference", file), jsonNumber(entry, "gap", file), false};
    if (!entry.contains("met") || !entry["met"].is_boolean())
        throw Error(file, 0, key + " has no met flag");
    verdict.met = entry["met"].get<bool>();
    return verdict;
}

json overlapJson(const Overlap& overlap)
{
    json kov = json::array();
    for (const auto& entry : overlap.kov)
        kov.push_back({{"transition", entry.transition}, {"v_low", entry.vLow}, {"v_high", entry.vHigh}, {"charge", entry.charge},
                       {"ac", entry.ac}, {"transient", entry.transient}, {"verdict", verdictJson(entry.verdict)}});
    return {{"width", overlap.width}, {"bias", overlap.bias}, {"capacitance", overlap.capacitance}, {"kov", kov}};
}

std::vector<double> numberList(const json& node, const std::string& key, const std::string& owner, const fs::path& file)
{
    if (!node.contains(key) || !node[key].is_array())
        throw Error(file, 0, owner + " has no list " + key);
    std::vector<double> values;
    for (const json& item : node[key]) {
        if (!item.is_number())
            throw Error(file, 0, owner + " " + key + " holds something other than a number");
        values.push_back(item.get<double>());
    }
    return values;
}

Overlap readOverlap(const json& node, const std::string& model, const fs::path& file)
{
    if (!node.contains("overlap") || !node["overlap"].is_object())
        throw Error(file, 0, model + " has no overlap");
    const json& entry = node["overlap"];
    Overlap overlap;
    overlap.width = jsonNumber(entry, "width", file);
    overlap.bias = numberList(entry, "bias", model + " overlap", file);
    overlap.capacitance = numberList(entry, "capacitance", model + " overlap", file);
    if (overlap.bias.size() != overlap.capacitance.size() || overlap.bias.size() < 3)
        throw Error(file, 0, model + " overlap needs as many capacitances as biases, at least three");
    if (!entry.contains("kov") || !entry["kov"].is_array())
        throw Error(file, 0, model + " overlap has no kov list");
    for (const json& item : entry["kov"])
        overlap.kov.push_back({jsonString(item, "transition", file), jsonNumber(item, "v_low", file), jsonNumber(item, "v_high", file),
                               jsonNumber(item, "charge", file), jsonNumber(item, "ac", file), jsonNumber(item, "transient", file),
                               readVerdict(item, "verdict", file)});
    if (overlap.kov.size() != 2 || overlap.kov[0].transition != "rise" || overlap.kov[1].transition != "fall")
        throw Error(file, 0, model + " overlap must give Kov for the rise and then the fall");
    for (const auto& kov : overlap.kov)
        if (!(kov.ac > 0) || !(kov.transient > 0) || !(kov.charge > 0))
            throw Error(file, 0, model + " Kov of the " + kov.transition + " and its charge must be positive");
    if (!(overlap.width > 0))
        throw Error(file, 0, model + " overlap width must be positive");
    return overlap;
}

json deviceJson(const DeviceSwitch& device)
{
    json junctions = json::object();
    for (const auto& part : device.junctions) {
        json keq = json::array();
        for (const auto& entry : part.keq)
            keq.push_back({{"transition", entry.transition}, {"v_low", entry.vLow}, {"v_high", entry.vHigh},
                           {"closed_form", entry.closedForm}, {"integrated", entry.integrated}, {"verdict", verdictJson(entry.verdict)}});
        junctions[part.component] = {{"cj0", part.fit.cj0}, {"phi0", part.fit.phi0}, {"m", part.fit.m}, {"keq", keq}};
    }
    return {{"id_full_per_width", device.idFullPerWidth},
            {"id_half_per_width", device.idHalfPerWidth},
            {"req_two_point", device.reqTwoPoint},
            {"three_quarter",
             {{"gds_per_width", device.gdsPerWidth}, {"idsat_per_width", device.idsatPerWidth}, {"lambda", device.lambda},
              {"req", device.reqThreeQuarter}}},
            {"transient",
             {{"load", device.transientLoad}, {"width", device.transientWidth}, {"t50", device.t50}, {"req", device.reqTransient},
              {"verdict", verdictJson(device.transient)}}},
            {"cgso", device.cgso},
            {"overlap", overlapJson(device.overlap)},
            {"junctions", junctions}};
}

DeviceSwitch readDevice(const json& root, const std::string& model, const fs::path& file)
{
    if (!root.contains(model) || !root[model].is_object())
        throw Error(file, 0, "missing device " + model);
    const json& node = root[model];
    DeviceSwitch device;
    device.model = model;
    device.idFullPerWidth = jsonNumber(node, "id_full_per_width", file);
    device.idHalfPerWidth = jsonNumber(node, "id_half_per_width", file);
    device.reqTwoPoint = jsonNumber(node, "req_two_point", file);
    device.cgso = jsonNumber(node, "cgso", file);
    if (!node.contains("three_quarter") || !node.contains("transient") || !node.contains("junctions"))
        throw Error(file, 0, model + " lacks three_quarter, transient or junctions");
    const json& quarter = node["three_quarter"];
    device.gdsPerWidth = jsonNumber(quarter, "gds_per_width", file);
    device.idsatPerWidth = jsonNumber(quarter, "idsat_per_width", file);
    device.lambda = jsonNumber(quarter, "lambda", file);
    device.reqThreeQuarter = jsonNumber(quarter, "req", file);
    const json& transient = node["transient"];
    device.transientLoad = jsonNumber(transient, "load", file);
    device.transientWidth = jsonNumber(transient, "width", file);
    device.t50 = jsonNumber(transient, "t50", file);
    device.reqTransient = jsonNumber(transient, "req", file);
    device.transient = readVerdict(transient, "verdict", file);
    device.overlap = readOverlap(node, model, file);
    for (const char* component : components) {
        if (!node["junctions"].contains(component))
            throw Error(file, 0, model + " lacks the " + std::string(component) + " junction");
        const json& entry = node["junctions"][component];
        JunctionPart part;
        part.component = component;
        part.fit.cj0 = jsonNumber(entry, "cj0", file);
        part.fit.phi0 = jsonNumber(entry, "phi0", file);
        part.fit.m = jsonNumber(entry, "m", file);
        if (!entry.contains("keq") || !entry["keq"].is_array())
            throw Error(file, 0, model + " " + component + " has no keq list");
        for (const json& item : entry["keq"])
            part.keq.push_back({jsonString(item, "transition", file), jsonNumber(item, "v_low", file), jsonNumber(item, "v_high", file),
                                jsonNumber(item, "closed_form", file), jsonNumber(item, "integrated", file),
                                readVerdict(item, "verdict", file)});
        if (part.keq.size() != 2 || part.keq[0].transition != "rise" || part.keq[1].transition != "fall")
            throw Error(file, 0, model + " " + component + " must give Keq for the rise and then the fall");
        device.junctions.push_back(part);
    }
    for (double value : {device.idFullPerWidth, device.idHalfPerWidth, device.reqTwoPoint, device.reqThreeQuarter,
                         device.reqTransient, device.cgso})
        if (!(value > 0))
            throw Error(file, 0, model + ": Req, currents and Cgso must be positive");
    return device;
}

std::string percent(double share) { return formatNumber(std::round(share * 1e4) / 1e2) + "%"; }

}  // namespace

Verdict judge(double model, double reference, double bar)
{
    if (!std::isfinite(model) || !std::isfinite(reference) || !(reference > 0))
        throw Error("a switch check needs a finite model figure and a positive reference, got " + formatNumber(model) + " and " +
                    formatNumber(reference));
    Verdict verdict{model, reference, std::abs(model - reference) / reference, false};
    verdict.met = verdict.gap <= bar;
    return verdict;
}

std::vector<Transition> transitions(double vdd) { return {{"rise", 0, vdd}, {"fall", vdd, vdd / 2}}; }

std::pair<double, double> overlapBias(const Transition& transition, double vdd, bool isPmos)
{
    double from = isPmos ? vdd - transition.from : transition.from;
    double to = isPmos ? vdd - transition.to : transition.to;
    return {std::min(from, to), std::max(from, to)};
}

double reqTwoPoint(double vdd, double idFull, double idHalf)
{
    if (!(idFull > 0) || !(idHalf > 0) || !(vdd > 0))
        throw Error("two-point Req needs positive currents and supply");
    return 0.5 * (vdd / idFull + (vdd / 2) / idHalf);
}

double reqThreeQuarter(double vdd, double idsat, double lambda)
{
    if (!(idsat > 0) || !(vdd > 0) || !(lambda >= 0) || !std::isfinite(lambda))
        throw Error("3/4 Req needs a positive IDSAT and supply and a finite lambda of zero or more, got IDSAT " + formatNumber(idsat) +
                    " and lambda " + formatNumber(lambda));
    return 0.75 * vdd / idsat * (1 - 5.0 / 6.0 * lambda * vdd);
}

double gateCapacitance(double cox, double cgso, double width, double length)
{
    return cox * width * length + 2 * cgso * width;
}

double keqClosedForm(const sheet::JunctionFit& fit, double vLow, double vHigh)
{
    double phi0 = fit.phi0, m = fit.m;
    if (!(vHigh > vLow) || !(phi0 > vHigh) || !std::isfinite(m) || !(m > 0))
        throw Error("Keq needs vLow < vHigh < phi0 and m > 0, got " + formatNumber(vLow) + ", " + formatNumber(vHigh) + ", phi0 " +
                    formatNumber(phi0) + ", m " + formatNumber(m));

    // m = 1 is the limit of the card's form
    if (std::abs(1 - m) < 1e-9)
        return phi0 / (vHigh - vLow) * std::log((phi0 - vLow) / (phi0 - vHigh));
    return -std::pow(phi0, m) / ((vHigh - vLow) * (1 - m)) * (std::pow(phi0 - vHigh, 1 - m) - std::pow(phi0 - vLow, 1 - m));
}

double keqIntegrated(const sheet::JunctionFit& fit, double vLow, double vHigh, int intervals)
{
    if (!(vHigh > vLow) || !(fit.phi0 > vHigh) || !std::isfinite(fit.m) || !(fit.m > 0))
        throw Error("Keq needs vLow < vHigh < phi0 and m > 0, got " + formatNumber(vLow) + ", " + formatNumber(vHigh) + ", phi0 " +
                    formatNumber(fit.phi0) + ", m " + formatNumber(fit.m));
    if (intervals < 2 || intervals % 2)
        throw Error("Simpson integration needs an even number of intervals, got " + std::to_string(intervals));

    // composite Simpson of Cj/Cj0
    auto law = [&fit](double v) { return std::pow(1 - v / fit.phi0, -fit.m); };
    double step = (vHigh - vLow) / intervals;
    double sum = law(vLow) + law(vHigh);
    for (int k = 1; k < intervals; ++k)
        sum += (k % 2 ? 4 : 2) * law(vLow + k * step);
    return sum * step / 3 / (vHigh - vLow);
}

double averageCapacitance(const std::vector<double>& bias, const std::vector<double>& capacitance, double vLow, double vHigh)
{
    if (bias.size() != capacitance.size() || bias.size() < 3)
        throw Error("a capacitance sweep needs as many capacitances as biases and at least three points");
    double step = (bias.back() - bias.front()) / static_cast<double>(bias.size() - 1);
    if (!(step > 0))
        throw Error("a capacitance sweep must rise in bias");
    for (size_t k = 1; k < bias.size(); ++k)
        if (std::abs(bias[k] - bias[k - 1] - step) > 1e-6 * step)
            throw Error("the capacitance sweep is not uniform at " + formatNumber(bias[k]) + " V");

    // find both ends on the sweep
    auto pointAt = [&](double voltage) {
        double position = (voltage - bias.front()) / step;
        double nearest = std::round(position);
        if (std::abs(position - nearest) > 1e-6 || nearest < 0 || nearest > static_cast<double>(bias.size() - 1))
            throw Error(formatNumber(voltage) + " V is no point of the capacitance sweep from " + formatNumber(bias.front()) + " to " +
                        formatNumber(bias.back()) + " V");
        return static_cast<size_t>(nearest);
    };
    size_t first = pointAt(vLow), last = pointAt(vHigh);
    if (!(last > first) || (last - first) % 2)
        throw Error("Simpson integration from " + formatNumber(vLow) + " to " + formatNumber(vHigh) +
                    " V needs an even number of sweep steps, got " + std::to_string(static_cast<long>(last) - static_cast<long>(first)));

    // integrate by composite Simpson
    double sum = capacitance[first] + capacitance[last];
    for (size_t k = first + 1; k < last; ++k)
        sum += ((k - first) % 2 ? 4 : 2) * capacitance[k];
    return sum / (3.0 * static_cast<double>(last - first));
}

Overlap overlapFromMeasures(const spice::Measures& ac, const std::string& acDeck, const spice::Measures& transient,
                            const std::string& transientDeck, double cgso, double width, double vdd, bool isPmos)
{
    if (!(cgso > 0) || !(width > 0))
        throw Error("Kov needs a positive Cgso and width, got " + formatNumber(cgso) + " F/m and " + formatNumber(width) + " m");
    std::string device = isPmos ? "pmos" : "nmos";
    Overlap overlap;
    overlap.width = width;

    // read the AC sweep
    for (int k = 0; ac.count("vdg[" + std::to_string(k) + "]"); ++k) {
        std::string index = "[" + std::to_string(k) + "]";
        overlap.bias.push_back(ac.at("vdg" + index));
        double capacitance = present(ac, (isPmos ? "cp" : "cn") + index, acDeck);
        if (!(capacitance > 0))
            throw Error(spice::titleLine(acDeck) + ": " + (isPmos ? "cp" : "cn") + index + " must be positive, got " +
                        formatNumber(capacitance));
        overlap.capacitance.push_back(capacitance);
    }

    // average over each transition
    double reference = cgso * width;
    for (const auto& transition : transitions(vdd)) {
        auto [low, high] = overlapBias(transition, vdd, isPmos);
        OverlapKov kov{transition.name, low, high, 0, 0, 0, {}};
        std::string charge = "q_" + kov.transition + "_" + device;
        kov.charge = std::abs(present(transient, charge, transientDeck));
        if (!(kov.charge > 0))
            throw Error(spice::titleLine(transientDeck) + ": " + charge + " must not be zero");
        kov.transient = kov.charge / (high - low) / reference;
        try {
            kov.ac = averageCapacitance(overlap.bias, overlap.capacitance, low, high) / reference;
        } catch (const Error& error) {
            throw Error(spice::titleLine(acDeck) + ": " + error.what());
        }
        kov.verdict = judge(kov.ac, kov.transient, kovBar);
        overlap.kov.push_back(kov);
    }
    return overlap;
}

const OverlapKov& DeviceSwitch::kov(const std::string& transition) const
{
    for (const auto& entry : overlap.kov)
        if (entry.transition == transition)
            return entry;
    throw Error(model + " has no Kov of the " + transition + " in the switch model");
}

const JunctionPart& DeviceSwitch::junction(const std::string& component) const
{
    for (const auto& part : junctions)
        if (part.component == component)
            return part;
    throw Error(model + " has no " + component + " junction in the switch model");
}

double drainJunction(const DeviceSwitch& device, double area, double perimeter, double width)
{
    if (!(area > 0) || !(perimeter > width) || !(width > 0))
        throw Error(device.model + ": a drain needs a positive area and a perimeter longer than its gate edge");
    auto linearised = [&](const char* component) {
        const auto& part = device.junction(component);
        return part.fit.cj0 * part.keq.front().closedForm;
    };
    return linearised("bottom") * area + linearised("sidewall") * (perimeter - width) + linearised("gatewall") * width;
}

SwitchModel buildSwitchModel(const sheet::Sheet& sheet, const fs::path& cellNetlist, const std::string& referenceCell)
{
    SwitchModel model;
    model.corner = sheet.corner;
    model.vdd = sheet.vdd;
    model.temp = sheet.temp;
    model.nmos = deviceSwitch("sg13_lv_nmos", sheet.nmos, sheet.vdd, false);
    model.pmos = deviceSwitch("sg13_lv_pmos", sheet.pmos, sheet.vdd, true);

    // Req per unit width: the currents are per metre, so the product is ohm metres
    model.reqNmos = model.nmos.reqTwoPoint;
    model.reqPmos = model.pmos.reqTwoPoint;

    // reference inverter geometry
    auto cell = kit::readSubcircuit(cellNetlist, referenceCell);
    model.referenceCell = referenceCell;
    for (const auto& device : cell.devices) {
        double width = device.width * device.multiplier;
        const auto& rows = device.isPmos() ? sheet.pmos : sheet.nmos;
        (device.isPmos() ? model.pmosWidth : model.nmosWidth) += width;
        model.cg += gateCapacitance(rows.cox, rows.cgso, width, device.length);
    }
    if (!(model.nmosWidth > 0) || !(model.pmosWidth > 0))
        throw Error(cell.file, cell.line, referenceCell + " is no inverter: it needs an nMOS and a pMOS");
    model.outputNode.cell = referenceCell;
    return model;
}

void checkSwitchModel(SwitchModel& model, spice::Runner& runner, const CornerConfig& corner, const fs::path& decks,
                      const fs::path& cellNetlist)
{
    std::map<std::string, std::string> common{{"corner", corner.process}, {"temp", number(corner.temp)}, {"vdd", number(corner.vdd)}};
    auto load = [&decks](const std::string& name) { return spice::DeckTemplate::load(decks / ("switch/" + name + ".sp")); };
    std::vector<spice::Job> jobs;

    // load discharged through each device
    auto transient = common;
    transient["label"] = "10/0.13";
    transient["width"] = number(deviceWidth);
    transient["length"] = number(deviceLength);
    transient["load"] = number(transientLoad);
    transient["half"] = number(corner.vdd / 2);
    transient["step_at"] = number(stepAt);
    transient["step_end"] = number(stepAt + stepRise);
    transient["step"] = number(transientStep);
    transient["stop"] = number(transientStop);
    jobs.push_back({"switch/req_tran", load("req_tran").render(transient), {"t50_nmos", "t50_pmos"}});

    // output slope for lambda
    auto slope = common;
    slope["label"] = "10/0.13";
    slope["width"] = number(deviceWidth);
    slope["length"] = number(deviceLength);
    slope["frequency"] = number(slopeFrequency);
    jobs.push_back({"switch/slope_ac", load("slope_ac").render(slope), {"gds_nmos", "gds_pmos"}});

    // reference inverter's drains, both channels off
    auto cell = kit::readSubcircuit(cellNetlist, model.referenceCell);
    const kit::Transistor* nmos = nullptr;
    const kit::Transistor* pmos = nullptr;
    for (const auto& device : cell.devices)
        (device.isPmos() ? pmos : nmos) = &device;
    if (cell.devices.size() != 2 || !nmos || !pmos)
        throw Error(cell.file, cell.line, model.referenceCell + " must hold exactly one nMOS and one pMOS for the output-node check");
    auto node = common;
    node["cell"] = model.referenceCell;
    node["swing"] = number(corner.vdd);
    node["ramp"] = number(nodeRamp);
    node["step"] = number(nodeStep);
    node["nmos_geometry"] = geometry(*nmos);
    node["pmos_geometry"] = geometry(*pmos);
    jobs.push_back({"switch/output_node", load("output_node").render(node),
                    {"q_node", "q_gate_nmos", "q_bulk_nmos", "q_gate_pmos", "q_bulk_pmos"}});

    // ramp both drains for the gate charge
    auto overlapRamp = common;
    overlapRamp["label"] = "10/0.13";
    overlapRamp["width"] = number(deviceWidth);
    overlapRamp["length"] = number(deviceLength);
    overlapRamp["ramp"] = number(nodeRamp);
    overlapRamp["half_time"] = number(nodeRamp / 2);
    overlapRamp["step"] = number(nodeStep);
    jobs.push_back({"switch/overlap_tran", load("overlap_tran").render(overlapRamp),
                    {"q_rise_nmos", "q_fall_nmos", "q_rise_pmos", "q_fall_pmos"}});

    // sweep both drains for the gate capacitance
    auto overlapSweep = common;
    overlapSweep["label"] = "10/0.13";
    overlapSweep["width"] = number(deviceWidth);
    overlapSweep["length"] = number(deviceLength);
    overlapSweep["points"] = std::to_string(overlapSteps + 1);
    overlapSweep["bias_step"] = number(corner.vdd / overlapSteps);
    overlapSweep["frequency"] = number(overlapFrequency);
    jobs.push_back({"switch/overlap_ac", load("overlap_ac").render(overlapSweep),
                    spice::sweepNames({"vdg", "cn", "cp"}, overlapSteps + 1)});

    auto outcomes = runner.run(jobs, "switch");

    // Req from the discharge, and the 3/4 approximation
    for (auto [device, name] : {std::pair{&model.nmos, "nmos"}, std::pair{&model.pmos, "pmos"}}) {
        device->transientLoad = transientLoad;
        device->transientWidth = deviceWidth;
        device->t50 = spice::positiveMeasure(outcomes[0].measures, std::string("t50_") + name, jobs[0].name);
        device->reqTransient = device->t50 / (0.69 * transientLoad) * deviceWidth;
        device->transient = judge(device->reqTwoPoint, device->reqTransient, transientBar);

        device->gdsPerWidth = spice::positiveMeasure(outcomes[1].measures, std::string("gds_") + name, jobs[1].name) / deviceWidth;
        device->idsatPerWidth = device->idFullPerWidth - device->gdsPerWidth * corner.vdd;
        if (!(device->idsatPerWidth > 0))
            throw Error(jobs[1].name + ": " + device->model + " output slope " + formatNumber(device->gdsPerWidth) +
                        " S/m leaves no IDSAT below ID(VDD) " + formatNumber(device->idFullPerWidth) + " A/m");
        device->lambda = device->gdsPerWidth / device->idsatPerWidth;
        device->reqThreeQuarter = reqThreeQuarter(corner.vdd, device->idsatPerWidth, device->lambda);
    }

    // take Kov of each device from both decks
    for (auto [device, isPmos] : {std::pair{&model.nmos, false}, std::pair{&model.pmos, true}})
        device->overlap = overlapFromMeasures(outcomes[4].measures, jobs[4].name, outcomes[3].measures, jobs[3].name, device->cgso,
                                              deviceWidth, corner.vdd, isPmos);

    // output node: prediction against the charge over the swing
    const auto& measures = outcomes[2].measures;
    const std::string& deck = jobs[2].name;
    OutputNode& output = model.outputNode;
    output.junctionNmos = drainJunction(model.nmos, nmos->drainArea * nmos->multiplier, nmos->drainPerimeter * nmos->multiplier,
                                        nmos->width * nmos->multiplier);
    output.junctionPmos = drainJunction(model.pmos, pmos->drainArea * pmos->multiplier, pmos->drainPerimeter * pmos->multiplier,
                                        pmos->width * pmos->multiplier);
    output.overlapNmos = model.nmos.kov("rise").ac * model.nmos.cgso * nmos->width * nmos->multiplier;
    output.overlapPmos = model.pmos.kov("rise").ac * model.pmos.cgso * pmos->width * pmos->multiplier;
    output.bulkNmos = spice::measureMagnitude(measures, "q_bulk_nmos", deck) / corner.vdd;
    output.bulkPmos = spice::measureMagnitude(measures, "q_bulk_pmos", deck) / corner.vdd;
    output.gateNmos = spice::measureMagnitude(measures, "q_gate_nmos", deck) / corner.vdd;
    output.gatePmos = spice::measureMagnitude(measures, "q_gate_pmos", deck) / corner.vdd;
    double simulated = spice::measureMagnitude(measures, "q_node", deck) / corner.vdd;
    output.junctions = judge(output.junctionNmos + output.junctionPmos, output.bulkNmos + output.bulkPmos, outputNodeBar);
    output.total = judge(output.junctionNmos + output.junctionPmos + output.overlapNmos + output.overlapPmos, simulated, outputNodeBar);
}

double tp0(const SwitchModel& model, RiseFall edge)
{
    double req = edge == RiseFall::Fall ? model.reqNmos / model.nmosWidth : model.reqPmos / model.pmosWidth;
    return 0.69 * req * model.cg;
}

std::vector<std::string> missKeys(const SwitchModel& model)
{
    std::vector<std::string> keys;
    std::string corner = "switch:" + model.corner + "/";
    for (const auto* device : {&model.nmos, &model.pmos}) {
        if (!device->transient.met)
            keys.push_back(corner + device->model + "/req_transient");
        for (const auto& kov : device->overlap.kov)
            if (!kov.verdict.met) {
                keys.push_back(corner + device->model + "/kov");
                break;
            }
        for (const auto& part : device->junctions)
            for (const auto& keq : part.keq)
                if (!keq.verdict.met) {
                    keys.push_back(corner + device->model + "/keq_" + part.component);
                    break;
                }
    }
    if (!model.outputNode.junctions.met)
        keys.push_back(corner + model.outputNode.cell + "/output_node_junctions");
    if (!model.outputNode.total.met)
        keys.push_back(corner + model.outputNode.cell + "/output_node");
    return keys;
}

std::string formatSwitchModel(const SwitchModel& model)
{
    std::string text;
    char line[256];
    auto add = [&](const char* format, auto... values) {
        std::snprintf(line, sizeof line, format, values...);
        text += line;
    };
    auto mark = [](const Verdict& verdict) { return verdict.met ? "met" : "MISS"; };

    add("  %-13s %12s %12s %12s %8s %8s %10s\n", "device", "Req 2-point", "Req 3/4", "Req tran", "gap", "bar", "lambda");
    for (const auto* device : {&model.nmos, &model.pmos})
        add("  %-13s %12.5g %12.5g %12.5g %7.2f%% %7.0f%% %10.4g  %s\n", device->model.c_str(), device->reqTwoPoint * 1e6,
            device->reqThreeQuarter * 1e6, device->reqTransient * 1e6, device->transient.gap * 100, transientBar * 100,
            device->lambda, mark(device->transient));
    add("  (Req in ohm um; transient: %.0f fF discharged through W/L 10/0.13, gap against the transient; lambda in 1/V)\n",
        transientLoad * 1e15);

    add("  %-13s %-9s %-5s %10s %8s %8s %12s %12s %9s\n", "device", "junction", "edge", "Cj0", "phi0 V", "m", "Keq closed", "Keq Simpson",
        "gap");
    for (const auto* device : {&model.nmos, &model.pmos})
        for (const auto& part : device->junctions)
            for (const auto& keq : part.keq)
                add("  %-13s %-9s %-5s %10.4g %8.4g %8.4g %12.6f %12.6f %8.1e  %s\n", device->model.c_str(), part.component.c_str(),
                    keq.transition.c_str(), part.fit.cj0 * (part.component == "bottom" ? 1e3 : 1e9), part.fit.phi0, part.fit.m,
                    keq.closedForm, keq.integrated, keq.verdict.gap, mark(keq.verdict));
    add("  (Cj0 in fF/um2 for the bottom and fF/um for the walls; rise is 0 to VDD, fall VDD to VDD/2 at the output)\n");

    add("  %-13s %10s %-5s %12s %10s %10s %9s %8s\n", "device", "Cgso", "edge", "|VDG| V", "Kov AC", "Kov tran", "gap", "bar");
    for (const auto* device : {&model.nmos, &model.pmos})
        for (const auto& kov : device->overlap.kov)
            add("  %-13s %10.4g %-5s %5.3g to %-3.3g %10.5f %10.5f %9.1e %7.0f%%  %s\n", device->model.c_str(), device->cgso * 1e9,
                kov.transition.c_str(), kov.vLow, kov.vHigh, kov.ac, kov.transient, kov.verdict.gap, kovBar * 100,
                mark(kov.verdict));
    add("  (Cgso in fF/um; Kov linearises the overlap over each transition, the AC figure feeds the model and the gap is\n"
        "   against the gate charge of a %.0f ns drain ramp on W/L 10/0.13)\n",
        nodeRamp * 1e9);

    const auto& node = model.outputNode;
    add("  %s output node over 0 to %.3g V, fF: junctions %.4g + %.4g, overlap Kov Cgso W %.4g + %.4g (nMOS + pMOS)\n", node.cell.c_str(),
        model.vdd, node.junctionNmos * 1e15, node.junctionPmos * 1e15, node.overlapNmos * 1e15, node.overlapPmos * 1e15);
    add("    simulated, fF: bulk %.4g + %.4g, gate %.4g + %.4g\n", node.bulkNmos * 1e15, node.bulkPmos * 1e15, node.gateNmos * 1e15,
        node.gatePmos * 1e15);
    add("    junctions %.4g fF against bulk charge %.4g fF: %s of %s  %s\n", node.junctions.model * 1e15, node.junctions.reference * 1e15,
        percent(node.junctions.gap).c_str(), percent(outputNodeBar).c_str(), mark(node.junctions));
    add("    node %.4g fF predicted against %.4g fF simulated: %s of %s  %s\n", node.total.model * 1e15, node.total.reference * 1e15,
        percent(node.total.gap).c_str(), percent(outputNodeBar).c_str(), mark(node.total));
    return text;
}

void writeSwitchModel(const SwitchModel& model, const fs::path& file)
{
    const auto& node = model.outputNode;
    writeJson(file, json{{"generator", "imtau switch"},
                         {"units", "SI (ohm m, A/m, S/m, m, F, F/m2, F/m, V, s, C)"},
                         {"made_from", toJson(model.madeFrom, model.corner, model.vdd, model.temp)},
                         {"req_two_point", {{"sg13_lv_nmos", model.reqNmos}, {"sg13_lv_pmos", model.reqPmos}}},
                         {"reference_inverter",
                          {{"cell", model.referenceCell}, {"nmos_width", model.nmosWidth}, {"pmos_width", model.pmosWidth}, {"cg", model.cg}}},
                         {"devices", {{"sg13_lv_nmos", deviceJson(model.nmos)}, {"sg13_lv_pmos", deviceJson(model.pmos)}}},
                         {"output_node",
                          {{"cell", node.cell},
                           {"junction_nmos", node.junctionNmos},
                           {"junction_pmos", node.junctionPmos},
                           {"overlap_nmos", node.overlapNmos},
                           {"overlap_pmos", node.overlapPmos},
                           {"bulk_nmos", node.bulkNmos},
                           {"bulk_pmos", node.bulkPmos},
                           {"gate_nmos", node.gateNmos},
                           {"gate_pmos", node.gatePmos},
                           {"junctions", verdictJson(node.junctions)},
                           {"total", verdictJson(node.total)}}},
                         {"misses", missKeys(model)}});
}

SwitchModel readSwitchModel(const fs::path& file)
{
    json root = readJson(file);
    SwitchModel model;
    model.madeFrom = readProvenance(root, file);
    model.corner = model.madeFrom.corner.name;
    model.vdd = model.madeFrom.corner.vdd;
    model.temp = model.madeFrom.corner.temp;
    if (!root.contains("req_two_point") || !root.contains("reference_inverter") || !root.contains("devices") ||
        !root.contains("output_node"))
        throw Error(file, 0, "missing req_two_point, reference_inverter, devices or output_node");
    model.reqNmos = jsonNumber(root["req_two_point"], "sg13_lv_nmos", file);
    model.reqPmos = jsonNumber(root["req_two_point"], "sg13_lv_pmos", file);
    const json& inverter = root["reference_inverter"];
    model.referenceCell = jsonString(inverter, "cell", file);
    model.nmosWidth = jsonNumber(inverter, "nmos_width", file);
    model.pmosWidth = jsonNumber(inverter, "pmos_width", file);
    model.cg = jsonNumber(inverter, "cg", file);
    for (double value : {model.vdd, model.reqNmos, model.reqPmos, model.nmosWidth, model.pmosWidth, model.cg})
        if (!(value > 0))
            throw Error(file, 0, "switch model figures must be positive");

    model.nmos = readDevice(root["devices"], "sg13_lv_nmos", file);
    model.pmos = readDevice(root["devices"], "sg13_lv_pmos", file);
    if (model.nmos.reqTwoPoint != model.reqNmos || model.pmos.reqTwoPoint != model.reqPmos)
        throw Error(file, 0, "req_two_point disagrees with the devices' own Req");

    const json& node = root["output_node"];
    OutputNode& output = model.outputNode;
    output.cell = jsonString(node, "cell", file);
    output.junctionNmos = jsonNumber(node, "junction_nmos", file);
    output.junctionPmos = jsonNumber(node, "junction_pmos", file);
    output.overlapNmos = jsonNumber(node, "overlap_nmos", file);
    output.overlapPmos = jsonNumber(node, "overlap_pmos", file);
    output.bulkNmos = jsonNumber(node, "bulk_nmos", file);
    output.bulkPmos = jsonNumber(node, "bulk_pmos", file);
    output.gateNmos = jsonNumber(node, "gate_nmos", file);
    output.gatePmos = jsonNumber(node, "gate_pmos", file);
    output.junctions = readVerdict(node, "junctions", file);
    output.total = readVerdict(node, "total", file);
    if (model.madeFrom.cells != std::vector<std::string>{model.referenceCell})
        throw Error(file, 0, "made_from must list the reference inverter " + model.referenceCell + " alone");
    return model;
}

}  // namespace imtau::switching
