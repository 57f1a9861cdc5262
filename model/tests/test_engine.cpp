#include <cmath>

#include "cases.h"
#include "check.h"
#include "runs.h"

using namespace model;

namespace {

const double ps = 1e-12;

Settings quiet()
{
    Settings settings;
    settings.white = false;
    settings.flicker = false;
    settings.detector_noise = false;
    return settings;
}

// a loop restarted in ACQUIRE, gear 3, at the nominal table's preset for 5 GHz, the divider placed at the
// given error; returns the first cycles
std::vector<Cycle> restarted(const Parameters& parameters, double error, int cycles)
{
    auto run = make_run(parameters, quiet(), 1);
    Registers registers;
    auto [band, word] = preset_for(parameters, 5e9);
    registers.start_band = band;
    registers.start_word = word;
    registers.start_gear = 3;
    registers.start_state = acquire_state;
    Loop& loop = *run.loop;
    release_reset(loop);
    loop.write(reg::start, registers.start_word_field());
    for (int count = 0; count < 100 && !loop.last().dco_running; ++count)
        loop.cycle();
    loop.write(reg::ctrl, registers.ctrl_word(true));
    for (int count = 0; count < 64 && loop.last().state != acquire_state; ++count)
        loop.cycle();
    loop.rephase(error);
    std::vector<Cycle> records;
    for (int count = 0; count < cycles; ++count)
        records.push_back(loop.cycle());
    return records;
}

Cycle first_decision(const Parameters& parameters, double error)
{
    return restarted(parameters, error, 1).front();
}

}  // namespace

TEST_CASE(preset_lies_in_the_band_nearest_mid_fine)
{
    auto parameters = cases::parameters("nominal");
    auto [band, word] = preset_for(parameters, 5e9);
    double units = word / 1024.0;
    CHECK(units > 16 && units < 48);
    CHECK(band > 0 && band < 31);
    CHECK_FAILS(preset_for(cases::parameters("beyond"), 6e9), "no band");
}

TEST_CASE(detector_sign_and_offset)
{
    // div late by 3 ps is late, early by 3 ps is early; the -0.2 ps offset moves the balance below zero
    auto parameters = cases::parameters("nominal");
    auto late = first_decision(parameters, 3 * ps);
    CHECK(late.have_phase);
    CHECK_NEAR(late.phase_error, 3 * ps, 0.01 * ps);
    CHECK(!late.early);
    auto early = first_decision(parameters, -3 * ps);
    CHECK_NEAR(early.phase_error, -3 * ps, 0.01 * ps);
    CHECK(early.early);
    CHECK(!first_decision(parameters, -0.1 * ps).early);
    CHECK(first_decision(parameters, -0.3 * ps).early);
}

TEST_CASE(stopped_dco_gives_no_phase)
{
    auto parameters = cases::parameters("no_bias");
    auto run = make_run(parameters, quiet(), 1);
    release_reset(*run.loop);
    for (int count = 0; count < 200; ++count) {
        auto record = run.loop->cycle();
        CHECK(!record.dco_running);
        CHECK(!record.have_phase);
        CHECK(!record.lock);
    }
    CHECK_FAILS(run.loop->rephase(1 * ps), "DCO is stopped");
}

TEST_CASE(divider_period_follows_the_table)
{
    // RESET holds band 16 at mid fine with no fraction, so div4_clk rises every four of its periods
    auto parameters = cases::parameters("nominal");
    auto run = make_run(parameters, quiet(), 1);
    std::vector<double> rises;
    run.loop->div4_rises = &rises;
    release_reset(*run.loop);
    for (int count = 0; count < 40; ++count)
        run.loop->cycle();
    CHECK(run.loop->last().state == reset_state);
    CHECK(run.loop->last().band == 16);
    CHECK(run.loop->last().fine == 32);
    CHECK(rises.size() > 20);
    if (rises.size() > 20)
        CHECK_NEAR((rises.back() - rises[rises.size() - 11]) / 10, 4 * parameters.period[16][32], 1e-18);
}

TEST_CASE(white_noise_sums_over_four_dco_cycles)
{
    // at fixed codes each div4_clk period carries four cycles of white jitter: 2 sigma, not sigma or 4 sigma
    auto parameters = cases::parameters("nominal");
    parameters.white_jitter = 0.5e-12;
    Settings settings = quiet();
    settings.white = true;
    auto run = make_run(parameters, settings, 1);
    std::vector<double> rises;
    run.loop->div4_rises = &rises;
    release_reset(*run.loop);
    for (int count = 0; count < 46; ++count)
        run.loop->cycle();
    CHECK(run.loop->last().state == reset_state);
    double total = 0, square = 0;
    int periods = 0;
    for (std::size_t index = rises.size() - 120; index < rises.size(); ++index) {
        double period = rises[index] - rises[index - 1] - 4 * parameters.period[16][32];
        total += period;
        square += period * period;
        ++periods;
    }
    double sigma = std::sqrt(square / periods - (total / periods) * (total / periods));
    CHECK(sigma > 0.8e-12);
    CHECK(sigma < 1.2e-12);
}

