#include "runs.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <iostream>
#include <sstream>

#include "error.h"
#include "jitter.h"
#include "phase.h"
#include "table.h"

namespace model {

namespace {

using meas::Error;

constexpr double pi = 3.14159265358979323846;
constexpr double reference_hz = 1 / reference_period;
constexpr long cold_limit_cycles = 5000;
constexpr int reset_cycles = 4;

// lock is judged false when the phase leaves 20 ps within 64 cycles of it
constexpr long false_lock_cycles = 64;
constexpr double false_lock_error = 20e-12;

// jitter record: 2^19 div4_clk rises, three half-overlapping segments of 2^18 (4.8 kHz bins at 5 GHz);
// at 6 GHz the segment doubles, so that the band still starts two bins up
constexpr std::size_t jitter_segment = std::size_t{1} << 18;
constexpr double band_low = 10e3;
constexpr double band_high = 125e6;
constexpr long settle_cycles = 2500;

// supply step
constexpr double step_volts = 7e-3;
constexpr double step_edge = 100e-9;
constexpr long step_before_cycles = 500;
constexpr long step_after_cycles = 2500;

// supply ripple, recorded over whole ripple periods
constexpr double ripple_volts = 7e-3;
constexpr double product_ripple_hz = 100e6;
// The loop's own noiseless phase wanders at about 25 kHz at tt, so the record holds 100 us to take in
// more than one of its turns.
constexpr double ripple_record = 100e-6;

// cycles held in lock before and after a temperature ramp
constexpr long ramp_hold_cycles = 1000;

// jitter transfer: reference modulation small against the limit cycle
constexpr double modulation = 1e-12;
constexpr long transfer_cycles = 10000;

double uniform(std::mt19937_64& random, double low, double high)
{
    return std::uniform_real_distribution<double>(low, high)(random);
}

int uniform_int(std::mt19937_64& random, int low, int high)
{
    return std::uniform_int_distribution<int>(low, high)(random);
}

void progress(const std::string& message)
{
    std::cerr << message << std::endl;
}

// N and any registers that differ from the product values, written after reset
void configure(Loop& loop, int divide, const Registers* written, int gear5_step)
{
    if (gear5_step < -1 || gear5_step > 3)
        throw Error("--gear5-step must lie in 0 to 3");
    Registers registers = written ? *written : Registers{};
    registers.n_sel = n_select(divide);
    if (gear5_step >= 0)
        registers.gear5_step = gear5_step;
    if (written) {
        loop.write(reg::ki, registers.ki_codes);
        loop.write(reg::lock, registers.lock_word());
    }
    if (written || registers.n_sel != Registers{}.n_sel)
        loop.write(reg::ctrl, registers.ctrl_word());
    if (written || gear5_step >= 0)
        loop.write(reg::gear, registers.gear_word());
}

// the loop at the product registers after a cold start, N written after reset
struct Locked {
    Run run;
    long lock_cycle = -1;
};

Locked lock_at(const Parameters& parameters, int divide, int gear5_step, Settings settings, std::uint64_t logic_seed,
               const Registers* written = nullptr)
{
    settings.carrier_hz = divide * reference_hz;
    Locked locked{make_run(parameters, settings, logic_seed), -1};
    Loop& loop = *locked.run.loop;
    release_reset(loop);
    configure(loop, divide, written, gear5_step);
    locked.lock_cycle = run_to_lock(loop, cold_limit_cycles);
    if (locked.lock_cycle < 0)
        throw Error("the loop did not lock at N = " + std::to_string(divide) + " within " +
                    std::to_string(cold_limit_cycles) + " cycles");
    return locked;
}

struct JitterRun {
    double rms = 0;
    double l1mhz = 0;
    meas::Spectrum spectrum;
    meas::Spectrum dither;
};

JitterRun jitter_run(const Parameters& parameters, int divide, int gear5_step, Settings settings,
                     std::uint64_t logic_seed, const Registers* written)
{
    auto locked = lock_at(parameters, divide, gear5_step, settings, logic_seed, written);
    Loop& loop = *locked.run.loop;
    for (long count = 0; count < settle_cycles; ++count)
        loop.cycle();

    double period = 4 / (divide * reference_hz);
    double rate = 1 / period;
    std::size_t segment = jitter_segment;
    while (rate / static_cast<double>(segment) > band_low / 2)
        segment *= 2;
    const std::size_t jitter_edges = 2 * segment;

    std::vector<double> rises, dither;
    rises.reserve(jitter_edges + 16);
    dither.reserve(jitter_edges + 16);
    loop.div4_rises = &rises;
    loop.dither_steps = &dither;
    while (rises.size() < jitter_edges) {
        auto cycle = loop.cycle();
        if (!cycle.lock)
            throw Error("lock dropped during the jitter record at " + std::to_string(cycle.time * 1e6) + " us");
    }
    rises.resize(jitter_edges);
    dither.resize(jitter_edges);

    auto spectrum = meas::tie_spectrum(meas::time_interval_error(rises, period), rate, segment);

    // the dither's own phase around its mean over the neighbouring 64 div4_clk cycles
    const std::size_t half = 32;
    std::vector<double> sums(dither.size() + 1, 0.0);
    for (std::size_t index = 0; index < dither.size(); ++index)
        sums[index + 1] = sums[index] + dither[index];
    std::vector<double> phase(dither.size(), 0.0);
    double accumulated = 0;
    for (std::size_t index = 0; index < dither.size(); ++index) {
        std::size_t low = index > half ? index - half : 0;
        std::size_t high = std::min(dither.size(), index + half);
        double local = (sums[high] - sums[low]) / static_cast<double>(high - low);
        accumulated += dither[index] - local;
        phase[index] = accumulated;
    }
    double mean = 0;
    for (double value : phase)
        mean += value;
    mean /= static_cast<double>(phase.size());
    for (double& value : phase)
        value -= mean;

    JitterRun result;
    result.spectrum = spectrum;
    result.rms = meas::integrated_jitter(spectrum, band_low, band_high);
    result.dither = meas::tie_spectrum(phase, rate, segment);
    result.l1mhz = meas::phase_noise_dbc(spectrum, divide * reference_hz, 1e6);
    return result;
}

// amplitude of the div4_clk phase at the modulation frequency over the reference's
double transfer(const Parameters& parameters, int divide, int gear5_step, double frequency, std::uint64_t seed,
                const Registers* written)
{
    Settings settings;
    settings.seed = seed;
    settings.modulation = modulation;
    settings.modulation_hz = frequency;
    auto locked = lock_at(parameters, divide, gear5_step, settings, seed, written);
    Loop& loop = *locked.run.loop;
    for (long count = 0; count < settle_cycles; ++count)
        loop.cycle();

    // div4_clk rises over whole modulation periods
    std::vector<double> rises;
    loop.div4_rises = &rises;
    long periods = std::max(1L, static_cast<long>(transfer_cycles * reference_period * frequency));
    long cycles = static_cast<long>(std::lround(periods / (frequency * reference_period)));
    for (long count = 0; count < cycles; ++count)
        loop.cycle();
    double period = 4 / (divide * reference_hz);
    auto tie = meas::time_interval_error(rises, period);
    double sine = 0, cosine = 0;
    for (std::size_t index = 0; index < rises.size(); ++index) {
        double angle = 2 * pi * frequency * rises[index];
        sine += tie[index] * std::sin(angle);
        cosine += tie[index] * std::cos(angle);
    }
    double amplitude = 2 * std::hypot(sine, cosine) / static_cast<double>(rises.size());
    return amplitude / modulation;
}

}  // namespace

void write_curves(const std::string& path, double carrier,
                  const std::vector<std::pair<std::string, const meas::Spectrum*>>& columns)
{
    if (columns.empty())
        throw Error("no spectrum to write to " + path);
    const meas::Spectrum& first = *columns.front().second;
    for (const auto& [name, spectrum] : columns)
        if (spectrum->density.size() != first.density.size() || spectrum->resolution != first.resolution)
            throw Error("the spectrum " + name + " lies on other bins than " + columns.front().first);
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw Error("cannot write " + path);
    bool printed = std::fprintf(file, "offset_hz") > 0;
    for (const auto& column : columns)
        printed = printed && std::fprintf(file, ",%s", column.first.c_str()) > 0;
    printed = printed && std::fprintf(file, "\n") > 0;
    for (std::size_t bin = 1; bin < first.density.size(); ++bin) {
        double offset = first.frequency[bin];
        printed = printed && std::fprintf(file, "%.9g", offset) > 0;
        for (const auto& column : columns)
            printed = printed && std::fprintf(file, ",%.6g", meas::phase_noise_dbc(*column.second, carrier, offset)) > 0;
        printed = printed && std::fprintf(file, "\n") > 0;
    }
    if (std::fclose(file) != 0 || !printed)
        throw Error("cannot write " + path);
}

std::pair<int, std::uint32_t> preset_for(const Parameters& parameters, double target)
{
    int best_band = -1;
    double best_fine = 0;
    for (int band = 0; band < band_count; ++band) {
        const auto& periods = parameters.period[band];
        double target_period = 1 / target;
        if (target_period > periods.front() || target_period < periods.back())
            continue;
        int fine = 0;
        while (fine < fine_count - 1 && periods[fine + 1] > target_period)
            ++fine;
        double fraction = (periods[fine] - target_period) / (periods[fine] - periods[fine + 1]);
        double units = fine + fraction;
        if (best_band < 0 || std::fabs(units - 31.5) < std::fabs(best_fine - 31.5)) {
            best_band = band;
            best_fine = units;
        }
    }
    if (best_band < 0)
        throw Error("no band of the table reaches " + std::to_string(target / 1e9) + " GHz");
    return {best_band, static_cast<std::uint32_t>(std::lround(best_fine * 1024))};
}

Arguments::Arguments(const std::vector<std::string>& words, const std::vector<std::string>& known)
{
    for (std::size_t index = 0; index < words.size(); ++index) {
        const std::string& word = words[index];
        if (word.size() < 3 || word.compare(0, 2, "--") != 0)
            throw Error("unexpected argument '" + word + "'");
        std::string name = word.substr(2);
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw Error("unknown option " + word);
        if (index + 1 >= words.size())
            throw Error("option " + word + " needs a value");
        if (!values_.emplace(name, words[++index]).second)
            throw Error("option " + word + " given twice");
    }
}

const std::string& Arguments::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw Error("option --" + name + " is required");
    return found->second;
}

