#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <cctype>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace atrem {

namespace {

const int phase_steps = 128;
const double pi = 3.14159265358979323846;
const double flat_top = 1e-6;

std::string where(const std::string& path, int line)
{
    return path + ":" + std::to_string(line) + ": ";
}

bool parse_number(const std::string& text, double& number)
{
    char* end = nullptr;
    number = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && std::isfinite(number);
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

size_t pick_column(const std::string& path, const std::vector<std::string>& header,
                   size_t columns, const std::string& column)
{
    if (column.empty()) {
        if (columns != 2)
            throw MeasureError(path + ": " + std::to_string(columns) +
                               " columns, choose the value column with --column");
        return 1;
    }

    double number;
    if (parse_number(column, number)) {
        if (number != std::floor(number) || number < 2 || number > columns)
            throw MeasureError(path + ": column " + column + " is not a value column (2 to " +
                               std::to_string(columns) + ")");
        return size_t(number) - 1;
    }

    for (size_t index = 1; index < header.size(); ++index)
        if (header[index] == column)
            return index;
    throw MeasureError(path + ": no column named " + column +
                       (header.empty() ? " (the file has no header line)" : ""));
}

void require_window(const Wave& wave, double start, double stop)
{
    if (!(start < stop))
        throw MeasureError(wave.source + ": window " + std::to_string(start) + " to " +
                           std::to_string(stop) + " s is empty or reversed");
    if (start < wave.time.front() || stop > wave.time.back())
        throw MeasureError(wave.source + ": window " + std::to_string(start) + " to " +
                           std::to_string(stop) + " s lies outside the record (" +
                           std::to_string(wave.time.front()) + " to " +
                           std::to_string(wave.time.back()) + " s)");
}

double fraction(double x)
{
    return x - std::floor(x);
}

// zero crossings folded onto one UI by a circular mean
double crossing_phase(const Wave& wave, double ui, double start, double stop)
{
    std::vector<double> times = crossings(wave, start, stop, 0.0);
    if (times.empty())
        throw MeasureError(wave.source + ": no zero crossing between " + std::to_string(start) +
                           " and " + std::to_string(stop) + " s");

    double sum_sin = 0, sum_cos = 0;
    for (double t : times) {
        double angle = 2 * pi * fraction((t - start) / ui);
        sum_sin += std::sin(angle);
        sum_cos += std::cos(angle);
    }
    return fraction(std::atan2(sum_sin, sum_cos) / (2 * pi));
}

// One UI runs from one crossing to the next. UI k starts at start + (crossing + k) * ui.
struct Scan {
    double crossing;
    int uis;
    std::vector<double> phase;
    std::vector<double> low_one;
    std::vector<double> high_zero;
};

Scan frame(const Wave& wave, double ui, double start, double stop)
{
    require_window(wave, start, stop);
    if (!(ui > 0))
        throw MeasureError("ui must be positive");

    Scan scan;
    scan.crossing = crossing_phase(wave, ui, start, stop);
    scan.uis = int(std::floor((stop - start) / ui - scan.crossing));
    if (scan.uis < 4)
        throw MeasureError(wave.source + ": window holds " + std::to_string(std::max(scan.uis, 0)) +
                           " whole UIs, at least 4 are needed");
    return scan;
}

double scan_time(const Scan& scan, double ui, double start, int k, double phase)
{
    return start + (scan.crossing + k + phase) * ui;
}

std::vector<int> centre_bits(const Wave& wave, const Scan& scan, double ui, double start)
{
    std::vector<int> bits;
    for (int k = 0; k < scan.uis; ++k)
        bits.push_back(value_at(wave, scan_time(scan, ui, start, k, 0.5)) > 0 ? 1 : 0);
    return bits;
}

void fill(Scan& scan, const Wave& wave, double ui, double start, const std::vector<int>& bits)
{
    bool ones = std::count(bits.begin(), bits.end(), 1) > 0;
    bool zeros = std::count(bits.begin(), bits.end(), 0) > 0;
    if (!ones || !zeros)
        throw MeasureError(wave.source + ": the eye holds only " + (ones ? "ones" : "zeros"));

    for (int step = 0; step < phase_steps; ++step) {
        double phase = (step + 0.5) / phase_steps;
        double low_one = INFINITY, high_zero = -INFINITY;
        for (int k = 0; k < scan.uis; ++k) {
            double v = value_at(wave, scan_time(scan, ui, start, k, phase));
            if (bits[k])
                low_one = std::min(low_one, v);
            else
                high_zero = std::max(high_zero, v);
        }
        scan.phase.push_back(phase);
        scan.low_one.push_back(low_one);
        scan.high_zero.push_back(high_zero);
    }
}

// Heights within 1 uV of the best count as one flat top, which is sampled in its middle.
int best_step(const Scan& scan)
{
    std::vector<double> height;
    for (int step = 0; step < phase_steps; ++step)
        height.push_back(scan.low_one[step] - scan.high_zero[step]);

    int best = int(std::max_element(height.begin(), height.end()) - height.begin());
    int left = best, right = best;
    while (left > 0 && height[left - 1] >= height[best] - flat_top)
        --left;
    while (right < phase_steps - 1 && height[right + 1] >= height[best] - flat_top)
        ++right;
    return (left + right) / 2;
}

// eye width at 0 V from the phase scan
double open_width(const Scan& scan)
{
    std::vector<double> margin;
    for (int step = 0; step < phase_steps; ++step)
        margin.push_back(std::min(scan.low_one[step], -scan.high_zero[step]));

    int centre = int(std::max_element(margin.begin(), margin.end()) - margin.begin());
    if (margin[centre] <= 0)
        return 0.0;

    auto edge = [&](int closed, int open) {
        double share = margin[open] / (margin[open] - margin[closed]);
        return scan.phase[open] + share * (scan.phase[closed] - scan.phase[open]);
    };

    int left = centre;
    while (left > 0 && margin[left - 1] > 0)
        --left;
    double left_edge = left == 0 ? 0.0 : edge(left - 1, left);

    int right = centre;
    while (right < phase_steps - 1 && margin[right + 1] > 0)
        ++right;
    double right_edge = right == phase_steps - 1 ? 1.0 : edge(right + 1, right);

    return right_edge - left_edge;
}

Eye summarize(const Scan& scan)
{
    int best = best_step(scan);
    Eye result;
    result.height = scan.low_one[best] - scan.high_zero[best];
    result.width_ui = open_width(scan);
    result.sample_phase_ui = fraction(scan.crossing + scan.phase[best]);
    result.crossing_phase_ui = scan.crossing;
    return result;
}

struct Alignment {
    BitCheck check;
    int shift;
};

// Sample k is compared with sent[k + shift]. The shift may not make the delay negative.
Alignment align(const Wave& wave, double ui, double start, double stop,
                const std::vector<int>& sent, double origin)
{
    Eye centre = eye(wave, ui, start, stop);
    std::vector<int> received = sample_bits(wave, ui, start, stop, centre.sample_phase_ui);
    int count = int(received.size());

    double first = (start + centre.sample_phase_ui * ui - origin) / ui;
    if (first < 0)
        throw MeasureError("the first sample at " + std::to_string(start + centre.sample_phase_ui * ui) +
                           " s comes before the origin at " + std::to_string(origin) + " s");
    if (int(sent.size()) < count)
        throw MeasureError("the sent sequence holds " + std::to_string(sent.size()) +
                           " bits, the window needs at least " + std::to_string(count));

    int last_shift = std::min(int(sent.size()) - count, int(std::floor(first)));
    Alignment best{{count + 1, count, 0, centre.sample_phase_ui}, 0};
    for (int shift = last_shift; shift >= 0; --shift) {
        int errors = 0;
        for (int k = 0; k < count; ++k)
            errors += received[k] != sent[k + shift];
        if (errors < best.check.errors)
            best = {{errors, count, first - shift, centre.sample_phase_ui}, shift};
    }
    return best;
}

}

Wave read_wave(const std::string& path, const std::string& column)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open the waveform file");