TEST_CASE(gear_3_slews_one_fine_unit_a_cycle)
{
    // late by 25 ps: after the first decision the DCO runs 1 u fast, so the divider gains 20 periods' worth of
    // that unit every reference cycle (1/64 u of integral a cycle adds 1.6 % a cycle)
    auto parameters = cases::parameters("nominal");
    auto [band, word] = preset_for(parameters, 5e9);
    double units = word / 1024.0;
    auto period = [&](double fine) {
        int low = static_cast<int>(fine);
        return parameters.period[band][low] + (fine - low) * (parameters.period[band][low + 1] - parameters.period[band][low]);
    };
    double slope = 20 * (period(units) - period(units + 1));
    auto records = restarted(parameters, 25 * ps, 5);
    CHECK_NEAR(records[0].phase_error, 25 * ps, 1e-16);
    for (int index = 1; index < 4; ++index) {
        CHECK(!records[static_cast<std::size_t>(index)].early);
        double step = records[static_cast<std::size_t>(index)].phase_error -
                      records[static_cast<std::size_t>(index + 1)].phase_error;
        CHECK(step > 0.97 * slope);
        CHECK(step < 1.12 * slope);
    }
}

TEST_CASE(supply_step_pushes_through_the_larger_pushing)
{
    // +7 mV on 0.7 V raises the frequency by pushing x 1 %, with the larger of the two pushing keys
    for (double dc : {0.031, 0.12}) {
        auto parameters = cases::parameters("nominal");
        parameters.pushing_dc = dc;
        auto run = make_run(parameters, quiet(), 1);
        std::vector<double> rises;
        run.loop->div4_rises = &rises;
        release_reset(*run.loop);
        for (int count = 0; count < 30; ++count)
            run.loop->cycle();
        run.loop->disturbance.step_time = run.loop->now();
        run.loop->disturbance.step_volts = 7e-3;
        run.loop->disturbance.step_edge = 1e-12;
        for (int count = 0; count < 10; ++count)
            run.loop->cycle();
        CHECK(run.loop->last().state == reset_state);
        double period = (rises.back() - rises[rises.size() - 11]) / 10;
        double pushing = std::max(dc, 0.066);
        CHECK_NEAR(4 * parameters.period[16][32] / period - 1, pushing * 0.01, pushing * 0.01 * 0.01);
    }
}

namespace {

// the open-loop override at the band with fine 20u, then 40u; the word change of each write is loaded at
// the band's rate
struct Overridden {
    WordChanges changes;
    std::vector<int> fines;
};

Overridden overridden(int band, bool wrong_capture, double capture_period = 1 / 1.75e9)
{
    auto parameters = cases::parameters("nominal");
    auto run = make_run(parameters, quiet(), 1);
    Loop& loop = *run.loop;
    release_reset(loop);
    for (int count = 0; count < 20 && !loop.last().dco_running; ++count)
        loop.cycle();
    loop.disturbance.wrong_capture = wrong_capture;
    loop.disturbance.capture_period = capture_period;
    Overridden result;
    for (std::uint32_t units : {20u, 40u}) {
        loop.write(reg::override_codes, 1u | static_cast<std::uint32_t>(band) << 1 | 1u << 6 | (units << 10) << 7);
        for (int count = 0; count < 6; ++count)
            result.fines.push_back(loop.cycle().fine);
    }
    result.changes = loop.word_changes();
    return result;
}

}  // namespace

TEST_CASE(word_change_at_a_fast_rate_is_captured_wrong)
{
    // band 31 runs div4_clk near 2.4 GHz and band 5 near 0.9 GHz, on either side of 1.75 GHz; both changes are
    // loaded at the band's rate, the faster one at fine 32u before the first write
    auto parameters = cases::parameters("nominal");
    for (int band : {31, 5}) {
        auto clean = overridden(band, false);
        auto disturbed = overridden(band, true);
        CHECK(clean.changes.loads == 2);
        CHECK(disturbed.changes.loads == 2);
        CHECK(clean.changes.wrong == 0);
        CHECK(disturbed.changes.wrong == (band == 31 ? 2 : 0));
        CHECK_NEAR(clean.changes.rate_max, 0.25 / parameters.period[band][32], 0.0025 / parameters.period[band][32]);

        // each wrong code holds for one reference cycle, and the loop's own codes return after it
        int differing = 0;
        for (std::size_t index = 0; index < clean.fines.size(); ++index)
            differing += clean.fines[index] != disturbed.fines[index] ? 1 : 0;
        CHECK(differing <= disturbed.changes.wrong);
        CHECK(differing >= (band == 31 ? 1 : 0));
        CHECK(disturbed.fines.back() == 40);
    }
}

TEST_CASE(wrong_capture_needs_a_positive_period)
{
    CHECK_FAILS(overridden(31, true, 0), "wrong-capture period");
    CHECK_FAILS(overridden(31, true, -1e-9), "wrong-capture period");
    auto off = overridden(31, false, 0);
    CHECK(off.changes.wrong == 0);
}
