// ngspice worker pool and result cache
#include "spice/runner.hh"

#include "util/sha256.hh"
#include "util/error.hh"
#include "util/files.hh"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <condition_variable>
#include <csignal>
#include <cstdio>
#include <fcntl.h>
#include <fstream>
#include <iostream>
#include <mutex>
#include <pthread.h>
#include <set>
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

// ngspice processes of this process that are running, and the signal that stops them all
struct Running {
    std::mutex lock;
    std::condition_variable gone;
    std::set<pid_t> children;
    int signal = 0;
};

Running& running()
{
    static Running state;
    return state;
}

std::string readAll(const fs::path& file)
{
    std::ifstream in(file, std::ios::binary);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

// Keep failed decks under a short name, because a job name may run to a whole line of text.
std::string safeName(const std::string& name)
{
    std::string safe = titleLine(name).substr(0, 100);
    for (auto& c : safe)
        if (!std::isalnum(static_cast<unsigned char>(c)) && c != '-' && c != '.')
            c = '_';
    return safe.empty() ? "unnamed" : safe;
}

// Name a job in messages by its name and its deck's title line
std::string labelOf(const Job& job)
{
    std::string name = titleLine(job.name), title = titleLine(job.deck);
    if (title.empty() || title == name)
        return name;
    if (name.empty())
        return "deck \"" + title + "\"";
    return name + " (deck \"" + title + "\")";
}

bool startsWith(const std::string& text, const std::string& front)
{
    return text.compare(0, front.size(), front) == 0;
}

bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// Trim a line and fold its runs of blanks into one space
std::string squeeze(const std::string& line)
{
    std::istringstream words(line);
    std::string word, text;
    while (words >> word)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

std::string withoutFront(const std::string& text, const std::string& front)
{
    return startsWith(text, front) ? text.substr(front.size()) : text;
}

struct Cause {
    std::string text;
    bool fatal = false;       // fails the run even when ngspice exits with status 0
    bool failsAlone = false;  // fails it too when no error follows
};

// Indented line under a warning that names the card or the value taken, as a short note
std::string noteOf(const std::vector<std::string>& lines, size_t at)
{
    if (at >= lines.size() || lines[at].empty() || !std::isspace(static_cast<unsigned char>(lines[at][0])))
        return {};
    std::string note = squeeze(lines[at]);
    if (!startsWith(note, "Set to default")) {
        std::string shorter = withoutFront(withoutFront(withoutFront(note, "Please check "), "Check your input "), "See ");
        if (shorter == note)
            return {};
        note = shorter;
    }
    if (note.back() == '.')
        note.pop_back();
    note[0] = static_cast<char>(std::tolower(static_cast<unsigned char>(note[0])));
    return " (" + note + ")";
}

// One ngspice output line, with the lines after it, as a cause; empty when it names none
Cause causeAt(const std::vector<std::string>& lines, size_t at)
{
    std::string line = squeeze(lines[at]);
    auto after = [&](size_t step) { return at + step < lines.size() ? squeeze(lines[at + step]) : std::string(); };

    // missing .lib section or file, missing .include file
    if (contains(line, "section definition") && contains(line, "not found"))
        return {withoutFront(line, "ERROR, "), true};
    if (contains(line, "Could not find library file") || contains(line, "Could not find include file"))
        return {withoutFront(line, "Error: "), true};

    // unknown subcircuit or model
    if (contains(line, "unknown subckt:"))
        return {withoutFront(line, "Error: "), true};

    // Fail a model that is not found even when no error follows, because ngspice then takes the
    // token for a model name, drops it and simulates on (r1 a b 1k tc).
    if (startsWith(line, "warning, can't find model"))
        return {withoutFront(line, "warning, ") + " " + after(1), false, true};

    // card that ngspice cannot parse, followed by the card and the reason
    if (startsWith(line, "Error on line")) {
        std::string where = withoutFront(line, "Error on ");
        where = where.substr(0, std::min(where.find(" or its substitute"), where.find(':')));
        std::string reason = after(2);
        if (reason.empty() || startsWith(reason, "Simulation interrupted"))
            reason = "ngspice gives no reason";
        return {where + " (" + after(1) + "): " + reason, true};
    }

    // parameter or expression that ngspice cannot evaluate, followed by the reason
    if (startsWith(line, "Netlist line no.")) {
        std::string where = withoutFront(line, "Netlist line no. ");
        return {"netlist line " + where.substr(0, where.find(':')) + ": " + after(1), true};
    }

    // Report a singular matrix as a cause but let the run go on, because ngspice prints it on
    // floating nodes during gmin stepping and then often converges.
    if (startsWith(line, "Warning: singular matrix"))
        return {withoutFront(line, "Warning: "), false};

    std::string lower = line;
    std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });

    // model card dropped in part or whole, followed by the card and its reasons
    if (startsWith(line, "Warning: Model issue on line")) {
        std::string where = squeeze(line.substr(line.find(" on ") + 4));
        where = squeeze(where.substr(0, where.find(':')));
        std::string reasons;
        for (size_t step = 2; !after(step).empty() && !startsWith(after(step), "Warning") && !startsWith(after(step), "Error"); ++step)
            reasons += (reasons.empty() ? "" : ", ") + after(step);
        return {"model on " + where + " (" + after(1) + "): " + (reasons.empty() ? "ngspice gives no reason" : reasons), true};
    }
    if (startsWith(line, "Illegal value for level"))
        return {line + " " + after(1), true};

    // measure card, followed by the card and "ignored!"
    if (startsWith(line, "Warning: Incomplete measurement statement in line"))
        return {withoutFront(line, "Warning: ") + " " + after(1) + (after(2) == "ignored!" ? ", ignored" : ""), true};

    // Fail any other warning of a card, node, option, value or vector that ngspice dropped or did
    // not find. A model's own check of overlapping parameters is left alone (gamma1 is ignored
    // because k1 or k2 is given). ngspice spells "ignored" wrongly in one of its messages.
    std::string warning;
    for (const char* front : {"Warning: ", "Warning : ", "Warning, ", "Warning from checkvalid: "})
        if (startsWith(line, front))
            warning = line.substr(std::string(front).size());
    bool dropped = contains(warning, "ignored") || contains(warning, "ingnored") || contains(warning, "skipped!");
    bool missing = contains(warning, "non-existent") || contains(warning, "not in circuit") ||
                   contains(warning, "is not available or has zero length") || contains(warning, "no matching vectors");
    bool option = contains(lower, "option") && (contains(warning, "unsupported") || contains(warning, "obsolete") || contains(warning, "not supported"));
    bool replaced = startsWith(warning, "Could not set temperature") || startsWith(warning, "ngspice assumes default parameter");
    bool modelCheck = contains(warning, "is given") || contains(warning, "all given");
    if (!warning.empty() && (dropped || missing || option || replaced) && !modelCheck)
        return {warning + noteOf(lines, at + 1), true};

    // command, method, instance or data that ngspice does not find, printed without a warning
    if (contains(line, "no such command available in"))
        return {line, true};
    if (contains(line, "unsupported integration method"))
        return {"unsupported integration method (.option method)", true};
    if (line == "No matching instances or models" || line == "No transient data available for fourier analysis")
        return {line, true};

    // Fail any aborted analysis, because ngspice still prints measures from the part it ran.
    if (contains(lower, "timestep too small"))
        return {withoutFront(withoutFront(line, "doAnalyses: "), "Error: "), true};

    // any other error line, but not the closing line of a fatal error
    if (startsWith(line, "ERROR: fatal error in ngspice"))
        return {};
    if (contains(line, "Error") || contains(line, "error:") || startsWith(line, "ERROR"))
        return {withoutFront(withoutFront(line, "Error: "), "ERROR, "), true};
    return {};
}

