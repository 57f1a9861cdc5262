#include <algorithm>
#include <cmath>

#include "check.h"
#include "edges.h"
#include "phase.h"
#include "synthetic.h"

using meas::compare_step;
using meas::phase_track;
using meas::summarize_phase;

namespace {

const double ps = 1e-12;
const double ns = 1e-9;
const double ref_period = 4 * ns;

std::vector<double> reference(std::size_t count)
{
    return synthetic::uniform(1 * ns, ref_period, count);
}

// a 50 ps step slewed off at 7 ps a cycle, reversing at cycle 8
std::vector<double> step_response(double step, double slew)
{
    std::vector<double> error;
    for (int cycle = 0; cycle < 12; ++cycle)
        error.push_back(cycle < 9 ? step - slew * cycle : error.back() + (cycle % 2 ? slew : -slew));
    return error;
}

std::vector<double> plus(const std::vector<double>& series, double offset)
{
    std::vector<double> moved;
    for (double value : series)
        moved.push_back(value + offset);
    return moved;
}

std::vector<double> shifted(const std::vector<double>& edges, const std::vector<double>& errors)
{
    std::vector<double> moved;
    for (std::size_t index = 0; index < edges.size(); ++index)
        moved.push_back(edges[index] + errors[index % errors.size()]);
    return moved;
}

}  // namespace

TEST_CASE(late_divider_is_positive)
{
    auto ref = reference(31);
    auto summary = summarize_phase(phase_track(ref, shifted(ref, {5 * ps})), 20);
    CHECK(summary.cycles == 30);
    CHECK(summary.slips == 0);
    CHECK_NEAR(summary.mean, 5 * ps, 1e-18);
    CHECK_NEAR(summary.max_abs, 5 * ps, 1e-18);
    CHECK_NEAR(summary.first, 5 * ps, 1e-18);
}

TEST_CASE(early_divider_is_negative)
{
    auto ref = reference(31);
    auto summary = summarize_phase(phase_track(ref, shifted(ref, {-5 * ps})), 20);
    CHECK(summary.slips == 0);
    CHECK_NEAR(summary.mean, -5 * ps, 1e-18);
    CHECK_NEAR(summary.max_abs, 5 * ps, 1e-18);
    CHECK_NEAR(summary.first, -5 * ps, 1e-18);
}

TEST_CASE(from_waveforms)
{
    // 250 MHz reference and a divider 7 ps late with 25% duty, both with 15 ps ramps
    std::vector<double> ref_transitions, div_transitions;
    for (double rise : reference(12)) {
        ref_transitions.push_back(rise);
        ref_transitions.push_back(rise + 2 * ns);
        div_transitions.push_back(rise + 7 * ps);
        div_transitions.push_back(rise + 7 * ps + 1 * ns);
    }
    auto ref = synthetic::clock(ref_transitions, 50 * ns, 15 * ps);
    auto div = synthetic::clock(div_transitions, 50 * ns, 15 * ps);
    auto rises = [](const synthetic::Wave& wave) {
        return meas::crossings(wave.time, wave.value, synthetic::middle, meas::Edge::rise);
    };
    auto summary = summarize_phase(phase_track(rises(ref), rises(div)), 10);
    CHECK(summary.cycles == 11);
    CHECK(summary.slips == 0);
    CHECK_NEAR(summary.mean, 7 * ps, 1e-18);
}

TEST_CASE(mean_covers_only_the_last_cycles)
{
    auto ref = reference(31);
    std::vector<double> errors(30, 3 * ps);
    for (std::size_t index = 0; index < 10; ++index)
        errors[index] = 25 * ps - static_cast<double>(index) * 2 * ps;
    errors.push_back(0);
    auto summary = summarize_phase(phase_track(ref, shifted(ref, errors)), 20);
    CHECK_NEAR(summary.first, 25 * ps, 1e-18);
    CHECK_NEAR(summary.mean, 3 * ps, 1e-18);
    CHECK_NEAR(summary.max_abs, 3 * ps, 1e-18);
}

TEST_CASE(largest_magnitude_in_both_orders)
{
    auto ref = reference(31);
    for (auto pair : {std::vector<double>{3 * ps, -7 * ps}, std::vector<double>{-7 * ps, 3 * ps},
                      std::vector<double>{-3 * ps, 7 * ps}, std::vector<double>{7 * ps, -3 * ps}}) {
        auto summary = summarize_phase(phase_track(ref, shifted(ref, pair)), 20);
        double expected_mean = 0.5 * (pair[0] + pair[1]);
        CHECK_NEAR(summary.max_abs, 7 * ps, 1e-18);
        CHECK_NEAR(summary.mean, expected_mean, 1e-18);
        CHECK_NEAR(summary.first, pair[0], 1e-18);
    }
}

TEST_CASE(largest_magnitude_at_either_end_of_the_window)
{
    auto ref = reference(31);
    for (auto ends : {std::vector<double>{-9 * ps, 5 * ps}, std::vector<double>{5 * ps, -9 * ps}}) {
        std::vector<double> errors(31, 2 * ps);
        std::fill(errors.begin(), errors.begin() + 10, 30 * ps);
        errors[10] = ends[0];
        errors[29] = ends[1];
        auto summary = summarize_phase(phase_track(ref, shifted(ref, errors)), 20);
        CHECK_NEAR(summary.max_abs, 9 * ps, 1e-18);
        CHECK_NEAR(summary.mean, 1.6 * ps, 1e-18);
    }
}

