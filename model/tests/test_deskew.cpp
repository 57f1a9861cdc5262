#include <cmath>
#include <cstdio>
#include <limits>
#include <map>
#include <sstream>

#include "cases.h"
#include "check.h"
#include "cli.h"
#include "deskew.h"
#include "runs.h"

namespace {

constexpr double ps = 1e-12;

// B with 10 ps coarse and 1 ps fine steps, so a carry at the reset carry
// fine count of 6 keeps B's delay; A at 61.5 ps keeps every toggle point off
// a code
std::string linear_text(double a_ps = 61.5)
{
    std::ostringstream text;
    text << "# linear B path\nkind,coarse,fine,delay_ps\n";
    for (int coarse = 0; coarse < 16; ++coarse)
        text << "coarse," << coarse << ",0," << 10 * coarse << "\n";
    for (int fine = 0; fine < 17; ++fine)
        text << "fine,4," << fine << "," << fine << "\n";
    text << "a,0,0," << a_ps << "\n";
    return text.str();
}

// every code of B at 100 ps a coarse step and 1 ps a fine step
std::string full_text()
{
    std::ostringstream text;
    text << "kind,coarse,fine,delay_ps\na,0,0,50\n";
    for (int coarse = 0; coarse < 16; ++coarse)
        for (int fine = 0; fine < 17; ++fine)
            text << "b," << coarse << "," << fine << "," << 100 * coarse + fine << "\n";
    return text.str();
}

double residual(double offset0_ps, double offset1_ps, double a_ps = 61.5, double drift_ps = 0)
{
    model::DeskewSettings settings;
    settings.comparator = {offset0_ps * ps, offset1_ps * ps};
    settings.drift_per_window = drift_ps * ps;
    auto table = model::parse_spine_table(linear_text(a_ps), "linear");
    auto run = model::run_deskew(table, settings);
    CHECK(run.converged_window >= 0);
    CHECK(run.after.size() >= 10 * static_cast<std::size_t>(model::window_cycles));
    return model::worst_skew(run.after);
}

cli::Result run_cli(const std::string& arguments)
{
    return cli::run("deskew " + arguments);
}

}  // namespace

TEST_CASE(table_reads_split_rows)
{
    auto table = model::parse_spine_table(linear_text(), "linear");
    CHECK_NEAR(table.b[0][0], 0, 1e-18);
    CHECK_NEAR(table.b[7][3], 73 * ps, 1e-18);
    CHECK_NEAR(table.b[15][16], 166 * ps, 1e-18);
    CHECK_NEAR(table.a, 61.5 * ps, 1e-18);
    CHECK(table.a_coarse == 0 && table.a_fine == 0);
}

TEST_CASE(table_reads_every_code)
{
    auto table = model::parse_spine_table(full_text(), "full");
    CHECK_NEAR(table.b[3][8], 308 * ps, 1e-18);
    CHECK_NEAR(table.b[3][16], 316 * ps, 1e-18);
    CHECK_NEAR(table.b[15][0], 1500 * ps, 1e-18);
    CHECK_NEAR(table.b[15][16], 1516 * ps, 1e-18);
    CHECK_NEAR(table.a, 50 * ps, 1e-18);
}

// every one of the 272 codes is needed, and each must be a number
TEST_CASE(full_table_missing_or_garbled_fails)
{
    std::string good = full_text();
    std::string missing = good;
    missing.erase(missing.find("b,7,16,716\n"), 11);
    CHECK_FAILS(model::parse_spine_table(missing, "missing"), "271 of 272");
    std::string top = good;
    top.erase(top.find("b,15,16,1516\n"), 13);
    CHECK_FAILS(model::parse_spine_table(top, "top"), "271 of 272");
    std::string garbled = good;
    garbled.replace(garbled.find("b,7,12,712"), 10, "b,7,12,7l2");
    CHECK_FAILS(model::parse_spine_table(garbled, "garbled"), "not a number");
    std::string empty = good;
    empty.replace(empty.find("b,2,9,209"), 9, "b,2,9,");
    CHECK_FAILS(model::parse_spine_table(empty, "empty"), "not a number");
    CHECK_FAILS(model::parse_spine_table(good + "b,4,17,417\n", "range"), "not 0 to 16");
    CHECK_FAILS(model::parse_spine_table(good + "b,4,16,416\n", "twice"), "given twice");
}

TEST_CASE(bad_tables_fail)
{
    std::string good = linear_text();
    CHECK_FAILS(model::read_spine_table("/nonexistent/spine.csv"), "cannot read");
    CHECK_FAILS(model::parse_spine_table("", "empty"), "no table");
    CHECK_FAILS(model::parse_spine_table("kind,coarse,delay_ps\n", "header"), "header");
    std::string garbled = good;
    garbled.replace(garbled.find("coarse,3,0,30"), 13, "coarse,3,0,3x");
    CHECK_FAILS(model::parse_spine_table(garbled, "garbled"), "not a number");
    std::string missing = good;
    missing.erase(missing.find("coarse,9,0,90\n"), 14);
    CHECK_FAILS(model::parse_spine_table(missing, "missing"), "16 coarse rows");
    std::string fine_missing = good;
    fine_missing.erase(fine_missing.find("fine,4,16,16\n"), 13);
    CHECK_FAILS(model::parse_spine_table(fine_missing, "fine missing"), "17 fine rows");
    CHECK_FAILS(model::parse_spine_table(good + "fine,4,2,4\n", "twice"), "given twice");
    CHECK_FAILS(model::parse_spine_table(good + "a,0,0,61\n", "two a"), "exactly one row of kind a");
    CHECK_FAILS(model::parse_spine_table(good + "b,0,0,1\n", "mixed"), "mixed");
    CHECK_FAILS(model::parse_spine_table(good + "coarse,16,0,160\n", "range"), "not 0 to 15");
    CHECK_FAILS(model::parse_spine_table(good + "fine,4,17,17\n", "range"), "not 0 to 16");
    CHECK_FAILS(model::parse_spine_table(good + "fine,4,1\n", "short"), "4 fields");
    std::string partial = "kind,coarse,fine,delay_ps\na,4,0,50\nb,0,0,0\n";
    CHECK_FAILS(model::parse_spine_table(partial, "partial"), "1 of 272");
}

