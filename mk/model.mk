# mk/model.mk: the real-number model (model/lavssc_model.sv) around the logic, under Verilator.
#   make -f mk/model.mk MODEL_OBJ=DIR     builds DIR/Vlavssc_model_run (the blocks bench's run)
# The logic is rtl/*.sv, unchanged. benches/parts/model.py builds in its own run folder (one
# build a corner, no shared objects between parallel runs) and prints which files it took.
MODEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
MODEL_OBJ  ?= $(MODEL_ROOT)/build/model
VERILATOR  ?= verilator

MODEL_LOGIC := $(sort $(wildcard $(MODEL_ROOT)/rtl/*.sv))
MODEL_SRC := $(MODEL_LOGIC) $(MODEL_ROOT)/model/lavssc_model.sv $(MODEL_ROOT)/model/lavssc_model_run.sv

.PHONY: model model-logic
model: $(MODEL_OBJ)/Vlavssc_model_run

# which logic the build takes, one path a line
model-logic:
	@for f in $(MODEL_LOGIC); do echo $$f; done

# -O2 without -march=native (tool notes: gcc 12.2 miscompiles under it on some hosts)
$(MODEL_OBJ)/Vlavssc_model_run: $(MODEL_SRC)
	@mkdir -p $(MODEL_OBJ)
	$(VERILATOR) --binary --top-module lavssc_model_run -Wno-fatal -Wno-lint -Wno-style \
	  --build-jobs 1 -O2 -CFLAGS -O2 -Mdir $(MODEL_OBJ) -o Vlavssc_model_run $(MODEL_SRC)

# The model from a preset with a phase step, the loop bench's comparison (benches/parts/agree.py):
#   make -f mk/model.mk STEP_OBJ=DIR model-step    builds DIR/Vlavssc_model_step
STEP_OBJ ?= $(MODEL_ROOT)/build/model_step
# the C++ compiler's optimisation (the measurement tests build at -O0: a quicker build, the same run)
STEP_CFLAGS ?= -O2
.PHONY: model-step
model-step: $(STEP_OBJ)/Vlavssc_model_step

$(STEP_OBJ)/Vlavssc_model_step: $(MODEL_LOGIC) $(MODEL_ROOT)/model/lavssc_model.sv $(MODEL_ROOT)/model/lavssc_model_step.sv
	@mkdir -p $(STEP_OBJ)
	$(VERILATOR) --binary --top-module lavssc_model_step -Wno-fatal -Wno-lint -Wno-style \
	  --build-jobs 1 -O2 -CFLAGS $(STEP_CFLAGS) -Mdir $(STEP_OBJ) -o Vlavssc_model_step $^

# The logic bench's cases (tb/logic_tb.sv) around the model, the RTL's SVA live (--assert):
#   make -f mk/model.mk LOGIC_OBJ=DIR logic-tb     builds DIR/Vlogic_tb (benches/parts/logic.py)
LOGIC_OBJ ?= $(MODEL_ROOT)/build/logic
.PHONY: logic-tb
logic-tb: $(LOGIC_OBJ)/Vlogic_tb

$(LOGIC_OBJ)/Vlogic_tb: $(MODEL_LOGIC) $(MODEL_ROOT)/model/lavssc_model.sv $(MODEL_ROOT)/tb/logic_tb.sv
	@mkdir -p $(LOGIC_OBJ)
	$(VERILATOR) --binary --assert --top-module logic_tb -Wno-fatal -Wno-lint -Wno-style \
	  --build-jobs 1 -O2 -CFLAGS -O2 -Mdir $(LOGIC_OBJ) -o Vlogic_tb $^