double Arguments::number(const std::string& name) const
{
    double value = 0;
    if (!meas::parse_number(text(name), value))
        throw Error("option --" + name + " needs a plain number, not '" + text(name) + "'");
    return value;
}

double Arguments::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

long Arguments::whole(const std::string& name, long fallback) const
{
    if (!has(name))
        return fallback;
    double value = number(name);
    if (value != std::floor(value) || std::fabs(value) > 1e15)
        throw Error("option --" + name + " needs a whole number, not '" + text(name) + "'");
    return static_cast<long>(value);
}

const std::vector<std::string>& register_options()
{
    static const std::vector<std::string> names = {"ki-codes", "gear-min-cycles", "shift-threshold", "gear5-step",
                                                   "acquire-limit", "lock-window", "lock-threshold",
                                                   "loss-threshold", "auto-relock"};
    return names;
}

Registers registers_from(const Arguments& arguments)
{
    Registers registers;
    if (arguments.has("ki-codes")) {
        std::istringstream list(arguments.text("ki-codes"));
        std::uint32_t codes = 0;
        int gear = 0;
        for (std::string field; std::getline(list, field, ',');) {
            double code = 0;
            if (!meas::parse_number(field, code) || code != std::floor(code) || code < 0 || code > 15 || gear >= 5)
                throw Error("--ki-codes takes five codes 0 to 15, gear 1 first, not '" + arguments.text("ki-codes") + "'");
            codes |= static_cast<std::uint32_t>(code) << (4 * gear++);
        }
        if (gear != 5)
            throw Error("--ki-codes takes five codes, gear 1 first");
        registers.ki_codes = codes;
    }
    auto field = [&](const char* name, int& value, long top) {
        long given = arguments.whole(name, value);
        if (given < 0 || given > top)
            throw Error(std::string("--") + name + " must lie in 0 to " + std::to_string(top));
        value = static_cast<int>(given);
    };
    field("gear-min-cycles", registers.gear_min_cycles, 255);
    field("shift-threshold", registers.shift_threshold, 31);
    field("gear5-step", registers.gear5_step, 3);
    field("acquire-limit", registers.acquire_limit, 65535);
    field("lock-window", registers.lock_window, 64);
    field("lock-threshold", registers.lock_threshold, 127);
    field("loss-threshold", registers.loss_threshold, 127);
    int relock = registers.auto_relock ? 1 : 0;
    field("auto-relock", relock, 1);
    registers.auto_relock = relock != 0;
    return registers;
}

