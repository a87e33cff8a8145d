# figtoa: build, simulate and sign off.
#   make sim     the whole channel at typical: hits, ToA, ToT, trim code, power
#   make check   everything from source: logic, tests, then `signoff run` on each configuration
#   make logic-bench   the calibration logic's self-checking Icarus bench and reset test
#   make layout  the drawn cells' GDS (klayout.db script layout/figtoa_layout.py) into build/layout
#   make flow    the calibration logic through the stock OpenROAD flow (sky130hd, 40 MHz) into build/flow
SHELL    := /bin/bash
PYTHON   ?= python3
IVERILOG ?= iverilog
VVP      ?= vvp
export TMPDIR ?= /tmp

RTL      := rtl/figtoa_cal.sv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl layout extracted layout-png logic-bench flow test sim check signoff clean

all: rtl

# d_cosim image of the logic (Icarus, loaded by ngspice's ivlng)
build/rtl/cal: $(RTL) rtl/figtoa_cal_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

build/rtl/cal_tb: $(RTL) tb/figtoa_cal_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# the logic with the threshold and mismatch benches' code sweep and fixed-code window (bench stimulus) in one image
build/rtl/cal_sweep: $(RTL) benches/lib/sweep.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s figtoa_cal_sweep_cosim -o $@ $^

rtl: build/rtl/cal build/rtl/cal_tb build/rtl/cal_sweep

# the drawn cells (klayout.db): build/layout/figtoa_disc.gds, build/layout/figtoa_dac.gds
LAYOUT_CELLS ?= figtoa_disc,figtoa_dac
layout:
	$(PYTHON) layout/figtoa_layout.py build/layout --only $(LAYOUT_CELLS)

# their extraction (Magic, through signoff), less the dummy transistors, for the
# whole-channel benches of signoff/figtoa.toml and figtoa_crossings.toml
extracted: layout
	signoff extract signoff/figtoa_disc.toml figtoa_disc
	signoff extract signoff/figtoa_dac.toml figtoa_dac
	$(PYTHON) layout/reduce_extracted.py build/extracted/figtoa_disc.spice build/extracted/figtoa_disc.reduced.spice
	$(PYTHON) layout/reduce_extracted.py build/extracted/figtoa_dac.spice build/extracted/figtoa_dac.reduced.spice

# the layouts' pictures in docs/ (committed)
layout-png:
	$(PYTHON) layout/figtoa_layout.py build/layout --only $(LAYOUT_CELLS) --png docs

# prints rtl_failures, reset_unknown_outputs and search_noise_misses; fails if the bench did not finish
logic-bench: build/rtl/cal_tb
	@$(VVP) -n build/rtl/cal_tb > build/rtl/cal_tb.log; rc=$$?; \
	  grep -E '^(ok|FAIL|miss|noise|reset test)' build/rtl/cal_tb.log >&2; \
	  grep -E '^(rtl_failures|reset_unknown_outputs|search_noise_misses) = ' build/rtl/cal_tb.log; \
	  test $$rc -eq 0 && test $$(grep -cE '^(rtl_failures|reset_unknown_outputs|search_noise_misses) = ' build/rtl/cal_tb.log) -eq 3

# prints route_drc_violations, antenna_violations and the derated setup and hold
# slack at the slow and the fast corner; fails if any step or figure fails
flow:
	bash flow/run.sh build/flow

test:
	$(PYTHON) -m pytest -q tests

sim: rtl layout extracted
	signoff sim signoff/figtoa.toml channel --corner tt

# every configuration in signoff/, one after another, each with all the cores
# (`nproc`, which follows taskset): a configuration started beside another at
# a low priority got no CPU on a 2-core machine and its runs timed out
JOBS ?= $(shell nproc)
signoff: rtl layout extracted
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c -j $(JOBS)"; signoff run $$c -j $(JOBS) || rc=1; done; exit $$rc

check: rtl test signoff

clean:
	rm -rf build
