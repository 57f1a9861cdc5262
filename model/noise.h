#pragma once

#include <cstdint>
#include <random>
#include <vector>

namespace model {

// seeded DCO noise: white period jitter per DCO cycle, and fractional frequency
// noise from first-order processes with corners four a decade over 1 kHz to
// 1 GHz. Flicker gives every process the same variance, and shaped adds one
// variance a corner (the header and bias behind the rail).
class DcoNoise {
public:
    DcoNoise(double white_jitter, double flicker_l1mhz_dbc, double carrier_hz, double step, std::uint64_t seed,
             const std::vector<double>& shaped = {});

    static constexpr int corner_count = 25;
    static double corner(int index);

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
