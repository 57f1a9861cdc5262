#pragma once

#include <cstddef>
#include <vector>

namespace meas {

struct PeriodStats {
    std::size_t cycles = 0;
    double period = 0;
    double frequency = 0;
    double period_min = 0;
    double period_max = 0;
};

struct CycleMean {
    std::size_t cycles = 0;
    double mean = 0;
    double drift = 0;
};

struct DutyCycle {
    std::size_t cycles = 0;
    double duty = 0;
};

struct DividerRatio {
    std::size_t periods = 0;
    double min = 0;
    double max = 0;
    double mean = 0;
};

// every function takes edge times in increasing order, as crossings() gives them

PeriodStats period_stats(const std::vector<double>& rises);

// mean of a piecewise-linear signal over the whole clock cycles between the
// first and last rise. drift is the mean over the second half of the cycles
// minus the mean over the first half, and an odd count leaves out the middle cycle.
CycleMean cycle_mean(const std::vector<double>& time, const std::vector<double>& value,
                     const std::vector<double>& clock_rises);

DutyCycle duty_cycle(const std::vector<double>& rises, const std::vector<double>& falls);

// from the first trigger to the first target at or after it
double edge_delay(const std::vector<double>& triggers, const std::vector<double>& targets);

// fast rises counted in each slow period [rise, next rise)
DividerRatio divider_ratio(const std::vector<double>& fast_rises, const std::vector<double>& slow_rises);

}  // namespace meas
