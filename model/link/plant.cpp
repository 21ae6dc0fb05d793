#include "plant.hpp"

#include <cmath>

namespace atrem {

Plant::Plant(const Tables& tables, double rext, double offset_mv)
    : tables(&tables), rext_ohm(rext), offset_v(offset_mv * 1e-3)
{
    if (!(rext > 0))
        throw TableError("rext must be positive");

    // settle_ns is the time to within 1 %, which is ln 100 time constants
    bias_tau = tables.bias_settle_ns * 1e-9 / std::log(100.0);
    set_dcc(dcc_codes / 2, 0.0);
    dcc_changed = -1.0;
    park_edges.push_back({-1.0, true, bias_tau});
}

// The bridge table is taken at 400 ohm. Its replica resistance is recovered from the divider
// vdd -> replica -> rep -> rext -> vss and placed over the rext in use.
double Plant::rep(int trim) const
{
    double rep400 = tables->rep[trim];
    if (rext_ohm == 400)
        return rep400;
    double replica = 400 * (tables->vdd - rep400) / rep400;
    return tables->vdd * rext_ohm / (rext_ohm + replica);
}

double Plant::ref(int trim) const
{
    return tables->ref[trim];
}

RangePoint Plant::range() const
{
    const std::vector<RangePoint>& points = tables->range;
    size_t upper = rext_ohm <= points[1].rext ? 1 : 2;
    const RangePoint& a = points[upper - 1];
    const RangePoint& b = points[upper];
    double share = (rext_ohm - a.rext) / (b.rext - a.rext);
    auto mix = [&](double x, double y) { return x + share * (y - x); };
    return {rext_ohm, mix(a.v_rext, b.v_rext), mix(a.vlo, b.vlo), mix(a.vhi, b.vhi)};
}

double Plant::settle(double start, double target, double since) const
{
    return target + (start - target) * std::exp(-since / (tables->sense_tau_ns * 1e-9));
}

void Plant::set_dcc(int code, double now)
{
    if (code == dcc_code)
        return;
    const DccPoint& point = tables->dcc(code);
    if (dcc_code >= 0) {
        avgp_start = avgp(now);
        avgn_start = avgn(now);
    } else {
        avgp_start = point.avgp;
        avgn_start = point.avgn;
    }
    dcc_code = code;
    dcc_changed = now;
}

double Plant::avgp(double now) const
{
    return settle(avgp_start, tables->dcc(dcc_code).avgp, now - dcc_changed);
}

double Plant::avgn(double now) const
{
    return settle(avgn_start, tables->dcc(dcc_code).avgn, now - dcc_changed);
}

void Plant::drift(const Tables& next, double offset_mv, double now)
{
    // the sensor's own code must lie in the new table too
    next.dcc(dcc_code);
    avgp_start = avgp(now);
    avgn_start = avgn(now);
    dcc_changed = now;
    tables = &next;
    offset_v = offset_mv * 1e-3;
    bias_tau = next.bias_settle_ns * 1e-9 / std::log(100.0);
}

void Plant::set_noise(double rms_mv, uint32_t seed)
{
    noise_v = rms_mv * 1e-3;
    noise_source.seed(seed);
    gauss.reset();
}

void Plant::set_park(bool park, double now)
{
    if (park != park_edges.back().park)
        park_edges.push_back({now, park, bias_tau});
}

// The tail drops at once when parked and rises first-order after park falls.
double Plant::tail(double t) const
{
    for (size_t i = park_edges.size(); i-- > 0;) {
        const ParkEdge& edge = park_edges[i];
        if (edge.time > t)
            continue;
        if (edge.park)
            return 0.0;
        return 1.0 - std::exp(-(t - edge.time) / edge.tau);
    }
    return 0.0;
}

// time at which the tail last came within a share of its settled value
double Plant::tail_settled(double within) const
{
    for (size_t i = park_edges.size(); i-- > 0;)
        if (!park_edges[i].park)
            return park_edges[i].time + park_edges[i].tau * std::log(1 / within);
    return INFINITY;
}

std::pair<double, double> Plant::inputs(Select select, bool swap, int trim, double now) const
{
    std::pair<double, double> pins;
    switch (select) {
    case select_duty:
        pins = {avgp(now), avgn(now)};
        break;
    case select_bridge:
        pins = {rep(trim), ref(trim)};
        break;
    case select_range_low:
        pins = {range().v_rext, range().vlo};
        break;
    case select_range_high:
        pins = {range().v_rext, range().vhi};
        break;
    }
    if (select != select_duty && !zrep_on)
        pins = {0.0, 0.0};
    if (swap)
        std::swap(pins.first, pins.second);
    return pins;
}

bool Plant::decide(Select select, bool swap, int trim, double now)
{
    std::pair<double, double> pins = inputs(select, swap, trim, now);
    double noise = noise_v > 0 ? noise_v * gauss(noise_source) : 0.0;
    return pins.first - pins.second + offset_v + noise > 0;
}

}
