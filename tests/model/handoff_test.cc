// Stage hand-offs: bad inputs on a copy of the built model files
#include "../unit/support.hh"

#include "util/format.hh"

#include <nlohmann/json.hpp>

#include <gtest/gtest.h>

#include <array>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <memory>
#include <regex>
#include <sys/resource.h>
#include <sys/wait.h>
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

    // Run imtau with arguments; limit, when given, caps the size of every file it writes.
    static Result imtau(const std::vector<std::string>& arguments, rlim_t limit = RLIM_INFINITY)
    {
        int pipeEnds[2];
        if (pipe(pipeEnds) != 0)
            throw Error("cannot make a pipe");
        pid_t child = fork();
        if (child == 0) {
            dup2(pipeEnds[1], 1);
            dup2(pipeEnds[1], 2);
            close(pipeEnds[0]);
            struct rlimit size {limit, limit};
            setrlimit(RLIMIT_FSIZE, &size);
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
        Result result;
        std::array<char, 4096> buffer;
        for (ssize_t got; (got = read(pipeEnds[0], buffer.data(), buffer.size())) > 0;)
            result.output.append(buffer.data(), static_cast<size_t>(got));
        close(pipeEnds[0]);
        int status = 0;
        waitpid(child, &status, 0);
        result.status = WIFEXITED(status) ? WEXITSTATUS(status) : 128 + WTERMSIG(status);
        return result;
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
