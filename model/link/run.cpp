#include "run.hpp"

#include <algorithm>
#include <cmath>

namespace atrem {

namespace {

double pulse_span(const Tables& tables, int tap)
{
    const auto& pair = tables.pulse[tap];
    return std::max(pair[0].stop(), pair[1].stop()) - std::min(pair[0].start, pair[1].start);
}

}

// clocks are counted in wclk edges from the input change, the edge that sees it included
LinkRun train(Link& link)
{
    LinkRun run;
    link.start();
    if (link.run_until(state_data, train_limit) < 0)
        throw std::runtime_error("the logic did not reach DATA within " + std::to_string(train_limit) + " wclk");

    // a trained build is in DATA before its registers are written
    run.data_edge = link.release_edge;
    while (link.clocks[run.data_edge].state() != state_data)
        ++run.data_edge;
    run.train_clocks = run.data_edge - link.release_edge + 1;
    run.trained = link.last();
    return run;
}

// The stream starts a few words before DATA so the first compared bits have a full history.
// The eye is taken on DATA before idle, and wake is judged on every bit after it with the
// same sampling instant.
void run_data(Link& link, LinkRun& run, long bits, const Noise& noise, int bathtub_steps)
{
    const Tables& tables = link.tables;
    int tap = link.last().tap;
    int dcc = link.last().dcc;
    run.ui_diff = tables.dcc(dcc).ui_diff_ps * 1e-12;
    FarEnd far(tables, tap, run.ui_diff);
    run.zero_level = far.zero_level();

    // the eye waits for the tail as well, which matters only for a trained start
    double span = pulse_span(tables, tap);
    long history = long(std::ceil(span / wclk_period)) + 1;
    run.first_cycle = Link::first_word_cycle(run.data_edge);
    long first = std::max(run.first_cycle - 2 * history, 0L);
    double start = std::max(link.launch(run.first_cycle, 0, far.ui_even, far.ui_odd), link.plant.tail_settled(1e-3)) + span;
    double stop = start + bits * tables.ui;
    while (link.time(link.edge) < stop + wclk_period)
        link.cycle();

    run.idle_edge = link.edge + 1;
    link.logic->idle = true;
    link.cycles(idle_clocks);
    run.wake_edge = link.edge + 1;
    link.logic->idle = false;
    run.wake_data_edge = link.run_until(state_data, 200);
    if (run.wake_data_edge < 0)
        throw std::runtime_error("the logic did not return to DATA within 200 wclk of idle falling");
    link.cycles(wake_words + history + 2);

    long last = long(link.data16.size()) - 1;
    std::vector<Symbol> symbols = link.symbols(first, last, far.ui_even, far.ui_odd);
    double origin = symbols.front().launch;
    double end = symbols.back().launch;
    Wave wave = far.wave(symbols, origin, end);

    std::vector<int> sent;
    for (const Symbol& symbol : symbols)
        sent.push_back(symbol.one);

    run.data = estimate(wave, sent, origin, tables.ui, start, stop, noise);
    if (bathtub_steps > 0)
        run.bathtub = bathtub(wave, sent, run.data, noise, bathtub_steps);

    // wake: the first word after which every bit clears the error target
    long wake_cycle = Link::first_word_cycle(run.wake_data_edge);
    long bad_word = -1;
    long checked = 0;
    for (long k = wake_cycle;; ++k) {
        long j0 = (k - first) * 16;
        if (j0 + 16 > long(sent.size()) || run.data.sampling.time(j0 + 15) > end - 1e-12)
            break;
        for (long j = j0; j < j0 + 16; ++j)
            if (log_error(wave, run.data.sampling.time(j), sent[j], noise) > std::log(wake_error))
                bad_word = (k - wake_cycle) / 2;
        checked = (k - wake_cycle) / 2 + 1;
    }
    run.wake_words_checked = checked;

    // without 16 clean words after it, wake is not shown and the count runs past the record
    long word_edge = run.wake_data_edge + 1 + bad_word + 1;
    if (checked - (bad_word + 1) < 16)
        word_edge = link.edge + 1;
    run.wake_clocks = word_edge - run.wake_edge + 1;
}

DriftRun drift(Link& link, const Tables& next, double offset_mv, long clocks)
{
    DriftRun run;
    run.held = link.last();
    run.reached = run.held;
    run.step_edge = link.edge;
    link.plant.drift(next, offset_mv, link.time(link.edge));
    extend(link, run, clocks);
    return run;
}

void extend(Link& link, DriftRun& run, long clocks)
{
    for (long i = 0; i < clocks; ++i) {
        const Clock before = link.last();
        link.cycle();
        const Clock& now = link.last();
        for (int change : {now.trim - before.trim, now.dcc - before.dcc})
            if (change != 0) {
                ++run.moves;
                run.largest_move = std::max(run.largest_move, std::abs(change));
                run.last_move_edge = link.edge;
            }
        if (now.state() == state_data) {
            ++run.data_clocks;
            run.bridge_clocks += now.zcal_en;
        }
    }
    run.reached = link.last();
    run.clocks = run.last_move_edge < 0 ? 0 : run.last_move_edge - run.step_edge;
}

}
