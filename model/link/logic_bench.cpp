#include "run.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

using namespace atrem;

namespace {

struct Miss : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void expect(bool ok, const std::string& reason)
{
    if (!ok)
        throw Miss(reason);
}

std::string codes(const Clock& clock)
{
    char text[64];
    std::snprintf(text, sizeof text, "trim %d, dcc %d, status 0x%02x", clock.trim, clock.dcc, clock.status);
    return text;
}

// every new bit is the xor of the bits a and b places earlier
class Prbs {
public:
    explicit Prbs(int order) : bits(order, 1)
    {
        const std::map<int, std::pair<int, int>> taps{{7, {6, 7}}, {15, {14, 15}}, {31, {28, 31}}};
        near_tap = taps.at(order).first;
        far_tap = taps.at(order).second;
    }

    uint32_t word()
    {
        uint32_t result = 0;
        for (int i = 0; i < 32; ++i) {
            size_t n = bits.size();
            int bit = bits[n - near_tap] ^ bits[n - far_tap];
            bits.push_back(bit);
            result |= uint32_t(bit) << i;
        }
        return result;
    }

private:
    std::vector<int> bits;
    int near_tap;
    int far_tap;
};

class Bench {
public:
    Bench(const std::string& folder, const std::string& hot_folder)
        : tables(read_tables(folder)), hot(read_tables(hot_folder, false))
    {
    }

    LinkSettings base(double offset_mv) const
    {
        LinkSettings settings;
        settings.offset_mv = offset_mv;
        settings.tap = 13;
        return settings;
    }

    // codes where the tables trip, straight and without offset
    int bridge_trip() const
    {
        for (int code = 0; code + 1 < trim_codes; ++code)
            if (tables.rep[code + 1] > tables.ref[code + 1])
                return code;
        return trim_codes - 1;
    }

    int duty_trip() const
    {
        for (int code = tables.dcc_first; code < tables.dcc_last; ++code)
            if (tables.dcc(code + 1).avgp > tables.dcc(code + 1).avgn)
                return code;
        return tables.dcc_last;
    }

    const Clock& zero_offset()
    {
        if (!reference) {
            Link link(tables, base(0));
            reference = train(link).trained;
        }
        return *reference;
    }

    std::string training()
    {
        Link link(tables, base(tables.offset_mv));
        LinkRun run = train(link);
        const Clock& clock = run.trained;
        figures["train_clocks"] = run.train_clocks;
        figures["trim_code"] = clock.trim;
        figures["dcc_code"] = clock.dcc;
        expect(!(clock.status & (status_zcal_timeout | status_dcc_timeout | status_rext_fault)),
               "flags set: " + codes(clock));
        expect(std::abs(clock.trim - bridge_trip()) <= 1 || std::abs(clock.trim - bridge_trip() - 1) <= 1,
               "trim " + std::to_string(clock.trim) + " away from the bridge trip at " +
                   std::to_string(bridge_trip()) + "/" + std::to_string(bridge_trip() + 1));
        expect(std::abs(clock.dcc - duty_trip()) <= 1 || std::abs(clock.dcc - duty_trip() - 1) <= 1,
               "dcc " + std::to_string(clock.dcc) + " away from the sensor trip at " +
                   std::to_string(duty_trip()) + "/" + std::to_string(duty_trip() + 1));
        expect(link.handshake.violations == 0, "comparator handshake: " + link.handshake.first);
        expect(link.handshake.strobes > 0, "no comparator strobe seen");
        return "trim " + std::to_string(clock.trim) + ", dcc " + std::to_string(clock.dcc) + " in " +
               std::to_string(run.train_clocks) + " wclk";
    }

    std::string bad_reference(double rext)
    {
        LinkSettings settings = base(tables.offset_mv);
        settings.rext = rext;
        Link link(tables, settings);
        const Clock clock = train(link).trained;
        expect(clock.status & status_rext_fault, "rext_fault clear: " + codes(clock));
        expect(clock.status & status_zcal_timeout, "zcal_timeout clear: " + codes(clock));
        expect(clock.trim == 16, "trim " + std::to_string(clock.trim) + " after the time-out");
        ++reference_timeouts;
        return codes(clock);
    }

