# Brovane build rules

PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELL_DIR := cells
NETLIST_DIR := build/netlists
XSCHEM_OUT := $(NETLIST_DIR)/xschem
CELLS := $(sort $(basename $(notdir $(wildcard $(CELL_DIR)/*.sch))))

# xschem keeps only the last --tcl option, so both settings go in one.
XSCHEM_FLAGS := -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: main netlists layout extract stimulus stimulus-check unit-tests signoff test yield band-slow model-table plots clean
.DEFAULT_GOAL := main

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Run the channel at the typical corner and print its figures
# Say how long the channel takes, because it prints nothing until its figures.
main: netlists layout extract
	@echo "main: channel bench at tt (signoff sim), about 8 CPU minutes with no output until its figures"
	$(SIGNOFF) sim signoff/brovane.toml channel --corner tt

# Copy the model table of the typical channel run into model/tables
# The encoder bench drives the model with this table.
model-table: main
	cp build/signoff/brovane/spec/channel/tt/model.table model/tables/tt.table

# Draw the datasheet curves from a signoff run of brovane.toml and the yield table
# It needs matplotlib, which CI does not install.
PLOT_RUN ?= build/signoff/brovane/spec
plots:
	$(PYTHON) tools/datasheet_plots.py --run $(PLOT_RUN) --yield-table doc/yield.csv --out doc

# Rewrite the bench schedules and sources
stimulus:
	$(PYTHON) benches/stimulus.py

# Check that the committed schedules are those the generator writes
stimulus-check:
	@rm -rf build/stimulus-check && mkdir -p build/stimulus-check
	@cp -r benches build/stimulus-check/
	@$(PYTHON) build/stimulus-check/benches/stimulus.py > /dev/null
	@diff -r benches/stimulus build/stimulus-check/benches/stimulus \
	  || { echo "error: benches/stimulus differs from benches/stimulus.py; run make stimulus"; exit 1; }
	@for deck in band band_other; do \
	  diff benches/$$deck.sp build/stimulus-check/benches/$$deck.sp \
	    || { echo "error: benches/$$deck.sp differs from benches/stimulus.py; run make stimulus"; exit 1; }; \
	done
	@echo "stimulus: committed schedules and band decks match the generator"

# Run the project's own tests
unit-tests:
	$(PYTHON) -m pytest -v tests

# Draw every layout script in build/layout
# Each script is run from build/layout and writes CELL.mag and CELL.gds there.
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(sort $(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_DIR := build/layout

layout:
	@echo "layout: drawing $(words $(LAYOUTS)) cells with Magic, a few seconds"
	@mkdir -p $(LAYOUT_DIR)
	@set -e; for cell in $(LAYOUTS); do \
	  echo "drawing $$cell"; \
	  rm -f $(LAYOUT_DIR)/$$cell.gds; \
	  if ! (cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$$cell.tcl < /dev/null) \
	      > $(LAYOUT_DIR)/$$cell.log 2>&1; then \
	    tail -20 $(LAYOUT_DIR)/$$cell.log; echo "error: magic failed on $$cell"; exit 1; \
	  fi; \
	  if [ ! -s $(LAYOUT_DIR)/$$cell.gds ]; then tail -20 $(LAYOUT_DIR)/$$cell.log; echo "error: no GDS for $$cell"; exit 1; fi; \
	done
	@echo "layout: $(words $(LAYOUTS)) cells in $(LAYOUT_DIR)"

# Extract the drawn cell array and merge its fingers back into devices
# Magic writes one device a finger, 1150 in all, which simulates five times slower
# than the schematic's 268 devices with the same nets and capacitances.
extract: netlists layout
	@echo "extract: cell_array through Magic, then merging its fingers, about 10 seconds"
	@$(SIGNOFF) extract signoff/cell_array.toml cell_array
	@$(PYTHON) tools/merge_fingers.py build/extracted/cell_array.spice build/extracted/cell_array_merged.spice

# Judge every configuration, then print what is still open
signoff: netlists layout extract
	@echo "signoff: judging $(words $(CONFIGS)) configurations, about 60 minutes of wall time and 250 CPU minutes on 8 cores"
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# Announce the whole test before its first prerequisite runs
# A target without commands prints nothing of its own, so the line is printed while make reads this file.
ifneq ($(filter test,$(MAKECMDGOALS)),)
$(info test: netlists, layout, extraction, schedule check, unit tests and signoff, about 60 minutes of wall time and 250 CPU minutes on 8 cores)
endif
test: netlists layout extract stimulus-check unit-tests signoff

# Repeat the dnl run over 40 fixed mismatch seeds at ss_cold and record the yield
# A seed takes about 17 CPU minutes, so the run stays outside CI.
YIELD_SEEDS ?= 40
YIELD_JOBS ?= 5
YIELD_DIR := build/yield

yield: netlists layout extract
	@echo "yield: dnl bench at ss_cold over $(YIELD_SEEDS) seeds, $(YIELD_JOBS) at a time, about 17 CPU minutes a seed"
	$(SIGNOFF) sim signoff/brovane.toml dnl --corner ss_cold --samples $(YIELD_SEEDS) -j $(YIELD_JOBS) --out $(YIELD_DIR)
	$(PYTHON) tools/dnl_yield.py $(YIELD_DIR) doc/yield.csv

# Run both band benches at the slow corners and keep the runs for the datasheet
# The band rows are held at tt; this shows what the slow corners give over the band.
BAND_SLOW_DIR := build/band-slow

band-slow: netlists layout extract
	@echo "band-slow: band and band_other benches at ss_hot, then at ss_cold, about 27 and 8 CPU minutes a corner"
	$(SIGNOFF) sim signoff/brovane.toml band --corner ss_hot --out $(BAND_SLOW_DIR)/ss_hot
	$(SIGNOFF) sim signoff/brovane.toml band_other --corner ss_hot --out $(BAND_SLOW_DIR)/ss_hot_other
	$(SIGNOFF) sim signoff/brovane.toml band --corner ss_cold --out $(BAND_SLOW_DIR)/ss_cold
	$(SIGNOFF) sim signoff/brovane.toml band_other --corner ss_cold --out $(BAND_SLOW_DIR)/ss_cold_other

# Netlist every cell as its own .subckt, one after another.
# xschem is run from the cell folder because it looks up a placed symbol there.
# The drawn blocks carry their children, so that LVS and the extracted view see one netlist each.
# xschem writes a symbol's template parameters (nf=4) on the .subckt line only when it netlists the
# cell as a child, so the top line gets them from the cell's own symbol here. A child's .subckt that
# xschem appends (level_shifter in tertiary_switch and trap_switch) is dropped, since every cell has its own netlist.
netlists:
	@mkdir -p "$(HOME)/.xschem" $(XSCHEM_OUT)
	@set -e; for cell in $(CELLS); do \
	  echo "netlisting $$cell"; \
	  rm -f $(NETLIST_DIR)/$$cell.spice $(XSCHEM_OUT)/$$cell.spice; \
	  if ! (cd $(CELL_DIR) && $(XSCHEM) $(XSCHEM_FLAGS) -o $(CURDIR)/$(XSCHEM_OUT) -N $$cell.spice $$cell.sch) \
	      > $(XSCHEM_OUT)/$$cell.log 2>&1; then \
	    cat $(XSCHEM_OUT)/$$cell.log; echo "error: xschem failed on $$cell"; exit 1; \
	  fi; \
	  if [ ! -s $(XSCHEM_OUT)/$$cell.spice ]; then echo "error: no netlist for $$cell"; exit 1; fi; \
	  if grep -q 'IS MISSING' $(XSCHEM_OUT)/$$cell.spice; then \
	    grep 'IS MISSING' $(XSCHEM_OUT)/$$cell.spice; echo "error: missing symbol in $$cell"; exit 1; \
	  fi; \
	  params=$$(awk -F'"' '/^template=/ { n = split($$2, kv, " "); \
	    for (i = 1; i <= n; i++) if (kv[i] !~ /^name=/) printf " %s", kv[i] }' $(CELL_DIR)/$$cell.sym); \
	  awk -v cell=$$cell -v params="$$params" ' \
	    $$1 == ".subckt" && $$2 == cell { sub(/[ \t]+$$/, ""); $$0 = $$0 params; found = 1 } \
	    { print } \
	    found && $$1 == ".ends" { exit }' $(XSCHEM_OUT)/$$cell.spice > $(NETLIST_DIR)/$$cell.spice; \
	  if ! grep -q "^\.subckt $$cell " $(NETLIST_DIR)/$$cell.spice || ! grep -q '^\.ends' $(NETLIST_DIR)/$$cell.spice; then \
	    echo "error: no .subckt $$cell in its netlist"; exit 1; \
	  fi; \
	done
	@cat $(NETLIST_DIR)/tertiary_switch.spice $(NETLIST_DIR)/level_shifter.spice > $(NETLIST_DIR)/tertiary_switch.tmp
	@mv $(NETLIST_DIR)/tertiary_switch.tmp $(NETLIST_DIR)/tertiary_switch.spice
	@cat $(NETLIST_DIR)/trap_switch.spice $(NETLIST_DIR)/level_shifter.spice > $(NETLIST_DIR)/trap_switch.tmp
	@mv $(NETLIST_DIR)/trap_switch.tmp $(NETLIST_DIR)/trap_switch.spice
	@cat spice/cell_array.spice $(NETLIST_DIR)/unit_cell.spice > $(NETLIST_DIR)/cell_array.spice
	@echo "netlists: $(words $(CELLS)) cells in $(NETLIST_DIR), with level_shifter in tertiary_switch and trap_switch and unit_cell in cell_array"

clean:
	rm -rf $(NETLIST_DIR)