int n_select(int divide)
{
    if (divide == 16)
        return 0;
    if (divide == 20)
        return 1;
    if (divide == 24)
        return 2;
    throw Error("N = " + std::to_string(divide) + " is not a ratio of the counter (16, 20 or 24)");
}

Run cold_run(const Parameters& parameters, int divide, std::uint64_t seed)
{
    std::mt19937_64 random(seed);
    Settings settings;
    settings.seed = random();
    settings.carrier_hz = divide * reference_hz;
    settings.reference_start = uniform(random, 0.5e-9, 0.5e-9 + reference_period);
    settings.prescaler_phase = uniform_int(random, 1, 4);
    settings.counter_start = uniform_int(random, 0, divide / 4 - 1);
    return make_run(parameters, settings, random());
}

Run make_run(const Parameters& parameters, const Settings& settings, std::uint64_t logic_seed)
{
    Run run;
    run.logic = make_logic(logic_seed);
    run.loop = std::make_unique<Loop>(parameters, *run.logic, settings);
    return run;
}

double release_reset(Loop& loop)
{
    loop.set_reset(true);
    for (int count = 0; count < reset_cycles; ++count)
        loop.cycle();
    loop.set_reset(false);
    loop.cycle();
    return loop.now();
}

long run_to_lock(Loop& loop, long limit)
{
    for (long count = 0; count < limit; ++count)
        if (loop.cycle().lock)
            return count;
    return -1;
}

