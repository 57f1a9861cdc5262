#include "check.h"
#include "table.h"

using meas::parse_table;
using meas::read_table;

namespace {

// the layout ngspice 45 writes under wr_singlescale and wr_vecnames
const char* ngspice_text =
    " time            v(out)          v(vr)           i(v1)          \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 5.00000000e-14  3.50000000e-03  1.74129353e-05 -3.48258706e-06 \n"
    " 1.00000000e-13  7.00000000e-03  5.21521745e-05 -6.94784783e-06 \n";

}  // namespace

TEST_CASE(reads_ngspice_layout)
{
    auto table = parse_table(ngspice_text, "sample", {"v(vr)", "i(v1)"});
    CHECK(table.time.size() == 3);
    CHECK_NEAR(table.time[2], 1.0e-13, 1e-25);
    CHECK_NEAR(table.column("v(vr)")[1], 1.74129353e-05, 1e-15);
    CHECK_NEAR(table.column("i(v1)")[2], -6.94784783e-06, 1e-15);
    CHECK_FAILS(table.column("v(out)"), "was not read");
}

TEST_CASE(node_name_finds_its_voltage)
{
    auto table = parse_table(ngspice_text, "sample", {"out"});
    CHECK_NEAR(table.column("out")[1], 3.5e-3, 1e-15);
}

TEST_CASE(same_column_named_twice_is_read_once)
{
    auto table = parse_table(ngspice_text, "sample", {"v(out)", "v(out)"});
    CHECK(table.column("v(out)").size() == 3);
}

TEST_CASE(reads_every_column_when_none_named)
{
    auto table = parse_table(ngspice_text, "sample");
    CHECK(table.columns.size() == 3);
    CHECK_NEAR(table.column("v(out)")[2], 7.0e-3, 1e-15);
}

TEST_CASE(skips_blank_lines_and_takes_signed_numbers)
{
    auto table = parse_table("time a\n\n0 +1.5e-3\n  \n1e-12 -2\n\n", "sample", {"a"});
    CHECK(table.time.size() == 2);
    CHECK_NEAR(table.column("a")[0], 1.5e-3, 1e-18);
    CHECK_NEAR(table.column("a")[1], -2.0, 1e-15);
}

TEST_CASE(reads_a_file)
{
    std::string path = check::case_file("table_file.txt");
    check::write_file(path, ngspice_text);
    auto table = read_table(path, {"v(out)"});
    CHECK(table.time.size() == 3);
    CHECK_NEAR(table.column("v(out)")[2], 7.0e-3, 1e-15);
}

TEST_CASE(missing_file_fails)
{
    CHECK_FAILS(read_table(check::case_file("no_such_table.txt"), {"v(out)"}), "cannot open");
}

TEST_CASE(empty_file_or_folder_fails)
{
    std::string path = check::case_file("table_empty.txt");
    check::write_file(path, "");
    CHECK_FAILS(read_table(path, {"v(out)"}), "empty file");
    CHECK_FAILS(read_table(MEAS_CASE_DIR, {"v(out)"}), "not a file");
}

TEST_CASE(missing_column_fails)
{
    CHECK_FAILS(parse_table(ngspice_text, "sample", {"v(in)"}), "no column 'v(in)'");
    CHECK_FAILS(parse_table(ngspice_text, "sample", {"v1"}), "no column 'v1'");
}

TEST_CASE(repeated_column_fails)
{
    CHECK_FAILS(parse_table("time a a\n0 1 2\n", "sample", {"a"}), "more than once");
}

TEST_CASE(empty_table_fails)
{
    CHECK_FAILS(parse_table("", "sample", {"a"}), "empty file");
    CHECK_FAILS(parse_table("\n  \n", "sample", {"a"}), "empty file");
    CHECK_FAILS(parse_table(" time a\n", "sample", {"a"}), "no data rows");
}

TEST_CASE(header_without_time_fails)
{
    CHECK_FAILS(parse_table("0 1\n1e-12 2\n", "sample", {"a"}), "not 'time'");
    CHECK_FAILS(parse_table("v(a) time\n0 1\n", "sample", {"v(a)"}), "not 'time'");
}

TEST_CASE(garbled_row_fails)
{
    CHECK_FAILS(parse_table("time a\n0 1\n1e-12 0.3x\n", "sample", {"a"}), "line 3: '0.3x' is not a number");
    CHECK_FAILS(parse_table("time a\n0 1\n1e-12 1n\n", "sample", {"a"}), "not a number");
    CHECK_FAILS(parse_table("time a\n0 nan\n", "sample", {"a"}), "not a number");
    CHECK_FAILS(parse_table("time a\n0 inf\n", "sample", {"a"}), "not a number");
    CHECK_FAILS(parse_table("time a\n0 +-1\n", "sample", {"a"}), "not a number");
}

TEST_CASE(short_or_long_row_fails)
{
    CHECK_FAILS(parse_table("time a b\n0 1 2\n1e-12 1\n", "sample", {"a"}), "line 3: 2 values, expected 3");
    CHECK_FAILS(parse_table("time a\n0 1\n1e-12 1 2\n", "sample", {"a"}), "3 values, expected 2");
}

TEST_CASE(time_going_back_fails)
{
    CHECK_FAILS(parse_table("time a\n0 1\n2e-12 1\n1e-12 1\n", "sample", {"a"}), "line 4: time");
    CHECK_FAILS(parse_table("time a\n0 1\n2e-12 1\n1e-12 1\n", "sample", {"a"}), "goes back");
}

TEST_CASE(repeated_time_keeps_the_later_row)
{
    auto table = parse_table("time a\n0 1\n1e-12 2\n1e-12 3\n2e-12 4\n", "sample", {"a"});
    CHECK(table.time.size() == 3);
    CHECK_NEAR(table.column("a")[1], 3.0, 0);
    CHECK_NEAR(table.column("a")[2], 4.0, 0);
}

TEST_CASE(plain_numbers_only)
{
    double value = 0;
    CHECK(meas::parse_number("1e-9", value) && value == 1e-9);
    CHECK(meas::parse_number("+0.35", value) && value == 0.35);
    CHECK(meas::parse_number("-2.5E+3", value) && value == -2500.0);
    CHECK(!meas::parse_number("1n", value));
    CHECK(!meas::parse_number("", value));
    CHECK(!meas::parse_number("+", value));
    CHECK(!meas::parse_number(" 1", value));
    CHECK(!meas::parse_number("1e999", value));
}
