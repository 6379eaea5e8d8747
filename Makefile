CONFIG  := signoff/javspecpll.toml
CORNER  ?= tt
OUT      = build/run/$(BENCH)-$(CORNER)

.PHONY: all loop blocks logic osc bench model model-test behavioural layout test signoff plots clean

# MAIN JOB
# The whole transistor loop at the typical corner, its block parameters and the model beside it.
all: loop
loop: model
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/run/loop-$(CORNER)

# ONE BENCH AT ONE CORNER
# make bench BENCH=osc CORNER=ss_hot
bench: model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(OUT)

blocks osc:
	$(MAKE) bench BENCH=$@

logic: model
	signoff sim $(CONFIG) logic --out build/run/logic

# MODEL
model:
	$(MAKE) -C model all

model-test:
	$(MAKE) -C model test

# The first closed loop, on behavioural blocks (no kit), kept as a bench.
behavioural:
	ngspice -b benches/loop_behavioural.sp

# LAYOUT
# The ring's GDS, drawn from scratch by its script into build/ (never committed), and its extraction
# with each device's fingers merged, which the benches simulate.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout: build/extracted/ring_merged.spice
build/gds/ring.gds: layout/ring.py blocks/ring.spice
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -rd out=$@ -r layout/ring.py
build/extracted/ring_merged.spice: build/gds/ring.gds layout/merge_fingers.py
	signoff extract -D merged= signoff/ring.toml ring
	python3 layout/merge_fingers.py build/extracted/ring.spice $@

# TESTS
# Behavioural loop, model tests, then the whole sign-off and the pending list.
test:
	bash tests/run.sh

signoff: model
	signoff run $(CONFIG)

# Plots from the last whole sign-off run (make test).
plots:
	python3 benches/plots.py build/signoff/javspecpll/spec/osc build/signoff/javspecpll/spec/loop/tt doc

clean:
	rm -rf build
