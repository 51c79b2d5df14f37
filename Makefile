# ======================================================================================================================
# Makefile: build, simulate and sign off Paidac
# ======================================================================================================================

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# The leaf cells that the sign-off lists; paidac_unit comes inside paidac_array's netlist.
CELLS := paidac_bias paidac_array paidac_latch paidac_load
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCH ?= sfdr
CORNER ?= typical

.PHONY: all netlists stimuli cases test pytest signoff sim sfdr31 linearity sweep model-gap31 twotone plots \
  clean

# ---- Build ------------------------------------------------------------------------------------------------------------
all: netlists cases layout model

netlists: $(NETLISTS)

# xschem writes the top cell's .subckt and .ends lines as comments, and no parameter on that .subckt line; they are
# restored so that the file is a plain subcircuit library, the parameters with the defaults of the symbol's template
# (paidac_latch: NU, NW). An empty HOME has no ~/.xschem, without which xschem may exit with no netlist.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem "$${HOME:?HOME must be set}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	  -o build/xschem -N $*.spice $<
	sed -i 's/^\*\*\.subckt /.subckt /; s/^\*\*\.ends/.ends/' $@
	params="$$(sed -n 's/^template="name=[^ ]* *\(.*\)"$$/\1/p' xschem/$*.sym)"; \
	  [ -z "$$params" ] || sed -i "s/^\(\.subckt $* .*\)$$/\1 $$params/" $@
	@grep -q '^\.subckt $* ' $@ || { echo "$@: xschem wrote no subcircuit $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: xschem found no symbol for a child cell"; rm -f $@; exit 1; }

# The stimuli are committed in tests/cases/ with their generator; `make` writes them anew into build/cases/, and the
# sign-off's rebuilt check holds the committed ones equal to these.
cases:
	$(PYTHON) tests/cases/make_stimuli.py --out build/cases

stimuli:
	$(PYTHON) tests/cases/make_stimuli.py

# ---- Simulation -------------------------------------------------------------------------------------------------------
sim: all
	signoff sim signoff/paidac.toml $(BENCH) --corner $(CORNER)

# The 31-in-128 tone on the transistors at every locked corner, too long for CI (recorded in the README with its run);
# two runs at once unless SFDR31_JOBS says otherwise.
SFDR31_CORNERS ?= typical,slow_cold,slow_hot,fast_cold,skewed_cold
SFDR31_JOBS ?= 2
sfdr31: all
	signoff sim benches/long.toml sfdr31 --corner $(SFDR31_CORNERS) -j $(SFDR31_JOBS) --out build/long

# The model against tone frequency at four corners, beside the transistors' SFDR at 7 and 31 in 128 from the runs
# below (each made once, if missing); too long for CI, recorded in the README with its run. skewed_cold is where the
# switch drive is hardest (Paidac design review, R22); its 31-in-128 run is the one model-gap31 reads.
SWEEP_CORNERS := typical,slow_cold,fast_cold,skewed_cold
# signoff sim judges the model bench's rows at every corner it runs, and model_skew (held at typical) misses at the
# cold ones; the figures are then read only from the corners where the bench printed them (measure/model_bench.py,
# finished_run), so a bench that stopped still fails the target.
MODEL_ROWS_NOTE := signoff sim judged the model rows at corners they are not held at; each corner's figures follow
SWEEP_JOBS ?= 3
SWEEP_TRANSISTORS := build/plots/sfdr/spec/values.csv build/plots/sfdr_slow_cold/spec/values.csv \
  build/plots/sfdr_fast_cold/spec/values.csv build/plots/sfdr_skewed_cold/spec/values.csv \
  build/long/spec/values.csv build/long_skewed_cold/spec/values.csv
sweep: all | $(SWEEP_TRANSISTORS)
	signoff sim signoff/paidac.toml model --corner $(SWEEP_CORNERS) -j $(SWEEP_JOBS) --out build/sweep/runs || \
	  echo "$(MODEL_ROWS_NOTE)"
	$(PYTHON) -m measure.sweep --runs build/sweep/runs --corners $(SWEEP_CORNERS) --transistors $(SWEEP_TRANSISTORS) \
	  --out build/sweep

