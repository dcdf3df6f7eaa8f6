# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout: build/layout/chopper.gds

# Magic runs inside build/layout, so its scratch files stay there.
build/layout/chopper.gds: layout/chopper.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../layout/chopper.tcl > chopper.log 2>&1 || { tail -20 chopper.log; exit 1; }
	@test -s $@ || { echo "no $@"; exit 1; }

# The README's picture of each drawn block, committed; run by hand after a
# layout change. Needs the klayout Python module ($PYTHON_EXE here).
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: build/layout/chopper.gds
	$(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/chopper.gds doc/img/chopper_layout.png