Figures cold_starts(const Parameters& parameters, long starts, std::uint64_t seed, int gear5_step,
                    const Registers* written)
{
    if (starts < 1)
        throw Error("--starts must be at least 1");
    const double limit_us = cold_limit_cycles * reference_period * 1e6;
    double worst = 0, total = 0, change_rate = 0;
    long unlocked = 0, failed = 0, false_locks = 0, count = 0;
    Figures per_divide;
    for (int divide : {16, 20, 24}) {
        double divide_worst = 0;
        for (long start = 0; start < starts; ++start) {
            auto run = cold_run(parameters, divide,
                                seed * 1000003u + static_cast<std::uint64_t>(divide) * 7919u +
                                    static_cast<std::uint64_t>(start));
            Loop& loop = *run.loop;
            double released = release_reset(loop);
            configure(loop, divide, written, gear5_step);

            double lock_us = limit_us;
            bool cal_fail = false;
            for (long cycle = 0; cycle < cold_limit_cycles; ++cycle) {
                auto record = loop.cycle();
                cal_fail = record.cal_fail;
                if (record.lock) {
                    lock_us = (record.time - released) * 1e6;
                    break;
                }
            }
            if (lock_us >= limit_us)
                ++unlocked;

            // a lock that rose while the phase was still slewing
            for (long cycle = 0; lock_us < limit_us && cycle < false_lock_cycles; ++cycle) {
                auto record = loop.cycle();
                if (record.lock && std::fabs(record.phase_error) > false_lock_error) {
                    ++false_locks;
                    break;
                }
            }
            failed += cal_fail ? 1 : 0;
            change_rate = std::max(change_rate, loop.word_changes().rate_max);
            worst = std::max(worst, lock_us);
            divide_worst = std::max(divide_worst, lock_us);
            total += lock_us;
            ++count;
        }
        progress("N = " + std::to_string(divide) + ": worst lock " + std::to_string(divide_worst) + " us");
        per_divide.emplace_back("lock_us_n" + std::to_string(divide), divide_worst);
    }
    Figures figures = {{"lock_us", worst}, {"lock_us_mean", total / static_cast<double>(count)},
                       {"unlocked", static_cast<double>(unlocked)}, {"cal_fail", static_cast<double>(failed)},
                       {"false_locks", static_cast<double>(false_locks)},
                       {"starts", static_cast<double>(count)}, {"limit_us", limit_us},
                       {"word_change_max_ghz", change_rate / 1e9}};
    figures.insert(figures.end(), per_divide.begin(), per_divide.end());
    return figures;
}

Figures temperature_ramp(const Parameters& parameters, int divide, double drift, long cycles, std::uint64_t seed)
{
    if (!(std::fabs(drift) < 0.5))
        throw Error("--drift is a relative frequency change below 0.5");
    if (cycles < 1)
        throw Error("--ramp-cycles must be at least 1");
    auto run = cold_run(parameters, divide, seed);
    Loop& loop = *run.loop;
    release_reset(loop);
    configure(loop, divide, nullptr, -1);
    long lock_cycle = run_to_lock(loop, cold_limit_cycles);
    if (lock_cycle < 0)
        throw Error("the loop did not lock at N = " + std::to_string(divide) + " within " +
                    std::to_string(cold_limit_cycles) + " cycles");

    // worst phase error while lock holds, the cycle where lock first fell and the lock at the end
    bool locked_at_end = true;
    auto hold = [&](long count, double& worst, long& dropped) {
        for (long index = 0; index < count; ++index) {
            auto record = loop.cycle();
            if (!record.lock && dropped < 0)
                dropped = index;
            if (dropped < 0)
                worst = std::max(worst, std::fabs(record.phase_error));
            locked_at_end = record.lock;
        }
    };
    double before = 0, during = 0;
    long dropped_before = -1, dropped = -1;
    hold(ramp_hold_cycles, before, dropped_before);
    loop.disturbance.ramp_start = loop.now();
    loop.disturbance.ramp_end = loop.now() + cycles * reference_period;
    loop.disturbance.ramp = drift;
    hold(cycles + ramp_hold_cycles, during, dropped);
    double reached = dropped < 0 ? drift : drift * std::min(1.0, static_cast<double>(dropped) / cycles);
    return {{"ramp_lock_held", dropped_before < 0 && dropped < 0 ? 1.0 : 0.0},
            {"ramp_phase_max_ps", during * 1e12},
            {"ramp_phase_before_max_ps", before * 1e12},
            {"ramp_drop_cycle", static_cast<double>(dropped)},
            {"ramp_drop_drift_pct", reached * 100},
            {"ramp_lock_at_end", locked_at_end ? 1.0 : 0.0},
            {"lock_cycle", static_cast<double>(lock_cycle)}};
}

