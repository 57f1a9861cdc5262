#pragma once

#include <array>
#include <string>
#include <string_view>
#include <vector>

namespace model {

constexpr int band_count = 32;
constexpr int fine_count = 64;

// DCO, bias and detector of one corner, as fitted by the model bench
struct Parameters {
    std::string origin;
    std::string corner;
    double vdd = 0;
    double temperature = 0;
    bool bias_starts = true;
    double bias_settle = 0;
    double detector_offset = 0;
    double detector_window = 0;
    double dither_unit = 1;
    double pushing_dc = 0;
    double pushing_100mhz = 0;
    double fit_error_pct = 0;
    double white_jitter = 0;
    double flicker_l1mhz_dbc = 0;

    // variances of the header and bias noise processes, one a model corner; empty when not given
    std::vector<double> header_fm_variances;

    // seconds at the nominal supply, [band][fine units]
    std::array<std::array<double, fine_count>, band_count> period{};
};

Parameters parse_parameters(std::string_view text, const std::string& origin);
Parameters read_parameters(const std::string& path);

}  // namespace model
