# SERVO SWEEP
# servo_hg over electrode resistances and offsets, outside CI. The record is
# doc/servo_sweep.md, committed with its failures.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

SERVO_CORNERS := slow_cold tt
SERVO_ELECTRODES := 2k-2k 10k-10k 20k-20k 2k-20k
SERVO_OFFSETS := -0.3,-0.2,0.2,0.3
SERVO_SAMPLE_VOS := 0.3
SERVO_DIR := build/servo_sweep

.PHONY: servo-sweep servo-sweep-table

# Each corner and electrode pair is one signoff call over the four offsets on
# two cores, and the calls run one after another, so that the sweep never
# starts more than two simulations. A case that stops does not stop the
# others; the table records what each one left.
servo-sweep:
	@mkdir -p $(SERVO_DIR)
	@for corner in $(SERVO_CORNERS); do \
	  for pair in $(SERVO_ELECTRODES); do \
	    relp=$${pair%-*}; reln=$${pair#*-}; \
	    echo "servo_hg $$corner $$relp $$reln"; \
	    start=$$(date +%s); \
	    signoff sim sweeps/servo.toml servo_sweep --corner $$corner -j 2 \
	      --at vos=$(SERVO_OFFSETS) --at relp=$$relp --at reln=$$reln \
	      --out $(SERVO_DIR)/$${corner}_$$pair > $(SERVO_DIR)/$${corner}_$$pair.log 2>&1; \
	    echo "signoff sim exit $$? after $$(( $$(date +%s) - start )) s" >> $(SERVO_DIR)/$${corner}_$$pair.log; \
	  done; \
	done
	@echo "servo_hg slow_cold samples"
	@start=$$(date +%s); \
	signoff sim sweeps/servo.toml servo_sweep --corner slow_cold -j 2 --samples 3 --seed 1 \
	  --at vos=$(SERVO_SAMPLE_VOS) --out $(SERVO_DIR)/samples > $(SERVO_DIR)/samples.log 2>&1; \
	echo "signoff sim exit $$? after $$(( $$(date +%s) - start )) s" >> $(SERVO_DIR)/samples.log
	$(MAKE) -f sweeps/servo.mk servo-sweep-table

servo-sweep-table:
	$(PYTHON) sweeps/table.py --runs $(SERVO_DIR) --out doc/servo_sweep.md \
	  --corners $(SERVO_CORNERS) --electrodes $(SERVO_ELECTRODES) --offsets=$(SERVO_OFFSETS)