// First cause in the output, in the order ngspice printed it. A warning that comes first is
// followed by the first error after it, since the warning alone may not have stopped the run.
Cause firstCause(const std::string& output)
{
    std::vector<std::string> lines;
    std::istringstream text(output);
    for (std::string line; std::getline(text, line);)
        lines.push_back(line);

    Cause first;
    for (size_t at = 0; at < lines.size(); ++at) {
        Cause cause = causeAt(lines, at);
        if (cause.text.empty())
            continue;
        if (first.text.empty()) {
            first = cause;
            if (first.fatal)
                break;
        } else if (cause.fatal) {
            first.text += ", then " + cause.text;
            first.fatal = true;
            break;
        }
    }
    if (first.failsAlone)
        first.fatal = true;
    return first;
}

}  // namespace

void stopRunsOnSignal()
{
    sigset_t stops;
    sigemptyset(&stops);
    sigaddset(&stops, SIGINT);
    sigaddset(&stops, SIGTERM);
    if (pthread_sigmask(SIG_BLOCK, &stops, nullptr) != 0)
        throw Error("cannot take over SIGINT and SIGTERM");

    std::thread([stops] {
        int signal = 0;
        if (sigwait(&stops, &signal) != 0)
            return;

        // kill every run and wait until each is reaped; no run starts after this
        size_t stopped = 0;
        {
            Running& state = running();
            std::unique_lock<std::mutex> guard(state.lock);
            state.signal = signal;
            stopped = state.children.size();
            for (pid_t child : state.children)
                kill(child, SIGKILL);
            state.gone.wait(guard, [&state] { return state.children.empty(); });
        }
        std::fprintf(stderr, "imtau: stopped by %s; %zu ngspice runs were stopped, and none of them was cached\n",
                     signal == SIGINT ? "SIGINT" : "SIGTERM", stopped);
        std::fflush(stderr);

        // end by the same signal
        std::signal(signal, SIG_DFL);
        pthread_sigmask(SIG_UNBLOCK, &stops, nullptr);
        raise(signal);
        _exit(128 + signal);
    }).detach();
}

