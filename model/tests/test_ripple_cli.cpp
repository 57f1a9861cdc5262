#include <cstdio>
#include <map>
#include <sstream>

#include "cases.h"
#include "check.h"
#include "cli.h"

namespace {

// the ripple mode on the nominal parameters of the logic bench's cases
cli::Result run(const std::string& arguments)
{
    return cli::run(std::string("ripple --params ") + MODEL_LOGIC_CASES + "/nominal.params " + arguments);
}

}  // namespace

TEST_CASE(measured_ends_match_the_given_sensitivity)
{
    // 151.8 and 148.2 ps at 0.99 and 1.01 vdd are 150 ps at -1.2 %/%
    auto given = run("--spine-delay-ps 150 --spine-sensitivity -1.2");
    auto measured = run("--spine-ps 140,139,151.8,148.2 --supply-step 0.01");
    CHECK(given.status == 0);
    CHECK(measured.status == 0);
    CHECK(given.figures.count("ripple_total_ps") == 1);
    CHECK_NEAR(measured.figures["ripple_total_ps"], given.figures["ripple_total_ps"], 1e-6);
    CHECK_NEAR(measured.figures["ripple_spine_ps"], given.figures["ripple_spine_ps"], 1e-6);
    CHECK(measured.figures["ripple_end"] == 1);
}

TEST_CASE(spine_options_must_be_whole)
{
    CHECK(run("").status == 1);
    CHECK(run("--spine-delay-ps 150").status == 1);
    CHECK(run("--spine-delay-ps 150 --spine-sensitivity -1.2 --supply-step 0.01").status == 1);
    CHECK(run("--spine-ps 151.8 --supply-step 0.01").status == 1);
    CHECK(run("--spine-ps 151.8,148.2").status == 1);
    CHECK(run("--spine-ps 151.8,abc --supply-step 0.01").status == 1);
    CHECK(run("--spine-ps 151.8,,148.2 --supply-step 0.01").status == 1);
    CHECK(run("--spine-delay-ps 150 --spine-sensitivity x").status == 1);
    CHECK(run("--spine-ps 151.8,148.2 --supply-step 0").status == 1);
    CHECK(run("--spine-ps 151.8,148.2 --supply-step 0.01 --n 18").status == 1);
}

TEST_CASE(other_ripple_frequencies_need_the_dco_response)
{
    const std::string spine = "--spine-delay-ps 150 --spine-sensitivity -1.2 ";
    auto product = run(spine);
    auto named = run(spine + "--ripple-hz 100e6 --dco-response 0.05");
    CHECK(product.status == 0 && named.status == 0);
    CHECK_NEAR(named.figures["ripple_record_us"], 100, 1e-9);

    // 50 MHz puts 50 spine edges in a ripple period at N = 20, and the record keeps 100 us
    auto single = run(spine + "--ripple-hz 50e6 --dco-response 0.05");
    auto twice = run(spine + "--ripple-hz 50e6 --dco-response 0.1");
    auto none = run(spine + "--ripple-hz 50e6 --dco-response 0");
    CHECK(single.status == 0 && twice.status == 0 && none.status == 0);
    CHECK_NEAR(single.figures["ripple_record_us"], 100, 1e-9);
    double alone = single.figures["ripple_dco_ps"] - none.figures["ripple_dco_ps"];
    CHECK(alone > 0.05);
    CHECK_NEAR(twice.figures["ripple_dco_ps"] - none.figures["ripple_dco_ps"], 2 * alone, 0.2 * alone);
    CHECK_NEAR(single.figures["ripple_spine_ps"], none.figures["ripple_spine_ps"], 1e-9);

    CHECK(run(spine + "--ripple-hz 50e6").status == 1);
    CHECK(run(spine + "--ripple-hz 30e6 --dco-response 0.05").status == 1);
    CHECK(run(spine + "--ripple-hz 50e6 --dco-response -0.05").status == 1);
    CHECK(run(spine + "--ripple-hz 50e6 --dco-response x").status == 1);
    CHECK(run(spine + "--ripple-hz 0 --dco-response 0.05").status == 1);
}