Figures trace(const Parameters& parameters, int divide, std::uint64_t seed, long cycles, const std::string& series,
              const Registers* written)
{
    auto run = cold_run(parameters, divide, seed);
    Loop& loop = *run.loop;
    double released = release_reset(loop);
    configure(loop, divide, written, -1);
    std::FILE* file = std::fopen(series.c_str(), "w");
    if (!file)
        throw Error("cannot write " + series);
    bool printed = std::fprintf(file, "cycle,time_us,state,gear,band,fine,early,lock,cal_fail,phase_error_s\n") > 0;
    double lock_us = -1;
    for (long count = 0; count < cycles; ++count) {
        auto record = loop.cycle();
        if (record.lock && lock_us < 0)
            lock_us = (record.time - released) * 1e6;
        printed = printed && std::fprintf(file, "%ld,%.6f,%d,%d,%d,%d,%d,%d,%d,%.6g\n", count,
                                          (record.time - released) * 1e6, record.state, record.gear, record.band,
                                          record.fine, record.early ? 1 : 0, record.lock ? 1 : 0,
                                          record.cal_fail ? 1 : 0, record.have_phase ? record.phase_error : 0.0) > 0;
    }
    if (std::fclose(file) != 0 || !printed)
        throw Error("cannot write " + series);
    return {{"lock_us", lock_us}};
}

Figures jitter(const Parameters& parameters, int divide, int gear5_step, std::uint64_t seed, const std::string& curve,
               const Registers* written)
{
    n_select(divide);
    progress("jitter is an estimate from the noise keys of " + parameters.origin + ", with an ideal reference");
    auto with = [&](bool white, bool flicker, bool detector) {
        Settings settings;
        settings.seed = seed;
        settings.white = white;
        settings.flicker = flicker;
        settings.detector_noise = detector;
        return jitter_run(parameters, divide, gear5_step, settings, seed, written);
    };
    auto all = with(true, true, true);
    progress("every source: " + std::to_string(all.rms * 1e12) + " ps");
    auto quiet = with(false, false, false);
    auto white = with(true, false, false);
    auto flicker = with(false, true, false);
    auto detector = with(false, false, true);
    auto share = [&](const JitterRun& alone) {
        return std::sqrt(std::max(0.0, alone.rms * alone.rms - quiet.rms * quiet.rms));
    };

    // jitter transfer of a small reference modulation, -3 dB point above its peak
    std::vector<double> frequencies = {0.5e6, 1e6, 2e6, 3e6, 5e6, 7e6, 10e6, 14e6, 20e6, 28e6, 40e6, 56e6};
    std::vector<double> gains;
    for (double frequency : frequencies) {
        gains.push_back(transfer(parameters, divide, gear5_step, frequency, seed, written));
        progress("transfer at " + std::to_string(frequency / 1e6) + " MHz: " + std::to_string(gains.back()));
    }
    auto peak = static_cast<std::size_t>(std::max_element(gains.begin(), gains.end()) - gains.begin());
    double bandwidth = 0;
    const double half_power = std::sqrt(0.5);
    for (std::size_t index = peak + 1; index < gains.size(); ++index)
        if (gains[index] < half_power) {
            double low = std::log(frequencies[index - 1]), high = std::log(frequencies[index]);
            double fraction = (gains[index - 1] - half_power) / (gains[index - 1] - gains[index]);
            bandwidth = std::exp(low + fraction * (high - low));
            break;
        }
    if (bandwidth == 0)
        throw Error("the jitter transfer stays above -3 dB up to " + std::to_string(frequencies.back() / 1e6) + " MHz");

    // the dither's open-loop phase, high-passed by a first-order loop of that bandwidth
    meas::Spectrum dither = quiet.dither;
    for (std::size_t bin = 0; bin < dither.density.size(); ++bin) {
        double f = dither.frequency[bin];
        dither.density[bin] *= f * f / (f * f + bandwidth * bandwidth);
    }
    double sigma_delta = meas::integrated_jitter(dither, band_low, band_high);

    if (!curve.empty())
        write_curves(curve, divide * reference_hz,
                     {{"phase_noise_dbc_hz", &all.spectrum}, {"dco_white_dbc_hz", &white.spectrum},
                      {"dco_flicker_dbc_hz", &flicker.spectrum}, {"detector_dbc_hz", &detector.spectrum},
                      {"noiseless_dbc_hz", &quiet.spectrum}, {"sigma_delta_dbc_hz", &dither}});

    return {{"jitter_ps", all.rms * 1e12},
            {"jitter_dco_white_ps", share(white) * 1e12},
            {"jitter_dco_flicker_ps", share(flicker) * 1e12},
            {"jitter_detector_ps", share(detector) * 1e12},
            {"jitter_sigma_delta_ps", sigma_delta * 1e12},
            {"jitter_bang_bang_ps", std::sqrt(std::max(0.0, quiet.rms * quiet.rms - sigma_delta * sigma_delta)) * 1e12},
            {"jitter_noiseless_ps", quiet.rms * 1e12},
            {"phase_noise_1mhz_dbc", all.l1mhz},
            {"transfer_peak", gains[peak]},
            {"transfer_peak_db", 20 * std::log10(gains[peak])},
            {"bandwidth_mhz", bandwidth / 1e6}};
}

