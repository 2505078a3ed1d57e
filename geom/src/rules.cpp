#include "ixtrak/geom/rules.hpp"

#include <algorithm>
#include <cctype>
#include <cstddef>
#include <fstream>
#include <optional>
#include <regex>
#include <set>
#include <utility>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::geom {

namespace {

constexpr std::size_t max_nm_digits = 9;

// one statement or output that carries a requested kit rule
struct Statement {
    std::size_t line;
    std::string message;
    std::vector<std::string> tokens;
};

using Statements = std::map<std::string, std::vector<Statement>>;

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) {
        return {};
    }
    const auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

std::string place(const std::string& path, std::size_t line)
{
    return path + ":" + std::to_string(line);
}

std::optional<Coord> whole_nm_from_um(const std::string& number)
{
    static const std::regex decimal(R"(([0-9]{1,6})(?:\.([0-9]+))?)");
    std::smatch match;
    if (!std::regex_match(number, match, decimal)) {
        return std::nullopt;
    }
    std::string fraction = match[2];
    if (fraction.size() > 3 && fraction.find_first_not_of('0', 3) != std::string::npos) {
        return std::nullopt;
    }
    fraction.resize(3, '0');
    return std::stoll(match[1].str()) * 1000 + std::stoll(fraction);
}

bool all_digits(const std::string& text)
{
    return !text.empty() && text.size() <= max_nm_digits
           && text.find_first_not_of("0123456789") == std::string::npos;
}

// text before " <", or before the rule name when there is no " <"
std::string message_selector(const std::string& message)
{
    auto cut = message.find(" <");
    if (cut == std::string::npos) {
        cut = message.rfind('(');
    }
    return trim(message.substr(0, cut));
}

class MagicReader {
public:
    MagicReader(std::string path, const std::set<std::string>& wanted)
        : path_(std::move(path)), wanted_(wanted)
    {
    }

    Statements read(std::istream& in)
    {
        std::string raw;
        std::size_t line = 0;
        std::size_t section_line = 0;
        bool continued = false;
        bool closed = false;
        while (std::getline(in, raw)) {
            ++line;
            const std::string text = trim(raw);
            if (section_line == 0) {
                if (text == "drc") {
                    section_line = line;
                }
                continue;
            }

            if (text == "end") {
                if (continued) {
                    throw Error::at_line(path_, statement_line_,
                                         "statement runs into the end of the drc section");
                }
                closed = true;
                break;
            }
            if (text.empty() || text[0] == '#') {
                continue;
            }

            // join continued lines, keeping where each piece starts for error lines
            if (!continued) {
                statement_.clear();
                pieces_.clear();
                statement_line_ = line;
            }
            pieces_.emplace_back(statement_.size(), line);
            continued = text.back() == '\\';
            if (continued) {
                statement_ += text.substr(0, text.size() - 1) + " ";
                continue;
            }
            statement_ += text;
            read_statement();
        }
        if (in.bad()) {
            throw Error::at_line(path_, line + 1, "read failed");
        }

        if (section_line == 0) {
            throw Error::in_file(path_, "no drc section");
        }
        if (!closed) {
            throw Error::at_line(path_, section_line, "drc section has no end");
        }
        return std::move(found_);
    }

private:
    std::size_t line_of(std::size_t offset) const
    {
        std::size_t line = statement_line_;
        for (const auto& [start, piece_line] : pieces_) {
            if (start <= offset) {
                line = piece_line;
            }
        }
        return line;
    }

    void read_statement()
    {
        std::vector<std::string> tokens;
        bool message_last = false;
        std::size_t open_quote = std::string::npos;
        std::size_t at = 0;
        while (at < statement_.size()) {
            const char next = statement_[at];
            if (next == ' ' || next == '\t') {
                ++at;
                continue;
            }
            if (next == '"') {
                // the kit's own file leaves two messages open (capm.7 and cap2m.7), so an open
                // quote runs to the end of the statement and fails only a rule that is asked for
                auto close = statement_.find('"', at + 1);
                if (close == std::string::npos) {
                    open_quote = at;
                    close = statement_.size();
                }
                tokens.push_back(statement_.substr(at + 1, close - at - 1));
                message_last = true;
                at = close + 1;
                continue;
            }
            const auto end = std::min(statement_.find_first_of(" \t\"", at), statement_.size());
            tokens.push_back(statement_.substr(at, end - at));
            message_last = false;
            at = end;
        }
        if (!message_last) {
            return;
        }

        const std::string message = trim(tokens.back());
        const auto open = message.rfind('(');
        if (message.empty() || message.back() != ')' || open == std::string::npos) {
            return;
        }
        const std::string name = trim(message.substr(open + 1, message.size() - open - 2));
        if (wanted_.count(name) != 0 && open_quote != std::string::npos) {
            throw Error::at_line(path_, line_of(open_quote),
                                 "garbled line: quote is not closed: " + trim(statement_.substr(open_quote)));
        }
        if (wanted_.count(name) != 0) {
            found_[name].push_back(Statement{statement_line_, message, std::move(tokens)});
        }
    }

