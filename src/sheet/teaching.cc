// Teaching sheet values
#include "sheet/teaching.hh"

#include "util/error.hh"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <regex>
#include <system_error>
#include <vector>

namespace fs = std::filesystem;

namespace imtau::sheet {

namespace {

// Factors from the sheet's units to SI
constexpr double microAmpPerVoltSquared = 1e-6;      // to A/V^2
constexpr double voltPerMicron = 1e6;                // to V/m
constexpr double milliAmpPerMicron = 1e3;            // to A/m
constexpr double femtoFaradPerMicronSquared = 1e-3;  // to F/m^2
constexpr double femtoFaradPerMicron = 1e-9;         // to F/m

// One line of the sheet: its number from 1 and its tab-separated fields, empty ones kept.
struct Line {
    int number = 0;
    std::vector<std::string> fields;
};

// A table: its title line, then every line up to the next blank one.
struct Table {
    std::string title;
    std::vector<Line> lines;
};

// Transistor table rows, fields as printed: label, nMOS symbol, value, pMOS symbol, value, unit.
struct TransistorRow {
    const char* key;
    const char* label;
    const char* nSymbol;
    const char* pSymbol;
    const char* unit;
    double scale;   // to SI
};

const TransistorRow transistorRows[] = {
    {"kprime", R"(Gain factor low V_{GS} & $L < 10 \mu m$)", R"($k'_n(\mu_n C_{ox})$)", R"($k'_p(\mu_p C_{ox})$)",
     R"($\mu A/V^2$)", microAmpPerVoltSquared},
    {"vt0_long", "Threshold voltage (W/L=10/10)", "V_{t0n}", "V_{p0n}", "V", 1},
    {"vt0_short", "Threshold voltage (W/L=10/0.13)", "V_{t0n}", "V_{p0n}", "V", 1},
    {"gamma", "Body-effect factor", "\u03b3_n", R"($2\gamma_p$)", R"(\sqrt{V})", 1},
    {"two_phi_f", R"(Surface potential ($\phi_B \approx 2 \cdot \phi_f$))", R"($2\phi_{fn}$)", R"($2\phi_{fp}$)", "V", 1},
    {"early_1_1", "Early-voltage factor (W/L = 1/1)", R"($V'_{An} = r'_{dsn} = 1/\lambda'$)", "V'_{Ap}", R"($V/\mu m$)",
     voltPerMicron},
    {"early_10_10", "Early-voltage factor (W/L = 10/10)", "V'_{An}", "V'_{Ap}", R"($V/\mu m$)", voltPerMicron},
    {"idsat", R"(Saturation current ($L = 0.13, W > 0.8 \mu m$))", "I_{DSATn}", "I_{DSATp}", R"($mA/\mu m$)",
     milliAmpPerMicron},
};

// Capacitance table cells, "symbol value" under the Area or the Perimeter heading; cox and cgso serve both devices.
enum Column { area = 1, perimeter = 2 };

struct CapacitanceRow {
    const char* key;
    Column column;
    const char* nLabel;
    const char* nSymbol;
    const char* pLabel;
    const char* pSymbol;
};

const CapacitanceRow capacitanceRows[] = {
    {"cox", area, "gate oxide capacitance", "C_{ox}", "gate oxide capacitance", "C_{ox}"},
    {"cgso", perimeter, "gate-diff (S/D) overlap", "C_{gso}", "gate-diff (S/D) overlap", "C_{gso}"},
    {"cj_bottom", area, "n+ diff (0 V)", "C_{j0n}", "p+ diff (0 V)", "C_{j0p}"},
    {"cj_sidewall", perimeter, "n+ diff (0 V)", "$C_{jsw n}$", "p+ diff (0 V)", "$C_{jsw p}$"},
    {"cj_gatewall", perimeter, "n+ diff (0 V) - gatewall", "$C_{jgw n}$", "p+ diff (0 V) - gatewall", "$C_{jgw p}$"},
};

const std::vector<std::string> capacitanceHeading = {"", R"(Area $f\text{F}/\mu\text{m}^2$)",
                                                     R"(Perimeter $f\text{F}/\mu\text{m}$)"};
const double capacitanceScale[] = {0, femtoFaradPerMicronSquared, femtoFaradPerMicron};

// Diffusion table rows, fields as printed: label, symbol, nMOS value, pMOS value, unit (empty for none).
struct DiffusionRow {
    const char* key;
    const char* label;
    const char* symbol;
    const char* unit;
};

const DiffusionRow diffusionRows[] = {
    {"phi_bottom", "Bottom junction pot.", "V_{jb}", "V"},
    {"m_bottom", "Bottom grading coeff.", "m_{jb}", ""},
    {"phi_sidewall", "Sidewall junction pot.", "V_{jsw}", "V"},
    {"m_sidewall", "Sidewall grading coeff.", "m_{jsw}", ""},
    {"phi_gatewall", "Gate sidew. junction pot.", "V_{jg}", "V"},
    {"m_gatewall", "Gate sidew. grading coeff.", "m_{jg}", ""},
};

std::string quoted(const std::string& text) { return "\"" + text + "\""; }

std::vector<Line> readLines(const fs::path& file)
{
    std::error_code ignored;
    std::ifstream in(file, std::ios::binary);
    if (!fs::is_regular_file(file, ignored) || !in)
        throw Error(file, 0, "cannot read the teaching sheet");
    std::vector<Line> lines;
    std::string text;
    while (std::getline(in, text)) {
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        Line line;
        line.number = static_cast<int>(lines.size()) + 1;
        for (std::size_t from = 0;;) {
            const auto tab = text.find('\t', from);
            line.fields.push_back(text.substr(from, tab - from));
            if (tab == std::string::npos)
                break;
            from = tab + 1;
        }
        lines.push_back(line);
    }
    return lines;
}

bool blank(const Line& line) { return line.fields.size() == 1 && line.fields[0].empty(); }

// The one table whose title line has title as its first field.
Table findTable(const fs::path& file, const std::vector<Line>& lines, const std::string& title)
{
    Table table{title, {}};
    for (std::size_t i = 0; i < lines.size(); ++i) {
        if (lines[i].fields[0] != title)
            continue;
        if (!table.lines.empty())
            throw Error(file, lines[i].number, "table " + quoted(title) + " found again (first on line "
                                                   + std::to_string(table.lines[0].number) + ")");
        for (std::size_t j = i; j < lines.size() && !blank(lines[j]); ++j)
            table.lines.push_back(lines[j]);
    }
    if (table.lines.empty())
        throw Error(file, 0, "no table " + quoted(title) + " in the teaching sheet");
    return table;
}

// The table's line under the title must read fields, as printed.
void expectHeading(const fs::path& file, const Table& table, std::size_t offset, const std::vector<std::string>& fields)
{
    if (table.lines.size() <= offset)
        throw Error(file, table.lines[0].number, "table " + quoted(table.title) + " ends before its column headings");
    const Line& line = table.lines[offset];
    if (line.fields != fields)
        throw Error(file, line.number, "table " + quoted(table.title) + ": column headings not as expected");
}

// The one line of the table with label as its first field, and the given number of fields.
const Line& findRow(const fs::path& file, const Table& table, const std::string& label, std::size_t fields)
{
    const Line* found = nullptr;
    for (const Line& line : table.lines) {
        if (line.fields[0] != label)
            continue;
        if (found)
            throw Error(file, line.number,
                        "row " + quoted(label) + " found again (first on line " + std::to_string(found->number) + ")");
        found = &line;
    }
    if (!found)
        throw Error(file, table.lines[0].number, "table " + quoted(table.title) + " has no row " + quoted(label));
    if (found->fields.size() != fields)
        throw Error(file, found->number,
                    "row " + quoted(label) + " has " + std::to_string(found->fields.size()) + " tab-separated fields, expected "
                        + std::to_string(fields));
    return *found;
}

void expectField(const fs::path& file, const Line& line, const std::string& what, const std::string& found,
                 const std::string& expected)
{
    if (found != expected)
        throw Error(file, line.number,
                    "row " + quoted(line.fields[0]) + ": " + what + " " + quoted(found) + ", expected " + quoted(expected));
}

// A plain decimal number, as the sheet prints them.
double number(const fs::path& file, const Line& line, const std::string& text)
{
    static const std::regex decimal(R"([-+]?([0-9]+(\.[0-9]*)?|\.[0-9]+))");
    if (!std::regex_match(text, decimal))
        throw Error(file, line.number, "row " + quoted(line.fields[0]) + ": value " + quoted(text) + " is not a number");
    return std::strtod(text.c_str(), nullptr);
}

void readTransistors(TeachingSheet& sheet, const std::vector<Line>& lines)
{
    const Table table = findTable(sheet.file, lines, "LL Transistors");
    expectHeading(sheet.file, table, 2, {"", "nMOS", "", "pMOS", "", ""});
    for (const TransistorRow& row : transistorRows) {
        const Line& line = findRow(sheet.file, table, row.label, 6);
        expectField(sheet.file, line, "nMOS symbol", line.fields[1], row.nSymbol);
        expectField(sheet.file, line, "pMOS symbol", line.fields[3], row.pSymbol);
        expectField(sheet.file, line, "unit", line.fields[5], row.unit);
        sheet.rows[row.key] = {number(sheet.file, line, line.fields[2]) * row.scale,
                               number(sheet.file, line, line.fields[4]) * row.scale, line.number};
    }
}

// The "symbol value" cell of a capacitance row in the column, in SI.
double capacitance(const fs::path& file, const Line& line, const std::string& symbol, Column column)
{
    const std::string& cell = line.fields[column];
    const auto space = cell.rfind(' ');
    if (space == std::string::npos)
        throw Error(file, line.number, "row " + quoted(line.fields[0]) + ": cell " + quoted(cell) + " is not a symbol and a value");
    expectField(file, line, "symbol", cell.substr(0, space), symbol);
    return number(file, line, cell.substr(space + 1)) * capacitanceScale[column];
}

void readCapacitances(TeachingSheet& sheet, const std::vector<Line>& lines)
{
    const Table table = findTable(sheet.file, lines, "Capacitances (layer to substrate)");
    expectHeading(sheet.file, table, 1, capacitanceHeading);
    for (const CapacitanceRow& row : capacitanceRows) {
        // where the two devices have rows of their own, the value keeps the nMOS row's line
        const Line& nLine = findRow(sheet.file, table, row.nLabel, 3);
        const Line& pLine = findRow(sheet.file, table, row.pLabel, 3);
        sheet.rows[row.key] = {capacitance(sheet.file, nLine, row.nSymbol, row.column),
                               capacitance(sheet.file, pLine, row.pSymbol, row.column), nLine.number};
    }
}

void readDiffusion(TeachingSheet& sheet, const std::vector<Line>& lines)
{
    const Table table = findTable(sheet.file, lines, "Diffusion cap voltage-dep. parameters");
    expectHeading(sheet.file, table, 1, {"", "", "nMOS", "pMOS", ""});
    for (const DiffusionRow& row : diffusionRows) {
        const Line& line = findRow(sheet.file, table, row.label, 5);
        expectField(sheet.file, line, "symbol", line.fields[1], row.symbol);
        expectField(sheet.file, line, "unit", line.fields[4], row.unit);
        sheet.rows[row.key] = {number(sheet.file, line, line.fields[2]), number(sheet.file, line, line.fields[3]),
                               line.number};
    }
}

}  // namespace

const TeachingValue& TeachingSheet::at(const std::string& key) const
{
    const auto found = rows.find(key);
    if (found == rows.end())
        throw Error(file, 0, "teaching sheet has no value " + quoted(key));
    return found->second;
}

TeachingSheet readTeachingSheet(const fs::path& file)
{
    TeachingSheet sheet;
    sheet.file = file;
    const std::vector<Line> lines = readLines(file);
    readTransistors(sheet, lines);
    readCapacitances(sheet, lines);
    readDiffusion(sheet, lines);
    return sheet;
}

}  // namespace imtau::sheet
