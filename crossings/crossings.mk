# CROSSINGS OF THE RANGES
# Run from the command line, outside CI, before the corners count as closed. The record
# is doc/crossings.md, committed with its failures.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CROSSING_CORNERS := ss_cold_high ss_hot_low ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := chopper servo_leak startup startup_held stability ac_hg ac_lg
CROSSING_DIR := build/crossings

.PHONY: crossings crossings-table

# The corners run one after another, each on two cores, so that a make -j
# never starts more than two simulations. A corner whose rows fail does not
# stop the others; the table records what each one left.
crossings:
	@mkdir -p $(CROSSING_DIR)
	@date '+%Y-%m-%d %H:%M %Z' > $(CROSSING_DIR)/started
	@for corner in $(CROSSING_CORNERS); do \
	  echo "crossing $$corner"; \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 2 \
	    --out $(CROSSING_DIR)/$$corner > $(CROSSING_DIR)/$$corner.log 2>&1; \
	  echo "signoff sim exit $$?" >> $(CROSSING_DIR)/$$corner.log; \
	done
	$(MAKE) -f crossings/crossings.mk crossings-table

crossings-table:
	$(PYTHON) crossings/table.py --config crossings/crossings.toml --runs $(CROSSING_DIR) \
	  --started $(CROSSING_DIR)/started --out doc/crossings.md $(CROSSING_CORNERS)
