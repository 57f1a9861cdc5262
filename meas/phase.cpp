#include "phase.h"

#include <algorithm>
#include <cmath>
#include <string>

#include "edges.h"
#include "error.h"

namespace meas {

PhaseTrack phase_track(const std::vector<double>& ref_rises, const std::vector<double>& div_rises)
{
    if (ref_rises.size() < 2)
        throw Error("phase error needs two reference rises, found " + std::to_string(ref_rises.size()));
    if (div_rises.empty())
        throw Error("phase error needs a divider rise, found none");

    PhaseTrack track;
    for (std::size_t index = 0; index + 1 < ref_rises.size(); ++index) {
        double ref = ref_rises[index];

        // nearest divider rise
        auto after = std::lower_bound(div_rises.begin(), div_rises.end(), ref);
        double nearest = after == div_rises.end() ? div_rises.back() : *after;
        if (after != div_rises.begin() && after != div_rises.end() && ref - *(after - 1) < *after - ref)
            nearest = *(after - 1);

        track.time.push_back(ref);
        track.error.push_back(nearest - ref);

        // slip window from midpoint to midpoint
        double next = ref_rises[index + 1];
        double previous = index > 0 ? ref_rises[index - 1] : ref - (next - ref);
        if (count_between(div_rises, 0.5 * (previous + ref), 0.5 * (ref + next)) != 1)
            ++track.slips;
    }
    return track;
}

PhaseSummary summarize_phase(const PhaseTrack& track, std::size_t last)
{
    if (last == 0)
        throw Error("the number of cycles to average must be at least 1");
    if (track.error.size() < last)
        throw Error("phase error over the last " + std::to_string(last) + " cycles needs that many, found " +
                    std::to_string(track.error.size()));

    PhaseSummary summary;
    summary.cycles = track.error.size();
    summary.slips = track.slips;
    summary.first = track.error.front();
    double total = 0;
    for (std::size_t index = summary.cycles - last; index < summary.cycles; ++index) {
        total += track.error[index];
        summary.max_abs = std::max(summary.max_abs, std::fabs(track.error[index]));
    }
    summary.mean = total / static_cast<double>(last);
    return summary;
}

StepAgreement compare_step(const std::vector<double>& model, const std::vector<double>& transistor)
{
    if (transistor.empty())
        throw Error("the transistor series is empty");
    for (std::size_t index = 0; index < transistor.size(); ++index)
        if (!std::isfinite(transistor[index]))
            throw Error("transistor cycle " + std::to_string(index) + " holds a value that is not a number");
    const double step = transistor.front();
    if (step == 0)
        throw Error("the transistor series starts at zero phase error");

    StepAgreement agreement;
    for (std::size_t index = 1; index < transistor.size() && agreement.first_reversal == 0; ++index)
        if ((transistor[index] > 0) != (step > 0))
            agreement.first_reversal = index;
    if (agreement.first_reversal == 0)
        throw Error("the transistor phase error never reverses in " + std::to_string(transistor.size()) + " cycles");
    agreement.cycles = agreement.first_reversal + 2;
    if (transistor.size() < agreement.cycles)
        throw Error("the transistor series ends at its first reversal (cycle " +
                    std::to_string(agreement.first_reversal) + "), one cycle short");
    if (model.size() < agreement.cycles)
        throw Error("the model series has " + std::to_string(model.size()) + " cycles, the comparison needs " +
                    std::to_string(agreement.cycles));

    double total = 0;
    for (std::size_t index = 0; index < agreement.cycles; ++index) {
        if (!std::isfinite(model[index]))
            throw Error("model cycle " + std::to_string(index) + " holds a value that is not a number");
        total += std::fabs(model[index] - transistor[index]);
    }
    agreement.error_pct = 100 * total / static_cast<double>(agreement.cycles) / std::fabs(step);
    return agreement;
}

}  // namespace meas
