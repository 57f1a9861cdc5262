#include <algorithm>
#include <cmath>
#include <string>

#include "check.h"
#include "jitter.h"
#include "synthetic.h"

using meas::compare_phase;
using meas::integrated_jitter;
using meas::tie_spectrum;
using meas::time_interval_error;

namespace {

const double ps = 1e-12;
const double pi = 3.14159265358979323846;
const double period = 0.8e-9;
const double rate = 1 / period;

// a clock whose edges sit amplitude sin(2 pi tone t) off their slots
std::vector<double> wobbled(double amplitude, double tone, std::size_t count, double offset = 0)
{
    std::vector<double> edges;
    for (std::size_t index = 0; index < count; ++index) {
        double slot = 1e-9 + static_cast<double>(index) * period;
        edges.push_back(slot + offset * static_cast<double>(index) +
                        amplitude * std::sin(2 * pi * tone * slot + 0.3));
    }
    return edges;
}

std::vector<double> series(std::vector<double> values, double scale = ps)
{
    for (auto& value : values)
        value *= scale;
    return values;
}

// a 25 ps start slewing down to a limit cycle that holds low, then high
std::vector<double> step_response(double slew, double high, double low, std::size_t hold)
{
    std::vector<double> error;
    for (double value = 25; value > 0; value -= slew)
        error.push_back(value);
    while (error.size() < 60) {
        for (std::size_t index = 0; index < hold && error.size() < 60; ++index)
            error.push_back(low);
        for (std::size_t index = 0; index < hold && error.size() < 60; ++index)
            error.push_back(high);
    }
    return series(error);
}

}  // namespace

TEST_CASE(tie_of_a_late_and_a_wobbled_clock)
{
    auto tie = time_interval_error(wobbled(0, 1e6, 100), period);
    for (double value : tie)
        CHECK_NEAR(value, 0, 1e-21);

    // one late edge sits above the rest by its delay
    auto edges = wobbled(0, 1e6, 100);
    edges[40] += 3 * ps;
    tie = time_interval_error(edges, period);
    CHECK_NEAR(tie[40] - tie[39], 3 * ps, 1e-20);
    CHECK_NEAR(tie[41] - tie[40], -3 * ps, 1e-20);
}

TEST_CASE(sine_tie_integrates_to_its_rms)
{
    // 2 ps and 4 ps at 1.3 MHz: rms 1.414 and 2.828 ps
    for (double amplitude : {2 * ps, 4 * ps}) {
        auto tie = time_interval_error(wobbled(amplitude, 1.3e6, 1 << 17), period);
        auto spectrum = tie_spectrum(tie, rate, 1 << 15);
        CHECK(spectrum.segments == 7);
        CHECK_NEAR(integrated_jitter(spectrum, 100e3, 125e6), amplitude / std::sqrt(2.0), 0.01 * amplitude);

        // a band that leaves the tone out reads near zero
        CHECK(integrated_jitter(spectrum, 10e6, 125e6) < 0.01 * amplitude);
        CHECK(integrated_jitter(spectrum, 100e3, 0.8e6) < 0.01 * amplitude);
    }
}

TEST_CASE(frequency_offset_is_no_jitter_in_band)
{
    // 10 ppm fast clock, 2 ps tone: the slope leaks little into the band above 1 MHz
    auto tie = time_interval_error(wobbled(2 * ps, 20e6, 1 << 16, -1e-5 * period), period);
    auto spectrum = tie_spectrum(tie, rate, 1 << 14);
    CHECK_NEAR(integrated_jitter(spectrum, 1e6, 125e6), 2 * ps / std::sqrt(2.0), 0.03 * ps);
}

TEST_CASE(phase_noise_of_a_tone_bin)
{
    // the density of a 1 ps tone on a 5 GHz carrier, read in its bin
    auto tie = time_interval_error(wobbled(1 * ps, 2.5e6, 1 << 16), period);
    auto spectrum = tie_spectrum(tie, rate, 1 << 16);
    double bin = 1.0 / (static_cast<double>(1 << 16) * period);
    double tone = 2.5e6 - std::fmod(2.5e6, bin);
    double peak = std::max(meas::phase_noise_dbc(spectrum, 5e9, tone), meas::phase_noise_dbc(spectrum, 5e9, tone + bin));
    // the whole tone power (2 pi 5 GHz 1 ps)^2 / 4 lies in about two bins
    double total = 10 * std::log10(std::pow(2 * pi * 5e9 * 1 * ps, 2) / 4 / bin);
    CHECK(peak < total + 0.1);
    CHECK(peak > total - 6.1);
}

