#include "check.h"
#include "options.h"

using meas::Options;

namespace {

const std::vector<std::string> required{"signal", "level"};
const std::vector<std::string> optional{"from", "last"};

Options parse(const std::vector<std::string>& arguments)
{
    return Options(arguments, required, optional);
}

}  // namespace

TEST_CASE(file_and_options_in_any_order)
{
    auto options = parse({"--signal", "v(out)", "wave.txt", "--level", "0.35", "--from", "-1e-9"});
    CHECK(options.file() == "wave.txt");
    CHECK(options.text("signal") == "v(out)");
    CHECK(options.number("level") == 0.35);
    CHECK(options.number("from", 0.0) == -1e-9);
    CHECK(options.count("last", 20) == 20);
    CHECK(!options.has("last"));
}

TEST_CASE(whole_numbers)
{
    CHECK(parse({"w", "--signal", "s", "--level", "1", "--last", "7"}).count("last", 20) == 7);
    for (const char* bad : {"0", "-3", "2.5", "x", "1e1"})
        CHECK_FAILS(parse({"w", "--signal", "s", "--level", "1", "--last", bad}).count("last", 20),
                    "positive whole number");
}

TEST_CASE(bad_numbers_fail)
{
    for (const char* bad : {"1n", "0.35V", "", "nan", "inf"})
        CHECK_FAILS(parse({"w", "--signal", "s", "--level", bad}).number("level"), "plain number");
}

TEST_CASE(unknown_option_fails)
{
    CHECK_FAILS(parse({"w", "--signal", "s", "--level", "1", "--to", "1"}), "unknown option --to");
    CHECK_FAILS(parse({"w", "--signal", "s", "--level", "1", "-x"}), "unknown option -x");
}

TEST_CASE(missing_value_fails)
{
    CHECK_FAILS(parse({"w", "--signal", "s", "--level"}), "--level needs a value");
    CHECK_FAILS(parse({"w", "--signal", "--level", "1"}), "--signal needs a value");
}

TEST_CASE(missing_required_option_fails)
{
    CHECK_FAILS(parse({"w", "--signal", "s"}), "--level is required");
}

TEST_CASE(file_count_must_be_one)
{
    CHECK_FAILS(parse({"--signal", "s", "--level", "1"}), "no waveform file");
    CHECK_FAILS(parse({"a", "b", "--signal", "s", "--level", "1"}), "unexpected argument 'b'");
}

TEST_CASE(repeated_option_fails)
{
    CHECK_FAILS(parse({"w", "--signal", "s", "--level", "1", "--level", "2"}), "given twice");
}
