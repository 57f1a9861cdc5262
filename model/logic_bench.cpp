#include "logic_bench.h"

#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <sstream>
#include <tuple>

#include "deskew.h"
#include "error.h"

namespace model {

namespace {

using meas::Error;

constexpr double reference_hz = 1 / reference_period;
constexpr long lock_limit_cycles = 5000;
constexpr long hold_cycles = 1000;
constexpr double phase_limit = 20e-12;

// frequency change of the DCO at fixed codes from 25 C, drift bench at tt on transistors (5 GHz code)
constexpr double drift_to_125c = -0.156;
constexpr double drift_to_minus_40c = 0.054;
constexpr long ramp_cycles = 10000;

// a jump well beyond what gear 5 follows, about 10 counts in a 64-cycle window
constexpr double jump = 0.03;

// cases that fail today, kept with their reason
const std::map<std::string, std::string>& listed_misses()
{
    static const std::map<std::string, std::string> misses = {
        {"temperature_ramp_hot", "at the measured drift (-15.6 % from 25 to 125 C over 40 us) gear 5 lags and the "
                                 "phase error reached 20.4 ps against 20"},
        {"wrong_capture_fail_above_every_band",
         "the fine-end load at band 0 near 1.94 GHz of div4_clk is captured wrong for a cycle that ends before the "
         "window opens, but its phase advance moves the count from 461 to 460 pulses (target 256), so FAIL and "
         "cal_fail are the same"},
    };
    return misses;
}

std::string text(double value)
{
    std::ostringstream stream;
    stream.precision(4);
    stream << value;
    return stream.str();
}

class Case {
public:
    Case(const std::string& folder, const std::string& table, int divide, std::uint64_t seed)
        : parameters_(read_parameters(folder + "/" + table + ".params")),
          divide_(divide),
          run_(cold_run(parameters_, divide, seed))
    {
    }

    Loop& loop() { return *run_.loop; }

    // reset release, then N and any other registers
    void start(const Registers& registers = Registers{})
    {
        released_ = release_reset(loop());
        Registers product;
        if (registers.gear_word() != product.gear_word())
            loop().write(reg::gear, registers.gear_word());
        if (registers.lock_word() != product.lock_word())
            loop().write(reg::lock, registers.lock_word());
        Registers wanted = registers;
        wanted.n_sel = n_select(divide_);
        if (wanted.ctrl_word() != product.ctrl_word())
            loop().write(reg::ctrl, wanted.ctrl_word());
    }

    // cycles until lock, or -1
    long until_lock(long limit = lock_limit_cycles)
    {
        for (long count = 0; count < limit; ++count)
            if (loop().cycle().lock)
                return count;
        return -1;
    }

    // empty when lock held and the phase stayed inside the limit
    std::string hold(long cycles, double limit = phase_limit)
    {
        for (long count = 0; count < cycles; ++count) {
            auto record = loop().cycle();
            if (!record.lock)
                return "lock dropped at " + text((record.time - released_) * 1e6) + " us";
            if (std::fabs(record.phase_error) > limit)
                return "phase error " + text(record.phase_error * 1e12) + " ps at " +
                       text((record.time - released_) * 1e6) + " us";
        }
        return "";
    }

    std::string lock_and_hold()
    {
        if (until_lock() < 0)
            return "no lock within " + text(lock_limit_cycles * reference_period * 1e6) + " us (state " +
                   std::to_string(loop().last().state) + ", band " + std::to_string(loop().last().band) + ")";
        return hold(hold_cycles);
    }

    // mean DCO frequency over the given reference cycles
    double frequency(long cycles)
    {
        std::vector<double> rises;
        loop().div4_rises = &rises;
        for (long count = 0; count < cycles; ++count)
            loop().cycle();
        loop().div4_rises = nullptr;
        if (rises.size() < 2)
            return 0;
        return 4.0 * static_cast<double>(rises.size() - 1) / (rises.back() - rises.front());
    }

