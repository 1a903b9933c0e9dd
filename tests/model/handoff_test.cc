// Stage hand-offs: bad inputs on a copy of the built model files
#include "../unit/support.hh"

#include "util/format.hh"

#include <nlohmann/json.hpp>

#include <gtest/gtest.h>

#include <array>
#include <cerrno>
#include <chrono>
#include <csignal>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <iostream>
#include <linux/capability.h>
#include <memory>
#include <regex>
#include <set>
#include <sstream>
#include <sys/prctl.h>
#include <sys/resource.h>
#include <sys/syscall.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace imtau;
using test::readText;
using test::replaceInFile;

using imtau::test::has;

namespace {

struct Result {
    int status = -1;       // exit status, or 128 + signal
    std::string output;    // stdout and stderr
};

// A copy of the built model files and library in a folder of its own, with the built-in
// configuration pointed at it.
class Handoff : public ::testing::Test {
protected:
    void SetUp() override
    {
        for (const fs::path file : {"build/model/tt/sheet.json", "build/model/tt/switch.json", "build/model/tt/cells.json",
                                    "build/model/tt/misses.txt", "build/lib/imtau_tt.lib", "build/wire/tt/imtau_test.check"})
            ASSERT_TRUE(fs::exists(file)) << file << " missing (run imtau run and imtau wire --check first)";
        fs::create_directories(model());
        fs::create_directories(library().parent_path());
        for (const char* name : {"sheet.json", "switch.json", "cells.json", "misses.txt"})
            fs::copy_file(fs::path("build/model/tt") / name, model() / name);
        fs::copy_file("build/lib/imtau_tt.lib", library());

        // the wire checks that the pending list is compared with
        fs::create_directories(folder_.path() / "build/wire/tt");
        for (const auto& entry : fs::directory_iterator("build/wire/tt"))
            if (entry.path().extension() == ".check")
                fs::copy_file(entry.path(), folder_.path() / "build/wire/tt" / entry.path().filename());
        configText_ = std::regex_replace(readText("config/sg13g2.toml"), std::regex("\nbuild = \"build\""),
                                         "\nbuild = \"" + (folder_.path() / "build").string() + "\"");
        ASSERT_TRUE(has(configText_, folder_.path().string())) << "no build key in config/sg13g2.toml";
        config_ = configWith("", "");
    }

    fs::path model() const { return folder_.path() / "build/model/tt"; }
    fs::path library() const { return folder_.path() / "build/lib/imtau_tt.lib"; }

    // the configuration with one text replaced, as its own file
    fs::path configWith(const std::string& from, const std::string& to)
    {
        std::string text = configText_;
        if (!from.empty()) {
            size_t at = text.find(from);
            if (at == std::string::npos)
                throw Error("config/sg13g2.toml has no '" + from + "'");
            text.replace(at, from.size(), to);
        }
        fs::path file = folder_.path() / ("config" + std::to_string(configs_++) + ".toml");
        std::ofstream(file) << text;
        return file;
    }

    // Start imtau with arguments, its output on the returned pipe end. limit, when given, caps
    // the size of every file it writes. With permissions false, imtau runs without the right to
    // override file permissions, as a user other than root would, so that root too is stopped by a
    // folder without write permission.
    static pid_t start(const std::vector<std::string>& arguments, int& output, rlim_t limit = RLIM_INFINITY, bool permissions = true)
    {
        int pipeEnds[2];
        if (pipe(pipeEnds) != 0)
            throw Error("cannot make a pipe");
        pid_t child = fork();
        if (child == 0) {
            dup2(pipeEnds[1], 1);
            dup2(pipeEnds[1], 2);
            close(pipeEnds[0]);
            close(pipeEnds[1]);
            struct rlimit size {limit, limit};
            setrlimit(RLIMIT_FSIZE, &size);
            if (!permissions && geteuid() == 0 && !dropOverride()) {
                std::fprintf(stderr, "handoff test: cannot drop CAP_DAC_OVERRIDE\n");
                _exit(126);
            }
            std::vector<std::string> words{IMTAU_BINARY};
            words.insert(words.end(), arguments.begin(), arguments.end());
            std::vector<char*> argv;
            for (auto& word : words)
                argv.push_back(word.data());
            argv.push_back(nullptr);
            execv(argv[0], argv.data());
            _exit(127);
        }
        close(pipeEnds[1]);
        output = pipeEnds[0];
        return child;
    }

