# mk/rtl.mk: the logic that ngspice runs through d_cosim (simulation="ivlng"), compiled by
# Icarus Verilog into build/rtl/*.vvp.
#   make -f mk/rtl.mk           standalone, from the repository root (or include it)
#   make -f mk/rtl.mk rtl-clean
# mash11.vvp   rtl/mash11.sv: the MASH 1-1, clocked by div.
# mash11_pd.vvp  tb/mash11_pd.sv around rtl/mash11.sv: the p register's D input, for the loop
#              decks, whose kit flip-flops register p on div (R-15).
# dcc_trim.vvp  rtl/dcc_trim.sv (with rtl/sync2.sv) for the duty bench (benches/dcc.sp), its
#              WAIT set to DCC_WAIT reference cycles (-P, the RTL unchanged): the cmp
#              synchroniser's two cycles and five of the corrector's time constants (about 8 ns
#              at tt since the corrector's loop was made faster), where the chip's
#              TRIM_WAIT of 500 (rtl/lavssc_ctrl.sv) would make a run 60 us long.
# Icarus runs once per ngspice process (libvvp is one simulation): a deck holds one ivlng
# d_cosim instance, so the behavioural twins use plain XSPICE gates, not Icarus.
# A deck names the .vvp by its absolute path in its d_cosim .model line (benches/parts/loop.py).

RTL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_BUILD := $(RTL_ROOT)/build/rtl
IVERILOG  ?= iverilog
IVFLAGS   ?= -g2012 -Wall

RTL_VVP := $(RTL_BUILD)/mash11.vvp $(RTL_BUILD)/mash11_pd.vvp $(RTL_BUILD)/dcc_trim.vvp
DCC_WAIT ?= 6

.PHONY: rtl rtl-clean
rtl: $(RTL_VVP)

$(RTL_BUILD)/mash11.vvp: $(RTL_ROOT)/rtl/mash11.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s mash11 -o $@ $<

$(RTL_BUILD)/mash11_pd.vvp: $(RTL_ROOT)/tb/mash11_pd.sv $(RTL_ROOT)/rtl/mash11.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s mash11_pd -o $@ $^

$(RTL_BUILD)/dcc_trim.vvp: $(RTL_ROOT)/rtl/dcc_trim.sv $(RTL_ROOT)/rtl/sync2.sv $(RTL_ROOT)/mk/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s dcc_trim -Pdcc_trim.WAIT=$(DCC_WAIT) -o $@ $(RTL_ROOT)/rtl/dcc_trim.sv $(RTL_ROOT)/rtl/sync2.sv

rtl-clean:
	rm -f $(RTL_VVP)

# The MASH at the nominal fraction (spread off as this step runs it): where the ratio leaves 24.
.PHONY: tb-mash
tb-mash: $(RTL_BUILD)/mash11_nominal_tb.vvp
	vvp -n $<

$(RTL_BUILD)/mash11_nominal_tb.vvp: $(RTL_ROOT)/tb/mash11_nominal_tb.sv $(RTL_ROOT)/rtl/mash11.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s mash11_nominal_tb -o $@ $^

# ---- the logic (issue 8): lint, Yosys read, reset test, module tests ----
#   make -f mk/rtl.mk rtl-lint     Verilator -Wall on every file alone and on the top (no warning)
#   make -f mk/rtl.mk rtl-yosys    Yosys read_slang of every file, lavssc_ctrl elaborated, check
#   make -f mk/rtl.mk reset-x      Icarus: lavssc_ctrl through reset; prints reset_x_outputs = N
#   make -f mk/rtl.mk tb-logic     Icarus: lock_det and lavssc_ctrl against idealised loops
#   make -f mk/rtl.mk tb-sva       Verilator --assert: ctrl_loop_tb again, with the SVA live
#   make -f mk/rtl.mk rtl-check    all of the above
# Each tool runs once at a time (make without -j); each test stops with an error on a failure.
VERILATOR ?= verilator
YOSYS     ?= yosys
VVP       ?= vvp
RTL_CELLS := $(RTL_ROOT)/rtl/sync2.sv $(RTL_ROOT)/rtl/rst_sync.sv
RTL_MODS  := seq band_cal lock_det regs ssc_tri dcc_trim mash11 sync2 rst_sync
RTL_ALL   := $(wildcard $(RTL_ROOT)/rtl/*.sv)

.PHONY: rtl-lint rtl-yosys reset-x tb-logic tb-sva rtl-check
rtl-lint:
	@set -e; for m in $(RTL_MODS); do \
	  deps=; for c in sync2 rst_sync; do [ $$c = $$m ] || deps="$$deps $(RTL_ROOT)/rtl/$$c.sv"; done; \
	  echo "verilator --lint-only -Wall $$m"; \
	  $(VERILATOR) --lint-only -Wall --top-module $$m $(RTL_ROOT)/rtl/$$m.sv $$deps; \
	done
	@echo "verilator --lint-only -Wall lavssc_ctrl (the top, every file)"
	@$(VERILATOR) --lint-only -Wall --top-module lavssc_ctrl $(RTL_ALL)

rtl-yosys:
	$(YOSYS) -q -p "read_slang $(RTL_ALL); hierarchy -check -top lavssc_ctrl; proc; check -assert"

reset-x: $(RTL_BUILD)/reset_x_tb.vvp
	$(VVP) -n $<

tb-logic: $(RTL_BUILD)/lock_det_tb.vvp $(RTL_BUILD)/ctrl_loop_tb.vvp
	$(VVP) -n $(RTL_BUILD)/lock_det_tb.vvp
	$(VVP) -n $(RTL_BUILD)/ctrl_loop_tb.vvp

# one build job: the machine is shared. ZERODLY: the testbench's delays are computed (divider
# periods), never zero; the RTL itself has no delay.
tb-sva: $(RTL_ROOT)/tb/ctrl_loop_tb.sv $(RTL_ALL)
	@mkdir -p $(RTL_BUILD)/vl
	$(VERILATOR) --binary --timing --assert -j 1 -Wno-fatal -Wno-lint -Wno-style -Wno-ZERODLY \
	  --top-module ctrl_loop_tb -Mdir $(RTL_BUILD)/vl $^ -CFLAGS -O1
	$(RTL_BUILD)/vl/Vctrl_loop_tb

rtl-check: rtl-lint rtl-yosys reset-x tb-logic tb-sva

$(RTL_BUILD)/reset_x_tb.vvp: $(RTL_ROOT)/tb/reset_x_tb.sv $(RTL_ALL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s reset_x_tb -o $@ $^

$(RTL_BUILD)/ctrl_loop_tb.vvp: $(RTL_ROOT)/tb/ctrl_loop_tb.sv $(RTL_ALL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s ctrl_loop_tb -o $@ $^

$(RTL_BUILD)/lock_det_tb.vvp: $(RTL_ROOT)/tb/lock_det_tb.sv $(RTL_ROOT)/rtl/lock_det.sv $(RTL_CELLS)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s lock_det_tb -o $@ $^
