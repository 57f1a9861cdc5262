#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "engine.h"
#include "jitter.h"
#include "ripple.h"

namespace model {

using Figures = std::vector<std::pair<std::string, double>>;

// --name value pairs after the mode
class Arguments {
public:
    Arguments(const std::vector<std::string>& words, const std::vector<std::string>& known);

    bool has(const std::string& name) const { return values_.count(name) != 0; }
    const std::string& text(const std::string& name) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long whole(const std::string& name, long fallback) const;

private:
    std::map<std::string, std::string> values_;
};

// register values of the step run, product values unless overridden
Registers registers_from(const Arguments& arguments);
const std::vector<std::string>& register_options();

int n_select(int divide);

// band nearest mid fine for a frequency, and the word in 1/1024 u
std::pair<int, std::uint32_t> preset_for(const Parameters& parameters, double target);

// a loop with its own Verilated logic
struct Run {
    std::unique_ptr<Logic> logic;
    std::unique_ptr<Loop> loop;
};

Run make_run(const Parameters& parameters, const Settings& settings, std::uint64_t logic_seed);

// a cold start with seeded reference phase, prescaler and counter state,
// noise and flop values
Run cold_run(const Parameters& parameters, int divide, std::uint64_t seed);

// reset held for four cycles, then released at a falling reference edge;
// returns the release time
double release_reset(Loop& loop);

// cold start to lock; returns the cycle of lock, or -1 within the limit
long run_to_lock(Loop& loop, long limit);

// gear5_step -1 leaves the GEAR register at its reset value, else it is the
// register's gear-5 step code
// written, when given, replaces the product values of KI, GEAR, LOCK and CTRL after reset
Figures cold_starts(const Parameters& parameters, long starts, std::uint64_t seed, int gear5_step,
                    const Registers* written = nullptr);
// a seeded cold start at N, held in lock, then a ramp of the DCO's frequency by drift over cycles reference
// cycles at fixed codes and 1000 cycles more; figures are the worst |phase error| before the ramp and from it
// while lock holds, whether lock held, the drift reached when it first fell and the lock at the end
Figures temperature_ramp(const Parameters& parameters, int divide, double drift, long cycles, std::uint64_t seed);
// one cold start, every cycle written to a CSV file
Figures trace(const Parameters& parameters, int divide, std::uint64_t seed, long cycles, const std::string& series,
              const Registers* written = nullptr);
// curve, when not empty, receives L(f) of the run with every source and of each source's own run, which
// also holds the loop's noiseless pattern, and the sigma-delta's share; written works as for cold_starts in
// every locked run below
Figures jitter(const Parameters& parameters, int divide, int gear5_step, std::uint64_t seed, const std::string& curve,
               const Registers* written = nullptr);
Figures step(const Parameters& parameters, int divide, const Registers& registers, double phase_error, long cycles,
             const std::string& series);
Figures supply_step(const Parameters& parameters, int divide, int gear5_step, std::uint64_t seed,
                    const Registers* written = nullptr);
// peak-to-peak time interval error at the spine ends for 7 mV of supply ripple, noise sources off, with the
// DCO's and the spine's shares and the loop's own without ripple; each figure is the worst end's. The DCO's
// relative frequency change per relative supply change at hz is response, or the parameter file's
// dco_pushing_100mhz when response is negative and hz is 100 MHz.
Figures ripple(const Parameters& parameters, int divide, const std::vector<Spine>& ends, std::uint64_t seed,
               const Registers* written = nullptr, double hz = 100e6, double response = -1);
// L(f) in dBc/Hz of each spectrum against offset, one column each, spectra on the same bins
void write_curves(const std::string& path, double carrier,
                  const std::vector<std::pair<std::string, const meas::Spectrum*>>& columns);

Figures compare(const std::string& model_csv, const std::string& transistor_csv);
Figures benchmark(const Parameters& parameters, long cycles);

// one column of a CSV file with a header line
std::vector<double> csv_column(const std::string& path, const std::string& name);

}  // namespace model
