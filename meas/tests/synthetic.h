#pragma once

#include <functional>
#include <string>
#include <vector>

namespace synthetic {

struct Wave {
    std::vector<double> time;
    std::vector<double> value;
};

constexpr double low = 0.0;
constexpr double high = 0.7;
constexpr double middle = 0.35;

// a trapezoid clock that starts low and toggles at each transition time,
// crossing the middle level exactly there with a linear ramp of edge_time
Wave clock(const std::vector<double>& transitions, double end, double edge_time = 10e-12);

// rises at the given times, each followed by a fall high_time later
Wave pulses(const std::vector<double>& rises, double high_time, double end, double edge_time = 10e-12);

Wave sampled(const std::function<double(double)>& function, double start, double end, double step);

std::vector<double> uniform(double first, double period, std::size_t count);

// rising-edge times of a clock whose instantaneous frequency is
// f0 (1 + depth sin(2 pi tone t + phase))
std::vector<double> modulated_edges(double f0, double depth, double tone, double phase, double end);

// a wrdata table in the ngspice layout, every wave resampled on one grid
std::string table_text(const std::vector<std::string>& names, const std::vector<Wave>& waves);

}  // namespace synthetic
