#include "engine.h"

#include <algorithm>
#include <cmath>

#include "error.h"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr int apb_cycle_limit = 16;

double interpolate(const std::array<double, fine_count>& periods, double units)
{
    auto low = std::clamp(static_cast<int>(std::floor(units)), 0, fine_count - 2);
    double fraction = units - low;
    return periods[low] + fraction * (periods[low + 1] - periods[low]);
}

int clamp_code(int code, int top)
{
    return std::clamp(code, 0, top);
}

}  // namespace

Loop::Loop(const Parameters& parameters, Logic& logic, const Settings& settings)
    : parameters_(parameters),
      logic_(logic),
      settings_(settings),
      noise_(parameters.white_jitter, parameters.flicker_l1mhz_dbc, settings.carrier_hz, 4 / settings.carrier_hz,
             settings.seed * 2 + 1, parameters.header_fm_variances),
      detector_random_(settings.seed * 2 + 2),
      capture_random_(settings.seed ^ 0x9E3779B97F4A7C15u)
{
    if (settings.prescaler_phase < 1 || settings.prescaler_phase > 4)
        throw meas::Error("the prescaler phase must be 1 to 4 DCO cycles");

    // a supply change acts through the larger of the static and the 100 MHz pushing, because a step's edge
    // is fast and its end is static
    pushing_ = std::fabs(parameters.pushing_dc) > std::fabs(parameters.pushing_100mhz) ? parameters.pushing_dc
                                                                                      : parameters.pushing_100mhz;
    noise_.white_on = settings.white;
    noise_.flicker_on = settings.flicker;

    for (int band = 0; band < band_count; ++band)
        for (int fine = 0; fine < fine_count; ++fine) {
            period_[band][fine] = parameters.period[band][fine];
            period_dither_[band][fine] = interpolate(parameters.period[band], fine + parameters.dither_unit);
        }

    now_ = 0;
    logic_.in = LogicInputs{};
    logic_.eval();
}

double Loop::reference_edge(long index) const
{
    double ideal = settings_.reference_start + static_cast<double>(index) * reference_period;
    if (settings_.modulation == 0)
        return ideal;
    return ideal + settings_.modulation * std::sin(2 * pi * settings_.modulation_hz * ideal);
}

double Loop::frequency_factor(double time) const
{
    const Disturbance& d = disturbance;
    double supply = 0;
    if (time > d.step_time)
        supply = d.step_volts * std::min(1.0, (time - d.step_time) / d.step_edge);
    double drift = 0;
    if (time > d.ramp_start)
        drift = d.ramp * std::min(1.0, (time - d.ramp_start) / (d.ramp_end - d.ramp_start));
    double jump = time >= d.jump_time ? d.jump : 0;
    return (1 + pushing_ * supply / parameters_.vdd) * (1 + drift) * (1 + jump);
}

double Loop::ripple_factor(double time) const
{
    const Disturbance& d = disturbance;
    if (d.ripple_volts == 0 || !(time > d.ripple_start))
        return 1;
    return 1 + d.ripple_pushing * d.ripple_volts * std::sin(2 * pi * d.ripple_hz * (time - d.ripple_start)) /
                   parameters_.vdd;
}

Cycle Loop::cycle()
{
    for (;;) {
        double reference = reference_edge(reference_index_) + (reference_high_ ? 0.5 * reference_period : 0);
        double divider = dco_running_ ? (div4_high_ ? next_div4_fall_ : next_div4_rise_) : never;

        if (dco_start_ <= reference && dco_start_ <= divider) {
            now_ = dco_start_;
            start_dco();
        } else if (divider < reference) {
            now_ = divider;
            if (div4_high_)
                div4_fall();
            else
                div4_rise();
        } else if (!reference_high_) {
            now_ = reference;
            reference_rise();
        } else {
            now_ = reference;
            reference_fall();
            if (records)
                records->push_back(record_);
            return record_;
        }
    }
}

void Loop::start_dco()
{
    dco_start_ = never;
    dco_running_ = true;
    div4_high_ = false;
    counter_ = settings_.counter_start;
    last_div4_rise_ = -never;
    int band = clamp_code(logic_.out.band, band_count - 1);
    int fine = clamp_code(logic_.out.fine, fine_count - 1);
    double period = period_[band][fine] / frequency_factor(now_);
    div4_period_ = 4 * period;
    next_div4_rise_ = now_ + settings_.prescaler_phase * period;
}

