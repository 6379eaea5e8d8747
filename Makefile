# javspecpll: benches, sign-off and plots. Every target runs from the project's root.
CONFIG  := signoff/javspecpll.toml
CORNER  ?= tt

.PHONY: all loop osc blocks-benches behavioural signoff test plots clean

# Main job: the whole transistor loop at the typical corner and its figures.
all: loop
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# One bench at one corner while designing: make bench BENCH=osc CORNER=ss_hot
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

osc:
	signoff sim $(CONFIG) osc --corner $(CORNER)

# The loop on behavioural blocks (no kit): the first closed loop, kept as a bench.
behavioural:
	ngspice -b benches/loop_behavioural.sp

# The test command: behavioural loop, then the whole sign-off, then the pending list.
test:
	bash tests/run.sh

signoff:
	signoff run $(CONFIG)

# Plots from the last whole sign-off run (make test): osc at every corner and temperature end, loop at tt.
plots:
	python3 benches/plots.py build/signoff/javspecpll/spec/osc build/signoff/javspecpll/spec/loop/tt docs

clean:
	rm -rf build
