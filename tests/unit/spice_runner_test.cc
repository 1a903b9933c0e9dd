// ngspice runner and result cache
#include "support.hh"

#include "spice/runner.hh"
#include "util/sha256.hh"
#include "util/error.hh"

#include <gtest/gtest.h>
#include <nlohmann/json.hpp>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iostream>
#include <memory>
#include <sstream>
#include <stdlib.h>

namespace fs = std::filesystem;
using imtau::Error;
using imtau::spice::Job;
using imtau::spice::Kit;
using imtau::spice::Runner;
using json = nlohmann::json;

using imtau::test::errorOf;
using imtau::test::readText;
using imtau::test::replaceInFile;

namespace {

fs::path installedPdkRoot()
{
    return imtau::test::pdkRoot();
}

Kit installedKit()
{
    return Kit::locate(installedPdkRoot(), "ihp-sg13g2");
}

void writeText(const fs::path& file, const std::string& text)
{
    std::ofstream(file, std::ios::binary | std::ios::trunc) << text;
}

// Resistor divider from top volts, printing vout.
std::string divider(const std::string& title, const std::string& top)
{
    return "divider " + title + "\n"
           "v1 in 0 " + top + "\n"
           "r1 in out 1k\n"
           "r2 out 0 1k\n"
           ".control\n"
           "op\n"
           "echo \"vout = $&v(out)\"\n"
           ".endc\n"
           ".end\n";
}

// Divider with cards added ahead of its control section and commands after its operating point.
std::string dividerWith(const std::string& title, const std::string& cards, const std::string& commands = "")
{
    std::string deck = divider(title, "1.2");
    deck.insert(deck.find(".control\n"), cards);
    deck.insert(deck.find("echo"), commands);
    return deck;
}

// Print what a test checks, with the message it got.
void report(const std::string& what, const std::string& message)
{
    std::cout << "  " << what << ": " << message << std::endl;
}

// Set an environment variable for one scope.
class ScopedVariable {
public:
    ScopedVariable(const char* name, const std::string& value) : name_(name)
    {
        if (const char* old = std::getenv(name)) {
            had_ = true;
            old_ = old;
        }
        setenv(name, value.c_str(), 1);
    }

    ~ScopedVariable()
    {
        if (had_)
            setenv(name_, old_.c_str(), 1);
        else
            unsetenv(name_);
    }

    ScopedVariable(const ScopedVariable&) = delete;
    ScopedVariable& operator=(const ScopedVariable&) = delete;

private:
    const char* name_;
    bool had_ = false;
    std::string old_;
};

}  // namespace

class SpiceRunner : public ::testing::Test {
protected:
    void SetUp() override
    {
        temporary_ = std::make_unique<imtau::test::TempFolder>("imtau_spice_runner");
        folder_ = temporary_->path();
        build_ = folder_ / "build";
    }

    void TearDown() override { temporary_.reset(); }

    std::vector<fs::path> cacheEntries() const
    {
        std::vector<fs::path> entries;
        if (fs::exists(build_ / "cache"))
            for (const auto& entry : fs::directory_iterator(build_ / "cache"))
                if (entry.path().extension() == ".json")
                    entries.push_back(entry.path());
        return entries;
    }

    // Run one divider job so that the cache holds exactly one entry, and return that entry.
    fs::path cacheOneDivider(const Job& job)
    {
        Runner runner(installedKit(), "tt", build_, 1);
        runner.run({job}, "test");
        auto entries = cacheEntries();
        if (entries.size() != 1)
            ADD_FAILURE() << entries.size() << " cache entries after one run";
        return entries.empty() ? fs::path() : entries.front();
    }

    // Run one job that must fail, print its message, and check that the message gives the title
    // line and not the deck body, and that the deck and output were kept.
    std::string failedRun(const std::string& name, const std::string& deck, const std::vector<std::string>& expected)
    {
        Runner runner(installedKit(), "tt", build_, 1);
        std::string message = errorOf([&] { runner.run({{name, deck, expected}}, "test"); });
        report(name, message);
        if (message.empty()) {
            ADD_FAILURE() << name << " accepted";
            return message;
        }
        std::string title = deck.substr(0, deck.find('\n'));
        std::string secondLine = deck.substr(title.size() + 1, deck.find('\n', title.size() + 1) - title.size() - 1);
        EXPECT_NE(message.find(name + " (deck \"" + title + "\")"), std::string::npos) << message;
        EXPECT_EQ(message.find(secondLine), std::string::npos) << message;
        EXPECT_TRUE(fs::exists(build_ / "failed" / (name + ".sp"))) << name;
        EXPECT_TRUE(fs::exists(build_ / "failed" / (name + ".out"))) << name;
        EXPECT_TRUE(cacheEntries().empty()) << name;
        return message;
    }

    // Point PATH at an empty folder, so that any attempt to start ngspice fails.
    fs::path emptyPath() const
    {
        fs::path empty = folder_ / "no-ngspice";
        fs::create_directories(empty);
        return empty;
    }