    std::string path_;
    const std::set<std::string>& wanted_;
    std::string statement_;
    std::size_t statement_line_ = 0;
    std::vector<std::pair<std::size_t, std::size_t>> pieces_;
    Statements found_;
};

class KlayoutReader {
public:
    KlayoutReader(std::string path, const std::set<std::string>& wanted)
        : path_(std::move(path)), wanted_(wanted)
    {
    }

    Statements read(std::istream& in)
    {
        std::string raw;
        std::size_t line = 0;
        while (std::getline(in, raw)) {
            ++line;
            const std::string text = trim(raw);
            if (text.empty() || text[0] == '#') {
                continue;
            }
            for (auto at = text.find(".output("); at != std::string::npos;
                 at = text.find(".output(", at + 1)) {
                read_output(line, text, at);
            }
        }
        if (in.bad()) {
            throw Error::at_line(path_, line + 1, "read failed");
        }
        return std::move(found_);
    }

private:
    static bool is_name_char(char c)
    {
        return std::isalnum(static_cast<unsigned char>(c)) != 0 || c == '_' || c == '.';
    }

    // a name counts only where no name character runs on, so m1.4a does not name m1.4
    static bool names(const std::string& text, const std::string& name)
    {
        for (auto at = text.find(name); at != std::string::npos; at = text.find(name, at + 1)) {
            const auto end = at + name.size();
            if ((at == 0 || !is_name_char(text[at - 1]))
                && (end == text.size() || !is_name_char(text[end]))) {
                return true;
            }
        }
        return false;
    }

    void read_output(std::size_t line, const std::string& text, std::size_t at)
    {
        static const std::regex output(
            R"re(\.output\(\s*(?:'([^']*)'|"([^"]*)")\s*,\s*(?:'([^']*)'|"([^"]*)")\s*\))re");
        std::smatch match;
        if (!std::regex_search(text.begin() + static_cast<std::ptrdiff_t>(at), text.end(), match,
                               output, std::regex_constants::match_continuous)) {
            for (const auto& name : wanted_) {
                if (names(text.substr(at), name)) {
                    throw Error::at_line(path_, line,
                                         "garbled line: output of rule " + name
                                             + " does not read .output('NAME', 'MESSAGE'): "
                                             + text);
                }
            }
            return;
        }

        const std::string name = match[1].matched ? match[1].str() : match[2].str();
        const std::string message = match[3].matched ? match[3].str() : match[4].str();
        if (wanted_.count(name) != 0) {
            found_[name].push_back(Statement{line, message, {}});
        }
    }

    std::string path_;
    const std::set<std::string>& wanted_;
    Statements found_;
};

Statements read_kit_file(const KitFile& file, const std::set<std::string>& wanted)
{
    std::ifstream in(file.path);
    if (!in) {
        throw Error::in_file(file.path, "cannot open rule file");
    }
    if (file.format == RuleFormat::magic) {
        return MagicReader(file.path, wanted).read(in);
    }
    return KlayoutReader(file.path, wanted).read(in);
}

// empty when the statement carries no value; throws when its value is garbled
// a value in um that the pattern finds in the message, as whole nm
std::optional<Coord> message_um(const std::string& path, const std::string& name, const Statement& statement,
                                const std::regex& pattern)
{
    std::smatch match;
    if (!std::regex_search(statement.message, match, pattern)) {
        return std::nullopt;
    }
    const auto nm = whole_nm_from_um(match[1]);
    if (!nm) {
        throw Error::at_line(path, statement.line,
                             "garbled line: value " + match[1].str() + "um of rule " + name
                                 + " is not whole nanometres");
    }
    return nm;
}

std::optional<Coord> magic_value(const std::string& path, const std::string& name,
                                 const Statement& statement)
{
    static const std::map<std::string, std::size_t> value_positions = {
        {"width", 2},    {"cifwidth", 2}, {"spacing", 3},  {"cifspacing", 3},  {"overhang", 3},
        {"surround", 3}, {"extend", 3},   {"edge4way", 3}, {"widespacing", 4},
    };

    if (statement.message.find("%d") != std::string::npos) {
        const std::string& keyword = statement.tokens.front();
        const auto position = value_positions.find(keyword);
        if (position == value_positions.end()) {
            throw Error::at_line(path, statement.line,
                                 "keyword " + keyword + " is not read (rule " + name + ")");
        }
        if (position->second + 1 >= statement.tokens.size()) {
            throw Error::at_line(path, statement.line,
                                 "garbled line: " + keyword + " of rule " + name
                                     + " has no value token");
        }
        const std::string& value = statement.tokens[position->second];
        if (!all_digits(value)) {
            throw Error::at_line(path, statement.line,
                                 "garbled line: value '" + value + "' of rule " + name
                                     + " is not whole nanometres");
        }
        return std::stoll(value);
    }

    static const std::regex limit(R"(<\s*([0-9.]+)um)");
    return message_um(path, name, statement, limit);
}

std::optional<Coord> klayout_value(const std::string& path, const std::string& name,
                                   const Statement& statement)
{
    static const std::regex trailing(R"(:\s*([0-9.]+)um\s*$)");
    return message_um(path, name, statement, trailing);
}

RuleValue resolve(const KitFile& file, const Statements& statements, const RuleSource& source,
                  const std::string& prefix)
{
    const bool magic = file.format == RuleFormat::magic;
    const std::string selected =
        source.message.empty() ? "" : " with message '" + source.message + "'";

    // statements the source asks for
    std::vector<const Statement*> chosen;
    const auto found = statements.find(source.name);
    if (found != statements.end()) {
        for (const Statement& statement : found->second) {
            if (source.message.empty() || message_selector(statement.message) == source.message) {
                chosen.push_back(&statement);
            }
        }
    }
    if (chosen.empty()) {
        throw Error(prefix + "kit rule " + source.name + selected + " is not in " + file.path);
    }

    // every value, all agreeing
    std::optional<RuleValue> first;
    for (const Statement* statement : chosen) {
        const auto nm = magic ? magic_value(file.path, source.name, *statement)
                              : klayout_value(file.path, source.name, *statement);
        if (!nm) {
            throw Error(prefix + "rule " + source.name + " has no value at "
                        + place(file.path, statement->line));
        }
        const std::string where = place(file.path, statement->line);
        if (!first) {
            first = RuleValue{*nm, where};
        } else if (first->nm != *nm) {
            std::string advice = "the outputs disagree";
            if (magic) {
                advice = source.message.empty() ? "name a message to pick one"
                                                : "the message does not pick one statement";
            }
            throw Error(prefix + "kit rule " + source.name + " is " + std::to_string(first->nm)
                        + " at " + first->where + " but " + std::to_string(*nm) + " at " + where
                        + "; " + advice);
        }
    }
    return *first;
}

}  // namespace

