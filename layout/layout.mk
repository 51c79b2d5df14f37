# ======================================================================================================================
# layout.mk: the drawn array, its rule figures and its picture
# ======================================================================================================================
# Included by the top Makefile.  The klayout Python module and the kit's PCells: $(PYTHON_EXE), else python3.

PYTHON_EXE ?= $(PYTHON)
LAYOUT_GDS := build/layout/paidac_array.gds

.PHONY: layout rules layout-png

# ---- GDS, placement and line tables ----------------------------------------------------------------------------------
layout:
	@mkdir -p build/layout
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/paidac_array.py $(LAYOUT_GDS)

# ---- LU.b and wide-line spacing --------------------------------------------------------------------------------------
rules: layout
	$(PYTHON_EXE) layout/rules.py $(LAYOUT_GDS)

# ---- Picture for the datasheet ---------------------------------------------------------------------------------------
layout-png: layout
	$(PYTHON_EXE) layout/plot.py $(LAYOUT_GDS) doc/paidac_array_layout.png
