#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace meas {

// edge time minus the matching edge of an ideal clock of the given period,
// with the mean removed
std::vector<double> time_interval_error(const std::vector<double>& edges, double period);

// one-sided density of the time interval error in s^2/Hz, one sample per
// edge, averaged over Hann-windowed segments that overlap by half
struct Spectrum {
    double resolution = 0;
    std::size_t segments = 0;
    std::vector<double> frequency;
    std::vector<double> density;
};

Spectrum tie_spectrum(const std::vector<double>& tie, double sample_rate, std::size_t segment);

// rms jitter from the bins whose centre lies in [from_hz, to_hz]
double integrated_jitter(const Spectrum& spectrum, double from_hz, double to_hz);

// single-sideband phase noise of a carrier, from the bin nearest the offset
double phase_noise_dbc(const Spectrum& spectrum, double carrier_hz, double offset_hz);

// model against transistors on one phase-step run: the worst of the mean
// error up to the transistors' first zero crossing (relative to their first
// error) and the relative errors of the peak-to-peak and of the mean
// interval between crossings of each series' own mean over the last cycles.
// A series that crosses its mean fewer than twice has no interval, so that
// part is NaN, unjudged says why, and the worst is taken over the others.
struct Agreement {
    std::size_t first_reversal = 0;
    double start_pct = 0;
    double peak_to_peak_pct = 0;
    double reversal_interval_pct = 0;
    double worst_pct = 0;
    std::string unjudged;
};

Agreement compare_phase(const std::vector<double>& model, const std::vector<double>& transistor,
                        std::size_t last = 20);

}  // namespace meas
