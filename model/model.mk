# ======================================================================================================================
# model.mk: Verilator builds and self-check of the Paidac model
# ======================================================================================================================

MODEL_BUILD     := build/model
VERILATOR       ?= verilator
# Delays read from the parameter file may be zero, so zero delays are scheduled as such.
MODEL_FLAGS     := --binary --timing -Wall --sched-zero-delay -j 1 --build-jobs 1
MODEL_SOURCES   := model/paidac.sv
MODEL_TB        := $(MODEL_BUILD)/tb/Vpaidac_tb
MODEL_PLAY      := $(MODEL_BUILD)/play/Vpaidac_play
MODEL_CHECK     := tests/cases/model_check.params
MODEL_MISSING   := tests/cases/model_missing.params

.PHONY: model model-test

# ---- Builds ----------------------------------------------------------------------------------------------------------
# Verilator's own make would join an outer make -j through MAKEFLAGS and compile in parallel; it is cleared. When
# nothing it generates changes, Verilator leaves the binary's date, so it is touched.
model: $(MODEL_TB) $(MODEL_PLAY)

$(MODEL_TB): $(MODEL_SOURCES) model/paidac_tb.sv model/model.mk
	@mkdir -p $(@D)
	MAKEFLAGS= $(VERILATOR) $(MODEL_FLAGS) --Mdir $(MODEL_BUILD)/tb --top-module paidac_tb $(MODEL_SOURCES) \
	  model/paidac_tb.sv
	@touch $@

# After the bench's build, not beside it, under make -j: one compile job at a time
$(MODEL_PLAY): $(MODEL_SOURCES) model/paidac_play.sv model/model.mk | $(MODEL_TB)
	@mkdir -p $(@D)
	MAKEFLAGS= $(VERILATOR) $(MODEL_FLAGS) --Mdir $(MODEL_BUILD)/play --top-module paidac_play $(MODEL_SOURCES) \
	  model/paidac_play.sv
	@touch $@

# ---- Self-check ------------------------------------------------------------------------------------------------------
# The second run must stop, and stop on the missing parameter: a run that stops for another reason fails the check.
model-test: model
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_TB) +paidac_params=$(MODEL_CHECK)
	@echo "$(MODEL_TB) +paidac_params=$(MODEL_MISSING) (must stop on bit6_delay_fall_s)"
	@if $(MODEL_TB) +paidac_params=$(MODEL_MISSING) > $(MODEL_BUILD)/model_missing.log 2>&1; then \
	  cat $(MODEL_BUILD)/model_missing.log; echo "model-test: the model ran without bit6_delay_fall_s"; exit 1; fi
	@cat $(MODEL_BUILD)/model_missing.log
	@grep -q 'model_missing\.params.*bit6_delay_fall_s' $(MODEL_BUILD)/model_missing.log || \
	  { echo "model-test: the run stopped with no message naming bit6_delay_fall_s"; exit 1; }
	@echo "model-test: PASS"
