#include "noise.h"

#include <cmath>

#include "error.h"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double lowest_corner = 1e3;
constexpr double highest_corner = 1e9;
constexpr double corner_ratio = 3.1622776601683795;

}  // namespace

DcoNoise::DcoNoise(double white_jitter, double flicker_l1mhz_dbc, double carrier_hz, double step, std::uint64_t seed)
    : random_(seed), white_jitter_(white_jitter)
{
    if (!(carrier_hz > 0) || !(step > 0))
        throw meas::Error("noise needs a positive carrier and step");

    // flicker FM gives L(f) = f0^2 h / (2 f^3)
    h_ = 2 * std::pow(10.0, flicker_l1mhz_dbc / 10) * 1e18 / (carrier_hz * carrier_hz);

    // each process of variance h ln(ratio) adds a Lorentzian; their sum is h / f between the corners
    double variance = h_ * std::log(corner_ratio);
    for (double corner = lowest_corner; corner <= highest_corner * 1.001; corner *= corner_ratio) {
        double decay = std::exp(-2 * pi * corner * step);
        decay_.push_back(decay);
        drive_.push_back(std::sqrt(variance * (1 - decay * decay)));
        state_.push_back(std::sqrt(variance) * normal_(random_));
    }
}

double DcoNoise::white(int cycles)
{
    if (!white_on || white_jitter_ == 0)
        return 0;
    return white_jitter_ * std::sqrt(static_cast<double>(cycles)) * normal_(random_);
}

double DcoNoise::flicker()
{
    if (!flicker_on)
        return 0;
    double total = 0;
    for (std::size_t index = 0; index < state_.size(); ++index) {
        state_[index] = decay_[index] * state_[index] + drive_[index] * normal_(random_);
        total += state_[index];
    }
    return total;
}

}  // namespace model
