#include "link.hpp"

#include <stdexcept>

namespace atrem {

Link::Link(const Tables& tables, const LinkSettings& settings)
    : tables(tables), settings(settings), plant(tables, settings.rext, settings.offset_mv),
      logic(make_logic(settings.trained))
{
}

void Link::tick(bool wclk, bool clk200, double now)
{
    // the strongarm output changes only once it has decided
    if (now >= decision_ready - 1e-15)
        logic->cmp_q = decision;
    logic->eval(wclk, clk200);
}

void Link::after_edge()
{
    double now = time(edge);

    if (logic->cmp_strobe && !strobe) {
        ++handshake.strobes;
        std::string fault;
        if (logic->cmp_sel != select_before || logic->cmp_swap != swap_before)
            fault = "select or swap changed with the strobe";
        else if (edge - strobe_edge < 4)
            fault = "strobes " + std::to_string(edge - strobe_edge) + " wclk apart";
        if (!fault.empty() && handshake.violations++ == 0)
            handshake.first = "edge " + std::to_string(edge) + ": " + fault;

        plant.set_zrep(logic->zcal_en);
        decision = plant.decide(Select(logic->cmp_sel), logic->cmp_swap, logic->trim, now);
        decision_ready = now + plant.current().decide_ns * 1e-9;
        strobe_edge = edge;
    } else if (!logic->cmp_strobe && strobe && edge - strobe_edge != 1) {
        if (handshake.violations++ == 0)
            handshake.first = "edge " + std::to_string(edge) + ": strobe high for " +
                              std::to_string(edge - strobe_edge) + " wclk";
    }
    strobe = logic->cmp_strobe;
    select_before = logic->cmp_sel;
    swap_before = logic->cmp_swap;

    plant.set_dcc(logic->dcc, now);
    plant.set_park(logic->park, now);

    int address = logic->reg_addr;
    bool write_enable = logic->reg_we;
    logic->reg_addr = reg_status;
    logic->reg_we = false;
    logic->eval(true, true);
    clocks.push_back({logic->reg_rdata, logic->tap, logic->trim, logic->dcc, logic->park, logic->zcal_en,
                      logic->cmp_strobe});
    logic->reg_addr = address;
    logic->reg_we = write_enable;
    logic->eval(true, true);
}

void Link::cycle()
{
    ++edge;
    double now = time(edge);

    tick(true, true, now);
    after_edge();
    data16.push_back(uint16_t(logic->data16));

    tick(true, false, now + clk200_period / 2);
    tick(false, true, now + clk200_period);
    data16.push_back(uint16_t(logic->data16));
    tick(false, false, now + 1.5 * clk200_period);
}

void Link::cycles(long count)
{
    for (long i = 0; i < count; ++i)
        cycle();
}

void Link::write(int address, int value)
{
    logic->reg_addr = address;
    logic->reg_wdata = value;
    logic->reg_we = true;
    cycle();
    logic->reg_we = false;
    logic->reg_wdata = 0;
}

int Link::read(int address)
{
    logic->reg_addr = address;
    logic->eval(false, false);
    return logic->reg_rdata;
}

void Link::reset(int clocks)
{
    logic->rst_n = false;
    logic->idle = false;
    logic->word = 0;
    logic->reg_we = false;
    logic->cmp_q = false;
    logic->eval(false, false);
    cycles(clocks);
}

void Link::release()
{
    logic->rst_n = true;
    release_edge = edge + 1;
}

// Codes and mode are written in BIAS, once the reset synchroniser has let the registers go.
// A trained build is already in DATA by then and takes its codes from the override registers.
void Link::start()
{
    reset();
    release();
    cycles(4);

    std::vector<std::pair<int, int>> writes;
    if (settings.trained)
        writes = {{reg_trim_ovr, settings.trim}, {reg_dcc_ovr, settings.dcc}, {reg_tap, settings.tap},
                  {reg_ctrl, settings.mode | ctrl_bypass | ctrl_trim_ovr_en | ctrl_dcc_ovr_en}};
    else
        writes = {{reg_tap, settings.tap}, {reg_ctrl, settings.mode}};
    if (!settings.track)
        writes.push_back({reg_track, 0});

    for (auto& item : writes) {
        write(item.first, item.second);
        if (read(item.first) != item.second)
            throw std::runtime_error("register " + std::to_string(item.first) + " reads " +
                                     std::to_string(read(item.first)) + " after writing " +
                                     std::to_string(item.second));
    }
}

long Link::run_until(int state, long limit)
{
    for (long i = 0; i < limit; ++i) {
        if (!clocks.empty() && last().state() == state)
            return edge;
        cycle();
    }
    return last().state() == state ? edge : -1;
}

double Link::launch(long cycle, int bit, double ui_even, double ui_odd) const
{
    return (cycle + 1) * clk200_period + (bit / 2) * (ui_even + ui_odd) + (bit % 2) * ui_even;
}

std::vector<Symbol> Link::symbols(long first_cycle, long last_cycle, double ui_even, double ui_odd) const
{
    std::vector<Symbol> result;
    for (long k = first_cycle; k <= last_cycle; ++k)
        for (int bit = 0; bit < 16; ++bit) {
            double t = launch(k, bit, ui_even, ui_odd);
            result.push_back({t, bool((data16.at(k) >> bit) & 1), bool(bit & 1), plant.tail(t)});
        }
    return result;
}

}
