#include "tables.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

namespace atrem {

namespace {

struct Line {
    int number;
    std::vector<std::string> fields;
};

class File {
public:
    explicit File(const std::string& path) : path(path)
    {
        std::ifstream stream(path);
        if (!stream)
            throw TableError(path + ": cannot open the table");

        std::string text;
        int number = 0;
        while (std::getline(stream, text)) {
            ++number;
            if (!text.empty() && text.back() == '\r')
                text.pop_back();
            size_t first = text.find_first_not_of(" \t");
            if (first == std::string::npos || text[first] == '#')
                continue;

            std::istringstream words(text);
            Line line{number, {}};
            std::string word;
            while (words >> word)
                line.fields.push_back(word);
            lines.push_back(line);
        }
        if (lines.empty())
            throw TableError(path + ": no data");
    }

    TableError error(const Line& line, const std::string& message) const
    {
        return TableError(path + ":" + std::to_string(line.number) + ": " + message);
    }

    TableError error(const std::string& message) const { return TableError(path + ": " + message); }

    double number(const Line& line, const std::string& text) const
    {
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
            throw error(line, "cannot read '" + text + "' as a number");
        return value;
    }

    int code(const Line& line, const std::string& text, int expected) const
    {
        double value = number(line, text);
        if (value != expected)
            throw error(line, "code " + text + " where " + std::to_string(expected) + " was expected");
        return expected;
    }

    // rows of numbers with a fixed column count
    std::vector<std::vector<double>> rows(size_t columns) const
    {
        std::vector<std::vector<double>> result;
        for (const Line& line : lines) {
            if (line.fields.size() != columns)
                throw error(line, std::to_string(line.fields.size()) + " fields where " +
                                      std::to_string(columns) + " were expected");
            std::vector<double> row;
            for (const std::string& field : line.fields)
                row.push_back(number(line, field));
            result.push_back(row);
        }
        return result;
    }

    // one code per line, from 0 up
    std::vector<std::vector<double>> coded(size_t columns, int count) const
    {
        int first = 0;
        std::vector<std::vector<double>> result = run_of_codes(columns, count, first);
        if (first != 0 || int(result.size()) != count)
            throw error(std::to_string(result.size()) + " lines from code " + std::to_string(first) +
                        " where codes 0 to " + std::to_string(count - 1) + " were expected");
        return result;
    }

    // one code per line from any first code up, which the first line gives
    std::vector<std::vector<double>> run_of_codes(size_t columns, int count, int& first) const
    {
        std::vector<std::vector<double>> result = rows(columns);
        const Line& top = lines.front();
        double value = number(top, top.fields[0]);
        if (value != std::floor(value) || value < 0 || value >= count)
            throw error(top, "code " + top.fields[0] + " is not one of 0 to " + std::to_string(count - 1));
        first = int(value);
        if (first + int(result.size()) > count)
            throw error(lines[count - first], "more lines than codes up to " + std::to_string(count - 1));
        for (size_t row = 1; row < result.size(); ++row)
            code(lines[row], lines[row].fields[0], first + int(row));
        return result;
    }

    // name = value lines
    std::map<std::string, std::string> pairs(const std::set<std::string>& required,
                                             const std::set<std::string>& optional = {}) const
    {
        std::map<std::string, std::string> result;
        for (const Line& line : lines) {
            if (line.fields.size() != 3 || line.fields[1] != "=")
                throw error(line, "expected 'name = value'");
            const std::string& name = line.fields[0];
            if (!required.count(name) && !optional.count(name))
                throw error(line, "unknown name '" + name + "'");
            if (result.count(name))
                throw error(line, "'" + name + "' given twice");
            result[name] = line.fields[2];
        }
        for (const std::string& name : required)
            if (!result.count(name))
                throw error("'" + name + "' is missing");
        return result;
    }

    double value(const std::map<std::string, std::string>& pairs, const std::string& name) const
    {
        for (const Line& line : lines)
            if (line.fields[0] == name)
                return number(line, pairs.at(name));
        throw error("'" + name + "' is missing");
    }

