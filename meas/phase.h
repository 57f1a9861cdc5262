#pragma once

#include <cstddef>
#include <vector>

namespace meas {

// one entry per reference cycle [rise, next rise), whose error is the nearest
// divider rise minus the reference rise (positive when the divider is late)
struct PhaseTrack {
    std::vector<double> time;
    std::vector<double> error;
    std::size_t slips = 0;
};

struct PhaseSummary {
    std::size_t cycles = 0;
    std::size_t slips = 0;
    double mean = 0;
    double max_abs = 0;
    double first = 0;
};

// a cycle slips when other than exactly one divider rise lies within half a
// reference period of its reference rise. counting from rise to rise instead
// would call a locked bang-bang loop slipping whenever its error changes sign,
// and the last reference rise opens no cycle, because the divider rise that pairs
// with it may lie past the end of the table.
PhaseTrack phase_track(const std::vector<double>& ref_rises, const std::vector<double>& div_rises);

// mean and largest magnitude over the last cycles of the track
PhaseSummary summarize_phase(const PhaseTrack& track, std::size_t last);

struct StepAgreement {
    std::size_t first_reversal = 0;
    std::size_t cycles = 0;
    double error_pct = 0;
};

// 100 * mean |model - transistor| / |step| from the step to one cycle past the
// transistors' first reversal, where the error first has the other sign. the
// step is the transistor error at the first cycle.
StepAgreement compare_step(const std::vector<double>& model, const std::vector<double>& transistor);

}  // namespace meas
