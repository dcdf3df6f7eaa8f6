# MODEL RECORDS
# The model at each corner from its own block simulations, outside CI. The
# record is doc/model_records.md, committed with its failures.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

MODEL_CORNERS := tt slow_cold fast_hot
MODEL_DIR := build/model_records

.PHONY: model-records model-records-table

# One corner at a time: each run has two simulations going at once.
model-records:
	@mkdir -p $(MODEL_DIR)
	@for corner in $(MODEL_CORNERS); do \
	  echo "model $$corner"; \
	  start=$$(date +%s); \
	  signoff sim model/model.toml model_record --corner $$corner \
	    --out $(MODEL_DIR)/$$corner > $(MODEL_DIR)/$$corner.log 2>&1; \
	  echo "signoff sim exit $$? after $$(( $$(date +%s) - start )) s" >> $(MODEL_DIR)/$$corner.log; \
	done
	$(MAKE) -f model/model.mk model-records-table

model-records-table:
	$(PYTHON) model/records.py --runs $(MODEL_DIR) --out doc/model_records.md $(MODEL_CORNERS)