TEST_CASE(bad_edges_fail)
{
    auto edges = wobbled(0, 1e6, 100);
    std::swap(edges[10], edges[11]);
    CHECK_FAILS(time_interval_error(edges, period), "does not follow");
    edges = wobbled(0, 1e6, 100);
    edges.erase(edges.begin() + 50);
    CHECK_FAILS(time_interval_error(edges, period), "half a period");
    CHECK_FAILS(time_interval_error({1e-9}, period), "two edges");
    CHECK_FAILS(time_interval_error({}, period), "two edges");
    CHECK_FAILS(time_interval_error(wobbled(0, 1e6, 10), 0), "must be positive");
    CHECK_FAILS(time_interval_error({1e-9, std::nan("")}, period), "not a number");
}

TEST_CASE(bad_spectra_fail)
{
    auto tie = time_interval_error(wobbled(1 * ps, 1e6, 1000), period);
    CHECK_FAILS(tie_spectrum(tie, rate, 1000), "power of two");
    CHECK_FAILS(tie_spectrum(tie, rate, 1024), "found 1000");
    CHECK_FAILS(tie_spectrum(tie, 0, 512), "must be positive");
    auto spectrum = tie_spectrum(tie, rate, 512);
    CHECK_FAILS(integrated_jitter(spectrum, 10e3, 125e6), "below twice the resolution");
    CHECK_FAILS(integrated_jitter(spectrum, 10e6, 1e9), "above the last bin");
    CHECK_FAILS(integrated_jitter(spectrum, 20e6, 10e6), "upwards");
    CHECK_FAILS(integrated_jitter(meas::Spectrum{}, 10e6, 20e6), "empty");
}

TEST_CASE(identical_runs_agree)
{
    auto error = step_response(4, 3, -2, 2);
    auto agreement = compare_phase(error, error);
    CHECK(agreement.first_reversal == 7);
    CHECK_NEAR(agreement.worst_pct, 0, 1e-12);
}

TEST_CASE(slew_error_shows_before_the_reversal)
{
    // 5 ps a cycle against 4
    auto transistor = step_response(4, 3, -2, 2);
    auto model = step_response(5, 3, -2, 2);
    auto agreement = compare_phase(model, transistor);
    CHECK(agreement.first_reversal == 7);
    double expected = 0;
    for (std::size_t index = 0; index <= 7; ++index)
        expected += std::fabs(model[index] - transistor[index]);
    expected = 100 * expected / 8 / (25 * ps);
    CHECK_NEAR(agreement.start_pct, expected, 1e-9);
    CHECK_NEAR(agreement.worst_pct, agreement.start_pct, 1e-12);
}

TEST_CASE(limit_cycle_errors_in_both_orders)
{
    auto transistor = step_response(4, 3, -2, 2);

    // peak-to-peak 10 ps against 5 ps: 100 %, and the other way 50 %
    auto wide = step_response(4, 6, -4, 2);
    CHECK_NEAR(compare_phase(wide, transistor).peak_to_peak_pct, 100, 1e-9);
    CHECK_NEAR(compare_phase(transistor, wide).peak_to_peak_pct, 50, 1e-9);
    CHECK_NEAR(compare_phase(wide, transistor).reversal_interval_pct, 0, 1e-9);

    // reversals every 4 cycles against every 2: 100 %, and the other way 50 %
    auto slow = step_response(4, 3, -2, 4);
    CHECK_NEAR(compare_phase(slow, transistor).reversal_interval_pct, 100, 1e-9);
    CHECK_NEAR(compare_phase(transistor, slow).reversal_interval_pct, 50, 1e-9);

    // the worst of the three is taken whichever it is
    auto both = step_response(4, 4.5, -3, 4);
    auto agreement = compare_phase(both, transistor);
    CHECK_NEAR(agreement.peak_to_peak_pct, 50, 1e-9);
    CHECK_NEAR(agreement.worst_pct, 100, 1e-9);
    agreement = compare_phase(step_response(4, 9, -6, 4), transistor);
    CHECK_NEAR(agreement.peak_to_peak_pct, 200, 1e-9);
    CHECK_NEAR(agreement.worst_pct, 200, 1e-9);
}

