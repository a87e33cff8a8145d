# figtoa: build, simulate and sign off.
#   make sim     the whole channel at typical: hits, ToA, ToT, trim code, power
#   make check   everything from source: logic, tests, then `signoff run` on each configuration
#   make logic-bench   the calibration logic's self-checking Icarus benches (alone, and on the model's channel) and reset test
#   make model-params  the real-number model's parameters at each corner (model/params/, committed)
#   make layout  the drawn cells' GDS (klayout.db script layout/figtoa_layout.py) into build/layout
#   make flow    the calibration logic through the stock OpenROAD flow (sky130hd, 40 MHz) into build/flow
#   make datasheet-runs   the datasheet's sweeps at tt into build/datasheet (not part of CI)
#   make datasheet-plots  docs/ds_*.png from those runs and from build/signoff (a whole signoff run)
SHELL    := /bin/bash
# Python's tools (numpy, pytest, klayout, matplotlib) in a venv inside build/,
# made by the first target that needs it, so that an empty HOME serves; every
# recipe, and every bench's post script under signoff, finds it first on PATH
VENV     := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON   := python3
IVERILOG ?= iverilog
VVP      ?= vvp
export TMPDIR ?= /tmp

RTL      := rtl/figtoa_cal.sv
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv rtl layout extracted layout-png logic-bench model-params flow test sim check signoff clean \
        datasheet-runs datasheet-plots

all: rtl

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest klayout matplotlib
	touch $@
venv: $(VENV)/.done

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

# both channels' logic of figtoa2 in one d_cosim image
build/rtl/cal2: $(RTL) rtl/figtoa_cal2_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

rtl: build/rtl/cal build/rtl/cal2 build/rtl/cal_tb build/rtl/cal_sweep build/rtl/logic_tb

# the drawn cells (klayout.db): build/layout/figtoa_disc.gds, build/layout/figtoa_dac.gds
LAYOUT_CELLS ?= figtoa_disc,figtoa_dac
layout: venv
	$(PYTHON) layout/figtoa_layout.py build/layout --only $(LAYOUT_CELLS)

# their extraction (Magic, through signoff), less the dummy transistors, for the
# whole-channel benches of signoff/figtoa.toml and figtoa_crossings.toml
extracted: layout
	signoff extract signoff/figtoa_disc.toml figtoa_disc
	signoff extract signoff/figtoa_dac.toml figtoa_dac
	$(PYTHON) layout/reduce_extracted.py build/extracted/figtoa_disc.spice build/extracted/figtoa_disc.reduced.spice
	$(PYTHON) layout/reduce_extracted.py build/extracted/figtoa_dac.spice build/extracted/figtoa_dac.reduced.spice

# the layouts' pictures in docs/ (committed)
layout-png: venv
	$(PYTHON) layout/figtoa_layout.py build/layout --only $(LAYOUT_CELLS) --png docs

build/rtl/logic_tb: $(RTL) model/figtoa_model.sv tb/figtoa_logic_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $^

