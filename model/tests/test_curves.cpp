#include <cmath>
#include <fstream>
#include <sstream>

#include "cases.h"
#include "check.h"
#include "runs.h"

namespace {

constexpr double pi = 3.14159265358979323846;

meas::Spectrum flat(double density, std::size_t bins)
{
    meas::Spectrum spectrum;
    spectrum.resolution = 1e3;
    for (std::size_t bin = 0; bin < bins; ++bin) {
        spectrum.frequency.push_back(static_cast<double>(bin) * 1e3);
        spectrum.density.push_back(density);
    }
    return spectrum;
}

}  // namespace

TEST_CASE(curves_hold_every_column_in_dbc)
{
    // 1e-30 s^2/Hz at 5 GHz is 0.5 (2 pi 5e9)^2 1e-30, or -93.07 dBc/Hz; ten times more is 10 dB up
    auto low = flat(1e-30, 8), high = flat(1e-29, 8);
    std::string path = check::case_file("curves.csv");
    model::write_curves(path, 5e9, {{"low_dbc_hz", &low}, {"high_dbc_hz", &high}});
    double expected = 10 * std::log10(0.5 * std::pow(2 * pi * 5e9, 2) * 1e-30);
    CHECK_NEAR(expected, -93.07, 0.01);

    auto offsets = model::csv_column(path, "offset_hz");
    auto first = model::csv_column(path, "low_dbc_hz"), second = model::csv_column(path, "high_dbc_hz");
    CHECK(offsets.size() == 7 && first.size() == 7 && second.size() == 7);
    CHECK_NEAR(offsets.front(), 1e3, 1e-9);
    CHECK_NEAR(first[3], expected, 1e-4);
    CHECK_NEAR(second[3], expected + 10, 1e-4);
}

TEST_CASE(curves_refuse_unequal_bins_and_bad_paths)
{
    auto some = flat(1e-30, 8), fewer = flat(1e-30, 6);
    std::string path = check::case_file("curves_bad.csv");
    CHECK_FAILS(model::write_curves(path, 5e9, {{"a", &some}, {"b", &fewer}}), "other bins");
    CHECK_FAILS(model::write_curves(path, 5e9, {}), "no spectrum");
    CHECK_FAILS(model::write_curves("/nonexistent/nokit/curves.csv", 5e9, {{"a", &some}}), "cannot write");
}