    std::unique_ptr<imtau::test::TempFolder> temporary_;
    fs::path folder_;
    fs::path build_;
};

TEST_F(SpiceRunner, RunsDeckAndReadsMeasure)
{
    Runner runner(installedKit(), "tt", build_, 1);
    auto outcomes = runner.run({{"divider_half", divider("half", "1.2"), {"vout"}}}, "test");
    ASSERT_EQ(outcomes.size(), 1u);
    EXPECT_FALSE(outcomes[0].cached);
    EXPECT_NEAR(outcomes[0].measures.at("vout"), 0.6, 1e-9);
    EXPECT_GT(outcomes[0].coreSeconds, 0);
    EXPECT_EQ(runner.tallies().at("test").runs, 1);
    EXPECT_EQ(runner.tallies().at("test").cached, 0);

    // check the cache entry holds the deck as simulated
    auto entries = cacheEntries();
    ASSERT_EQ(entries.size(), 1u);
    json entry = json::parse(readText(entries.front()));
    EXPECT_EQ(entry["deck"], runner.withHeader(divider("half", "1.2")));
    EXPECT_DOUBLE_EQ(entry["measures"]["vout"].get<double>(), outcomes[0].measures.at("vout"));
}

TEST_F(SpiceRunner, SecondRunnerTakesResultFromCache)
{
    Job job{"divider_third", divider("third", "0.9"), {"vout"}};
    double simulated = 0;
    {
        Runner first(installedKit(), "tt", build_, 1);
        auto outcomes = first.run({job}, "test");
        ASSERT_EQ(outcomes.size(), 1u);
        ASSERT_FALSE(outcomes[0].cached);
        simulated = outcomes[0].measures.at("vout");
        EXPECT_NEAR(simulated, 0.45, 1e-9);
    }

    Runner second(installedKit(), "tt", build_, 1);
    ScopedVariable path("PATH", emptyPath().string());

    // check that ngspice really cannot start here
    EXPECT_THROW(second.run({{"divider_other", divider("other", "0.8"), {"vout"}}}, "probe"), Error);

    auto outcomes = second.run({job}, "test");
    ASSERT_EQ(outcomes.size(), 1u);
    EXPECT_TRUE(outcomes[0].cached);
    EXPECT_EQ(outcomes[0].measures.at("vout"), simulated);
    EXPECT_EQ(outcomes[0].coreSeconds, 0);
    EXPECT_EQ(second.tallies().at("test").cached, 1);
}

TEST_F(SpiceRunner, MissingMeasureFailsAndIsNotCached)
{
    Runner runner(installedKit(), "tt", build_, 1);
    Job job{"divider_unmeasured", divider("unmeasured", "1.2"), {"vout", "vmissing"}};
    fs::path keptDeck = build_ / "failed/divider_unmeasured.sp";
    fs::path keptOutput = build_ / "failed/divider_unmeasured.out";

    std::string message = errorOf([&] { runner.run({job}, "test"); });
    report("divider_unmeasured", message);
    ASSERT_FALSE(message.empty()) << "missing measure accepted";
    EXPECT_NE(message.find("divider_unmeasured"), std::string::npos) << message;
    EXPECT_NE(message.find("vmissing"), std::string::npos) << message;
    EXPECT_NE(message.find((build_ / "failed").string()), std::string::npos) << message;

    // check the deck and output were kept
    ASSERT_TRUE(fs::exists(keptDeck));
    ASSERT_TRUE(fs::exists(keptOutput));
    EXPECT_EQ(readText(keptDeck), runner.withHeader(job.deck));
    EXPECT_NE(readText(keptOutput).find("vout = 0.6"), std::string::npos) << readText(keptOutput);
    EXPECT_TRUE(cacheEntries().empty());

    // run again: ngspice runs again and fails the same way
    fs::remove_all(build_ / "failed");
    message = errorOf([&] { runner.run({job}, "test"); });
    EXPECT_NE(message.find("divider_unmeasured"), std::string::npos) << message;
    EXPECT_TRUE(fs::exists(keptDeck));
    EXPECT_TRUE(cacheEntries().empty());
}

TEST_F(SpiceRunner, TruncatedCacheEntryFails)
{
    Job job{"divider_cut", divider("cut", "1.2"), {"vout"}};
    fs::path entry = cacheOneDivider(job);
    ASSERT_FALSE(entry.empty());
    auto half = fs::file_size(entry) / 2;
    fs::resize_file(entry, half);

    Runner runner(installedKit(), "tt", build_, 1);
    std::string message = errorOf([&] { runner.run({job}, "test"); });
    report("truncated entry", message);
    ASSERT_FALSE(message.empty()) << "truncated cache entry accepted";
    EXPECT_NE(message.find(entry.string()), std::string::npos) << message;
    EXPECT_NE(message.find("\"divider cut\""), std::string::npos) << message;
    EXPECT_EQ(message.find("r1 in out"), std::string::npos) << message;

    // check the entry was neither replaced nor repaired
    EXPECT_EQ(fs::file_size(entry), half);
    EXPECT_EQ(cacheEntries().size(), 1u);
}

