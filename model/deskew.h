#pragma once

#include <array>
#include <cstdint>
#include <memory>
#include <string>
#include <string_view>
#include <utility>
#include <vector>

namespace model {

constexpr int coarse_codes = 16;
constexpr int fine_counts = 17;

// DESKEW's reset carry fine count in pll_pkg
constexpr int reset_carry_fine = 6;

// deskew registers of pll_top
namespace reg {
constexpr std::uint32_t deskew = 0x28;
constexpr std::uint32_t deskew_status = 0x2C;
}  // namespace reg

enum DeskewState { deskew_idle = 0, deskew_search0 = 1, deskew_search1 = 2, deskew_move = 3, deskew_hold = 4 };

// path delays in seconds: B's at every code, [coarse][fine count], and A's at its own code
struct SpineTable {
    std::array<std::array<double, fine_counts>, coarse_codes> b{};
    double a = 0;
    int a_coarse = 0;
    int a_fine = 0;
};

// CSV with the header kind,coarse,fine,delay_ps. B is given either as every
// code (kind b) or as 16 coarse rows at fine 0 plus 17 fine rows, each the
// delay that fine count adds (kind fine, its coarse column naming the code it
// was measured at); one row of kind a gives A's path at A's code.
SpineTable parse_spine_table(std::string_view text, const std::string& origin);
SpineTable read_spine_table(const std::string& path);

// the same step everywhere: coarse steps worth span fine steps, A at a
SpineTable linear_table(double fine_step, int span, double a);

// the comparator's offsets in the two swap states: early = 1 when
// a - b < offset0 with swap 0, and raw early = 1 when a - b > offset1 with
// swap 1 (the logic inverts that decision)
struct Comparator {
    double offset0 = 0;
    double offset1 = 0;
};

// the Verilated pll_deskew, one reference cycle a call
class DeskewLogic {
public:
    explicit DeskewLogic(std::uint64_t seed);
    ~DeskewLogic();

    void reset();
    void cycle(bool run, bool skew_early);

    int carry_fine = reset_carry_fine;
    bool swap() const;
    int coarse() const;
    int fine() const;
    bool load() const;
    int state() const;
    bool converged() const;

private:
    struct Model;
    std::unique_ptr<Model> model_;
};

// reference cycles from a load toggle until the delay line applies its code
constexpr int apply_cycles = 1;

// the Verilated controller driving a spine model, one reference cycle a call
class SpineModel {
public:
    SpineModel(const SpineTable& table, const Comparator& comparator, int carry_fine, std::uint64_t seed);

    // the skew a - b that the comparator decided on before the edge
    double cycle(bool run);

    const DeskewLogic& logic() const { return logic_; }
    // added to A's delay, for a drift
    double a_extra = 0;
    long toggles = 0;

private:
    const SpineTable& table_;
    Comparator comparator_;
    DeskewLogic logic_;
    int applied_coarse_ = 0;
    int applied_fine_ = 0;
    int handed_coarse_ = 0;
    int handed_fine_ = 0;
    int apply_in_ = 0;
    bool last_load_ = false;
};

struct Window {
    long index = 0;
    int state = 0;
    bool swap = false;
    int coarse = 0;
    int fine = 0;
    double skew = 0;
};

struct DeskewRun {
    std::vector<Window> windows;
    long converged_window = -1;
    // skew a - b at every cycle after the window of convergence
    std::vector<double> after;
};

struct DeskewSettings {
    Comparator comparator;
    long windows = 300;
    long after_windows = 10;
    // added to A's delay per window, from the first window
    double drift_per_window = 0;
    int carry_fine = reset_carry_fine;
    std::uint64_t seed = 1;
};

// cycles in one of the controller's windows: a load, the settling edges
// and the 16 summed decisions
constexpr long window_cycles = 1 + 4 + 16;

// throws when the controller does not converge with enough windows left
DeskewRun run_deskew(const SpineTable& table, const DeskewSettings& settings);

// the skew of largest magnitude, with its sign; empty or non-finite input fails
double worst_skew(const std::vector<double>& skews);

// the figures of one run, and the trajectory to a CSV when a path is given
std::vector<std::pair<std::string, double>> deskew_figures(const SpineTable& table, const DeskewSettings& settings,
                                                           const std::string& series);

// two offsets as O0,O1 in ps
Comparator parse_offsets(const std::string& text);

}  // namespace model