    Wave wave;
    wave.source = path;
    std::vector<std::string> header;
    std::vector<std::vector<double>> rows;
    std::vector<int> row_lines;
    std::string line;
    int number = 0;
    size_t columns = 0;

    while (std::getline(file, line)) {
        ++number;
        std::vector<std::string> fields = split(line);
        if (fields.empty())
            continue;

        std::vector<double> row;
        std::string bad;
        for (const std::string& field : fields) {
            double x;
            if (parse_number(field, x))
                row.push_back(x);
            else if (bad.empty())
                bad = field;
        }

        // ngspice writes a line of vector names when wr_vecnames is set
        if (row.empty() && rows.empty() && header.empty()) {
            header = fields;
            columns = fields.size();
            continue;
        }

        if (!bad.empty())
            throw MeasureError(where(path, number) + "cannot read '" + bad + "' as a number");
        if (columns == 0)
            columns = row.size();
        if (row.size() != columns)
            throw MeasureError(where(path, number) + std::to_string(row.size()) +
                               " columns where " + std::to_string(columns) + " were expected");
        if (columns < 2)
            throw MeasureError(where(path, number) + "one column only, time and value are needed");
        rows.push_back(row);
        row_lines.push_back(number);
    }

    if (rows.empty())
        throw MeasureError(path + ": no data");
    if (rows.size() < 2)
        throw MeasureError(path + ": record too short (" + std::to_string(rows.size()) + " sample)");