TEST_F(SpiceRunner, CacheEntryOfAnotherDeckFails)
{
    Job job{"divider_swapped", divider("swapped", "1.2"), {"vout"}};
    fs::path entry = cacheOneDivider(job);
    ASSERT_FALSE(entry.empty());
    json stored = json::parse(readText(entry));
    stored["deck"] = stored["deck"].get<std::string>() + "* another deck\n";
    writeText(entry, stored.dump(1));

    Runner runner(installedKit(), "tt", build_, 1);
    std::string message = errorOf([&] { runner.run({job}, "test"); });
    report("entry of another deck", message);
    ASSERT_FALSE(message.empty()) << "cache entry of another deck accepted";
    EXPECT_NE(message.find(entry.string()), std::string::npos) << message;
}

TEST_F(SpiceRunner, CacheEntryWithoutMeasureFails)
{
    Job job{"divider_short", divider("short", "1.2"), {"vout"}};
    fs::path entry = cacheOneDivider(job);
    ASSERT_FALSE(entry.empty());
    json stored = json::parse(readText(entry));
    stored["measures"].erase("vout");
    stored["measures_sha256"] = imtau::spice::measuresDigest({});
    writeText(entry, stored.dump(1));

    Runner runner(installedKit(), "tt", build_, 1);
    std::string message = errorOf([&] { runner.run({job}, "test"); });
    report("entry without vout", message);
    ASSERT_FALSE(message.empty()) << "cache entry without vout accepted";
    EXPECT_NE(message.find(entry.string()), std::string::npos) << message;
    EXPECT_NE(message.find("vout"), std::string::npos) << message;
}

TEST_F(SpiceRunner, WorkerFoldersHoldKitSpiceinit)
{
    Kit kit = installedKit();
    Runner runner(kit, "tt", build_, 3);
    std::string spiceinit = readText(kit.spiceinit());
    ASSERT_FALSE(spiceinit.empty());
    for (const char* worker : {"w0", "w1", "w2"}) {
        fs::path copy = build_ / "run" / worker / ".spiceinit";
        ASSERT_TRUE(fs::is_regular_file(copy)) << copy;
        EXPECT_EQ(readText(copy), spiceinit) << copy;
    }
    EXPECT_FALSE(fs::exists(build_ / "run/w3"));
}

TEST_F(SpiceRunner, NgspiceSeesKitEnvironment)
{
    Kit kit = installedKit();

    // Give the test process wrong values, so that only the runner's own settings can pass. The
    // deck prints them through the shell command, because ngspice's echo does not read the environment.
    ScopedVariable pdk("PDK", "sky130A");
    ScopedVariable pdkRoot("PDK_ROOT", (folder_ / "no-pdk").string());
    ScopedVariable threads("OMP_NUM_THREADS", "8");

    std::string deck = "environment\n"
                       "v1 in 0 1\n"
                       "r1 in 0 1k\n"
                       ".control\n"
                       "op\n"
                       "shell echo \"threads = $OMP_NUM_THREADS\"\n"
                       "shell echo \"kit_$PDK = 1\"\n"
                       "shell echo \"root_$PDK_ROOT = 1\"\n"
                       ".endc\n"
                       ".end\n";
    std::string rootName = "root_" + kit.pdkRoot.string();
    Runner runner(kit, "tt", build_, 1);
    auto outcomes = runner.run({{"environment", deck, {"threads", "kit_ihp-sg13g2", rootName}}}, "test");
    ASSERT_EQ(outcomes.size(), 1u);
    EXPECT_EQ(outcomes[0].measures.at("threads"), 1);
    EXPECT_EQ(outcomes[0].measures.at("kit_ihp-sg13g2"), 1);
    EXPECT_EQ(outcomes[0].measures.at(rootName), 1);
}

TEST_F(SpiceRunner, KitModelsLoadThroughSpiceinit)
{
    Kit kit = installedKit();

    // The deck names the corner library without a path, so ngspice finds it only through the
    // sourcepath that the worker's .spiceinit builds from PDK_ROOT and PDK.
    ScopedVariable pdk("PDK", "sky130A");
    ScopedVariable pdkRoot("PDK_ROOT", (folder_ / "no-pdk").string());

    std::string deck = "inverter at mid rail\n"
                       ".lib cornerMOSlv.lib mos_tt\n"
                       "vdd vdd 0 1.2\n"
                       "vin in 0 0.6\n"
                       "xn out in 0 0 sg13_lv_nmos w=0.5u l=0.13u\n"
                       "xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u\n"
                       ".control\n"
                       "op\n"
                       "echo \"vout = $&v(out)\"\n"
                       ".endc\n"
                       ".end\n";
    Runner runner(kit, "tt", build_, 1);
    auto outcomes = runner.run({{"inverter_mid", deck, {"vout"}}}, "test");
    ASSERT_EQ(outcomes.size(), 1u);
    double vout = outcomes[0].measures.at("vout");
    EXPECT_GT(vout, 0.1);
    EXPECT_LT(vout, 1.1);
}

