#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "error.h"
#include "deskew.h"
#include "logic_bench.h"
#include "runs.h"
#include "table.h"

using namespace model;

namespace {

struct Mode {
    const char* name;
    const char* usage;
    std::vector<std::string> options;
    std::function<Figures(const Arguments&)> run;
};

int divide_of(const Arguments& arguments)
{
    long divide = arguments.whole("n", 20);
    n_select(static_cast<int>(divide));
    return static_cast<int>(divide);
}

std::uint64_t seed_of(const Arguments& arguments)
{
    long seed = arguments.whole("seed", 1);
    if (seed < 0)
        throw meas::Error("--seed must not be negative");
    return static_cast<std::uint64_t>(seed);
}

// one end as delay and sensitivity, or every end as its delays at vdd (1 - step) and vdd (1 + step)
std::vector<Spine> spine_ends(const Arguments& arguments)
{
    bool given = arguments.has("spine-delay-ps") || arguments.has("spine-sensitivity");
    bool measured = arguments.has("spine-ps") || arguments.has("supply-step");
    if (given == measured)
        throw meas::Error("give either --spine-delay-ps and --spine-sensitivity or --spine-ps and --supply-step");
    if (given)
        return {Spine{arguments.number("spine-delay-ps") * 1e-12, arguments.number("spine-sensitivity")}};

    std::vector<double> delays;
    std::istringstream list(arguments.text("spine-ps"));
    for (std::string field; std::getline(list, field, ',');) {
        double value = 0;
        if (!meas::parse_number(field, value))
            throw meas::Error("--spine-ps takes delays in ps separated by commas, not '" + arguments.text("spine-ps") +
                              "'");
        delays.push_back(value * 1e-12);
    }
    if (delays.empty() || delays.size() % 2 != 0)
        throw meas::Error("--spine-ps takes a low and a high delay for every end");
    std::vector<Spine> ends;
    for (std::size_t index = 0; index < delays.size(); index += 2)
        ends.push_back(spine_from(delays[index], delays[index + 1], arguments.number("supply-step")));
    return ends;
}

std::vector<std::string> with_registers(std::vector<std::string> names)
{
    names.insert(names.end(), register_options().begin(), register_options().end());
    return names;
}

// registers to write after reset, or none when only the product values and the separate gear-5 step are asked for
const Registers* written_registers(const Arguments& arguments, Registers& registers, bool step_apart)
{
    bool written = false;
    for (const auto& name : register_options())
        written = written || (arguments.has(name) && !(step_apart && name == "gear5-step"));
    registers = registers_from(arguments);
    return written ? &registers : nullptr;
}

const std::vector<Mode>& modes()
{
    static const std::vector<Mode> list = {
        {"cold", "--params P [--starts K] [--seed S] [--gear5-step 0..3] [register options as for step]",
         with_registers({"params", "starts", "seed"}),
         [](const Arguments& a) {
             Registers registers;
             const Registers* written = written_registers(a, registers, true);
             return cold_starts(read_parameters(a.text("params")), a.whole("starts", 300), seed_of(a),
                                static_cast<int>(a.whole("gear5-step", -1)), written);
         }},
        {"jitter",
         "--params P [--n 20] [--seed S] [--gear5-step 0..3] [--spectrum CSV] [register options as for step]",
         with_registers({"params", "n", "seed", "spectrum"}),
         [](const Arguments& a) {
             Registers registers;
             const Registers* written = written_registers(a, registers, true);
             return jitter(read_parameters(a.text("params")), divide_of(a), static_cast<int>(a.whole("gear5-step", -1)),
                           seed_of(a), a.has("spectrum") ? a.text("spectrum") : "", written);
         }},
        {"step",
         "--params P --n N --band B --word W --gear G --start-state 2|3 --phase-error-ps E --cycles C [--series CSV] "
         "[--ki-codes K1,..,K5] [--gear-min-cycles M] [--shift-threshold T] [--gear5-step S] [--lock-window W] "
         "[--lock-threshold T] [--loss-threshold T] [--acquire-limit C] [--auto-relock 0|1]",
         with_registers({"params", "n", "band", "word", "gear", "start-state", "phase-error-ps", "cycles", "series"}),
         [](const Arguments& a) {
             Registers registers = registers_from(a);
             registers.start_state = static_cast<int>(a.whole("start-state", acquire_state));
             if (registers.start_state != acquire_state && registers.start_state != track_state)
                 throw meas::Error("the step run starts in ACQUIRE or TRACK (--start-state 2 or 3)");
             long band = a.whole("band", -1);
             if (band < 0 || band > 31)
                 throw meas::Error("--band must lie in 0 to 31");
             double word = a.number("word");
             if (!(word >= 0 && word <= 63))
                 throw meas::Error("--word must lie in 0 to 63 u");
             long gear = a.whole("gear", 3);
             if (gear < 1 || gear > 5)
                 throw meas::Error("--gear must lie in 1 to 5");
             registers.start_band = static_cast<int>(band);
             registers.start_word = static_cast<std::uint32_t>(word * 1024 + 0.5);
             registers.start_gear = static_cast<int>(gear);
             return step(read_parameters(a.text("params")), divide_of(a), registers, a.number("phase-error-ps") * 1e-12,
                         a.whole("cycles", 60), a.has("series") ? a.text("series") : "");
         }},
        {"supply-step", "--params P [--n 20] [--seed S] [--gear5-step 0..3] [register options as for step]",
         with_registers({"params", "n", "seed"}),
         [](const Arguments& a) {
             Registers registers;
             const Registers* written = written_registers(a, registers, true);
             return supply_step(read_parameters(a.text("params")), divide_of(a),
                                static_cast<int>(a.whole("gear5-step", -1)), seed_of(a), written);
         }},
        {"ripple",
         "--params P (--spine-delay-ps D --spine-sensitivity S | --spine-ps LOW,HIGH[,LOW,HIGH..] --supply-step F) "
         "[--n 20] [--seed S] [--ripple-hz 100e6 --dco-response R] [register options as for step]",
         with_registers({"params", "n", "seed", "spine-delay-ps", "spine-sensitivity", "spine-ps", "supply-step",
                         "ripple-hz", "dco-response"}),
         [](const Arguments& a) {
             Registers registers;
             const Registers* written = written_registers(a, registers, false);
             double response = -1;
             if (a.has("dco-response")) {
                 response = a.number("dco-response");
                 if (!(response >= 0) || !std::isfinite(response))
                     throw meas::Error("--dco-response is a relative frequency change per relative supply change, "
                                       "not negative");
             }
             return ripple(read_parameters(a.text("params")), divide_of(a), spine_ends(a), seed_of(a), written,
                           a.number("ripple-hz", 100e6), response);
         }},
        {"ramp", "--params P --drift D [--n 20] [--seed S] [--ramp-cycles 10000]",
         {"params", "drift", "n", "seed", "ramp-cycles"},
         [](const Arguments& a) {
             return temperature_ramp(read_parameters(a.text("params")), divide_of(a), a.number("drift"),
                                     a.whole("ramp-cycles", 10000), seed_of(a));
         }},
        {"trace", "--params P --series CSV [--n 20] [--seed S] [--cycles 2000] [register options as for step]",
         with_registers({"params", "series", "n", "seed", "cycles"}),
         [](const Arguments& a) {
             bool written = false;
             for (const auto& name : register_options())
                 written = written || a.has(name);
             Registers registers = registers_from(a);
             return trace(read_parameters(a.text("params")), divide_of(a), seed_of(a), a.whole("cycles", 2000),
                          a.text("series"), written ? &registers : nullptr);
         }},
        {"compare", "--model A.csv --transistor B.csv", {"model", "transistor"},
         [](const Arguments& a) { return compare(a.text("model"), a.text("transistor")); }},
        {"bench", "[--cycles 1000000] [--params P]", {"cycles", "params"},
         [](const Arguments& a) {
             std::string path = a.has("params") ? a.text("params") : std::string(MODEL_CASE_DIR) + "/nominal.params";
             return benchmark(read_parameters(path), a.whole("cycles", 1000000));
         }},
        {"logic", "--cases DIR", {"cases"}, [](const Arguments& a) { return logic_bench(a.text("cases")); }},
        {"deskew", "--table CSV --offsets O0,O1 [--windows 300] [--drift-ps D] [--carry-fine 6] [--seed S] [--series CSV]",
         {"table", "offsets", "windows", "drift-ps", "carry-fine", "seed", "series"},
         [](const Arguments& a) {
             DeskewSettings settings;
             settings.comparator = parse_offsets(a.text("offsets"));
             settings.windows = a.whole("windows", 300);
             settings.drift_per_window = a.number("drift-ps", 0) * 1e-12;
             settings.carry_fine = static_cast<int>(a.whole("carry-fine", reset_carry_fine));
             if (settings.carry_fine < 0 || settings.carry_fine > fine_counts - 1)
                 throw meas::Error("--carry-fine must lie in 0 to 16");
             settings.seed = seed_of(a);
             return deskew_figures(read_spine_table(a.text("table")), settings, a.has("series") ? a.text("series") : "");
         }},
    };
    return list;
}

int usage()
{
    std::cerr << "usage: dart_model MODE OPTIONS\n";
    for (const auto& mode : modes())
        std::cerr << "  " << mode.name << " " << mode.usage << "\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2)
        return usage();
    std::string name = argv[1];
    for (const auto& mode : modes()) {
        if (name != mode.name)
            continue;
        try {
            Arguments arguments(std::vector<std::string>(argv + 2, argv + argc), mode.options);
            for (const auto& [figure, value] : mode.run(arguments))
                std::printf("%s = %.9g\n", figure.c_str(), value);
            return std::fflush(stdout) == 0 ? 0 : 1;
        } catch (const std::exception& error) {
            std::cerr << "dart_model " << name << ": " << error.what() << "\n";
            return 1;
        }
    }
    std::cerr << "dart_model: unknown mode '" << name << "'\n";
    return usage();
}