    // Read to the end of the output and wait for the exit.
    static Result finish(pid_t child, int output)
    {
        Result result;
        std::array<char, 4096> buffer;
        for (ssize_t got; (got = read(output, buffer.data(), buffer.size())) > 0;)
            result.output.append(buffer.data(), static_cast<size_t>(got));
        close(output);
        int status = 0;
        waitpid(child, &status, 0);
        result.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
        return result;
    }

    static Result imtau(const std::vector<std::string>& arguments, rlim_t limit = RLIM_INFINITY, bool permissions = true)
    {
        int output = -1;
        pid_t child = start(arguments, output, limit, permissions);
        return finish(child, output);
    }

    // Take CAP_DAC_OVERRIDE out of this process and of what it executes
    static bool dropOverride()
    {
        __user_cap_header_struct header{_LINUX_CAPABILITY_VERSION_3, 0};
        __user_cap_data_struct data[2] = {};
        if (syscall(SYS_capget, &header, data) != 0)
            return false;
        for (auto* set : {&data[0].effective, &data[0].permitted, &data[0].inheritable})
            *set &= ~(1u << CAP_DAC_OVERRIDE);
        if (prctl(PR_CAPBSET_DROP, CAP_DAC_OVERRIDE, 0, 0, 0) != 0)
            return false;
        return syscall(SYS_capset, &header, data) == 0;
    }

    // ngspice processes whose parent is parent
    static std::set<pid_t> ngspiceChildren(pid_t parent)
    {
        std::set<pid_t> found;
        for (const auto& entry : fs::directory_iterator("/proc")) {
            std::string name = entry.path().filename().string();
            if (name.find_first_not_of("0123456789") != std::string::npos)
                continue;
            std::string stat = readText(entry.path() / "stat");
            size_t open = stat.find('('), close = stat.rfind(')');
            if (open == std::string::npos || close == std::string::npos)
                continue;
            std::istringstream rest(stat.substr(close + 1));
            std::string state;
            long parentId = 0;
            rest >> state >> parentId;
            if (stat.substr(open + 1, close - open - 1) == "ngspice" && parentId == parent)
                found.insert(std::stoi(name));
        }
        return found;
    }

    // the line that carries imtau's error
    static std::string lastLine(const Result& result)
    {
        size_t start = result.output.find("imtau: ");
        if (start == std::string::npos)
            return "(no error line)";
        return result.output.substr(start, result.output.find('\n', start) - start);
    }

    // Expect a failure whose message holds every part, with the library and misses.txt as before.
    void expectRefused(const Result& result, const std::vector<std::string>& parts)
    {
        std::cout << "  exit " << result.status << ": " << lastLine(result) << "\n";
        EXPECT_NE(result.status, 0);
        for (const auto& part : parts)
            EXPECT_TRUE(has(result.output, part)) << "no '" << part << "' in\n" << result.output;
        EXPECT_EQ(readText(library()), readText("build/lib/imtau_tt.lib")) << "the last library was not kept";
        EXPECT_EQ(readText(model() / "misses.txt"), readText("build/model/tt/misses.txt")) << "misses.txt was not kept";
    }

    test::TempFolder folder_{"imtau_handoff"};
    std::string configText_;
    fs::path config_;
    int configs_ = 0;
};

}  // namespace

TEST_F(Handoff, CopyWritesTheSameLibrary)
{
    fs::remove(library());
    Result result = imtau({"liberty", "-c", config_.string()});
    std::cout << "  exit " << result.status << "\n";
    ASSERT_EQ(result.status, 0) << result.output;
    EXPECT_EQ(readText(library()), readText("build/lib/imtau_tt.lib"));
    Result pending = imtau({"pending", "-c", config_.string()});
    EXPECT_EQ(pending.status, 0) << pending.output;
}

TEST_F(Handoff, OtherCornerIsRefused)
{
    fs::path ff = configWith("process = \"tt\"\nvdd = 1.2\ntemp = 25", "process = \"ff\"\nvdd = 1.32\ntemp = -40");
    expectRefused(imtau({"liberty", "-c", ff.string()}),
                  {"switch.json", ff.string(), "process tt where line", "gives ff", "vdd 1.2 where", "gives 1.32", "temp 25"});
    expectRefused(imtau({"pending", "-c", ff.string()}), {"sheet.json", "process tt"});
}

