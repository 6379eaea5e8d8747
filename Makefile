CONFIG  := signoff/javspecpll.toml
CORNER  ?= tt
OUT      = build/run/$(BENCH)-$(CORNER)
VENV    := build/venv
TOOLS   := make ngspice g++ verilator iverilog yosys klayout magic netgen openroad signoff python3

# Every command below, and every bench that signoff starts, finds python3 and its packages in the venv.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# Prerequisites are made in the order written, so the tool check comes before any build or simulation.
.NOTPARALLEL:

.PHONY: help loop blocks logic flow osc temperature-swing bench model model-test behavioural layout setup tools test signoff plots layout-plots mmd-fmax sweep-n sweep-n-transistor clean

# QUICK COMMANDS
help:
	@printf '%-32s %-62s %s\n' \
	  Command "What it runs" Time \
	  "make behavioural" "the first closed loop, on behavioural blocks (ngspice alone)" "10 s" \
	  "make model" "the model and the logic's bench, built with Verilator" "20 s" \
	  "make model-test" "the model's C++ tests" "35 s" \
	  "make layout" "the drawn blocks' GDS and merged extractions" "20 s" \
	  "make logic" "the logic's bench around the model, and its reset test" "2.5 min" \
	  "make flow" "the logic's stock OpenROAD flow, judged at slow and fast" "19 min on 2 cores" \
	  "make bench BENCH=osc CORNER=tt" "one bench at one corner, in build/run/osc-tt" "2 min" \
	  "make blocks CORNER=tt" "block parameters and the model's rows at one corner" "2 min" \
	  "make temperature-swing" "temperature held at a fixed band, every N, tt ss ff (one core)" "28 min" \
	  "make loop" "the main job: the whole transistor loop at tt" "about 40 min" \
	  "make sweep-n" "the model at N = 10 to 19, every corner, into doc/results" "14 min on 3 cores" \
	  "make mmd-fmax" "the divider's highest input frequency at ss_hot, into doc/results" "6 min on 2 cores" \
	  "make sweep-n-transistor" "bench loop at N = 10, 14 and 19 at tt, into doc/results" "48 min on 3 cores" \
	  "make test" "the tests: behavioural loop, model, layout, every sign-off" "about 50 min on 8 cores"
	@echo
	@echo "make loop and make test check the tools and PDK_ROOT, and set up $(VENV) from requirements.txt."

# MAIN JOB
# The whole transistor loop at the typical corner, its block parameters and the model beside it.
loop: setup layout model
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/run/loop-$(CORNER)

# ONE BENCH AT ONE CORNER
ifneq ($(filter bench,$(MAKECMDGOALS)),)
ifeq ($(BENCH),)
$(error make bench needs a bench name, for example make bench BENCH=osc CORNER=tt)
endif
endif

bench: setup layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(OUT)

blocks osc:
	$(MAKE) bench BENCH=$@

# The drawn ring and its bias over temperature at a fixed band, written to doc/results.
temperature-swing: setup layout
	python3 benches/temperature_swing.py --out build/run/temperature-swing --csv doc/results/temperature_swing.csv

logic: setup model
	signoff sim $(CONFIG) logic --out build/run/logic

flow: setup
	signoff sim $(CONFIG) flow --out build/run/flow

# MODEL
model:
	$(MAKE) -C model all

model-test:
	$(MAKE) -C model test

# The first closed loop, on behavioural blocks, kept as a bench. It needs ngspice alone: no kit, venv
# or other tool.
behavioural:
	@command -v ngspice >/dev/null || { echo "make: make behavioural needs ngspice on PATH" >&2; exit 1; }
	ngspice -b benches/loop_behavioural.sp

# LAYOUT
# Each drawn block's GDS, drawn from scratch by its script into build/ (never committed), and its
# extraction with each device's fingers merged, which the benches simulate.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN := ring mmd sdfd pfd cp
layout: tools $(DRAWN:%=build/extracted/%_merged.spice)
# The GDS is kept when make builds only the extraction, because the sign-off reads it as the layout.
.PRECIOUS: build/gds/%.gds
build/gds/%.gds: layout/%.py layout/draw.py blocks/%.spice
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r layout/$*.py
build/extracted/%_merged.spice: build/gds/%.gds layout/merge_fingers.py
	signoff extract -D merged= signoff/$*.toml $*
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# The datasheet's layout plots, one small PNG for each drawn block, drawn afresh by its script.
layout-plots: tools
	mkdir -p build/gds
	for block in $(DRAWN); do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=build/gds/$$block.gds -rd png=doc/layout_$$block.png -r layout/$$block.py || exit 1; \
	done

# SET-UP
setup: tools $(VENV)/requirements.txt

tools:
	@status=0; missing=""; \
	for tool in $(TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "make: not on PATH:$$missing" >&2; status=1; fi; \
	if command -v python3 >/dev/null && ! python3 -c "import venv, ensurepip" 2>/dev/null; then \
	  echo "make: python3 cannot make a venv (Debian package python3-venv)" >&2; status=1; \
	fi; \
	if [ -z "$$PDK_ROOT" ]; then \
	  echo "make: PDK_ROOT is not set (it must name the folder that holds ihp-sg13g2)" >&2; status=1; \
	elif [ ! -d "$$PDK_ROOT/ihp-sg13g2" ]; then \
	  echo "make: $$PDK_ROOT/ihp-sg13g2 does not exist" >&2; status=1; \
	fi; \
	if [ $$status -ne 0 ]; then echo "make: stopped before any build or simulation" >&2; exit 1; fi

# The venv is made afresh whenever requirements.txt changes, so it holds the pinned packages alone.
$(VENV)/requirements.txt: requirements.txt | tools
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	cp requirements.txt $@

# N SWEEPS
# Every corner's blocks measured afresh, then the model at each N; and the whole loop at three N.
sweep-n: setup layout model
	python3 benches/sweep_n.py --out build/run/sweep-n --csv doc/results/sweep_n.csv

sweep-n-transistor: setup layout model
	python3 benches/sweep_n_transistor.py --out build/run/sweep-n-transistor --csv doc/results/sweep_n_transistor.csv

# DIVIDER SPEED
# The drawn divider's highest input frequency at ss_hot, extracted and schematic, into doc/results.
mmd-fmax: setup layout
	python3 benches/mmd_fmax.py --out build/run/mmd-fmax --md doc/results/mmd_fmax.md

# TESTS
# Behavioural loop, model tests, then the whole sign-off and the pending list.
test: setup
	bash tests/run.sh

signoff: setup layout model
	signoff run $(CONFIG)

# Plots from the last whole sign-off run (make test).
plots: setup
	python3 benches/plots.py build/signoff/javspecpll/spec/osc build/signoff/javspecpll/spec/loop/tt \
	  build/signoff/javspecpll/spec/blocks/tt doc

clean:
	rm -rf build
