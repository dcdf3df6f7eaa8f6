PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := chopper cap_array ota cmfb servo cap_out bias
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LOGIC := build/chop_ctrl/chop_ctrl.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists logic tt test signoff check area clean

all: netlists logic layout

include layout/layout.mk
include crossings/crossings.mk
include sweeps/servo.mk
include model/model.mk
include sweeps/datasheet.mk

# the crossings run on the built netlists and layout
crossings: all

# SCHEMATICS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice xschem/$*.sch
	@grep -qi '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# LOGIC
logic: $(LOGIC)

build/chop_ctrl/chop_ctrl.json: rtl/chop_ctrl.sv scripts/chop_ctrl.ys
	TMPDIR=/tmp yosys -q -s scripts/chop_ctrl.ys

$(LOGIC): build/chop_ctrl/chop_ctrl.json scripts/yosys_spice.py
	$(PYTHON) scripts/yosys_spice.py build/chop_ctrl/chop_ctrl.json --top chop_ctrl \
	  --cells $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	  --ports "vdd vss ph1 ph2 hg rst_n c1 c1_n c2 c2_n d1 d2 hg_q hg_qn rst" -o $@

# MAIN JOB: the whole channel with its logic from reset release, at typical
tt: all
	signoff sim signoff/phachop.toml channel --corner tt

# AREA: drawn blocks as laid out, the rest estimated from the schematic
# devices, the logic from synthesis
area: all
	$(PYTHON) scripts/area.py $(NETLISTS) netlist/channel.spice --top channel \
	  --cell chop_ctrl=$$(awk '/Chip area/ {print $$NF}' build/chop_ctrl/stat.txt) \
	  $(foreach cell,$(DRAWN),--drawn $(cell)=build/layout/$(cell).size)

# TESTS
test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  start=$$(date +%s); \
	  signoff run $$config; status=$$?; \
	  echo "wall time of $$config: $$(( $$(date +%s) - start )) s"; \
	  [ $$status -eq 0 ] || exit $$status; \
	done

check: all test latchup signoff
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
