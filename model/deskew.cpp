#include "deskew.h"

#include <verilated.h>

#include <cmath>
#include <fstream>
#include <set>
#include <sstream>

#include "Vpll_deskew.h"
#include "error.h"
#include "table.h"

namespace model {

using meas::Error;

namespace {

bool parse_code(const std::string& text, int limit, int& value)
{
    if (text.empty() || text.size() > 2)
        return false;
    value = 0;
    for (char digit : text) {
        if (digit < '0' || digit > '9')
            return false;
        value = 10 * value + (digit - '0');
    }
    return value <= limit;
}

std::vector<std::string> fields_of(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

}  // namespace

SpineTable parse_spine_table(std::string_view text, const std::string& origin)
{
    SpineTable table;
    std::set<std::pair<int, int>> b_rows;
    std::set<int> coarse_rows, fine_rows;
    std::array<double, coarse_codes> coarse_delay{};
    std::array<double, fine_counts> fine_delay{};
    bool header = false;
    int a_rows = 0;

    std::istringstream stream{std::string(text)};
    std::string line;
    long number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        if (line.empty() || line[0] == '#')
            continue;
        std::string where = origin + ":" + std::to_string(number) + ": ";
        if (!header) {
            if (line != "kind,coarse,fine,delay_ps")
                throw Error(where + "expected the header kind,coarse,fine,delay_ps");
            header = true;
            continue;
        }
        auto fields = fields_of(line);
        if (fields.size() != 4)
            throw Error(where + "expected 4 fields");
        int coarse = 0, fine = 0;
        double delay = 0;
        if (!parse_code(fields[1], coarse_codes - 1, coarse))
            throw Error(where + "coarse code '" + fields[1] + "' is not 0 to 15");
        if (!parse_code(fields[2], fine_counts - 1, fine))
            throw Error(where + "fine count '" + fields[2] + "' is not 0 to 16");
        if (!meas::parse_number(fields[3], delay))
            throw Error(where + "delay '" + fields[3] + "' is not a number");
        delay *= 1e-12;

        const std::string& kind = fields[0];
        if (kind == "a") {
            ++a_rows;
            table.a = delay;
            table.a_coarse = coarse;
            table.a_fine = fine;
        } else if (kind == "b") {
            if (!b_rows.insert({coarse, fine}).second)
                throw Error(where + "code " + fields[1] + "/" + fields[2] + " given twice");
            table.b[coarse][fine] = delay;
        } else if (kind == "coarse") {
            if (fine != 0)
                throw Error(where + "a coarse row is taken at fine 0");
            if (!coarse_rows.insert(coarse).second)
                throw Error(where + "coarse code " + fields[1] + " given twice");
            coarse_delay[coarse] = delay;
        } else if (kind == "fine") {
            if (!fine_rows.insert(fine).second)
                throw Error(where + "fine count " + fields[2] + " given twice");
            fine_delay[fine] = delay;
        } else {
            throw Error(where + "unknown kind '" + kind + "'");
        }
    }

