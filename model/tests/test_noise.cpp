#include <cmath>
#include <vector>

#include "check.h"
#include "jitter.h"
#include "noise.h"

namespace {

const double step = 0.8e-9;

double rms(const std::vector<double>& values)
{
    double total = 0;
    for (double value : values)
        total += value * value;
    return std::sqrt(total / static_cast<double>(values.size()));
}

}  // namespace

TEST_CASE(white_jitter_adds_per_cycle)
{
    model::DcoNoise noise(0.2e-12, -200, 5e9, step, 7);
    std::vector<double> one, four;
    for (int count = 0; count < 40000; ++count) {
        one.push_back(noise.white(1));
        four.push_back(noise.white(4));
    }
    CHECK_NEAR(rms(one), 0.2e-12, 0.004e-12);
    CHECK_NEAR(rms(four), 0.4e-12, 0.008e-12);
    noise.white_on = false;
    CHECK(noise.white(4) == 0);
}

TEST_CASE(flicker_density_falls_as_one_over_f)
{
    // h / f with L(1 MHz) = -90 dBc/Hz at 5 GHz
    model::DcoNoise noise(0, -90, 5e9, step, 11);
    double h = 2 * std::pow(10.0, -9.0) * 1e18 / (5e9 * 5e9);
    CHECK_NEAR(noise.flicker_h(), h, h * 1e-9);

    std::vector<double> y(1 << 20);
    for (auto& value : y)
        value = noise.flicker();
    auto spectrum = meas::tie_spectrum(y, 1 / step, 1 << 14);
    for (double frequency : {1e6, 10e6, 50e6}) {
        double total = 0;
        int bins = 0;
        for (std::size_t bin = 1; bin < spectrum.frequency.size(); ++bin)
            if (spectrum.frequency[bin] > 0.8 * frequency && spectrum.frequency[bin] < 1.25 * frequency) {
                total += spectrum.density[bin] * spectrum.frequency[bin];
                ++bins;
            }
        CHECK(bins > 3);
        double level = total / bins / h;
        CHECK(level > 0.8);
        CHECK(level < 1.25);
    }
    noise.flicker_on = false;
    CHECK(noise.flicker() == 0);
}

TEST_CASE(shaped_noise_adds_one_process_a_corner)
{
    // one process at 1 MHz: (2 / pi) v fc / (fc^2 + f^2), so v / pi / fc at the corner and far less a decade up
    std::vector<double> shaped(model::DcoNoise::corner_count, 0.0);
    CHECK_NEAR(model::DcoNoise::corner(12), 1e6, 1e-3);
    shaped[12] = 1e-10;
    model::DcoNoise noise(0, -300, 5e9, step, 5, shaped);
    std::vector<double> y(1 << 20);
    for (auto& value : y)
        value = noise.flicker();
    CHECK_NEAR(rms(y), 1e-5, 0.1e-5);
    auto spectrum = meas::tie_spectrum(y, 1 / step, 1 << 14);
    auto level = [&](double frequency) {
        double total = 0;
        int bins = 0;
        for (std::size_t bin = 1; bin < spectrum.frequency.size(); ++bin)
            if (spectrum.frequency[bin] > 0.8 * frequency && spectrum.frequency[bin] < 1.25 * frequency) {
                total += spectrum.density[bin];
                ++bins;
            }
        return total / bins;
    };
    double expected = 1e-10 / (3.14159265358979 * 1e6);
    CHECK(level(1e6) > 0.75 * expected);
    CHECK(level(1e6) < 1.3 * expected);
    CHECK(level(10e6) < 0.03 * expected);

    // the flicker processes and the shaped ones add: at 1 MHz h / f of -90 dBc/Hz is 8e-17 and the process 3.2e-17
    model::DcoNoise both(0, -90, 5e9, step, 5, shaped), flicker(0, -90, 5e9, step, 5);
    std::vector<double> with(1 << 20), without(1 << 20);
    for (std::size_t index = 0; index < with.size(); ++index) {
        with[index] = both.flicker();
        without[index] = flicker.flicker();
    }
    spectrum = meas::tie_spectrum(with, 1 / step, 1 << 14);
    double sum = level(1e6);
    spectrum = meas::tie_spectrum(without, 1 / step, 1 << 14);
    double ratio = sum / level(1e6);
    CHECK(ratio > 1.25);
    CHECK(ratio < 1.55);
}

TEST_CASE(shaped_noise_needs_every_corner)
{
    CHECK_FAILS(model::DcoNoise(0, -90, 5e9, step, 5, std::vector<double>(24, 0.0)), "25 corners");
    std::vector<double> negative(model::DcoNoise::corner_count, 0.0);
    negative[3] = -1e-12;
    CHECK_FAILS(model::DcoNoise(0, -90, 5e9, step, 5, negative), "negative");
    negative[3] = std::nan("");
    CHECK_FAILS(model::DcoNoise(0, -90, 5e9, step, 5, negative), "negative");
}

TEST_CASE(noise_is_seeded)
{
    model::DcoNoise first(0.2e-12, -90, 5e9, step, 3), second(0.2e-12, -90, 5e9, step, 3), other(0.2e-12, -90, 5e9, step, 4);
    double a = first.white(4) + first.flicker();
    CHECK(a == second.white(4) + second.flicker());
    CHECK(a != other.white(4) + other.flicker());
}