int stoppingSignal()
{
    Running& state = running();
    std::lock_guard<std::mutex> guard(state.lock);
    return state.signal;
}

Runner::Runner(Kit kit, std::string corner, fs::path build, int workers)
    : kit_(std::move(kit)), corner_(std::move(corner)), ngspice_(ngspiceVersion()), build_(std::move(build)), workers_(workers)
{
    if (workers_ < 1)
        throw Error("-j must be at least 1");

    // Write a probe entry first, because a cache that takes no entry would lose every result
    // after its deck was simulated.
    fs::path cache = build_ / "cache";
    fs::path probe = cache / (".probe" + std::to_string(getpid()));
    try {
        fs::create_directories(cache);
        writeFileAtomically(probe, "");
        fs::remove(probe);
    } catch (const std::exception& error) {
        throw Error(cache, 0, std::string("the cache folder cannot be written, so no deck is simulated (") + error.what() + ")");
    }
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
    auto damaged = [&](const std::string& what) {
        return Error(file, 0, "cache entry of deck \"" + titleLine(deck) + "\" " + what + "; delete it to simulate again");
    };

    // Give the parse position only, because the parser's message quotes the text it last read,
    // which can be most of the deck.
    json entry;
    try {
        entry = json::parse(readAll(file));
    } catch (const json::parse_error& error) {
        throw damaged("is not valid JSON (parse error at byte " + std::to_string(error.byte) + ")");
    }
    if (!entry.is_object() || !entry.contains("deck") || !entry["deck"].is_string() || entry["deck"].get<std::string>() != deck)
        throw damaged("does not hold this deck");
    if (!entry.contains("measures") || !entry["measures"].is_object())
        throw damaged("has no measures");

    // read every stored measure and check them against their digest
    Measures stored;
    for (const auto& [name, value] : entry["measures"].items()) {
        if (!value.is_number() || !std::isfinite(value.get<double>()))
            throw damaged("holds measure " + name + " that is not a finite number");
        stored[name] = value.get<double>();
    }
    if (!entry.contains("measures_sha256") || !entry["measures_sha256"].is_string())
        throw damaged("has no measures_sha256");
    if (entry["measures_sha256"].get<std::string>() != measuresDigest(stored))
        throw damaged("holds measures that do not match its measures_sha256 (edited or damaged)");

    for (const auto& name : job.expected) {
        if (!stored.count(name))
            throw damaged("lacks measure " + name);
        outcome.measures[name] = stored[name];
    }
    for (const auto& name : job.optional)
        if (stored.count(name))
            outcome.measures[name] = stored[name];
    outcome.cached = true;
    return true;
}

void Runner::toCache(const std::string& key, const std::string& deck, const Outcome& outcome) const
{
    json entry;
    entry["deck"] = deck;
    entry["measures"] = outcome.measures;
    entry["measures_sha256"] = measuresDigest(outcome.measures);
    entry["core_seconds"] = outcome.coreSeconds;
    writeFileAtomically(build_ / "cache" / (key + ".json"), entry.dump(1));
}