    std::string offset(double offset_mv)
    {
        const Clock& zero = zero_offset();
        Link link(tables, base(offset_mv));
        const Clock clock = train(link).trained;
        expect(!(clock.status & (status_zcal_timeout | status_dcc_timeout)), "time-out: " + codes(clock));
        expect(std::abs(clock.trim - zero.trim) <= 1,
               "trim " + std::to_string(clock.trim) + " against " + std::to_string(zero.trim) + " without offset");
        expect(std::abs(clock.dcc - zero.dcc) <= 1,
               "dcc " + std::to_string(clock.dcc) + " against " + std::to_string(zero.dcc) + " without offset");
        return "trim " + std::to_string(clock.trim) + ", dcc " + std::to_string(clock.dcc) + " against " +
               std::to_string(zero.trim) + ", " + std::to_string(zero.dcc);
    }

    // the sensor reads avgp above avgn at every code, so the loop walks to code 0 and stays
    std::string dcc_pinned()
    {
        Tables pinned = tables;
        for (int code = pinned.dcc_first; code <= pinned.dcc_last; ++code)
            pinned.dcc(code).avgp = pinned.dcc(code).avgn + 0.05;
        Link link(pinned, base(tables.offset_mv));
        const Clock clock = train(link).trained;
        expect(clock.status & status_dcc_timeout, "dcc_timeout clear: " + codes(clock));
        expect(clock.dcc == 32, "dcc " + std::to_string(clock.dcc) + " after the time-out");
        return codes(clock);
    }

    std::string bypass()
    {
        LinkSettings settings = base(0);
        settings.trained = true;
        Link link(tables, settings);
        link.reset();
        link.release();
        long data = link.run_until(state_data, 20);
        expect(data >= 0, "no DATA within 20 wclk of release");
        long clocks = data - link.release_edge + 1;
        expect(clocks <= 2, "DATA after " + std::to_string(clocks) + " wclk");
        expect(link.last().trim == trained_trim && link.last().dcc == trained_dcc,
               "codes on reaching DATA: " + codes(link.last()));
        expect(link.read(reg_trim) == trained_trim && link.read(reg_dcc) == trained_dcc,
               "trim and dcc registers disagree with the outputs");
        return "DATA " + std::to_string(clocks) + " wclk after release";
    }

    std::string idle_wake()
    {
        Link link(tables, base(tables.offset_mv));
        LinkRun run = train(link);
        run_data(link, run, 1024, Noise());
        figures["wake_clocks"] = run.wake_clocks;
        figures["eye_height_mv"] = run.data.eye.height * 1e3;

        const Clock& before = link.clocks.at(run.idle_edge - 1);
        const Clock& during = link.clocks.at(run.wake_edge - 1);
        const Clock& after = link.last();
        expect(during.state() == state_idle && during.park, "not parked in IDLE: " + codes(during));
        expect(before.trim == after.trim && before.dcc == after.dcc && before.tap == after.tap &&
                   during.trim == before.trim && during.dcc == before.dcc,
               "codes moved: " + codes(before) + " before, " + codes(after) + " after");
        expect(run.wake_clocks <= 32, "wake took " + std::to_string(run.wake_clocks) + " wclk");
        expect(run.data.bits.errors == 0, std::to_string(run.data.bits.errors) + " bit errors before idle");
        return "wake " + std::to_string(run.wake_clocks) + " wclk, " + codes(after);
    }