TEST_F(SpiceRunner, ZeroWorkersFails)
{
    EXPECT_THROW(Runner(installedKit(), "tt", build_, 0), Error);
    EXPECT_THROW(Runner(installedKit(), "tt", build_, -2), Error);
}

TEST_F(SpiceRunner, FirstFailureStopsRemainingJobs)
{
    Runner runner(installedKit(), "tt", build_, 1);
    std::vector<Job> jobs{
        {"divider_first", divider("first", "1.2"), {"vout"}},
        {"divider_broken", divider("broken", "1.2"), {"vnone"}},
        {"divider_third", divider("third", "0.9"), {"vout"}},
        {"divider_fourth", divider("fourth", "0.6"), {"vout"}},
    };
    std::string message = errorOf([&] { runner.run(jobs, "test"); });
    ASSERT_FALSE(message.empty()) << "failed job accepted";
    EXPECT_NE(message.find("divider_broken"), std::string::npos) << message;
    EXPECT_EQ(message.find("more failed"), std::string::npos) << message;

    // check only the job ahead of the failure ran
    EXPECT_EQ(cacheEntries().size(), 1u);
    EXPECT_EQ(runner.tallies().at("test").runs, 1);
}

TEST_F(SpiceRunner, ErrorCountsOtherFailures)
{
    // Both workers start a broken deck at once. The broken decks wait two seconds before they
    // finish, so the second worker has long started when the first failure is seen.
    Runner runner(installedKit(), "tt", build_, 2);
    std::string slow = divider("broken", "1.2");
    slow.insert(slow.find(".endc"), "shell sleep 2\n");
    std::vector<Job> jobs{
        {"divider_broken_a", "a " + slow, {"vnone"}},
        {"divider_broken_b", "b " + slow, {"vnone"}},
        {"divider_good", divider("good", "1.2"), {"vout"}},
    };
    std::string message = errorOf([&] { runner.run(jobs, "test"); });
    ASSERT_FALSE(message.empty()) << "failed jobs accepted";
    EXPECT_NE(message.find("divider_broken_"), std::string::npos) << message;
    EXPECT_NE(message.find("(and 1 more failed runs)"), std::string::npos) << message;
    EXPECT_TRUE(cacheEntries().empty());
}

TEST_F(SpiceRunner, JobsSharingDeckBothGetMeasures)
{
    Runner runner(installedKit(), "tt", build_, 2);
    std::string deck = divider("shared", "1.2");
    auto outcomes = runner.run({{"shared_a", deck, {"vout"}}, {"shared_b", deck, {"vout"}}}, "test");
    ASSERT_EQ(outcomes.size(), 2u);
    EXPECT_NEAR(outcomes[0].measures.at("vout"), 0.6, 1e-9);
    EXPECT_NEAR(outcomes[1].measures.at("vout"), 0.6, 1e-9);
    EXPECT_EQ(cacheEntries().size(), 1u);
}

TEST_F(SpiceRunner, ProgressLinesFollowRuns)
{
    Runner runner(installedKit(), "tt", build_, 1);
    std::vector<Job> jobs{
        {"divider_early", divider("early", "1.2"), {"vout"}},
        {"divider_late", divider("late", "0.9"), {"vout"}},
    };
    testing::internal::CaptureStdout();
    runner.run(jobs, "progress");
    std::string fresh = testing::internal::GetCapturedStdout();
    EXPECT_NE(fresh.find("[1/2] progress divider_early"), std::string::npos) << fresh;
    EXPECT_NE(fresh.find("[2/2] progress divider_late"), std::string::npos) << fresh;
    EXPECT_LT(fresh.find("divider_early"), fresh.find("divider_late")) << fresh;
    EXPECT_EQ(fresh.find("(cached)"), std::string::npos) << fresh;

    testing::internal::CaptureStdout();
    runner.run(jobs, "progress");
    std::string cached = testing::internal::GetCapturedStdout();
    EXPECT_NE(cached.find("[1/2] progress divider_early (cached)"), std::string::npos) << cached;
    EXPECT_NE(cached.find("[2/2] progress divider_late (cached)"), std::string::npos) << cached;

    // check a finished run is reported even when a later one fails
    testing::internal::CaptureStdout();
    std::string message = errorOf([&] {
        runner.run({{"divider_done", divider("done", "0.6"), {"vout"}}, {"divider_failing", divider("failing", "0.6"), {"vnone"}}}, "partial");
    });
    std::string partial = testing::internal::GetCapturedStdout();
    EXPECT_FALSE(message.empty());
    EXPECT_NE(partial.find("[1/2] partial divider_done"), std::string::npos) << partial;
    EXPECT_EQ(partial.find("divider_failing"), std::string::npos) << partial;
}

