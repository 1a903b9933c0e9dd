// Structural Verilog reader
#include "netlist/verilog.hh"

#include "util/error.hh"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

namespace imtau::netlist {

namespace {

// Cap every range and constant at 2^20 bits, so that a garbled width cannot exhaust memory
constexpr long long kWidest = 1 << 20;

struct Token {
    enum Kind { Name, Number, Symbol, End } kind = End;
    std::string text;     // an escaped name without its backslash and closing blank
    int line = 0;
    bool escaped = false;
};

bool isSpace(char c)
{
    return std::isspace(static_cast<unsigned char>(c)) != 0;
}

bool isWordCharacter(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$';
}

// Tokens with comments and attributes removed
class Lexer {
public:
    Lexer(std::string text, const std::filesystem::path& file) : text_(std::move(text)), file_(file) {}

    std::vector<Token> tokens()
    {
        std::vector<Token> result;
        for (skipBlank(); at_ < text_.size(); skipBlank())
            result.push_back(next());
        result.push_back({Token::End, "", line_, false});
        return result;
    }

private:
    bool startsWith(const char* text) const { return text_.compare(at_, std::char_traits<char>::length(text), text) == 0; }

    void skipBlank()
    {
        while (at_ < text_.size()) {
            if (startsWith("//")) {
                while (at_ < text_.size() && text_[at_] != '\n')
                    ++at_;
            } else if (startsWith("/*")) {
                skipComment();
            } else if (startsWith("(*") && !startsWith("(*)")) {
                skipAttribute();
            } else if (isSpace(text_[at_])) {
                line_ += text_[at_] == '\n';
                ++at_;
            } else {
                break;
            }
        }
    }

    void skipComment()
    {
        const int start = line_;
        const std::size_t close = text_.find("*/", at_ + 2);
        if (close == std::string::npos)
            throw Error(file_, start, "comment is never closed");
        line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + close, '\n'));
        at_ = close + 2;
    }

    // Step over quoted values too, because a string may hold "*)"
    void skipAttribute()
    {
        const int start = line_;
        bool quoted = false;
        for (at_ += 2; at_ < text_.size(); ++at_) {
            const char c = text_[at_];
            line_ += c == '\n';
            if (quoted && c == '\\') {
                ++at_;
                line_ += at_ < text_.size() && text_[at_] == '\n';
            } else if (c == '"') {
                quoted = !quoted;
            } else if (!quoted && startsWith("*)")) {
                at_ += 2;
                return;
            }
        }
        throw Error(file_, start, "attribute is never closed");
    }

