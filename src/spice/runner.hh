// ngspice worker pool and result cache
#pragma once

#include "spice/kit.hh"
#include "spice/measures.hh"

#include <filesystem>
#include <map>
#include <string>
#include <vector>

namespace imtau::spice {

struct Job {
    std::string name;                         // printed in progress lines and errors
    std::string deck;                         // rendered deck, title line first
    std::vector<std::string> expected;        // measure names to read
    std::vector<std::string> optional = {};   // measure names to read where the deck printed them
    int retry = 0;                            // a deck run again with longer windows, counted apart
};

struct Outcome {
    Measures measures;
    bool cached = false;
    double coreSeconds = 0;
    std::string entry;   // cache entry: build/cache/ENTRY.json holds the deck as simulated and its measures
};

struct Tally {
    int runs = 0;
    int cached = 0;
    int retries = 0;
    double coreSeconds = 0;
};

// Stop every ngspice run of this process on SIGINT or SIGTERM, and then end the process by that
// signal, so that its exit status says that it was stopped. Call it once, before any thread starts.
void stopRunsOnSignal();

// The signal that is stopping the process, or 0. A caller that gets an error while it is not 0
// should leave the exit to stopRunsOnSignal, which waits for the last run to end.
int stoppingSignal();

class Runner {
public:
    // workers ngspice processes at once, each single-threaded in its own folder under build/run.
    // A cache folder that cannot be written is an error naming it, before any run.
    Runner(Kit kit, std::string corner, std::filesystem::path build, int workers);

    // Run every job (or take it from the cache); the first failure stops the rest and is thrown
    // with the deck and output kept under build/failed. The message names the job, the title line
    // of its deck and the first line of ngspice output that gives a cause.
    std::vector<Outcome> run(const std::vector<Job>& jobs, const std::string& stage);

    // The deck as simulated and cached: title, header comment, body.
    std::string withHeader(const std::string& deck) const;

    const std::map<std::string, Tally>& tallies() const { return tallies_; }
    const Kit& kit() const { return kit_; }
    const std::string& corner() const { return corner_; }

private:
    bool fromCache(const std::string& key, const std::string& deck, const Job& job, Outcome& outcome) const;
    void toCache(const std::string& key, const std::string& deck, const Outcome& outcome) const;
    Outcome simulate(const Job& job, const std::string& deck, int worker) const;

    Kit kit_;
    std::string corner_;
    std::string ngspice_;
    std::filesystem::path build_;
    int workers_;
    std::map<std::string, Tally> tallies_;
};

}  // namespace imtau::spice
