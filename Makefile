# Citrell: build, tests and the main job. `make test` is the README's test command (and CI's).
SHELL := bash
PY    ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps cosim rtl-test pytest test signoff loop plot-lock plots clean crossings

all: deps cosim

# The Python packages that the benches, the model and the tests import (pip, for this python3).
deps:
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The logic: its Icarus bench, synthesis check, lint, and the d_cosim build that the loop bench
# reads (cosim: build/cosim/citrell_mash.vvp).
include mk/rtl.mk

# Short tests of the project's own measurement code.
pytest:
	$(PY) -m pytest -q tests

# Sign-off: every configuration in signoff/, whole. Only SIGNOFF PASS is signed off.
signoff: all
	set -e; for c in $(CONFIGS); do signoff run $$c; done

test: all pytest rtl-test signoff

# The main job: the transistor loop at typical, its lock figures and the lock transient plot
# (build/plots). signoff sim keeps the bench's output in its run folder, so the run's progress
# lines are followed from there as they are written.
LOOP_RUN := build/signoff/citrell.sim.loop/spec/loop/tt
loop: all
	mkdir -p build/plots
	signoff sim signoff/citrell.toml loop --corner tt & sim=$$!; \
	  tail -n +1 -F --pid=$$sim $(LOOP_RUN)/command.log 2>/dev/null & \
	  wait $$sim
	$(PY) doc/plots/make_plots.py lock $(LOOP_RUN) "loop bench, tt" build/plots/lock_transient.png

# The committed lock transient plot, from the last `make loop` run.
plot-lock:
	$(PY) doc/plots/make_plots.py lock $(LOOP_RUN) "loop bench, tt" doc/plots/lock_transient.png

plots:
	$(PY) doc/plots/make_plots.py ring build/signoff/citrell.sim.ring/spec/ring/tt

clean:
	rm -rf build

# The whole transistor loop settling from 1 ns at typical: hours, not part of CI; the results are
# recorded in doc/loop-cost.md.
loop-full: all
	signoff sim signoff/citrell.toml loop_full --corner tt

# Each block's shortest bench at four corner crossings outside CI (benches/crossings.toml); the
# runs are recorded in doc/crossings.md.
CROSSINGS := ss_cold ff_hot_lowv ss_rc_low ff_rc_high
crossings: all
	set -e; for b in ring pump mmd; do for c in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $$b --corner $$c; done; done
