#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include "cases.h"
#include "check.h"
#include "cli.h"
#include "runs.h"

namespace {

using cli::Result;

Result run(const std::string& arguments)
{
    return cli::run(arguments);
}

void write_series(const std::string& path, const char* header, double scale)
{
    std::ofstream file(path);
    file << header << "\n";
    const double errors[] = {25, 21, 17, 13, 9, 5, 1, -2};
    for (int cycle = 0; cycle < 60; ++cycle) {
        double error = cycle < 8 ? errors[cycle] : (cycle / 2) % 2 ? 3 : -2;
        file << cycle << "," << cycle * 4e-9 << "," << error * scale * 1e-12 << "\n";
    }
}

}  // namespace

TEST_CASE(compare_reads_both_series)
{
    std::string model = check::case_file("cli_model.csv"), transistor = check::case_file("cli_transistor.csv");
    write_series(model, "cycle,time_s,phase_error_s", 1.5);
    write_series(transistor, "index,time_s,error_s", 1.0);
    auto result = run("compare --model " + model + " --transistor " + transistor);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["model_error_pct"], 100 * 0.5 * 95.0 / 9 / 25, 1e-6);
    CHECK_NEAR(result.figures["first_reversal"], 7, 1e-12);
    CHECK_NEAR(result.figures["compared_cycles"], 9, 1e-12);
    CHECK_NEAR(result.figures["model_error_peak_to_peak_pct"], 50, 1e-6);

    // swapped column names are refused
    CHECK(run("compare --model " + transistor + " --transistor " + model).status != 0);
}

TEST_CASE(step_starts_at_the_given_error)
{
    std::string params = std::string(MODEL_LOGIC_CASES) + "/nominal.params";
    auto result = run("step --params " + params +
                      " --n 20 --band 13 --word 41.17 --gear 3 --start-state 2 --phase-error-ps 25 --cycles 60");
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["first_error_ps"], 25, 1e-6);
    CHECK(result.figures.count("lock_cycle") == 1);
}

TEST_CASE(short_step_series_compare)
{
    std::string model = check::case_file("cli_short_model.csv"), transistor = check::case_file("cli_short.csv");
    std::ofstream(model) << "cycle,phase_error_s\n0,50e-12\n1,40e-12\n2,-8e-12\n3,2e-12\n";
    std::ofstream(transistor) << "index,error_s\n0,50e-12\n1,44e-12\n2,-4e-12\n3,4e-12\n";
    auto result = run("compare --model " + model + " --transistor " + transistor);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["model_error_pct"], 100 * 10.0 / 4 / 50, 1e-6);
    CHECK(result.figures.count("model_error_peak_to_peak_pct") == 0);

    std::ofstream(transistor) << "index,error_s\n0,50e-12\n1,44e-12\n2,-4e-12\n";
    CHECK(run("compare --model " + model + " --transistor " + transistor).status != 0);
    std::ofstream(transistor) << "index,error_s\n0,50e-12\n1,garbled\n2,-4e-12\n3,4e-12\n";
    CHECK(run("compare --model " + model + " --transistor " + transistor).status != 0);
}

TEST_CASE(step_starts_in_track)
{
    std::string params = std::string(MODEL_LOGIC_CASES) + "/nominal.params";
    std::string series = check::case_file("cli_track.csv");
    auto result = run("step --params " + params + " --n 20 --band 13 --word 41.17 --gear 3 --start-state 3"
                      " --gear-min-cycles 255 --phase-error-ps 50 --cycles 12 --series " + series);
    CHECK(result.status == 0);
    CHECK_NEAR(result.figures["first_error_ps"], 50, 1e-6);
    std::ifstream file(series);
    std::string line;
    int rows = 0;
    bool gear3 = true;
    std::getline(file, line);
    while (std::getline(file, line)) {
        ++rows;
        gear3 = gear3 && line.substr(line.rfind(',') + 1) == "3";
    }
    CHECK(rows == 12);
    CHECK(gear3);
    CHECK(run("step --params " + params + " --n 20 --band 13 --word 41 --start-state 4 --phase-error-ps 50"
              " --cycles 12").status != 0);
}

TEST_CASE(cold_starts_give_the_fastest_word_change)
{
    // the word changes only near the lock rate, and N = 24 locks div4_clk at 1.5 GHz
    std::string params = std::string(MODEL_LOGIC_CASES) + "/nominal.params";
    auto result = run("cold --params " + params + " --starts 1");
    CHECK(result.status == 0);
    CHECK(result.figures.count("word_change_max_ghz") == 1);
    CHECK(result.figures["word_change_max_ghz"] > 1.45);
    CHECK(result.figures["word_change_max_ghz"] < 1.75);
}

