// Model-file records against the configuration
#include "support.hh"

#include "util/sha256.hh"
#include "util/config.hh"
#include "util/error.hh"
#include "util/provenance.hh"

#include <gtest/gtest.h>

#include <cmath>
#include <fstream>
#include <iostream>

namespace fs = std::filesystem;
using namespace imtau;
using json = nlohmann::json;
using test::errorOf;

using imtau::test::has;

namespace {

const char* configText = R"(kit = "ihp-sg13g2"
build = "build"
pdk_root = "/opt/pdk"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25

[cells]
names = ["sg13g2_inv_2",
         "sg13g2_nand2_1"]
)";

struct Records {
    test::TempFolder folder{"imtau_provenance"};
    Config config;
    Provenance record;
    fs::path file;

    Records()
    {
        fs::path configFile = folder.path() / "corner.toml";
        std::ofstream(configFile) << configText;
        config = readConfig(configFile);
        record = {{"tt", "tt", 1.2, 25, {}}, std::string(64, 'a'), {"sg13g2_inv_2", "sg13g2_nand2_1"}, {}};
        file = folder.path() / "cells.json";
    }

    std::string check(const Provenance& changed) const
    {
        return errorOf([&] { checkProvenance(changed, file, config, config.corners.front(), std::string(64, 'a')); });
    }
};

}  // namespace

TEST(Provenance, RecordReadsBack)
{
    Records setup;
    setup.record.inputs["switch.json"] = std::string(64, 'b');
    json root{{"made_from", toJson(setup.record)}};
    Provenance back = readProvenance(root, setup.file);
    EXPECT_EQ(back.corner.name, "tt");
    EXPECT_EQ(back.corner.process, "tt");
    EXPECT_EQ(back.corner.vdd, 1.2);
    EXPECT_EQ(back.corner.temp, 25);
    EXPECT_EQ(back.kitDigest, setup.record.kitDigest);
    EXPECT_EQ(back.cells, setup.record.cells);
    EXPECT_EQ(back.inputs, setup.record.inputs);
    EXPECT_EQ(setup.check(back), "");
}

TEST(Provenance, MissingOrGarbledRecordFails)
{
    Records setup;
    json good{{"made_from", toJson(setup.record)}};
    auto message = errorOf([&] { readProvenance(json{{"cells", json::array()}}, setup.file); });
    std::cout << "no record: " << message << "\n";
    EXPECT_TRUE(has(message, "cells.json") && has(message, "made_from")) << message;

    json shortDigest = good;
    shortDigest["made_from"]["kit_sha256"] = std::string(63, 'a');
    EXPECT_TRUE(has(errorOf([&] { readProvenance(shortDigest, setup.file); }), "kit_sha256"));
    json noVdd = good;
    noVdd["made_from"]["corner"].erase("vdd");
    EXPECT_TRUE(has(errorOf([&] { readProvenance(noVdd, setup.file); }), "vdd"));
    json badInput = good;
    badInput["made_from"]["inputs_sha256"]["switch.json"] = "zz";
    EXPECT_TRUE(has(errorOf([&] { readProvenance(badInput, setup.file); }), "switch.json"));
    json emptyCell = good;
    emptyCell["made_from"]["cells"].push_back("");
    EXPECT_FALSE(errorOf([&] { readProvenance(emptyCell, setup.file); }).empty());
}

TEST(Provenance, EachCornerKeyThatDiffersIsNamedWithItsLine)
{
    Records setup;
    std::vector<std::pair<std::string, std::function<void(Provenance&)>>> changes{
        {"name tt_hot where line 6 gives tt", [](Provenance& record) { record.corner.name = "tt_hot"; }},
        {"process ff where line 7 gives tt", [](Provenance& record) { record.corner.process = "ff"; }},
        {"where line 8 gives 1.2", [](Provenance& record) { record.corner.vdd = std::nextafter(1.2, 2.0); }},
        {"vdd 1.1999999999999997 where line 8", [](Provenance& record) { record.corner.vdd = std::nextafter(1.2, 0.0); }},
        {"temp -40 where line 9 gives 25", [](Provenance& record) { record.corner.temp = -40; }},
    };
    for (const auto& [expected, change] : changes) {
        Provenance changed = setup.record;
        change(changed);
        std::string message = setup.check(changed);
        std::cout << "  " << message << "\n";
        EXPECT_TRUE(has(message, setup.file.string()) && has(message, "corner.toml") && has(message, expected)) << message;
        EXPECT_TRUE(has(message, "imtau fit")) << message;
    }
}

TEST(Provenance, EveryDifferingKeyIsListed)
{
    Records setup;
    Provenance changed = setup.record;
    changed.corner.process = "ff";
    changed.corner.vdd = 1.32;
    changed.corner.temp = -40;
    std::string message = setup.check(changed);
    std::cout << message << "\n";
    EXPECT_TRUE(has(message, "process ff where line 7 gives tt, vdd 1.32 where line 8 gives 1.2, temp -40 where line 9 gives 25"))
        << message;
}

TEST(Provenance, OtherKitFails)
{
    Records setup;
    Provenance changed = setup.record;
    changed.kitDigest = std::string(63, 'a') + "b";
    std::string message = setup.check(changed);
    std::cout << message << "\n";
    EXPECT_TRUE(has(message, "kit") && has(message, "corner.toml:1")) << message;
}

TEST(Provenance, CellsMustMatchTheConfiguration)
{
    Records setup;

    // the same cells in another order are the same library
    Provenance reordered = setup.record;
    std::swap(reordered.cells[0], reordered.cells[1]);
    EXPECT_EQ(errorOf([&] { checkCells(reordered, setup.file, setup.config); }), "");

    Provenance fewer = setup.record;
    fewer.cells.pop_back();
    std::string message = errorOf([&] { checkCells(fewer, setup.file, setup.config); });
    std::cout << "one cell short: " << message << "\n";
    EXPECT_TRUE(has(message, "corner.toml:13") && has(message, "sg13g2_nand2_1")) << message;

    Provenance more = setup.record;
    more.cells.push_back("sg13g2_buf_8");
    message = errorOf([&] { checkCells(more, setup.file, setup.config); });
    std::cout << "one cell more: " << message << "\n";
    EXPECT_TRUE(has(message, "sg13g2_buf_8") && has(message, "corner.toml:11")) << message;
}

TEST(Provenance, InputMustBeTheFileBesideIt)
{
    Records setup;
    fs::path input = setup.folder.path() / "switch.json";
    std::ofstream(input) << "{\"req\": 1948.8}\n";
    Provenance record = setup.record;
    record.inputs["switch.json"] = sha256File(input);
    EXPECT_EQ(errorOf([&] { checkInput(record, setup.file, input); }), "");

    // one digit changed
    std::ofstream(input) << "{\"req\": 1948.9}\n";
    std::string message = errorOf([&] { checkInput(record, setup.file, input); });
    std::cout << "changed input: " << message << "\n";
    EXPECT_TRUE(has(message, setup.file.string()) && has(message, input.string())) << message;

    // not recorded, and not there
    Provenance unrecorded = setup.record;
    EXPECT_TRUE(has(errorOf([&] { checkInput(unrecorded, setup.file, input); }), "switch.json"));
    fs::remove(input);
    EXPECT_FALSE(errorOf([&] { checkInput(record, setup.file, input); }).empty());
}
