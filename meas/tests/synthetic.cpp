#include "synthetic.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>

namespace synthetic {

namespace {

constexpr double pi = 3.14159265358979323846;

double value_at(const Wave& wave, double t)
{
    if (t <= wave.time.front())
        return wave.value.front();
    if (t >= wave.time.back())
        return wave.value.back();
    auto after = std::upper_bound(wave.time.begin(), wave.time.end(), t);
    std::size_t index = static_cast<std::size_t>(after - wave.time.begin()) - 1;
    double fraction = (t - wave.time[index]) / (wave.time[index + 1] - wave.time[index]);
    return wave.value[index] + fraction * (wave.value[index + 1] - wave.value[index]);
}

}  // namespace

Wave clock(const std::vector<double>& transitions, double end, double edge_time)
{
    Wave wave{{0.0}, {low}};
    bool is_high = false;
    for (double t : transitions) {
        double start = t - 0.5 * edge_time;
        if (start <= wave.time.back() || t + 0.5 * edge_time >= end)
            throw std::invalid_argument("transitions closer than an edge time");
        wave.time.push_back(start);
        wave.value.push_back(is_high ? high : low);
        is_high = !is_high;
        wave.time.push_back(t + 0.5 * edge_time);
        wave.value.push_back(is_high ? high : low);
    }
    wave.time.push_back(end);
    wave.value.push_back(is_high ? high : low);
    return wave;
}

Wave pulses(const std::vector<double>& rises, double high_time, double end, double edge_time)
{
    std::vector<double> transitions;
    for (double t : rises) {
        transitions.push_back(t);
        transitions.push_back(t + high_time);
    }
    return clock(transitions, end, edge_time);
}

Wave sampled(const std::function<double(double)>& function, double start, double end, double step)
{
    Wave wave;
    auto count = static_cast<std::size_t>(std::llround((end - start) / step));
    for (std::size_t index = 0; index <= count; ++index) {
        double t = start + static_cast<double>(index) * step;
        wave.time.push_back(t);
        wave.value.push_back(function(t));
    }
    return wave;
}

std::vector<double> uniform(double first, double period, std::size_t count)
{
    std::vector<double> edges;
    for (std::size_t index = 0; index < count; ++index)
        edges.push_back(first + static_cast<double>(index) * period);
    return edges;
}

std::vector<double> modulated_edges(double f0, double depth, double tone, double phase, double end)
{
    // cycles elapsed since t = 0
    auto cycles = [&](double t) {
        return f0 * t - f0 * depth / (2 * pi * tone) * (std::cos(2 * pi * tone * t + phase) - std::cos(phase));
    };
    auto frequency = [&](double t) { return f0 * (1 + depth * std::sin(2 * pi * tone * t + phase)); };

    std::vector<double> edges;
    double t = 0;
    for (int count = 1;; ++count) {
        for (int step = 0; step < 50; ++step)
            t -= (cycles(t) - count) / frequency(t);
        if (t > end)
            return edges;
        edges.push_back(t);
    }
}

std::string table_text(const std::vector<std::string>& names, const std::vector<Wave>& waves)
{
    std::vector<double> grid;
    for (const auto& wave : waves)
        grid.insert(grid.end(), wave.time.begin(), wave.time.end());
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end()), grid.end());

    std::string text = " time           ";
    for (const auto& name : names)
        text += " " + name + std::string(name.size() < 15 ? 15 - name.size() : 1, ' ');
    text += "\n";

    char field[32];
    for (double t : grid) {
        std::snprintf(field, sizeof field, " %.8e ", t);
        text += field;
        for (const auto& wave : waves) {
            std::snprintf(field, sizeof field, " %.8e ", value_at(wave, t));
            text += field;
        }
        text += "\n";
    }
    return text;
}

}  // namespace synthetic
