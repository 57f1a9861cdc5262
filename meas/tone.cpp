#include "tone.h"

#include <array>
#include <cmath>
#include <string>

#include "error.h"

namespace meas {

namespace {

constexpr std::size_t min_periods = 4;
constexpr double pi = 3.14159265358979323846;

// solve the 3x3 normal equations by elimination with partial pivoting
std::array<double, 3> solve(std::array<std::array<double, 4>, 3> matrix)
{
    const double scale = matrix[0][0];
    for (std::size_t column = 0; column < 3; ++column) {
        std::size_t pivot = column;
        for (std::size_t row = column + 1; row < 3; ++row)
            if (std::fabs(matrix[row][column]) > std::fabs(matrix[pivot][column]))
                pivot = row;
        std::swap(matrix[column], matrix[pivot]);
        if (std::fabs(matrix[column][column]) < 1e-9 * scale)
            throw Error("tone fit is singular");
        for (std::size_t row = 0; row < 3; ++row) {
            if (row == column)
                continue;
            double factor = matrix[row][column] / matrix[column][column];
            for (std::size_t k = column; k < 4; ++k)
                matrix[row][k] -= factor * matrix[column][k];
        }
    }
    return {matrix[0][3] / matrix[0][0], matrix[1][3] / matrix[1][1], matrix[2][3] / matrix[2][2]};
}

}  // namespace

ToneFit tone_fit(const std::vector<double>& rises, double tone_hz)
{
    if (!(tone_hz > 0) || !std::isfinite(tone_hz))
        throw Error("tone frequency must be positive");
    std::size_t periods = rises.size() < 2 ? 0 : rises.size() - 1;
    if (periods < min_periods)
        throw Error("tone fit needs " + std::to_string(min_periods) + " periods, found " + std::to_string(periods));

    // the fit cannot tell a slower tone from an offset and a slope
    double span = 0.5 * (rises[periods] + rises[periods - 1]) - 0.5 * (rises[1] + rises[0]);
    if (span * tone_hz < 1.0)
        throw Error("tone fit window of " + to_text(span) + " s is shorter than one tone period");

    // normal equations, frequencies in units of the mean
    double mean_frequency = static_cast<double>(periods) / (rises.back() - rises.front());
    std::array<std::array<double, 4>, 3> matrix{};
    const double omega = 2.0 * pi * tone_hz;
    for (std::size_t index = 0; index < periods; ++index) {
        double middle = 0.5 * (rises[index] + rises[index + 1]);
        double y = 1.0 / (rises[index + 1] - rises[index]) / mean_frequency;
        std::array<double, 3> basis{1.0, std::sin(omega * middle), std::cos(omega * middle)};
        for (std::size_t row = 0; row < 3; ++row) {
            for (std::size_t column = 0; column < 3; ++column)
                matrix[row][column] += basis[row] * basis[column];
            matrix[row][3] += basis[row] * y;
        }
    }
    auto [mean, sine, cosine] = solve(matrix);

    ToneFit fit;
    fit.cycles = periods;
    fit.frequency = mean_frequency;
    fit.mean = mean * mean_frequency;
    fit.sine = sine * mean_frequency;
    fit.cosine = cosine * mean_frequency;
    fit.relative_amplitude = std::hypot(sine, cosine) / mean;
    return fit;
}

}  // namespace meas