TEST_F(SpiceRunner, HeaderFollowsTitleLine)
{
    Runner runner(installedKit(), "tt", build_, 1);
    std::string deck = divider("header", "1.2");
    std::string simulated = runner.withHeader(deck);
    EXPECT_EQ(simulated.rfind("divider header\n* kit ihp-sg13g2 ", 0), 0u) << simulated;
    EXPECT_NE(simulated.find("* corner tt\n"), std::string::npos) << simulated;
    EXPECT_EQ(simulated.substr(simulated.size() - (deck.size() - deck.find('\n') - 1)), deck.substr(deck.find('\n') + 1));
    EXPECT_THROW(runner.withHeader("title only"), Error);
}

TEST_F(SpiceRunner, MissingLibrarySectionIsNamed)
{
    std::string deck = "inverter with no such corner\n"
                       ".lib cornerMOSlv.lib mos_xx\n"
                       "vdd vdd 0 1.2\n"
                       "vin in 0 0.6\n"
                       "xn out in 0 0 sg13_lv_nmos w=0.5u l=0.13u\n"
                       "xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u\n"
                       ".control\n"
                       "op\n"
                       "echo \"vout = $&v(out)\"\n"
                       ".endc\n"
                       ".end\n";
    std::string message = failedRun("corner_xx", deck, {"vout"});
    EXPECT_NE(message.find("ngspice exited with status 1: library file cornerMOSlv.lib, section definition mos_xx not found"),
              std::string::npos) << message;
    EXPECT_NE(message.find((build_ / "failed/corner_xx").string() + ".sp/.out"), std::string::npos) << message;

    // check the kept output holds the line the cause came from
    std::string output = readText(build_ / "failed/corner_xx.out");
    EXPECT_NE(output.find("section definition mos_xx not found"), std::string::npos) << output;
}

TEST_F(SpiceRunner, UnknownSubcircuitIsNamed)
{
    std::string deck = "no such cell\n"
                       "v1 in 0 1\n"
                       "x1 in out sg13g2_nosuchcell\n"
                       "r1 out 0 1k\n"
                       ".control\n"
                       "op\n"
                       "echo \"vout = $&v(out)\"\n"
                       ".endc\n"
                       ".end\n";
    std::string message = failedRun("no_cell", deck, {"vout"});
    EXPECT_NE(message.find("ngspice exited with status 1: unknown subckt: x1 in out sg13g2_nosuchcell"), std::string::npos) << message;
}

TEST_F(SpiceRunner, UnknownModelIsNamed)
{
    std::string deck = "diode of no model\n"
                       "v1 in 0 1\n"
                       "r1 in out 1k\n"
                       "d1 out 0 nosuchdiode\n"
                       ".control\n"
                       "op\n"
                       "echo \"vout = $&v(out)\"\n"
                       ".endc\n"
                       ".end\n";
    std::string message = failedRun("no_model", deck, {"vout"});
    EXPECT_NE(message.find("ngspice exited with status 1: can't find model 'nosuchdiode' from line d1 out 0 nosuchdiode, then line"),
              std::string::npos) << message;
    EXPECT_NE(message.find("could not find a valid modelname"), std::string::npos) << message;
}

TEST_F(SpiceRunner, BadCardIsNamedWithItsReason)
{
    std::string deck = "resistor with three values\n"
                       "v1 in 0 1\n"
                       "r1 in 0 1k 2k 3k\n"
                       ".control\n"
                       "op\n"
                       "echo \"vout = $&v(in)\"\n"
                       ".endc\n"
                       ".end\n";
    std::string message = failedRun("bad_card", deck, {"vout"});
    EXPECT_NE(message.find("(r1 in 0 1k 2k 3k): unknown parameter (3k)"), std::string::npos) << message;
}

TEST_F(SpiceRunner, SingularMatrixComesAheadOfTimestep)
{
    // Two sources across one node leave the matrix singular, and ngspice then gives up on the
    // operating point with a timestep too small. The singular matrix is printed first.
    std::string deck = "two sources on one node\n"
                       "v1 in 0 1\n"
                       "v2 in 0 2\n"
                       "r1 in 0 1k\n"
                       ".control\n"
                       "op\n"
                       "echo \"vout = $&v(in)\"\n"
                       ".endc\n"
                       ".end\n";
    std::string message = failedRun("source_loop", deck, {"vout"});
    size_t singular = message.find("singular matrix: check node v1#branch");
    size_t timestep = message.find(", then Transient op failed, timestep too small");
    EXPECT_NE(singular, std::string::npos) << message;
    EXPECT_NE(timestep, std::string::npos) << message;
    EXPECT_LT(singular, timestep) << message;
}

TEST_F(SpiceRunner, SingularMatrixWarningAloneDoesNotFail)
{
    // A node fed by a current source into a capacitor is singular at the operating point, but
    // the transient operating point still converges and the run is good.
    std::string deck = "current into a capacitor\n"
                       "i1 0 a 1m\n"
                       "c1 a 0 1p\n"
                       ".control\n"
                       "op\n"
                       "echo \"va = $&v(a)\"\n"
                       ".endc\n"
                       ".end\n";
    Runner runner(installedKit(), "tt", build_, 1);
    auto outcomes = runner.run({{"floating_cap", deck, {"va"}}}, "test");
    ASSERT_EQ(outcomes.size(), 1u);
    report("floating_cap va", std::to_string(outcomes[0].measures.at("va")));
    EXPECT_GT(outcomes[0].measures.at("va"), 0);
    EXPECT_EQ(cacheEntries().size(), 1u);
    EXPECT_FALSE(fs::exists(build_ / "failed"));
}