TEST_F(Handoff, EighthCellIsRefused)
{
    fs::path eight = configWith("\"sg13g2_xnor2_1\"]", "\"sg13g2_xnor2_1\", \"sg13g2_nor2_1\"]");
    expectRefused(imtau({"liberty", "-c", eight.string()}), {"cells.json", "sg13g2_nor2_1", eight.string() + ":"});
    expectRefused(imtau({"pending", "-c", eight.string()}), {"cells.json", "sg13g2_nor2_1", eight.string() + ":"});
}

TEST_F(Handoff, CellDroppedFromItsModelFileIsRefused)
{
    // take buf_8 out of the cells but not out of the record
    auto root = readJson(model() / "cells.json");
    auto& cells = root["cells"];
    size_t before = cells.size();
    for (size_t i = 0; i < cells.size(); ++i)
        if (cells[i]["name"] == "sg13g2_buf_8")
            cells.erase(i);
    ASSERT_EQ(cells.size(), before - 1);
    writeJson(model() / "cells.json", root);
    expectRefused(imtau({"liberty", "-c", config_.string()}), {"cells.json", "made_from"});
    expectRefused(imtau({"pending", "-c", config_.string()}), {"cells.json", "made_from"});
}

TEST_F(Handoff, SheetChangedAfterTheSwitchModelIsRefused)
{
    // Cox of the nMOS 1% up
    auto root = readJson(model() / "sheet.json");
    double cox = root["sg13_lv_nmos"]["cox"].get<double>();
    root["sg13_lv_nmos"]["cox"] = cox * 1.01;
    writeJson(model() / "sheet.json", root);
    expectRefused(imtau({"liberty", "-c", config_.string()}), {"switch.json", "sheet.json", "imtau switch"});
    expectRefused(imtau({"pending", "-c", config_.string()}), {"switch.json", "sheet.json", "imtau switch"});
}

TEST_F(Handoff, FailedLibraryKeepsTheLastOne)
{
    // a cell whose function is empty fails in the writer
    replaceInFile(model() / "cells.json", "\"Y\": \"!A\"", "\"Y\": \"\"");
    expectRefused(imtau({"liberty", "-c", config_.string()}), {"sg13g2_inv_2"});

    expectRefused(imtau({"pending", "-c", config_.string()}), {"cells.json", "sg13g2_inv_2"});
}

TEST_F(Handoff, InterruptedLibraryKeepsTheLastOne)
{
    // let no file grow past 16 kB, so the 130 kB library is cut short
    Result result = imtau({"liberty", "-c", config_.string()}, 16 * 1024);
    std::cout << "  status " << result.status << "\n";
    EXPECT_NE(result.status, 0);
    EXPECT_EQ(readText(library()), readText("build/lib/imtau_tt.lib"));
    for (const auto& entry : fs::directory_iterator(library().parent_path()))
        std::cout << "  left in lib/: " << entry.path().filename().string() << "\n";
}

TEST_F(Handoff, EmptyOrForeignMissesFail)
{
    std::ofstream(model() / "misses.txt", std::ios::trunc).flush();
    Result result = imtau({"pending", "-c", config_.string()});
    std::cout << "  exit " << result.status << ": " << lastLine(result) << "\n";
    EXPECT_NE(result.status, 0);
    EXPECT_TRUE(has(result.output, "misses.txt:1")) << result.output;

    // a cells.json that still reads, but is not the one the misses came from
    fs::copy_file("build/model/tt/misses.txt", model() / "misses.txt", fs::copy_options::overwrite_existing);
    auto root = readJson(model() / "cells.json");
    root["units"] = root["units"].get<std::string>() + " ";
    writeJson(model() / "cells.json", root);
    result = imtau({"pending", "-c", config_.string()});
    std::cout << "  exit " << result.status << ": " << lastLine(result) << "\n";
    EXPECT_NE(result.status, 0);
    EXPECT_TRUE(has(result.output, "misses.txt:1") && has(result.output, "another")) << result.output;
}

TEST_F(Handoff, SwitchModelChangedAfterTheFitIsRefused)
{
    // Cg of the reference inverter 1% up
    std::string text = readText(model() / "switch.json");
    std::smatch found;
    ASSERT_TRUE(std::regex_search(text, found, std::regex("\"cg\": ([0-9.e-]+)")));
    double cg = std::stod(found[1]);
    replaceInFile(model() / "switch.json", found[0].str(), "\"cg\": " + formatNumber(cg * 1.01));
    expectRefused(imtau({"liberty", "-c", config_.string()}), {"cells.json", "switch.json", "imtau fit"});
    expectRefused(imtau({"pending", "-c", config_.string()}), {"cells.json", "switch.json", "imtau fit"});
}

