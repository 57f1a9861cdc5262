#include <cmath>

#include "check.h"
#include "edges.h"
#include "synthetic.h"
#include "tone.h"

using meas::tone_fit;

namespace {

const double ns = 1e-9;
const double f0 = 5e9;
const double tone = 100e6;

// averaging over one period scales a tone by sin(x)/x, x = pi tone / f0
double period_average(double depth)
{
    double x = 3.14159265358979323846 * tone / f0;
    return depth * std::sin(x) / x;
}

}  // namespace

TEST_CASE(depth_of_a_modulated_clock)
{
    for (double depth : {1e-3, 2e-3}) {
        for (double phase : {0.0, 1.1}) {
            auto fit = tone_fit(synthetic::modulated_edges(f0, depth, tone, phase, 200.1 * ns), tone);
            CHECK(fit.cycles == 999);
            CHECK_NEAR(fit.frequency, f0, f0 * 2e-5);
            CHECK_NEAR(fit.relative_amplitude, period_average(depth), depth * 0.01);
        }
    }
}

TEST_CASE(other_tone_reads_near_zero)
{
    auto edges = synthetic::modulated_edges(f0, 1e-3, tone, 0.4, 200.1 * ns);
    CHECK(tone_fit(edges, 2 * tone).relative_amplitude < 2e-5);
    CHECK(tone_fit(edges, 0.5 * tone).relative_amplitude < 2e-5);
}

TEST_CASE(clean_clock_reads_zero)
{
    auto fit = tone_fit(synthetic::uniform(0.1 * ns, 1 / f0, 1000), tone);
    CHECK(fit.relative_amplitude < 1e-9);
    CHECK_NEAR(fit.frequency, f0, 1.0);
}

TEST_CASE(from_a_waveform)
{
    std::vector<double> transitions;
    for (double rise : synthetic::modulated_edges(f0, 1e-3, tone, 0.0, 40 * ns)) {
        transitions.push_back(rise);
        transitions.push_back(rise + 0.1 * ns);
    }
    auto wave = synthetic::clock(transitions, 41 * ns, 5e-12);
    auto rises = meas::crossings(wave.time, wave.value, synthetic::middle, meas::Edge::rise);
    auto fit = tone_fit(rises, tone);
    CHECK_NEAR(fit.relative_amplitude, period_average(1e-3), 1e-5);
}

TEST_CASE(short_or_bad_input_fails)
{
    CHECK_FAILS(tone_fit(synthetic::uniform(0, 0.2 * ns, 4), tone), "needs 4 periods, found 3");
    CHECK_FAILS(tone_fit(synthetic::uniform(0, 0.2 * ns, 20), tone), "shorter than one tone period");
    CHECK_FAILS(tone_fit(synthetic::uniform(0, 0.2 * ns, 200), 0), "must be positive");
    CHECK_FAILS(tone_fit(synthetic::uniform(0, 0.2 * ns, 200), -tone), "must be positive");
}
