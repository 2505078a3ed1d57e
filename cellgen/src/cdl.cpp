#include "ixtrak/cellgen/cdl.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::cellgen {

namespace {

using geom::Error;

struct Statement {
    std::size_t line;
    std::vector<std::string> tokens;
};

std::string upper(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::toupper(c)); });
    return text;
}

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token)
        tokens.push_back(token);
    return tokens;
}

std::vector<Statement> read_statements(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error::in_file(path, "cannot open the schematic");

    std::vector<Statement> statements;
    std::string text;
    std::size_t number = 0;
    while (std::getline(file, text)) {
        ++number;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        auto tokens = split(text);
        if (tokens.empty() || tokens.front()[0] == '*')
            continue;

        // continuation lines
        if (tokens.front()[0] == '+') {
            if (statements.empty())
                throw Error::at_line(path, number, "continuation line with nothing to continue");
            tokens.front().erase(0, 1);
            for (auto& token : tokens)
                if (!token.empty())
                    statements.back().tokens.push_back(token);
            continue;
        }
        statements.push_back({number, tokens});
    }
    return statements;
}

// value in um, with an optional 'u' suffix
geom::Coord length_nm(const std::string& path, std::size_t line, const std::string& key,
                      const std::string& value)
{
    std::string digits = value;
    if (!digits.empty() && (digits.back() == 'u' || digits.back() == 'U'))
        digits.pop_back();
    std::size_t used = 0;
    double um = 0;
    try {
        um = std::stod(digits, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != digits.size() || !std::isfinite(um) || um <= 0)
        throw Error::at_line(path, line, key + "=" + value + " is not a positive length in um");
    const geom::Coord nm = geom::snap_um(um);
    if (std::fabs(um * 1000.0 - static_cast<double>(nm)) > 1e-6)
        throw Error::at_line(path, line, key + "=" + value + " is off the 0.005 um grid");
    return nm;
}

Device parse_device(const std::string& path, const Statement& statement)
{
    const auto& tokens = statement.tokens;
    if (tokens.size() < 6)
        throw Error::at_line(path, statement.line,
                             "device " + tokens.front() + " needs drain, gate, source, body and model");

    Device device{tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], 0, 0, 1, statement.line};
    for (std::size_t i = 1; i < 6; ++i)
        if (tokens[i].find('=') != std::string::npos)
            throw Error::at_line(path, statement.line,
                                 "device " + device.name + " needs drain, gate, source, body and model");

    for (std::size_t i = 6; i < tokens.size(); ++i) {
        const auto equals = tokens[i].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == tokens[i].size())
            throw Error::at_line(path, statement.line, "'" + tokens[i] + "' is not KEY=VALUE");
        const std::string key = upper(tokens[i].substr(0, equals));
        const std::string value = tokens[i].substr(equals + 1);
        if (key == "W") {
            device.width = length_nm(path, statement.line, key, value);
        } else if (key == "L") {
            device.length = length_nm(path, statement.line, key, value);
        } else if (key == "NF") {
            std::size_t used = 0;
            try {
                device.fingers = std::stoi(value, &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used == 0 || used != value.size() || device.fingers < 1)
                throw Error::at_line(path, statement.line, "nf=" + value + " is not a whole number of fingers");
        } else {
            throw Error::at_line(path, statement.line, "unknown device parameter " + tokens[i]);
        }
    }
    if (device.width == 0 || device.length == 0)
        throw Error::at_line(path, statement.line, "device " + device.name + " needs both W and L");
    return device;
}

}  // namespace

Subckt read_cdl(const std::string& path)
{
    const auto statements = read_statements(path);

    Subckt subckt{path, 0, "", {}, {}};
    bool open = false;
    bool closed = false;
    for (const auto& statement : statements) {
        const std::string head = upper(statement.tokens.front());
        if (closed)
            throw Error::at_line(path, statement.line, "only one .SUBCKT is read per schematic");

        if (head == ".SUBCKT") {
            if (open)
                throw Error::at_line(path, statement.line, ".SUBCKT inside .SUBCKT");
            if (statement.tokens.size() < 2)
                throw Error::at_line(path, statement.line, ".SUBCKT without a name");
            open = true;
            subckt.line = statement.line;
            subckt.name = statement.tokens[1];
            subckt.ports.assign(statement.tokens.begin() + 2, statement.tokens.end());
            for (const auto& port : subckt.ports)
                if (port.find('=') != std::string::npos)
                    throw Error::at_line(path, statement.line, "subcircuit parameters are not read: " + port);
        } else if (head == ".ENDS") {
            if (!open)
                throw Error::at_line(path, statement.line, ".ENDS without .SUBCKT");
            if (statement.tokens.size() > 1 && statement.tokens[1] != subckt.name)
                throw Error::at_line(path, statement.line, ".ENDS names " + statement.tokens[1] +
                                                               ", not " + subckt.name);
            open = false;
            closed = true;
        } else if (head[0] == 'M') {
            if (!open)
                throw Error::at_line(path, statement.line, "device outside .SUBCKT");
            subckt.devices.push_back(parse_device(path, statement));
        } else {
            throw Error::at_line(path, statement.line, "unrecognised line starting '" +
                                                           statement.tokens.front() + "'");
        }
    }

    if (open)
        throw Error::at_line(path, subckt.line, ".SUBCKT " + subckt.name + " has no .ENDS");
    if (!closed)
        throw Error::in_file(path, "no .SUBCKT found");
    return subckt;
}

}  // namespace ixtrak::cellgen
