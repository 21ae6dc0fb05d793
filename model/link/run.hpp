#pragma once

#include "link.hpp"

#include <string>
#include <vector>

namespace atrem {

// training, a stretch of DATA, idle and wake, with the far-end figures of each
struct LinkRun {
    long data_edge = -1;
    long train_clocks = -1;
    Clock trained{};

    long first_cycle = -1;
    long idle_edge = -1;
    long wake_edge = -1;
    long wake_data_edge = -1;
    long wake_clocks = -1;
    long wake_words_checked = 0;

    double zero_level = 0;
    double ui_diff = 0;
    Estimate data{};
    std::vector<BathtubPoint> bathtub;
};

// the die moved to another temperature in DATA, and the loops left to track
struct DriftRun {
    Clock held{};
    Clock reached{};
    long step_edge = -1;
    long last_move_edge = -1;
    long clocks = 0;
    int moves = 0;
    int largest_move = 0;
    long data_clocks = 0;
    long bridge_clocks = 0;

    double bridge_duty() const { return data_clocks ? double(bridge_clocks) / data_clocks : 0.0; }
};

const long train_limit = 8000;
const long drift_clocks = 200000;
const long idle_clocks = 40;
const long wake_words = 64;
const double wake_error = 1e-12;

LinkRun train(Link& link);
// bathtub_steps above 0 also fills run.bathtub at that many phases per UI
void run_data(Link& link, LinkRun& run, long bits, const Noise& noise, int bathtub_steps = 0);

// switches the plant to the next tables at the present edge and runs for clocks wclk
DriftRun drift(Link& link, const Tables& next, double offset_mv, long clocks);
// goes on with the same run for more wclk
void extend(Link& link, DriftRun& run, long clocks);

}