TEST_F(SpiceRunner, MissingMeasureGivesWarningAhead)
{
    std::string deck = "current into a capacitor\n"
                       "i1 0 a 1m\n"
                       "c1 a 0 1p\n"
                       ".control\n"
                       "op\n"
                       "echo \"va = $&v(a)\"\n"
                       ".endc\n"
                       ".end\n";
    std::string message = failedRun("floating_cap", deck, {"va", "vnone"});
    EXPECT_NE(message.find("measure vnone missing from ngspice output, after ngspice printed: singular matrix: check node a"),
              std::string::npos) << message;
}

TEST_F(SpiceRunner, AbortedTransientFailsThoughMeasured)
{
    // The source switches on its own output, so the transient stops at the input edge with a
    // timestep too small. ngspice still prints vmax from the part it ran.
    std::string deck = "source that flips on its own output\n"
                       "v1 in 0 pulse(0 1 1n 1p 1p 5n 10n)\n"
                       "b1 out 0 v = v(in) > 0.5 ? (v(out) < 0.5 ? 1 : 0) : 0\n"
                       "r1 out 0 1k\n"
                       ".control\n"
                       "tran 10p 5n\n"
                       "meas tran vmax max v(out)\n"
                       ".endc\n"
                       ".end\n";
    std::string message = failedRun("flip_flop", deck, {"vmax"});
    EXPECT_NE(message.find("TRAN: Timestep too small"), std::string::npos) << message;
    EXPECT_NE(readText(build_ / "failed/flip_flop.out").find("vmax"), std::string::npos);
}

TEST_F(SpiceRunner, FailedMeasureIsNamed)
{
    // ngspice exits with status 0 here, so the runner fails the run on the error line alone.
    std::string deck = "crossing that never comes\n"
                       "v1 in 0 pwl(0 0 1n 1)\n"
                       "r1 in out 1k\n"
                       "c1 out 0 1p\n"
                       ".control\n"
                       "tran 10p 2n\n"
                       "meas tran tcross when v(out)=5 rise=1\n"
                       "echo \"tcross = $&tcross\"\n"
                       ".endc\n"
                       ".end\n";
    std::string message = failedRun("no_crossing", deck, {"tcross"});
    EXPECT_NE(message.find("ngspice reported: measure tcross when(WHEN) : out of interval"), std::string::npos) << message;
}

TEST_F(SpiceRunner, FailureWithoutCauseLineSaysSo)
{
    std::string deck = "quits with status three\n"
                       "v1 in 0 1\n"
                       "r1 in 0 1k\n"
                       ".control\n"
                       "op\n"
                       "echo \"vout = $&v(in)\"\n"
                       "quit 3\n"
                       ".endc\n"
                       ".end\n";
    std::string message = failedRun("quit_three", deck, {"vout"});
    EXPECT_NE(message.find("ngspice exited with status 3 and printed no line that names a cause; read its output in " +
                           (build_ / "failed/quit_three.out").string()),
              std::string::npos) << message;
}

TEST_F(SpiceRunner, MissingIncludeFileNamesJob)
{
    // The runner follows every load to hash it into the header, so ngspice never runs here.
    std::string deck = "include of no file\n"
                       ".include nosuchfile.spice\n"
                       "v1 in 0 1\n"
                       "r1 in 0 1k\n"
                       ".end\n";
    Runner runner(installedKit(), "tt", build_, 1);
    std::string message = errorOf([&] { runner.run({{"no_include", deck, {"vout"}}}, "test"); });
    report("no_include", message);
    EXPECT_NE(message.find("no_include (deck \"include of no file\"): "), std::string::npos) << message;
    EXPECT_NE(message.find("nosuchfile.spice"), std::string::npos) << message;
}

TEST_F(SpiceRunner, CacheEntryCarriesMeasuresDigest)
{
    Job job{"divider_digit", divider("digit", "0.00960248"), {"vout"}};
    fs::path entry = cacheOneDivider(job);
    ASSERT_FALSE(entry.empty());
    json stored = json::parse(readText(entry));
    report("measures_sha256", stored["measures_sha256"].dump());
    EXPECT_EQ(stored["measures_sha256"], imtau::sha256("vout=0.00480124\n"));

    // read it back where ngspice cannot start
    ScopedVariable path("PATH", emptyPath().string());
    Runner runner(installedKit(), "tt", build_, 1);
    auto outcomes = runner.run({job}, "test");
    ASSERT_EQ(outcomes.size(), 1u);
    EXPECT_TRUE(outcomes[0].cached);
    EXPECT_EQ(outcomes[0].measures.at("vout"), 0.00480124);
}