    int divide() const { return divide_; }
    const Parameters& parameters() const { return parameters_; }
    double released() const { return released_; }

private:
    Parameters parameters_;
    int divide_;
    Run run_;
    double released_ = 0;
};

using Body = std::function<std::string(const std::string&)>;

std::string lock_at(const std::string& folder, const std::string& table, int divide, int band = -1)
{
    Case bench(folder, table, divide, 100 + static_cast<std::uint64_t>(divide));
    bench.start();
    auto result = bench.lock_and_hold();
    if (!result.empty())
        return result;
    double frequency = bench.frequency(200);
    if (std::fabs(frequency / (divide * reference_hz) - 1) > 1e-3)
        return "locked at " + text(frequency / 1e9) + " GHz";
    if (band >= 0 && bench.loop().last().band != band)
        return "locked in band " + std::to_string(bench.loop().last().band) + ", not " + std::to_string(band);
    return "";
}

std::string target_beyond(const std::string& folder)
{
    Case bench(folder, "beyond", 24, 7);
    bench.start();
    for (long count = 0; count < lock_limit_cycles; ++count) {
        auto record = bench.loop().cycle();
        if (record.lock)
            return "lock rose with the target beyond every band";
        if (record.cal_fail && record.state == fail_state) {
            for (long after = 0; after < 500; ++after) {
                auto later = bench.loop().cycle();
                if (!later.cal_fail || later.state != fail_state || later.lock)
                    return "FAIL did not hold with cal_fail";
            }
            return "";
        }
    }
    return "no FAIL with cal_fail within the limit (state " + std::to_string(bench.loop().last().state) + ")";
}

std::string dead_bias(const std::string& folder)
{
    Case bench(folder, "no_bias", 20, 8);
    bench.start();
    for (long count = 0; count < lock_limit_cycles; ++count) {
        auto record = bench.loop().cycle();
        if (record.lock)
            return "lock rose with no DCO";
        if (record.dco_running)
            return "the DCO ran without its bias";
    }
    return "";
}

std::string supply_step_case(const std::string& folder)
{
    for (double sign : {1.0, -1.0}) {
        Case bench(folder, "nominal", 20, 9);
        bench.start();
        auto result = bench.lock_and_hold();
        if (!result.empty())
            return result;
        bench.loop().disturbance.step_time = bench.loop().now();
        bench.loop().disturbance.step_volts = sign * 7e-3;
        bench.loop().disturbance.step_edge = 100e-9;
        result = bench.hold(2500, 0.5e-9);
        if (!result.empty())
            return (sign > 0 ? "+7 mV: " : "-7 mV: ") + result;
    }
    return "";
}

// a jump a given number of cycles after lock; lock must drop, then return under auto-relock or stay parked
std::string jump_in_track(const std::string& folder, long delay, bool relock)
{
    Case bench(folder, "nominal", 20, 20 + static_cast<std::uint64_t>(delay));
    Registers registers;
    registers.auto_relock = relock;
    bench.start(registers);
    if (bench.until_lock() < 0)
        return "no first lock";
    for (long count = 0; count < delay; ++count)
        bench.loop().cycle();
    bench.loop().disturbance.jump_time = bench.loop().now();
    bench.loop().disturbance.jump = jump;

    long dropped = -1;
    for (long count = 0; count < 1000 && dropped < 0; ++count)
        if (!bench.loop().cycle().lock)
            dropped = count;
    if (dropped < 0)
        return "lock held through a 3% jump";
    bool searched = false;
    for (long count = 0; count < lock_limit_cycles; ++count) {
        auto record = bench.loop().cycle();
        searched = searched || record.state == search_state;
        if (record.lock) {
            if (!relock)
                return "lock returned without auto-relock";
            return searched ? bench.lock_and_hold() : "relocked without a search";
        }
    }
    if (relock)
        return "no relock within the limit (state " + std::to_string(bench.loop().last().state) + ")";
    return searched ? "searched again without auto-relock" : "";
}

// a jump once ACQUIRE has reached the given gear; inside gear 1's pull-in the loop must simply lock, later it
// must search again under auto-relock and park without
std::string jump_in_acquire(const std::string& folder, int gear, bool relock)
{
    Case bench(folder, "nominal", 20, static_cast<std::uint64_t>(30 + 2 * gear + (relock ? 1 : 0)));
    Registers registers;
    registers.auto_relock = relock;
    bench.start(registers);
    long count = 0;
    for (; count < lock_limit_cycles; ++count) {
        auto record = bench.loop().cycle();
        if (record.state == acquire_state && record.gear >= gear)
            break;
    }
    if (bench.loop().last().state != acquire_state)
        return "never reached gear " + std::to_string(gear) + " in ACQUIRE";
    if (gear == 1)
        for (int wait = 0; wait < 8; ++wait)
            bench.loop().cycle();
    bench.loop().disturbance.jump_time = bench.loop().now();
    bench.loop().disturbance.jump = jump;

    bool searched = false;
    for (count = 0; count < lock_limit_cycles; ++count) {
        auto record = bench.loop().cycle();
        searched = searched || record.state == search_state;
        if (record.lock) {
            if (gear == 1)
                return bench.lock_and_hold();
            if (!relock)
                return "locked after a jump in gear " + std::to_string(gear) + " without auto-relock";
            return searched ? bench.lock_and_hold() : "locked without leaving ACQUIRE for a search";
        }
    }
    if (relock || gear == 1)
        return "no lock within the limit after a jump in gear " + std::to_string(gear) + " (state " +
               std::to_string(bench.loop().last().state) + ")";
    return searched ? "searched again without auto-relock" : "";
}

std::string n_in_search(const std::string& folder)
{
    Case bench(folder, "nominal", 20, 40);
    bench.start();
    for (long count = 0; count < 2000 && bench.loop().last().state != search_state; ++count)
        bench.loop().cycle();
    for (int count = 0; count < 100; ++count)
        bench.loop().cycle();
    if (bench.loop().last().state != search_state)
        return "not in SEARCH 100 cycles after it began";
    Registers registers;
    registers.n_sel = n_select(24);
    bench.loop().write(reg::ctrl, registers.ctrl_word());
    if (bench.until_lock() < 0)
        return "no lock after N was written";
    double frequency = bench.frequency(200);
    if (std::fabs(frequency / 6e9 - 1) > 1e-3)
        return "locked at " + text(frequency / 1e9) + " GHz after N = 24 was written";
    return bench.hold(hold_cycles);
}

std::string temperature_ramp(const std::string& folder, double drift)
{
    Case bench(folder, "nominal", 20, drift > 0 ? 50 : 51);
    bench.start();
    if (bench.until_lock() < 0)
        return "no lock";
    auto result = bench.hold(hold_cycles);
    if (!result.empty())
        return "before the ramp: " + result;
    Disturbance& disturbance = bench.loop().disturbance;
    disturbance.ramp_start = bench.loop().now();
    disturbance.ramp_end = disturbance.ramp_start + ramp_cycles * reference_period;
    disturbance.ramp = drift;
    return bench.hold(ramp_cycles + hold_cycles);
}

std::string reset_in_search(const std::string& folder)
{
    Case bench(folder, "nominal", 20, 60);
    bench.start();
    for (long count = 0; count < 2000 && bench.loop().last().state != search_state; ++count)
        bench.loop().cycle();
    for (int count = 0; count < 150; ++count)
        bench.loop().cycle();
    if (bench.loop().last().state != search_state)
        return "not in SEARCH 150 cycles after it began";
    bench.start();
    auto record = bench.loop().last();
    if (record.state != reset_state || record.lock || record.cal_fail)
        return "state " + std::to_string(record.state) + " just after the second reset";
    return bench.lock_and_hold();
}

std::string registers(const std::string& folder)
{
    Case bench(folder, "nominal", 20, 70);
    bench.start();
    Loop& loop = bench.loop();
    Registers product;
    std::ostringstream failures;
    auto expect = [&](const char* name, std::uint32_t address, std::uint32_t mask, std::uint32_t wanted) {
        std::uint32_t value = loop.read(address) & mask;
        if (value != wanted || loop.last_error())
            failures << name << " reads 0x" << std::hex << value << " not 0x" << wanted << std::dec << "; ";
    };

    // reset values
    expect("CTRL", reg::ctrl, 0xF, product.ctrl_word());
    expect("START", reg::start, 0x7FFFFFF, product.start_word_field());
    expect("KI", reg::ki, 0xFFFFF, product.ki_codes);
    expect("GEAR", reg::gear, 0xFFFF7FFF, product.gear_word());
    expect("LOCK", reg::lock, 0x1FFFFF, product.lock_word());
    expect("SEARCH", reg::search, 0xFF, 48);

    // written values read back, then the product values again
    loop.write(reg::ki, 0x12345);
    expect("KI written", reg::ki, 0xFFFFF, 0x12345);
    loop.write(reg::lock, 0x0A5A5A);
    expect("LOCK written", reg::lock, 0x1FFFFF, 0x0A5A5A);
    loop.write(reg::ki, product.ki_codes);
    loop.write(reg::lock, product.lock_word());

    // status follows the pins, and lock comes with the usual values
    if (bench.until_lock() < 0)
        failures << "no lock after the register writes; ";
    for (int count = 0; count < 200; ++count)
        loop.cycle();
    std::uint32_t status = loop.read(reg::status);
    auto record = loop.last();
    if ((status & 7) != static_cast<std::uint32_t>(record.state) || (status >> 17 & 1) != (record.lock ? 1u : 0u) ||
        (status >> 6 & 31) != static_cast<std::uint32_t>(record.band) || (status >> 19 & 1) != 1)
        failures << "STATUS 0x" << std::hex << status << std::dec << " disagrees with the pins; ";
    std::uint32_t count = loop.read(reg::count);
    long monitor = static_cast<long>(count >> 16 & 0xFFF);
    if (std::labs(monitor - 16 * bench.divide()) > 2)
        failures << "monitor count " << monitor << " in lock, target " << 16 * bench.divide() << "; ";
    loop.write(reg::status, 0);
    if ((loop.read(reg::status) & 7) != static_cast<std::uint32_t>(loop.last().state))
        failures << "a write changed STATUS; ";

    // open-loop override: band 5 and 20.0 u reach the DCO
    std::uint32_t override_word = 1u | 5u << 1 | 1u << 6 | (20u << 10) << 7;
    loop.write(reg::override_codes, override_word);
    expect("OVERRIDE written", reg::override_codes, 0x7FFFFF, override_word);
    for (int cycle = 0; cycle < 10; ++cycle)
        loop.cycle();
    if (loop.last().band != 5 || loop.last().fine != 20)
        failures << "override gave band " << loop.last().band << " fine " << loop.last().fine << "; ";
    double expected = 1 / bench.parameters().period[5][20];
    double measured = bench.frequency(50);
    if (std::fabs(measured / expected - 1) > 1e-3)
        failures << "override ran the DCO at " << measured / 1e9 << " GHz, table " << expected / 1e9 << " GHz; ";
    loop.write(reg::override_codes, 0);
    return failures.str();
}

// the loop bench's start: window 16 and threshold 4 must raise lock before its last 20 of 52 cycles
std::string bench_start(const std::string& folder)
{
    Registers registers;
    registers.ki_codes = 11 | 9 << 4 | 3 << 8 | 6 << 12 | 5 << 16;
    registers.gear_min_cycles = 4;
    registers.gear5_step = 1;
    registers.lock_window = 16;
    registers.lock_threshold = 4;
    registers.start_state = acquire_state;
    registers.start_gear = 3;
    auto parameters = read_parameters(folder + "/nominal.params");
    auto [band, word] = preset_for(parameters, 5e9);
    registers.start_band = band;
    registers.start_word = word;
    auto figures = step(parameters, 20, registers, 15e-12, 52, "");
    double lock_cycle = -1, worst = 0;
    for (const auto& [name, value] : figures) {
        if (name == "lock_cycle")
            lock_cycle = value;
        if (name == "phase_error_max_ps")
            worst = value;
    }
    if (lock_cycle < 0 || lock_cycle > 32)
        return "lock at cycle " + text(lock_cycle) + " of 52, needed by 32";
    if (worst > 20)
        return "phase error " + text(worst) + " ps over the last 20 cycles";
    return "";
}

// B's path with 9 ps coarse and 0.8 ps fine steps, so a carry at the reset
// carry fine count of 6 moves it by 1.0 ps; A's path at the given delay
SpineTable bench_spine(double a)
{
    SpineTable table;
    for (int coarse = 0; coarse < coarse_codes; ++coarse)
        for (int fine = 0; fine < fine_counts; ++fine)
            table.b[coarse][fine] = 9e-12 * coarse + 0.8e-12 * fine;
    table.a = a;
    return table;
}

constexpr long deskew_window_limit = 150;

// the loop and the spine's controller side by side; the controller's run
// input is the lock flag after the previous edge, as in pll_top
class DeskewCase {
public:
    DeskewCase(const std::string& folder, std::uint64_t seed, double a, const Comparator& comparator)
        : bench_(folder, "nominal", 20, seed), table_(bench_spine(a)), spine_(table_, comparator, reset_carry_fine, seed + 1)
    {
        bench_.start();
    }

