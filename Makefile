# Liftick: tables, benches, the lock run, plots and the check

SHELL := /bin/bash
BUILD := $(abspath build)
PYTHON ?= python3
CORNER ?= tt
BENCH ?= vco
SIGNOFF ?= signoff
CONFIG := signoff/liftick.toml

.PHONY: all setup measure model model-test test tables tables-built bench lock loop params phase-noise crossings whole behavioural swap plots check clean rtl logic

all: measure

setup:
	sh scripts/setup

measure:
	$(MAKE) -C tools/measure BUILD=$(BUILD)

test: measure rtl model-test
	$(MAKE) -C tools/measure BUILD=$(BUILD) test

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

# sizing tables: the committed ones, and the fresh ones that signoff compares with them
tables:
	$(PYTHON) tables/generate.py --out tables

tables-built:
	$(PYTHON) tables/generate.py --out $(BUILD)/tables

# one bench at one corner, for example make bench BENCH=divider CORNER=slow
bench: measure
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the lock bench on its own at typical (settling run and transistor check), its figures and the lock
# transient plot; make bench BENCH=lock runs it under signoff, with its rows judged
lock: setup measure
	set -o pipefail; LIFTICK_CORNER=tt $(PYTHON) benches/lock.py | tee $(BUILD)/lock.txt
	$(PYTHON) benches/plot.py lock $(BUILD)/benches/lock doc/lock_transient.png

# the loop bench on its own at typical
loop: measure model
	set -o pipefail; LIFTICK_CORNER=tt $(PYTHON) benches/pll.py loop | tee $(BUILD)/loop.txt

# the typical corner's measured parameters, which the logic bench runs on
params: measure model
	LIFTICK_CORNER=tt $(PYTHON) benches/pll.py params --out tests/cases/logic/tt.params

# the closed loop's phase noise by source at slow, from that corner's block measurements
phase-noise: setup measure model
	mkdir -p $(BUILD)/noise
	LIFTICK_CORNER=slow $(PYTHON) benches/pll.py params --out $(BUILD)/noise/slow.params
	$(BUILD)/bin/liftick-model noise $(BUILD)/noise/slow.params --out $(BUILD)/noise/slow.csv
	$(PYTHON) benches/plot.py noise $(BUILD)/noise/slow.csv doc/phase_noise.png slow

# each block's shortest bench at the crossings that the corners do not pair, outside CI; every
# result goes to build/crossings, failures too
CROSSINGS := cold hot_low hot_high slow_devices fast_devices
CROSSING_BENCHES := vco divider pump window
crossings: measure
	mkdir -p $(BUILD)/crossings
	for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    LIFTICK_CORNER=$$crossing $(PYTHON) benches/$$bench.py > $(BUILD)/crossings/$$bench.$$crossing.txt 2>&1 \
	        || echo "$$bench at $$crossing failed" | tee -a $(BUILD)/crossings/failed.txt; \
	done; done

# the whole transistor loop for 260 ns from band 7 and vctl 0.987 V at typical, about 35 minutes of CPU
whole: measure
	$(PYTHON) benches/loop.py --folder whole --band 7 --vctl 0.987 --fb-delay 3.16e-9 --tstop 260e-9

# the loop with every block behavioural, for development only
behavioural: measure
	$(PYTHON) benches/loop.py --behavioural all --folder behavioural

# the swap ladder: every block behavioural, then one block after another on transistors
swap: measure
	$(PYTHON) benches/swap.py | tee $(BUILD)/swap.txt

plots: setup measure
	$(SIGNOFF) sim $(CONFIG) vco --corner tt
	$(PYTHON) benches/plot.py tuning $(BUILD)/signoff/liftick.sim.vco/spec/vco/tt doc/tuning_curves.png

check: setup test tables-built
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
