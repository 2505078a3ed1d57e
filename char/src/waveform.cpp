#include "ixtrak/char/waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "ixtrak/geom/error.hpp"

namespace ixtrak::characteriser {

namespace {

using geom::Error;

std::vector<std::string> split(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::string trim(const std::string& text)
{
    const auto first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(" \t\r\n") - first + 1);
}

std::string number_text(double number)
{
    std::ostringstream stream;
    stream << number;
    return stream.str();
}

// strtod alone accepts "nan", "inf" and a valid prefix, so check the end and finiteness
bool parse_number(const std::string& field, double& number)
{
    char* end = nullptr;
    number = std::strtod(field.c_str(), &end);
    return !field.empty() && end == field.c_str() + field.size() && std::isfinite(number);
}

void check_samples(const std::vector<double>& time, const std::vector<double>& value)
{
    if (time.empty())
        throw Error("waveform has no samples");
    if (time.size() != value.size())
        throw Error("waveform has " + std::to_string(time.size()) + " time points but " +
                    std::to_string(value.size()) + " values");
}

void check_inside(const std::vector<double>& time, double t, const std::string& what)
{
    if (!(t >= time.front() && t <= time.back()))
        throw Error(what + " " + number_text(t) + " lies outside the record from " + number_text(time.front()) +
                    " to " + number_text(time.back()));
}

// last sample at or before t, so a repeated time point gives its later copy
std::size_t segment_of(const std::vector<double>& time, double t)
{
    return static_cast<std::size_t>(std::upper_bound(time.begin(), time.end(), t) - time.begin()) - 1;
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    const auto k = segment_of(time, t);
    if (k + 1 == time.size())
        return value[k];
    const double fraction = (t - time[k]) / (time[k + 1] - time[k]);
    return value[k] + fraction * (value[k + 1] - value[k]);
}

}  // namespace

const std::vector<double>& Trace::column(const std::string& name) const
{
    const auto found = std::find(names.begin(), names.end(), name);
    if (found == names.end())
        throw Error::in_file(path, "no vector " + name + " in the waveform");
    return columns.at(static_cast<std::size_t>(found - names.begin()));
}

Trace read_wrdata(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw Error::in_file(path, "cannot open the waveform");

    Trace trace{path, {}, {}, {}};
    bool header = false;
    std::string text;
    std::size_t number = 0;
    while (std::getline(file, text)) {
        ++number;
        const auto fields = split(text);
        if (fields.empty())
            continue;

        // vector names
        if (!header) {
            if (fields.size() < 2 || lower(fields.front()) != "time")
                throw Error::at_line(path, number, "'" + trim(text) +
                                                       "' is not a header of time and at least one vector");
            trace.names.assign(fields.begin() + 1, fields.end());
            trace.columns.resize(trace.names.size());
            header = true;
            continue;
        }

        // one sample
        if (fields.size() != trace.names.size() + 1)
            throw Error::at_line(path, number, std::to_string(fields.size()) + " fields where the header has " +
                                                   std::to_string(trace.names.size() + 1));
        std::vector<double> sample(fields.size());
        for (std::size_t i = 0; i < fields.size(); ++i)
            if (!parse_number(fields[i], sample[i]))
                throw Error::at_line(path, number, "'" + fields[i] + "' is not a number");

        // ngspice repeats a time point at a breakpoint, so only a decrease is an error
        if (!trace.time.empty() && sample[0] < trace.time.back())
            throw Error::at_line(path, number, "time " + fields[0] + " comes before the previous sample at " +
                                                   number_text(trace.time.back()));
        trace.time.push_back(sample[0]);
        for (std::size_t k = 0; k < trace.names.size(); ++k)
            trace.columns[k].push_back(sample[k + 1]);
    }

    if (!header)
        throw Error::in_file(path, "empty waveform");
    if (trace.time.empty())
        throw Error::in_file(path, "the waveform has a header but no samples");
    return trace;
}

double crossing(const std::vector<double>& time, const std::vector<double>& value,
                double level, Edge edge, double from)
{
    check_samples(time, value);
    check_inside(time, from, "search start");
    const bool rising = edge == Edge::rise;

    double previous_time = from;
    double previous_value = interpolate(time, value, from);
    for (auto k = segment_of(time, from) + 1; k < time.size(); ++k) {
        const bool crossed = rising ? previous_value < level && value[k] >= level
                                    : previous_value > level && value[k] <= level;
        if (crossed) {
            const double fraction = (level - previous_value) / (value[k] - previous_value);
            return previous_time + fraction * (time[k] - previous_time);
        }
        previous_time = time[k];
        previous_value = value[k];
    }
    throw Error(std::string("no ") + (rising ? "rising" : "falling") + " crossing of " + number_text(level) +
                " after " + number_text(from));
}

double integral(const std::vector<double>& time, const std::vector<double>& value, double from, double to)
{
    check_samples(time, value);
    check_inside(time, from, "integral start");
    check_inside(time, to, "integral end");
    if (to < from)
        throw Error("integral end " + number_text(to) + " comes before its start " + number_text(from));

    double sum = 0;
    double previous_time = from;
    double previous_value = interpolate(time, value, from);
    for (auto k = segment_of(time, from) + 1; k < time.size() && time[k] < to; ++k) {
        sum += 0.5 * (previous_value + value[k]) * (time[k] - previous_time);
        previous_time = time[k];
        previous_value = value[k];
    }
    return sum + 0.5 * (previous_value + interpolate(time, value, to)) * (to - previous_time);
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    check_samples(time, value);
    check_inside(time, t, "time");
    return interpolate(time, value, t);
}

std::vector<std::vector<double>> log_records(const std::string& path, const std::string& tag)
{
    std::ifstream file(path);
    if (!file)
        throw Error::in_file(path, "cannot open the ngspice log");

    std::vector<std::vector<double>> records;
    std::string text;
    std::size_t number = 0;
    while (std::getline(file, text)) {
        ++number;
        const auto fields = split(text);
        if (fields.size() < 2 || fields[0] != "ixtrak" || fields[1] != tag)
            continue;

        std::vector<double> record(fields.size() - 2);
        for (std::size_t i = 2; i < fields.size(); ++i)
            if (!parse_number(fields[i], record[i - 2]))
                throw Error::at_line(path, number, "'" + fields[i] + "' in the " + tag + " record is not a number");
        records.push_back(record);
    }
    return records;
}

void check_log(const std::string& path)
{
    static const char* const alarms[] = {"error", "timestep too small", "could not find", "aborted", "fatal"};

    std::ifstream file(path);
    if (!file)
        throw Error::in_file(path, "cannot open the ngspice log");

    std::string text;
    std::size_t number = 0;
    while (std::getline(file, text)) {
        ++number;
        const auto folded = lower(text);
        for (const auto* alarm : alarms)
            if (folded.find(alarm) != std::string::npos)
                throw Error::at_line(path, number, "ngspice reported '" + trim(text) + "'");
    }
}

}  // namespace ixtrak::characteriser
