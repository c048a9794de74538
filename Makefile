# Liftick: tables, benches, the lock run, plots and the check

SHELL := /bin/bash
BUILD := $(abspath build)
PYTHON ?= python3
CORNER ?= tt
BENCH ?= vco
SIGNOFF ?= signoff
CONFIG := signoff/liftick.toml
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all setup measure model model-test test tables tables-built bench lock loop window noise params phase-noise crossings whole behavioural swap plots check clean rtl logic monitor flow layout gds layout-plot

all: measure

setup:
	sh scripts/setup

measure:
	$(MAKE) -C tools/measure BUILD=$(BUILD)

test: measure rtl model-test
	$(MAKE) -C tools/measure BUILD=$(BUILD) test
	$(PYTHON) tests/benches/test_pump.py
	$(PYTHON) tests/benches/test_vco.py
	$(PYTHON) tests/benches/test_spur.py
	$(PYTHON) tests/benches/test_window.py
	$(PYTHON) tests/benches/test_noise.py
	$(PYTHON) tests/benches/test_parameters.py
	$(PYTHON) tests/benches/test_tuning.py
	$(PYTHON) tests/benches/test_restart.py
	$(PYTHON) tests/benches/test_reset.py
	$(PYTHON) tests/benches/test_dc.py
	$(PYTHON) tests/benches/test_oscillator.py
	$(PYTHON) tests/layout/test_reduce.py
	$(PYTHON) tests/benches/test_flow.py

# the logic through the stock OpenROAD flow, every output under build/flow
flow:
	flow/run $(BUILD)/flow

# the loop model around the Verilated logic, build/bin/liftick-model, and its tests
model:
	$(MAKE) -C model BUILD=$(BUILD)

model-test: model
	$(MAKE) -C model BUILD=$(BUILD) test