# the parameter set with the largest noise of model/params/ (the worst corner
# for the search): the set that the bench around the model reads
WORST_PARAMS = $(shell awk '$$1 == "noise_mv" {print $$2, FILENAME}' model/params/*.txt 2>/dev/null | sort -g | tail -1 | cut -d' ' -f2)

# the logic's two Icarus benches: figtoa_cal_tb (behavioural comparator; prints
# rtl_failures, reset_unknown_outputs, search_noise_misses) and figtoa_logic_tb
# (the logic on the real-number model's channel; prints failures); fails if
# either did not finish or printed less
logic-bench: build/rtl/cal_tb build/rtl/logic_tb
	@test -n "$(WORST_PARAMS)" || { echo "logic-bench: no parameter set in model/params (make model-params)" >&2; exit 1; }
	@$(VVP) -n build/rtl/cal_tb > build/rtl/cal_tb.log & p1=$$!; \
	  $(VVP) -n build/rtl/logic_tb +params=$(WORST_PARAMS) > build/rtl/logic_tb.log; rc2=$$?; \
	  wait $$p1; rc=$$?; \
	  grep -E '^(ok|FAIL|miss|noise|reset test)' build/rtl/cal_tb.log >&2; \
	  grep -E '^(parameters|FAIL|miss|noise)' build/rtl/logic_tb.log >&2; \
	  grep -E '^(rtl_failures|reset_unknown_outputs|search_noise_misses) = ' build/rtl/cal_tb.log; \
	  grep -E '^failures = ' build/rtl/logic_tb.log; \
	  test $$rc -eq 0 && test $$rc2 -eq 0 && \
	  test $$(grep -cE '^(rtl_failures|reset_unknown_outputs|search_noise_misses) = ' build/rtl/cal_tb.log) -eq 3 && \
	  test $$(grep -cE '^failures = ' build/rtl/logic_tb.log) -eq 1

# prints route_drc_violations, antenna_violations and the derated setup and hold
# slack at the slow and the fast corner; fails if any step or figure fails
flow:
	bash flow/run.sh build/flow

test: venv
	$(PYTHON) -m pytest -q tests

# the model's parameter sets at the specification's corners, committed in
# model/params/ for the logic's bench around the model (which has no corner);
# the model bench's params_drift_pct shows a set older than the circuit
MODEL_CORNERS ?= tt,ss_hot,ss_cold,ff_cold
model-params: rtl layout extracted
	rm -rf build/model_params
	@# the row model_params_current can't be measured before the sets exist, so the
	@# sim's verdict is not the test: collect_params.py fails on any corner that
	@# wrote no parameter set
	-signoff sim signoff/figtoa.toml model --corner $(MODEL_CORNERS) -j $(JOBS) --out build/model_params
	$(PYTHON) model/collect_params.py build/model_params model/params

sim: rtl layout extracted
	signoff sim signoff/figtoa.toml channel --corner tt

# every configuration in signoff/, one after another, each with all the cores
# (`nproc`, which follows taskset): a configuration started beside another at
# a low priority got no CPU on a 2-core machine and its runs timed out
JOBS ?= $(shell nproc)
signoff: rtl layout extracted
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c -j $(JOBS)"; signoff run $$c -j $(JOBS) || rc=1; done; exit $$rc

check: rtl test signoff

# the datasheet's transistor-level curves at the tt process, by hand, not in CI:
# jitter against charge (at 3.4 and 6 pF) and against the sensor's capacitance
# (at 8 fC), jitter, threshold and power against temperature and supply, and
# the supply power by block (the blocks file's bench power_blocks, through signoff/figtoa.toml).
# DS_JOBS simulations at a time; each sweep prints its wall time and its rows'
# verdicts, and its log goes to $(DS)/NAME.log. Off the specification's point
# (3 fC, 6 pF, 85 C) rows miss their limits and signoff sim exits 1; that is
# expected, but a run that gave no value ("not measured", or a deck or post
# script that "exited with" an error) stops the target.
# 3 fC into 6 pF does not fire (the preamp's output never crosses zero, so the
# jitter bench has no slope): that sweep starts at 4 fC.
DS      ?= build/datasheet
DS_JOBS ?= 3
DS_SIM   = signoff sim signoff/figtoa.toml
DS_Q     = 3,4,5,6,8,12,20
DS_Q6P   = 4,5,6,8,12,20
DS_CDET  = 2p,3.4p,4.5p,6p
DS_TEMP  = -20,0,27,50,85
DS_VDD   = 1.71,1.8,1.89
define ds_timed
	@echo "== $(2)"; t0=$$(date +%s); $(2) > $(DS)/$(1).log 2>&1; rc=$$?; t1=$$(date +%s); \
	  grep -E '^row ' $(DS)/$(1).log; \
	  echo "$(1): $$((t1 - t0)) s (signoff sim exit $$rc)" | tee -a $(DS)/wall_times.txt; \
	  if [ $$rc -gt 1 ] || grep -qE 'not measured|exited with' $(DS)/$(1).log; then \
	    echo "datasheet-runs: $(1) has runs without a value, see $(DS)/$(1).log" >&2; exit 1; fi
endef
datasheet-runs: rtl layout extracted
	@mkdir -p $(DS); rm -f $(DS)/wall_times.txt
	$(call ds_timed,jitter_charge_3p4,$(DS_SIM) jitter --corner tt --at q=$(DS_Q) --at cdet=3.4p --out $(DS)/jitter_charge_3p4 -j $(DS_JOBS))
	$(call ds_timed,jitter_charge_6p,$(DS_SIM) jitter --corner tt --at q=$(DS_Q6P) --at cdet=6p --out $(DS)/jitter_charge_6p -j $(DS_JOBS))
	$(call ds_timed,jitter_cdet,$(DS_SIM) jitter --corner tt --at cdet=$(DS_CDET) --out $(DS)/jitter_cdet -j $(DS_JOBS))
	$(call ds_timed,temp,$(DS_SIM) jitter threshold channel --corner tt --at temp=$(DS_TEMP) --out $(DS)/temp -j $(DS_JOBS))
	$(call ds_timed,supply,$(DS_SIM) jitter threshold channel --corner tt --at vdd=$(DS_VDD) --out $(DS)/supply -j $(DS_JOBS))
	$(call ds_timed,power_blocks,signoff sim signoff/figtoa.toml power_blocks --corner tt --out $(DS)/power_blocks -j 1)

# docs/ds_*.png from those folders and from a whole signoff run (SIGNOFF, default
# build/signoff: its figtoa, figtoa_crossings, figtoa_dac and figtoa_disc)
SIGNOFF ?= build/signoff
datasheet-plots: venv
	$(PYTHON) docs/datasheet_plots.py --runs $(DS) --signoff $(SIGNOFF) --out docs

clean:
	rm -rf build