    Token next()
    {
        Token token{Token::Symbol, std::string(1, text_[at_]), line_, false};
        const char c = text_[at_];
        if (c == '\\') {
            const std::size_t begin = ++at_;
            while (at_ < text_.size() && !isSpace(text_[at_]))
                ++at_;
            token = {Token::Name, text_.substr(begin, at_ - begin), line_, true};
            if (token.text.empty())
                throw Error(file_, line_, "escaped identifier has no name after the backslash");
        } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
            token.kind = Token::Name;
            token.text = word(at_);
        } else if (std::isdigit(static_cast<unsigned char>(c))) {
            token.kind = Token::Number;
            token.text = number();
        } else {
            ++at_;
        }
        return token;
    }

    std::string word(std::size_t begin)
    {
        while (at_ < text_.size() && isWordCharacter(text_[at_]))
            ++at_;
        return text_.substr(begin, at_ - begin);
    }

    // Read a plain index such as 7, or a sized constant such as 8'sh0f or 4'b10x1
    std::string number()
    {
        const std::size_t begin = at_;
        while (at_ < text_.size() && (std::isdigit(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_'))
            ++at_;
        if (at_ < text_.size() && text_[at_] == '\'') {
            ++at_;
            while (at_ < text_.size() && (isWordCharacter(text_[at_]) || text_[at_] == '?'))
                ++at_;
        }
        return text_.substr(begin, at_ - begin);
    }

    std::string text_;
    std::filesystem::path file_;
    std::size_t at_ = 0;
    int line_ = 1;
};

std::string describe(const Token& token)
{
    if (token.kind == Token::End)
        return "the end of the file";
    return "'" + std::string(token.escaped ? "\\" : "") + token.text + "'";
}

bool isKeyword(const Token& token, const char* word)
{
    return token.kind == Token::Name && !token.escaped && token.text == word;
}

bool isSymbol(const Token& token, const char* symbol)
{
    return token.kind == Token::Symbol && token.text == symbol;
}

std::optional<Direction> directionOf(const Token& token)
{
    if (isKeyword(token, "input"))
        return Direction::Input;
    if (isKeyword(token, "output"))
        return Direction::Output;
    if (isKeyword(token, "inout"))
        return Direction::Inout;
    return std::nullopt;
}

// Token cursor shared by the module readers
class Stream {
public:
    Stream(std::vector<Token> tokens, const std::filesystem::path& file) : tokens_(std::move(tokens)), file_(file) {}

    const std::filesystem::path& file() const { return file_; }

    // Refuse behavioural keywords wherever the parser looks
    const Token& peek() const
    {
        static const std::set<std::string> behavioural = {
            "always",   "always_comb", "always_ff", "always_latch", "initial",  "reg",     "logic",
            "integer",  "real",        "parameter", "localparam",   "generate", "genvar",  "function",
            "task",     "defparam",    "specify",   "primitive",    "event",    "forever", "fork",
        };
        const Token& token = tokens_[at_];
        if (token.kind == Token::Name && !token.escaped && behavioural.count(token.text))
            throw Error(file_, token.line,
                        "'" + token.text + "' is behavioural Verilog; only structural netlists are read");
        return token;
    }

    const Token& take()
    {
        const Token& token = peek();
        if (token.kind != Token::End)
            ++at_;
        return token;
    }

    bool skip(const char* symbol)
    {
        if (!isSymbol(peek(), symbol))
            return false;
        take();
        return true;
    }

    void expect(const char* symbol)
    {
        if (!skip(symbol))
            fail(std::string("'") + symbol + "'");
    }

    const Token& expectName(const std::string& what)
    {
        if (peek().kind != Token::Name)
            fail(what);
        return take();
    }

    [[noreturn]] void fail(const std::string& expected) const
    {
        throw Error(file_, peek().line, "expected " + expected + ", found " + describe(peek()));
    }

    // Step past a module that is not read, without looking inside
    void skipModule(const Token& keyword, const std::string& name)
    {
        for (; tokens_[at_].kind != Token::End; ++at_) {
            if (isKeyword(tokens_[at_], "module"))
                break;
            if (isKeyword(tokens_[at_], "endmodule")) {
                ++at_;
                return;
            }
        }
        throw Error(file_, keyword.line, "module " + name + " has no endmodule");
    }

private:
    std::vector<Token> tokens_;
    std::filesystem::path file_;
    std::size_t at_ = 0;
};

struct Bit {
    std::string text;
    bool constant = false;
    int line = 0;
};

// Direction, net keyword and range at the head of a declaration
struct Shape {
    std::optional<Direction> direction;
    bool wire = false;
    bool bus = false;
    int msb = 0, lsb = 0;
    int line = 0;
};

struct Declaration {
    Shape shape;
    int line = 0;
    int directionLine = 0;
};

std::string bitCount(std::size_t count)
{
    return std::to_string(count) + (count == 1 ? " bit" : " bits");
}

std::string rangeText(const Shape& shape)
{
    return shape.bus ? "[" + std::to_string(shape.msb) + ":" + std::to_string(shape.lsb) + "]" : "scalar";
}

// Bit names from first to last, either way round
std::vector<std::string> bitNames(const std::string& name, int first, int last)
{
    std::vector<std::string> names;
    const int step = first <= last ? 1 : -1;
    for (int index = first;; index += step) {
        names.push_back(name + "[" + std::to_string(index) + "]");
        if (index == last)
            break;
    }
    return names;
}

std::vector<std::string> bitNames(const std::string& name, const Shape& shape)
{
    return shape.bus ? bitNames(name, shape.msb, shape.lsb) : std::vector<std::string>{name};
}

// Reader of one module, from its header to endmodule
class ModuleReader {
public:
    ModuleReader(Stream& stream, const Token& keyword, const Token& name) : stream_(stream), keyword_(keyword)
    {
        module_.file = stream.file();
        module_.name = name.text;
        module_.line = keyword.line;
    }

    Module read()
    {
        readHeader();
        while (!isKeyword(stream_.peek(), "endmodule")) {
            if (stream_.peek().kind == Token::End || isKeyword(stream_.peek(), "module"))
                fail(keyword_.line, "module " + module_.name + " has no endmodule");
            readStatement();
        }
        stream_.take();
        collectPorts();
        return module_;
    }

private:
    [[noreturn]] void fail(int line, const std::string& what) const { throw Error(stream_.file(), line, what); }

    // Header

    void readHeader()
    {
        if (stream_.skip("(") && !stream_.skip(")")) {
            if (directionOf(stream_.peek()))
                readAnsiPorts();
            else
                readPortNames();
            stream_.expect(")");
        }
        stream_.expect(";");
    }

    void readPortNames()
    {
        do
            listPort(stream_.expectName("a port name"));
        while (stream_.skip(","));
    }

    void readAnsiPorts()
    {
        Shape shape;
        do {
            if (directionOf(stream_.peek()))
                shape = readShape();
            const Token& name = stream_.expectName("a port name");
            listPort(name);
            declare(name, shape);
        } while (stream_.skip(","));
    }

    void listPort(const Token& name)
    {
        if (!listed_.insert(name.text).second)
            fail(name.line, "port " + name.text + " is listed twice in the header of module " + module_.name);
        header_.push_back(name);
    }

    // Every header port needs a direction by endmodule
    void collectPorts()
    {
        for (const Token& port : header_) {
            const auto found = declarations_.find(port.text);
            if (found == declarations_.end() || !found->second.shape.direction)
                fail(port.line, "port " + port.text + " of module " + module_.name +
                                    " is never declared as input, output or inout");
            const Declaration& declaration = found->second;
            for (const std::string& bit : bitNames(port.text, declaration.shape))
                module_.ports.push_back({bit, *declaration.shape.direction, declaration.directionLine});
        }
    }

    // Declarations

    void readStatement()
    {
        const Token& first = stream_.peek();
        if (directionOf(first) || isKeyword(first, "wire"))
            readDeclaration();
        else if (isKeyword(first, "assign"))
            readAssign();
        else if (first.kind == Token::Name)
            readInstances();
        else
            stream_.fail("a declaration, an instance, an assign or endmodule");
    }

    Shape readShape()
    {
        Shape shape;
        shape.line = stream_.peek().line;
        shape.direction = directionOf(stream_.peek());
        if (shape.direction)
            stream_.take();
        if (isKeyword(stream_.peek(), "wire")) {
            stream_.take();
            shape.wire = true;
        }
        if (isKeyword(stream_.peek(), "signed"))
            stream_.take();
        if (stream_.skip("[")) {
            shape.bus = true;
            shape.msb = readIndex();
            stream_.expect(":");
            shape.lsb = readIndex();
            stream_.expect("]");
            if (std::llabs(static_cast<long long>(shape.msb) - shape.lsb) >= kWidest)
                fail(shape.line, "range " + rangeText(shape) + " is wider than " + std::to_string(kWidest) + " bits");
        }
        return shape;
    }

    int readIndex()
    {
        const Token& token = stream_.peek();
        int index = 0;
        const char* end = token.text.data() + token.text.size();
        if (token.kind != Token::Number || std::from_chars(token.text.data(), end, index).ptr != end)
            stream_.fail("a bit index");
        stream_.take();
        return index;
    }

    void readDeclaration()
    {
        const Shape shape = readShape();
        do {
            const Token& name = stream_.expectName("a net name");
            if (shape.direction && !listed_.count(name.text))
                fail(name.line, name.text + " has a direction but is not in the port list of module " + module_.name);
            declare(name, shape);
        } while (stream_.skip(","));
        stream_.expect(";");
    }

    // A port may be declared once with its direction and once as a wire, with the same range
    void declare(const Token& name, const Shape& shape)
    {
        const auto [entry, fresh] = declarations_.try_emplace(name.text);
        Declaration& declaration = entry->second;
        if (fresh) {
            declaration = {shape, name.line, 0};
            addNets(name);
        } else {
            const Shape& before = declaration.shape;
            const std::string first = " (first declared at line " + std::to_string(declaration.line) + ")";
            if ((shape.direction && before.direction) || (shape.wire && before.wire))
                fail(name.line, name.text + " is declared twice" + first);
            if (shape.bus != before.bus || shape.msb != before.msb || shape.lsb != before.lsb)
                fail(name.line, name.text + " is declared as " + rangeText(shape) + " but was " +
                                    rangeText(before) + first);
            declaration.shape.direction = before.direction ? before.direction : shape.direction;
            declaration.shape.wire = before.wire || shape.wire;
        }
        if (shape.direction)
            declaration.directionLine = name.line;
    }

    // An escaped scalar such as \a[3] can clash with bit 3 of a bus a
    void addNets(const Token& name)
    {
        for (const std::string& bit : bitNames(name.text, declarations_.at(name.text).shape)) {
            if (!netNames_.insert(bit).second)
                fail(name.line, "net " + bit + " is declared twice");
            module_.nets.push_back(bit);
        }
    }

    // Instances

    void readInstances()
    {
        const Token& cell = stream_.take();
        do
            readInstance(cell);
        while (stream_.skip(","));
        stream_.expect(";");
    }

    void readInstance(const Token& cell)
    {
        const Token& name = stream_.expectName("an instance name after " + cell.text);
        const auto [entry, fresh] = instanceLines_.try_emplace(name.text, name.line);
        if (!fresh)
            fail(name.line, "instance " + name.text + " is used twice (first at line " +
                                std::to_string(entry->second) + ")");

        Instance instance{name.text, cell.text, {}, name.line};
        std::set<std::string> named;
        stream_.expect("(");
        if (!stream_.skip(")")) {
            do
                readConnection(instance, named);
            while (stream_.skip(","));
            stream_.expect(")");
        }
        module_.instances.push_back(std::move(instance));
    }

    void readConnection(Instance& instance, std::set<std::string>& named)
    {
        const Token& dot = stream_.peek();
        if (dot.kind == Token::Name || dot.kind == Token::Number || isSymbol(dot, "{"))
            fail(dot.line, "instance " + instance.name + " has a positional connection " + describe(dot) +
                               "; only named connections such as .A(net) are read");
        stream_.expect(".");

        const Token& pin = stream_.expectName("a pin name");
        if (!named.insert(pin.text).second)
            fail(pin.line, "pin " + pin.text + " of instance " + instance.name + " is connected twice");
        stream_.expect("(");
        if (stream_.skip(")"))
            return;

        const std::vector<Bit> bits = readExpression();
        if (bits.size() != 1)
            fail(pin.line, "pin " + pin.text + " of instance " + instance.name + " is connected to " +
                               bitCount(bits.size()) + ", but a cell pin takes one");
        instance.pins[pin.text] = bits.front().text;
        stream_.expect(")");
    }

    // Assigns

    void readAssign()
    {
        stream_.take();
        do
            readAssignment();
        while (stream_.skip(","));
        stream_.expect(";");
    }

    void readAssignment()
    {
        const int line = stream_.peek().line;
        const std::vector<Bit> targets = readExpression();
        for (const Bit& target : targets)
            if (target.constant)
                fail(target.line, "constant " + target.text + " on the left of an assign");
        stream_.expect("=");

        const std::vector<Bit> sources = readExpression();
        if (sources.size() != targets.size())
            fail(line, "assign of " + bitCount(sources.size()) + " to " + bitCount(targets.size()) +
                           "; both sides must have the same width");
        for (std::size_t i = 0; i < targets.size(); ++i)
            module_.assigns.push_back({targets[i].text, sources[i].text, line});
    }

    // Expressions, msb first

    std::vector<Bit> readExpression()
    {
        if (!stream_.skip("{"))
            return readPrimary();
        std::vector<Bit> bits;
        do {
            const std::vector<Bit> part = readExpression();
            bits.insert(bits.end(), part.begin(), part.end());
        } while (stream_.skip(","));
        stream_.expect("}");
        return bits;
    }

    std::vector<Bit> readPrimary()
    {
        const Token& token = stream_.peek();
        if (token.kind == Token::Number)
            return readConstant(stream_.take());
        if (token.kind != Token::Name)
            stream_.fail("a net, a sized constant or '{'");
        return readSelect(stream_.take());
    }

    std::vector<Bit> readSelect(const Token& name)
    {
        const auto found = declarations_.find(name.text);
        if (found == declarations_.end())
            fail(name.line, "net " + name.text + " is not declared");
        const Shape& shape = found->second.shape;

        std::vector<std::string> names;
        if (stream_.skip("[")) {
            const int first = readIndex();
            const int last = stream_.skip(":") ? readIndex() : first;
            stream_.expect("]");
            checkSelect(name, shape, first, last);
            names = bitNames(name.text, first, last);
        } else {
            names = bitNames(name.text, shape);
        }

        std::vector<Bit> bits;
        for (std::string& text : names)
            bits.push_back({std::move(text), false, name.line});
        return bits;
    }

    void checkSelect(const Token& name, const Shape& shape, int first, int last) const
    {
        const std::string select = name.text + "[" + std::to_string(first) +
                                   (first == last ? "" : ":" + std::to_string(last)) + "]";
        const auto inside = [&](int index) { return index >= std::min(shape.msb, shape.lsb) && index <= std::max(shape.msb, shape.lsb); };
        if (!shape.bus || !inside(first) || !inside(last))
            fail(name.line, "net " + select + " is not declared (" + name.text + " is " + rangeText(shape) + ")");
        if (first != last && (first > last) != (shape.msb > shape.lsb))
            fail(name.line, "part-select " + select + " runs against the declared range " + rangeText(shape));
    }

    // Split a sized constant such as 4'hA into "1'b1", "1'b0", "1'b1", "1'b0"
    std::vector<Bit> readConstant(const Token& token) const
    {
        std::string text = token.text;
        text.erase(std::remove(text.begin(), text.end(), '_'), text.end());
        const std::size_t quote = text.find('\'');
        if (quote == std::string::npos)
            fail(token.line, "unsized number " + token.text + "; only sized constants such as 1'b0 are read");

        long long width = 0;
        const char* sizeEnd = text.data() + quote;
        if (std::from_chars(text.data(), sizeEnd, width).ptr != sizeEnd || width < 1 || width > kWidest)
            fail(token.line, "constant " + token.text + " has no usable width");

        std::size_t at = quote + 1;
        if (at < text.size() && (text[at] == 's' || text[at] == 'S'))
            ++at;
        const char base = at < text.size() ? static_cast<char>(std::tolower(static_cast<unsigned char>(text[at]))) : '\0';
        std::string binary = binaryDigits(token, base, text.substr(at + 1));

        const std::size_t size = static_cast<std::size_t>(width);
        if (binary.size() > size) {
            if (binary.find('1') < binary.size() - size)
                fail(token.line, "constant " + token.text + " does not fit in " + std::to_string(size) + " bits");
            binary.erase(0, binary.size() - size);
        }
        binary.insert(0, size - binary.size(), '0');

        std::vector<Bit> bits;
        for (char digit : binary)
            bits.push_back({std::string("1'b") + digit, true, token.line});
        return bits;
    }

    std::string binaryDigits(const Token& token, char base, const std::string& digits) const
    {
        static const std::string hex = "0123456789abcdef";
        const std::map<char, int> bitsPerDigit = {{'b', 1}, {'o', 3}, {'h', 4}};
        if (digits.empty() || (base != 'd' && !bitsPerDigit.count(base)))
            fail(token.line, "cannot read constant " + token.text);

        if (base == 'd') {
            unsigned long long value = 0;
            const char* end = digits.data() + digits.size();
            if (std::from_chars(digits.data(), end, value).ptr != end)
                fail(token.line, "constant " + token.text + " is not a plain decimal number");
            std::string binary;
            for (; value > 0; value >>= 1)
                binary.insert(binary.begin(), static_cast<char>('0' + (value & 1)));
            return binary;
        }

        const int width = bitsPerDigit.at(base);
        std::string binary;
        for (char digit : digits) {
            const std::size_t value = hex.find(static_cast<char>(std::tolower(static_cast<unsigned char>(digit))));
            if (value == std::string::npos || value >= (1u << width))
                fail(token.line, "constant " + token.text + " has a digit '" + digit +
                                     "' that is not 0 or 1 (x and z bits are not read)");
            for (int bit = width - 1; bit >= 0; --bit)
                binary += static_cast<char>('0' + ((value >> bit) & 1));
        }
        return binary;
    }

    Stream& stream_;
    const Token& keyword_;
    Module module_;
    std::vector<Token> header_;
    std::set<std::string> listed_;
    std::map<std::string, Declaration> declarations_;
    std::set<std::string> netNames_;
    std::map<std::string, int> instanceLines_;
};

std::string readText(const std::filesystem::path& file)
{
    std::ifstream in(file, std::ios::binary);
    if (!in)
        throw Error(file, 0, "cannot open the Verilog file");
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string joined(const std::vector<std::string>& names)
{
    std::string text;
    for (const std::string& name : names)
        text += (text.empty() ? "" : ", ") + name;
    return text;
}

}  // namespace

const Instance* Module::instance(const std::string& name) const
{
    const auto found = std::find_if(instances.begin(), instances.end(),
                                    [&](const Instance& instance) { return instance.name == name; });
    return found == instances.end() ? nullptr : &*found;
}

const Port* Module::port(const std::string& name) const
{
    const auto found = std::find_if(ports.begin(), ports.end(), [&](const Port& port) { return port.name == name; });
    return found == ports.end() ? nullptr : &*found;
}

Module readVerilog(const std::filesystem::path& file, const std::string& top)
{
    Stream stream(Lexer(readText(file), file).tokens(), file);
    std::optional<Module> chosen;
    std::vector<std::string> names;

    // Read the wanted module and step over the rest
    while (stream.peek().kind != Token::End) {
        if (!isKeyword(stream.peek(), "module"))
            stream.fail("'module'");
        const Token& keyword = stream.take();
        const Token& name = stream.expectName("a module name");
        if (std::find(names.begin(), names.end(), name.text) != names.end())
            throw Error(file, name.line, "module " + name.text + " is defined twice");
        names.push_back(name.text);

        if (top.empty() ? names.size() == 1 : name.text == top)
            chosen = ModuleReader(stream, keyword, name).read();
        else
            stream.skipModule(keyword, name.text);
    }

    // Check that the choice was clear
    if (names.empty())
        throw Error(file, 0, "no module in the file");
    if (top.empty() && names.size() > 1)
        throw Error(file, 0, "the file holds " + std::to_string(names.size()) + " modules (" + joined(names) +
                                 "), so the top module must be named");
    if (!chosen)
        throw Error(file, 0, "no module " + top + " in the file (it holds " + joined(names) + ")");
    return *chosen;
}

}  // namespace imtau::netlist