    // reference words into the checker, with a known number of bits flipped after lock
    std::string checker(int order, int mode, int flips)
    {
        LinkSettings settings = base(0);
        settings.trained = true;
        Link link(tables, settings);
        link.reset();
        link.release();
        expect(link.run_until(state_data, 20) >= 0, "no DATA after release");
        const int keep = ctrl_bypass | ctrl_trim_ovr_en | ctrl_dcc_ovr_en;

        Prbs reference(order);
        int flipped = 0;
        auto feed = [&](long count, bool flip) {
            for (long i = 0; i < count; ++i) {
                uint32_t word = reference.word();

                // one flip a word and two in every fifth, spread over the bit positions
                int here = !flip || flips == 0 ? 0 : flipped % 5 == 4 && flips > 1 ? 2 : 1;
                for (int f = 0; f < here; ++f) {
                    word ^= 1u << ((flipped * 7 + f * 13) % 32);
                    ++flipped;
                    --flips;
                }
                link.logic->word = word;
                link.cycle();
            }
        };
        auto write = [&](int address, int value) {
            link.logic->reg_addr = address;
            link.logic->reg_wdata = value;
            link.logic->reg_we = true;
            feed(1, false);
            link.logic->reg_we = false;
        };

        write(reg_ctrl, mode | keep);
        feed(4 + order, false);
        expect(link.read(reg_status) & status_prbs_lock, "no prbs_lock after " + std::to_string(4 + order) + " words");
        write(reg_ctrl, mode | keep | ctrl_err_clear);
        feed(4, false);
        int total = flips;
        while (flips > 0)
            feed(1, true);
        feed(8, false);
        int count = link.read(reg_err_lo) | link.read(reg_err_hi) << 8;
        expect(link.read(reg_status) & status_prbs_lock, "lock lost after the flips");
        expect(count == total, std::to_string(count) + " errors counted for " + std::to_string(total) + " flips");

        // the logic's own generator looped back into the checker, with one injected error
        std::string loop;
        if (order == 7) {
            long lag = 2;
            auto looped = [&](long count, int address, int value) {
                for (long i = 0; i < count; ++i) {
                    long k = 2 * (link.edge + 1 - lag) + 1;
                    link.logic->word = link.data16.at(k) | uint32_t(link.data16.at(k + 1)) << 16;
                    link.logic->reg_addr = address;
                    link.logic->reg_wdata = value;
                    link.logic->reg_we = i == 0 && value >= 0;
                    link.cycle();
                    link.logic->reg_we = false;
                }
            };
            // a mode change reseeds both ends, so the checker locks onto the looped stream
            looped(1, reg_ctrl, keep);
            looped(1, reg_ctrl, mode | keep);
            looped(16, reg_ctrl, -1);
            looped(1, reg_ctrl, mode | keep | ctrl_err_clear);
            looped(8, reg_ctrl, -1);
            int clean = link.read(reg_err_lo) | link.read(reg_err_hi) << 8;
            looped(1, reg_ctrl, mode | keep | ctrl_inject);
            looped(12, reg_ctrl, -1);
            int injected = link.read(reg_err_lo) | link.read(reg_err_hi) << 8;
            expect(clean == 0 && injected == 1, "looped back: " + std::to_string(clean) + " errors clean, " +
                                                    std::to_string(injected) + " after one inject");
            loop = ", loop-back inject 1";
        }
        return std::to_string(count) + " errors for " + std::to_string(total) + " flips" + loop;
    }

    // a dead input is all zeros, which the recurrence also satisfies
    std::string dead_input()
    {
        LinkSettings settings = base(0);
        settings.trained = true;
        Link link(tables, settings);
        link.reset();
        link.release();
        expect(link.run_until(state_data, 20) >= 0, "no DATA after release");
        link.logic->word = 0;
        link.cycles(40);
        expect(!(link.read(reg_status) & status_prbs_lock), "prbs_lock set on an all-zero word input");
        return "no lock on zeros";
    }

    std::string registers()
    {
        LinkSettings settings = base(0);
        Link link(tables, settings);
        link.start();
        link.cycles(2);
        const std::vector<std::pair<int, int>> writes{
            {reg_tap, 0x0a}, {reg_trim_ovr, 0x15}, {reg_dcc_ovr, 0x2b}, {reg_bias_wait, 0xa5}};
        for (auto& item : writes)
            link.write(item.first, item.second);
        link.write(reg_ctrl, 2 | ctrl_trim_ovr_en);
        std::string wrong;
        for (auto& item : writes)
            if (link.read(item.first) != item.second)
                wrong += " addr " + std::to_string(item.first) + " reads " + std::to_string(link.read(item.first));
        if (link.read(reg_ctrl) != (2 | ctrl_trim_ovr_en))
            wrong += " ctrl reads " + std::to_string(link.read(reg_ctrl));
        link.cycles(2);
        if (link.read(reg_trim) != 0x15 || link.last().trim != 0x15)
            wrong += " trim override not in use";
        if (link.last().tap != 0x0a)
            wrong += " tap output " + std::to_string(link.last().tap);
        // prbs_lock may come and go on the idle input, so it is left out
        int status = link.read(reg_status) & ~status_prbs_lock;
        link.write(reg_status, 0xff);
        if ((link.read(reg_status) & ~status_prbs_lock) != status)
            wrong += " status took a write";
        if (link.read(reg_track) != 1)
            wrong += " track reads " + std::to_string(link.read(reg_track)) + " after reset";
        link.write(reg_track, 0xfe);
        if (link.read(reg_track) != 0)
            wrong += " track reads " + std::to_string(link.read(reg_track)) + " after writing 0xfe";
        for (int address = 11; address < 16; ++address)
            if (link.read(address) != 0)
                wrong += " addr " + std::to_string(address) + " reads " + std::to_string(link.read(address));
        expect(wrong.empty(), "read-back:" + wrong);
        return "addresses 0 to 15";
    }