TEST_F(Handoff, BadConfigurationIsRefusedBeforeAnyRun)
{
    fs::path hyphen = configWith("name = \"tt\"", "name = \"tt-hot\"");
    expectRefused(imtau({"run", "-c", hyphen.string()}), {hyphen.string() + ":", "tt-hot"});
    fs::path xx = configWith("process = \"tt\"", "process = \"xx\"");
    expectRefused(imtau({"sheet", "-c", xx.string()}), {xx.string() + ":", "process xx", "cornerMOSlv.lib"});
    fs::path nokit = configWith("\"sg13g2_xnor2_1\"]", "\"sg13g2_nokit_1\"]");
    expectRefused(imtau({"fit", "-c", nokit.string()}), {nokit.string() + ":", "sg13g2_nokit_1", "sg13g2_stdcell.spice"});
    for (const char* jobs : {"0", "abc", "1.5", "-1", "4097"})
        expectRefused(imtau({"liberty", "-c", config_.string(), "-j", jobs}), {"-j", std::string("'") + jobs + "'"});
    for (const char* jobs : {"1", "4096"}) {
        Result result = imtau({"liberty", "-c", config_.string(), "-j", jobs});
        EXPECT_EQ(result.status, 0) << "-j " << jobs << "\n" << result.output;
    }
    fs::path nan = configWith("vdd = 1.2", "vdd = nan");
    expectRefused(imtau({"liberty", "-c", nan.string()}), {nan.string() + ":9:", "vdd"});
    fs::path hot = configWith("temp = 25", "temp = inf");
    expectRefused(imtau({"liberty", "-c", hot.string()}), {hot.string() + ":10:", "temp"});
    EXPECT_FALSE(fs::exists(folder_.path() / "build/cache")) << "a bad configuration reached the simulator";
}

TEST_F(Handoff, MissingOrForeignWireCheckFails)
{
    fs::path check = folder_.path() / "build/wire/tt/imtau_test.check";
    fs::remove(check);
    Result result = imtau({"pending", "-c", config_.string()});
    std::cout << "  exit " << result.status << ": " << lastLine(result) << "\n";
    EXPECT_NE(result.status, 0);
    EXPECT_TRUE(has(result.output, "imtau_test.check") && has(result.output, "imtau wire --check")) << result.output;

    // a check of another description than the committed one
    fs::copy_file("build/wire/tt/imtau_test.check", check);
    std::string text = readText(check);
    std::smatch found;
    ASSERT_TRUE(std::regex_search(text, found, std::regex("sha256 ([0-9a-f]{64})")));
    replaceInFile(check, found[1].str(), std::string(64, '0'));
    result = imtau({"pending", "-c", config_.string()});
    std::cout << "  exit " << result.status << ": " << lastLine(result) << "\n";
    EXPECT_NE(result.status, 0);
    EXPECT_TRUE(has(result.output, "imtau_test.check:1") && has(result.output, "another")) << result.output;
}

TEST_F(Handoff, WireMissOffThePendingListFails)
{
    // a sink of the test design written as a miss that the list does not hold
    fs::path check = folder_.path() / "build/wire/tt/imtau_test.check";
    std::ofstream(check, std::ios::app) << "miss wire:tt/adder.carry4/nokit/A/delay/rise  delay 90 ps against 48 ps from ngspice\n";
    Result result = imtau({"pending", "-c", config_.string()});
    std::cout << "  exit " << result.status << ": " << lastLine(result) << "\n";
    EXPECT_NE(result.status, 0);
    EXPECT_TRUE(has(result.output, "wire:tt/adder.carry4/nokit/A/delay/rise misses but is not listed")) << result.output;
}