// the model's default carry count is the one pll_top's DESKEW resets to
TEST_CASE(carry_default_is_the_reset_value)
{
    model::Settings settings;
    settings.white = false;
    settings.flicker = false;
    settings.detector_noise = false;
    auto run = model::make_run(cases::parameters("nominal"), settings, 1);
    model::release_reset(*run.loop);
    std::uint32_t deskew = run.loop->read(model::reg::deskew);
    CHECK(!run.loop->last_error());
    CHECK((deskew >> 4 & 31) == static_cast<std::uint32_t>(model::reset_carry_fine));
    CHECK(model::DeskewSettings{}.carry_fine == model::reset_carry_fine);
    CHECK(model::DeskewLogic(1).carry_fine == model::reset_carry_fine);
}

TEST_CASE(worst_skew_keeps_sign)
{
    CHECK_NEAR(model::worst_skew({3 * ps, -5 * ps}), -5 * ps, 1e-18);
    CHECK_NEAR(model::worst_skew({-5 * ps, 3 * ps}), -5 * ps, 1e-18);
    CHECK_NEAR(model::worst_skew({5 * ps, -3 * ps}), 5 * ps, 1e-18);
    CHECK_NEAR(model::worst_skew({-3 * ps, 5 * ps}), 5 * ps, 1e-18);
    CHECK_FAILS(model::worst_skew({}), "no skew");
    CHECK_FAILS(model::worst_skew({1 * ps, std::numeric_limits<double>::quiet_NaN()}), "not finite");
}

// the held skew sits at the mean of the two offsets, within one 1 ps fine step
TEST_CASE(residual_is_the_offset_mean)
{
    CHECK_NEAR(residual(4, -2), 1 * ps, 1 * ps);
    CHECK_NEAR(residual(-2, 4), 1 * ps, 1 * ps);
    CHECK_NEAR(residual(8, 4), 6 * ps, 1 * ps);
    CHECK_NEAR(residual(4, 8), 6 * ps, 1 * ps);
    CHECK_NEAR(residual(-8, -4), -6 * ps, 1 * ps);
    CHECK_NEAR(residual(-4, -8), -6 * ps, 1 * ps);
}

// from far below and far above B's reset delay of 40 ps
TEST_CASE(residual_from_both_sides)
{
    CHECK_NEAR(residual(4, -2, 141.5), 1 * ps, 1 * ps);
    CHECK_NEAR(residual(4, -2, 7.5), 1 * ps, 1 * ps);
}

// a drift of 15 ps over the run reruns the search; the skew stays within an
// offset and a fine step
TEST_CASE(drift_reruns)
{
    model::DeskewSettings settings;
    settings.comparator = {4 * ps, -2 * ps};
    settings.drift_per_window = 0.05 * ps;
    auto table = model::parse_spine_table(linear_text(), "linear");
    auto run = model::run_deskew(table, settings);
    const auto& first = run.windows.at(static_cast<std::size_t>(run.converged_window));
    const auto& last = run.windows.back();
    int span = 17 - model::reset_carry_fine;
    int moved = (last.coarse * span + last.fine) - (first.coarse * span + first.fine);
    std::printf("drift: B moved %d positions after the load\n", moved);
    CHECK(moved >= 8 && moved <= 18);
    double worst = model::worst_skew(run.after);
    CHECK(std::fabs(worst) <= 5.5 * ps);
}

TEST_CASE(no_convergence_fails)
{
    model::DeskewSettings settings;
    settings.windows = 5;
    auto table = model::parse_spine_table(linear_text(141), "linear");
    CHECK_FAILS(model::run_deskew(table, settings), "no convergence");
}

TEST_CASE(command_prints_figures)
{
    std::string table = check::case_file("spine_linear.csv");
    check::write_file(table, linear_text());
    std::string series = check::case_file("spine_series.csv");
    auto result = run_cli("--table " + table + " --offsets 4,-2 --series " + series);
    CHECK(result.status == 0);
    CHECK(result.figures.count("skew_ps") == 1);
    CHECK_NEAR(result.figures["skew_signed_ps"], 1, 2);
    CHECK(result.figures["converged_window"] > 0);
    CHECK(result.figures["held_windows"] >= 10);

    std::string garbled = check::case_file("spine_garbled.csv");
    check::write_file(garbled, "kind,coarse,fine,delay_ps\ncoarse,0,0,zero\n");
    auto bad = run_cli("--table " + garbled + " --offsets 4,-2");
    CHECK(bad.status != 0);
    CHECK(bad.figures.empty());
    auto missing = run_cli("--table " + table + "_absent --offsets 4,-2");
    CHECK(missing.status != 0);
    CHECK(missing.figures.empty());
    auto offsets = run_cli("--table " + table + " --offsets 4");
    CHECK(offsets.status != 0);
}
