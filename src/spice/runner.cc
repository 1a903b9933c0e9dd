// ngspice worker pool and result cache
#include "spice/runner.hh"

#include "spice/sha256.hh"
#include "util/error.hh"

#include <nlohmann/json.hpp>

#include <atomic>
#include <chrono>
#include <cstdio>
#include <fcntl.h>
#include <fstream>
#include <iostream>
#include <mutex>
#include <sstream>
#include <sys/resource.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace fs = std::filesystem;
using json = nlohmann::json;

extern char** environ;

namespace imtau::spice {

namespace {

std::string readAll(const fs::path& file)
{
    std::ifstream in(file, std::ios::binary);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Give each write its own part file, because two jobs with the same deck write the same cache entry.
void writeAtomically(const fs::path& file, const std::string& text)
{
    static std::atomic<unsigned> writes{0};
    fs::path part = file;
    part += ".part" + std::to_string(getpid()) + "." + std::to_string(writes++);
    {
        std::ofstream out(part, std::ios::binary);
        out << text;
        if (!out)
            throw Error(part, 0, "cannot write");
    }
    fs::rename(part, file);
}

std::string safeName(std::string name)
{
    for (auto& c : name)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '-' && c != '.')
            c = '_';
    return name;
}

// first line of ngspice output that reports an error
std::string firstError(const std::string& output)
{
    std::istringstream lines(output);
    std::string line;
    while (std::getline(lines, line))
        if (line.find("Error") != std::string::npos || line.find("error:") != std::string::npos)
            return line;
    return "";
}

}  // namespace

Runner::Runner(Kit kit, std::string corner, fs::path build, int workers)
    : kit_(std::move(kit)), corner_(std::move(corner)), ngspice_(ngspiceVersion()), build_(std::move(build)), workers_(workers)
{
    if (workers_ < 1)
        throw Error("-j must be at least 1");
    fs::create_directories(build_ / "cache");
    for (int worker = 0; worker < workers_; ++worker) {
        fs::path folder = build_ / "run" / ("w" + std::to_string(worker));
        fs::create_directories(folder);
        fs::copy_file(kit_.spiceinit(), folder / ".spiceinit", fs::copy_options::overwrite_existing);
    }
}

std::string Runner::withHeader(const std::string& deck) const
{
    size_t title = deck.find('\n');
    if (title == std::string::npos)
        throw Error("deck has no body after its title line");
    return deck.substr(0, title + 1) + deckHeader(kit_, ngspice_, corner_, deck) + deck.substr(title + 1);
}

bool Runner::fromCache(const std::string& key, const std::string& deck, const Job& job, Outcome& outcome) const
{
    fs::path file = build_ / "cache" / (key + ".json");
    if (!fs::exists(file))
        return false;
    json entry;
    try {
        entry = json::parse(readAll(file));
    } catch (const json::exception& error) {
        throw Error(file, 0, std::string("cache entry cannot be read (") + error.what() + "); delete it to simulate again");
    }
    if (!entry.is_object() || entry.value("deck", "") != deck || !entry.contains("measures") || !entry["measures"].is_object())
        throw Error(file, 0, "cache entry does not hold this deck and its measures; delete it to simulate again");
    for (const auto& name : job.expected) {
        if (!entry["measures"].contains(name) || !entry["measures"][name].is_number())
            throw Error(file, 0, "cache entry lacks measure " + name + "; delete it to simulate again");
        outcome.measures[name] = entry["measures"][name].get<double>();
    }
    outcome.cached = true;
    return true;
}

void Runner::toCache(const std::string& key, const std::string& deck, const Outcome& outcome) const
{
    json entry;
    entry["deck"] = deck;
    entry["measures"] = outcome.measures;
    entry["core_seconds"] = outcome.coreSeconds;
    writeAtomically(build_ / "cache" / (key + ".json"), entry.dump(1));
}

Outcome Runner::simulate(const Job& job, const std::string& deck, int worker) const
{
    fs::path folder = fs::absolute(build_ / "run" / ("w" + std::to_string(worker)));
    writeAtomically(folder / "deck.sp", deck);
    fs::path output = folder / "deck.out";

    // environment: the kit, and one thread per run
    std::vector<std::string> settings;
    for (char** entry = environ; *entry; ++entry) {
        std::string text(*entry);
        for (const char* name : {"PDK=", "PDK_ROOT=", "OMP_NUM_THREADS=", "OMP_WAIT_POLICY="})
            if (text.rfind(name, 0) == 0)
                text.clear();
        if (!text.empty())
            settings.push_back(text);
    }
    settings.push_back("PDK=" + kit_.name);
    settings.push_back("PDK_ROOT=" + kit_.pdkRoot.string());
    settings.push_back("OMP_NUM_THREADS=1");
    settings.push_back("OMP_WAIT_POLICY=PASSIVE");
    std::vector<char*> environment;
    for (auto& text : settings)
        environment.push_back(text.data());
    environment.push_back(nullptr);
    std::string folderText = folder.string(), outputText = output.string();
    char program[] = "ngspice", batch[] = "-b", file[] = "deck.sp";
    char* arguments[] = {program, batch, file, nullptr};

    pid_t child = fork();
    if (child < 0)
        throw Error("cannot start ngspice for " + job.name);
    if (child == 0) {
        int out = open(outputText.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        int in = open("/dev/null", O_RDONLY);
        if (out < 0 || in < 0 || chdir(folderText.c_str()) != 0)
            _exit(127);
        dup2(in, 0);
        dup2(out, 1);
        dup2(out, 2);
        execvpe(program, arguments, environment.data());
        _exit(127);
    }
    int status = 0;
    struct rusage usage {};
    while (wait4(child, &status, 0, &usage) < 0)
        if (errno != EINTR)
            throw Error("lost the ngspice process of " + job.name);

    Outcome outcome;
    outcome.coreSeconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
    std::string text = readAll(output);
    try {
        if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
            throw Error(job.name + ": ngspice exited with status " + std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : -1));
        if (std::string line = firstError(text); !line.empty())
            throw Error(job.name + ": ngspice reported '" + line + "'");
        outcome.measures = readMeasures(text, job.expected, job.name);
    } catch (const Error& error) {
        // keep the deck and its output for the user
        fs::path kept = build_ / "failed";
        fs::create_directories(kept);
        std::string stem = safeName(job.name);
        writeAtomically(kept / (stem + ".sp"), deck);
        writeAtomically(kept / (stem + ".out"), text);
        throw Error(std::string(error.what()) + " (deck and output in " + (kept / stem).string() + ".sp/.out)");
    }
    return outcome;
}

std::vector<Outcome> Runner::run(const std::vector<Job>& jobs, const std::string& stage)
{
    std::vector<Outcome> outcomes(jobs.size());
    std::vector<std::string> decks(jobs.size()), keys(jobs.size());
    for (size_t i = 0; i < jobs.size(); ++i) {
        decks[i] = withHeader(jobs[i].deck);
        keys[i] = sha256(decks[i]);
    }

    std::atomic<size_t> next{0};
    std::atomic<bool> failed{false};
    std::mutex lock;
    std::vector<std::string> errors;
    size_t done = 0;
    Tally& tally = tallies_[stage];

    auto work = [&](int worker) {
        for (size_t i; !failed && (i = next++) < jobs.size();) {
            try {
                Outcome outcome;
                if (!fromCache(keys[i], decks[i], jobs[i], outcome)) {
                    outcome = simulate(jobs[i], decks[i], worker);
                    toCache(keys[i], decks[i], outcome);
                }
                std::lock_guard<std::mutex> guard(lock);
                outcomes[i] = outcome;
                ++done;
                ++tally.runs;
                tally.cached += outcome.cached;
                tally.coreSeconds += outcome.coreSeconds;
                std::printf("  [%zu/%zu] %s %s%s\n", done, jobs.size(), stage.c_str(), jobs[i].name.c_str(),
                            outcome.cached ? " (cached)" : ("  " + std::to_string(outcome.coreSeconds).substr(0, 5) + " s").c_str());
                std::fflush(stdout);
            } catch (const std::exception& error) {
                std::lock_guard<std::mutex> guard(lock);
                errors.push_back(error.what());
                failed = true;
            }
        }
    };

    std::vector<std::thread> threads;
    for (int worker = 0; worker < workers_ && worker < static_cast<int>(jobs.size()); ++worker)
        threads.emplace_back(work, worker);
    for (auto& thread : threads)
        thread.join();

    if (!errors.empty()) {
        std::string text = errors.front();
        if (errors.size() > 1)
            text += " (and " + std::to_string(errors.size() - 1) + " more failed runs)";
        throw Error(text);
    }
    return outcomes;
}

}  // namespace imtau::spice
