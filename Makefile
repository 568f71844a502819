# lavssc: build, run the typical-corner loop, and sign off.
#   make        builds everything from source (the MASH for ngspice's d_cosim included, cml23's layout)
#   make layout cml23 drawn in Magic (layout/cml23.tcl) and its LVS schematic, into build/layout
#   make run    the loop bench at tt_025C_1v80 (settling run, ten transistor cycles, the model's step), its plots to docs/plots
#   make lock-full [CORNER=ss_125C_1v71]  the whole of pll.spice on transistors, output path in,
#               settling by count of reference cycles as the loop bench does (default tt_025C_1v80)
#   make test   the measurement tests (make unit), then `signoff run` whole on every configuration in
#               signoff/, then prints signoff/pending (CI's command)
#   make long   `signoff run long/lavssc-long.toml`: the whole sign-off, CI's benches with the blocks,
#               loop and spur benches and the fault that reruns the blocks bench, outside CI (hours)
#   make unit   the measurement tests alone (pytest, tests/test_*.py): seconds, no signoff
#   make crossings  the pump, pfd and blocks benches at the four corner crossings (design review R-14), outside CI
#   make dcc [CORNER=...]  the duty bench alone (output buffer, corrector, the RTL's trim) at 45 and 55 % in; CI runs it in make test
#   make venv   the Python packages of requirements.txt in build/venv (each target that runs Python makes it)
SIGNOFF ?= signoff
# The Python that the Makefile's commands and the benches run: a venv of the build's own, made from
# requirements.txt once (its stamp; again only when requirements.txt changes) by the first target
# that runs Python. Its bin leads PATH in every recipe, so that the benches that signoff starts
# (`python3 benches/...`) find it too, in a fault's copy of the project as well.
VENV := build/venv
SYS_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT := tt_025C_1v80
CORNER ?= $(TT)

.PHONY: all run lock-full crossings long dcc unit test clean layout venv
all: rtl layout

venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	rm -rf $(VENV)
	$(SYS_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

include mk/rtl.mk
include mk/layout.mk

# signoff sim exits non-zero while rows of the loop bench stay unprinted (model_agreement, out_duty:
# later steps), so its status is not taken here; the bench's own figures and plots are: a run that
# failed printed no 'locked' line and wrote no plots, and the lines below then fail.
run: all venv
	-$(SIGNOFF) sim long/lavssc-long.toml loop --corner $(TT)
	grep -H '^locked = ' build/signoff/lavssc-long.sim.loop/spec/loop/$(TT)/command.log
	$(PYTHON) benches/collect_plots.py build/signoff/lavssc-long.sim.loop docs/plots \
	  lock_$(TT).png cycles_$(TT).png tuning_$(TT).png step_$(TT).png

# The all-transistor settling run with the output path in: a record, never a gate (its figures,
# full_*, and its time go in the README and the bench run-time record with the commit).
# It stops by count: once the pump's charge per reference cycle has stayed within 0.2 fC for 20
# cycles, or after the bench's most (benches/parts/loop.py, SETTLE_MOST); full_settled says which.
# Its configuration, lockfull/lavssc-lock-full.toml, is long/lavssc-long.toml with patience 4: the
# loop bench's time-out becomes 800 minutes (the runs of 3034778 stopped at 100).
lock-full: all venv
	-LAVSSC_LOCK_FULL=1 $(SIGNOFF) sim lockfull/lavssc-lock-full.toml loop --corner $(CORNER) \
	  --out build/signoff/lock-full.$(CORNER)
	grep -H '^full_' build/signoff/lock-full.$(CORNER)/spec/loop/$(CORNER)/command.log
	$(PYTHON) benches/collect_plots.py build/signoff/lock-full.$(CORNER) docs/plots full_$(CORNER).png \
	  step_full_$(CORNER).png

# The corner crossings: a record, never a gate. The configuration sits outside signoff/ (which
# `make test` runs whole) and adds only corners to long/lavssc-long.toml; crossings/run.sh runs each
# bench at each crossing with `signoff sim`, two ngspice at a time, and prints the rows' verdicts.
crossings: all venv
	crossings/run.sh

# The whole sign-off outside CI: a record, never a gate (DR-10). long/lavssc-long.toml includes
# CI's configuration and adds the benches whose runs do not fit CI's 120 minutes; its verdict, each
# bench's CPU and the rows' figures go in the bench run-time record with the commit, failures too.
long: all venv
	$(SIGNOFF) run long/lavssc-long.toml; status=$$?; \
	  $(PYTHON) benches/cpu_table.py build/signoff/lavssc-long || true; exit $$status

# The duty bench alone at one corner, while designing: its [[bench]] is in signoff/lavssc.toml,
# so `make test` judges its rows with the others; signoff sim exits non-zero while its rows are
# unmet, so its status is not taken here, the figures are: a run that failed printed no
# duty_trimmed_pct line. SAMPLES=0 (the default) runs the corner's two duties alone; SAMPLES=10
# adds the mismatch rows' twenty runs.
SAMPLES ?= 0
dcc: all venv
	-$(SIGNOFF) sim signoff/lavssc.toml dcc --corner $(CORNER) --at duty_in=45,55 \
	  --samples $(SAMPLES) --out build/signoff/dcc.$(CORNER)
	grep -H '^duty_trimmed_pct = ' build/signoff/dcc.$(CORNER)/spec/dcc/*/post.log

# the benches' measurements on inputs with known answers (design review R-13); a failing test
# fails make test before any signoff run
unit: venv
	$(PYTHON) -m pytest -q tests

# The configurations run side by side (the drawn cell's, a few minutes, beside the loop's), each
# into its own log, printed in turn once both have ended; a run that left no exit status fails.
test: all unit
	@status=0; mkdir -p build; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); rm -f build/signoff-$$n.rc; \
	  ( $(SIGNOFF) run $$c > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc ) & done; \
	wait; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/signoff-$$n.log; [ "$$(cat build/signoff-$$n.rc 2>/dev/null)" = 0 ] || status=1; done; \
	echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending; exit $$status

clean:
	rm -rf build
