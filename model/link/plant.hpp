#pragma once

#include "tables.hpp"

#include <cstdint>
#include <random>
#include <utility>
#include <vector>

namespace atrem {

enum Select { select_duty = 0, select_bridge = 1, select_range_low = 2, select_range_high = 3 };

class Plant {
public:
    Plant(const Tables& tables, double rext, double offset_mv);

    // The die moves to another temperature at once: the bridge follows at once and the duty sensor
    // settles towards the new averages from where it stands.
    void drift(const Tables& next, double offset_mv, double now);
    const Tables& current() const { return *tables; }

    // seeded noise at the comparator input, none unless set
    void set_noise(double rms_mv, uint32_t seed);

    // bridge and range check, powered by zcal_en
    void set_zrep(bool enabled) { zrep_on = enabled; }
    double rep(int trim) const;
    double ref(int trim) const;
    RangePoint range() const;

    // duty sensor, settling after each code change
    void set_dcc(int code, double now);
    double avgp(double now) const;
    double avgn(double now) const;

    // tail current as a share of its settled value
    void set_park(bool park, double now);
    double tail(double t) const;
    double tail_settled(double within) const;

    // strongarm behind cmpmux
    std::pair<double, double> inputs(Select select, bool swap, int trim, double now) const;
    bool decide(Select select, bool swap, int trim, double now);

    double rext() const { return rext_ohm; }
    double offset() const { return offset_v; }

private:
    double settle(double start, double target, double since) const;

    const Tables* tables;
    double rext_ohm;
    double offset_v;
    double bias_tau;
    double noise_v = 0;
    std::mt19937 noise_source;
    std::normal_distribution<double> gauss;
    bool zrep_on = true;

    int dcc_code = -1;
    double dcc_changed = 0;
    double avgp_start = 0;
    double avgn_start = 0;

    // each rise of the tail keeps the time constant of the tables in use when park fell
    struct ParkEdge {
        double time;
        bool park;
        double tau;
    };
    std::vector<ParkEdge> park_edges;
};

}
