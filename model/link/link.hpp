#pragma once

#include "farend.hpp"
#include "logic.hpp"
#include "plant.hpp"
#include "tables.hpp"

#include <cstdint>
#include <memory>
#include <string>
#include <vector>

namespace atrem {

enum State { state_reset = 0, state_bias = 1, state_zcal = 2, state_dcc = 3, state_data = 4, state_idle = 5 };

enum Register {
    reg_ctrl = 0, reg_tap = 1, reg_trim_ovr = 2, reg_dcc_ovr = 3, reg_bias_wait = 4,
    reg_status = 5, reg_trim = 6, reg_dcc = 7, reg_err_lo = 8, reg_err_hi = 9, reg_track = 10
};

enum Status { status_zcal_timeout = 8, status_dcc_timeout = 16, status_rext_fault = 32, status_prbs_lock = 64,
              status_tracked = 128 };

enum Control { ctrl_bypass = 4, ctrl_trim_ovr_en = 8, ctrl_dcc_ovr_en = 16, ctrl_restart = 32,
               ctrl_inject = 64, ctrl_err_clear = 128 };

const double wclk_period = 10e-9;
const double clk200_period = 5e-9;

struct LinkSettings {
    double rext = 400;
    double offset_mv = 0;
    int tap = 0;
    int mode = 1;
    bool trained = false;
    int trim = trained_trim;
    int dcc = trained_dcc;
    bool track = true;
};

// logic outputs after one wclk edge
struct Clock {
    int status;
    int tap;
    int trim;
    int dcc;
    bool park;
    bool zcal_en;
    bool strobe;

    int state() const { return status & 7; }
};

struct Handshake {
    int strobes = 0;
    int violations = 0;
    std::string first;
};

class Link {
public:
    Link(const Tables& tables, const LinkSettings& settings);

    // one wclk period from its rising edge, with the inputs set before the call
    void cycle();
    void cycles(long count);
    void write(int address, int value);
    int read(int address);

    void reset(int clocks = 4);
    void release();
    void start();
    long run_until(int state, long limit);

    double time(long wclk_edge) const { return wclk_edge * wclk_period; }
    const Clock& last() const { return clocks.back(); }

    // The first word taken in DATA is taken at the first edge after the state reads DATA,
    // and its low half leaves the gearbox register on the clk200 edge that follows.
    static long first_word_cycle(long data_edge) { return 2 * (data_edge + 1) + 1; }

    // pad launch of data16 bit j of the value set on clk200 edge k, one clk200 later
    double launch(long cycle, int bit, double ui_even, double ui_odd) const;

    std::vector<Symbol> symbols(long first_cycle, long last_cycle, double ui_even, double ui_odd) const;

    const Tables& tables;
    LinkSettings settings;
    Plant plant;
    std::unique_ptr<Logic> logic;

    long edge = -1;
    long release_edge = -1;
    std::vector<Clock> clocks;
    std::vector<uint16_t> data16;
    Handshake handshake;

private:
    void tick(bool wclk, bool clk200, double now);
    void after_edge();

    bool decision = false;
    double decision_ready = 0;
    bool strobe = false;
    long strobe_edge = -100;
    int select_before = 0;
    bool swap_before = false;
};

}
