#pragma once

#include <cstdint>
#include <memory>

namespace model {

struct LogicInputs {
    bool ref_clk = false;
    bool div4_clk = false;
    bool rst_n = false;
    bool early = false;
    bool psel = false;
    bool penable = false;
    bool pwrite = false;
    std::uint32_t paddr = 0;
    std::uint32_t pwdata = 0;
};

struct LogicOutputs {
    std::uint32_t prdata = 0;
    bool pready = false;
    bool pslverr = false;
    bool bias_en = false;
    int band = 0;
    int fine = 0;
    bool dither = false;
    int n_sel = 0;
    bool lock = false;
    bool cal_fail = false;
    int state = 0;
    int gear = 0;
};

enum State { reset_state = 0, search_state = 1, acquire_state = 2, track_state = 3, fail_state = 4 };

// register block of pll_top, reset values first
namespace reg {
constexpr std::uint32_t ctrl = 0x00;
constexpr std::uint32_t start = 0x04;
constexpr std::uint32_t ki = 0x08;
constexpr std::uint32_t gear = 0x0C;
constexpr std::uint32_t lock = 0x10;
constexpr std::uint32_t search = 0x14;
constexpr std::uint32_t override_codes = 0x18;
constexpr std::uint32_t delay_a = 0x1C;
constexpr std::uint32_t status = 0x20;
constexpr std::uint32_t count = 0x24;
}  // namespace reg

struct Registers {
    int n_sel = 1;
    bool auto_relock = true;
    int start_state = reset_state;
    int start_gear = 1;
    int start_band = 16;
    std::uint32_t start_word = 32 << 10;
    std::uint32_t ki_codes = 11 | 9 << 4 | 4 << 8 | 4 << 12 | 3 << 16;
    int gear_min_cycles = 40;
    int shift_threshold = 4;
    // 0 for 1/16 u, 1 for 1/8 u, 2 for 1/32 u, 3 for 1/64 u
    int gear5_step = 2;
    int acquire_limit = 450;
    int lock_window = 64;
    int lock_threshold = 16;
    int loss_threshold = 32;

    std::uint32_t ctrl_word(bool restart = false) const;
    std::uint32_t start_word_field() const;
    std::uint32_t gear_word() const;
    std::uint32_t lock_word() const;
};

// the Verilated pll_top; the pins are copied in and out on every eval
class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval() = 0;

    // the word crossing's load and word as the next div4_clk rise sees them, and the search's own registers
    virtual bool crossing_load() const = 0;
    virtual std::uint32_t crossing_word() const = 0;
    virtual int search_count() const = 0;
    virtual std::uint32_t search_word() const = 0;

    // the fine encoder's registers written directly, as a capture that failed setup would leave them;
    // eval() must follow
    virtual void overwrite_fine(std::uint32_t code, std::uint32_t fraction) = 0;

    LogicInputs in;
    LogicOutputs out;
};

std::unique_ptr<Logic> make_logic(std::uint64_t seed);

// number of fine units set by a fine code: seven 8u units, then 4u, 2u, 1u
inline int fine_units(std::uint32_t code)
{
    return 8 * __builtin_popcount((code >> 3) & 0x7F) + static_cast<int>(code & 7);
}

}  // namespace model