TEST_F(SpiceRunner, CacheEntryWithSameValueRewrittenIsRead)
{
    Job job{"divider_digit", divider("digit", "0.00960248"), {"vout"}};
    fs::path entry = cacheOneDivider(job);
    ASSERT_FALSE(entry.empty());
    replaceInFile(entry, "0.00480124", "4.80124e-3");

    ScopedVariable path("PATH", emptyPath().string());
    Runner runner(installedKit(), "tt", build_, 1);
    auto outcomes = runner.run({job}, "test");
    ASSERT_EQ(outcomes.size(), 1u);
    report("vout written as 4.80124e-3", std::to_string(outcomes[0].measures.at("vout")));
    EXPECT_TRUE(outcomes[0].cached);
    EXPECT_EQ(outcomes[0].measures.at("vout"), 0.00480124);
}

TEST_F(SpiceRunner, CacheEntryWithChangedDigitFails)
{
    Job job{"divider_digit", divider("digit", "0.00960248"), {"vout"}};
    fs::path entry = cacheOneDivider(job);
    ASSERT_FALSE(entry.empty());
    replaceInFile(entry, "0.00480124", "0.00980124");

    Runner runner(installedKit(), "tt", build_, 1);
    std::string message = errorOf([&] { runner.run({job}, "test"); });
    report("vout changed to 0.00980124", message);
    ASSERT_FALSE(message.empty()) << "changed measure accepted";
    EXPECT_NE(message.find(entry.string() + ": cache entry of deck \"divider digit\""), std::string::npos) << message;
    EXPECT_NE(message.find("do not match its measures_sha256"), std::string::npos) << message;
    EXPECT_NE(message.find("delete it to simulate again"), std::string::npos) << message;
    EXPECT_EQ(message.find("r1 in out"), std::string::npos) << message;
}

TEST_F(SpiceRunner, CacheEntryWithoutDigestFails)
{
    Job job{"divider_undigested", divider("undigested", "1.2"), {"vout"}};
    fs::path entry = cacheOneDivider(job);
    ASSERT_FALSE(entry.empty());
    json stored = json::parse(readText(entry));
    stored.erase("measures_sha256");
    writeText(entry, stored.dump(1));

    Runner runner(installedKit(), "tt", build_, 1);
    std::string message = errorOf([&] { runner.run({job}, "test"); });
    report("entry without measures_sha256", message);
    ASSERT_FALSE(message.empty()) << "entry without digest accepted";
    EXPECT_NE(message.find(entry.string()), std::string::npos) << message;
    EXPECT_NE(message.find("has no measures_sha256; delete it to simulate again"), std::string::npos) << message;
}

TEST_F(SpiceRunner, GarbledCacheEntryFails)
{
    Job job{"divider_garbled", divider("garbled", "1.2"), {"vout"}};
    fs::path entry = cacheOneDivider(job);
    ASSERT_FALSE(entry.empty());
    replaceInFile(entry, "\"measures\": {", "\"measures\": {{");

    Runner runner(installedKit(), "tt", build_, 1);
    std::string message = errorOf([&] { runner.run({job}, "test"); });
    report("garbled entry", message);
    ASSERT_FALSE(message.empty()) << "garbled entry accepted";
    EXPECT_NE(message.find(entry.string()), std::string::npos) << message;
    EXPECT_NE(message.find("is not valid JSON"), std::string::npos) << message;
    EXPECT_EQ(message.find("r1 in out"), std::string::npos) << message;
}

TEST_F(SpiceRunner, UndefinedParameterIsNamed)
{
    std::string message = failedRun("param_nosuch", dividerWith("resistor of no parameter", "r3 out 0 {nosuch}\n"), {"vout"});
    EXPECT_NE(message.find("ngspice exited with status 1: netlist line "), std::string::npos) << message;
    EXPECT_NE(message.find(": Undefined parameter [nosuch]"), std::string::npos) << message;
}

// ngspice 45 drops each card below with a warning and exits with status 0, and the divider still
// prints vout, so only the warning can fail these runs.

TEST_F(SpiceRunner, DroppedInstanceLineFails)
{
    std::string message = failedRun("cap_no_ground", dividerWith("cap without ground", "cn out 1.0e-15\n"), {"vout"});
    EXPECT_NE(message.find("ngspice reported: 'cn out 1.0e-15' is not a valid capacitor instance line, ignored!"), std::string::npos)
        << message;
}

TEST_F(SpiceRunner, UnknownModelTypeFails)
{
    // The diode takes the second card of its name, so the run would go on without the first.
    std::string cards = "d1 out 0 dm\n"
                        ".model dm nfoo\n"
                        ".model dm d\n";
    std::string message = failedRun("model_nfoo", dividerWith("model of an unknown type", cards), {"vout"});
    EXPECT_NE(message.find("ngspice reported: model on line "), std::string::npos) << message;
    EXPECT_NE(message.find(" (.model dm nfoo ...): Unknown model type nfoo - ignored"), std::string::npos) << message;
}

