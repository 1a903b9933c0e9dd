// Rules that every deck template keeps
#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>
#include <vector>

namespace fs = std::filesystem;

namespace {

struct Deck {
    fs::path file;
    std::vector<std::string> lines;
};

std::vector<Deck> deckTemplates()
{
    std::vector<Deck> decks;
    for (const auto& entry : fs::recursive_directory_iterator("decks")) {
        if (entry.path().extension() != ".sp")
            continue;
        Deck deck{entry.path(), {}};
        std::ifstream in(entry.path());
        for (std::string line; std::getline(in, line);)
            deck.lines.push_back(line);
        decks.push_back(deck);
    }
    return decks;
}

// The first line that matches, as "file:line", or empty
std::string find(const Deck& deck, const std::regex& pattern)
{
    for (size_t i = 0; i < deck.lines.size(); ++i)
        if (std::regex_search(deck.lines[i], pattern))
            return deck.file.string() + ":" + std::to_string(i + 1);
    return "";
}

}  // namespace

// ngspice starts a second OpenMP thread of its own unless a deck sets one
TEST(DeckRules, EveryDeckRunsOnOneThread)
{
    auto decks = deckTemplates();
    ASSERT_GE(decks.size(), 14u) << "deck templates not found under decks/";
    for (const auto& deck : decks) {
        std::printf("  %s\n", deck.file.c_str());
        EXPECT_NE(find(deck, std::regex("^\\s*set num_threads=1\\s*$")), "") << deck.file << " does not set num_threads=1";
    }
}

// print gives six digits unless told, too few for a 5 mV central difference of a current
TEST(DeckRules, PrintedSweepsCarryTwelveDigits)
{
    int printing = 0;
    for (const auto& deck : deckTemplates()) {
        std::string print = find(deck, std::regex("^\\s*print\\s"));
        if (print.empty())
            continue;
        ++printing;
        std::printf("  %s prints\n", print.c_str());
        EXPECT_NE(find(deck, std::regex("^\\s*set numdgt=12\\s*$")), "") << print << " prints without numdgt=12";
    }
    EXPECT_GE(printing, 7);
}

// A DC sweep of the pMOS with abstol=1e-15 never converged below threshold
TEST(DeckRules, DcSweepsKeepTheDefaultAbstol)
{
    int sweeping = 0;
    for (const auto& deck : deckTemplates()) {
        std::string sweep = find(deck, std::regex("^\\s*\\.?dc\\s"));
        if (sweep.empty())
            continue;
        ++sweeping;
        std::printf("  %s sweeps\n", sweep.c_str());
        std::string abstol = find(deck, std::regex("abstol", std::regex::icase));
        EXPECT_EQ(abstol, "") << sweep << " sweeps with abstol set at " << abstol;
    }
    EXPECT_GE(sweeping, 1);
}
