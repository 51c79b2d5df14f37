# ======================================================================================================================
# layout.mk: the drawn array, its rule figures and its picture
# ======================================================================================================================
# Included by the top Makefile.  The klayout Python module and the kit's PCells: $(PYTHON_EXE), else python3.

PYTHON_EXE ?= $(PYTHON)
LAYOUT_GDS := build/layout/paidac_array.gds

.PHONY: layout rules layout-png

# ---- GDS, placement and line tables ----------------------------------------------------------------------------------
# The kit's PCell library writes preprocessed modules into TMPDIR under fixed names and deletes them after loading:
# two builds side by side (the sign-off builds its layout faults at once, each in its own copy) need a TMPDIR each.
layout:
	@mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/paidac_array.py $(LAYOUT_GDS)

# ---- LU.b and wide-line spacing --------------------------------------------------------------------------------------
rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_GDS)

# ---- Picture for the datasheet ---------------------------------------------------------------------------------------
layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_GDS) doc/paidac_array_layout.png
