#include <cmath>

#include "check.h"
#include "clock.h"
#include "edges.h"
#include "synthetic.h"

using meas::crossings;
using meas::Edge;

namespace {

const double ps = 1e-12;
const double ns = 1e-9;
const double pi = 3.14159265358979323846;

std::vector<double> rises_of(const synthetic::Wave& wave, meas::Window window = {})
{
    return crossings(wave.time, wave.value, synthetic::middle, Edge::rise, window);
}

std::vector<double> falls_of(const synthetic::Wave& wave)
{
    return crossings(wave.time, wave.value, synthetic::middle, Edge::fall);
}

std::vector<double> from_periods(double start, const std::vector<double>& periods)
{
    std::vector<double> edges{start};
    for (double period : periods)
        edges.push_back(edges.back() + period);
    return edges;
}

}  // namespace

TEST_CASE(frequency_of_a_sine)
{
    // 4.0 GHz sampled at 1 ps
    auto wave = synthetic::sampled([](double t) { return 0.35 + 0.3 * std::sin(2 * pi * 4e9 * t + 0.3); },
                                   0, 5 * ns, 1 * ps);
    auto stats = meas::period_stats(rises_of(wave));
    CHECK(stats.cycles == 19);
    CHECK_NEAR(stats.period, 250 * ps, 1e-16);
    CHECK_NEAR(stats.frequency, 4e9, 4e9 * 1e-6);
    CHECK_NEAR(stats.period_min, 250 * ps, 1e-16);
    CHECK_NEAR(stats.period_max, 250 * ps, 1e-16);
}

TEST_CASE(period_extremes_in_both_orders)
{
    for (auto periods : {std::vector<double>{0.8 * ns, 1.0 * ns, 1.0 * ns, 1.3 * ns},
                         std::vector<double>{1.3 * ns, 1.0 * ns, 1.0 * ns, 0.8 * ns}}) {
        std::vector<double> transitions;
        for (double rise : from_periods(1 * ns, periods)) {
            transitions.push_back(rise);
            transitions.push_back(rise + 0.3 * ns);
        }
        auto stats = meas::period_stats(rises_of(synthetic::clock(transitions, 7 * ns)));
        CHECK(stats.cycles == 4);
        CHECK_NEAR(stats.period_min, 0.8 * ns, 1e-20);
        CHECK_NEAR(stats.period_max, 1.3 * ns, 1e-20);
        CHECK_NEAR(stats.period, 1.025 * ns, 1e-20);
        CHECK_NEAR(stats.frequency, 1.0 / (1.025 * ns), 1.0);
    }
}

TEST_CASE(frequency_needs_two_periods)
{
    CHECK_FAILS(meas::period_stats({1 * ns, 2 * ns}), "needs 2 whole cycles, found 1");
    CHECK_FAILS(meas::period_stats({}), "found 0");
    CHECK(meas::period_stats({1 * ns, 2 * ns, 3 * ns}).cycles == 2);
}

TEST_CASE(cycle_mean_and_drift)
{
    // a 0.01 V/ns ramp with a ripple locked to the 1 ns clock, which whole cycles cancel
    auto clock = synthetic::clock([] {
        std::vector<double> transitions;
        for (int cycle = 0; cycle < 12; ++cycle) {
            transitions.push_back((0.5 + cycle) * ns);
            transitions.push_back((1.0 + cycle) * ns);
        }
        return transitions;
    }(), 13 * ns);
    for (double slope : {0.01, -0.01}) {
        auto signal = synthetic::sampled(
            [slope](double t) { return 0.3 + slope * t / ns + 0.1 * std::sin(2 * pi * t / ns); }, 0, 13 * ns, 1 * ps);

        // ten cycles from 0.5 ns to 10.5 ns
        meas::Window even;
        even.to = 10.6 * ns;
        auto result = meas::cycle_mean(signal.time, signal.value, rises_of(clock, even));
        CHECK(result.cycles == 10);
        CHECK_NEAR(result.mean, 0.3 + slope * 5.5, 1e-7);
        CHECK_NEAR(result.drift, slope * 5.0, 1e-7);

        // eleven cycles: the middle one is left out of the drift
        meas::Window odd;
        odd.to = 11.6 * ns;
        result = meas::cycle_mean(signal.time, signal.value, rises_of(clock, odd));
        CHECK(result.cycles == 11);
        CHECK_NEAR(result.mean, 0.3 + slope * 6.0, 1e-7);
        CHECK_NEAR(result.drift, slope * 6.0, 1e-7);
    }
}

TEST_CASE(cycle_mean_needs_two_cycles)
{
    auto signal = synthetic::sampled([](double) { return 0.3; }, 0, 4 * ns, 10 * ps);
    CHECK_FAILS(meas::cycle_mean(signal.time, signal.value, {1 * ns, 2 * ns}), "needs 2 whole cycles");
    CHECK_FAILS(meas::cycle_mean(signal.time, signal.value, {1 * ns, 2 * ns, 5 * ns}), "outside the table");
}