TEST_CASE(limit_cycle_off_zero_counts_about_its_mean)
{
    // slew from 25 ps through zero, then a cycle between +1 and +5 ps that never crosses zero
    auto offset = [](std::size_t hold) {
        std::vector<double> error = {25, 21, 17, 13, 9, 5, 1, -3};
        while (error.size() < 60) {
            for (std::size_t index = 0; index < hold && error.size() < 60; ++index)
                error.push_back(1);
            for (std::size_t index = 0; index < hold && error.size() < 60; ++index)
                error.push_back(5);
        }
        return series(error);
    };
    auto transistor = offset(2);
    auto agreement = compare_phase(offset(3), transistor);
    CHECK(agreement.first_reversal == 7);
    CHECK_NEAR(agreement.reversal_interval_pct, 50, 1e-9);
    CHECK_NEAR(compare_phase(transistor, offset(3)).reversal_interval_pct, 100.0 / 3, 1e-9);
    CHECK_NEAR(compare_phase(transistor, transistor).worst_pct, 0, 1e-12);

    // the same cycle moved by 1 ps still turns at the same rate
    auto moved = transistor;
    for (std::size_t index = 8; index < moved.size(); ++index)
        moved[index] += 1 * ps;
    CHECK_NEAR(compare_phase(moved, transistor).reversal_interval_pct, 0, 1e-9);
    CHECK_NEAR(compare_phase(moved, transistor).peak_to_peak_pct, 0, 1e-9);
}

TEST_CASE(sign_of_the_model_matters)
{
    auto transistor = step_response(4, 3, -2, 2);
    auto flipped = transistor;
    for (auto& value : flipped)
        value = -value;
    // twice the mean magnitude of 25 21 17 13 9 5 1 -2 ps over the first 25 ps
    CHECK_NEAR(compare_phase(flipped, transistor).start_pct, 100 * 2 * 93.0 / 8 / 25, 1e-9);
}

TEST_CASE(unusable_series_fail)
{
    auto transistor = step_response(4, 3, -2, 2);
    CHECK_FAILS(compare_phase(transistor, series(std::vector<double>(15, 3.0))), "more than 20 cycles");
    CHECK_FAILS(compare_phase(std::vector<double>(transistor.begin(), transistor.begin() + 40), transistor),
                "model series has 40");
    CHECK_FAILS(compare_phase(transistor, series(std::vector<double>(60, 3.0))), "never reverses");
    auto zero = transistor;
    zero[0] = 0;
    CHECK_FAILS(compare_phase(transistor, zero), "starts at zero");
    auto broken = transistor;
    broken[12] = std::nan("");
    CHECK_FAILS(compare_phase(broken, transistor), "not a number");
}

TEST_CASE(interval_unjudged_with_too_few_reversals)
{
    auto transistor = step_response(4, 3, -2, 2);

    // a model that stands still over the last 30 cycles: no interval, the other parts still judged
    auto flat = transistor;
    std::fill(flat.begin() + 30, flat.end(), 2 * ps);
    auto agreement = compare_phase(flat, transistor);
    CHECK(std::isnan(agreement.reversal_interval_pct));
    CHECK(agreement.unjudged.find("model phase error reverses 0 times") != std::string::npos);
    CHECK_NEAR(agreement.peak_to_peak_pct, 100, 1e-9);
    CHECK_NEAR(agreement.worst_pct, std::max(agreement.start_pct, 100.0), 1e-9);

    // one reversal in the last 20 cycles, from either side
    auto once = transistor;
    std::fill(once.begin() + 30, once.begin() + 50, -2 * ps);
    std::fill(once.begin() + 50, once.end(), 3 * ps);
    agreement = compare_phase(once, transistor);
    CHECK(agreement.unjudged.find("model phase error reverses 1 times") != std::string::npos);
    CHECK(agreement.unjudged.find("transistor") == std::string::npos);
    CHECK_NEAR(agreement.peak_to_peak_pct, 0, 1e-9);
    agreement = compare_phase(transistor, once);
    CHECK(agreement.unjudged.find("transistor phase error reverses 1 times") != std::string::npos);
    CHECK(std::isnan(agreement.reversal_interval_pct));

    // a judged interval leaves nothing unjudged
    CHECK(compare_phase(transistor, transistor).unjudged.empty());
}