Figures step(const Parameters& parameters, int divide, const Registers& given, double phase_error, long cycles,
             const std::string& series)
{
    if (cycles < 2)
        throw Error("--cycles must be at least 2");
    if (given.start_state != acquire_state && given.start_state != track_state)
        throw Error("the step run starts in ACQUIRE (2) or TRACK (3)");
    Registers registers = given;
    registers.n_sel = n_select(divide);
    Settings settings;
    settings.carrier_hz = divide * reference_hz;
    settings.white = false;
    settings.flicker = false;
    settings.detector_noise = false;
    auto run = make_run(parameters, settings, 1);
    Loop& loop = *run.loop;

    release_reset(loop);
    loop.write(reg::ki, registers.ki_codes);
    loop.write(reg::gear, registers.gear_word());
    loop.write(reg::lock, registers.lock_word());
    loop.write(reg::ctrl, registers.ctrl_word());
    loop.write(reg::start, registers.start_word_field());
    for (long count = 0; !loop.last().dco_running; ++count) {
        if (count > 1000)
            throw Error("the DCO did not start within 1000 cycles of reset");
        loop.cycle();
    }

    // the first decision comes at the edge after the state shows the start state
    loop.write(reg::ctrl, registers.ctrl_word(true));
    long waited = 0;
    while (loop.last().state != registers.start_state) {
        if (++waited > 64)
            throw Error("the restart did not reach the start state within 64 cycles");
        loop.cycle();
    }
    loop.rephase(phase_error);

    std::vector<Cycle> records;
    for (long count = 0; count < cycles; ++count)
        records.push_back(loop.cycle());

    if (!series.empty()) {
        std::FILE* file = std::fopen(series.c_str(), "w");
        if (!file)
            throw Error("cannot write " + series);
        bool written = std::fprintf(file, "cycle,phase_error_s,lock,gear\n") > 0;
        for (const auto& record : records)
            written = written && std::fprintf(file, "%ld,%.9g,%d,%d\n", record.index - records.front().index,
                                              record.phase_error, record.lock ? 1 : 0, record.gear) > 0;
        if (std::fclose(file) != 0 || !written)
            throw Error("cannot write " + series);
    }

    long last = std::min(cycles, 20L);
    double total = 0, worst = 0;
    for (long index = cycles - last; index < cycles; ++index) {
        total += records[static_cast<std::size_t>(index)].phase_error;
        worst = std::max(worst, std::fabs(records[static_cast<std::size_t>(index)].phase_error));
    }
    long lock_cycle = -1;
    for (long index = 0; index < cycles; ++index)
        if (records[static_cast<std::size_t>(index)].lock) {
            lock_cycle = index;
            break;
        }
    return {{"phase_error_ps", total / static_cast<double>(last) * 1e12}, {"phase_error_max_ps", worst * 1e12},
            {"first_error_ps", records.front().phase_error * 1e12}, {"lock_cycle", static_cast<double>(lock_cycle)}};
}

Figures supply_step(const Parameters& parameters, int divide, int gear5_step, std::uint64_t seed,
                    const Registers* written)
{
    double worst = 0;
    bool held = true;
    for (double sign : {1.0, -1.0}) {
        Settings settings;
        settings.seed = seed;
        auto locked = lock_at(parameters, divide, gear5_step, settings, seed, written);
        Loop& loop = *locked.run.loop;
        for (long count = 0; count < settle_cycles; ++count)
            loop.cycle();
        double before = 0;
        for (long count = 0; count < step_before_cycles; ++count)
            before += loop.cycle().phase_error;
        before /= step_before_cycles;

        loop.disturbance.step_time = loop.now();
        loop.disturbance.step_volts = sign * step_volts;
        loop.disturbance.step_edge = step_edge;
        double excursion = 0;
        for (long count = 0; count < step_after_cycles; ++count) {
            auto record = loop.cycle();
            held = held && record.lock;
            excursion = std::max(excursion, std::fabs(record.phase_error - before));
        }
        progress((sign > 0 ? "+7 mV" : "-7 mV") + std::string(": excursion ") + std::to_string(excursion * 1e12) +
                 " ps, lock " + (held ? "held" : "dropped"));
        worst = std::max(worst, excursion);
    }
    return {{"step_lock_held", held ? 1.0 : 0.0}, {"step_excursion_ps", worst * 1e12}};
}

