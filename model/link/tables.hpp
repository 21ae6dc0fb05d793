#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace atrem {

struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const int tap_codes = 16;
const int trim_codes = 32;
const int dcc_codes = 64;

// far-end response to a single one, minus the long-zeros level
struct Pulse {
    double start = 0;
    double step = 1e-12;
    std::vector<double> value;

    double at(double t) const;
    double stop() const { return start + step * (value.size() - 1); }
};

struct RangePoint {
    double rext;
    double v_rext;
    double vlo;
    double vhi;
};

struct DccPoint {
    double ui_diff_ps;
    double avgp;
    double avgn;
};

struct Tables {
    std::string folder;
    std::string corner;
    double vdd = 0;

    bool has_pulses = false;
    std::array<bool, tap_codes> tap_loaded{};
    double zero_level = 0;
    double ui = 0;
    std::array<std::array<Pulse, 2>, tap_codes> pulse;  // [tap][0 even, 1 odd]

    std::array<double, trim_codes> zload{};
    std::array<double, trim_codes> rep{};
    std::array<double, trim_codes> ref{};
    std::vector<RangePoint> range;

    // dcc.txt may hold a window of codes, and every read of a code outside it throws
    std::array<DccPoint, dcc_codes> dcc_points{};
    int dcc_first = 0;
    int dcc_last = -1;
    const DccPoint& dcc(int code) const;
    DccPoint& dcc(int code);

    double sense_tau_ns = 0;
    double sense_settle_ns = -1;
    double offset_mv = 0;
    double decide_ns = 0;
    double bias_settle_ns = 0;
};

// The pulse files are left out for a run that only trains the loops, and a run at one tap code
// (only_tap from 0) reads that code's pair alone.
Tables read_tables(const std::string& folder, bool pulses = true, int only_tap = -1);
void read_pulses(Tables& tables, int only_tap = -1);

Pulse read_pulse(const std::string& path);

}