    // mission words carry a count, so each data16 value names the clk200 cycle it should sit in
    std::string gearbox()
    {
        LinkSettings settings = base(0);
        settings.trained = true;
        Link link(tables, settings);
        link.reset();
        link.release();
        long data = link.run_until(state_data, 20);
        expect(data >= 0, "no DATA after release");
        for (long k = 0; k <= 2 * data; ++k)
            expect(link.data16[k] == 0, "data16 not zero before DATA at clk200 cycle " + std::to_string(k));

        link.logic->reg_addr = reg_ctrl;
        link.logic->reg_wdata = ctrl_bypass | ctrl_trim_ovr_en | ctrl_dcc_ovr_en;
        link.logic->reg_we = true;
        for (long i = 0; i < 24; ++i) {
            long e = link.edge + 1;
            link.logic->word = uint32_t((2 * e) & 0xffff) | uint32_t((2 * e + 1) & 0xffff) << 16;
            link.cycle();
            link.logic->reg_we = false;
        }
        long first = Link::first_word_cycle(link.edge - 12);
        for (long k = first; k < long(link.data16.size()); ++k)
            expect(link.data16[k] == ((k - 1) & 0xffff),
                   "clk200 cycle " + std::to_string(k) + " holds " + std::to_string(link.data16[k]) +
                       " where " + std::to_string(k - 1) + " was expected");
        return "low half first, one clk200 after the word";
    }

    // codes a fresh training finds on the hot tables
    const Clock& hot_reference()
    {
        if (!hot_trained) {
            LinkSettings settings = base(hot.offset_mv);
            Link link(hot, settings);
            hot_trained = train(link).trained;
        }
        return *hot_trained;
    }

    // the die steps from the tt tables to 110 C in DATA
    std::string drift_track()
    {
        const Clock& goal = hot_reference();
        Link link(tables, base(tables.offset_mv));
        train(link);
        DriftRun run = drift(link, hot, hot.offset_mv, drift_settle);

        Clock low = link.last(), high = link.last();
        for (long i = drift_settle; i < drift_end; ++i) {
            extend(link, run, 1);
            low.trim = std::min(low.trim, link.last().trim);
            low.dcc = std::min(low.dcc, link.last().dcc);
            high.trim = std::max(high.trim, link.last().trim);
            high.dcc = std::max(high.dcc, link.last().dcc);
        }
        figures["drift_clocks"] = run.clocks;
        figures["drift_moves"] = run.moves;
        figures["bridge_duty_pct"] = 100 * run.bridge_duty();

        std::string path = "trim " + std::to_string(run.held.trim) + " to " + std::to_string(run.reached.trim) +
                           ", dcc " + std::to_string(run.held.dcc) + " to " + std::to_string(run.reached.dcc) +
                           " against " + std::to_string(goal.trim) + ", " + std::to_string(goal.dcc) + " hot";
        expect(low.trim >= goal.trim - 1 && high.trim <= goal.trim + 1 && low.dcc >= goal.dcc - 1 &&
                   high.dcc <= goal.dcc + 1,
               path + ", codes " + std::to_string(low.trim) + " to " + std::to_string(high.trim) + " and " +
                   std::to_string(low.dcc) + " to " + std::to_string(high.dcc) + " from " +
                   std::to_string(drift_settle) + " wclk on");
        expect(run.largest_move == 1, path + ", a move of " + std::to_string(run.largest_move) + " codes");
        expect(link.last().status & status_tracked, "status bit 7 clear after " + std::to_string(run.moves) + " moves");
        expect(run.bridge_duty() <= 0.03, "bridge on for " + std::to_string(100 * run.bridge_duty()) + " % of DATA");
        expect(link.handshake.violations == 0, "comparator handshake: " + link.handshake.first);

        char text[160];
        std::snprintf(text, sizeof text, ", last move %ld wclk after the step, %d moves, bridge %.2f %%", run.clocks,
                      run.moves, 100 * run.bridge_duty());
        return path + text;
    }