void Loop::reference_rise()
{
    LogicOutputs& out = logic_.out;

    // an access phase ends at this edge when the slave is ready
    if (apb_phase_ == Phase::access && out.pready) {
        apb_result_ = out.prdata;
        apb_error_ = out.pslverr;
        apb_phase_ = Phase::done;
    }

    logic_.in.ref_clk = true;
    logic_.eval();
    reference_high_ = true;

    record_ = Cycle{};
    record_.index = reference_index_;
    record_.time = now_;
    record_.lock = out.lock;
    record_.cal_fail = out.cal_fail;
    record_.state = out.state;
    record_.gear = out.gear;
    record_.band = out.band;
    record_.fine = out.fine;
    record_.search_count = logic_.search_count();
    record_.search_word = logic_.search_word();

    // bias settling; the DCO stops with the bias
    if (out.bias_en && !bias_seen_) {
        bias_seen_ = true;
        if (parameters_.bias_starts)
            dco_start_ = now_ + parameters_.bias_settle;
    } else if (!out.bias_en && bias_seen_) {
        bias_seen_ = false;
        dco_start_ = never;
        dco_running_ = false;
        if (div4_high_) {
            div4_high_ = false;
            logic_.in.div4_clk = false;
            logic_.eval();
        }
    }
    record_.dco_running = dco_running_;
}

bool Loop::decide(double reference)
{
    // recorded div rises around the reference edge
    int count = std::min(div_rise_count_, static_cast<int>(div_rises_.size()));
    if (count == 0)
        return false;
    double sample = reference + parameters_.detector_offset;
    double before = -never, after = never, nearest = never;
    for (int slot = 0; slot < count; ++slot) {
        double rise = div_rises_[static_cast<std::size_t>(slot)];
        if (rise <= sample)
            before = std::max(before, rise);
        else
            after = std::min(after, rise);
        if (std::fabs(rise - reference) < std::fabs(nearest - reference))
            nearest = rise;
    }
    record_.phase_error = nearest - reference;
    record_.have_phase = true;

    // div is taken as high for half its period after each rise
    int modulus = 4 + clamp_code(logic_.out.n_sel, 2);
    bool early = sample - before < 0.5 * modulus * div4_period_;

    // inside the metastability window the decision is random, weighted by the distance to the edge
    double window = parameters_.detector_window;
    if (settings_.detector_noise && window > 0) {
        double distance = sample - before < after - sample ? sample - before : sample - after;
        if (std::fabs(distance) < 0.5 * window)
            early = uniform_(detector_random_) < 0.5 + distance / window;
    }
    return early;
}

void Loop::reference_fall()
{
    record_.early = decide(reference_edge(reference_index_));
    logic_.in.early = record_.early;
    logic_.in.rst_n = !reset_asserted_;

    // APB: setup, access, then idle
    LogicInputs& in = logic_.in;
    if (apb_phase_ == Phase::done) {
        in.psel = false;
        in.penable = false;
        apb_phase_ = Phase::idle;
        apb_pending_ = false;
    } else if (apb_phase_ == Phase::setup) {
        in.penable = true;
        apb_phase_ = Phase::access;
    } else if (apb_phase_ == Phase::idle && apb_pending_) {
        in.psel = true;
        in.penable = false;
        in.pwrite = apb_write_;
        in.paddr = apb_address_;
        in.pwdata = apb_write_ ? apb_data_ : 0;
        apb_phase_ = Phase::setup;
    }

    logic_.in.ref_clk = false;
    logic_.eval();
    reference_high_ = false;
    ++reference_index_;
}

