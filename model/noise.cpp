#include "noise.h"

#include <cmath>
#include <string>

#include "error.h"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double lowest_corner = 1e3;
constexpr double corner_ratio = 1.7782794100389228;

}  // namespace

double DcoNoise::corner(int index)
{
    return lowest_corner * std::pow(corner_ratio, index);
}

DcoNoise::DcoNoise(double white_jitter, double flicker_l1mhz_dbc, double carrier_hz, double step, std::uint64_t seed,
                   const std::vector<double>& shaped)
    : random_(seed), white_jitter_(white_jitter)
{
    if (!(carrier_hz > 0) || !(step > 0))
        throw meas::Error("noise needs a positive carrier and step");
    if (!shaped.empty() && shaped.size() != static_cast<std::size_t>(corner_count))
        throw meas::Error("shaped noise needs one variance for each of the " + std::to_string(corner_count) +
                          " corners");
    for (double variance : shaped)
        if (!(variance >= 0) || !std::isfinite(variance))
            throw meas::Error("a shaped noise variance is negative or not a number");

    // flicker FM gives L(f) = f0^2 h / (2 f^3)
    h_ = 2 * std::pow(10.0, flicker_l1mhz_dbc / 10) * 1e18 / (carrier_hz * carrier_hz);

    // each process of variance h ln(ratio) adds a Lorentzian; their sum is h / f between the corners
    for (int index = 0; index < corner_count; ++index) {
        double variance = h_ * std::log(corner_ratio) + (shaped.empty() ? 0.0 : shaped[index]);
        double decay = std::exp(-2 * pi * corner(index) * step);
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