    // the sensor and the bridge on their trip points at the trained codes, with comparator noise
    std::string drift_noise()
    {
        Link link(tables, base(tables.offset_mv));
        const Clock start = train(link).trained;
        Tables trip = tables;
        DccPoint& point = trip.dcc(start.dcc);
        point.avgp = point.avgn = (point.avgp + point.avgn) / 2;
        trip.rep[start.trim] = trip.ref[start.trim];

        link.plant.set_noise(noise_mv, noise_seed);
        DriftRun run = drift(link, trip, tables.offset_mv, noise_clocks);
        int worst = 0;
        for (long e = run.step_edge + 1; e <= link.edge; ++e)
            worst = std::max({worst, std::abs(link.clocks[e].trim - start.trim), std::abs(link.clocks[e].dcc - start.dcc)});
        figures["noise_moves"] = run.moves;

        expect(worst <= 1, std::to_string(worst) + " codes from the start (" + codes(start) + "), " +
                               std::to_string(run.moves) + " moves");
        expect(link.handshake.violations == 0, "comparator handshake: " + link.handshake.first);
        char text[128];
        std::snprintf(text, sizeof text, "%d moves in %ld wclk at %.1f mV rms, %s", run.moves, noise_clocks, noise_mv,
                      codes(link.last()).c_str());
        return text;
    }

    // idle and wake while the loops are still stepping towards the hot codes
    std::string drift_wake()
    {
        Link link(tables, base(tables.offset_mv));
        train(link);
        DriftRun tracking = drift(link, hot, hot.offset_mv, wake_after);
        int moves = tracking.moves;
        expect(moves > 0, "no code moved in the " + std::to_string(wake_after) + " wclk before idle");

        LinkRun run;
        run.data_edge = link.edge;
        run_data(link, run, 1024, Noise());
        figures["drift_wake_clocks"] = run.wake_clocks;

        const Clock& before = link.clocks.at(run.idle_edge - 1);
        for (long e = run.idle_edge; e <= run.wake_data_edge; ++e) {
            const Clock& clock = link.clocks[e];
            expect(clock.trim == before.trim && clock.dcc == before.dcc,
                   "codes moved out of DATA at edge " + std::to_string(e) + ": " + codes(clock));
            expect(!clock.strobe && !clock.zcal_en, "comparator or bridge used out of DATA at edge " + std::to_string(e));
        }
        expect(run.wake_clocks <= 32, "wake took " + std::to_string(run.wake_clocks) + " wclk");
        expect(run.data.bits.errors == 0, std::to_string(run.data.bits.errors) + " bit errors before idle");

        const Clock& goal = hot_reference();
        extend(link, tracking, drift_settle);
        const Clock& after = link.last();
        expect(std::abs(after.trim - goal.trim) <= 1 && std::abs(after.dcc - goal.dcc) <= 1,
               "after wake " + codes(after) + " against " + std::to_string(goal.trim) + ", " + std::to_string(goal.dcc));
        expect(link.handshake.violations == 0, "comparator handshake: " + link.handshake.first);
        return "wake " + std::to_string(run.wake_clocks) + " wclk after " + std::to_string(moves) + " moves, then " +
               codes(after);
    }

    // the same step with tracking turned off holds the trained codes
    std::string drift_held()
    {
        LinkSettings settings = base(tables.offset_mv);
        settings.track = false;
        Link link(tables, settings);
        const Clock start = train(link).trained;
        long strobes = link.handshake.strobes;
        DriftRun run = drift(link, hot, hot.offset_mv, drift_end);
        expect(run.moves == 0, std::to_string(run.moves) + " moves, " + codes(link.last()));
        expect(link.handshake.strobes == strobes, std::to_string(link.handshake.strobes - strobes) + " strobes in DATA");
        expect(run.bridge_clocks == 0, "bridge on for " + std::to_string(run.bridge_clocks) + " wclk");
        expect(!(link.last().status & status_tracked), "status bit 7 set");
        return "held at " + codes(start) + " for " + std::to_string(drift_end) + " wclk";
    }

    // override codes belong to the register, so tracking leaves them alone
    std::string drift_override()
    {
        LinkSettings settings = base(0);
        settings.trained = true;
        Link link(tables, settings);
        train(link);
        long strobes = link.handshake.strobes;
        DriftRun run = drift(link, hot, hot.offset_mv, drift_settle);
        expect(run.moves == 0 && link.last().trim == trained_trim && link.last().dcc == trained_dcc,
               std::to_string(run.moves) + " moves, " + codes(link.last()));
        expect(link.handshake.strobes == strobes && run.bridge_clocks == 0, "comparator or bridge used in DATA");
        return "override codes " + std::to_string(trained_trim) + ", " + std::to_string(trained_dcc) + " held";
    }

