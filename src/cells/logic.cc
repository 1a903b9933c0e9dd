// Switch-level cell logic

#include "cells/logic.hh"

#include "util/error.hh"

#include <algorithm>
#include <bitset>
#include <cctype>
#include <deque>
#include <set>
#include <tuple>
#include <utility>

namespace imtau::cells {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

struct Switch {
    int drain = 0, gate = 0, source = 0;
    bool pmos = false;
};

// Channel graph of one cell, with nets numbered in order of first use
class Network {
public:
    explicit Network(const kit::Subcircuit& cell)
    {
        for (const std::string& port : cell.ports)
            netOf(port);
        for (const kit::Transistor& device : cell.devices) {
            Switch part;
            part.drain = netOf(device.drain);
            part.gate = netOf(device.gate);
            part.source = netOf(device.source);
            part.pmos = device.isPmos();
            switches.push_back(part);
        }

        neighbours.resize(netCount());
        for (std::size_t k = 0; k < switches.size(); ++k) {
            neighbours[switches[k].drain].push_back({static_cast<int>(k), switches[k].source});
            neighbours[switches[k].source].push_back({static_cast<int>(k), switches[k].drain});
        }
    }

    int netOf(const std::string& name)
    {
        const auto [place, added] = index.emplace(lower(name), netCount());
        return place->second;
    }

    int netCount() const { return static_cast<int>(index.size()); }

    bool onChannel(int net) const { return !neighbours[net].empty(); }

    bool onGate(int net) const
    {
        return std::any_of(switches.begin(), switches.end(), [net](const Switch& s) { return s.gate == net; });
    }

    // Nets reached from a rail through switches that are on. The search stops at fixed nets
    // (the other rail and the inputs), because those are held by their sources.
    std::vector<bool> reach(int rail, const std::vector<bool>& on, const std::vector<bool>& fixed) const
    {
        std::vector<bool> seen(netCount(), false);
        std::deque<int> queue{rail};
        seen[rail] = true;
        while (!queue.empty()) {
            const int net = queue.front();
            queue.pop_front();
            if (net != rail && fixed[net])
                continue;
            for (const auto& [device, other] : neighbours[net]) {
                if (on[device] && !seen[other]) {
                    seen[other] = true;
                    queue.push_back(other);
                }
            }
        }
        return seen;
    }

    std::vector<Switch> switches;

private:
    std::map<std::string, int> index;
    std::vector<std::vector<std::pair<int, int>>> neighbours;
};

// Settle every net for one input vector
std::vector<Level> settle(const Network& network, const kit::Subcircuit& cell, int power, int ground,
                          const std::vector<std::pair<int, Level>>& driven)
{
    const int nets = network.netCount();
    std::vector<Level> levels(nets, Level::Unknown);
    std::vector<bool> fixed(nets, false);
    levels[power] = Level::High;
    levels[ground] = Level::Low;
    fixed[power] = fixed[ground] = true;
    for (const auto& [net, level] : driven) {
        levels[net] = level;
        fixed[net] = true;
    }

    // Start every free net unknown, so each round can only resolve nets and the loop ends
    // within one round per net. The limit guards against a change that breaks this.
    const std::size_t devices = network.switches.size();
    for (int round = 0; round <= nets + 1; ++round) {
        std::vector<bool> definite(devices), possible(devices);
        for (std::size_t k = 0; k < devices; ++k) {
            const Switch& s = network.switches[k];
            const Level conducting = s.pmos ? Level::Low : Level::High;
            definite[k] = levels[s.gate] == conducting;
            possible[k] = levels[s.gate] == conducting || levels[s.gate] == Level::Unknown;
        }

        const auto highSure = network.reach(power, definite, fixed);
        const auto highMaybe = network.reach(power, possible, fixed);
        const auto lowSure = network.reach(ground, definite, fixed);
        const auto lowMaybe = network.reach(ground, possible, fixed);

        std::vector<Level> next = levels;
        for (int net = 0; net < nets; ++net) {
            if (fixed[net])
                continue;
            if (highSure[net] && !lowMaybe[net])
                next[net] = Level::High;
            else if (lowSure[net] && !highMaybe[net])
                next[net] = Level::Low;
            else
                next[net] = Level::Unknown;
        }
        if (next == levels)
            return levels;
        levels = std::move(next);
    }
    throw Error(cell.file, cell.line, "subcircuit " + cell.name + " does not settle");
}

// Product term over the inputs: bits in care are literals, value gives their polarity
struct Implicant {
    unsigned value = 0;
    unsigned care = 0;
    bool operator<(const Implicant& other) const
    {
        return std::tie(care, value) < std::tie(other.care, other.value);
    }
    bool covers(unsigned vector) const { return ((vector ^ value) & care) == 0; }
};

using Literals = std::vector<std::pair<std::string, int>>;

// Literals sorted by pin name, so that choices made on them do not depend on input order
Literals literalsOf(const Implicant& term, const std::vector<std::string>& inputs)
{
    Literals literals;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
        if (term.care >> i & 1u)
            literals.push_back({inputs[i], static_cast<int>(term.value >> i & 1u)});
    }
    std::sort(literals.begin(), literals.end());
    return literals;
}

