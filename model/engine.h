#pragma once

#include <cstdint>
#include <limits>
#include <random>
#include <vector>

#include "logic.h"
#include "noise.h"
#include "parameters.h"

namespace model {

constexpr double reference_period = 4e-9;
constexpr double never = std::numeric_limits<double>::infinity();

// supply and frequency disturbances, all off by default
struct Disturbance {
    double step_time = never;
    double step_volts = 0;
    double step_edge = 100e-9;
    double jump_time = never;
    double jump = 0;
    double ramp_start = never;
    double ramp_end = never;
    double ramp = 0;

    // supply ripple from ripple_start; ripple_pushing is the DCO's relative frequency change per relative
    // supply change at ripple_hz, taken in phase with the supply
    double ripple_volts = 0;
    double ripple_hz = 0;
    double ripple_start = never;
    double ripple_pushing = 0;

    // The word crossing's load and word paths are timed at the lock rate only. With wrong_capture set, every
    // load of a changed word while div4_clk's last period is shorter than capture_period leaves the fine and
    // fraction registers at seeded random codes until the next load.
    bool wrong_capture = false;
    double capture_period = 1 / 1.75e9;
};

// loads of a changed word into the div4_clk registers
struct WordChanges {
    long loads = 0;
    long wrong = 0;
    // fastest div4_clk rate at such a load, in Hz
    double rate_max = 0;
};

struct Settings {
    std::uint64_t seed = 1;

    // the reference is ideal: its rises fall exactly every 4 ns, apart from the modulation below
    double reference_start = 1e-9;

    // DCO cycles to the first div4_clk rise, and the counter's state then
    int prescaler_phase = 4;
    int counter_start = 0;

    bool white = true;
    bool flicker = true;
    bool detector_noise = true;

    // sinusoidal modulation of the reference edges, for the jitter transfer
    double modulation = 0;
    double modulation_hz = 0;

    // carrier that scales the flicker, and the step of its processes
    double carrier_hz = 5e9;
};

// one reference cycle: the decision taken at its rising edge and the
// outputs just after that edge
struct Cycle {
    long index = 0;
    double time = 0;
    double phase_error = 0;
    bool have_phase = false;
    bool early = false;
    bool lock = false;
    bool cal_fail = false;
    bool dco_running = false;
    int state = 0;
    int gear = 0;
    int band = 0;
    int fine = 0;
    int search_count = 0;
    std::uint32_t search_word = 0;
};

class Loop {
public:
    Loop(const Parameters& parameters, Logic& logic, const Settings& settings);

    Cycle cycle();

    // APB transfers through pll_top's ports; each runs the loop until it completes
    void write(std::uint32_t address, std::uint32_t data);
    std::uint32_t read(std::uint32_t address);
    bool last_error() const { return apb_error_; }

    // rst_n as driven from the next falling reference edge
    void set_reset(bool asserted) { reset_asserted_ = asserted; }

    // move the divider so that the next edge sees this error (div minus ref), and
    // let the logic take the decision of that error at the same edge
    void rephase(double error);

    double now() const { return now_; }
    const Cycle& last() const { return record_; }
    const WordChanges& word_changes() const { return word_changes_; }

    Disturbance disturbance;

    // div4_clk rises, and the period change that each dither pulse made, when set
    std::vector<double>* div4_rises = nullptr;
    std::vector<double>* dither_steps = nullptr;

    // every second DCO rise, as the spine's div2 makes them: the div4_clk rises and falls
    std::vector<double>* div2_rises = nullptr;

    // every cycle's record, when set
    std::vector<Cycle>* records = nullptr;

private:
    void reference_rise();
    void reference_fall();
    void div4_rise();
    void div4_fall();
    void word_changed(std::uint32_t word, double interval);
    void start_dco();
    double frequency_factor(double time) const;
    double ripple_factor(double time) const;
    double reference_edge(long index) const;
    bool decide(double reference);

    const Parameters& parameters_;
    Logic& logic_;
    Settings settings_;
    DcoNoise noise_;
    std::mt19937_64 detector_random_;
    double pushing_ = 0;
    std::uniform_real_distribution<double> uniform_{0.0, 1.0};
    std::mt19937_64 capture_random_;

    // periods with the dither off and on, [band][fine units]
    std::array<std::array<double, fine_count>, band_count> period_{};
    std::array<std::array<double, fine_count>, band_count> period_dither_{};

    double now_ = 0;
    long reference_index_ = 0;
    bool reference_high_ = false;
    Cycle record_;

    bool bias_seen_ = false;
    double dco_start_ = never;
    bool dco_running_ = false;
    bool div4_high_ = false;
    double next_div4_rise_ = never;
    double next_div4_fall_ = never;
    double div4_period_ = 0;
    double last_div4_rise_ = -never;
    bool word_loaded_ = false;
    std::uint32_t loaded_word_ = 0;
    WordChanges word_changes_;
    int counter_ = 0;
    double divider_target_ = never;
    std::array<double, 4> div_rises_{};
    int div_rise_count_ = 0;

    bool reset_asserted_ = true;

    enum class Phase { idle, setup, access, done };
    Phase apb_phase_ = Phase::idle;
    bool apb_pending_ = false;
    bool apb_write_ = false;
    std::uint32_t apb_address_ = 0;
    std::uint32_t apb_data_ = 0;
    std::uint32_t apb_result_ = 0;
    bool apb_error_ = false;
};

}  // namespace model
