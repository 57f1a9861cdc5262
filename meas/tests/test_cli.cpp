#include <fcntl.h>
#include <spawn.h>
#include <sys/wait.h>

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include "check.h"
#include "synthetic.h"
#include "table.h"

namespace {

const double ps = 1e-12;
const double ns = 1e-9;

struct Result {
    int status = -1;
    std::string out;
    std::string err;
    std::map<std::string, double> figures;
    bool well_formed = true;
};

std::vector<std::string> words(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> list;
    for (std::string word; stream >> word;)
        list.push_back(word);
    return list;
}

// every stdout line must read "name = number"
void parse_figures(Result& result)
{
    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        auto equals = line.find(" = ");
        double value = 0;
        if (equals == std::string::npos || equals == 0 || !meas::parse_number(line.substr(equals + 3), value) ||
            line.find_first_not_of("abcdefghijklmnopqrstuvwxyz_0123456789") != equals) {
            result.well_formed = false;
            continue;
        }
        result.figures[line.substr(0, equals)] = value;
    }
}

std::string read_text(const std::string& path)
{
    std::ifstream stream(path);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

// run measure without a shell, so that names such as v(out) need no quoting
Result run(const std::vector<std::string>& arguments)
{
    if (check::arguments().empty())
        throw std::runtime_error("the path of measure must be the first argument");
    static const std::string out_path = check::case_file("cli_stdout.txt");
    static const std::string err_path = check::case_file("cli_stderr.txt");

    std::vector<std::string> command{check::arguments()[0]};
    command.insert(command.end(), arguments.begin(), arguments.end());
    std::vector<char*> argv;
    for (auto& argument : command)
        argv.push_back(argument.data());
    argv.push_back(nullptr);

    posix_spawn_file_actions_t actions;
    posix_spawn_file_actions_init(&actions);
    posix_spawn_file_actions_addopen(&actions, 1, out_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    posix_spawn_file_actions_addopen(&actions, 2, err_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    pid_t child = 0;
    int spawned = posix_spawn(&child, argv[0], &actions, nullptr, argv.data(), environ);
    posix_spawn_file_actions_destroy(&actions);
    if (spawned != 0)
        throw std::runtime_error("cannot run " + command[0]);

    int status = 0;
    if (waitpid(child, &status, 0) != child)
        throw std::runtime_error("lost " + command[0]);

    Result result;
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.out = read_text(out_path);
    result.err = read_text(err_path);
    parse_figures(result);
    return result;
}

Result run(const std::string& command, const std::string& file, const std::string& options)
{
    std::vector<std::string> arguments{command, file};
    for (auto& word : words(options))
        arguments.push_back(word);
    return run(arguments);
}

// ref at 250 MHz, div late by a varying amount, out at 1 GHz with 40% duty, vr a slow ramp
const std::string& table_path()
{
    static const std::string path = [] {
        std::vector<double> ref, div, out;
        const double errors[] = {20 * ps, 10 * ps, -4 * ps, 6 * ps, -4 * ps, 6 * ps, 0};
        for (int cycle = 0; cycle < 7; ++cycle) {
            double rise = 1 * ns + cycle * 4 * ns;
            ref.insert(ref.end(), {rise, rise + 2 * ns});
            div.insert(div.end(), {rise + errors[cycle], rise + errors[cycle] + 1 * ns});
        }
        for (int cycle = 0; cycle < 29; ++cycle)
            out.insert(out.end(), {(0.5 + cycle) * ns, (0.9 + cycle) * ns});
        auto ramp = synthetic::sampled([](double t) { return 0.3 + 0.001 * t / ns; }, 0, 30 * ns, 1 * ns);

        std::string file = check::case_file("cli_table.txt");
        check::write_file(file, synthetic::table_text({"v(ref)", "v(div)", "v(out)", "v(vr)"},
                                                      {synthetic::clock(ref, 30 * ns), synthetic::clock(div, 30 * ns),
                                                       synthetic::clock(out, 30 * ns), ramp}));
        return file;
    }();
    return path;
}

Result on_table(const std::string& command, const std::string& options)
{
    return run(command, table_path(), options);
}

void check_failure(const Result& result, const std::string& text)
{
    CHECK(result.status == 1);
    CHECK(result.out.empty());
    CHECK(result.err.find(text) != std::string::npos);
    if (result.err.find(text) == std::string::npos)
        std::printf("    stderr: %s", result.err.c_str());
}

}  // namespace

TEST_CASE(freq_prints_its_figures)
{
    auto result = on_table("freq", "--signal v(out) --level 0.35 --from 2e-9 --to 12.1e-9");
    CHECK(result.status == 0);
    CHECK(result.well_formed);
    CHECK(result.err.empty());
    CHECK(result.figures.size() == 5);
    CHECK_NEAR(result.figures["cycles"], 9, 0);
    CHECK_NEAR(result.figures["period_s"], 1 * ns, 1e-17);
    CHECK_NEAR(result.figures["freq_hz"], 1e9, 10);
    CHECK_NEAR(result.figures["period_min_s"], 1 * ns, 1e-17);
    CHECK_NEAR(result.figures["period_max_s"], 1 * ns, 1e-17);
}

TEST_CASE(output_format)
{
    auto result = on_table("edges", "--signal ref --level 0.35 --edge fall --to 10e-9");
    CHECK(result.status == 0);
    CHECK(result.out == "count = 2\nedge_0 = 3e-09\nedge_1 = 7e-09\n");
}

TEST_CASE(edges_average_duty_delay_ratio_tone)
{
    auto edges = on_table("edges", "--signal v(ref) --level 0.35");
    CHECK(edges.status == 0 && edges.well_formed);
    CHECK_NEAR(edges.figures["count"], 7, 0);
    CHECK_NEAR(edges.figures["edge_0"], 1 * ns, 1e-17);
    CHECK_NEAR(edges.figures["edge_6"], 25 * ns, 1e-17);
    CHECK(edges.figures.count("edge_7") == 0);

    auto average = on_table("average", "--signal v(vr) --clock v(out) --level 0.35 --from 2e-9 --to 12.1e-9");
    CHECK(average.status == 0 && average.well_formed);
    CHECK_NEAR(average.figures["cycles"], 9, 0);
    CHECK_NEAR(average.figures["mean"], 0.3 + 0.001 * 7.0, 1e-8);
    CHECK_NEAR(average.figures["drift"], 0.001 * 5.0, 1e-8);

    auto duty = on_table("duty", "--signal v(out) --level 0.35 --from 2e-9");
    CHECK(duty.status == 0 && duty.well_formed);
    CHECK_NEAR(duty.figures["duty"], 0.4, 1e-7);

    auto delay = on_table("delay", "--trig v(ref) --trig-level 0.35 --trig-edge rise "
                                       "--targ v(div) --targ-level 0.35 --targ-edge rise --from 4e-9");
    CHECK(delay.status == 0 && delay.well_formed);
    CHECK_NEAR(delay.figures["delay_s"], 10 * ps, 1e-17);

    auto ratio = on_table("ratio", "--fast v(out) --slow v(ref) --level 0.35");
    CHECK(ratio.status == 0 && ratio.well_formed);
    CHECK_NEAR(ratio.figures["periods"], 6, 0);
    CHECK_NEAR(ratio.figures["ratio_min"], 4, 0);
    CHECK_NEAR(ratio.figures["ratio_max"], 4, 0);
    CHECK_NEAR(ratio.figures["ratio_mean"], 4, 0);

    auto tone = on_table("tone", "--signal v(out) --level 0.35 --tone-hz 1e8");
    CHECK(tone.status == 0 && tone.well_formed);
    CHECK_NEAR(tone.figures["cycles"], 28, 0);
    CHECK_NEAR(tone.figures["freq_hz"], 1e9, 10);
    CHECK(tone.figures.count("fm_rel_amp") == 1 && tone.figures["fm_rel_amp"] < 1e-6);
}

TEST_CASE(count_gives_zero_where_edges_fails)
{
    auto falls = on_table("count", "--signal ref --level 0.35 --edge fall --to 10e-9");
    CHECK(falls.status == 0 && falls.well_formed);
    CHECK_NEAR(falls.figures["count"], 2, 0);
    auto rises = on_table("count", "--signal ref --level 0.35 --edge rise --to 10e-9");
    CHECK_NEAR(rises.figures["count"], 3, 0);
    auto none = on_table("count", "--signal ref --level 5 --edge rise");
    CHECK(none.status == 0 && none.well_formed);
    CHECK_NEAR(none.figures["count"], 0, 0);
    check_failure(on_table("edges", "--signal ref --level 5"), "no crossing");
    check_failure(on_table("count", "--signal nowhere --level 0.35"), "nowhere");
}

TEST_CASE(phase_prints_figures_and_series)
{
    std::string series = check::case_file("cli_series.csv");
    std::filesystem::remove(series);
    auto result = on_table("phase", "--ref v(ref) --div v(div) --level 0.35 --last 4 --series " + series);
    CHECK(result.status == 0 && result.well_formed);
    CHECK_NEAR(result.figures["cycles"], 6, 0);
    CHECK_NEAR(result.figures["slips"], 0, 0);
    CHECK_NEAR(result.figures["phase_error_s"], 1 * ps, 1e-17);
    CHECK_NEAR(result.figures["phase_error_max_abs_s"], 6 * ps, 1e-17);
    CHECK_NEAR(result.figures["first_error_s"], 20 * ps, 1e-17);

    std::ifstream file(series);
    std::vector<std::string> lines;
    for (std::string line; std::getline(file, line);)
        lines.push_back(line);
    CHECK(lines.size() == 7);
    if (lines.size() == 7) {
        CHECK(lines[0] == "index,time_s,error_s");
        CHECK(lines[1] == "0,1e-09,2e-11");
        CHECK(lines[3] == "2,9e-09,-4e-12");
    }
}

TEST_CASE(phase_default_needs_twenty_cycles)
{
    std::string series = check::case_file("cli_series_short.csv");
    std::filesystem::remove(series);
    check_failure(on_table("phase", "--ref v(ref) --div v(div) --level 0.35 --series " + series),
                  "needs that many, found 6");
    CHECK(!std::filesystem::exists(series));
}

TEST_CASE(bad_input_fails)
{
    check_failure(run("freq", check::case_file("cli_missing.txt"), "--signal v(out) --level 0.35"),
                  "cannot open");
    check_failure(on_table("freq", "--signal v(nope) --level 0.35"), "no column 'v(nope)'");
    check_failure(on_table("freq", "--signal v(out) --level 0.35 --from 25e-9 --to 26.9e-9"),
                  "needs 2 whole cycles, found 1");
    check_failure(on_table("edges", "--signal v(out) --level 1.0"), "no crossing");
    check_failure(on_table("duty", "--signal v(out) --level 0.35 --from 2e-9 --to 1e-9"), "before --to");

    std::string garbled = check::case_file("cli_garbled.txt");
    check::write_file(garbled, " time v(out)\n 0 0\n 1e-9 0.7\n 2e-9 O.0\n 3e-9 0.7\n");
    check_failure(run("freq", garbled, "--signal v(out) --level 0.35"), "line 4: 'O.0' is not a number");

    std::string short_row = check::case_file("cli_short_row.txt");
    check::write_file(short_row, " time v(out) v(ref)\n 0 0 0\n 1e-9 0.7\n");
    check_failure(run("freq", short_row, "--signal v(out) --level 0.35"), "line 3: 2 values, expected 3");
}

TEST_CASE(bad_command_line_fails)
{
    check_failure(on_table("freq", "--signal v(out) --level 0.35 --edge rise"), "unknown option --edge");
    check_failure(on_table("freq", "--signal v(out) --level"), "--level needs a value");
    check_failure(on_table("freq", "--signal v(out)"), "--level is required");
    check_failure(on_table("freq", "--signal v(out) --level 350m"), "plain number");
    check_failure(on_table("edges", "--signal v(out) --level 0.35 --edge up"), "rise, fall or either");
    check_failure(on_table("jitter", "--signal v(out)"), "unknown command");
    check_failure(run(std::vector<std::string>{}), "usage");
}