TEST_CASE(bad_commands_fail)
{
    std::string params = std::string(MODEL_LOGIC_CASES) + "/nominal.params";
    CHECK(run("").status != 0);
    CHECK(run("nokit").status != 0);
    CHECK(run("cold --starts 3").status != 0);
    CHECK(run("cold --params /nonexistent/nokit.params --starts 1").status != 0);
    CHECK(run("cold --params " + params + " --starts 1 --gear5-step 4").status != 0);
    CHECK(run("step --params " + params + " --n 21 --band 13 --word 41 --phase-error-ps 25").status != 0);
    CHECK(run("jitter --params " + params + " --n 20 --bogus 1").status != 0);
    std::string garbled = check::case_file("cli_garbled.params");
    check::write_file(garbled, cases::without(cases::text("nominal"), "period 5 5 "));
    CHECK(run("cold --params " + garbled + " --starts 1").status != 0);
}

TEST_CASE(jitter_prints_the_transfer_peak_in_db)
{
    // step code 1 keeps its old meaning of 1/8 u, four times the product's 1/32 u
    std::string params = std::string(MODEL_LOGIC_CASES) + "/nominal.params";
    auto product = run("jitter --params " + params + " --n 20");
    auto fast = run("jitter --params " + params + " --n 20 --gear5-step 1");
    CHECK(product.status == 0 && fast.status == 0);
    for (auto* result : {&product, &fast}) {
        CHECK(result->figures["transfer_peak"] > 1);
        CHECK_NEAR(result->figures["transfer_peak_db"], 20 * std::log10(result->figures["transfer_peak"]), 1e-6);
    }
    CHECK(fast.figures["bandwidth_mhz"] > 2.5 * product.figures["bandwidth_mhz"]);
}

TEST_CASE(jitter_spectrum_holds_each_source)
{
    std::string params = std::string(MODEL_LOGIC_CASES) + "/nominal.params";
    std::string path = check::case_file("cli_spectrum.csv");
    auto result = run("jitter --params " + params + " --n 20 --spectrum " + path);
    CHECK(result.status == 0);
    auto offsets = model::csv_column(path, "offset_hz");
    for (const char* name : {"phase_noise_dbc_hz", "dco_white_dbc_hz", "dco_flicker_dbc_hz", "detector_dbc_hz",
                             "noiseless_dbc_hz", "sigma_delta_dbc_hz"}) {
        auto column = model::csv_column(path, name);
        CHECK(column.size() == offsets.size());
    }

    // white noise alone sits above the noiseless loop well inside the loop bandwidth
    auto white = model::csv_column(path, "dco_white_dbc_hz"), quiet = model::csv_column(path, "noiseless_dbc_hz");
    double white_sum = 0, quiet_sum = 0;
    for (std::size_t bin = 0; bin < offsets.size(); ++bin)
        if (offsets[bin] > 100e3 && offsets[bin] < 1e6) {
            white_sum += std::pow(10.0, white[bin] / 10);
            quiet_sum += std::pow(10.0, quiet[bin] / 10);
        }
    CHECK(white_sum > quiet_sum);

    // at 6 GHz the bins are finer, so that the band still starts two bins up
    std::string fast = check::case_file("cli_spectrum_n24.csv");
    CHECK(run("jitter --params " + params + " --n 24 --spectrum " + fast).status == 0);
    auto fine = model::csv_column(fast, "offset_hz");
    CHECK(fine.front() < offsets.front() && fine.front() <= 5e3);
}

TEST_CASE(ramp_holds_at_no_drift_and_drops_at_a_jump)
{
    std::string params = std::string(MODEL_LOGIC_CASES) + "/nominal.params";
    auto still = run("ramp --params " + params + " --n 20 --drift 0 --seed 3");
    CHECK(still.status == 0);
    CHECK(still.figures["ramp_lock_held"] == 1);
    CHECK(still.figures["ramp_phase_max_ps"] < 20);

    // 20 % in ten cycles is far beyond what gear 5 follows
    auto jump = run("ramp --params " + params + " --n 20 --drift -0.2 --ramp-cycles 10 --seed 3");
    CHECK(jump.status == 0);
    CHECK(jump.figures["ramp_lock_held"] == 0);
    CHECK(jump.figures["ramp_drop_cycle"] >= 0);

    CHECK(run("ramp --params " + params + " --drift 0.6").status != 0);
    CHECK(run("ramp --params " + params + " --drift 0.01 --ramp-cycles 0").status != 0);
    CHECK(run("ramp --params " + params + " --drift x").status != 0);
    CHECK(run("ramp --params " + params).status != 0);
}