    if (!header)
        throw Error(origin + ": no table");
    if (a_rows != 1)
        throw Error(origin + ": needs exactly one row of kind a, found " + std::to_string(a_rows));
    bool full = !b_rows.empty();
    bool split = !coarse_rows.empty() || !fine_rows.empty();
    if (full && split)
        throw Error(origin + ": rows of kind b mixed with coarse and fine rows");
    if (full && b_rows.size() != static_cast<std::size_t>(coarse_codes * fine_counts))
        throw Error(origin + ": " + std::to_string(b_rows.size()) + " of " +
                    std::to_string(coarse_codes * fine_counts) + " codes of B");
    if (!full) {
        if (coarse_rows.size() != coarse_codes || fine_rows.size() != fine_counts)
            throw Error(origin + ": B needs 16 coarse rows and 17 fine rows");
        if (std::fabs(fine_delay[0]) > 1e-15)
            throw Error(origin + ": fine count 0 must add no delay");
        for (int coarse = 0; coarse < coarse_codes; ++coarse)
            for (int fine = 0; fine < fine_counts; ++fine)
                table.b[coarse][fine] = coarse_delay[coarse] + fine_delay[fine];
    }
    return table;
}

SpineTable read_spine_table(const std::string& path)
{
    std::ifstream stream(path, std::ios::binary);
    if (!stream)
        throw Error("cannot read " + path);
    std::ostringstream text;
    text << stream.rdbuf();
    return parse_spine_table(text.str(), path);
}

SpineTable linear_table(double fine_step, int span, double a)
{
    SpineTable table;
    for (int coarse = 0; coarse < coarse_codes; ++coarse)
        for (int fine = 0; fine < fine_counts; ++fine)
            table.b[coarse][fine] = (coarse * span + fine) * fine_step;
    table.a = a;
    return table;
}

Comparator parse_offsets(const std::string& text)
{
    auto comma = text.find(',');
    Comparator comparator;
    if (comma == std::string::npos || text.find(',', comma + 1) != std::string::npos ||
        !meas::parse_number(text.substr(0, comma), comparator.offset0) ||
        !meas::parse_number(text.substr(comma + 1), comparator.offset1))
        throw Error("--offsets takes O0,O1 in ps, not '" + text + "'");
    comparator.offset0 *= 1e-12;
    comparator.offset1 *= 1e-12;
    return comparator;
}

struct DeskewLogic::Model {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vpll_deskew> top;
};

DeskewLogic::DeskewLogic(std::uint64_t seed) : model_(std::make_unique<Model>())
{
    model_->context = std::make_unique<VerilatedContext>();
    model_->context->randReset(2);
    model_->context->randSeed(static_cast<int>(seed % 2147483647u) + 1);
    model_->top = std::make_unique<Vpll_deskew>(model_->context.get());
}

DeskewLogic::~DeskewLogic()
{
    model_->top->final();
}

void DeskewLogic::reset()
{
    auto& top = *model_->top;
    top.rst_n = 0;
    top.run = 0;
    top.skew_early = 0;
    for (int edge = 0; edge < 3; ++edge) {
        top.ref_clk = 0;
        top.eval();
        top.ref_clk = 1;
        top.eval();
    }
    top.ref_clk = 0;
    top.rst_n = 1;
    top.eval();
}

void DeskewLogic::cycle(bool run, bool skew_early)
{
    auto& top = *model_->top;
    top.ref_clk = 0;
    top.run = run;
    top.skew_early = skew_early;
    top.carry_fine = static_cast<std::uint8_t>(carry_fine & 31);
    top.eval();
    top.ref_clk = 1;
    top.eval();
}

bool DeskewLogic::swap() const { return model_->top->swap; }
int DeskewLogic::coarse() const { return model_->top->coarse_b; }
int DeskewLogic::fine() const { return __builtin_popcount(model_->top->fine_b); }
bool DeskewLogic::load() const { return model_->top->load_b; }
int DeskewLogic::state() const { return model_->top->state; }
bool DeskewLogic::converged() const { return model_->top->converged; }

SpineModel::SpineModel(const SpineTable& table, const Comparator& comparator, int carry_fine, std::uint64_t seed)
    : table_(table), comparator_(comparator), logic_(seed)
{
    logic_.carry_fine = carry_fine;
    logic_.reset();
    applied_coarse_ = handed_coarse_ = logic_.coarse();
    applied_fine_ = handed_fine_ = logic_.fine();
    last_load_ = logic_.load();
}

double SpineModel::cycle(bool run)
{
    if (apply_in_ > 0 && --apply_in_ == 0) {
        applied_coarse_ = handed_coarse_;
        applied_fine_ = handed_fine_;
    }
    double skew = table_.a + a_extra - table_.b[applied_coarse_][applied_fine_];
    bool early = logic_.swap() ? skew > comparator_.offset1 : skew < comparator_.offset0;

    // the line takes the code after the toggle's edge and applies it a little later
    logic_.cycle(run, early);
    if (logic_.load() != last_load_) {
        last_load_ = logic_.load();
        handed_coarse_ = logic_.coarse();
        handed_fine_ = logic_.fine();
        apply_in_ = apply_cycles;
        ++toggles;
    }
    return skew;
}

DeskewRun run_deskew(const SpineTable& table, const DeskewSettings& settings)
{
    if (settings.windows < 1 || settings.after_windows < 1)
        throw Error("the run needs at least one window before and after convergence");
    SpineModel spine(table, settings.comparator, settings.carry_fine, settings.seed);
    const DeskewLogic& logic = spine.logic();

    DeskewRun run;
    long converged_cycle = -1;
    long limit = settings.windows * window_cycles;
    for (long cycle = 0; cycle < limit; ++cycle) {
        spine.a_extra = settings.drift_per_window * static_cast<double>(cycle) / window_cycles;
        double skew = spine.cycle(true);

        if (converged_cycle < 0 && logic.converged()) {
            converged_cycle = cycle;
            run.converged_window = cycle / window_cycles;
            limit = std::max(limit, (run.converged_window + 1 + settings.after_windows) * window_cycles);
        }
        // the hand-over of the midpoint takes an edge and the line's own delay
        if (converged_cycle >= 0 && cycle > converged_cycle + 1 + apply_cycles)
            run.after.push_back(skew);

        if ((cycle + 1) % window_cycles == 0)
            run.windows.push_back(
                {cycle / window_cycles, logic.state(), logic.swap(), logic.coarse(), logic.fine(), skew});
    }
    if (converged_cycle < 0)
        throw Error("no convergence within " + std::to_string(settings.windows) + " windows");
    return run;
}

double worst_skew(const std::vector<double>& skews)
{
    if (skews.empty())
        throw Error("no skew to measure");
    double worst = 0;
    for (double skew : skews) {
        if (!std::isfinite(skew))
            throw Error("skew is not finite");
        if (std::fabs(skew) > std::fabs(worst))
            worst = skew;
    }
    return worst;
}

std::vector<std::pair<std::string, double>> deskew_figures(const SpineTable& table, const DeskewSettings& settings,
                                                           const std::string& series)
{
    auto run = run_deskew(table, settings);
    if (!series.empty()) {
        std::ofstream stream(series);
        stream << "window,state,swap,coarse,fine,skew_ps\n";
        for (const auto& window : run.windows)
            stream << window.index << "," << window.state << "," << (window.swap ? 1 : 0) << "," << window.coarse
                   << "," << window.fine << "," << meas::to_text(window.skew * 1e12) << "\n";
        if (!stream)
            throw Error("cannot write " + series);
    }
    double worst = worst_skew(run.after);
    const Window& last = run.windows.back();
    return {{"skew_ps", std::fabs(worst) * 1e12},
            {"skew_signed_ps", worst * 1e12},
            {"converged_window", static_cast<double>(run.converged_window)},
            {"held_windows", static_cast<double>(run.windows.size()) - 1 - static_cast<double>(run.converged_window)},
            {"coarse_b", static_cast<double>(last.coarse)},
            {"fine_b", static_cast<double>(last.fine)}};
}

}  // namespace model