    size_t index = pick_column(path, header, columns, column);
    for (size_t i = 0; i < rows.size(); ++i) {
        if (i > 0 && rows[i][0] < rows[i - 1][0])
            throw MeasureError(where(path, row_lines[i]) + "time goes backwards");
        wave.time.push_back(rows[i][0]);
        wave.value.push_back(rows[i][index]);
    }
    if (!(wave.time.back() > wave.time.front()))
        throw MeasureError(path + ": record spans no time");
    return wave;
}

double value_at(const Wave& wave, double t)
{
    if (t < wave.time.front() || t > wave.time.back())
        throw MeasureError(wave.source + ": time " + std::to_string(t) + " s lies outside the record");

    size_t i = std::upper_bound(wave.time.begin(), wave.time.end(), t) - wave.time.begin();
    if (i == wave.time.size())
        return wave.value.back();
    double t0 = wave.time[i - 1], t1 = wave.time[i];
    double v0 = wave.value[i - 1], v1 = wave.value[i];
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

std::vector<double> crossings(const Wave& wave, double start, double stop, double level)
{
    require_window(wave, start, stop);
    std::vector<double> times;
    for (size_t i = 0; i + 1 < wave.time.size(); ++i) {
        double v0 = wave.value[i] - level, v1 = wave.value[i + 1] - level;
        if ((v0 >= 0) == (v1 >= 0))
            continue;
        double t = wave.time[i] + (wave.time[i + 1] - wave.time[i]) * v0 / (v0 - v1);
        if (t >= start && t <= stop)
            times.push_back(t);
    }
    return times;
}

// every bit is the xor of the bits 6 and 7 places earlier (x^7 + x^6 + 1)
std::vector<int> prbs7(int count, unsigned seed)
{
    if (seed < 1 || seed > 127)
        throw MeasureError("prbs7 seed must lie between 1 and 127");

    std::vector<int> bits;
    for (int i = 0; i < count; ++i)
        bits.push_back(i < 7 ? (seed >> (6 - i)) & 1 : bits[i - 6] ^ bits[i - 7]);
    return bits;
}

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError(path + ": cannot open the bit file");

    std::vector<int> bits;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        for (char c : line) {
            if (c == '0' || c == '1')
                bits.push_back(c - '0');
            else if (!std::isspace(static_cast<unsigned char>(c)))
                throw MeasureError(where(path, number) + "'" + std::string(1, c) +
                                   "' is not a bit (0 or 1)");
        }
    }
    if (bits.empty())
        throw MeasureError(path + ": no bits");
    return bits;
}

std::vector<int> sample_bits(const Wave& wave, double ui, double start, double stop, double phase_ui)
{
    require_window(wave, start, stop);
    std::vector<int> bits;
    for (int k = 0; start + (phase_ui + k) * ui <= stop; ++k)
        bits.push_back(value_at(wave, start + (phase_ui + k) * ui) > 0 ? 1 : 0);
    return bits;
}

