# ----------------------------------------------------------------------------------------------------------------------
# blocks.mk
# Block benches by corner set, and the mismatch run
# ----------------------------------------------------------------------------------------------------------------------
#   make block CELL=paidac_latch CORNERS=crossings
#   make blocks CORNERS=typical
#   make mismatch

BLOCKS_CONFIG := benches/blocks/blocks.toml
BLOCKS_BUILD  ?= build/blocks
CELL          ?= paidac_latch
CORNERS       ?= typical
BLOCKS_JOBS   ?= 2
MISMATCH_SEED ?= 20261224

# ---- Corner sets -----------------------------------------------------------------------------------------------------
CORNERS_typical   := typical
CORNERS_corners   := typical,slow_cold,slow_hot,fast_cold,skewed_cold
CORNERS_crossings := ss_cold_bcs,ss_hot_bcs,ff_hot_low,ff_hot_low_wcs,ff_cold_wcs,skewed_cold,fs_hot_high

# ---- Benches of each cell (the crossings run the shortest alone) -----------------------------------------------------
BENCHES_paidac_latch := latch latch_power
BENCHES_paidac_bias  := bias
BENCHES_paidac_array := array array_units
BENCHES_paidac_unit  := unit
SHORTEST_paidac_latch := latch
SHORTEST_paidac_bias  := bias
SHORTEST_paidac_array := array
SHORTEST_paidac_unit  := unit
BLOCK_CELLS := paidac_latch paidac_bias paidac_array paidac_unit

block_corners = $(or $(CORNERS_$(CORNERS)),$(error CORNERS must be typical, corners or crossings))
block_benches = $(if $(filter crossings,$(CORNERS)),$(SHORTEST_$(1)),$(BENCHES_$(1)))

.PHONY: block blocks block_stimuli mismatch

block_stimuli:
	$(PYTHON) benches/blocks/latch_stimuli.py --out build/blocks

block: netlists block_stimuli
	@test -n "$(BENCHES_$(CELL))" || { echo "CELL must be one of: $(BLOCK_CELLS)"; exit 1; }
	signoff sim $(BLOCKS_CONFIG) $(call block_benches,$(CELL)) --corner $(block_corners) -j $(BLOCKS_JOBS) \
	  --out $(BLOCKS_BUILD)/$(CELL)-$(CORNERS)

blocks: netlists block_stimuli
	@for cell in $(BLOCK_CELLS); do $(MAKE) --no-print-directory block CELL=$$cell CORNERS=$(CORNERS) || exit 1; done

# 100 fixed-seed samples of the array and its bias at DC; the table goes to build/blocks/mismatch/.
mismatch: netlists
	$(PYTHON) benches/blocks/mismatch.py --samples 100 --seed $(MISMATCH_SEED) --jobs $(BLOCKS_JOBS) \
	  --out $(BLOCKS_BUILD)/mismatch
