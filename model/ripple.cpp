#include "ripple.h"

#include <algorithm>
#include <cmath>
#include <string>

#include "error.h"
#include "jitter.h"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

double Ripple::relative(double time) const
{
    if (peak == 0 || !(time > start))
        return 0;
    return peak * std::sin(2 * pi * hz * (time - start)) / vdd;
}

Spine spine_from(double low, double high, double step)
{
    if (!(step > 0 && step < 0.5))
        throw meas::Error("the supply step must lie between 0 and 0.5 of vdd");
    if (!(low > 0) || !(high > 0) || !std::isfinite(low) || !std::isfinite(high))
        throw meas::Error("the spine's insertion delays must be positive times");
    Spine spine;
    spine.delay = 0.5 * (low + high);
    spine.sensitivity = (high - low) / spine.delay / (2 * step);
    return spine;
}

double spine_end(double edge, const Spine& spine, const Ripple& ripple)
{
    double middle = edge + 0.5 * spine.delay;
    return edge + spine.delay * (1 + spine.sensitivity * ripple.relative(middle));
}

std::vector<double> ripple_tie(const std::vector<double>& edges)
{
    if (edges.size() < 3)
        throw meas::Error("the time interval error needs three edges, found " + std::to_string(edges.size()));
    double count = static_cast<double>(edges.size());
    double middle = 0.5 * (count - 1), mean = 0;
    for (std::size_t index = 0; index < edges.size(); ++index) {
        if (!std::isfinite(edges[index]))
            throw meas::Error("edge " + std::to_string(index) + " is not a number");
        mean += (edges[index] - edges[0]) / count;
    }
    double covariance = 0, variance = 0;
    for (std::size_t index = 0; index < edges.size(); ++index) {
        double offset = static_cast<double>(index) - middle;
        covariance += offset * (edges[index] - edges[0] - mean);
        variance += offset * offset;
    }
    return meas::time_interval_error(edges, covariance / variance);
}

std::vector<double> coherent_tie(const std::vector<double>& tie, std::size_t span)
{
    if (span < 1)
        throw meas::Error("the modulation period must span at least one edge");
    std::size_t periods = tie.size() / span;
    if (periods < 2)
        throw meas::Error("the coherent average needs two modulation periods of " + std::to_string(span) +
                          " edges, found " + std::to_string(tie.size()) + " edges");
    std::vector<double> average(span, 0.0);
    for (std::size_t index = 0; index < periods * span; ++index) {
        if (!std::isfinite(tie[index]))
            throw meas::Error("time interval error " + std::to_string(index) + " is not a number");
        average[index % span] += tie[index];
    }
    for (double& value : average)
        value /= static_cast<double>(periods);
    return average;
}

double peak_to_peak(const std::vector<double>& values)
{
    if (values.empty())
        throw meas::Error("peak to peak of no values");
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

}  // namespace model