TEST_CASE(duty_cycle_of_a_pulse_train)
{
    auto wave = synthetic::pulses(synthetic::uniform(1 * ns, 1 * ns, 6), 0.3 * ns, 8 * ns);
    auto result = meas::duty_cycle(rises_of(wave), falls_of(wave));
    CHECK(result.cycles == 5);
    CHECK_NEAR(result.duty, 0.3, 1e-9);

    // an inverted train must read the complement
    auto inverted = wave;
    for (double& value : inverted.value)
        value = synthetic::high - value;
    CHECK_NEAR(meas::duty_cycle(rises_of(inverted), falls_of(inverted)).duty, 0.7, 1e-9);
}

TEST_CASE(duty_cycle_fails_on_bad_edges)
{
    CHECK_FAILS(meas::duty_cycle({1 * ns, 2 * ns}, {1.5 * ns}), "needs 2 whole cycles");
    CHECK_FAILS(meas::duty_cycle({1 * ns, 2 * ns, 3 * ns}, {1.5 * ns}), "no single falling edge");
    CHECK_FAILS(meas::duty_cycle({1 * ns, 2 * ns, 3 * ns}, {1.2 * ns, 1.4 * ns, 2.5 * ns}), "no single falling edge");
}

TEST_CASE(delay_to_the_next_target)
{
    auto trigger = synthetic::clock({1 * ns, 1.5 * ns}, 3 * ns);
    auto target = synthetic::clock({0.9 * ns, 1.03 * ns, 1.05 * ns, 1.56 * ns}, 3 * ns);
    auto edges = [](const synthetic::Wave& wave, Edge edge) {
        return crossings(wave.time, wave.value, synthetic::middle, edge);
    };

    CHECK_NEAR(meas::edge_delay(edges(trigger, Edge::rise), edges(target, Edge::fall)), 30 * ps, 1e-20);
    CHECK_NEAR(meas::edge_delay(edges(trigger, Edge::rise), edges(target, Edge::rise)), 50 * ps, 1e-20);
    CHECK_NEAR(meas::edge_delay(edges(trigger, Edge::fall), edges(target, Edge::fall)), 60 * ps, 1e-20);
    CHECK_NEAR(meas::edge_delay(edges(trigger, Edge::either), edges(target, Edge::either)), 30 * ps, 1e-20);
}

TEST_CASE(delay_fails_without_edges)
{
    CHECK_FAILS(meas::edge_delay({}, {1 * ns}), "no trigger edge");
    CHECK_FAILS(meas::edge_delay({2 * ns}, {1 * ns}), "no target edge");
}

TEST_CASE(divider_ratio_in_both_orders)
{
    auto fast = synthetic::uniform(0.1 * ns, 0.25 * ns, 400);
    for (auto counts : {std::vector<int>{19, 20, 20, 21}, std::vector<int>{21, 20, 20, 19}}) {
        std::vector<double> slow{fast[0]};
        int position = 0;
        for (int count : counts) {
            position += count;
            slow.push_back(fast[static_cast<std::size_t>(position)]);
        }
        auto ratio = meas::divider_ratio(fast, slow);
        CHECK(ratio.periods == 4);
        CHECK(ratio.min == 19);
        CHECK(ratio.max == 21);
        CHECK_NEAR(ratio.mean, 20.0, 1e-12);
    }
}

TEST_CASE(divider_ratio_from_waveforms)
{
    // divide by 5 off a 4 GHz clock, the slow rise 20 ps after the fast one
    std::vector<double> fast_transitions, slow_transitions;
    for (int cycle = 0; cycle < 40; ++cycle) {
        double rise = 0.1 * ns + cycle * 250 * ps;
        fast_transitions.push_back(rise);
        fast_transitions.push_back(rise + 125 * ps);
        if (cycle % 5 == 0) {
            slow_transitions.push_back(rise + 20 * ps);
            slow_transitions.push_back(rise + 20 * ps + 500 * ps);
        }
    }
    auto fast = synthetic::clock(fast_transitions, 11 * ns);
    auto slow = synthetic::clock(slow_transitions, 11 * ns);
    auto ratio = meas::divider_ratio(rises_of(fast), rises_of(slow));
    CHECK(ratio.periods == 7);
    CHECK(ratio.min == 5 && ratio.max == 5);
    CHECK_NEAR(ratio.mean, 5.0, 1e-12);
}

TEST_CASE(divider_ratio_needs_a_slow_period)
{
    CHECK_FAILS(meas::divider_ratio({1 * ns, 2 * ns}, {1 * ns}), "needs 1 whole cycle, found 0");
}