    // a restart after tracking trains afresh and clears status bit 7
    std::string drift_restart()
    {
        const Clock& goal = hot_reference();
        Link link(tables, base(tables.offset_mv));
        train(link);
        drift(link, hot, hot.offset_mv, drift_settle);
        expect(link.last().status & status_tracked, "no code moved before the restart");
        link.write(reg_ctrl, 1 | ctrl_restart);
        expect(!(link.last().status & status_tracked), "status bit 7 still set after the restart");
        expect(link.run_until(state_bias, 4) >= 0, "no BIAS after the restart");
        expect(link.run_until(state_data, train_limit) >= 0, "no DATA after the restart");
        const Clock& again = link.last();
        expect(again.trim == goal.trim && again.dcc == goal.dcc,
               "retrained to " + codes(again) + " against " + std::to_string(goal.trim) + ", " + std::to_string(goal.dcc));
        expect(!(again.status & status_tracked), "status bit 7 set on reaching DATA");
        return "retrained to " + codes(again);
    }

    Tables tables;
    Tables hot;
    std::map<std::string, double> figures;
    int reference_timeouts = 0;

    // The loops reach the hot codes within 25,000 wclk (three trim steps of 8,192), and the case
    // gives them 40,000 and then holds them within a step for as long again and more.
    const long drift_settle = 40000;
    const long drift_end = 100000;
    const long wake_after = 10000;
    const long noise_clocks = 200000;
    const double noise_mv = 1.0;
    const uint32_t noise_seed = 20261221;

private:
    std::optional<Clock> reference;
    std::optional<Clock> hot_trained;
};

}

int main(int argc, char** argv)
{
    std::string folder = "tests/cases/tt";
    std::string hot_folder = "tests/cases/tt_hot";
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word == "--tables" && i + 1 < argc) {
            folder = argv[++i];
        } else if (word == "--hot-tables" && i + 1 < argc) {
            hot_folder = argv[++i];
        } else {
            std::fprintf(stderr, "usage: logic_bench [--tables DIR] [--hot-tables DIR]\n");
            return 2;
        }
    }

    std::optional<Bench> bench;
    try {
        bench.emplace(folder, hot_folder);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }

    std::vector<std::pair<std::string, std::function<std::string()>>> cases{
        {"training", [&] { return bench->training(); }},
        {"rext_240", [&] { return bench->bad_reference(240); }},
        {"rext_560", [&] { return bench->bad_reference(560); }},
        {"offset_plus_20mv", [&] { return bench->offset(20); }},
        {"offset_minus_20mv", [&] { return bench->offset(-20); }},
        {"dcc_pinned", [&] { return bench->dcc_pinned(); }},
        {"bypass", [&] { return bench->bypass(); }},
        {"idle_wake", [&] { return bench->idle_wake(); }},
        {"prbs7_checker", [&] { return bench->checker(7, 1, 13); }},
        {"prbs15_checker", [&] { return bench->checker(15, 2, 29); }},
        {"prbs31_checker", [&] { return bench->checker(31, 3, 300); }},
        {"prbs_dead_input", [&] { return bench->dead_input(); }},
        {"registers", [&] { return bench->registers(); }},
        {"gearbox", [&] { return bench->gearbox(); }},
        {"drift_track", [&] { return bench->drift_track(); }},
        {"drift_noise", [&] { return bench->drift_noise(); }},
        {"drift_wake", [&] { return bench->drift_wake(); }},
        {"drift_held", [&] { return bench->drift_held(); }},
        {"drift_override", [&] { return bench->drift_override(); }},
        {"drift_restart", [&] { return bench->drift_restart(); }}};

    int fails = 0;
    for (auto& item : cases) {
        try {
            std::string detail = item.second();
            std::printf("PASS %s: %s\n", item.first.c_str(), detail.c_str());
        } catch (const std::exception& error) {
            ++fails;
            std::printf("MISS %s: %s\n", item.first.c_str(), error.what());
        }
    }

    for (auto& figure : bench->figures)
        std::printf("%s = %g\n", figure.first.c_str(), figure.second);
    std::printf("cases = %zu\n", cases.size());
    std::printf("fails = %d\n", fails);
    std::printf("reference_timeouts = %d\n", bench->reference_timeouts);
    return 0;
}