RuleSet RuleSet::load(const std::map<std::string, KitFile>& files,
                      const std::map<std::string, RuleSource>& sources,
                      const std::string& written_in)
{
    const auto prefix = [&](const std::string& name) {
        return place(written_in, sources.at(name).line) + ": rule " + name + ": ";
    };

    // sources
    for (const auto& [name, source] : sources) {
        const auto file = files.find(source.file);
        if (file == files.end()) {
            throw Error(prefix(name) + "file key '" + source.file + "' is not a kit rule file");
        }
        if (source.name.empty()) {
            throw Error(prefix(name) + "no kit rule name");
        }
        if (!source.message.empty() && file->second.format != RuleFormat::magic) {
            throw Error(prefix(name) + "a message picks statements only in a Magic file, not in "
                        + file->second.path);
        }
        if (source.less.empty()) {
            continue;
        }
        const auto less = sources.find(source.less);
        if (less == sources.end()) {
            throw Error(prefix(name) + "less rule " + source.less + " is not in the rule set");
        }
        if (!less->second.less.empty()) {
            throw Error(prefix(name) + "less rule " + source.less + " has a less of its own");
        }
    }

    // each file once
    std::map<std::string, Statements> statements;
    for (const auto& [key, file] : files) {
        std::set<std::string> wanted;
        for (const auto& [name, source] : sources) {
            if (source.file == key) {
                wanted.insert(source.name);
            }
        }
        statements.emplace(key, read_kit_file(file, wanted));
    }

    std::map<std::string, RuleValue> own;
    for (const auto& [name, source] : sources) {
        own.emplace(name, resolve(files.at(source.file), statements.at(source.file), source,
                                  prefix(name)));
    }

    RuleSet set;
    set.written_in_ = written_in;
    for (const auto& [name, source] : sources) {
        RuleValue value = own.at(name);
        if (!source.less.empty()) {
            const RuleValue& less = own.at(source.less);
            const Coord difference = value.nm - less.nm;
            if (difference <= 0) {
                throw Error(prefix(name) + std::to_string(value.nm) + " less "
                            + std::to_string(less.nm) + " of " + source.less
                            + " is not above zero");
            }
            value = RuleValue{difference, value.where + " less " + less.where};
        }
        set.values_.emplace(name, std::move(value));
    }
    return set;
}

Coord RuleSet::at(const std::string& name) const
{
    return entry(name).nm;
}

const RuleValue& RuleSet::entry(const std::string& name) const
{
    const auto found = values_.find(name);
    if (found == values_.end()) {
        if (written_in_.empty()) {
            throw Error("rule " + name + " is not in the rule set");
        }
        throw Error("rule " + name + " is not in the rule set of " + written_in_);
    }
    return found->second;
}

bool RuleSet::contains(const std::string& name) const
{
    return values_.count(name) != 0;
}

std::vector<std::string> RuleSet::names() const
{
    std::vector<std::string> names;
    names.reserve(values_.size());
    for (const auto& [name, value] : values_) {
        names.push_back(name);
    }
    return names;
}

}  // namespace ixtrak::geom
