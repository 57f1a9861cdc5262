#include "logic.h"

#include <verilated.h>

#include "Vpll_top.h"
#include "Vpll_top___024root.h"

namespace model {

std::uint32_t Registers::ctrl_word(bool restart) const
{
    return static_cast<std::uint32_t>(n_sel & 3) | (auto_relock ? 1u << 2 : 0u) | (restart ? 1u << 4 : 0u);
}

std::uint32_t Registers::start_word_field() const
{
    return static_cast<std::uint32_t>(start_state & 7) | static_cast<std::uint32_t>(start_gear & 7) << 3 |
           static_cast<std::uint32_t>(start_band & 31) << 6 | (start_word & 0xFFFF) << 11;
}

std::uint32_t Registers::gear_word() const
{
    return static_cast<std::uint32_t>(gear_min_cycles & 0xFF) | static_cast<std::uint32_t>(shift_threshold & 31) << 8 |
           static_cast<std::uint32_t>(gear5_step & 3) << 13 | static_cast<std::uint32_t>(acquire_limit & 0xFFFF) << 16;
}

std::uint32_t Registers::lock_word() const
{
    return static_cast<std::uint32_t>(lock_window & 0x7F) | static_cast<std::uint32_t>(lock_threshold & 0x7F) << 7 |
           static_cast<std::uint32_t>(loss_threshold & 0x7F) << 14;
}

namespace {

// flops without a reset start from seeded random values
std::unique_ptr<VerilatedContext> context_for(std::uint64_t seed)
{
    auto context = std::make_unique<VerilatedContext>();
    context->randReset(2);
    context->randSeed(static_cast<int>(seed % 2147483647u) + 1);
    return context;
}

class TopLogic : public Logic {
public:
    explicit TopLogic(std::uint64_t seed) : context_(context_for(seed)), top_(std::make_unique<Vpll_top>(context_.get())) {}
    ~TopLogic() override { top_->final(); }

    void eval() override
    {
        top_->ref_clk = in.ref_clk;
        top_->div4_clk = in.div4_clk;
        top_->rst_n = in.rst_n;
        top_->early = in.early;
        top_->psel = in.psel;
        top_->penable = in.penable;
        top_->pwrite = in.pwrite;
        top_->paddr = static_cast<std::uint8_t>(in.paddr);
        top_->pwdata = in.pwdata;
        top_->eval();
        out.prdata = top_->prdata;
        out.pready = top_->pready;
        out.pslverr = top_->pslverr;
        out.bias_en = top_->bias_en;
        out.band = top_->band;
        out.fine = fine_units(top_->fine);
        out.dither = top_->dither;
        out.n_sel = top_->n_sel;
        out.lock = top_->lock;
        out.cal_fail = top_->cal_fail;
        out.state = top_->state;
        out.gear = top_->gear;
    }

    // Read from the model's own state, not through public marks: public scopes took other seeded start values,
    // and a model holding them could hang in Verilator's scope removal when it was destroyed.
    bool crossing_load() const override
    {
        auto* state = root();
        return !state->pll_top__DOT__u_core__DOT__u_word_cdc__DOT__running ||
               state->pll_top__DOT__u_core__DOT__u_word_cdc__DOT__toggle_sync !=
                   state->pll_top__DOT__u_core__DOT__u_word_cdc__DOT__toggle_seen;
    }
    std::uint32_t crossing_word() const override { return root()->pll_top__DOT__u_core__DOT__word; }
    int search_count() const override { return root()->pll_top__DOT__search_count; }
    std::uint32_t search_word() const override { return root()->pll_top__DOT__u_core__DOT__search_word; }

    // Verilator keeps the fine register as the output port itself and the fraction register under the core's
    // net. They are written there rather than made public, because public copies take other seeded start
    // values and would move every seeded run of the model.
    void overwrite_fine(std::uint32_t code, std::uint32_t fraction) override
    {
        top_->fine = static_cast<std::uint16_t>(code & 0x3FF);
        root()->pll_top__DOT__u_core__DOT__fraction = static_cast<std::uint16_t>(fraction & 0x3FF);
    }

private:
    Vpll_top___024root* root() const { return top_->rootp; }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_top> top_;
};

}  // namespace

std::unique_ptr<Logic> make_logic(std::uint64_t seed)
{
    return std::make_unique<TopLogic>(seed);
}

}  // namespace model
