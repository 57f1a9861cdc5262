#include <cmath>
#include <limits>

#include "cases.h"
#include "check.h"
#include "ripple.h"
#include "runs.h"

using namespace model;

namespace {

const double ps = 1e-12;
const double pi = 3.14159265358979323846;

// edges of a clock of the given period, with a sinusoidal phase of the given amplitude that turns once
// every span edges
std::vector<double> modulated(double period, double amplitude, std::size_t span, std::size_t count,
                              double start = 0)
{
    std::vector<double> edges;
    for (std::size_t index = 0; index < count; ++index)
        edges.push_back(start + static_cast<double>(index) * period +
                        amplitude * std::sin(2 * pi * static_cast<double>(index) / static_cast<double>(span)));
    return edges;
}

double figure(const Figures& figures, const std::string& name)
{
    for (const auto& [key, value] : figures)
        if (key == name)
            return value;
    check::expect(false, "no figure " + name, __FILE__, __LINE__);
    return std::numeric_limits<double>::quiet_NaN();
}

// the plan's spine: 150 ps at -1.2 %/%
const Spine plan_spine{150 * ps, -1.2};

// 7 mV at 100 MHz on 0.7 V
const double relative_peak = 7e-3 / 0.7;
const double omega = 2 * pi * 100e6;

}  // namespace

TEST_CASE(phase_modulation_reads_twice_its_amplitude)
{
    // 20 edges a turn put edges on both crests, so the peak to peak is twice the amplitude; over 5000 turns
    // the fitted line takes up under 0.04% of it
    auto tie = ripple_tie(modulated(400 * ps, 3 * ps, 20, 20 * 5000 + 1, 1.234e-6));
    CHECK_NEAR(peak_to_peak(tie), 6 * ps, 3e-3 * ps);
    CHECK(tie.size() == 20 * 5000 + 1);
    CHECK_NEAR(tie[5] - tie[15], 6 * ps, 3e-3 * ps);
}

TEST_CASE(frequency_offset_is_not_jitter)
{
    // 0.1% off the nominal period moves the last edge 40 ns from a nominal clock, and reads as nothing
    auto plain = ripple_tie(modulated(400.4 * ps, 0, 25, 25 * 4000 + 1));
    CHECK_NEAR(peak_to_peak(plain), 0, 1e-4 * ps);
    auto tie = ripple_tie(modulated(400.4 * ps, 2 * ps, 20, 20 * 5000 + 1));
    CHECK_NEAR(peak_to_peak(tie), 4 * ps, 3e-3 * ps);
}

TEST_CASE(coherent_part_keeps_the_ripple_alone)
{
    // a 23.25 MHz tone of 1 ps beside a 100 MHz one of 2 ps, edges at 2.5 GHz: the whole record reads
    // close to 6 ps, its average over the ripple's turns 4 ps
    std::vector<double> edges;
    for (std::size_t index = 0; index < 25 * 4000; ++index) {
        double time = static_cast<double>(index) * 400 * ps;
        edges.push_back(time + 2 * ps * std::sin(2 * pi * 100e6 * time) + 1 * ps * std::sin(2 * pi * 23.25e6 * time));
    }
    auto tie = ripple_tie(edges);
    CHECK(peak_to_peak(tie) > 5.8 * ps && peak_to_peak(tie) < 6.01 * ps);
    auto coherent = coherent_tie(tie, 25);
    CHECK(coherent.size() == 25);
    // 25 edges a turn miss the crests by at most 7.2 degrees
    CHECK(peak_to_peak(coherent) > 4 * ps * 0.99 && peak_to_peak(coherent) < 4.01 * ps);
}

TEST_CASE(peak_to_peak_takes_both_ends_in_either_order)
{
    CHECK_NEAR(peak_to_peak({1 * ps, -2 * ps, 3 * ps, 0}), 5 * ps, 1e-9 * ps);
    CHECK_NEAR(peak_to_peak({0, 3 * ps, -2 * ps, 1 * ps}), 5 * ps, 1e-9 * ps);
    CHECK_NEAR(peak_to_peak({-4 * ps}), 0, 0);
}

