# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# one Magic Tcl script a drawn block
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout layout-png latchup

layout: $(LAYOUTS) build/layout/ota_merged.spice

# Magic runs inside build/layout, so its scratch files stay there. It exits
# 0 after a script error, so the old GDS goes first and an empty result fails.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && $(MAGIC) ../../layout/$*.tcl > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no $@"; exit 1; }

# LATCH-UP
# Every part of N+Activ in the substrate within 20 um of a substrate tie
# (LU.b). The kit's deck passes a shape that a tie reaches anywhere, so a
# tall one is judged here part by part.
latchup: $(LAYOUTS)
	@for cell in $(DRAWN); do \
	  echo "latch-up distance of $$cell:"; \
	  $(PYTHON) scripts/latchup.py build/layout/$$cell.gds --top $$cell || exit 1; \
	done

# The README's picture of each drawn block, committed; run by hand after a
# layout change. Needs the klayout Python module ($PYTHON_EXE here).
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
layout-png: $(LAYOUTS)
	for cell in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) scripts/layout_png.py build/layout/$$cell.gds doc/img/$${cell}_layout.png || exit 1; \
	done

# The channel benches simulate the OTA from Magic's extraction with each
# device's fingers merged into one instance, which halves their run time.
build/layout/ota_merged.spice: build/layout/ota.gds build/xschem/ota.spice scripts/merge_fingers.py
	signoff extract signoff/ota.toml ota
	$(PYTHON) scripts/merge_fingers.py build/extracted/ota.spice -o $@
