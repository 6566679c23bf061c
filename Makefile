CELLS := sictock_bias sictock_core sictock_vreg sictock_clkgen sictock_lshift sictock_pdfilt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
PYTHON ?= python3
BUILD := build

.PHONY: all deps schematics retyped netlists seq layout run test pytest signoff clean

all: netlists seq retyped layout

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# SCHEMATICS
# the .sch files are typed out from xschem/src and committed; the build never rewrites them
schematics:
	for cell in $(CELLS); do $(PYTHON) scripts/spice2sch.py xschem/src/$$cell.cir xschem/$$cell.sch || exit 1; done

# the same schematics typed out into build/, which sign-off compares with the committed ones
retyped: $(CELLS:%=$(BUILD)/sch/%.sch)

$(BUILD)/sch/%.sch: xschem/src/%.cir scripts/spice2sch.py
	@mkdir -p $(BUILD)/sch
	$(PYTHON) scripts/spice2sch.py $< $@

# NETLISTS
netlists: $(CELLS:%=$(BUILD)/spice/%.spice)

$(BUILD)/spice/%.spice: xschem/%.sch
	@mkdir -p $(BUILD)/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(BUILD)/spice $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no .subckt for $*"; rm -f $@; exit 1; }

# LAYOUT
# each drawn cell is one Magic script, run headless in build/layout
layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@ (see $(BUILD)/layout/$*.log)"; exit 1; }

# SEQUENCER
# the Yosys script writes into build/, so BUILD must stay build
seq: $(BUILD)/spice/sictock_seq.spice

$(BUILD)/sictock_seq.json: rtl/sictock_seq.sv synth/sictock_seq.tcl
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/sictock_seq.yosys.log -c synth/sictock_seq.tcl

$(BUILD)/spice/sictock_seq.spice: $(BUILD)/sictock_seq.json scripts/seq2spice.py
	$(PYTHON) scripts/seq2spice.py $< $@

# MAIN JOB
# the wake and supply benches at tt: CLK, READY time and supply current
run: deps all
	signoff sim signoff/sictock.toml wake --corner tt
	signoff sim signoff/sictock.toml supply --corner tt

# TESTS
pytest: deps
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# every configuration in signoff/ except the included limits
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf $(BUILD)