TEST_CASE(garbled_records_fail)
{
    CHECK_FAILS(ripple_tie({}), "three edges, found 0");
    CHECK_FAILS(ripple_tie({1e-9, 2e-9}), "three edges, found 2");
    auto edges = modulated(400 * ps, 0, 25, 100);
    edges[40] = std::numeric_limits<double>::quiet_NaN();
    CHECK_FAILS(ripple_tie(edges), "edge 40 is not a number");
    edges = modulated(400 * ps, 0, 25, 100);
    std::swap(edges[60], edges[61]);
    CHECK_FAILS(ripple_tie(edges), "does not follow");
    edges = modulated(400 * ps, 0, 25, 100);
    edges.erase(edges.begin() + 70);
    CHECK_FAILS(ripple_tie(edges), "half a period");
    CHECK_FAILS(coherent_tie(std::vector<double>(49, 0.0), 25), "found 49 edges");
    CHECK_FAILS(coherent_tie(std::vector<double>(100, 0.0), 0), "at least one edge");
    std::vector<double> tie(100, 0.0);
    tie[30] = std::numeric_limits<double>::infinity();
    CHECK_FAILS(coherent_tie(tie, 25), "30 is not a number");
    CHECK_FAILS(peak_to_peak({}), "no values");
}

TEST_CASE(spine_delay_falls_on_the_supply_crest)
{
    // vdd is read at the middle of the flight: a quarter turn after the start at the crest, three at the trough
    Ripple supply{0.7, 7e-3, 100e6, 1e-6};
    double crest = 1e-6 + 2.5e-9 - 75 * ps;
    double trough = 1e-6 + 7.5e-9 - 75 * ps;
    CHECK_NEAR(spine_end(crest, plan_spine, supply) - crest, 150 * ps * (1 - 0.012), 1e-6 * ps);
    CHECK_NEAR(spine_end(trough, plan_spine, supply) - trough, 150 * ps * (1 + 0.012), 1e-6 * ps);
    CHECK_NEAR(spine_end(0.5e-6, plan_spine, supply) - 0.5e-6, 150 * ps, 1e-9 * ps);
    CHECK_NEAR(supply.relative(1e-6 + 2.5e-9), 0.01, 1e-12);
    CHECK_NEAR(supply.relative(0.9e-6), 0, 0);
}

TEST_CASE(dco_runs_faster_on_the_supply_crest)
{
    // RESET holds fixed codes, so the DCO's own response shows without the loop
    auto parameters = cases::parameters("nominal");
    Settings settings;
    settings.white = false;
    settings.flicker = false;
    settings.detector_noise = false;
    auto run = make_run(parameters, settings, 1);
    Loop& loop = *run.loop;
    loop.disturbance.ripple_volts = 7e-3;
    loop.disturbance.ripple_hz = 100e6;
    loop.disturbance.ripple_start = 0;
    loop.disturbance.ripple_pushing = 0.3;
    std::vector<double> edges;
    loop.div2_rises = &edges;
    release_reset(loop);
    for (int count = 0; count < 44; ++count)
        loop.cycle();
    CHECK(loop.last().state == reset_state);
    CHECK(edges.size() > 200);

    double crest = 0, trough = 0;
    int crests = 0, troughs = 0;
    Ripple supply{parameters.vdd, 7e-3, 100e6, 0};
    for (std::size_t index = 1; index < edges.size(); ++index) {
        double level = supply.relative(0.5 * (edges[index] + edges[index - 1])) / relative_peak;
        if (level > 0.95) {
            crest += edges[index] - edges[index - 1];
            ++crests;
        } else if (level < -0.95) {
            trough += edges[index] - edges[index - 1];
            ++troughs;
        }
    }
    CHECK(crests > 10 && troughs > 10);
    double nominal = 2 * parameters.period[16][32];
    CHECK(crest / crests < nominal);
    CHECK(trough / troughs > nominal);
    // about 0.975 of the peak on average over |sin| above 0.95
    CHECK_NEAR((trough / troughs - crest / crests) / nominal, 2 * 0.3 * relative_peak * 0.975, 0.05 * 0.006);
}

TEST_CASE(spine_sensitivity_from_two_supplies)
{
    // 151.8 ps at 0.99 vdd and 148.2 ps at 1.01: 150 ps at -1.2 %/%, and the reverse order rises with vdd
    auto spine = spine_from(151.8 * ps, 148.2 * ps, 0.01);
    CHECK_NEAR(spine.delay, 150 * ps, 1e-9 * ps);
    CHECK_NEAR(spine.sensitivity, -1.2, 1e-9);
    CHECK_NEAR(spine_from(148.2 * ps, 151.8 * ps, 0.01).sensitivity, 1.2, 1e-9);
    CHECK_NEAR(spine_from(151.8 * ps, 148.2 * ps, 0.02).sensitivity, -0.6, 1e-9);
    CHECK_FAILS(spine_from(0, 148.2 * ps, 0.01), "positive times");
    CHECK_FAILS(spine_from(151.8 * ps, std::nan(""), 0.01), "positive times");
    CHECK_FAILS(spine_from(151.8 * ps, 148.2 * ps, 0), "supply step");
    CHECK_FAILS(spine_from(151.8 * ps, 148.2 * ps, std::nan("")), "supply step");
}

