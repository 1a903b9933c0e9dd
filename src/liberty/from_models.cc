// Liberty cells evaluated from the fitted models
#include "liberty/from_models.hh"

#include "cells/grid.hh"
#include "kit/lef.hh"
#include "util/error.hh"

#include <algorithm>
#include <cstdio>
#include <map>
#include <memory>

namespace imtau::liberty {

namespace {

using cells::EdgeFit;

// An error that names the model file, when the models were read from one
Error located(const std::filesystem::path& file, const std::string& what)
{
    return file.empty() ? Error(what) : Error(file, 0, what);
}

// One table of an arc edge. Its errors name the model file and the table, and a transition
// table must give a positive slew wherever it is evaluated.
Model figure(const EdgeFit& fit, double unit, double cin, const std::string& where, const std::filesystem::path& file, bool transition)
{
    std::shared_ptr<const cells::EdgeEvaluator> evaluator;
    try {
        evaluator = std::make_shared<const cells::EdgeEvaluator>(fit, unit, cin);
    } catch (const std::exception& problem) {
        throw located(file, where + ": " + problem.what());
    }
    return [evaluator, where, file, transition](double slew, double load) {
        double value = 0;
        try {
            value = (*evaluator)(slew, load);
        } catch (const std::exception& problem) {
            throw located(file, where + ": " + problem.what());
        }
        if (transition && !(value > 0)) {
            char text[160];
            std::snprintf(text, sizeof text, " gives a slew of %.6g ps at an input slew of %.6g ps and a load of %.6g fF, and a slew must be positive",
                          value * 1e12, slew * 1e12, load * 1e15);
            throw located(file, where + text);
        }
        return value;
    };
}

// The default arc of a pin pair takes the slowest side state at each point.
Model slowest(std::vector<Model> models)
{
    if (models.size() == 1)
        return models.front();
    return [models](double slew, double load) {
        double worst = -INFINITY;
        for (const auto& model : models)
            worst = std::max(worst, model(slew, load));
        return worst;
    };
}

std::string worstText(const cells::EdgeModel& edge)
{
    char text[256];
    std::snprintf(text, sizeof text, "hold-out worst %.2f of the model's share for delay (at %s), %.2f for transition (at %s)",
                  edge.delayWorst, edge.delayWhere.c_str(), edge.transitionWorst, edge.transitionWhere.c_str());
    return text;
}

}  // namespace

InputPin inputPin(const cells::CellModel& model, const std::string& pin)
{
    InputPin input{pin, 0, 0};
    int count = 0;
    for (const auto& arc : model.arcs)
        if (arc.arc.related == pin) {
            input.riseCapacitance += arc.riseCapacitance;
            input.fallCapacitance += arc.fallCapacitance;
            ++count;
        }
    if (!count)
        throw Error(model.name + ": input " + pin + " has no arc, so no measured capacitance");
    input.riseCapacitance /= count;
    input.fallCapacitance /= count;
    return input;
}

Evaluated evaluateCells(const cells::CellModels& models, const switching::SwitchModel& switchModel, const std::filesystem::path& lef,
                        bool refine)
{
    Evaluated result;
    // each output edge scaled by the time unit of switch.json
    double unit[2] = {switching::tp0(switchModel, RiseFall::Rise), switching::tp0(switchModel, RiseFall::Fall)};

    for (const auto& model : models.cells) {
        Cell cell;
        cell.name = model.name;
        cell.area = kit::cellArea(lef, model.name);
        cell.slews = cells::indexSlews();
        cell.loads = cells::indexLoads(model.topLoad);
        for (double slew : cell.slews)
            if (cells::isAmong(slew, cells::trainingSlews()))
                throw located(models.file, model.name + ": index slew " + std::to_string(slew) + " s is a training value");
        for (double load : cell.loads)
            if (cells::isAmong(load, cells::trainingLoads(model.topLoad)))
                throw located(models.file, model.name + ": index load " + std::to_string(load) + " F is a training value");

        for (const auto& pin : model.inputs) {
            try {
                cell.inputs.push_back(inputPin(model, pin));
            } catch (const Error& error) {
                throw located(models.file, error.what());
            }
        }

        for (const auto& pin : model.outputs) {
            OutputPin output;
            output.name = pin;
            output.function = model.functions.at(pin);
            output.maxCapacitance = model.topLoad;
            output.maxTransition = maxTransition;

            // group side states by related pin
            std::map<std::string, std::vector<const cells::ArcModel*>> groups;
            for (const auto& arc : model.arcs)
                if (arc.arc.output == pin) {
                    bool whole = arc.edges[0].accepted() && arc.edges[1].accepted();
                    for (RiseFall edge : riseAndFall)
                        if (!whole)
                            result.misses.push_back({model.name, arc.arc.key(), nameOf(edge),
                                                     arc.edge(edge).accepted() ? "left out with the other edge of its arc" : worstText(arc.edge(edge))});
                    if (whole)
                        groups[arc.arc.related].push_back(&arc);
                }

            // a conditional arc per side state where there are several, and a default at the slowest
            for (const auto& [related, arcs] : groups) {
                std::vector<Model> delay[2], transition[2];   // by index(RiseFall) of the output edge
                bool positive = false, negative = false;
                for (const auto* arc : arcs) {
                    std::string sense = arc->arc.positiveUnate ? "positive_unate" : "negative_unate";
                    (arc->arc.positiveUnate ? positive : negative) = true;
                    for (RiseFall edge : riseAndFall) {
                        const cells::EdgeModel& fitted = arc->edge(edge);
                        std::string where = model.name + " arc " + arc->arc.key() + " ";
                        delay[index(edge)].push_back(
                            figure(fitted.delay, unit[index(edge)], fitted.cin, where + cellTable(edge), models.file, false));
                        transition[index(edge)].push_back(
                            figure(fitted.transition, unit[index(edge)], fitted.cin, where + transitionTable(edge), models.file, true));
                    }
                    if (arcs.size() > 1)
                        output.arcs.push_back({related, sense, arc->arc.when(), arc->arc.sdfCond(), delay[0].back(), delay[1].back(),
                                               transition[0].back(), transition[1].back()});
                }
                std::string sense = positive && negative ? "non_unate" : positive ? "positive_unate" : "negative_unate";
                output.arcs.push_back({related, sense, "", "", slowest(delay[0]), slowest(delay[1]), slowest(transition[0]),
                                       slowest(transition[1])});
            }
            cell.outputs.push_back(output);
        }

        bool timed = std::any_of(cell.outputs.begin(), cell.outputs.end(), [](const OutputPin& pin) { return !pin.arcs.empty(); });
        if (!timed) {
            result.misses.push_back({model.name, "", "", "every arc missed, so the cell is left out"});
            continue;
        }

        // refine the index, keeping clear of the training grid
        if (refine) {
            Index index = refineIndex(cell, cells::trainingSlews(), cells::trainingLoads(model.topLoad));
            cell.slews = index.slews;
            cell.loads = index.loads;
        }
        result.cells.push_back(cell);
    }
    return result;
}

}  // namespace imtau::liberty
