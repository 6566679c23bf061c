CELLS := sictock_bias sictock_core sictock_vreg sictock_clkgen sictock_lshift sictock_pdfilt
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD := build

.PHONY: all deps schematics retyped netlists seq layout model model_drift plots datasheet crossings leakage binned run test pytest signoff clean

all: netlists seq retyped layout model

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
	rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@ (see $(BUILD)/layout/$*.log)"; exit 1; }

# pictures of the drawn cells for the documents, committed
plots: layout
	for cell in $(LAYOUTS); do $(PYTHON_EXE) scripts/layout_png.py $(BUILD)/layout/$$cell.gds doc/$$cell.png || exit 1; done

# the datasheet's plots and characteristics table, from the bench output of the last
# `make signoff` (build/signoff/sictock/spec), committed
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-doc.txt
	$(PYTHON) scripts/datasheet.py $(BUILD)/signoff/sictock/spec doc

# SEQUENCER
# the Yosys script writes into build/, so BUILD must stay build
seq: $(BUILD)/spice/sictock_seq.spice

$(BUILD)/sictock_seq.json: rtl/sictock_seq.sv synth/sictock_seq.tcl
	@mkdir -p $(BUILD)
	TMPDIR=/tmp yosys -q -l $(BUILD)/sictock_seq.yosys.log -c synth/sictock_seq.tcl

$(BUILD)/spice/sictock_seq.spice: $(BUILD)/sictock_seq.json scripts/seq2spice.py
	$(PYTHON) scripts/seq2spice.py $< $@

# MODEL
# the oscillator's Verilog-A model, compiled for ngspice
model: $(BUILD)/model/sictock_osc.osdi

$(BUILD)/model/sictock_osc.osdi: model/sictock_osc.va
	@mkdir -p $(BUILD)/model
	openvaf $< -o $@

# MAIN JOB
# the wake and supply benches at tt: CLK, READY time and supply current
run: deps all
	signoff sim signoff/sictock.toml wake --corner tt
	signoff sim signoff/sictock.toml supply --corner tt

# RUNS OUTSIDE CI
# Each prints its figures, and its results are kept in the design notes, failures too.
ONCE := signoff/once/sictock_once.toml
CROSSINGS := ss_1v8_hot,ss_1v6_hot,ff_1v6_hot,ff_hot_cap_high,ss_cold_cap_low,sf_1v8_cold,sf_1v8_hot,fs_1v8_cold,fs_1v8_hot

# each block's shortest bench at the crossings of the ranges, and the whole macro at low supply and hot
crossings: all
	signoff sim $(ONCE) startup core regulator --corner $(CROSSINGS) --out $(BUILD)/signoff/crossings_blocks
	signoff sim $(ONCE) wake --corner ss_1v6_hot,ff_1v6_hot --out $(BUILD)/signoff/crossings_wake

# The trim tables at tt: CLK at 0, 27 and 70 C at every LG code (nominal FT), and CLK at
# 27 C against FT (nominal LG). Each point is its own target, so make -j runs them side by side.
LG_CODES := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
FT_TABLE := 0 16 32 48 64 80 96 112 115 127 128 144 160 176 192 208 224 240 255

.PHONY: trim_table $(LG_CODES:%=trim_lg_%) $(FT_TABLE:%=trim_ft_%)
trim_table: $(LG_CODES:%=trim_lg_%) $(FT_TABLE:%=trim_ft_%)
	$(PYTHON) trim/trim_table.py $(BUILD)/trim trim doc/datasheet_trim.rst

$(LG_CODES:%=trim_lg_%): trim_lg_%: all
	@mkdir -p $(BUILD)/trim
	signoff sim $(ONCE) drift3 --corner tt --at lg=$* --out $(BUILD)/signoff/trim_lg$* > $(BUILD)/trim/lg_$*.log 2>&1 \
	  || { cat $(BUILD)/trim/lg_$*.log; exit 1; }

$(FT_TABLE:%=trim_ft_%): trim_ft_%: all
	@mkdir -p $(BUILD)/trim
	signoff sim $(ONCE) ft_point --corner tt --at ft=$* --out $(BUILD)/signoff/trim_ft$* > $(BUILD)/trim/ft_$*.log 2>&1 \
	  || { cat $(BUILD)/trim/ft_$*.log; exit 1; }

# the model's CLK from 0 to 70 C at every LG code at tt
model_drift: all
	signoff sim $(ONCE) model_drift --corner tt --out $(BUILD)/signoff/model_drift

# what the off clamps and trim switches take from IB while the macro runs, hot and typical
leakage: all
	signoff sim $(ONCE) leakage --schematic --corner ff_hot,tt --out $(BUILD)/signoff/leakage

# BINNED LIBRARY
# The power-on case with the kit's binned ngspice library, which an integrator's testbench
# loads by default. It runs outside sign-off, and its result is kept in the design notes.
BINNED_LIB := $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

binned: netlists seq
	@mkdir -p $(BUILD)/binned
	{ echo "Sictock power-on with the kit's binned library"; \
	  echo ".lib $(BINNED_LIB) tt"; \
	  echo ".include $(CELL_SPICE)"; \
	  for cell in $(CELLS) sictock_seq; do echo ".include $(CURDIR)/$(BUILD)/spice/$$cell.spice"; done; \
	  echo ".include $(CURDIR)/spice/sictock.spice"; \
	  echo ".include $(CURDIR)/benches/trim.inc"; \
	  echo ".include $(CURDIR)/benches/binned.sp"; } > $(BUILD)/binned/run.sp
	cd $(BUILD)/binned && ngspice -b run.sp > run.log 2>&1; status=$$?; \
	  grep -E '^binned:|rror|too small' run.log; exit $$status

# SEQUENCER FLOW
# The stock ORFS flow of the sequencer into build/flow, timed again at the slow and fast corners.
# The flow bench runs the same script.
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py

# TESTS
pytest: deps
	$(PYTHON) -m pytest -q tests

# SIGN-OFF
# every configuration in signoff/ except the included limits
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, which is printed whole
# afterwards, so CI stays within its time on 8 cores. Any verdict but PASS or OPEN fails.
SIGNOFF_LOGS := $(BUILD)/signoff-logs

signoff: all
	@mkdir -p $(SIGNOFF_LOGS)
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1; echo $$? > $(SIGNOFF_LOGS)/$$name.status ) & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	  status=$$(cat $(SIGNOFF_LOGS)/$$name.status 2>/dev/null || echo missing); \
	  [ "$$status" = 0 ] || { echo "signoff run $$config exited with $$status"; failed=1; }; \
	done; exit $$failed

test: pytest signoff

clean:
	rm -rf $(BUILD)