TEST_CASE(worst_end_is_taken_in_either_order)
{
    auto parameters = cases::parameters("nominal");
    Spine short_end{100 * ps, -0.5}, long_end{220 * ps, -1.2};
    auto first = ripple(parameters, 20, {long_end, short_end}, 1);
    auto second = ripple(parameters, 20, {short_end, long_end}, 1);
    auto alone = ripple(parameters, 20, {long_end}, 1);
    CHECK(figure(first, "ripple_end") == 0);
    CHECK(figure(second, "ripple_end") == 1);
    for (const char* name : {"ripple_total_ps", "ripple_total_spine_ps", "ripple_jitter_ps",
                             "ripple_spine_ps", "ripple_total_dco_ps"}) {
        CHECK_NEAR(figure(first, name), figure(alone, name), 1e-6);
        CHECK_NEAR(figure(second, name), figure(alone, name), 1e-6);
    }
    // 2 x 220 ps x 1.2% = 5.3 ps from the long end
    CHECK(figure(first, "ripple_spine_ps") > 0.98 * 5.28);
}

TEST_CASE(shares_follow_their_sources)
{
    // DCO 0.066 %/%: 2 x 0.066 x 1% / (2 pi 100 MHz) = 2.1 ps; spine 150 ps at 1.2 %/%: 3.6 ps. In lock the
    // loop takes up to a tenth of the DCO's share, and 25 edges a turn read at least 0.99 of a crest.
    auto parameters = cases::parameters("nominal");
    auto figures = ripple(parameters, 20, {plan_spine}, 1);
    double dco = figure(figures, "ripple_dco_ps"), spine = figure(figures, "ripple_spine_ps");
    double total = figure(figures, "ripple_jitter_ps");
    double dco_expected = 2 * 0.066 * relative_peak / omega / ps, spine_expected = 2 * 150 * 0.012;
    CHECK(dco > 0.85 * dco_expected && dco < 1.02 * dco_expected);
    CHECK(spine > 0.98 * spine_expected && spine < 1.02 * spine_expected);
    CHECK(spine > dco);
    CHECK(total > spine && total < dco + spine);
    LISTED_MISS(figure(figures, "ripple_loop_ps") < 0.1,
                "the loop's own pattern reads about 0.17 ps at the 1/32 u gear-5 step on this table");
    CHECK(figure(figures, "ripple_total_spine_ps") > figure(figures, "ripple_total_dco_ps"));
    for (const char* name : {"dco", "spine", "loop"})
        CHECK(figure(figures, std::string("ripple_total_") + name + "_ps") >=
              figure(figures, std::string("ripple_") + name + "_ps"));
    CHECK(figure(figures, "ripple_total_ps") >= figure(figures, "ripple_jitter_ps"));

    // a large DCO response against a small spine turns the order round
    parameters.pushing_100mhz = 0.3;
    figures = ripple(parameters, 20, {Spine{150 * ps, -0.2}}, 1);
    dco = figure(figures, "ripple_dco_ps");
    spine = figure(figures, "ripple_spine_ps");
    dco_expected = 2 * 0.3 * relative_peak / omega / ps;
    spine_expected = 2 * 150 * 0.002;
    CHECK(dco > 0.85 * dco_expected && dco < 1.02 * dco_expected);
    CHECK(spine > 0.9 * spine_expected && spine < 1.1 * spine_expected);
    CHECK(dco > spine);
    CHECK(figure(figures, "ripple_total_dco_ps") > figure(figures, "ripple_total_spine_ps"));
}

TEST_CASE(ripple_refuses_bad_inputs)
{
    auto parameters = cases::parameters("nominal");
    CHECK_FAILS(ripple(parameters, 20, {Spine{0, -1.2}}, 1), "positive time");
    CHECK_FAILS(ripple(parameters, 20, {Spine{std::nan(""), -1.2}}, 1), "positive time");
    CHECK_FAILS(ripple(parameters, 20, {Spine{150 * ps, std::nan("")}}, 1), "not a number");
    CHECK_FAILS(ripple(parameters, 18, {plan_spine}, 1), "not a ratio");
    CHECK_FAILS(ripple(parameters, 20, {}, 1), "at least one spine end");
    parameters.pushing_100mhz = std::nan("");
    CHECK_FAILS(ripple(parameters, 20, {plan_spine}, 1), "not a number");
}