std::vector<Implicant> primesOf(const std::vector<unsigned>& vectors, int width)
{
    const unsigned full = (1u << width) - 1u;
    std::set<Implicant> current;
    for (unsigned vector : vectors)
        current.insert({vector, full});

    std::set<Implicant> primes;
    while (!current.empty()) {
        std::set<Implicant> next, merged;
        for (auto a = current.begin(); a != current.end(); ++a) {
            for (auto b = std::next(a); b != current.end() && b->care == a->care; ++b) {
                const unsigned difference = a->value ^ b->value;
                if (std::bitset<32>(difference).count() != 1)
                    continue;
                next.insert({a->value & ~difference, a->care & ~difference});
                merged.insert(*a);
                merged.insert(*b);
            }
        }
        for (const Implicant& term : current) {
            if (!merged.count(term))
                primes.insert(term);
        }
        current = std::move(next);
    }
    return {primes.begin(), primes.end()};
}

// Smallest cover of the on-set: fewest terms, then fewest literals. Primes are ranked by size
// and pin names, and every choice below goes by rank, so the cover does not depend on input order.
class Cover {
public:
    Cover(const std::vector<unsigned>& on, const std::vector<Implicant>& candidates,
          const std::vector<std::string>& inputs)
        : onSet(on)
    {
        // Rank the primes
        std::vector<std::pair<Literals, Implicant>> ranked;
        for (const Implicant& term : candidates)
            ranked.push_back({literalsOf(term, inputs), term});
        std::sort(ranked.begin(), ranked.end(), [](const auto& a, const auto& b) {
            if (a.first.size() != b.first.size())
                return a.first.size() < b.first.size();
            return a.first < b.first;
        });
        for (const auto& [literals, term] : ranked) {
            primes.push_back(term);
            sizes.push_back(static_cast<int>(literals.size()));
        }

        // List the primes covering each on-set vector, by rank
        coveredBy.resize(on.size());
        for (std::size_t m = 0; m < on.size(); ++m) {
            for (std::size_t k = 0; k < primes.size(); ++k) {
                if (primes[k].covers(on[m]))
                    coveredBy[m].push_back(static_cast<int>(k));
            }
        }
        coverCount.assign(on.size(), 0);
    }

    std::vector<Implicant> solve()
    {
        // Seed the search with a greedy cover. The search stops after a fixed number of steps
        // to bound the run time on wide functions, and then keeps the best cover found so far.
        best = greedy();
        bestCost = costOf(best);
        budget = 200000;
        std::vector<int> picked;
        search(picked, {0, 0});

        std::vector<Implicant> cover;
        for (int k : best)
            cover.push_back(primes[k]);
        return cover;
    }

private:
    using Cost = std::pair<int, int>;  // terms, literals

    Cost costOf(const std::vector<int>& picked) const
    {
        Cost cost{static_cast<int>(picked.size()), 0};
        for (int k : picked)
            cost.second += sizes[k];
        return cost;
    }

    void take(int k, int step)
    {
        for (std::size_t m = 0; m < coveredBy.size(); ++m) {
            if (std::binary_search(coveredBy[m].begin(), coveredBy[m].end(), k))
                coverCount[m] += step;
        }
    }

