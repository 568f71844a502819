# mk/rtl.mk: the logic that ngspice runs through d_cosim (simulation="ivlng"), compiled by
# Icarus Verilog into build/rtl/*.vvp.
#   make -f mk/rtl.mk           standalone, from the repository root (or include it)
#   make -f mk/rtl.mk rtl-clean
# mash11.vvp   rtl/mash11.sv: the MASH 1-1 in the loop decks, clocked by div.
# Icarus runs once per ngspice process (libvvp is one simulation): a deck holds one ivlng
# d_cosim instance, so the behavioural twins use plain XSPICE gates, not Icarus.
# A deck names the .vvp by its absolute path in its d_cosim .model line (benches/parts/loop.py).

RTL_ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_BUILD := $(RTL_ROOT)/build/rtl
IVERILOG  ?= iverilog
IVFLAGS   ?= -g2012 -Wall

RTL_VVP := $(RTL_BUILD)/mash11.vvp

.PHONY: rtl rtl-clean
rtl: $(RTL_VVP)

$(RTL_BUILD)/mash11.vvp: $(RTL_ROOT)/rtl/mash11.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s mash11 -o $@ $<

rtl-clean:
	rm -f $(RTL_VVP)

# The MASH at the nominal fraction (spread off as this step runs it): where the ratio leaves 24.
.PHONY: tb-mash
tb-mash: $(RTL_BUILD)/mash11_nominal_tb.vvp
	vvp -n $<

$(RTL_BUILD)/mash11_nominal_tb.vvp: $(RTL_ROOT)/tb/mash11_nominal_tb.sv $(RTL_ROOT)/rtl/mash11.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s mash11_nominal_tb -o $@ $^