TEST_F(Handoff, FitWhoseEffortOrTimeUnitIsNotPositiveIsRefused)
{
    // the first fit of cells.json, at and past each limit
    std::string text = readText(model() / "cells.json");
    std::smatch g, tp0;
    ASSERT_TRUE(std::regex_search(text, g, std::regex("\"g\": [0-9.e-]+")));
    ASSERT_TRUE(std::regex_search(text, tp0, std::regex("\"tp0\": [0-9.e-]+")));
    for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{
             {g[0].str(), "\"g\": -5.0"}, {g[0].str(), "\"g\": 0.0"}, {tp0[0].str(), "\"tp0\": 0.0"}, {tp0[0].str(), "\"tp0\": -1e-12"}}) {
        SCOPED_TRACE(to);
        fs::copy_file("build/model/tt/cells.json", model() / "cells.json", fs::copy_options::overwrite_existing);
        replaceInFile(model() / "cells.json", from, to);
        std::string figure = to.substr(1, to.find('"', 1) - 1);
        expectRefused(imtau({"liberty", "-c", config_.string()}),
                      {(model() / "cells.json").string() + ": sg13g2_inv_2 A_Y cell_fall: " + figure + " must be a positive"});
    }

    // a small positive g is a fit
    fs::copy_file("build/model/tt/cells.json", model() / "cells.json", fs::copy_options::overwrite_existing);
    replaceInFile(model() / "cells.json", g[0].str(), "\"g\": 1e-9");
    Result result = imtau({"liberty", "-c", config_.string()});
    EXPECT_EQ(result.status, 0) << result.output;
}

TEST_F(Handoff, TableWithASlewThatIsNotPositiveIsRefused)
{
    // lower the first transition fit of cells.json by far more than its slews
    std::string text = readText(model() / "cells.json");
    size_t table = text.find("\"fall_transition\": {");
    ASSERT_NE(table, std::string::npos);
    std::smatch p;
    std::string rest = text.substr(table);
    ASSERT_TRUE(std::regex_search(rest, p, std::regex("\"p\": [0-9.e-]+")));
    text.replace(table + p.position(0), p.length(0), "\"p\": -1000.0");
    std::ofstream(model() / "cells.json", std::ios::trunc) << text;
    expectRefused(imtau({"liberty", "-c", config_.string()}),
                  {(model() / "cells.json").string() + ":", "sg13g2_inv_2 arc A_Y fall_transition gives a slew of -", "must be positive"});
}

TEST_F(Handoff, CellWithoutArcsNamesItsModelFile)
{
    auto root = readJson(model() / "cells.json");
    ASSERT_EQ(root["cells"][0]["name"], "sg13g2_inv_2");
    root["cells"][0]["arcs"] = nlohmann::json::array();
    writeJson(model() / "cells.json", root);
    expectRefused(imtau({"liberty", "-c", config_.string()}), {(model() / "cells.json").string() + ": sg13g2_inv_2: input A has no arc"});
}

TEST_F(Handoff, LibraryOtherThanTheOneOfItsMissesFails)
{
    // emptied, replaced by the kit's typical library, missing
    std::string built = readText(library());
    std::vector<std::pair<std::string, std::string>> cases{{"emptied", ""}, {"the kit's typical library", readText(test::typicalLiberty())}};
    for (const auto& [what, text] : cases) {
        SCOPED_TRACE(what);
        std::ofstream(library(), std::ios::trunc) << text;
        Result result = imtau({"pending", "-c", config_.string()});
        std::cout << "  " << what << ": exit " << result.status << ": " << lastLine(result) << "\n";
        EXPECT_EQ(result.status, 1);
        EXPECT_TRUE(has(result.output, library().string() + ": is not the library that " + (model() / "misses.txt").string() + ":2"))
            << result.output;
    }
    fs::remove(library());
    Result result = imtau({"pending", "-c", config_.string()});
    std::cout << "  missing: exit " << result.status << ": " << lastLine(result) << "\n";
    EXPECT_EQ(result.status, 1);
    EXPECT_TRUE(has(result.output, library().string() + ": cannot read the library")) << result.output;

    // misses.txt without the library's digest
    std::ofstream(library(), std::ios::trunc) << built;
    std::string misses = readText(model() / "misses.txt");
    size_t second = misses.find('\n') + 1;
    std::ofstream(model() / "misses.txt", std::ios::trunc) << misses.substr(0, second) + misses.substr(misses.find('\n', second) + 1);
    result = imtau({"pending", "-c", config_.string()});
    std::cout << "  no digest: exit " << result.status << ": " << lastLine(result) << "\n";
    EXPECT_EQ(result.status, 1);
    EXPECT_TRUE(has(result.output, (model() / "misses.txt").string() + ":2: does not give the digest")) << result.output;
}