    // Uncovered vector with the fewest covering primes, ties broken on their ranks
    int hardest() const
    {
        int choice = -1;
        for (std::size_t m = 0; m < coveredBy.size(); ++m) {
            if (coverCount[m] > 0)
                continue;
            if (choice < 0 || coveredBy[m].size() < coveredBy[choice].size() ||
                (coveredBy[m].size() == coveredBy[choice].size() && coveredBy[m] < coveredBy[choice]))
                choice = static_cast<int>(m);
        }
        return choice;
    }

    std::vector<int> greedy()
    {
        std::vector<int> picked;
        for (int m = hardest(); m >= 0; m = hardest()) {
            int choice = -1, choiceGain = 0;
            for (int k : coveredBy[m]) {
                int gain = 0;
                for (std::size_t other = 0; other < coveredBy.size(); ++other) {
                    if (coverCount[other] == 0 && primes[k].covers(onSet[other]))
                        ++gain;
                }
                if (gain > choiceGain) {
                    choice = k;
                    choiceGain = gain;
                }
            }
            picked.push_back(choice);
            take(choice, 1);
        }
        for (int k : picked)
            take(k, -1);
        return picked;
    }

    void search(std::vector<int>& picked, Cost cost)
    {
        if (--budget < 0)
            return;
        const int m = hardest();
        if (m < 0) {
            if (cost < bestCost) {
                best = picked;
                bestCost = cost;
            }
            return;
        }
        if (Cost{cost.first + 1, cost.second + 1} >= bestCost)
            return;

        for (int k : coveredBy[m]) {
            picked.push_back(k);
            take(k, 1);
            search(picked, {cost.first + 1, cost.second + sizes[k]});
            take(k, -1);
            picked.pop_back();
        }
    }

    std::vector<unsigned> onSet;
    std::vector<Implicant> primes;
    std::vector<int> sizes;
    std::vector<std::vector<int>> coveredBy;
    std::vector<int> coverCount;
    std::vector<int> best;
    Cost bestCost;
    long budget = 0;
};

struct SumOfProducts {
    std::string text;
    int literals = 0;
    int negations = 0;
    bool singlePositive = false;
};

SumOfProducts sumOfProducts(const std::vector<unsigned>& on, const std::vector<unsigned>& dontCare,
                            const std::vector<std::string>& inputs)
{
    std::vector<unsigned> terms = on;
    terms.insert(terms.end(), dontCare.begin(), dontCare.end());
    const int width = static_cast<int>(inputs.size());

    std::vector<Literals> products;
    for (const Implicant& term : Cover(on, primesOf(terms, width), inputs).solve())
        products.push_back(literalsOf(term, inputs));
    std::sort(products.begin(), products.end());

    SumOfProducts sum;
    for (const Literals& product : products) {
        if (!sum.text.empty())
            sum.text += '|';
        for (std::size_t k = 0; k < product.size(); ++k) {
            sum.text += (k ? "&" : "") + std::string(product[k].second ? "" : "!") + product[k].first;
            sum.negations += product[k].second ? 0 : 1;
        }
        sum.literals += static_cast<int>(product.size());
    }
    sum.singlePositive = products.size() == 1 && products[0].size() == 1 && products[0][0].second == 1;
    return sum;
}

// Recursive-descent reader of Liberty functions, lowest precedence first
class Reader {
public:
    Reader(const std::string& text, const std::map<std::string, bool>& levels) : text(text), levels(levels) {}

    bool read()
    {
        const bool value = readOr();
        skipSpace();
        if (position < text.size())
            fail("unexpected '" + std::string(1, text[position]) + "'");
        return value;
    }

private:
    bool readOr()
    {
        bool value = readAnd();
        while (take("|+"))
            value = readAnd() || value;
        return value;
    }

    bool readAnd()
    {
        bool value = readXor();
        while (take("&*"))
            value = readXor() && value;
        return value;
    }

    bool readXor()
    {
        bool value = readNot();
        while (take("^"))
            value = readNot() != value;
        return value;
    }

    bool readNot()
    {
        if (take("!"))
            return !readNot();
        bool value = readPrimary();
        while (take("'"))
            value = !value;
        return value;
    }