build/plots/sfdr/spec/values.csv:
	signoff sim signoff/paidac.toml sfdr --corner typical --out build/plots/sfdr

build/plots/sfdr_%/spec/values.csv:
	signoff sim signoff/paidac.toml sfdr --corner $* --out build/plots/sfdr_$*

build/long/spec/values.csv:
	$(MAKE) --no-print-directory sfdr31

# One corner of the 31-in-128 tone on the transistors, for a corner that `make sfdr31` does not run
build/long_%/spec/values.csv:
	signoff sim benches/long.toml sfdr31 --corner $* --out build/long_$*

# The model against the transistors at 31 in 128, where the model was optimistic or never run (Paidac design review,
# R22): SFDR and analog spur level of each and what the model lacks, at slow_cold (the transistors' run of `make
# sfdr31`) and skewed_cold (its own run above); the model bench runs at both corners. Too long for CI.
# corner:supply:the transistors' sign-off output folder
GAP31_RUNS := slow_cold:1.08:build/long skewed_cold:1.08:build/long_skewed_cold
model-gap31: all | build/long/spec/values.csv build/long_skewed_cold/spec/values.csv
	signoff sim signoff/paidac.toml model --corner slow_cold,skewed_cold -j 2 --out build/gap31 || \
	  echo "$(MODEL_ROWS_NOTE)"
	@for run in $(GAP31_RUNS); do IFS=: read -r corner vdd folder <<< "$$run"; \
	  echo "---- 31 in 128 at $$corner: transistors $$folder/spec/sfdr31/$$corner, model build/gap31"; \
	  $(PYTHON) -m measure.model_gap --transistors $$folder/spec/sfdr31/$$corner \
	    --model build/gap31/spec/model/$$corner --cycles 31 --vdd $$vdd || exit 1; \
	done

# Two tones, 9 and 11 in 128, at typical: IMD2, IMD3, the tones' levels and SFDR of the transistors (long.toml's twotone
# bench) and of the model (its parameters from the model bench at typical), side by side with the codes' own; each run
# made once, if missing. Too long for CI. The plot of both, doc/twotone.png: $(PLOTS_PYTHON) -m measure.plots twotone
TWOTONE_MODEL := build/twotone_model/spec/model/typical
twotone: all | build/twotone/spec/values.csv $(TWOTONE_MODEL)/paidac.params
	$(PYTHON) -m measure.twotone_model --params $(TWOTONE_MODEL)/paidac.params --out build/twotone_model \
	  --transistors build/twotone/spec/twotone/typical --vdd 1.20

build/twotone/spec/values.csv:
	signoff sim benches/long.toml twotone --corner typical --out build/twotone

$(TWOTONE_MODEL)/paidac.params:
	signoff sim signoff/paidac.toml model --corner typical --out build/twotone_model || echo "$(MODEL_ROWS_NOTE)"
	@test -f $@ || { echo "$@: the model bench wrote no parameters"; exit 1; }

# INL and DNL of every code over the 100 mismatch samples of `make mismatch`.
linearity: mismatch
	$(PYTHON) benches/blocks/linearity.py --runs $(BLOCKS_BUILD)/mismatch --out build/linearity

# The datasheet's plots from runs at typical (the sfdr and step benches, make linearity, make sweep); drawn with
# matplotlib, which CI does not install: PLOTS_PYTHON must have it.
PLOTS_PYTHON ?= build/venv/bin/python
plots: all | build/plots/sfdr/spec/values.csv
	signoff sim signoff/paidac.toml step --corner typical --out build/plots/step
	$(PLOTS_PYTHON) -m measure.plots all --spectrum build/plots/sfdr --step build/plots/step \
	  --linearity build/linearity/linearity_codes.csv --sweep build/sweep/sweep.csv

# ---- Tests and sign-off -----------------------------------------------------------------------------------------------

test: all pytest model-test signoff

pytest:
	$(PYTHON) -m pytest

signoff: all
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

clean:
	rm -rf build

include layout/layout.mk
include model/model.mk
include benches/blocks/blocks.mk
