# pearl-wake wurx
#   make        the whole receiver at the typical corner (bench rx), and its plot
#   make test   what CI runs: the Python tests, then signoff on each configuration
PY ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rx test pytest signoff clean
all: rx

rx:
	signoff sim signoff/wurx.toml rx --corner tt
	$(PY) -m wurx.plot_rx build/signoff/wurx.sim.rx/spec/rx/tt docs/img/rx_tt.png

pytest:
	$(PY) -m pytest -q tests

signoff:
	@set -e; for c in $(SIGNED); do \
	  echo "== signoff run $$c"; \
	  signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

test: pytest
	@mkdir -p build
	$(MAKE) signoff

clean:
	rm -rf build