void Loop::div4_rise()
{
    if (disturbance.wrong_capture && !(disturbance.capture_period > 0 && std::isfinite(disturbance.capture_period)))
        throw meas::Error("the wrong-capture period must be positive and finite, not " +
                          std::to_string(disturbance.capture_period) + " s");

    bool load = logic_.crossing_load();
    std::uint32_t word = logic_.crossing_word();
    double interval = last_div4_rise_ > -never ? now_ - last_div4_rise_ : div4_period_;
    last_div4_rise_ = now_;

    logic_.in.div4_clk = true;
    logic_.eval();
    div4_high_ = true;

    // a changed word at a load
    if (load && word_loaded_ && word != loaded_word_)
        word_changed(word, interval);
    if (load) {
        word_loaded_ = true;
        loaded_word_ = word;
    }

    int modulus = 4 + clamp_code(logic_.out.n_sel, 2);
    if (++counter_ >= modulus) {
        counter_ = 0;
        div_rises_[static_cast<std::size_t>(div_rise_count_ % static_cast<int>(div_rises_.size()))] = now_;
        ++div_rise_count_;
    }
    if (div4_rises)
        div4_rises->push_back(now_);
    if (div2_rises)
        div2_rises->push_back(now_);

    // the next four DCO periods run at the codes just loaded
    int band = clamp_code(logic_.out.band, band_count - 1);
    int fine = clamp_code(logic_.out.fine, fine_count - 1);
    double factor = frequency_factor(now_);
    double period = (logic_.out.dither ? period_dither_[band][fine] : period_[band][fine]) / factor;
    if (dither_steps)
        dither_steps->push_back(logic_.out.dither ? 4 * (period_dither_[band][fine] - period_[band][fine]) / factor : 0);
    period /= 1 + noise_.flicker();

    // the ripple is read at the middle of each half, which follows a 100 MHz tone to well within 1%
    double first = 2 * period / ripple_factor(now_ + period) + noise_.white(2);
    double second = 2 * period / ripple_factor(now_ + 3 * period) + noise_.white(2);
    if (!(first > 0.5 * period && second > 0.5 * period))
        throw meas::Error("white jitter of " + std::to_string(parameters_.white_jitter) +
                          " s turned a DCO half period negative");
    next_div4_fall_ = now_ + first;
    next_div4_rise_ = next_div4_fall_ + second;
    div4_period_ = 4 * period;

    // a moved divider lands exactly on its target, whatever the codes did on the way
    if (divider_target_ < never && counter_ + 1 >= modulus) {
        next_div4_rise_ = divider_target_;
        next_div4_fall_ = now_ + 0.5 * (divider_target_ - now_);
        divider_target_ = never;
    }
}

void Loop::word_changed(std::uint32_t word, double interval)
{
    const Disturbance& d = disturbance;
    ++word_changes_.loads;
    word_changes_.rate_max = std::max(word_changes_.rate_max, 1 / interval);
    if (!d.wrong_capture || interval >= d.capture_period)
        return;

    // any pattern of the bank's elements that sets other units than the word, and any fraction, held until
    // the next load
    std::uniform_int_distribution<std::uint32_t> code(0, 0x3FF);
    std::uint32_t fine = code(capture_random_);
    while (fine_units(fine) == static_cast<int>(word >> 10))
        fine = code(capture_random_);
    std::uint32_t fraction = code(capture_random_);
    logic_.overwrite_fine(fine, fraction);
    logic_.eval();
    ++word_changes_.wrong;
}

void Loop::div4_fall()
{
    logic_.in.div4_clk = false;
    logic_.eval();
    div4_high_ = false;
    if (div2_rises)
        div2_rises->push_back(now_);
}

void Loop::rephase(double error)
{
    if (!dco_running_)
        throw meas::Error("the divider cannot be moved while the DCO is stopped");
    double target = reference_edge(reference_index_) + error;
    if (!(target > now_ + 0.25 * div4_period_))
        throw meas::Error("the requested divider edge lies in the past");
    double periods = std::ceil((target - now_) / div4_period_) - 1;
    double first = target - periods * div4_period_;
    int modulus = 4 + clamp_code(logic_.out.n_sel, 2);
    int count = static_cast<int>(periods) + 1;
    counter_ = (modulus - count % modulus) % modulus;
    next_div4_rise_ = first;
    divider_target_ = count > 1 ? target : never;

    // the decision that the logic takes at that edge is the one this error would have given at the edge before,
    // as when the DCO has run at the same codes and phase for a while
    record_.early = error <= parameters_.detector_offset;
    logic_.in.early = record_.early;
    logic_.eval();
    if (div4_high_)
        next_div4_fall_ = std::max(now_ + 0.25 * (first - now_), first - 0.5 * div4_period_);
}

void Loop::write(std::uint32_t address, std::uint32_t data)
{
    apb_pending_ = true;
    apb_write_ = true;
    apb_address_ = address;
    apb_data_ = data;
    for (int count = 0; apb_pending_; ++count) {
        if (count > apb_cycle_limit)
            throw meas::Error("APB write to " + std::to_string(address) + " did not complete");
        cycle();
    }
}

std::uint32_t Loop::read(std::uint32_t address)
{
    apb_pending_ = true;
    apb_write_ = false;
    apb_address_ = address;
    for (int count = 0; apb_pending_; ++count) {
        if (count > apb_cycle_limit)
            throw meas::Error("APB read of " + std::to_string(address) + " did not complete");
        cycle();
    }
    return apb_result_;
}

}  // namespace model