Outcome Runner::simulate(const Job& job, const std::string& deck, int worker) const
{
    fs::path folder = fs::absolute(build_ / "run" / ("w" + std::to_string(worker)));
    writeFileAtomically(folder / "deck.sp", deck);
    fs::path output = folder / "deck.out";
    std::string label = labelOf(job);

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

    // Start the run where no signal is stopping the process, and register it in the same step.
    Running& state = running();
    pid_t child = -1;
    {
        std::lock_guard<std::mutex> guard(state.lock);
        if (state.signal)
            throw Error(label + ": not started, because imtau is stopping");
        child = fork();
        if (child > 0)
            state.children.insert(child);
    }
    if (child < 0)
        throw Error(label + ": cannot start ngspice");
    if (child == 0) {
        // Take ngspice out of imtau's process group, so that a terminal's interrupt reaches imtau
        // alone and imtau stops the run. Unblock every signal, because the mask outlives exec.
        sigset_t none;
        sigemptyset(&none);
        sigprocmask(SIG_SETMASK, &none, nullptr);
        setpgid(0, 0);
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
    bool lost = false;
    while (wait4(child, &status, 0, &usage) < 0)
        if (errno != EINTR) {
            lost = true;
            break;
        }

    // a run stopped by a signal is neither kept nor cached
    bool stopping = false;
    {
        std::lock_guard<std::mutex> guard(state.lock);
        state.children.erase(child);
        stopping = state.signal != 0;
    }
    state.gone.notify_all();
    if (stopping)
        throw Error(label + ": stopped, because imtau is stopping");
    if (lost)
        throw Error(label + ": lost the ngspice process");

    Outcome outcome;
    outcome.coreSeconds = usage.ru_utime.tv_sec + usage.ru_utime.tv_usec * 1e-6 + usage.ru_stime.tv_sec + usage.ru_stime.tv_usec * 1e-6;
    std::string text = readAll(output);
    Cause cause = firstCause(text);
    bool clean = WIFEXITED(status) && WEXITSTATUS(status) == 0;
    std::string problem;
    if (!clean) {
        std::string how = WIFEXITED(status) ? "ngspice exited with status " + std::to_string(WEXITSTATUS(status))
                                            : "ngspice was stopped by signal " + std::to_string(WTERMSIG(status));
        bool unstarted = text.empty() && WIFEXITED(status) && WEXITSTATUS(status) == 127;
        if (!cause.text.empty())
            problem = label + ": " + how + ": " + cause.text;
        else if (unstarted)
            problem = label + ": " + how + " and printed nothing (is ngspice on PATH?)";
        else
            problem = label + ": " + how + " and printed no line that names a cause";
    } else if (cause.fatal) {
        problem = label + ": ngspice reported: " + cause.text;
    } else {
        try {
            outcome.measures = readMeasures(text, job.expected, label, job.optional);
        } catch (const Error& error) {
            problem = error.what();
            if (!cause.text.empty())
                problem += ", after ngspice printed: " + cause.text;
        }
    }
    if (problem.empty())
        return outcome;

    // keep the deck and its output for the user
    fs::path kept = build_ / "failed" / safeName(job.name);
    fs::path keptDeck = kept, keptOutput = kept;
    keptDeck += ".sp";
    keptOutput += ".out";
    try {
        writeFileAtomically(keptDeck, deck);
        writeFileAtomically(keptOutput, text);
    } catch (const Error& error) {
        throw Error(problem + " (the deck and output could not be kept: " + error.what() + ")");
    }
    if (cause.text.empty() && !clean)
        throw Error(problem + "; read its output in " + keptOutput.string() + " (deck in " + keptDeck.string() + ")");
    throw Error(problem + " (deck and output in " + kept.string() + ".sp/.out)");
}

std::vector<Outcome> Runner::run(const std::vector<Job>& jobs, const std::string& stage)
{
    std::vector<Outcome> outcomes(jobs.size());
    std::vector<std::string> decks(jobs.size()), keys(jobs.size());
    for (size_t i = 0; i < jobs.size(); ++i) {
        try {
            decks[i] = withHeader(jobs[i].deck);
        } catch (const Error& error) {
            throw Error(labelOf(jobs[i]) + ": " + error.what());
        }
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
                outcome.entry = keys[i];
                std::lock_guard<std::mutex> guard(lock);
                outcomes[i] = outcome;
                ++done;
                ++tally.runs;
                tally.cached += outcome.cached;
                tally.retries += jobs[i].retry > 0;
                tally.coreSeconds += outcome.coreSeconds;
                std::printf("  [%zu/%zu] %s %s%s\n", done, jobs.size(), stage.c_str(), titleLine(jobs[i].name).c_str(),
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