    bool readPrimary()
    {
        skipSpace();
        if (take("(")) {
            const bool value = readOr();
            if (!take(")"))
                fail("expected ')'");
            return value;
        }
        if (take("0"))
            return false;
        if (take("1"))
            return true;

        const std::size_t start = position;
        while (position < text.size() &&
               (std::isalnum(static_cast<unsigned char>(text[position])) || text[position] == '_'))
            ++position;
        if (position == start)
            fail("expected a pin or '('");
        const std::string pin = text.substr(start, position - start);
        const auto level = levels.find(pin);
        if (level == levels.end())
            fail("unknown pin " + pin);
        return level->second;
    }

    void skipSpace()
    {
        while (position < text.size() && std::isspace(static_cast<unsigned char>(text[position])))
            ++position;
    }

    bool take(const char* choices)
    {
        skipSpace();
        if (position < text.size() && std::string(choices).find(text[position]) != std::string::npos) {
            ++position;
            return true;
        }
        return false;
    }

    [[noreturn]] void fail(const std::string& what) const
    {
        throw Error("function \"" + text + "\" at column " + std::to_string(position + 1) + ": " + what);
    }

    const std::string& text;
    const std::map<std::string, bool>& levels;
    std::size_t position = 0;
};

}  // namespace

CellLogic evaluate(const kit::Subcircuit& cell)
{
    CellLogic logic;
    Network network(cell);

    // Find the rails by name
    for (const std::string& port : cell.ports) {
        if (lower(port) == "vdd")
            logic.power = port;
        else if (lower(port) == "vss")
            logic.ground = port;
    }
    if (logic.power.empty() || logic.ground.empty())
        throw Error(cell.file, cell.line, "subcircuit " + cell.name + " needs VDD and VSS ports");
    const int power = network.netOf(logic.power);
    const int ground = network.netOf(logic.ground);

    // Sort signal ports into inputs and outputs
    for (const std::string& port : cell.ports) {
        const int net = network.netOf(port);
        if (net == power || net == ground)
            continue;
        if (network.onChannel(net))
            logic.outputs.push_back(port);
        else if (network.onGate(net))
            logic.inputs.push_back(port);
        else
            throw Error(cell.file, cell.line, "port " + port + " of " + cell.name + " connects to no transistor");
    }
    if (logic.outputs.empty())
        throw Error(cell.file, cell.line, "subcircuit " + cell.name + " has no output");
    if (logic.inputs.size() > static_cast<std::size_t>(kMaxInputs))
        throw Error(cell.file, cell.line,
                    "subcircuit " + cell.name + " has " + std::to_string(logic.inputs.size()) +
                        " inputs, more than " + std::to_string(kMaxInputs));

    // Settle each input vector
    const unsigned vectors = 1u << logic.inputs.size();
    logic.table.assign(logic.outputs.size(), std::vector<Level>(vectors, Level::Unknown));
    for (unsigned vector = 0; vector < vectors; ++vector) {
        std::vector<std::pair<int, Level>> driven;
        for (std::size_t i = 0; i < logic.inputs.size(); ++i)
            driven.push_back({network.netOf(logic.inputs[i]), (vector >> i & 1u) ? Level::High : Level::Low});

        const std::vector<Level> levels = settle(network, cell, power, ground, driven);
        for (std::size_t k = 0; k < logic.outputs.size(); ++k)
            logic.table[k][vector] = levels[network.netOf(logic.outputs[k])];
    }
    return logic;
}

