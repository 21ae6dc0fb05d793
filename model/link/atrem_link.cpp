#include "run.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <string>

using namespace atrem;

namespace {

const char* usage =
    "usage: atrem_link --tables DIR [--rext OHM] [--offset-mv MV] [--tap N] [--mode prbs7|prbs15|prbs31]\n"
    "                  [--bits N] [--data16 FILE] [--trace FILE] [--trim N --dcc N] [--train-only]\n"
    "                  [--pulses all|tap] [--bathtub FILE] [--track on|off]\n"
    "                  [--drift-tables DIR [--drift-clocks N]]\n";

const int bathtub_steps = 64;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::map<std::string, std::string> parse(int argc, char** argv)
{
    const std::set<std::string> valued{"tables", "rext", "offset-mv", "tap", "mode", "bits",
                                       "data16", "trace", "trim", "dcc", "pulses", "bathtub",
                                       "track", "drift-tables", "drift-clocks"};
    const std::set<std::string> flags{"train-only"};
    std::map<std::string, std::string> options;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0)
            throw UsageError("unexpected '" + word + "'");
        std::string name = word.substr(2);
        if (options.count(name))
            throw UsageError("option --" + name + " given twice");
        if (flags.count(name)) {
            options[name] = "";
        } else if (valued.count(name)) {
            if (i + 1 >= argc)
                throw UsageError("option --" + name + " needs a value");
            options[name] = argv[++i];
        } else {
            throw UsageError("unknown option --" + name);
        }
    }
    if (!options.count("tables"))
        throw UsageError("option --tables is required");
    if (options.count("trim") != options.count("dcc"))
        throw UsageError("a trained start needs both --trim and --dcc");
    if (options.count("bathtub") && options.count("train-only"))
        throw UsageError("--bathtub needs the DATA run that --train-only leaves out");
    if (options.count("drift-clocks") && !options.count("drift-tables"))
        throw UsageError("--drift-clocks needs --drift-tables");
    return options;
}

double number(const std::map<std::string, std::string>& options, const std::string& name, double fallback)
{
    auto found = options.find(name);
    if (found == options.end())
        return fallback;
    char* end = nullptr;
    double value = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value))
        throw UsageError("--" + name + " takes a number, not '" + found->second + "'");
    return value;
}

int integer(const std::map<std::string, std::string>& options, const std::string& name, int fallback,
            int low, int high)
{
    double value = number(options, name, fallback);
    if (value != std::floor(value) || value < low || value > high)
        throw UsageError("--" + name + " takes a whole number from " + std::to_string(low) + " to " +
                         std::to_string(high));
    return int(value);
}

void print(const char* name, double value, int decimals)
{
    std::printf("%s = %.*f\n", name, decimals, value);
}

void write_trace(const std::string& path, const Link& link, long last_edge)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot write the trace");
    file << "# wclk trim dcc\n";
    for (long e = link.release_edge; e <= last_edge; ++e)
        file << e - link.release_edge + 1 << " " << link.clocks[e].trim << " " << link.clocks[e].dcc << "\n";
    if (!file)
        throw std::runtime_error(path + ": write failed");
}

void write_bathtub(const std::string& path, const LinkRun& result)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot write the bathtub");
    const Estimate& data = result.data;
    char line[80];
    std::snprintf(line, sizeof line, "# bits = %ld\n# jitter_ps = %.1f\n# noise_mv = %.1f\n",
                  data.last_bit - data.first_bit + 1, Noise().jitter * 1e12, Noise().noise * 1e3);
    file << line;
    std::snprintf(line, sizeof line, "# sample_phase_ui = %.6f\n# ber_log10 = %.3f\n",
                  sample_phase_from_crossing(data), data.ber_log10);
    file << line << "# phase_ui ber_log10\n";
    for (const BathtubPoint& point : result.bathtub) {
        std::snprintf(line, sizeof line, "%.6f %.3f\n", point.phase_ui, point.ber_log10);
        file << line;
    }
    if (!file)
        throw std::runtime_error(path + ": write failed");
}

void write_data16(const std::string& path, const Link& link, long first, long last)
{
    std::ofstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot write the data16 words");
    for (long k = first; k <= last; ++k)
        file << k - first << " " << link.data16[k] << "\n";
    if (!file)
        throw std::runtime_error(path + ": write failed");
}