# the logic: lint and the reset test in Icarus, which fails on any unknown output
rtl:
	verilator --lint-only -Wall --top-module liftick_ctrl rtl/*.sv
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -Wno-timescale -o $(BUILD)/rtl/reset_test rtl/*.sv tests/rtl/reset_test.sv
	vvp -n $(BUILD)/rtl/reset_test

# the logic's self-checking bench around the model, at typical
logic:
	$(PYTHON) benches/logic.py

# the frequency monitor's bench around the model, at typical
monitor:
	$(PYTHON) benches/monitor.py

# sizing tables: the committed ones, and the fresh ones that signoff compares with them
tables:
	$(PYTHON) tables/generate.py --out tables

tables-built:
	$(PYTHON) tables/generate.py --out $(BUILD)/tables

# the drawn divide-by-2: its GDS, Magic's extraction, and the reduced extraction that every bench
# simulates
LAYOUT := $(BUILD)/layout
layout: $(LAYOUT)/div2_cml.spice

# the GDS alone, which the layout fault rebuilds: its extraction would stop on the mismatch
gds: $(LAYOUT)/div2_cml.gds

$(LAYOUT)/div2_cml.gds: layout/div2_cml.py
	mkdir -p $(LAYOUT)
	$(KLAYOUT) -rd gds=$@ -r layout/div2_cml.py

$(LAYOUT)/div2_cml.spice: $(LAYOUT)/div2_cml.gds layout/reduce.py blocks/div2_cml.spice
	$(SIGNOFF) extract signoff/div2_cml.toml -D extracted= --out $(LAYOUT)/extract --to $(LAYOUT)/magic div2_cml
	$(PYTHON) layout/reduce.py $(LAYOUT)/magic/div2_cml.spice --out $@

# the layout's picture in doc/
layout-plot: $(LAYOUT)/div2_cml.gds
	$(KLAYOUT) -rd gds=$< -rd png=doc/div2_cml_layout.png -r layout/picture.py

# one bench at one corner, for example make bench BENCH=divider CORNER=slow
bench: measure model layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the lock bench on its own at typical (settling run and transistor check), its figures and the lock
# transient plot in build/; make bench BENCH=lock runs it under signoff, with its rows judged
lock: setup measure layout
	set -o pipefail; LIFTICK_CORNER=tt $(PYTHON) benches/lock.py | tee $(BUILD)/lock.txt
	$(PYTHON) benches/plot.py lock $(BUILD)/benches/lock $(BUILD)/lock_transient.png

# the loop bench on its own at typical
loop: measure model layout
	set -o pipefail; LIFTICK_CORNER=tt $(PYTHON) benches/pll.py loop | tee $(BUILD)/loop.txt

# the window bench on its own, for example make window CORNER=slow; in sign-off the loop bench makes
# the same runs and prints their figures as window_*
window: measure layout
	set -o pipefail; LIFTICK_CORNER=$(CORNER) $(PYTHON) benches/window.py | tee $(BUILD)/window.txt

# the noise bench on its own at slow: the lock band's measurements with the noise rows, and the
# jitter from the model's noise run
noise: measure model layout
	set -o pipefail; LIFTICK_CORNER=slow $(PYTHON) benches/pll.py noise | tee $(BUILD)/noise.txt

# the typical corner's measured parameters, which the logic bench runs on
params: measure model layout
	LIFTICK_CORNER=tt $(PYTHON) benches/pll.py params --out tests/cases/logic/tt.params

# the closed loop's phase noise by source at slow, from the noise bench's run there, plotted in build/
phase-noise: setup measure model layout
	set -o pipefail; LIFTICK_CORNER=slow $(PYTHON) benches/pll.py noise | tee $(BUILD)/noise.txt
	$(PYTHON) benches/plot.py noise $(BUILD)/benches/noise/phase_noise.csv \
		$(BUILD)/benches/noise/oscillator_noise.csv $(BUILD)/phase_noise.png slow

# each block's shortest bench at the crossings that the corners do not pair, outside CI. One run
# is one target, so make -j2 crossings runs two at a time. Every run keeps its folder and its
# printout (build/crossings/BENCH.CROSSING.txt, ending in its exit status and CPU time), failures
# too, and failed.txt lists the runs that exited non-zero.
CROSSINGS := cold hot_low hot_high slow_devices fast_devices
CROSSING_BENCHES := pump pump_match divider vco window
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(BUILD)/crossings/$(bench).$(crossing).txt))

# every run is made before the target fails on any failed one
crossings: $(CROSSING_RUNS)
	@if [ -s $(BUILD)/crossings/failed.txt ]; then cat $(BUILD)/crossings/failed.txt; exit 1; fi
	@echo "every crossing run exited 0"

$(CROSSING_RUNS): $(BUILD)/crossings/%.txt: | measure layout
	rm -f $@.part
	bench=$(word 1,$(subst ., ,$*)); crossing=$(word 2,$(subst ., ,$*)); \
	folder=$(BUILD)/crossings/$*; mkdir -p $$folder; \
	SIGNOFF_DIR=$$folder LIFTICK_CORNER=$$crossing /usr/bin/time -f "cpu_s = %U user %S system" \
	    $(PYTHON) benches/$$bench.py >> $@.part 2>&1; \
	status=$$?; echo "exit = $$status" >> $@.part; \
	[ $$status = 0 ] || echo "$$bench at $$crossing exited $$status" >> $(BUILD)/crossings/failed.txt; \
	mv $@.part $@

# the whole transistor loop for 260 ns at typical, about 27 minutes of CPU, then the model from the
# same start on the corner's parameter file (about 17 minutes more) and the two compared cycle by
# cycle. Band 6 and vctl 1.0357 V are the lock bench's band search at typical, 3.348 ns is the
# divider's latency from its latency run. The pump is enabled 0.25 ns after the first fb edge
# (7.098 ns), the model's first fb edge falls at 1.6 ns, so its cycles are moved by 5.27 ns.
WHOLE := $(BUILD)/benches/whole
WHOLE_BAND := 6
WHOLE_VCTL := 1.0357
WHOLE_CYCLES := 80
whole: measure model layout
	set -o pipefail; /usr/bin/time -f "cpu_s = %U user %S system" $(PYTHON) benches/loop.py --folder whole \
	    --band $(WHOLE_BAND) --vctl $(WHOLE_VCTL) --fb-delay 3.348e-9 --tstop 260e-9 2>&1 | tee $(BUILD)/whole.txt
	set -o pipefail; LIFTICK_CORNER=tt /usr/bin/time -f "cpu_s = %U user %S system" $(PYTHON) benches/pll.py params \
	    --out $(BUILD)/tt.params 2>&1 | tee -a $(BUILD)/whole.txt
	set -o pipefail; $(BUILD)/bin/liftick-measure clean $(WHOLE)/loop.txt --ref "v(ref)" --fb "v(xtop.fb)" \
	    --up "v(xtop.up)" --dn "v(xtop.dn)" --level 0.75 --limit 150e-12 --from 7.098e-9 \
	    --table $(WHOLE)/phase_enabled.csv --name clean | tee -a $(BUILD)/whole.txt
	set -o pipefail; $(BUILD)/bin/liftick-model step $(BUILD)/tt.params --band $(WHOLE_BAND) --vctl $(WHOLE_VCTL) \
	    --phase 3e-10 --cycles $(WHOLE_CYCLES) --out $(WHOLE)/model_step.csv | tee -a $(BUILD)/whole.txt
	set -o pipefail; $(BUILD)/bin/liftick-measure agreement $(WHOLE)/phase_enabled.csv $(WHOLE)/model_step.csv \
	    --step 3e-10 --offset 5.27e-9 --name model | tee -a $(BUILD)/whole.txt

# the loop with every block behavioural, for development only
behavioural: measure layout
	$(PYTHON) benches/loop.py --behavioural all --folder behavioural

# the swap ladder: every block behavioural, then one block after another on transistors
swap: measure layout
	$(PYTHON) benches/swap.py | tee $(BUILD)/swap.txt

# the committed plots: tuning curves at typical, the lock transient, phase noise by source at slow
# and the layout
plots: lock phase-noise layout-plot
	$(SIGNOFF) sim $(CONFIG) vco --corner tt
	$(PYTHON) benches/plot.py tuning $(BUILD)/signoff/liftick.sim.vco/spec/vco/tt doc/tuning_curves.png
	cp $(BUILD)/lock_transient.png doc/lock_transient.png
	cp $(BUILD)/phase_noise.png doc/phase_noise.png

check: setup test tables-built layout
	$(SIGNOFF) run signoff/div2_cml.toml
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