TEST_F(Handoff, PendingRowTwiceOrWithoutReasonFails)
{
    std::string rows = readText("signoff/pending");
    std::string first = rows.substr(0, rows.find('\n') + 1);
    size_t count = std::count(rows.begin(), rows.end(), '\n');
    fs::path pending = folder_.path() / "pending";

    // the first row again at the end
    std::ofstream(pending, std::ios::trunc) << rows + first;
    Result result = imtau({"pending", "-c", config_.string(), "--pending", pending.string()});
    std::cout << "  twice: exit " << result.status << ": " << lastLine(result) << "\n";
    EXPECT_EQ(result.status, 1);
    EXPECT_TRUE(has(result.output, pending.string() + ":" + std::to_string(count + 1) + ": pending row " + first.substr(0, first.find(' ')) +
                                       " is given twice, at lines 1 and " + std::to_string(count + 1)))
        << result.output;

    // a key alone, ended by CR LF
    std::ofstream(pending, std::ios::trunc | std::ios::binary) << rows + "brief:nokit\r\n";
    result = imtau({"pending", "-c", config_.string(), "--pending", pending.string()});
    std::cout << "  CR LF: exit " << result.status << ": " << lastLine(result) << "\n";
    EXPECT_EQ(result.status, 1);
    EXPECT_TRUE(has(result.output, pending.string() + ":" + std::to_string(count + 1) + ": pending row brief:nokit gives no reason"))
        << result.output;
}

TEST_F(Handoff, StoppedFitStopsItsRuns)
{
    for (int signal : {SIGTERM, SIGINT}) {
        SCOPED_TRACE(signal);
        fs::remove_all(folder_.path() / "build/cache");
        fs::remove_all(folder_.path() / "build/failed");

        // wait for the first ngspice runs of the top-load search
        int output = -1;
        pid_t child = start({"fit", "-c", config_.string(), "-j", "2"}, output);
        std::set<pid_t> runs;
        for (int poll = 0; poll < 3000 && runs.empty(); ++poll) {
            std::this_thread::sleep_for(std::chrono::milliseconds(10));
            runs = ngspiceChildren(child);
        }
        ASSERT_FALSE(runs.empty()) << "imtau fit started no ngspice run";
        kill(child, signal);
        Result result = finish(child, output);
        std::cout << "  " << strsignal(signal) << " with " << runs.size() << " runs going: exit " << result.status << ": "
                  << lastLine(result) << "\n";

        // every run gone, the status of the signal, nothing kept
        std::string name = signal == SIGTERM ? "SIGTERM" : "SIGINT";
        EXPECT_EQ(result.status, 128 + signal) << result.output;
        EXPECT_TRUE(has(result.output, "imtau: stopped by " + name + "; ")) << result.output;
        for (pid_t run : runs) {
            bool gone = kill(run, 0) != 0 && errno == ESRCH;
            EXPECT_TRUE(gone) << "ngspice " << run << " outlived imtau";
            if (!gone)
                kill(run, SIGKILL);
        }
        EXPECT_FALSE(fs::exists(folder_.path() / "build/failed")) << "a stopped run was kept as a failed one";
    }
}

TEST_F(Handoff, CacheThatCannotBeWrittenFailsBeforeTheFirstRun)
{
    fs::path cache = folder_.path() / "build/cache";
    fs::create_directories(cache);
    fs::permissions(cache, fs::perms::owner_read | fs::perms::owner_exec | fs::perms::group_read | fs::perms::group_exec |
                               fs::perms::others_read | fs::perms::others_exec);
    Result result = imtau({"fit", "-c", config_.string(), "-j", "2"}, RLIM_INFINITY, false);
    fs::permissions(cache, fs::perms::owner_all, fs::perm_options::add);
    std::cout << "  exit " << result.status << ": " << lastLine(result) << "\n";
    EXPECT_EQ(result.status, 1) << result.output;
    EXPECT_TRUE(has(result.output, "imtau: " + cache.string() + ": the cache folder cannot be written, so no deck is simulated"))
        << result.output;
    EXPECT_FALSE(has(result.output, "fit:")) << "a run started\n" << result.output;
    EXPECT_FALSE(fs::exists(folder_.path() / "build/run")) << "a worker folder was made";
    EXPECT_TRUE(fs::is_empty(cache));
}
