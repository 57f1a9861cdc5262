#include "clock.h"

#include <algorithm>
#include <string>

#include "edges.h"
#include "error.h"

namespace meas {

namespace {

constexpr std::size_t min_cycles = 2;

void require_cycles(const std::vector<double>& rises, std::size_t needed, const char* what)
{
    std::size_t found = rises.size() < 2 ? 0 : rises.size() - 1;
    if (found < needed)
        throw Error(std::string(what) + " needs " + std::to_string(needed) +
                    (needed == 1 ? " whole cycle, found " : " whole cycles, found ") +
                    std::to_string(found) + " (" + std::to_string(rises.size()) + " rising edges)");
}

// running integral of the piecewise-linear signal from its first sample
class Integral {
public:
    Integral(const std::vector<double>& time, const std::vector<double>& value)
        : time_(time), value_(value), sum_(time.size(), 0.0)
    {
        if (time.size() != value.size() || time.size() < 2)
            throw Error("a signal needs at least two samples");
        for (std::size_t index = 1; index < time.size(); ++index)
            sum_[index] = sum_[index - 1] +
                          0.5 * (value[index] + value[index - 1]) * (time[index] - time[index - 1]);
    }

    double at(double t) const
    {
        if (t < time_.front() || t > time_.back())
            throw Error("integration limit outside the table");
        std::size_t index = static_cast<std::size_t>(std::upper_bound(time_.begin(), time_.end(), t) - time_.begin());
        index = std::min(index, time_.size() - 1) - 1;
        double step = time_[index + 1] - time_[index];
        double v = value_[index] + (value_[index + 1] - value_[index]) * (t - time_[index]) / step;
        return sum_[index] + 0.5 * (value_[index] + v) * (t - time_[index]);
    }

    double mean(double start, double end) const { return (at(end) - at(start)) / (end - start); }

private:
    const std::vector<double>& time_;
    const std::vector<double>& value_;
    std::vector<double> sum_;
};

}  // namespace

PeriodStats period_stats(const std::vector<double>& rises)
{
    require_cycles(rises, min_cycles, "a period measurement");

    PeriodStats stats;
    stats.cycles = rises.size() - 1;
    stats.period = (rises.back() - rises.front()) / static_cast<double>(stats.cycles);
    stats.frequency = 1.0 / stats.period;
    stats.period_min = stats.period_max = rises[1] - rises[0];
    for (std::size_t index = 1; index < rises.size(); ++index) {
        double period = rises[index] - rises[index - 1];
        stats.period_min = std::min(stats.period_min, period);
        stats.period_max = std::max(stats.period_max, period);
    }
    return stats;
}

CycleMean cycle_mean(const std::vector<double>& time, const std::vector<double>& value,
                     const std::vector<double>& clock_rises)
{
    require_cycles(clock_rises, min_cycles, "a cycle mean");

    Integral integral(time, value);
    std::size_t cycles = clock_rises.size() - 1;
    std::size_t half = cycles / 2;

    CycleMean result;
    result.cycles = cycles;
    result.mean = integral.mean(clock_rises.front(), clock_rises.back());
    double first = integral.mean(clock_rises[0], clock_rises[half]);
    double second = integral.mean(clock_rises[cycles - half], clock_rises[cycles]);
    result.drift = second - first;
    return result;
}

DutyCycle duty_cycle(const std::vector<double>& rises, const std::vector<double>& falls)
{
    require_cycles(rises, min_cycles, "a duty cycle");

    double high = 0;
    for (std::size_t index = 0; index + 1 < rises.size(); ++index) {
        double start = rises[index], end = rises[index + 1];
        auto fall = std::upper_bound(falls.begin(), falls.end(), start);
        if (fall == falls.end() || *fall >= end || (fall + 1 != falls.end() && *(fall + 1) < end))
            throw Error("no single falling edge in the cycle starting at " + to_text(start) + " s");
        high += *fall - start;
    }

    DutyCycle result;
    result.cycles = rises.size() - 1;
    result.duty = high / (rises.back() - rises.front());
    return result;
}

double edge_delay(const std::vector<double>& triggers, const std::vector<double>& targets)
{
    if (triggers.empty())
        throw Error("no trigger edge");
    auto target = std::lower_bound(targets.begin(), targets.end(), triggers.front());
    if (target == targets.end())
        throw Error("no target edge after the trigger at " + to_text(triggers.front()) + " s");
    return *target - triggers.front();
}

DividerRatio divider_ratio(const std::vector<double>& fast_rises, const std::vector<double>& slow_rises)
{
    require_cycles(slow_rises, 1, "a divider ratio");

    DividerRatio ratio;
    ratio.periods = slow_rises.size() - 1;
    double total = 0;
    for (std::size_t index = 0; index < ratio.periods; ++index) {
        double count = static_cast<double>(count_between(fast_rises, slow_rises[index], slow_rises[index + 1]));
        ratio.min = index == 0 ? count : std::min(ratio.min, count);
        ratio.max = index == 0 ? count : std::max(ratio.max, count);
        total += count;
    }
    ratio.mean = total / static_cast<double>(ratio.periods);
    return ratio;
}

}  // namespace meas