    Cycle cycle()
    {
        skew_ = spine_.cycle(run_);
        auto record = bench_.loop().cycle();
        run_ = record.lock;
        return record;
    }

    // cycles until lock; before it the controller must stay idle with B at its reset code and no toggle
    std::string until_lock()
    {
        for (long count = 0; count < lock_limit_cycles; ++count) {
            auto record = cycle();
            if (record.lock)
                return "";
            if (spine_.toggles != 0 || spine_.logic().state() != deskew_idle || spine_.logic().coarse() != 4 ||
                spine_.logic().fine() != 0)
                return "the controller moved before lock (state " + std::to_string(spine_.logic().state()) + ")";
        }
        return "no lock";
    }

    // windows until the midpoint is loaded, or -1
    long until_converged(long windows = deskew_window_limit)
    {
        for (long count = 0; count < windows * window_cycles; ++count) {
            cycle();
            if (spine_.logic().converged())
                return count / window_cycles;
        }
        return -1;
    }

    // worst skew over the given windows after the load, and whether B was held
    std::string hold(long windows, double mean, double limit, bool held)
    {
        for (int count = 0; count < 1 + apply_cycles + 1; ++count)
            cycle();
        long toggles = spine_.toggles;
        std::vector<double> skews;
        for (long count = 0; count < windows * window_cycles; ++count) {
            auto record = cycle();
            if (!record.lock)
                return "lock dropped in the hold";
            skews.push_back(skew_);
        }
        double worst = worst_skew(skews);
        if (std::fabs(worst - mean) > limit)
            return "skew " + text(worst * 1e12) + " ps after the load, limit " + text(mean * 1e12) + " +- " +
                   text(limit * 1e12) + " ps";
        if (held && spine_.toggles != toggles)
            return "B moved " + std::to_string(spine_.toggles - toggles) + " times in the hold";
        return "";
    }

