#pragma once

#include <cstdint>
#include <random>
#include <vector>

namespace model {

// seeded DCO noise: white period jitter per DCO cycle, and flicker as 1/f
// fractional frequency noise from first-order processes whose corners are
// spread half a decade apart over 1 kHz to 1 GHz
class DcoNoise {
public:
    DcoNoise(double white_jitter, double flicker_l1mhz_dbc, double carrier_hz, double step, std::uint64_t seed);

    // time added by white noise over the given number of DCO cycles
    double white(int cycles);

    // fractional frequency deviation held over the next step
    double flicker();

    // one-sided density of the fractional frequency, h / f
    double flicker_h() const { return h_; }

    bool white_on = true;
    bool flicker_on = true;

private:
    std::mt19937_64 random_;
    std::normal_distribution<double> normal_{0.0, 1.0};
    double white_jitter_;
    double h_;
    std::vector<double> state_;
    std::vector<double> decay_;
    std::vector<double> drive_;
};

}  // namespace model
