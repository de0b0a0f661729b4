SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RING := build/signoff/hyaquad.sim.ring/spec/ring/tt

.PHONY: all sim sweep losses test pytest signoff clean

all: test

# whole ring at tt: figures and a plot of the four phases
sim:
	signoff sim signoff/hyaquad.toml ring --corner tt
	python3 tools/plot_phases.py $(RING)/ring.dat doc/ring_phases.png

# per-LSB steps for the trim (writes benches/trim_steps.json)
sweep:
	python3 tools/bank_sweep.py

# loss split at tt and fast_hot (writes doc/losses.txt)
losses:
	python3 tools/loss_split.py tt fast_hot

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	mkdir -p build
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || exit 1; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

clean:
	rm -rf build
