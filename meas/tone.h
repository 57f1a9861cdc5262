#pragma once

#include <cstddef>
#include <vector>

namespace meas {

// least-squares fit of mean + sine sin(2 pi f t) + cosine cos(2 pi f t) to
// the instantaneous frequency 1/period, placed at each period's midpoint
struct ToneFit {
    std::size_t cycles = 0;
    double frequency = 0;
    double mean = 0;
    double sine = 0;
    double cosine = 0;
    double relative_amplitude = 0;
};

ToneFit tone_fit(const std::vector<double>& rises, double tone_hz);

}  // namespace meas