Figures ripple(const Parameters& parameters, int divide, const std::vector<Spine>& ends, std::uint64_t seed,
               const Registers* written, double ripple_hz, double response)
{
    n_select(divide);
    if (!(ripple_hz >= 1e5 && ripple_hz <= 1.25e9))
        throw Error("the ripple frequency must lie in 0.1 to 1250 MHz");
    if (std::isnan(response))
        throw Error("the DCO's supply response is not a number");
    if (response < 0 && ripple_hz != product_ripple_hz)
        throw Error("the parameter file holds the DCO's supply response at 100 MHz alone, so another ripple "
                    "frequency needs the response there");
    if (ends.empty())
        throw Error("the ripple run needs at least one spine end");
    for (const Spine& spine : ends) {
        if (!(spine.delay > 0) || !std::isfinite(spine.delay))
            throw Error("the spine's insertion delay must be a positive time");
        if (!std::isfinite(spine.sensitivity))
            throw Error("the spine's supply sensitivity is not a number");
    }
    if (!std::isfinite(parameters.pushing_100mhz))
        throw Error("the DCO's 100 MHz supply response is not a number");

    // a whole number of spine edges in each ripple period
    double per_period = divide * reference_hz / 2 / ripple_hz;
    auto span = static_cast<std::size_t>(std::lround(per_period));
    if (std::fabs(per_period - static_cast<double>(span)) > 1e-9)
        throw Error("the spine clock at N = " + std::to_string(divide) + " is no whole multiple of the ripple");

    // The loop's answer to the ripple repeats only when the reference edges fall at the same ripple phase
    // again (every 20 ns, two ripple periods), so the coherent average is taken over that span.
    std::size_t turns = 1;
    while (std::fabs(std::remainder(static_cast<double>(turns) * reference_hz / ripple_hz, 1.0)) > 1e-9)
        if (++turns > 100)
            throw Error("the reference and the ripple share no period within 100 ripple periods");
    span *= turns;
    long ripple_periods = std::max(std::lround(ripple_record * ripple_hz), 2 * static_cast<long>(turns));
    long recorded = ripple_periods - ripple_periods % static_cast<long>(turns);

    // The fit gives the size of the 100 MHz response alone, so the DCO is taken to follow the supply without
    // lag and to run faster at a higher supply. The static pushing is no guide to the sign, because the bias
    // takes it near zero at ff.
    double pushing = response >= 0 ? response : std::fabs(parameters.pushing_100mhz);
    progress("ripple: " + std::to_string(ripple_volts * 1e3) + " mV peak at " + std::to_string(ripple_hz / 1e6) +
             " MHz from lock, noise sources off; DCO response " + std::to_string(pushing) +
             " in phase with the supply");

    struct Record {
        std::vector<double> edges;
        Ripple supply;
    };
    auto div2_edges = [&](double dco_response) {
        Settings settings;
        settings.seed = seed;
        settings.white = false;
        settings.flicker = false;
        settings.detector_noise = false;
        auto locked = lock_at(parameters, divide, -1, settings, seed, written);
        Loop& loop = *locked.run.loop;
        Ripple supply{parameters.vdd, ripple_volts, ripple_hz, loop.now()};
        loop.disturbance.ripple_volts = supply.peak;
        loop.disturbance.ripple_hz = supply.hz;
        loop.disturbance.ripple_start = supply.start;
        loop.disturbance.ripple_pushing = dco_response;
        for (long count = 0; count < settle_cycles; ++count)
            if (!loop.cycle().lock)
                throw Error("lock dropped while the ripple settled");

        std::vector<double> edges;
        std::size_t wanted = static_cast<std::size_t>(recorded) / turns * span + 1;
        edges.reserve(wanted + 16);
        loop.div2_rises = &edges;
        while (edges.size() < wanted)
            if (!loop.cycle().lock)
                throw Error("lock dropped during the ripple record");
        edges.resize(wanted);
        return Record{edges, supply};
    };

    // peak to peak of the whole record and of its average over the ripple's turns
    auto end_tie = [&](const Record& record, const Spine& spine) {
        std::vector<double> edges = record.edges;
        for (double& edge : edges)
            edge = spine_end(edge, spine, record.supply);
        return ripple_tie(edges);
    };
    auto spread = [&](const Record& record, const Spine& spine) {
        auto tie = end_tie(record, spine);
        return std::make_pair(peak_to_peak(tie) * 1e12, peak_to_peak(coherent_tie(tie, span)) * 1e12);
    };

    // The spine's share is read on the loop without ripple, whose own pattern also repeats over the span, so
    // the same edges through a fixed delay are taken off and only the path's modulation is left. Its total
    // keeps the whole record.
    auto path_spread = [&](const Record& record, const Spine& spine) {
        auto modulated = end_tie(record, spine), fixed = end_tie(record, Spine{spine.delay, 0});
        std::vector<double> difference(modulated.size());
        for (std::size_t index = 0; index < modulated.size(); ++index)
            difference[index] = modulated[index] - fixed[index];
        return std::make_pair(peak_to_peak(modulated) * 1e12, peak_to_peak(coherent_tie(difference, span)) * 1e12);
    };

    // a fixed delay moves every edge alike, so the DCO's and the loop's own shares hold at every end
    auto rippled = div2_edges(pushing);
    auto steady = div2_edges(0);
    auto dco = spread(rippled, Spine{ends.front().delay, 0});
    auto loop = spread(steady, Spine{ends.front().delay, 0});

    std::pair<double, double> both{-1, -1}, path{-1, -1};
    std::size_t worst = 0;
    for (std::size_t end = 0; end < ends.size(); ++end) {
        auto end_both = spread(rippled, ends[end]);
        auto end_path = path_spread(steady, ends[end]);
        progress("end " + std::to_string(end) + ": " + std::to_string(ends[end].delay * 1e12) + " ps at " +
                 std::to_string(ends[end].sensitivity) + " %/%, " + std::to_string(end_both.first) + " ps pp, " +
                 std::to_string(end_both.second) + " ps pp coherent");
        if (end_both.second > both.second)
            worst = end;
        both = {std::max(both.first, end_both.first), std::max(both.second, end_both.second)};
        path = {std::max(path.first, end_path.first), std::max(path.second, end_path.second)};
    }
    // The supply-induced figures keep only what repeats with the ripple. The totals also hold the loop's
    // own limit cycle and sigma-delta pattern, which the jitter run already counts.
    return {{"ripple_jitter_ps", both.second}, {"ripple_dco_ps", dco.second}, {"ripple_spine_ps", path.second},
            {"ripple_loop_ps", loop.second}, {"ripple_total_ps", both.first}, {"ripple_total_dco_ps", dco.first},
            {"ripple_total_spine_ps", path.first}, {"ripple_total_loop_ps", loop.first},
            {"ripple_end", static_cast<double>(worst)},
            {"ripple_record_us", static_cast<double>(recorded) / ripple_hz * 1e6}};
}