std::string functionOf(const CellLogic& logic, int output)
{
    if (output < 0 || output >= static_cast<int>(logic.outputs.size()) ||
        logic.table.size() != logic.outputs.size())
        throw Error("no output " + std::to_string(output) + " in the cell logic");
    const std::string& name = logic.outputs[output];
    if (logic.inputs.size() > static_cast<std::size_t>(kMaxInputs))
        throw Error("output " + name + " has " + std::to_string(logic.inputs.size()) + " inputs, more than " +
                    std::to_string(kMaxInputs));
    const std::vector<Level>& column = logic.table[output];
    if (column.size() != (1u << logic.inputs.size()))
        throw Error("output " + name + " has " + std::to_string(column.size()) + " vectors for " +
                    std::to_string(logic.inputs.size()) + " inputs");

    // Split the vectors by level
    std::vector<unsigned> high, low, unknown;
    for (unsigned vector = 0; vector < column.size(); ++vector) {
        if (column[vector] == Level::High)
            high.push_back(vector);
        else if (column[vector] == Level::Low)
            low.push_back(vector);
        else
            unknown.push_back(vector);
    }
    if (high.empty() && low.empty())
        throw Error("output " + name + " is never driven");
    if (high.empty())
        return "0";
    if (low.empty())
        return "1";

    // Take the complemented form only where it costs fewer literals and negations
    const SumOfProducts direct = sumOfProducts(high, unknown, logic.inputs);
    const SumOfProducts inverse = sumOfProducts(low, unknown, logic.inputs);
    if (inverse.literals + inverse.negations + 1 < direct.literals + direct.negations)
        return inverse.singlePositive ? "!" + inverse.text : "!(" + inverse.text + ")";
    return direct.text;
}

std::vector<Arc> arcsOf(const CellLogic& logic)
{
    std::vector<Arc> arcs;
    const std::size_t width = logic.inputs.size();
    for (std::size_t k = 0; k < logic.outputs.size() && k < logic.table.size(); ++k) {
        const std::vector<Level>& column = logic.table[k];
        for (std::size_t i = 0; i < width; ++i) {
            std::vector<std::size_t> others;
            for (std::size_t j = 0; j < width; ++j) {
                if (j != i)
                    others.push_back(j);
            }

            // Flip input i under each side vector
            const std::size_t first = arcs.size();
            for (unsigned side = 0; side < (1u << others.size()); ++side) {
                unsigned base = 0;
                for (std::size_t bit = 0; bit < others.size(); ++bit)
                    base |= (side >> bit & 1u) << others[bit];
                const unsigned raised = base | 1u << i;
                if (raised >= column.size())
                    throw Error("output " + logic.outputs[k] + " has too few vectors");

                const Level before = column[base], after = column[raised];
                if (before == Level::Unknown || after == Level::Unknown || before == after)
                    continue;

                Arc arc;
                arc.related = logic.inputs[i];
                arc.output = logic.outputs[k];
                arc.positiveUnate = after == Level::High;
                for (std::size_t bit = 0; bit < others.size(); ++bit) {
                    arc.sidePins.push_back(logic.inputs[others[bit]]);
                    arc.side[logic.inputs[others[bit]]] = static_cast<int>(side >> bit & 1u);
                }
                arcs.push_back(std::move(arc));
            }

            const bool shared = arcs.size() - first > 1;
            for (std::size_t a = first; a < arcs.size(); ++a)
                arcs[a].keyedBySide = shared;
        }
    }
    return arcs;
}

namespace {

std::vector<std::pair<std::string, int>> sideInOrder(const Arc& arc)
{
    std::vector<std::pair<std::string, int>> state;
    if (arc.sidePins.empty()) {
        state.assign(arc.side.begin(), arc.side.end());
        return state;
    }
    for (const std::string& pin : arc.sidePins) {
        const auto level = arc.side.find(pin);
        if (level == arc.side.end())
            throw Error("arc " + arc.related + " to " + arc.output + " has no level for side pin " + pin);
        state.push_back(*level);
    }
    return state;
}

}  // namespace

std::string Arc::when() const
{
    std::string text;
    for (const auto& [pin, level] : sideInOrder(*this))
        text += (text.empty() ? "" : "&") + std::string(level ? "" : "!") + pin;
    return text;
}

std::string Arc::sdfCond() const
{
    std::string text;
    for (const auto& [pin, level] : sideInOrder(*this))
        text += (text.empty() ? "" : " && ") + pin + " == 1'b" + (level ? "1" : "0");
    return text;
}

std::string Arc::key() const
{
    std::string text = related + "_" + output;
    if (keyedBySide) {
        for (const auto& [pin, level] : sideInOrder(*this))
            text += "_" + pin + (level ? "1" : "0");
    }
    return text;
}

bool evaluateFunction(const std::string& function, const std::map<std::string, bool>& levels)
{
    return Reader(function, levels).read();
}

}  // namespace imtau::cells
