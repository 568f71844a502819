# lavssc: build, run the typical-corner loop, and sign off.
#   make        builds everything from source (the MASH for ngspice's d_cosim included)
#   make run    locks the whole transistor loop at tt_025C_1v80 and writes its plots to docs/plots
#   make test   runs `signoff run` whole on every configuration in signoff/, then prints signoff/pending
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT := tt_025C_1v80

.PHONY: all run test clean
all: rtl

include mk/rtl.mk

run: all
	$(SIGNOFF) sim signoff/lavssc.toml loop --corner $(TT)
	$(PYTHON) benches/collect_plots.py build/signoff/lavssc.sim.loop docs/plots

test: all
	@status=0; for c in $(CONFIGS); do $(SIGNOFF) run $$c || status=1; done; \
	echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

clean:
	rm -rf build
