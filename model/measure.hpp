#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace atrem {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Wave {
    std::string source;
    std::vector<double> time;
    std::vector<double> value;
};

// waveform input
Wave read_wave(const std::string& path, const std::string& column = "");
double value_at(const Wave& wave, double t);
std::vector<double> crossings(const Wave& wave, double start, double stop, double level);

// bit sequences
std::vector<int> prbs7(int count, unsigned seed = 0x7f);
std::vector<int> read_bits(const std::string& path);

// eye and bits
struct Eye {
    double height;
    double width_ui;
    double sample_phase_ui;
    double crossing_phase_ui;
};

struct BitCheck {
    int errors;
    int bits;
    double delay_ui;
    double sample_phase_ui;
};

std::vector<int> sample_bits(const Wave& wave, double ui, double start, double stop, double phase_ui);
BitCheck check_bits(const Wave& wave, double ui, double start, double stop,
                    const std::vector<int>& sent, double origin = 0.0);
Eye eye(const Wave& wave, double ui, double start, double stop);
Eye eye(const Wave& wave, double ui, double start, double stop,
        const std::vector<int>& sent, double origin = 0.0);

// levels and swings
double swing(const Wave& wave, double start, double stop);
double mean_level(const Wave& wave, double start, double stop);

struct Duty {
    double even;
    double odd;
    double skew;
};

Duty duty(const Wave& wave, double start, double stop, double level = 0.0);

struct Window {
    double start;
    double stop;
};

double deemph_db(double nyquist_swing, double long_swing);
double deemph_db(const Wave& wave, Window long_high, Window long_low, Window nyquist);

// worst pickers
struct Steps {
    double max;
    double min;
};

Steps steps(const std::vector<double>& values);
double smallest(const std::vector<double>& values);
double largest(const std::vector<double>& values);

}
