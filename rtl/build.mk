LOOP_SOURCES := \
  rtl/pll_pkg.sv \
  rtl/pll_sync_fall.sv \
  rtl/pll_reset_sync.sv \
  rtl/pll_gray_sync.sv \
  rtl/pll_count_cdc.sv \
  rtl/pll_band_search.sv \
  rtl/pll_loss_monitor.sv \
  rtl/pll_decision_history.sv \
  rtl/pll_gear_ctrl.sv \
  rtl/pll_pi_filter.sv \
  rtl/pll_lock_detect.sv \
  rtl/pll_word_cdc.sv \
  rtl/pll_fine_encoder.sv \
  rtl/pll_sigma_delta.sv \
  rtl/pll_core.sv

CORE_SOURCES := $(LOOP_SOURCES) rtl/pll_delay_load.sv rtl/pll_deskew.sv rtl/pll_regs.sv \
  rtl/pll_top.sv

RTL_TESTS := tb_gear_shift tb_integral_mean tb_pi_filter tb_fine_encoder tb_word_cdc tb_lock \
  tb_count_cdc tb_band_search tb_loss tb_start tb_apb tb_cold_start tb_deskew tb_delay_start
RTL_TEST_BUILD := build/rtl-test
RTL_JOBS ?= 2
VERILATOR ?= verilator

COSIM_BUILD := build/cosim
COSIM_WRAPPER := bench/cosim/pll_logic_cosim.sv

.PHONY: rtl-lint rtl-test rtl-test-build cosim

rtl-lint:
	$(VERILATOR) --lint-only -Wall --top-module pll_top $(CORE_SOURCES)

$(RTL_TEST_BUILD)/%/run: tests/rtl/%.sv $(wildcard tests/rtl/*.svh) $(CORE_SOURCES)
	mkdir -p $(RTL_TEST_BUILD)
	$(VERILATOR) --binary -j $(RTL_JOBS) --timescale 1ps/1ps -Wno-WIDTH -Wno-ZERODLY --Mdir $(RTL_TEST_BUILD)/$* --top-module $* \
	  -Itests/rtl -o run $(CORE_SOURCES) $<

rtl-test-build: $(foreach test,$(RTL_TESTS),$(RTL_TEST_BUILD)/$(test)/run)

# every test runs even when an earlier one fails; the simulator's own
# $finish notice is dropped so that each log ends with its count
rtl-test: $(foreach test,$(RTL_TESTS),$(RTL_TEST_BUILD)/$(test)/run)
	@status=0; \
	for test in $(RTL_TESTS); do \
	  echo "$$test"; \
	  $(RTL_TEST_BUILD)/$$test/run +verilator+quiet > $(RTL_TEST_BUILD)/$$test/log 2>&1 || status=1; \
	  grep -v 'Verilog \$$finish$$' $(RTL_TEST_BUILD)/$$test/log; \
	done; \
	exit $$status

# vlnggen names its library after a .v source and finds none here, so it
# comes out as .so and is renamed. ngspice exits 0 when the build fails, and
# d_cosim numbers the bits in the order of the generated headers, so both
# headers are compared with the bit map of the wrapper.
COSIM_PORTS := VL_DATA(,din,30,0) VL_DATA(,din_cfg,28,0) VL_DATA(,din_gain,19,0) VL_DATA(,dout,21,0)

cosim: $(COSIM_BUILD)/pll_logic_cosim.so

$(COSIM_BUILD)/pll_logic_cosim.so: $(LOOP_SOURCES) $(COSIM_WRAPPER)
	rm -rf $(COSIM_BUILD)/_obj_dir $(COSIM_BUILD)/.so $@
	mkdir -p $(COSIM_BUILD)
	cd $(COSIM_BUILD) && ngspice vlnggen $(abspath $(LOOP_SOURCES) $(COSIM_WRAPPER)) > vlnggen.log 2>&1
	test -f $(COSIM_BUILD)/.so || { tail -n 20 $(COSIM_BUILD)/vlnggen.log; exit 1; }
	test "$$(cat $(addprefix $(COSIM_BUILD)/_obj_dir/,inputs.h outputs.h) | grep '^VL_DATA' | tr '\n' ' ')" = "$(COSIM_PORTS) "
	mv $(COSIM_BUILD)/.so $@

# Icarus reset test: prints unknown_bits and state_errors, and fails only when the tool does
RESET_BUILD := build/reset-test
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: reset-test

reset-test: $(CORE_SOURCES) tests/reset/tb_reset.sv
	@mkdir -p $(RESET_BUILD)
	@$(IVERILOG) -g2012 -o $(RESET_BUILD)/tb_reset.vvp -s tb_reset $(CORE_SOURCES) tests/reset/tb_reset.sv \
	  > $(RESET_BUILD)/compile.log 2>&1 || { cat $(RESET_BUILD)/compile.log >&2; exit 1; }
	@$(VVP) -n $(RESET_BUILD)/tb_reset.vvp
