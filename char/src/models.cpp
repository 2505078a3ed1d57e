#include "ixtrak/char/models.hpp"

#include <algorithm>
#include <cctype>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <vector>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::characteriser {

namespace {

namespace fs = std::filesystem;
using geom::Error;

// one statement of a SPICE file with its continuation lines joined
struct Statement {
    std::size_t line = 0;   // first line, counted from 1
    std::size_t last = 0;   // last line
    std::string text;
    std::vector<std::string> words;  // with "key = value" closed up to "key=value"
};

std::string lower(std::string text)
{
    for (char& character : text)
        character = static_cast<char>(std::tolower(static_cast<unsigned char>(character)));
    return text;
}

std::vector<std::string> read_lines(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error::in_file(path, "cannot open");
    std::vector<std::string> lines;
    std::string line;
    while (std::getline(file, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::vector<std::string> words_of(const std::string& text)
{
    static const std::regex equals("\\s*=\\s*");
    std::istringstream stream(std::regex_replace(text, equals, "="));
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// comment and blank lines are left out; a continuation line joins the statement before it
std::vector<Statement> statements(const std::string& path, const std::vector<std::string>& lines)
{
    std::vector<Statement> result;
    for (std::size_t k = 0; k < lines.size(); ++k) {
        const auto first = lines[k].find_first_not_of(" \t");
        if (first == std::string::npos || lines[k][first] == '*')
            continue;
        if (lines[k][first] == '+') {
            if (result.empty())
                throw Error::at_line(path, k + 1, "a continuation line begins the file");
            result.back().text += " " + lines[k].substr(first + 1);
            result.back().last = k + 1;
            continue;
        }
        result.push_back({k + 1, k + 1, lines[k].substr(first), {}});
    }
    for (auto& statement : result)
        statement.words = words_of(statement.text);
    return result;
}

// the subcircuit that an X line calls: its last word that is not a parameter
std::string callee(const std::string& path, const Statement& statement)
{
    for (auto word = statement.words.rbegin(); word != statement.words.rend(); ++word)
        if (word->find('=') == std::string::npos && word->front() != '{')
            if (word != statement.words.rend() - 1)
                return *word;
    throw Error::at_line(path, statement.line, "an instance names no subcircuit");
}

std::string unquoted(std::string text)
{
    if (text.size() >= 2 && (text.front() == '"' || text.front() == '\'') && text.back() == text.front())
        return text.substr(1, text.size() - 2);
    return text;
}

std::string whole_file(const std::string& path)
{
    const auto lines = read_lines(path);
    for (const auto& statement : statements(path, lines)) {
        const auto keyword = lower(statement.words.front());
        if (keyword == ".include" || keyword == ".inc" || keyword == ".lib")
            throw Error::at_line(path, statement.line, "an included file includes another, which is not followed");
    }
    std::string text;
    for (const auto& line : lines)
        text += line + "\n";
    return text;
}

struct Subcircuit {
    std::size_t begin = 0;  // index of its .subckt line
    std::size_t end = 0;    // index of its .ends line
    std::vector<std::string> calls;
};

std::map<std::string, Subcircuit> subcircuits(const std::string& path, const std::vector<std::string>& lines)
{
    std::map<std::string, Subcircuit> found;
    std::string open;
    for (const auto& statement : statements(path, lines)) {
        const auto keyword = lower(statement.words.front());
        if (keyword == ".subckt") {
            if (!open.empty())
                throw Error::at_line(path, statement.line, "a subcircuit opens inside " + open);
            if (statement.words.size() < 2)
                throw Error::at_line(path, statement.line, "a subcircuit has no name");
            open = statement.words[1];
            if (found.count(open))
                throw Error::at_line(path, statement.line, "subcircuit " + open + " is defined twice");
            found[open].begin = statement.line - 1;
        } else if (keyword == ".ends") {
            if (open.empty())
                throw Error::at_line(path, statement.line, ".ends outside a subcircuit");
            found[open].end = statement.last - 1;
            open.clear();
        } else if (open.empty()) {
            throw Error::at_line(path, statement.line, "a line outside the subcircuits is not read");
        } else if (keyword.front() == 'x') {
            found[open].calls.push_back(callee(path, statement));
        }
    }
    if (!open.empty())
        throw Error::in_file(path, "subcircuit " + open + " has no .ends");
    return found;
}

// the named subcircuits of models_fet.spice with those that they call, in the file's order
std::string fet_subcircuits(const std::string& path, const std::map<std::string, std::string>& devices,
                            const Corner& corner, std::set<std::string>& taken)
{
    const auto lines = read_lines(path);
    const auto found = subcircuits(path, lines);
    std::vector<std::pair<std::string, std::string>> wanted(devices.begin(), devices.end());
    std::string missing;
    for (std::size_t k = 0; k < wanted.size(); ++k) {
        const auto [name, caller] = wanted[k];
        if (taken.count(name))
            continue;
        const auto at = found.find(name);
        if (at == found.end()) {
            missing += "\n  " + name + ", named by " + caller;
            continue;
        }
        taken.insert(name);
        for (const auto& call : at->second.calls)
            wanted.emplace_back(call, "subcircuit " + name + " of " + path);
    }
    if (!missing.empty())
        throw Error("the model file of corner " + corner.name + " does not define these devices, which " + path +
                    " lacks:" + missing);

    std::vector<const Subcircuit*> order;
    for (const auto& name : taken)
        order.push_back(&found.at(name));
    std::sort(order.begin(), order.end(), [](const auto* a, const auto* b) { return a->begin < b->begin; });
    std::string text;
    for (const auto* subcircuit : order)
        for (std::size_t k = subcircuit->begin; k <= subcircuit->end; ++k)
            text += lines[k] + "\n";
    return text;
}

}  // namespace

std::set<std::string> netlist_devices(const std::string& netlist)
{
    std::set<std::string> named;
    std::set<std::string> defined;
    for (const auto& statement : statements(netlist, read_lines(netlist))) {
        const auto keyword = lower(statement.words.front());
        if (keyword == ".subckt" && statement.words.size() > 1)
            defined.insert(statement.words[1]);
        else if (keyword == ".ends" || keyword == ".end")
            continue;
        else if (keyword.front() == 'x')
            named.insert(callee(netlist, statement));
        else if (keyword.front() == 'm' && statement.words.size() > 5)
            named.insert(statement.words[5]);
        else if (std::string("rcvli").find(keyword.front()) == std::string::npos)
            throw Error::at_line(netlist, statement.line, "the characteriser does not read this line");
    }
    std::set<std::string> result;
    std::set_difference(named.begin(), named.end(), defined.begin(), defined.end(),
                        std::inserter(result, result.end()));
    return result;
}

std::string model_file(const std::string& library, const Corner& corner,
                       const std::map<std::string, std::string>& devices)
{
    const auto lines = read_lines(library);
    const auto all = statements(library, lines);
    auto at = std::find_if(all.begin(), all.end(), [&](const Statement& statement) {
        return lower(statement.words.front()) == ".lib" && statement.words.size() == 2 &&
               statement.words[1] == corner.process;
    });
    if (at == all.end())
        throw Error::in_file(library, "has no section " + corner.process + " for corner " + corner.name);

    const fs::path folder = fs::path(library).parent_path();
    std::string body;
    std::string left_out;
    std::set<std::string> taken;
    bool fets = false;
    bool closed = false;
    for (++at; at != all.end(); ++at) {
        const auto keyword = lower(at->words.front());
        if (keyword == ".endl") {
            closed = true;
            break;
        }
        if (keyword == ".param") {
            for (std::size_t k = at->line - 1; k < at->last; ++k)
                body += lines[k] + "\n";
            continue;
        }
        if ((keyword != ".include" && keyword != ".inc") || at->words.size() != 2)
            throw Error::at_line(library, at->line, "the characteriser does not read this line of section " +
                                                        corner.process);
        const std::string name = unquoted(at->words[1]);
        const fs::path path = fs::path(name).is_absolute() ? fs::path(name) : folder / name;
        const std::string file = path.filename().string();
        if (file.rfind("parameters_", 0) == 0 || file == "models_global.spice") {
            body += "* " + name + "\n" + whole_file(path.string());
        } else if (file == "models_fet.spice") {
            body += "* " + name + ", the subcircuits that the netlists name and those that they call\n" +
                    fet_subcircuits(path.string(), devices, corner, taken);
            fets = true;
        } else {
            left_out += " " + name;
        }
    }
    if (!closed)
        throw Error::in_file(library, "section " + corner.process + " has no .endl");
    if (!fets && !devices.empty()) {
        std::string missing;
        for (const auto& [name, netlist] : devices)
            missing += "\n  " + name + ", named by " + netlist;
        throw Error("the model file of corner " + corner.name + " does not define these devices, as section " +
                    corner.process + " of " + library + " includes no models_fet.spice:" + missing);
    }

    std::string head = "* device models of corner " + corner.name + ", written by the characteriser from section " +
                       corner.process + " of " + library + "\n* subcircuits:";
    for (const auto& name : taken)
        head += " " + name;
    head += "\n* left out:" + (left_out.empty() ? std::string(" nothing") : left_out) + "\n";
    return head + body;
}

}  // namespace ixtrak::characteriser
