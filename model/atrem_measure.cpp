#include "measure.hpp"

#include <cmath>
#include <cstdio>
#include <map>
#include <set>
#include <string>
#include <vector>

using namespace atrem;

namespace {

const char* usage =
    "usage: atrem_measure COMMAND OPTIONS\n"
    "  bits   --wave F [--column C] --ui S --start S --stop S (--sent F | --prbs 7 [--seed N]) [--origin S]\n"
    "  eye    --wave F [--column C] --ui S --start S --stop S [--sent F | --prbs 7 [--seed N]] [--origin S]\n"
    "  swing  --wave F [--column C] --start S --stop S\n"
    "  mean   --wave F [--column C] --start S --stop S\n"
    "  duty   --wave F [--column C] --start S --stop S [--level V]\n"
    "  deemph --wave F [--column C] --long-high S S --long-low S S --nyquist S S\n"
    "  steps  --values V V ...\n"
    "  worst  --values V ...\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Options {
public:
    Options(int argc, char** argv, const std::set<std::string>& allowed)
    {
        std::string name;
        for (int i = 2; i < argc; ++i) {
            std::string word = argv[i];
            if (word.rfind("--", 0) == 0) {
                name = word.substr(2);
                if (!allowed.count(name))
                    throw UsageError("unknown option --" + name + " for " + argv[1]);
                if (values.count(name))
                    throw UsageError("option --" + name + " given twice");
                values[name];
            } else if (name.empty()) {
                throw UsageError("value '" + word + "' comes before any option");
            } else {
                values[name].push_back(word);
            }
        }
    }

    bool has(const std::string& name) const { return values.count(name) > 0; }

    std::vector<std::string> list(const std::string& name, size_t count) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw UsageError("option --" + name + " is required");
        if (count > 0 && found->second.size() != count)
            throw UsageError("option --" + name + " takes " + std::to_string(count) +
                             (count == 1 ? " value" : " values"));
        if (found->second.empty())
            throw UsageError("option --" + name + " needs a value");
        return found->second;
    }

    std::string text(const std::string& name, const std::string& fallback = "") const
    {
        return has(name) ? list(name, 1)[0] : fallback;
    }

    double number(const std::string& name) const { return to_number(name, list(name, 1)[0]); }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }

    std::vector<double> numbers(const std::string& name, size_t count = 0) const
    {
        std::vector<double> result;
        for (const std::string& word : list(name, count))
            result.push_back(to_number(name, word));
        return result;
    }

    Window window(const std::string& name) const
    {
        std::vector<double> pair = numbers(name, 2);
        return {pair[0], pair[1]};
    }

private:
    std::map<std::string, std::vector<std::string>> values;

    static double to_number(const std::string& name, const std::string& word)
    {
        char* end = nullptr;
        double x = std::strtod(word.c_str(), &end);
        if (end == word.c_str() || *end != '\0' || !std::isfinite(x))
            throw UsageError("option --" + name + ": '" + word + "' is not a number");
        return x;
    }
};

void print(const char* name, double value)
{
    std::printf("%s = %.6g\n", name, value);
}

Wave wave_of(const Options& options)
{
    return read_wave(options.list("wave", 1)[0], options.text("column"));
}

std::vector<int> sent_of(const Options& options, double stop, double ui)
{
    if (options.has("sent") == options.has("prbs"))
        throw UsageError("give exactly one of --sent and --prbs");
    if (options.has("sent"))
        return read_bits(options.text("sent"));

    if (options.number("prbs") != 7)
        throw UsageError("only --prbs 7 is supported");
    double origin = options.number("origin", 0.0);
    int count = int(std::ceil((stop - origin) / ui)) + 2;
    return prbs7(count, unsigned(options.number("seed", 127)));
}

int run(int argc, char** argv)
{
    if (argc < 2)
        throw UsageError("no command");
    std::string command = argv[1];
    std::set<std::string> wave_options{"wave", "column", "start", "stop"};
    std::set<std::string> bit_options{"wave", "column", "ui", "start", "stop",
                                      "sent", "prbs", "seed", "origin"};

    if (command == "bits") {
        Options options(argc, argv, bit_options);
        double ui = options.number("ui"), start = options.number("start"), stop = options.number("stop");
        std::vector<int> sent = sent_of(options, stop, ui);
        Wave wave = wave_of(options);
        BitCheck check = check_bits(wave, ui, start, stop, sent, options.number("origin", 0.0));
        print("errors", check.errors);
        print("bits", check.bits);
        print("delay_ui", check.delay_ui);
        print("sample_phase_ui", check.sample_phase_ui);
    } else if (command == "eye") {
        Options options(argc, argv, bit_options);
        double ui = options.number("ui"), start = options.number("start"), stop = options.number("stop");
        bool known = options.has("sent") || options.has("prbs");
        std::vector<int> sent = known ? sent_of(options, stop, ui) : std::vector<int>();
        Wave wave = wave_of(options);
        Eye result = known ? eye(wave, ui, start, stop, sent, options.number("origin", 0.0))
                           : eye(wave, ui, start, stop);
        print("eye_height_mv", 1e3 * result.height);
        print("eye_width_ui", result.width_ui);
        print("sample_phase_ui", result.sample_phase_ui);
        print("crossing_phase_ui", result.crossing_phase_ui);
    } else if (command == "swing") {
        Options options(argc, argv, wave_options);
        double start = options.number("start"), stop = options.number("stop");
        Wave wave = wave_of(options);
        print("swing_mvppd", 1e3 * swing(wave, start, stop));
    } else if (command == "mean") {
        Options options(argc, argv, wave_options);
        double start = options.number("start"), stop = options.number("stop");
        Wave wave = wave_of(options);
        print("mean", mean_level(wave, start, stop));
    } else if (command == "duty") {
        std::set<std::string> allowed = wave_options;
        allowed.insert("level");
        Options options(argc, argv, allowed);
        double start = options.number("start"), stop = options.number("stop");
        double level = options.number("level", 0.0);
        Wave wave = wave_of(options);
        Duty result = duty(wave, start, stop, level);
        print("even_ps", 1e12 * result.even);
        print("odd_ps", 1e12 * result.odd);
        print("ui_skew_ps", 1e12 * result.skew);
    } else if (command == "deemph") {
        Options options(argc, argv, {"wave", "column", "long-high", "long-low", "nyquist"});
        Window high = options.window("long-high"), low = options.window("long-low");
        Window nyquist = options.window("nyquist");
        Wave wave = wave_of(options);
        print("deemph_db", deemph_db(wave, high, low, nyquist));
    } else if (command == "steps") {
        Options options(argc, argv, {"values"});
        Steps result = steps(options.numbers("values"));
        print("step_max_db", result.max);
        print("step_min_db", result.min);
    } else if (command == "worst") {
        Options options(argc, argv, {"values"});
        std::vector<double> values = options.numbers("values");
        print("min", smallest(values));
        print("max", largest(values));
    } else {
        throw UsageError("unknown command " + command);
    }
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const UsageError& error) {
        std::fprintf(stderr, "atrem_measure: %s\n%s", error.what(), usage);
        return 2;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "atrem_measure: %s\n", error.what());
        return 1;
    }
}
