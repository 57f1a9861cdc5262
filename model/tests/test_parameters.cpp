#include <cmath>

#include "cases.h"
#include "check.h"
#include "parameters.h"

using model::parse_parameters;

TEST_CASE(nominal_table_reads)
{
    auto parameters = cases::parameters("nominal");
    CHECK(parameters.corner == "synthetic");
    CHECK_NEAR(parameters.vdd, 0.7, 1e-12);
    CHECK(parameters.bias_starts);
    CHECK_NEAR(parameters.bias_settle, 40e-9, 1e-15);
    CHECK_NEAR(parameters.detector_offset, -0.2e-12, 1e-18);
    CHECK_NEAR(parameters.dither_unit, 1.0, 1e-12);
    CHECK_NEAR(parameters.white_jitter, 0.14e-12, 1e-18);
    CHECK_NEAR(parameters.flicker_l1mhz_dbc, -92, 1e-9);
    CHECK_NEAR(parameters.period[0][0], 1 / 3.0e9, 1e-18);
    CHECK_NEAR(parameters.period[1][0], 1 / (3.0e9 * 1.035), 1e-18);

    // frequency rises with band and fine
    CHECK(parameters.period[0][63] < parameters.period[0][0]);
    CHECK(parameters.period[31][0] < parameters.period[30][0]);
}

TEST_CASE(header_processes_read)
{
    auto text = cases::text("nominal");
    CHECK(parse_parameters(text, "t").header_fm_variances.empty());
    std::string line = "dco_header_fm_variances = 5e-09," + std::string("0,0,0,0,0,0,0,6e-12,1.1e-11,8e-12,1e-11,0,") +
                       "0,0,0,0,0,0,0,1.7e-09,4e-11,0,0,2.5e-13\n";
    auto parameters = parse_parameters(text + line, "t");
    CHECK(parameters.header_fm_variances.size() == 25);
    CHECK_NEAR(parameters.header_fm_variances[0], 5e-9, 1e-21);
    CHECK_NEAR(parameters.header_fm_variances[20], 1.7e-9, 1e-21);
    CHECK_NEAR(parameters.header_fm_variances[24], 2.5e-13, 1e-25);

    CHECK_FAILS(parse_parameters(text + "dco_header_fm_variances = 1e-9,2e-9\n", "t"), "needs 25 variances");
    std::string zeros = "0,0,0,0,0,0,0,0,0,0,0,0";
    std::string key = "dco_header_fm_variances = ";
    CHECK_FAILS(parse_parameters(text + key + zeros + ",0," + zeros + ",\n", "t"), "needs 25");
    CHECK_FAILS(parse_parameters(text + key + zeros + ",-1e-9," + zeros + "\n", "t"), "'-1e-9' is not a variance");
    CHECK_FAILS(parse_parameters(text + key + zeros + ",x," + zeros + "\n", "t"), "'x' is not a variance");
    CHECK_FAILS(parse_parameters(text + key + zeros + ",," + zeros + "\n", "t"), "is not a variance");
    CHECK_FAILS(parse_parameters(text + line + line, "t"), "given twice");
}

TEST_CASE(dead_bias_reads)
{
    auto parameters = cases::parameters("no_bias");
    CHECK(!parameters.bias_starts);
}

TEST_CASE(comments_and_blank_lines_are_skipped)
{
    auto text = cases::replaced(cases::text("nominal"), "vdd_v", "\n   # a comment\nvdd_v = 0.665   # low supply\n");
    CHECK_NEAR(parse_parameters(text, "edited").vdd, 0.665, 1e-12);
}

TEST_CASE(missing_input_fails)
{
    auto text = cases::text("nominal");
    CHECK_FAILS(parse_parameters(cases::without(text, "detector_window_s"), "t"), "key 'detector_window_s' is missing");
    CHECK_FAILS(parse_parameters(cases::without(text, "dco_dither_unit"), "t"), "key 'dco_dither_unit' is missing");
    CHECK_FAILS(parse_parameters(cases::without(text, "period 17 33 "), "t"), "no period for band 17 fine 33");
    CHECK_FAILS(parse_parameters("", "t"), "is missing");
    CHECK_FAILS(model::read_parameters("/nonexistent/nokit.params"), "cannot open");
}

TEST_CASE(garbled_input_fails)
{
    auto text = cases::text("nominal");
    CHECK_FAILS(parse_parameters(cases::replaced(text, "vdd_v", "vdd_v = 0.7V"), "t"), "'0.7V' is not a positive number");
    CHECK_FAILS(parse_parameters(cases::replaced(text, "vdd_v", "vdd_v 0.7"), "t"), "cannot read");
    CHECK_FAILS(parse_parameters(cases::replaced(text, "dco_pushing_dc", "dco_pushing_dc = fast"), "t"), "not a number");
    CHECK_FAILS(parse_parameters(cases::replaced(text, "bias_settle_s", "bias_settle_s = never"), "t"), "'none'");
    CHECK_FAILS(parse_parameters(cases::replaced(text, "period 3 4 ", "period 3 4 2.1e-10x"), "t"), "not a positive number");
    CHECK_FAILS(parse_parameters(cases::replaced(text, "period 3 4 ", "period 3 4"), "t"), "BAND FINE SECONDS");
    CHECK_FAILS(parse_parameters(cases::replaced(text, "period 3 4 ", "period 32 4 2e-10"), "t"), "band must be 0 to 31");
    CHECK_FAILS(parse_parameters(cases::replaced(text, "period 3 4 ", "period 3 4 -2e-10"), "t"), "not a positive number");
    CHECK_FAILS(parse_parameters(text + "period 3 4 2e-10\n", "t"), "given twice");
    CHECK_FAILS(parse_parameters(text + "vdd_v = 0.7\n", "t"), "key 'vdd_v' given twice");
    CHECK_FAILS(parse_parameters(text + "dco_gain = 3\n", "t"), "unknown key 'dco_gain'");
    CHECK_FAILS(parse_parameters(text + "garbage\n", "t"), "cannot read 'garbage'");
}