TEST_F(SpiceRunner, UnknownModelParameterFails)
{
    std::string cards = "d1 out 0 dm\n"
                        ".model dm d levl=3\n";
    std::string message = failedRun("model_levl", dividerWith("diode model with levl", cards), {"vout"});
    EXPECT_NE(message.find("ngspice reported: model on line "), std::string::npos) << message;
    EXPECT_NE(message.find(" (.model dm d levl=3 ...): unrecognized parameter (levl) - ignored"), std::string::npos) << message;
}

TEST_F(SpiceRunner, IllegalModelLevelFails)
{
    std::string cards = "m1 out out 0 0 nm w=1u l=1u\n"
                        ".model nm nmos level=100\n";
    std::string message = failedRun("model_level", dividerWith("mos model of level 100", cards), {"vout"});
    EXPECT_NE(message.find("ngspice reported: Illegal value for level. Level must be < 99 (Setting Level to 1)"), std::string::npos)
        << message;
}

TEST_F(SpiceRunner, ModelNotFoundAloneFails)
{
    // ngspice takes tc for a model name and simulates the resistor without it.
    std::string message = failedRun("resistor_tc", dividerWith("resistor with a bare tc", "r3 out 0 1k tc\n"), {"vout"});
    EXPECT_NE(message.find("ngspice reported: can't find model 'tc' from line r3 out 0 1k tc"), std::string::npos) << message;
}

TEST_F(SpiceRunner, RedefinedSubcircuitFails)
{
    std::string cards = ".subckt load a\n"
                        "r1 a 0 1k\n"
                        ".ends\n"
                        ".subckt load a\n"
                        "r1 a 0 2k\n"
                        ".ends\n"
                        "x1 out load\n";
    std::string message = failedRun("load_twice", dividerWith("load defined twice", cards), {"vout"});
    EXPECT_NE(message.find("ngspice reported: redefinition of .subckt load, ignored"), std::string::npos) << message;
}

TEST_F(SpiceRunner, InitialConditionOnMissingNodeFails)
{
    std::string message = failedRun("ic_nonode", dividerWith("ic on no node", ".ic v(nonode)=1\n"), {"vout"});
    EXPECT_NE(message.find("ngspice reported: IC on non-existent node - nonode, ignored (line .ic v(nonode)=1)"), std::string::npos)
        << message;
}

TEST_F(SpiceRunner, NodesetOnMissingNodeFails)
{
    std::string message = failedRun("nodeset_nonode", dividerWith("nodeset on no node", ".nodeset v(nonode)=1\n"), {"vout"});
    EXPECT_NE(message.find("ngspice reported: Nodeset on non-existent node - nonode, ignored (line .nodeset v(nonode)=1)"),
              std::string::npos) << message;
}

TEST_F(SpiceRunner, UnreadableTemperatureFails)
{
    std::string message = failedRun("temp_abc", dividerWith("temperature abc", ".temp abc\n"), {"vout"});
    EXPECT_NE(message.find("ngspice reported: Could not set temperature to abc (set to default 27 C instead)"), std::string::npos)
        << message;
}

TEST_F(SpiceRunner, UnknownIntegrationMethodFails)
{
    std::string message = failedRun("method_foo", dividerWith("method foo", ".option method=foo\n"), {"vout"});
    EXPECT_NE(message.find("ngspice reported: unsupported integration method (.option method)"), std::string::npos) << message;
}

TEST_F(SpiceRunner, UnsupportedOptionFails)
{
    std::string message = failedRun("option_itl3", dividerWith("option itl3", ".options itl3=5\n"), {"vout"});
    EXPECT_NE(message.find("ngspice reported: option itl3 is currently unsupported."), std::string::npos) << message;
}

TEST_F(SpiceRunner, IncompleteMeasureFails)
{
    std::string message = failedRun("meas_bare", dividerWith("measure with no quantity", ".meas op vbare\n"), {"vout"});
    EXPECT_NE(message.find("ngspice reported: Incomplete measurement statement in line .meas op vbare, ignored"), std::string::npos)
        << message;
}

TEST_F(SpiceRunner, UnknownControlCommandFails)
{
    std::string message = failedRun("command_foo", dividerWith("command foo", "", "foocmd\n"), {"vout"});
    EXPECT_NE(message.find("ngspice reported: foocmd: no such command available in ngspice"), std::string::npos) << message;
}

TEST_F(SpiceRunner, MissingVectorFails)
{
    std::string message = failedRun("print_nonode", dividerWith("print of no node", "", "print v(nonode)\n"), {"vout"});
    EXPECT_NE(message.find("ngspice reported: vector nonode is not available or has zero length."), std::string::npos) << message;
}

TEST_F(SpiceRunner, AcWithMissingStopFails)
{
    // The ac runs after vout is printed, so that vout still holds the operating point.
    std::string deck = divider("ac without its stop", "1.2");
    deck.insert(deck.find(".endc"), "ac dec 10 1\n");
    std::string message = failedRun("ac_short", deck, {"vout"});
    EXPECT_NE(message.find("ngspice reported: ngspice assumes default parameter(s) for ac simulation (line '.ac dec 10 1')"),
              std::string::npos) << message;
}