int run(const std::map<std::string, std::string>& options)
{
    bool train_only = options.count("train-only") > 0;

    LinkSettings settings;
    settings.rext = number(options, "rext", 400);
    if (!(settings.rext > 0))
        throw UsageError("--rext must be positive");
    settings.tap = integer(options, "tap", 0, 0, tap_codes - 1);
    std::string mode = options.count("mode") ? options.at("mode") : "prbs7";
    const std::map<std::string, int> modes{{"prbs7", 1}, {"prbs15", 2}, {"prbs31", 3}};
    if (!modes.count(mode))
        throw UsageError("--mode takes prbs7, prbs15 or prbs31");
    settings.mode = modes.at(mode);
    settings.trained = options.count("trim") > 0;
    settings.trim = integer(options, "trim", trained_trim, 0, trim_codes - 1);
    settings.dcc = integer(options, "dcc", trained_dcc, 0, dcc_codes - 1);
    std::string track = options.count("track") ? options.at("track") : "on";
    if (track != "on" && track != "off")
        throw UsageError("--track takes on or off");
    settings.track = track == "on";
    long clocks = integer(options, "drift-clocks", drift_clocks, 1, 100000000);
    long bits = integer(options, "bits", 4096, 128, 1 << 20);
    double forced = number(options, "offset-mv", NAN);

    std::string pulses = options.count("pulses") ? options.at("pulses") : "all";
    if (pulses != "all" && pulses != "tap")
        throw UsageError("--pulses takes all or tap");
    Tables tables = read_tables(options.at("tables"), !train_only, pulses == "tap" ? settings.tap : -1);
    settings.offset_mv = std::isnan(forced) ? tables.offset_mv : forced;
    if (settings.trained)
        tables.dcc(settings.dcc);

    bool drifting = options.count("drift-tables") > 0;
    Tables hot_tables;
    if (drifting)
        hot_tables = read_tables(options.at("drift-tables"), false);
    double hot_offset_mv = std::isnan(forced) ? hot_tables.offset_mv : forced;

    Link link(tables, settings);
    LinkRun result = train(link);
    if (options.count("trace"))
        write_trace(options.at("trace"), link, result.data_edge);

    const Clock& trained = result.trained;
    if (!train_only) {
        run_data(link, result, bits, Noise(), options.count("bathtub") ? bathtub_steps : 0);
        if (options.count("bathtub"))
            write_bathtub(options.at("bathtub"), result);
        if (options.count("data16"))
            write_data16(options.at("data16"), link, result.first_cycle, 2 * result.idle_edge);
    }

    // the same logic on the other tables from the present edge, and a fresh training on them
    DriftRun moved;
    Clock hot{};
    if (drifting) {
        moved = drift(link, hot_tables, hot_offset_mv, clocks);
        LinkSettings hot_settings = settings;
        hot_settings.offset_mv = hot_offset_mv;
        Link hot_link(hot_tables, hot_settings);
        hot = train(hot_link).trained;
    }

    std::printf("state = %d\n", trained.state());
    std::printf("tap_code = %d\n", trained.tap);
    std::printf("trim_code = %d\n", trained.trim);
    std::printf("dcc_code = %d\n", trained.dcc);
    std::printf("zcal_timeout = %d\n", (trained.status & status_zcal_timeout) ? 1 : 0);
    std::printf("dcc_timeout = %d\n", (trained.status & status_dcc_timeout) ? 1 : 0);
    std::printf("rext_fault = %d\n", (trained.status & status_rext_fault) ? 1 : 0);
    std::printf("train_clocks = %ld\n", result.train_clocks);
    print("zload_ohm", tables.zload[trained.trim], 2);
    print("ui_diff_ps", tables.dcc(trained.dcc).ui_diff_ps, 2);
    print("offset_mv", settings.offset_mv, 2);
    std::printf("handshake_violations = %d\n", link.handshake.violations);
    if (link.handshake.violations)
        std::fprintf(stderr, "atrem_link: comparator handshake broken, first at %s\n", link.handshake.first.c_str());
    if (drifting) {
        std::printf("held_trim_code = %d\n", moved.held.trim);
        std::printf("held_dcc_code = %d\n", moved.held.dcc);
        std::printf("drift_trim_code = %d\n", moved.reached.trim);
        std::printf("drift_dcc_code = %d\n", moved.reached.dcc);
        std::printf("drift_clocks = %ld\n", moved.clocks);
        std::printf("drift_moves = %d\n", moved.moves);
        std::printf("hot_trim_code = %d\n", hot.trim);
        std::printf("hot_dcc_code = %d\n", hot.dcc);
        print("bridge_duty_pct", 100 * moved.bridge_duty(), 2);
    }
    if (train_only)
        return 0;

    std::printf("wake_clocks = %ld\n", result.wake_clocks);
    if (result.wake_clocks > link.edge - result.wake_edge + 1)
        std::fprintf(stderr, "atrem_link: no error-free run of words after idle within %ld words\n",
                     result.wake_words_checked);
    print("eye_height_mv", result.data.eye.height * 1e3, 2);
    print("eye_width_ui", result.data.eye.width_ui, 3);
    print("ber_log10", result.data.ber_log10, 1);
    print("jitter_ps", Noise().jitter * 1e12, 1);
    print("noise_mv", Noise().noise * 1e3, 1);
    print("zero_level_mv", result.zero_level * 1e3, 2);
    std::printf("errors = %d\n", result.data.bits.errors);
    std::printf("bits = %d\n", result.data.bits.bits);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(parse(argc, argv));
    } catch (const UsageError& error) {
        std::fprintf(stderr, "atrem_link: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "atrem_link: %s\n", error.what());
        return 1;
    }
}