    const Line& line_of(size_t row) const { return lines[row]; }

    std::string path;
    std::vector<Line> lines;
};

std::string join(const std::string& folder, const std::string& name)
{
    return folder + "/" + name;
}

void require(bool ok, const File& file, const Line& line, const std::string& message)
{
    if (!ok)
        throw file.error(line, message);
}

void require(bool ok, const File& file, const std::string& message)
{
    if (!ok)
        throw file.error(message);
}

}

const DccPoint& Tables::dcc(int code) const
{
    if (code < dcc_first || code > dcc_last)
        throw TableError(join(folder, "dcc.txt") + ": dcc code " + std::to_string(code) +
                         " lies outside the swept table, codes " + std::to_string(dcc_first) + " to " +
                         std::to_string(dcc_last));
    return dcc_points[code];
}

DccPoint& Tables::dcc(int code)
{
    return const_cast<DccPoint&>(static_cast<const Tables&>(*this).dcc(code));
}

double Pulse::at(double t) const
{
    double position = (t - start) / step;
    if (position < 0 || position > value.size() - 1)
        return 0.0;
    size_t index = size_t(position);
    if (index + 1 >= value.size())
        return value.back();
    double share = position - index;
    return value[index] + share * (value[index + 1] - value[index]);
}

Pulse read_pulse(const std::string& path)
{
    File file(path);
    std::vector<std::vector<double>> rows = file.rows(2);
    require(rows.size() >= 2, file, "a pulse needs at least two samples");

    Pulse pulse;
    pulse.start = rows[0][0];
    pulse.step = rows[1][0] - rows[0][0];
    require(pulse.step >= 0.5e-12 && pulse.step <= 10e-12, file, file.line_of(1),
            "sample step " + std::to_string(pulse.step * 1e12) + " ps is outside 0.5 to 10 ps");
    for (size_t i = 0; i < rows.size(); ++i) {
        // samples lie on a uniform grid, checked against the first one to catch drift
        double expected = pulse.start + i * pulse.step;
        require(std::fabs(rows[i][0] - expected) <= 0.01 * pulse.step, file, file.line_of(i),
                "time " + std::to_string(rows[i][0]) + " s is off the uniform grid");
        pulse.value.push_back(rows[i][1]);
    }
    return pulse;
}

void read_pulses(Tables& tables, int only_tap)
{
    File levels(join(tables.folder, "levels.txt"));
    auto pairs = levels.pairs({"zero_level_v", "ui_s"});
    tables.zero_level = levels.value(pairs, "zero_level_v");
    tables.ui = levels.value(pairs, "ui_s");
    require(tables.zero_level < 0, levels, "zero_level_v must be negative");
    require(std::fabs(tables.ui - 312.5e-12) < 1e-15, levels, "ui_s must be 3.125e-10");

    const char* parity[2] = {"even", "odd"};
    for (int tap = 0; tap < tap_codes; ++tap)
        for (int odd = 0; odd < 2; ++odd) {
            if (only_tap >= 0 && tap != only_tap)
                continue;
            std::string name = "pulse_" + std::to_string(tap) + "_" + parity[odd] + ".txt";
            Pulse pulse = read_pulse(join(tables.folder, name));
            if (pulse.stop() < 2 * tables.ui)
                throw TableError(join(tables.folder, name) + ": record ends before the second UI");

            // a tail left at the end would be summed over every UI into the long-zeros level
            double peak = *std::max_element(pulse.value.begin(), pulse.value.end());
            size_t last_ui = size_t(tables.ui / pulse.step);
            double tail = 0;
            for (size_t i = pulse.value.size() - std::min(last_ui, pulse.value.size()); i < pulse.value.size(); ++i)
                tail = std::max(tail, std::fabs(pulse.value[i]));
            if (!(peak > 0) || tail > 0.05 * peak)
                throw TableError(join(tables.folder, name) + ": the response has not decayed by the end of its record (" +
                                 std::to_string(tail * 1e3) + " mV in the last UI against a peak of " +
                                 std::to_string(peak * 1e3) + " mV)");
            tables.pulse[tap][odd] = pulse;
            tables.tap_loaded[tap] = true;
        }
    tables.has_pulses = true;
}

Tables read_tables(const std::string& folder, bool pulses, int only_tap)
{
    Tables tables;
    tables.folder = folder;

    File corner(join(folder, "corner.txt"));
    auto corner_pairs = corner.pairs({"corner", "vdd"});
    tables.corner = corner_pairs["corner"];
    tables.vdd = corner.value(corner_pairs, "vdd");
    require(tables.vdd > 1.5 && tables.vdd < 2.1, corner, "vdd out of range");

    File zload(join(folder, "zload.txt"));
    auto zload_rows = zload.coded(2, trim_codes);
    for (int code = 0; code < trim_codes; ++code) {
        require(zload_rows[code][1] > 0, zload, zload.line_of(code), "impedance must be positive");
        tables.zload[code] = zload_rows[code][1];
    }

    File bridge(join(folder, "bridge.txt"));
    auto bridge_rows = bridge.coded(3, trim_codes);
    for (int code = 0; code < trim_codes; ++code) {
        tables.rep[code] = bridge_rows[code][1];
        tables.ref[code] = bridge_rows[code][2];
        require(tables.rep[code] > 0 && tables.rep[code] < tables.vdd, bridge, bridge.line_of(code),
                "rep_v must lie between 0 and vdd");
    }

    File range(join(folder, "range.txt"));
    auto range_rows = range.rows(4);
    std::set<double> wanted{240, 400, 560};
    for (size_t i = 0; i < range_rows.size(); ++i) {
        const auto& row = range_rows[i];
        require(wanted.erase(row[0]) == 1, range, range.line_of(i),
                "rext " + range.line_of(i).fields[0] + " is not one of 240, 400, 560 or is repeated");
        tables.range.push_back({row[0], row[1], row[2], row[3]});
    }
    require(wanted.empty(), range, "rows for 240, 400 and 560 ohm are needed");
    std::sort(tables.range.begin(), tables.range.end(),
              [](const RangePoint& a, const RangePoint& b) { return a.rext < b.rext; });

    File dcc(join(folder, "dcc.txt"));
    auto dcc_rows = dcc.run_of_codes(4, dcc_codes, tables.dcc_first);
    tables.dcc_last = tables.dcc_first + int(dcc_rows.size()) - 1;
    for (size_t row = 0; row < dcc_rows.size(); ++row)
        tables.dcc_points[tables.dcc_first + row] = {dcc_rows[row][1], dcc_rows[row][2], dcc_rows[row][3]};

    File sense(join(folder, "sense.txt"));
    auto sense_pairs = sense.pairs({"tau_ns"}, {"settle_ns"});
    tables.sense_tau_ns = sense.value(sense_pairs, "tau_ns");
    require(tables.sense_tau_ns > 0, sense, "tau_ns must be positive");
    if (sense_pairs.count("settle_ns"))
        tables.sense_settle_ns = sense.value(sense_pairs, "settle_ns");

    File strongarm(join(folder, "strongarm.txt"));
    auto strongarm_pairs = strongarm.pairs({"offset_mv", "decide_ns"});
    tables.offset_mv = strongarm.value(strongarm_pairs, "offset_mv");
    tables.decide_ns = strongarm.value(strongarm_pairs, "decide_ns");
    require(tables.decide_ns > 0, strongarm, "decide_ns must be positive");

    File bias(join(folder, "bias.txt"));
    auto bias_pairs = bias.pairs({"settle_ns"});
    tables.bias_settle_ns = bias.value(bias_pairs, "settle_ns");
    require(tables.bias_settle_ns > 0, bias, "settle_ns must be positive");

    if (pulses)
        read_pulses(tables, only_tap);
    return tables;
}

}