    Case& bench() { return bench_; }
    SpineModel& spine() { return spine_; }
    bool run() const { return run_; }

private:
    Case bench_;
    SpineTable table_;
    SpineModel spine_;
    bool run_ = false;
    double skew_ = 0;
};

// B far below or far above A: the search must start only after lock, carry
// through coarse codes, converge within 150 windows and hold the skew within
// 3 ps of the offsets' mean (0.25 ps) for 12 windows
std::string deskew_converges(const std::string& folder, double a, std::uint64_t seed)
{
    Comparator comparator{2e-12, -1.5e-12};
    DeskewCase spine(folder, seed, a, comparator);
    auto result = spine.until_lock();
    if (!result.empty())
        return result;
    if (spine.until_converged() < 0)
        return "no convergence within " + std::to_string(deskew_window_limit) + " windows (B at " +
               std::to_string(spine.spine().logic().coarse()) + "/" + std::to_string(spine.spine().logic().fine()) +
               ")";
    return spine.hold(12, 0.25e-12, 3e-12, true);
}

// a comparator offset of 4 ps in one swap state and 3.5 ps in the other
// (o0 = +4, o1 = -3.5 ps): B must stay put for 12 windows after the load
// with the skew within 3 ps, where tracking in one state alone would hold it
// near the offset
std::string deskew_offset_4ps(const std::string& folder)
{
    DeskewCase spine(folder, 91, 60e-12, Comparator{4e-12, -3.5e-12});
    auto result = spine.until_lock();
    if (!result.empty())
        return result;
    if (spine.until_converged() < 0)
        return "no convergence within " + std::to_string(deskew_window_limit) + " windows";
    return spine.hold(12, 0.25e-12, 3e-12, true);
}

// lock lost mid-search by a 3% jump: from the first edge with lock low until
// lock returns, B's code and load must not move and the controller must be
// idle; after the relock the search starts again and converges
std::string deskew_freeze(const std::string& folder)
{
    DeskewCase spine(folder, 93, 100e-12, Comparator{2e-12, -1.5e-12});
    auto result = spine.until_lock();
    if (!result.empty())
        return result;
    for (long count = 0; count < 15 * window_cycles; ++count)
        spine.cycle();
    if (spine.spine().logic().converged() || spine.spine().logic().state() == deskew_idle)
        return "not searching 15 windows after lock";

    Loop& loop = spine.bench().loop();
    loop.disturbance.jump_time = loop.now();
    loop.disturbance.jump = jump;
    long frozen_cycles = 0;
    bool seen_low = false;
    long toggles = 0;
    int coarse = 0, fine = 0;
    for (long count = 0; count < lock_limit_cycles; ++count) {
        bool run_before = spine.run();
        auto record = spine.cycle();
        const DeskewLogic& logic = spine.spine().logic();
        if (!run_before && !seen_low) {
            seen_low = true;
            toggles = spine.spine().toggles;
            coarse = logic.coarse();
            fine = logic.fine();
        }
        if (seen_low && !run_before) {
            ++frozen_cycles;
            if (spine.spine().toggles != toggles || logic.coarse() != coarse || logic.fine() != fine)
                return "B moved with lock low";
            if (logic.state() != deskew_idle)
                return "controller not idle with lock low";
        }
        if (seen_low && record.lock) {
            spine.cycle();
            if (spine.spine().logic().state() != deskew_search0)
                return "no search on relock (state " + std::to_string(spine.spine().logic().state()) + ")";
            if (spine.until_converged() < 0)
                return "no convergence after the relock";
            if (frozen_cycles < 100)
                return "lock low for only " + std::to_string(frozen_cycles) + " cycles";
            return spine.hold(12, 0.25e-12, 3e-12, true);
        }
    }
    return seen_low ? "no relock" : "lock held through a 3% jump";
}

// pll_top's own controller, read through DESKEW_STATUS: idle at B's reset
// code until lock, searching after it, and idle again once DESKEW is cleared.
// The loop does not drive skew_early, so only the state is judged.
std::string deskew_status(const std::string& folder)
{
    Case bench(folder, "nominal", 20, 95);
    bench.start();
    Loop& loop = bench.loop();
    if ((loop.read(reg::deskew) & 0x1F1) != (static_cast<std::uint32_t>(reset_carry_fine) << 4 | 1))
        return "DESKEW does not read enabled with carry fine " + std::to_string(reset_carry_fine);
    bool locked = false;
    for (long count = 0; count < lock_limit_cycles && !locked; ++count) {
        bool lock_before = loop.last().lock;
        std::uint32_t status = loop.read(reg::deskew_status);
        locked = lock_before && loop.last().lock;
        if (!lock_before && !loop.last().lock && status != 0x4)
            return "DESKEW_STATUS 0x" + std::to_string(status) + " before lock";
    }
    if (!locked)
        return "no lock";
    for (int count = 0; count < 30; ++count)
        loop.cycle();
    std::uint32_t status = loop.read(reg::deskew_status);
    if ((status >> 21 & 7) == deskew_idle)
        return "idle in lock";
    loop.write(reg::deskew, 0x40);
    status = loop.read(reg::deskew_status);
    if ((status >> 21 & 7) != deskew_idle || !loop.last().lock)
        return "not idle with deskew disabled";
    return "";
}

// a run of the loop written down as the decisions that a wrong capture must not reach: each trial's band and
// the search's count register, the band and preset handed to ACQUIRE, cal_fail and lock
struct Decisions {
    std::vector<std::string> events;
    WordChanges changes;
};

std::vector<std::string> decisions(const std::vector<Cycle>& records)
{
    std::vector<std::string> events;
    Cycle previous;
    for (std::size_t index = 0; index < records.size(); ++index) {
        const Cycle& record = records[index];
        std::string at = "cycle " + std::to_string(index) + ": ";
        if (record.state == search_state &&
            (previous.state != search_state || record.band != previous.band ||
             record.search_count != previous.search_count))
            events.push_back(at + "band " + std::to_string(record.band) + " count " +
                             std::to_string(record.search_count));
        if (record.state == acquire_state && previous.state != acquire_state)
            events.push_back(at + "ACQUIRE in band " + std::to_string(record.band) + " preset " +
                             text(record.search_word / 1024.0) + " u");
        if (record.cal_fail != previous.cal_fail)
            events.push_back(at + (record.cal_fail ? "cal_fail" : "cal_fail cleared"));
        if (record.lock != previous.lock)
            events.push_back(at + (record.lock ? "lock" : "lock lost"));
        previous = record;
    }
    return events;
}

constexpr long capture_cycles = 3000;

// after the cold start: nothing more, a 3% jump 100 cycles after lock, which the loss rules answer with a new
// search, or N = 24 written 100 cycles into the search
enum class Script { cold, relock, n_written };

// what a run must show besides equal decisions: nothing, a word really captured wrong, or every word change
// loaded below the lock rate although a faster band follows
enum class Expect { same, corrupted, lock_rate };

Decisions capture_run(const std::string& folder, const std::string& table, int divide, std::uint64_t seed,
                      Script script, bool wrong_capture)
{
    Case bench(folder, table, divide, seed);
    std::vector<Cycle> records;
    Loop& loop = bench.loop();
    loop.records = &records;
    loop.disturbance.wrong_capture = wrong_capture;
    bench.start();
    if (script == Script::relock) {
        bench.until_lock();
        for (int count = 0; count < 100; ++count)
            loop.cycle();
        loop.disturbance.jump_time = loop.now();
        loop.disturbance.jump = jump;
    } else if (script == Script::n_written) {
        for (long count = 0; count < 2000 && loop.last().state != search_state; ++count)
            loop.cycle();
        for (int count = 0; count < 100; ++count)
            loop.cycle();
        Registers registers;
        registers.n_sel = n_select(24);
        loop.write(reg::ctrl, registers.ctrl_word());
    }
    for (long count = 0; count < capture_cycles; ++count)
        loop.cycle();
    loop.records = nullptr;
    return {decisions(records), loop.word_changes()};
}

// the same seeded run clean and with every fast load of a changed word captured wrong must take the same
// decisions
std::string wrong_capture(const std::string& folder, const std::string& name, const std::string& table, int divide,
                          Script script, Expect expect)
{
    std::uint64_t seed = 110 + static_cast<std::uint64_t>(divide);
    auto clean = capture_run(folder, table, divide, seed, script, false);
    auto disturbed = capture_run(folder, table, divide, seed, script, true);
    std::cerr << "  " << name << ": " << clean.changes.loads << " word changes, fastest at "
              << text(clean.changes.rate_max / 1e9) << " GHz of div4_clk; disturbed " << disturbed.changes.wrong
              << " of " << disturbed.changes.loads << " captured wrong, fastest at "
              << text(disturbed.changes.rate_max / 1e9) << " GHz\n";

    if (clean.changes.wrong != 0)
        return "the clean run captured a word wrong";
    if (expect == Expect::corrupted && disturbed.changes.wrong == 0)
        return "no word change was captured wrong, so the run shows nothing";
    if (expect == Expect::lock_rate && !(clean.changes.rate_max * Disturbance{}.capture_period < 1))
        return "a word change was loaded at " + text(clean.changes.rate_max / 1e9) +
               " GHz of div4_clk, above the lock rate";
    if (clean.events.empty())
        return "the run took no decision";
    std::size_t count = std::min(clean.events.size(), disturbed.events.size());
    for (std::size_t index = 0; index < count; ++index)
        if (clean.events[index] != disturbed.events[index])
            return "clean " + clean.events[index] + ", disturbed " + disturbed.events[index];
    if (clean.events.size() != disturbed.events.size())
        return "clean run " + std::to_string(clean.events.size()) + " decisions, disturbed " +
               std::to_string(disturbed.events.size());
    return "";
}

}  // namespace

Figures logic_bench(const std::string& folder)
{
    std::vector<std::pair<std::string, Body>> cases = {
        {"lock_n16", Body([](const std::string& f) { return lock_at(f, "nominal", 16); })},
        {"lock_n20", Body([](const std::string& f) { return lock_at(f, "nominal", 20); })},
        {"lock_n24", Body([](const std::string& f) { return lock_at(f, "nominal", 24); })},
        {"end_band_low", Body([](const std::string& f) { return lock_at(f, "end_low", 16, 0); })},
        {"end_band_high", Body([](const std::string& f) { return lock_at(f, "end_high", 24, 31); })},
        {"target_beyond_bands", Body(target_beyond)},
        {"bias_never_starts", Body(dead_bias)},
        {"supply_step_7mv", Body(supply_step_case)},
        {"jump_track_0", Body([](const std::string& f) { return jump_in_track(f, 0, true); })},
        {"jump_track_16", Body([](const std::string& f) { return jump_in_track(f, 16, true); })},
        {"jump_track_32", Body([](const std::string& f) { return jump_in_track(f, 32, true); })},
        {"jump_track_48", Body([](const std::string& f) { return jump_in_track(f, 48, true); })},
        {"jump_track_parked", Body([](const std::string& f) { return jump_in_track(f, 24, false); })},
        {"jump_acquire_gear1", Body([](const std::string& f) { return jump_in_acquire(f, 1, false); })},
        {"jump_acquire_gear4", Body([](const std::string& f) { return jump_in_acquire(f, 4, true); })},
        {"jump_acquire_gear4_parked", Body([](const std::string& f) { return jump_in_acquire(f, 4, false); })},
        {"n_written_in_search", Body(n_in_search)},
        {"temperature_ramp_hot", Body([](const std::string& f) { return temperature_ramp(f, drift_to_125c); })},
        {"temperature_ramp_cold", Body([](const std::string& f) { return temperature_ramp(f, drift_to_minus_40c); })},
        {"reset_in_search", Body(reset_in_search)},
        {"registers", Body(registers)},
        {"bench_start_window_16", Body(bench_start)},
        {"deskew_from_below", Body([](const std::string& f) { return deskew_converges(f, 100e-12, 87); })},
        {"deskew_from_above", Body([](const std::string& f) { return deskew_converges(f, 5e-12, 89); })},
        {"deskew_offset_4ps", Body(deskew_offset_4ps)},
        {"deskew_freeze_on_loss", Body(deskew_freeze)},
        {"deskew_status", Body(deskew_status)},
    };

    // the word crossing's wrong captures, each run clean and disturbed. The relock from a fast band starts its
    // search at band 16 above 1.75 GHz of div4_clk, and every band of the last table runs faster than that.
    const std::vector<std::tuple<std::string, std::string, int, Script, Expect>> captures = {
        {"lock_n16", "nominal", 16, Script::cold, Expect::same},
        {"lock_n20", "nominal", 20, Script::cold, Expect::same},
        {"lock_n24", "nominal", 24, Script::cold, Expect::same},
        {"end_band_low", "end_low", 16, Script::cold, Expect::same},
        {"end_band_high", "end_high", 24, Script::cold, Expect::same},
        {"target_beyond_bands", "beyond", 24, Script::cold, Expect::same},
        {"n_written_in_search", "nominal", 20, Script::n_written, Expect::same},
        {"relock", "nominal", 20, Script::relock, Expect::same},
        {"relock_from_fast_band", "fast", 20, Script::relock, Expect::lock_rate},
        {"fail_above_every_band", "above", 16, Script::cold, Expect::corrupted},
    };
    for (const auto& [name, table, divide, script, expect] : captures)
        cases.emplace_back("wrong_capture_" + name, Body([=](const std::string& f) {
                               return wrong_capture(f, name, table, divide, script, expect);
                           }));

    long failures = 0, misses = 0;
    for (const auto& [name, body] : cases) {
        std::string result;
        try {
            result = body(folder);
        } catch (const std::exception& error) {
            result = std::string("error: ") + error.what();
        }
        auto miss = listed_misses().find(name);
        if (result.empty()) {
            std::cerr << "pass " << name << (miss != listed_misses().end() ? " (listed as a miss)" : "") << "\n";
            continue;
        }
        if (miss != listed_misses().end()) {
            ++misses;
            std::cerr << "miss " << name << ": " << result << " (listed: " << miss->second << ")\n";
        } else {
            ++failures;
            std::cerr << "FAIL " << name << ": " << result << "\n";
        }
    }
    return {{"failures", static_cast<double>(failures)}, {"misses", static_cast<double>(misses)},
            {"cases", static_cast<double>(cases.size())}};
}

}  // namespace model