BitCheck check_bits(const Wave& wave, double ui, double start, double stop,
                    const std::vector<int>& sent, double origin)
{
    return align(wave, ui, start, stop, sent, origin).check;
}

Eye eye(const Wave& wave, double ui, double start, double stop)
{
    Scan scan = frame(wave, ui, start, stop);
    fill(scan, wave, ui, start, centre_bits(wave, scan, ui, start));
    return summarize(scan);
}

// Ones and zeros are taken from the aligned sent bits, so a closed eye reads negative.
Eye eye(const Wave& wave, double ui, double start, double stop,
        const std::vector<int>& sent, double origin)
{
    Alignment alignment = align(wave, ui, start, stop, sent, origin);

    Scan scan = frame(wave, ui, start, stop);
    int offset = alignment.check.sample_phase_ui < scan.crossing ? 1 : 0;
    std::vector<int> bits;
    for (int k = 0; k < scan.uis; ++k) {
        int index = alignment.shift + offset + k;
        if (index < 0 || index >= int(sent.size()))
            throw MeasureError(wave.source + ": the sent sequence does not cover the eye window");
        bits.push_back(sent[index]);
    }
    fill(scan, wave, ui, start, bits);
    return summarize(scan);
}

double swing(const Wave& wave, double start, double stop)
{
    require_window(wave, start, stop);
    double low = std::min(value_at(wave, start), value_at(wave, stop));
    double high = std::max(value_at(wave, start), value_at(wave, stop));
    for (size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] > start && wave.time[i] < stop) {
            low = std::min(low, wave.value[i]);
            high = std::max(high, wave.value[i]);
        }
    return high - low;
}

// time average, because ngspice steps are not uniform
double mean_level(const Wave& wave, double start, double stop)
{
    require_window(wave, start, stop);
    std::vector<double> t{start}, v{value_at(wave, start)};
    for (size_t i = 0; i < wave.time.size(); ++i)
        if (wave.time[i] > start && wave.time[i] < stop) {
            t.push_back(wave.time[i]);
            v.push_back(wave.value[i]);
        }
    t.push_back(stop);
    v.push_back(value_at(wave, stop));

    double area = 0;
    for (size_t i = 0; i + 1 < t.size(); ++i)
        area += 0.5 * (v[i] + v[i + 1]) * (t[i + 1] - t[i]);
    return area / (stop - start);
}

Duty duty(const Wave& wave, double start, double stop, double level)
{
    std::vector<double> times = crossings(wave, start, stop, level);
    if (times.size() < 3)
        throw MeasureError(wave.source + ": " + std::to_string(times.size()) +
                           " crossings in the window, at least 3 are needed");

    double sum[2] = {0, 0};
    int count[2] = {0, 0};
    for (size_t i = 0; i + 1 < times.size(); ++i) {
        sum[i % 2] += times[i + 1] - times[i];
        ++count[i % 2];
    }

    Duty result;
    result.even = sum[0] / count[0];
    result.odd = sum[1] / count[1];
    result.skew = std::fabs(result.even - result.odd);
    return result;
}

double deemph_db(double nyquist_swing, double long_swing)
{
    if (!(nyquist_swing > 0))
        throw MeasureError("nyquist swing is not positive");
    if (!(long_swing > 0))
        throw MeasureError("long-run swing is not positive (high level at or below the low level)");
    return 20 * std::log10(nyquist_swing / long_swing);
}

double deemph_db(const Wave& wave, Window long_high, Window long_low, Window nyquist)
{
    double long_swing = mean_level(wave, long_high.start, long_high.stop) -
                        mean_level(wave, long_low.start, long_low.stop);
    return deemph_db(swing(wave, nyquist.start, nyquist.stop), long_swing);
}

Steps steps(const std::vector<double>& values)
{
    if (values.size() < 2)
        throw MeasureError("steps need at least 2 values");

    Steps result{-INFINITY, INFINITY};
    for (size_t i = 0; i + 1 < values.size(); ++i) {
        double step = values[i + 1] - values[i];
        result.max = std::max(result.max, step);
        result.min = std::min(result.min, step);
    }
    return result;
}

double smallest(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("no values");
    return *std::min_element(values.begin(), values.end());
}

double largest(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("no values");
    return *std::max_element(values.begin(), values.end());
}

}
