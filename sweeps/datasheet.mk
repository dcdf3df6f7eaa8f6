# DATASHEET RUNS
# Input impedance at each corner, outside CI. The datasheet quotes the runs'
# figures with their folders.
DATASHEET_CORNERS := tt slow_cold fast_hot
DATASHEET_DIR := build/datasheet

.PHONY: datasheet-runs datasheet-plots

datasheet-runs:
	@mkdir -p $(DATASHEET_DIR)
	@for corner in $(DATASHEET_CORNERS); do \
	  for bench in zin_diff zin_cm ripple; do \
	    echo "$$bench $$corner"; \
	    signoff sim sweeps/datasheet.toml $$bench --corner $$corner \
	      --out $(DATASHEET_DIR)/$${bench}_$$corner > $(DATASHEET_DIR)/$${bench}_$$corner.log 2>&1 \
	      || echo "$$bench $$corner failed, see $(DATASHEET_DIR)/$${bench}_$$corner.log"; \
	  done; \
	done
	@cat $(DATASHEET_DIR)/*.log | grep -E "^(zin_diff|zin_cm|ripple) "

# The curves from the committed model records (needs matplotlib).
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py doc/model_records.md doc/img
