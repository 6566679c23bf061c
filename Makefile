CELLS := sictock_bias sictock_core sictock_vreg sictock_clkgen sictock_lshift
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD := build

.PHONY: all schematics netlists seq test signoff clean

all: netlists seq

# SCHEMATICS
# the .sch files are typed out from xschem/src and committed
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch: xschem/src/%.cir scripts/spice2sch.py
	$(PYTHON) scripts/spice2sch.py $< $@

# NETLISTS
netlists: $(CELLS:%=$(BUILD)/spice/%.spice)

$(BUILD)/spice/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/spice $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt for $*"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