TEST_CASE(error_is_to_the_nearest_divider_edge)
{
    auto ref = reference(11);
    CHECK_NEAR(phase_track(ref, shifted(ref, {1.5 * ns})).error[3], 1.5 * ns, 1e-18);
    CHECK_NEAR(phase_track(ref, shifted(ref, {2.5 * ns})).error[3], -1.5 * ns, 1e-18);
}

TEST_CASE(sign_changes_are_no_slip)
{
    // a locked bang-bang loop dithers early and late by a few ps
    auto ref = reference(31);
    auto track = phase_track(ref, shifted(ref, {4 * ps, -3 * ps, -3 * ps, 6 * ps, -1 * ps}));
    CHECK(track.slips == 0);
    CHECK_NEAR(track.error[1], -3 * ps, 1e-18);
    CHECK_NEAR(track.error[3], 6 * ps, 1e-18);
}

TEST_CASE(missing_divider_edge_slips)
{
    auto ref = reference(31);
    auto div = shifted(ref, {5 * ps});
    div.erase(div.begin() + 12);
    auto track = phase_track(ref, div);
    CHECK(track.slips == 1);
    CHECK_NEAR(std::fabs(track.error[12]), ref_period - 5 * ps, 1e-18);
    CHECK_NEAR(track.error[11], 5 * ps, 1e-18);
    CHECK_NEAR(track.error[13], 5 * ps, 1e-18);
}

TEST_CASE(extra_divider_edge_slips)
{
    auto ref = reference(31);
    auto div = shifted(ref, {-5 * ps});
    div.insert(div.begin() + 21, ref[20] + 1.5 * ns);
    auto track = phase_track(ref, div);
    CHECK(track.slips == 1);
    CHECK_NEAR(track.error[20], -5 * ps, 1e-18);
}

TEST_CASE(last_reference_edge_opens_no_cycle)
{
    // the divider edge that pairs with the last reference edge was never recorded
    auto ref = reference(21);
    auto div = shifted(ref, {5 * ps});
    div.pop_back();
    auto summary = summarize_phase(phase_track(ref, div), 20);
    CHECK(summary.cycles == 20);
    CHECK(summary.slips == 0);
    CHECK_NEAR(summary.mean, 5 * ps, 1e-18);
}

TEST_CASE(too_few_cycles_fail)
{
    auto ref = reference(20);
    auto track = phase_track(ref, shifted(ref, {5 * ps}));
    CHECK(track.error.size() == 19);
    CHECK_FAILS(summarize_phase(track, 20), "needs that many, found 19");
    CHECK_FAILS(summarize_phase(track, 0), "at least 1");
    CHECK_FAILS(phase_track({1 * ns}, {1 * ns}), "two reference rises");
    CHECK_FAILS(phase_track(ref, {}), "found none");
}

TEST_CASE(step_agreement_known_answer)
{
    auto transistor = step_response(50 * ps, 7 * ps);
    CHECK(transistor[7] > 0);
    CHECK(transistor[8] < 0);
    auto agreement = compare_step(plus(transistor, 2 * ps), transistor);
    CHECK(agreement.first_reversal == 8);
    CHECK(agreement.cycles == 10);
    CHECK_NEAR(agreement.error_pct, 4.0, 1e-9);
    CHECK_NEAR(compare_step(transistor, transistor).error_pct, 0, 1e-12);

    // cycles past the one after the reversal do not count
    auto late = transistor;
    late[10] += 40 * ps;
    late[11] -= 40 * ps;
    CHECK_NEAR(compare_step(late, transistor).error_pct, 0, 1e-12);
    late[9] += 10 * ps;
    CHECK_NEAR(compare_step(late, transistor).error_pct, 2.0, 1e-9);
}

TEST_CASE(step_agreement_negative_step)
{
    auto transistor = step_response(-50 * ps, -7 * ps);
    auto agreement = compare_step(plus(transistor, -1 * ps), transistor);
    CHECK(agreement.first_reversal == 8);
    CHECK_NEAR(agreement.error_pct, 2.0, 1e-9);
}

TEST_CASE(step_agreement_wrong_sign)
{
    // a model slewing the wrong way runs away from the step
    auto transistor = step_response(50 * ps, 7 * ps);
    std::vector<double> wrong;
    for (std::size_t index = 0; index < transistor.size(); ++index)
        wrong.push_back(50 * ps + 7 * ps * static_cast<double>(index));
    double total = 0;
    for (std::size_t index = 0; index < 10; ++index)
        total += std::fabs(wrong[index] - transistor[index]);
    auto agreement = compare_step(wrong, transistor);
    CHECK_NEAR(agreement.error_pct, 100 * total / 10 / (50 * ps), 1e-9);
    CHECK(agreement.error_pct > 100);

    // the model mirrored about zero
    CHECK(compare_step(plus(transistor, -100 * ps), transistor).error_pct > 150);
}

TEST_CASE(step_agreement_bad_series_fail)
{
    auto transistor = step_response(50 * ps, 7 * ps);
    CHECK_FAILS(compare_step(transistor, {}), "series is empty");
    CHECK_FAILS(compare_step(std::vector<double>(transistor.begin(), transistor.begin() + 9), transistor),
                "the comparison needs 10");
    CHECK_FAILS(compare_step(transistor, std::vector<double>(transistor.begin(), transistor.begin() + 9)),
                "one cycle short");
    CHECK_FAILS(compare_step(transistor, std::vector<double>(12, 5 * ps)), "never reverses");
    auto zero = transistor;
    zero[0] = 0;
    CHECK_FAILS(compare_step(transistor, zero), "starts at zero");
    auto broken = transistor;
    broken[3] = std::nan("");
    CHECK_FAILS(compare_step(broken, transistor), "model cycle 3");
    CHECK_FAILS(compare_step(transistor, broken), "transistor cycle 3");
}
