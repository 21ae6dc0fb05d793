#include "../checks.hpp"
#include "farend.hpp"
#include "plant.hpp"
#include "tables.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

using namespace atrem;

namespace {

std::string scratch;

const double ui = 312.5e-12;
const double amplitude = 0.15;
const double channel_tau = 60e-12;
const double channel_delay = 1e-9;

Checks checks;

void write(const std::string& folder, const std::string& name, const std::string& text)
{
    std::ofstream(folder + "/" + name) << text;
}

// synthetic tables: an ideal bridge and two-pole channel, with round numbers to check against

double zload_ohm(int code)
{
    return 50 / (0.75 + code * (1 / 0.75 - 0.75) / 31);
}

double high_time_ps(int code)
{
    return 281.25 + 2.0 * (code - 32);
}

double channel_step(double t)
{
    return t <= 0 ? 0.0 : 1 - (1 + t / channel_tau) * std::exp(-t / channel_tau);
}

double rectangle(double t)
{
    return channel_step(t - channel_delay) - channel_step(t - channel_delay - ui);
}

double pulse_value(double t, int tap)
{
    double a = 0.025 * tap;
    return 2 * amplitude * ((1 - a) * rectangle(t) - a * rectangle(t - ui));
}

std::string synthetic(const std::string& name)
{
    std::string folder = scratch + "/" + name;
    std::filesystem::create_directories(folder);
    char line[128];

    write(folder, "corner.txt", "# synthetic\ncorner = tt\nvdd = 1.8\n");

    std::string zload, bridge, dcc;
    for (int code = 0; code < trim_codes; ++code) {
        std::snprintf(line, sizeof line, "%d %.4f\n", code, zload_ohm(code));
        zload += line;
        std::snprintf(line, sizeof line, "%d %.6f %.6f\n", code, 1.8 * 400 / (400 + 8 * zload_ohm(code)), 0.9);
        bridge += line;
    }
    for (int code = 0; code < dcc_codes; ++code) {
        double high = high_time_ps(code);
        double difference = 3.6 * (high / 625 - 0.5);
        std::snprintf(line, sizeof line, "%d %.3f %.6f %.6f\n", code, 2 * high - 625,
                      0.9 + difference / 2, 0.9 - difference / 2);
        dcc += line;
    }
    write(folder, "zload.txt", zload);
    write(folder, "bridge.txt", "# code rep_v ref_v\n" + bridge);
    write(folder, "dcc.txt", dcc);
    write(folder, "range.txt", "240 0.48 0.6 1.0\n400 0.8 0.6 1.0\n560 1.12 0.6 1.0\n");
    write(folder, "sense.txt", "tau_ns = 80\nsettle_ns = 370\n");
    write(folder, "strongarm.txt", "offset_mv = 3\ndecide_ns = 2.5\n");
    write(folder, "bias.txt", "settle_ns = 60\n");
    write(folder, "levels.txt", "zero_level_v = -0.15\nui_s = 3.125e-10\n");

    for (int tap = 0; tap < tap_codes; ++tap)
        for (const char* parity : {"even", "odd"}) {
            std::string text;
            for (int i = 0; i <= 6250; ++i) {
                std::snprintf(line, sizeof line, "%.6e %.8e\n", i * 1e-12, pulse_value(i * 1e-12, tap));
                text += line;
            }
            write(folder, "pulse_" + std::to_string(tap) + "_" + parity + ".txt", text);
        }
    return folder;
}

std::string copy_of(const std::string& from, const std::string& name)
{
    std::string folder = scratch + "/" + name;
    std::filesystem::remove_all(folder);
    std::filesystem::copy(from, folder);
    return folder;
}

void test_tables(const std::string& folder)
{
    Tables tables = read_tables(folder);
    checks.check(tables.corner == "tt", "corner name");
    checks.near(tables.vdd, 1.8, 1e-12, "vdd");
    checks.near(tables.zload[0], 50 / 0.75, 1e-3, "zload code 0");
    checks.near(tables.rep[13], 1.8 * 400 / (400 + 8 * zload_ohm(13)), 1e-6, "bridge rep");
    checks.near(tables.dcc(32).ui_diff_ps, -62.5, 1e-9, "dcc ui difference");
    checks.near(tables.range[2].v_rext, 1.12, 1e-12, "range sorted by rext");
    checks.near(tables.sense_tau_ns, 80, 1e-12, "sense tau");
    checks.near(tables.decide_ns, 2.5, 1e-12, "decide time");
    checks.near(tables.pulse[5][1].at(channel_delay + ui / 2), pulse_value(channel_delay + ui / 2, 5), 1e-6,
         "pulse sample");
    checks.check(tables.pulse[0][0].at(-1e-9) == 0 && tables.pulse[0][0].at(1e-6) == 0, "pulse is zero outside its record");
    checks.check(!read_tables(folder, false).has_pulses, "training tables without pulses");

    std::string bad = copy_of(folder, "missing");
    std::filesystem::remove(bad + "/sense.txt");
    checks.refused([&] { read_tables(bad); }, "missing table", {"sense.txt", "cannot open"});

    bad = copy_of(folder, "garbled");
    write(bad, "zload.txt", "0 66.6\n1 6x.1\n");
    checks.refused([&] { read_tables(bad); }, "garbled number", {"zload.txt:2:", "6x.1"});

    bad = copy_of(folder, "short");
    write(bad, "bridge.txt", "0 0.5 0.9\n1 0.5\n");
    checks.refused([&] { read_tables(bad); }, "short line", {"bridge.txt:2:", "fields"});

    bad = copy_of(folder, "order");
    std::string zload;
    for (int code = 0; code < trim_codes; ++code)
        zload += std::to_string(code == 7 ? 8 : code) + " 50\n";
    write(bad, "zload.txt", zload);
    checks.refused([&] { read_tables(bad); }, "codes out of order", {"zload.txt:8:", "code 8"});

    bad = copy_of(folder, "count");
    write(bad, "zload.txt", "0 66.6\n");
    checks.refused([&] { read_tables(bad); }, "too few codes", {"zload.txt", "1 lines"});

    bad = copy_of(folder, "gap");
    write(bad, "dcc.txt", "24 -78.5 0.8 1.0\n25 -74.5 0.8 1.0\n27 -66.5 0.8 1.0\n");
    checks.refused([&] { read_tables(bad); }, "gap in the dcc codes", {"dcc.txt:3:", "code 27"});
    write(bad, "dcc.txt", "60 -14.5 0.8 1.0\n61 -10.5 0.8 1.0\n62 -6.5 0.8 1.0\n63 -2.5 0.8 1.0\n64 1.5 0.8 1.0\n");
    checks.refused([&] { read_tables(bad); }, "dcc code past 63", {"dcc.txt:5:", "63"});

    bad = copy_of(folder, "key");
    write(bad, "strongarm.txt", "offset_mv = 3\n");
    checks.refused([&] { read_tables(bad); }, "missing name", {"strongarm.txt", "decide_ns"});
    write(bad, "strongarm.txt", "offset_mv = 3\ndecide_ns = 2\ndecide_ps = 2000\n");
    checks.refused([&] { read_tables(bad); }, "unknown name", {"strongarm.txt:3:", "decide_ps"});
    write(bad, "strongarm.txt", "offset_mv 3\ndecide_ns = 2\n");
    checks.refused([&] { read_tables(bad); }, "no equals sign", {"strongarm.txt:1:"});

    bad = copy_of(folder, "range");
    write(bad, "range.txt", "240 0.48 0.6 1.0\n400 0.8 0.6 1.0\n400 0.8 0.6 1.0\n");
    checks.refused([&] { read_tables(bad); }, "range rows", {"range.txt:3:"});

    bad = copy_of(folder, "tail");
    write(bad, "pulse_2_even.txt", "0 0\n1e-12 0.1\n" + [] {
        std::string text;
        for (int i = 2; i < 700; ++i)
            text += std::to_string(i) + "e-12 0.02\n";
        return text;
    }());
    checks.refused([&] { read_tables(bad); }, "pulse that never decays", {"pulse_2_even.txt", "decayed"});

    bad = copy_of(folder, "grid");
    write(bad, "pulse_3_odd.txt", "0 0\n1e-12 0.1\n2.5e-12 0.1\n");
    checks.refused([&] { read_tables(bad); }, "pulse off its grid", {"pulse_3_odd.txt:3:", "grid"});
}

// the same tables with the dcc table cut to a window of codes
Tables window_tables(const Tables& from, int first, int last)
{
    Tables cut = from;
    cut.dcc_first = first;
    cut.dcc_last = last;
    return cut;
}

// a sweep of a window of codes only (24 to 56), as the table writer makes by default with its own window
std::string window_of(const std::string& from)
{
    std::string folder = copy_of(from, "window");
    std::string dcc = "# code ui_diff_ps avgp_v avgn_v\n";
    char line[128];
    for (int code = 24; code <= 56; ++code) {
        double high = high_time_ps(code);
        double difference = 3.6 * (high / 625 - 0.5);
        std::snprintf(line, sizeof line, "%d %.3f %.6f %.6f\n", code, 2 * high - 625, 0.9 + difference / 2,
                      0.9 - difference / 2);
        dcc += line;
    }
    write(folder, "dcc.txt", dcc);
    return folder;
}

void test_window(const std::string& folder)
{
    Tables tables = read_tables(folder, false);
    checks.check(tables.dcc_first == 24 && tables.dcc_last == 56, "window of codes 24 to 56");
    checks.near(tables.dcc(40).ui_diff_ps, 2 * high_time_ps(40) - 625, 1e-9, "code inside the window");
    checks.refused<TableError>([&] { tables.dcc(60); }, "code above the window",
                               {"dcc code 60 lies outside the swept table, codes 24 to 56"});
    checks.refused<TableError>([&] { tables.dcc(23); }, "code below the window", {"dcc code 23", "24 to 56"});

    Plant plant(tables, 400, 0);
    plant.set_dcc(56, 1e-6);
    checks.refused<TableError>([&] { plant.set_dcc(57, 2e-6); }, "loop stepping out of the window",
                               {"dcc code 57", "24 to 56"});
}

void test_plant(const Tables& tables)
{
    Plant nominal(tables, 400, 0);
    checks.near(nominal.rep(13), tables.rep[13], 1e-12, "bridge at 400 ohm");
    Plant high(tables, 560, 0);
    checks.near(high.rep(13), 1.8 * 560 / (560 + 8 * zload_ohm(13)), 1e-5, "bridge over another rext");
    Plant between(tables, 320, 0);
    checks.near(between.range().v_rext, 0.64, 1e-9, "range interpolated in rext");
    Plant beyond(tables, 600, 0);
    checks.near(beyond.range().v_rext, 1.2, 1e-9, "range extrapolated past 560 ohm");

    // code 13 has rep below ref and code 14 above
    checks.check(!nominal.decide(select_bridge, false, 13, 0) && nominal.decide(select_bridge, false, 14, 0),
          "bridge trips between 13 and 14");
    checks.check(nominal.decide(select_bridge, true, 13, 0), "swap exchanges the inputs");
    double gap = tables.ref[13] - tables.rep[13];
    Plant offset(tables, 400, (gap + 1e-4) * 1e3);
    checks.check(offset.decide(select_bridge, false, 13, 0) && offset.decide(select_bridge, true, 13, 0),
          "offset moves both orders the same way");

    checks.check(nominal.decide(select_range_low, false, 0, 0) && !nominal.decide(select_range_high, false, 0, 0),
          "400 ohm lies inside the window");
    checks.check(!Plant(tables, 240, 0).decide(select_range_low, false, 0, 0), "240 ohm below vlo");
    checks.check(Plant(tables, 560, 0).decide(select_range_high, false, 0, 0), "560 ohm above vhi");

    Plant off(tables, 400, 5);
    off.set_zrep(false);
    checks.check(off.inputs(select_bridge, false, 20, 0) == std::make_pair(0.0, 0.0) &&
              off.decide(select_range_high, true, 0, 0),
          "unpowered bridge leaves the offset alone");

    // duty sensor: one time constant after a change it is 63 % of the way there
    Plant sensor(tables, 400, 0);
    sensor.set_dcc(60, 1e-6);
    double before = tables.dcc(32).avgp - tables.dcc(32).avgn;
    double after = tables.dcc(60).avgp - tables.dcc(60).avgn;
    double tau = tables.sense_tau_ns * 1e-9;
    checks.near(sensor.avgp(1e-6 + tau) - sensor.avgn(1e-6 + tau), after + (before - after) * std::exp(-1.0), 1e-9,
         "sensor after one time constant");
    checks.check(!sensor.decide(select_duty, false, 0, 1e-6 + 20e-9), "early decision sees the old duty");
    checks.check(sensor.decide(select_duty, false, 0, 1e-6 + 400e-9), "settled decision sees the new duty");
    sensor.set_dcc(40, 1e-6 + 40e-9);
    double midway = sensor.avgp(1e-6 + 40e-9) - sensor.avgn(1e-6 + 40e-9);
    checks.near(midway, after + (before - after) * std::exp(-0.5), 1e-9, "change during settling starts from the present value");

    Plant bias(tables, 400, 0);
    checks.check(bias.tail(0) == 0, "tail off in reset");
    bias.set_park(false, 100e-9);
    checks.near(bias.tail(100e-9 + tables.bias_settle_ns * 1e-9), 0.99, 1e-9, "tail within 1 % at settle_ns");
    bias.set_park(true, 500e-9);
    checks.check(bias.tail(501e-9) == 0 && bias.tail(300e-9) > 0.99, "tail history kept");
}

// the die at another temperature: every duty reading 10 mV up, the bridge 5 mV up, a slower sensor
void test_drift(const Tables& tables)
{
    Tables hot = tables;
    for (int code = hot.dcc_first; code <= hot.dcc_last; ++code)
        hot.dcc(code).avgp += 0.01;
    for (int code = 0; code < trim_codes; ++code)
        hot.rep[code] += 0.005;
    hot.sense_tau_ns = 160;
    hot.offset_mv = -2;
    hot.bias_settle_ns = 120;

    Plant plant(tables, 400, 3);
    plant.set_dcc(40, 1e-6);
    double now = 3e-6;
    double cold = plant.avgp(now) - plant.avgn(now);
    plant.drift(hot, hot.offset_mv, now);
    checks.near(plant.avgp(now) - plant.avgn(now), cold, 1e-12, "sensor starts from where it stood");
    double tau = hot.sense_tau_ns * 1e-9;
    checks.near(plant.avgp(now + tau) - plant.avgn(now + tau), cold + 0.01 * (1 - std::exp(-1.0)), 1e-9,
                "sensor settles with the new time constant");
    checks.near(plant.rep(13), hot.rep[13], 1e-12, "bridge moves at once");
    checks.near(plant.offset(), -2e-3, 1e-15, "offset of the new tables");
    checks.check(&plant.current() == &hot, "plant reads the new tables");

    // the tail keeps the time constant in use when park fell
    Plant bias(tables, 400, 0);
    bias.set_park(false, 100e-9);
    bias.drift(hot, 0, 200e-9);
    bias.set_park(true, 300e-9);
    bias.set_park(false, 400e-9);
    checks.near(bias.tail(100e-9 + tables.bias_settle_ns * 1e-9), 0.99, 1e-9, "tail before the step");
    checks.near(bias.tail(400e-9 + hot.bias_settle_ns * 1e-9), 0.99, 1e-9, "tail after the step");

    Tables narrow = window_tables(hot, 36, 44);
    Plant outside(tables, 400, 0);
    outside.set_dcc(45, 1e-6);
    checks.refused<TableError>([&] { outside.drift(narrow, 0, 2e-6); }, "drift to a table without the code in use",
                               {"dcc code 45", "36 to 44"});
    Plant inside(tables, 400, 0);
    inside.set_dcc(44, 1e-6);
    inside.drift(narrow, 0, 2e-6);
    checks.refused<TableError>([&] { inside.set_dcc(45, 3e-6); }, "step out of the new window",
                               {"dcc code 45", "36 to 44"});
}

// seeded comparator noise on a balanced input
void test_noise(const Tables& tables)
{
    Tables trip = tables;
    trip.dcc(40).avgp = trip.dcc(40).avgn;
    auto draw = [&](uint32_t seed, double rms_mv) {
        Plant plant(trip, 400, 0);
        plant.set_dcc(40, 0);
        plant.set_noise(rms_mv, seed);
        std::vector<bool> decisions;
        for (int i = 0; i < 4000; ++i)
            decisions.push_back(plant.decide(select_duty, i % 2, 0, 1e-3));
        return decisions;
    };
    std::vector<bool> first = draw(7, 1.0);
    int high = 0;
    for (bool decision : first)
        high += decision;
    checks.check(high > 1800 && high < 2200, "noise splits a balanced input", std::to_string(high) + " of 4000 high");
    checks.check(draw(7, 1.0) == first, "same seed, same decisions");
    checks.check(draw(8, 1.0) != first, "another seed, other decisions");

    // 1 mV rms against 3 mV of input gets about one decision in 740 wrong, Q(3)
    trip.dcc(41).avgp = trip.dcc(41).avgn + 3e-3;
    Plant plant(trip, 400, 0);
    plant.set_dcc(41, 0);
    plant.set_noise(1.0, 11);
    int wrong = 0;
    for (int i = 0; i < 20000; ++i)
        wrong += !plant.decide(select_duty, false, 0, 1e-3);
    checks.check(wrong > 10 && wrong < 50, "noise against 3 mV", std::to_string(wrong) + " of 20000 wrong");
}

void test_farend(const Tables& tables)
{
    FarEnd far(tables, 10, 0);
    double a = 0.25;
    checks.near(far.zero_level(), -amplitude * (1 - 2 * a), 1e-5, "long-zeros level of tap 10");
    checks.near(FarEnd(tables, 0, 0).zero_level(), -amplitude, 1e-5, "long-zeros level of tap 0");

    std::vector<Symbol> stream;
    for (int k = 0; k < 80; ++k)
        stream.push_back({k * ui, k == 40, bool(k & 1), 1.0});
    Wave single = far.wave(stream, 0, 80 * ui);
    double t = 40 * ui + channel_delay + 0.6 * ui;
    checks.near(value_at(single, t), far.zero_level() + pulse_value(t - 40 * ui, 10), 1e-5, "single one on the zero level");
    checks.near(value_at(single, 30 * ui), far.zero_level(), 1e-5, "long zeros");

    for (Symbol& symbol : stream)
        symbol.one = true;
    checks.near(value_at(far.wave(stream, 0, 80 * ui), 50 * ui), amplitude * (1 - 2 * a), 1e-5, "long ones");

    for (Symbol& symbol : stream)
        symbol.gain = symbol.launch < 40 * ui ? 0.0 : 0.5;
    Wave half = far.wave(stream, 0, 80 * ui);
    checks.near(value_at(half, 30 * ui), 0, 1e-12, "parked line is flat");
    checks.near(value_at(half, 75 * ui), 0.5 * amplitude * (1 - 2 * a), 1e-5, "half tail gives half the level");

    FarEnd skewed(tables, 0, 20e-12);
    checks.near(skewed.ui_even - skewed.ui_odd, 20e-12, 1e-18, "even and odd UIs stretched");
    checks.near(skewed.zero_level(), -amplitude, 1e-4, "level holds with stretched UIs");
}


// bit k holds its level from 20 ps after k ui to 20 ps before the next UI, with straight edges between
Wave flat_bits(const std::vector<int>& bits, double level)
{
    Wave wave;
    wave.source = "flat";
    for (size_t k = 0; k < bits.size(); ++k) {
        double v = bits[k] ? level : -level;
        wave.time.push_back(k * ui + 20e-12);
        wave.value.push_back(v);
        wave.time.push_back((k + 1) * ui - 20e-12);
        wave.value.push_back(v);
    }
    return wave;
}

void test_estimate()
{
    checks.near(std::exp(log_q(0)), 0.5, 1e-12, "Q(0)");
    checks.near(std::exp(log_q(1)), 0.158655, 1e-6, "Q(1)");
    checks.near(log_q(10), std::log(7.619853e-24), 1e-5, "Q(10)");
    checks.near(log_q(29.999), log_q(30.001), 0.07, "Q continuous at the switch to the series");
    checks.near(log_q(40), -800 - std::log(40 * std::sqrt(2 * M_PI)) + std::log(1 - 1 / 1600.0 + 3 / 2.56e6), 1e-4,
         "Q(40) from the series");

    // flat-topped bits: the margin alone sets the estimate
    double level = 7.034484 * 2e-3;
    std::vector<int> sent = random_bits(400, 0x5a5a);
    Wave wave = flat_bits(sent, level);
    Estimate result = estimate(wave, sent, 0, ui, 10 * ui, 390 * ui, Noise());
    checks.near(result.ber_log10, -12, 0.01, "error rate at 7.03 sigma");
    checks.check(result.bits.errors == 0, "flat bits have no errors");
    checks.near(result.eye.height, 2 * level, 1e-9, "flat eye height");

    Noise quiet{0, 1e-3};
    checks.near(estimate(wave, sent, 0, ui, 10 * ui, 390 * ui, quiet).ber_log10, log_q(2 * 7.034484) / std::log(10.0), 0.01,
         "halving the noise");
}

// from its lowest point outward every point of a bathtub is at least as high as the one before
bool rises_outward(const std::vector<BathtubPoint>& points)
{
    size_t bottom = 0;
    for (size_t i = 1; i < points.size(); ++i)
        if (points[i].ber_log10 < points[bottom].ber_log10)
            bottom = i;
    for (size_t i = bottom; i + 1 < points.size(); ++i)
        if (points[i + 1].ber_log10 < points[i].ber_log10 - 1e-9)
            return false;
    for (size_t i = bottom; i > 0; --i)
        if (points[i - 1].ber_log10 < points[i].ber_log10 - 1e-9)
            return false;
    return true;
}

size_t nearest(const std::vector<BathtubPoint>& points, double phase)
{
    size_t best = 0;
    for (size_t i = 1; i < points.size(); ++i)
        if (std::fabs(points[i].phase_ui - phase) < std::fabs(points[best].phase_ui - phase))
            best = i;
    return best;
}

void test_bathtub(const Tables& tables)
{
    double level = 7.034484 * 2e-3;
    std::vector<int> sent = random_bits(400, 0x5a5a);
    Wave wave = flat_bits(sent, level);
    Estimate result = estimate(wave, sent, 0, ui, 10 * ui, 390 * ui, Noise());
    std::vector<BathtubPoint> points = bathtub(wave, sent, result, Noise(), 64);

    double phase = sample_phase_from_crossing(result);
    size_t centre = nearest(points, phase);
    checks.near(points[centre].phase_ui, phase, 1e-12, "bathtub point on the sampling phase");
    checks.near(points[centre].ber_log10, result.ber_log10, 1e-9, "bathtub at the sampling phase is the estimate");
    checks.check(points.size() >= 64 && points.size() <= 65 && points.front().phase_ui >= 0 &&
                     points.back().phase_ui <= 1 && points.front().phase_ui < 1.0 / 64 &&
                     points.back().phase_ui > 1 - 1.0 / 64,
                 "bathtub spans one UI between crossings");
    checks.near(points[1].phase_ui - points[0].phase_ui, 1.0 / 64, 1e-12, "bathtub step");
    checks.check(rises_outward(points), "flat bathtub rises toward both edges");
    checks.check(points.front().ber_log10 > -2 && points.back().ber_log10 > -2, "flat bathtub closes at both crossings");

    // the synthetic channel at tap 10, with its sloped edges
    FarEnd far(tables, 10, 0);
    std::vector<int> bits = random_bits(420, 0x5a5a);
    std::vector<Symbol> stream;
    for (int k = 0; k < 420; ++k)
        stream.push_back({k * ui, bits[k] == 1, bool(k & 1), 1.0});
    Wave channel = far.wave(stream, 0, 420 * ui);
    Estimate sloped = estimate(channel, bits, 0, ui, 30 * ui, 400 * ui, Noise());
    std::vector<BathtubPoint> tub = bathtub(channel, bits, sloped, Noise(), 64);
    size_t middle = nearest(tub, sample_phase_from_crossing(sloped));
    checks.near(tub[middle].phase_ui, sample_phase_from_crossing(sloped), 1e-12, "channel bathtub point on the sampling phase");
    checks.near(tub[middle].ber_log10, sloped.ber_log10, 1e-9, "channel bathtub at the sampling phase is the estimate");
    checks.check(sloped.ber_log10 < -15 && tub.front().ber_log10 > -3 && tub.back().ber_log10 > -3,
                 "channel bathtub opens below 1e-15 and closes at both crossings",
                 "ends " + std::to_string(tub.front().ber_log10) + " and " + std::to_string(tub.back().ber_log10) +
                     ", middle " + std::to_string(sloped.ber_log10));
    checks.check(rises_outward(tub), "channel bathtub rises toward both edges");
}

}

int main(int, char** argv)
{
    std::filesystem::path bin = std::filesystem::absolute(argv[0]).parent_path();
    scratch = (bin.parent_path() / "link_tests").string();
    std::filesystem::create_directories(scratch);

    std::string folder = synthetic("synthetic");
    std::vector<std::pair<const char*, std::function<void()>>> groups{
        {"tables", [&] { test_tables(folder); }},
        {"plant", [&] { test_plant(read_tables(folder)); }},
        {"window", [&] { test_window(window_of(folder)); }},
        {"drift", [&] { test_drift(read_tables(folder)); }},
        {"noise", [&] { test_noise(read_tables(folder)); }},
        {"farend", [&] { test_farend(read_tables(folder)); }},
        {"estimate", test_estimate},
        {"bathtub", [&] { test_bathtub(read_tables(folder)); }}};
    for (auto& group : groups) {
        try {
            group.second();
        } catch (const std::exception& error) {
            checks.check(false, group.first, std::string("stopped on ") + error.what());
        }
    }

    return checks.report();
}
