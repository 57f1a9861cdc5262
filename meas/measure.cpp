#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <utility>
#include <vector>

#include "clock.h"
#include "edges.h"
#include "error.h"
#include "options.h"
#include "phase.h"
#include "table.h"
#include "tone.h"

using namespace meas;

namespace {

using Figures = std::vector<std::pair<std::string, double>>;

struct Command {
    const char* name;
    const char* usage;
    std::vector<std::string> required;
    std::vector<std::string> optional;
    std::function<Figures(const Options&)> run;
};

Window window_of(const Options& options)
{
    Window window;
    window.from = options.number("from", window.from);
    window.to = options.number("to", window.to);
    if (!(window.from < window.to))
        throw Error("--from must come before --to");
    return window;
}

std::vector<double> rises_of(const Table& table, const std::string& signal, double level, const Window& window = {})
{
    return crossings(table.time, table.column(signal), level, Edge::rise, window);
}

Figures edges(const Options& options)
{
    std::string signal = options.text("signal");
    double level = options.number("level");
    Edge edge = parse_edge(options.has("edge") ? options.text("edge") : "rise");
    Table table = read_table(options.file(), {signal});

    auto found = crossings(table.time, table.column(signal), level, edge, window_of(options));
    if (found.empty())
        throw Error("no crossing of " + to_text(level) + " V on " + signal + " in the window");

    Figures figures{{"count", static_cast<double>(found.size())}};
    for (std::size_t index = 0; index < found.size(); ++index)
        figures.emplace_back("edge_" + std::to_string(index), found[index]);
    return figures;
}

// unlike edges, no crossing is an answer here
Figures count(const Options& options)
{
    std::string signal = options.text("signal");
    Edge edge = parse_edge(options.has("edge") ? options.text("edge") : "rise");
    Table table = read_table(options.file(), {signal});
    auto found = crossings(table.time, table.column(signal), options.number("level"), edge, window_of(options));
    return {{"count", static_cast<double>(found.size())}};
}

Figures freq(const Options& options)
{
    std::string signal = options.text("signal");
    Table table = read_table(options.file(), {signal});
    auto stats = period_stats(rises_of(table, signal, options.number("level"), window_of(options)));
    return {{"cycles", static_cast<double>(stats.cycles)},
            {"period_s", stats.period},
            {"freq_hz", stats.frequency},
            {"period_min_s", stats.period_min},
            {"period_max_s", stats.period_max}};
}

Figures average(const Options& options)
{
    std::string signal = options.text("signal");
    std::string clock = options.text("clock");
    Table table = read_table(options.file(), {signal, clock});
    auto result = cycle_mean(table.time, table.column(signal),
                             rises_of(table, clock, options.number("level"), window_of(options)));
    return {{"cycles", static_cast<double>(result.cycles)}, {"mean", result.mean}, {"drift", result.drift}};
}

Figures duty(const Options& options)
{
    std::string signal = options.text("signal");
    double level = options.number("level");
    Table table = read_table(options.file(), {signal});
    auto falls = crossings(table.time, table.column(signal), level, Edge::fall);
    auto result = duty_cycle(rises_of(table, signal, level, window_of(options)), falls);
    return {{"cycles", static_cast<double>(result.cycles)}, {"duty", result.duty}};
}

Figures delay(const Options& options)
{
    std::string trigger = options.text("trig");
    std::string target = options.text("targ");
    Window window;
    window.from = options.number("from", window.from);
    Table table = read_table(options.file(), {trigger, target});

    auto triggers = crossings(table.time, table.column(trigger), options.number("trig-level"),
                              parse_edge(options.text("trig-edge")), window);
    auto targets = crossings(table.time, table.column(target), options.number("targ-level"),
                             parse_edge(options.text("targ-edge")));
    return {{"delay_s", edge_delay(triggers, targets)}};
}

Figures ratio(const Options& options)
{
    std::string fast = options.text("fast");
    std::string slow = options.text("slow");
    double level = options.number("level");
    Table table = read_table(options.file(), {fast, slow});
    auto result = divider_ratio(rises_of(table, fast, level), rises_of(table, slow, level, window_of(options)));
    return {{"periods", static_cast<double>(result.periods)},
            {"ratio_min", result.min},
            {"ratio_max", result.max},
            {"ratio_mean", result.mean}};
}

Figures phase(const Options& options)
{
    std::string ref = options.text("ref");
    std::string div = options.text("div");
    double level = options.number("level");
    std::size_t last = options.count("last", 20);
    Window window;
    window.from = options.number("from", window.from);
    Table table = read_table(options.file(), {ref, div});

    auto track = phase_track(rises_of(table, ref, level, window), rises_of(table, div, level));
    auto summary = summarize_phase(track, last);

    if (options.has("series")) {
        const std::string& path = options.text("series");
        std::FILE* file = std::fopen(path.c_str(), "w");
        if (!file)
            throw Error("cannot write " + path);
        bool written = std::fprintf(file, "index,time_s,error_s\n") > 0;
        for (std::size_t index = 0; index < track.error.size(); ++index)
            written = written &&
                      std::fprintf(file, "%zu,%.9g,%.9g\n", index, track.time[index], track.error[index]) > 0;
        if (std::fclose(file) != 0 || !written)
            throw Error("cannot write " + path);
    }

    return {{"cycles", static_cast<double>(summary.cycles)},
            {"slips", static_cast<double>(summary.slips)},
            {"phase_error_s", summary.mean},
            {"phase_error_max_abs_s", summary.max_abs},
            {"first_error_s", summary.first}};
}

Figures tone(const Options& options)
{
    std::string signal = options.text("signal");
    Table table = read_table(options.file(), {signal});
    auto fit = tone_fit(rises_of(table, signal, options.number("level"), window_of(options)),
                        options.number("tone-hz"));
    return {{"cycles", static_cast<double>(fit.cycles)},
            {"freq_hz", fit.frequency},
            {"fm_rel_amp", fit.relative_amplitude}};
}

const std::vector<Command>& commands()
{
    static const std::vector<Command> list = {
        {"edges", "--signal S --level V [--edge rise|fall|either] [--from T] [--to T]",
         {"signal", "level"}, {"edge", "from", "to"}, edges},
        {"count", "--signal S --level V [--edge rise|fall|either] [--from T] [--to T]",
         {"signal", "level"}, {"edge", "from", "to"}, count},
        {"freq", "--signal S --level V [--from T] [--to T]",
         {"signal", "level"}, {"from", "to"}, freq},
        {"average", "--signal S --clock C --level V [--from T] [--to T]",
         {"signal", "clock", "level"}, {"from", "to"}, average},
        {"duty", "--signal S --level V [--from T] [--to T]",
         {"signal", "level"}, {"from", "to"}, duty},
        {"delay", "--trig S --trig-level V --trig-edge E --targ S --targ-level V --targ-edge E [--from T]",
         {"trig", "trig-level", "trig-edge", "targ", "targ-level", "targ-edge"}, {"from"}, delay},
        {"ratio", "--fast S --slow S --level V [--from T] [--to T]",
         {"fast", "slow", "level"}, {"from", "to"}, ratio},
        {"phase", "--ref S --div S --level V [--from T] [--last N] [--series CSV]",
         {"ref", "div", "level"}, {"from", "last", "series"}, phase},
        {"tone", "--signal S --level V --tone-hz F [--from T] [--to T]",
         {"signal", "level", "tone-hz"}, {"from", "to"}, tone},
    };
    return list;
}

void usage()
{
    std::fprintf(stderr, "usage:\n");
    for (const auto& command : commands())
        std::fprintf(stderr, "  measure %s FILE %s\n", command.name, command.usage);
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        usage();
        return 1;
    }

    std::string name = argv[1];
    for (const auto& command : commands()) {
        if (name != command.name)
            continue;
        try {
            Options options(std::vector<std::string>(argv + 2, argv + argc), command.required, command.optional);
            Figures figures = command.run(options);

            // print nothing unless every figure is a number
            for (const auto& [figure, value] : figures)
                if (!std::isfinite(value))
                    throw Error(figure + " is not finite");
            for (const auto& [figure, value] : figures)
                std::printf("%s = %.9g\n", figure.c_str(), value);
            return std::fflush(stdout) == 0 ? 0 : 1;
        } catch (const std::exception& error) {
            std::fprintf(stderr, "measure %s: %s\n", command.name, error.what());
            return 1;
        }
    }

    std::fprintf(stderr, "measure: unknown command '%s'\n", name.c_str());
    usage();
    return 1;
}
