#include "jitter.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <string>

#include "error.h"

namespace meas {

namespace {

constexpr double pi = 3.14159265358979323846;

void fft(std::vector<std::complex<double>>& data)
{
    const std::size_t size = data.size();
    for (std::size_t index = 1, reversed = 0; index < size; ++index) {
        std::size_t bit = size >> 1;
        for (; reversed & bit; bit >>= 1)
            reversed ^= bit;
        reversed ^= bit;
        if (index < reversed)
            std::swap(data[index], data[reversed]);
    }
    for (std::size_t length = 2; length <= size; length <<= 1) {
        std::complex<double> turn = std::polar(1.0, -2 * pi / static_cast<double>(length));
        for (std::size_t start = 0; start < size; start += length) {
            std::complex<double> factor = 1;
            for (std::size_t offset = 0; offset < length / 2; ++offset) {
                auto even = data[start + offset];
                auto odd = data[start + offset + length / 2] * factor;
                data[start + offset] = even + odd;
                data[start + offset + length / 2] = even - odd;
                factor *= turn;
            }
        }
    }
}

std::vector<std::size_t> reversals(const std::vector<double>& error, std::size_t first, std::size_t end,
                                   double centre = 0)
{
    std::vector<std::size_t> found;
    for (std::size_t index = first + 1; index < end; ++index)
        if ((error[index] > centre) != (error[index - 1] > centre))
            found.push_back(index);
    return found;
}

double relative_pct(double model, double transistor)
{
    return 100 * std::fabs(model - transistor) / std::fabs(transistor);
}

}  // namespace

std::vector<double> time_interval_error(const std::vector<double>& edges, double period)
{
    if (!(period > 0) || !std::isfinite(period))
        throw Error("the ideal period must be positive");
    if (edges.size() < 2)
        throw Error("time interval error needs two edges, found " + std::to_string(edges.size()));

    std::vector<double> tie(edges.size());
    double total = 0;
    for (std::size_t index = 0; index < edges.size(); ++index) {
        if (!std::isfinite(edges[index]))
            throw Error("edge " + std::to_string(index) + " is not a number");
        if (index > 0 && !(edges[index] > edges[index - 1]))
            throw Error("edge " + std::to_string(index) + " at " + to_text(edges[index]) +
                        " s does not follow the one before");
        tie[index] = (edges[index] - edges[0]) - static_cast<double>(index) * period;
        total += tie[index];
    }

    // an edge more than half a period off its slot is a lost or extra edge
    double mean = total / static_cast<double>(tie.size());
    for (std::size_t index = 0; index < tie.size(); ++index) {
        tie[index] -= mean;
        if (index > 0 && std::fabs(tie[index] - tie[index - 1]) > 0.5 * period)
            throw Error("edge " + std::to_string(index) + " is more than half a period off the one before");
    }
    return tie;
}

Spectrum tie_spectrum(const std::vector<double>& tie, double sample_rate, std::size_t segment)
{
    if (!(sample_rate > 0) || !std::isfinite(sample_rate))
        throw Error("the sample rate must be positive");
    if (segment < 16 || (segment & (segment - 1)) != 0)
        throw Error("the segment must be a power of two of at least 16, not " + std::to_string(segment));
    if (tie.size() < segment)
        throw Error("the spectrum needs " + std::to_string(segment) + " samples, found " +
                    std::to_string(tie.size()));
    for (double value : tie)
        if (!std::isfinite(value))
            throw Error("time interval error holds a value that is not a number");

    std::vector<double> window(segment);
    double window_power = 0;
    for (std::size_t index = 0; index < segment; ++index) {
        window[index] = 0.5 - 0.5 * std::cos(2 * pi * static_cast<double>(index) / static_cast<double>(segment));
        window_power += window[index] * window[index];
    }

    Spectrum spectrum;
    spectrum.resolution = sample_rate / static_cast<double>(segment);
    spectrum.density.assign(segment / 2, 0.0);
    std::vector<std::complex<double>> data(segment);
    for (std::size_t start = 0; start + segment <= tie.size(); start += segment / 2) {
        double mean = 0;
        for (std::size_t index = 0; index < segment; ++index)
            mean += tie[start + index];
        mean /= static_cast<double>(segment);
        for (std::size_t index = 0; index < segment; ++index)
            data[index] = (tie[start + index] - mean) * window[index];
        fft(data);
        for (std::size_t bin = 1; bin < segment / 2; ++bin)
            spectrum.density[bin] += 2 * std::norm(data[bin]) / (sample_rate * window_power);
        ++spectrum.segments;
    }

    for (std::size_t bin = 0; bin < segment / 2; ++bin) {
        spectrum.density[bin] /= static_cast<double>(spectrum.segments);
        spectrum.frequency.push_back(static_cast<double>(bin) * spectrum.resolution);
    }
    return spectrum;
}

double integrated_jitter(const Spectrum& spectrum, double from_hz, double to_hz)
{
    if (spectrum.density.empty() || spectrum.density.size() != spectrum.frequency.size())
        throw Error("the spectrum is empty");
    if (!(from_hz > 0) || !(to_hz > from_hz))
        throw Error("the band must run from a positive frequency upwards");
    if (from_hz < 2 * spectrum.resolution)
        throw Error("the band starts at " + to_text(from_hz) + " Hz, below twice the resolution of " +
                    to_text(spectrum.resolution) + " Hz");
    if (to_hz > spectrum.frequency.back())
        throw Error("the band ends at " + to_text(to_hz) + " Hz, above the last bin at " +
                    to_text(spectrum.frequency.back()) + " Hz");

    double power = 0;
    for (std::size_t bin = 1; bin < spectrum.density.size(); ++bin)
        if (spectrum.frequency[bin] >= from_hz && spectrum.frequency[bin] <= to_hz)
            power += spectrum.density[bin] * spectrum.resolution;
    return std::sqrt(power);
}

double phase_noise_dbc(const Spectrum& spectrum, double carrier_hz, double offset_hz)
{
    if (spectrum.density.empty())
        throw Error("the spectrum is empty");
    if (!(offset_hz >= spectrum.resolution) || offset_hz > spectrum.frequency.back())
        throw Error("offset " + to_text(offset_hz) + " Hz lies outside the spectrum");
    auto bin = static_cast<std::size_t>(std::lround(offset_hz / spectrum.resolution));
    double omega = 2 * pi * carrier_hz;
    return 10 * std::log10(0.5 * omega * omega * spectrum.density[bin]);
}

Agreement compare_phase(const std::vector<double>& model, const std::vector<double>& transistor, std::size_t last)
{
    const std::size_t cycles = transistor.size();
    if (last < 3)
        throw Error("the limit cycle needs at least 3 cycles");
    if (cycles < last + 1)
        throw Error("the transistor series needs more than " + std::to_string(last) + " cycles, found " +
                    std::to_string(cycles));
    if (model.size() < cycles)
        throw Error("the model series has " + std::to_string(model.size()) + " cycles, the transistor series " +
                    std::to_string(cycles));
    for (std::size_t index = 0; index < cycles; ++index)
        if (!std::isfinite(model[index]) || !std::isfinite(transistor[index]))
            throw Error("cycle " + std::to_string(index) + " holds a value that is not a number");
    if (transistor[0] == 0)
        throw Error("the transistor series starts at zero phase error");

    Agreement agreement;

    // slew up to the first reversal, that cycle included
    auto first = reversals(transistor, 0, cycles);
    if (first.empty())
        throw Error("the transistor phase error never reverses");
    agreement.first_reversal = first.front();
    double total = 0;
    for (std::size_t index = 0; index <= agreement.first_reversal; ++index)
        total += std::fabs(model[index] - transistor[index]);
    agreement.start_pct =
        100 * total / static_cast<double>(agreement.first_reversal + 1) / std::fabs(transistor[0]);

    // limit cycle
    const std::size_t start = cycles - last;
    auto peak_to_peak = [&](const std::vector<double>& error) {
        auto [low, high] = std::minmax_element(error.begin() + static_cast<long>(start),
                                               error.begin() + static_cast<long>(cycles));
        return *high - *low;
    };
    double transistor_span = peak_to_peak(transistor);
    if (transistor_span <= 0)
        throw Error("the transistor phase error is flat over the last cycles");
    agreement.peak_to_peak_pct = relative_pct(peak_to_peak(model), transistor_span);

    // A locked loop cycles about the detector's balance, not about zero, so crossings of zero would count
    // where the cycle sits rather than how fast it turns. Each series is taken about its own mean.
    auto interval = [&](const std::vector<double>& error, const char* name) {
        double centre = 0;
        for (std::size_t index = start; index < cycles; ++index)
            centre += error[index];
        centre /= static_cast<double>(last);
        auto found = reversals(error, start, cycles, centre);
        if (found.size() < 2) {
            if (!agreement.unjudged.empty())
                agreement.unjudged += "; ";
            agreement.unjudged += std::string("the ") + name + " phase error reverses " +
                                  std::to_string(found.size()) + " times in the last " + std::to_string(last) +
                                  " cycles, too few for an interval";
            return std::nan("");
        }
        return static_cast<double>(found.back() - found.front()) / static_cast<double>(found.size() - 1);
    };
    double transistor_interval = interval(transistor, "transistor");
    double model_interval = interval(model, "model");
    agreement.worst_pct = std::max(agreement.start_pct, agreement.peak_to_peak_pct);
    if (agreement.unjudged.empty()) {
        agreement.reversal_interval_pct = relative_pct(model_interval, transistor_interval);
        agreement.worst_pct = std::max(agreement.worst_pct, agreement.reversal_interval_pct);
    } else {
        agreement.reversal_interval_pct = std::nan("");
    }
    return agreement;
}

}  // namespace meas