std::vector<double> csv_column(const std::string& path, const std::string& name)
{
    std::ifstream stream(path);
    if (!stream)
        throw Error("cannot open " + path);
    std::string line;
    if (!std::getline(stream, line))
        throw Error(path + ": empty file");
    auto split = [](const std::string& text) {
        std::vector<std::string> fields;
        std::istringstream list(text);
        for (std::string field; std::getline(list, field, ',');) {
            while (!field.empty() && (field.back() == '\r' || field.back() == ' '))
                field.pop_back();
            fields.push_back(field);
        }
        return fields;
    };
    auto header = split(line);
    auto found = std::find(header.begin(), header.end(), name);
    if (found == header.end())
        throw Error(path + ": no column '" + name + "'");
    auto column = static_cast<std::size_t>(found - header.begin());
    std::vector<double> values;
    for (std::size_t number = 2; std::getline(stream, line); ++number) {
        if (line.empty() || line == "\r")
            continue;
        auto fields = split(line);
        double value = 0;
        if (fields.size() != header.size() || !meas::parse_number(fields[column], value))
            throw Error(path + " line " + std::to_string(number) + ": cannot read '" + line + "'");
        values.push_back(value);
    }
    if (values.empty())
        throw Error(path + ": no data rows");
    return values;
}

Figures compare(const std::string& model_csv, const std::string& transistor_csv)
{
    auto model = csv_column(model_csv, "phase_error_s");
    auto transistor = csv_column(transistor_csv, "error_s");
    auto agreement = meas::compare_step(model, transistor);
    Figures figures = {{"model_error_pct", agreement.error_pct},
                       {"first_reversal", static_cast<double>(agreement.first_reversal)},
                       {"compared_cycles", static_cast<double>(agreement.cycles)}};

    // The limit cycle's parts need more than 20 cycles and gate nothing, so a part that cannot be judged is
    // printed as such on a line of its own and never fails the comparison.
    if (transistor.size() > 20) {
        try {
            auto limit = meas::compare_phase(model, transistor);
            figures.push_back({"model_error_peak_to_peak_pct", limit.peak_to_peak_pct});
            if (limit.unjudged.empty())
                figures.push_back({"model_error_reversal_pct", limit.reversal_interval_pct});
            else
                std::printf("not judged: reversal interval, %s\n", limit.unjudged.c_str());
        } catch (const Error& error) {
            std::printf("not judged: limit cycle, %s\n", error.what());
        }
    }
    return figures;
}

Figures benchmark(const Parameters& parameters, long cycles)
{
    if (cycles < 1000)
        throw Error("--cycles must be at least 1000");
    Settings settings;
    settings.seed = 1;
    auto locked = lock_at(parameters, 20, -1, settings, 1);
    Loop& loop = *locked.run.loop;
    std::clock_t start = std::clock();
    for (long count = 0; count < cycles; ++count)
        loop.cycle();
    double seconds = static_cast<double>(std::clock() - start) / CLOCKS_PER_SEC;
    if (!(seconds > 0))
        throw Error("the processor time of the benchmark read zero");
    return {{"ref_cycles_per_minute", static_cast<double>(cycles) / seconds * 60}, {"cycles", static_cast<double>(cycles)},
            {"cpu_s", seconds}};
}

}  // namespace model
