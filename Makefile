CORNER ?= tt
N ?=
PYTHON ?= python3
JOBS ?= 4
BLOCKS := dco bias prescaler counter bbpd spine_path delay_line skew_cmp

.PHONY: all tools test blocks loop spine delay-steps flow flow-check signoff wires results jitter ripple sweep clean

all: tools cosim model

tools:
	cmake -S . -B build/cpp -DCMAKE_BUILD_TYPE=Release
	cmake --build build/cpp -j$(JOBS)

include rtl/build.mk

.PHONY: model
# the model is a target of the C++ build
model: tools

test: tools rtl-test-build
	ctest --test-dir build/cpp --output-on-failure

blocks: tools
	@for block in $(BLOCKS); do \
	    echo "== $$block at $(CORNER)"; \
	    $(PYTHON) bench/run.py $$block --corner $(CORNER) || exit 1; \
	done

loop: tools cosim
	$(PYTHON) bench/run.py loop --corner $(CORNER) --whole $(if $(N),--n $(N))

spine: tools model
	$(PYTHON) bench/run.py spine --corner $(CORNER)

# the delay line's held-code steps at every corner with normal and doubled wires, under build/delay_steps;
# run with -j6, one ngspice run each
STEP_RUNS := tt-1 ss-1 ff-1 tt-2 ss-2 ff-2
delay-steps: $(addprefix delay-steps-,$(STEP_RUNS))

delay-steps-%:
	@mkdir -p build/delay_steps
	@BENCH_WSCALE=$(word 2,$(subst -, ,$*)) BENCH_FOLDER=$(CURDIR)/build/delay_steps/$* \
	    $(PYTHON) bench/run.py delay_line --corner $(word 1,$(subst -, ,$*)) --workers 1 > build/delay_steps/$*.log 2>&1; \
	    code=$$?; echo "== delay line steps at $(word 1,$(subst -, ,$*)), wscale $(word 2,$(subst -, ,$*))"; \
	    cat build/delay_steps/$*.log; exit $$code

# the logic through the stock OpenROAD flow, under build/flow
flow:
	$(PYTHON) bench/run.py flow

# the flow's clocks and crossing exceptions on its synthesised netlist, under build/flow_check
flow-check:
	$(PYTHON) bench/run.py flow --constraints

signoff: all
	signoff run signoff/dart_spine.toml

# after make signoff, whose figures the doubled run is set beside
wires: all
	$(PYTHON) bench/wires.py --jobs $(JOBS)

# results table and reports from a run folder, by default the last make signoff's, named by RUN_NAME
RUN ?=
RUN_NAME ?=
PARTS ?= cold,ramps,loop,crossings
REPORT_RUN = $(if $(RUN),--run $(RUN)) --run-name "$(RUN_NAME)"

results:
	$(PYTHON) bench/results.py --run "$(RUN_NAME)" $(if $(RUN),--folder $(RUN))

jitter: tools model
	$(PYTHON) bench/report_jitter.py $(REPORT_RUN) $(if $(NOISE_LOGS),--noise-logs $(NOISE_LOGS))

ripple: tools model
	$(PYTHON) bench/report_ripple.py $(REPORT_RUN) $(if $(REUSE_RESPONSES),--reuse-responses)

sweep: all
	$(PYTHON) bench/report_sweep.py $(REPORT_RUN) --parts $(PARTS)

clean:
	rm -rf build
