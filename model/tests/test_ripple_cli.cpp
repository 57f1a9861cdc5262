#include <sys/wait.h>

#include <cstdio>
#include <map>
#include <sstream>

#include "cases.h"
#include "check.h"

namespace {

struct Result {
    int status = -1;
    std::map<std::string, double> figures;
};

// the program under test is the first argument; stderr is dropped
Result run(const std::string& arguments)
{
    Result result;
    std::string command = check::arguments().at(0) + " ripple --params " + MODEL_LOGIC_CASES + "/nominal.params " +
                          arguments + " 2>/dev/null";
    std::FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char line[512];
    while (std::fgets(line, sizeof line, pipe)) {
        std::istringstream words(line);
        std::string name, equals;
        double value = 0;
        if (words >> name >> equals >> value && equals == "=")
            result.figures[name] = value;
    }
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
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
