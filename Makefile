# bluebandsizer flow

SHELL := /bin/bash
TCLSH ?= tclsh
ifndef PDK_ROOT
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
export PDK_ROOT
export OMP_NUM_THREADS := 1

SCHEMATICS := ota capunit ladder bias chanfilt
LAYOUTS := ota capunit
TIME := scripts/stage

.PHONY: all tables size design views netlist netlist-only layout signoff test unit pending clean prototype study study-tables

all: tables size design netlist layout signoff

# Sweep every device at every corner; finished tables are kept
tables:
	@$(TIME) tables $(TCLSH) bin/bbs tables

# Size the OTA from the tables, beside the hand-sized one that is signed off
size: tables
	@$(TIME) size $(TCLSH) bin/bbs size --cell ota

# Print the chosen prototype: zeros, poles, ladder elements and window figures
prototype:
	@$(TIME) prototype $(TCLSH) bin/bbs prototype

# Sweep the input pair device at the drift study's temperatures
study-tables:
	@$(TIME) "study tables" $(TCLSH) bin/bbs tables --limits spec/study_corners.toml --device nfet_01v8_lvt

# Run every part of the filter study; bbs study --write also records the prototype it chooses
study: tables study-tables
	@$(TIME) study $(TCLSH) bin/bbs study

# Map the prototype onto OTA units and MIM capacitors, size the bias cell for them, write the schematics, and check
# the map against the passive ladder
design: tables
	@$(TIME) map $(TCLSH) bin/bbs map
	@$(TIME) "size bias" $(TCLSH) bin/bbs size --cell bias
	@$(TIME) design $(TCLSH) bin/bbs netlist --out build/xschem
	@$(MAKE) --no-print-directory netlist-only
	@$(TIME) "ladder check" $(TCLSH) benches/ladder_ideal.tcl build/netlist/ladder.spice build/map/ladder.tsv

# Copy the schematics just written into the committed views
views: design
	cp build/xschem/*.sch build/xschem/*.sym xschem/

netlist: design

# Netlist every schematic, each with its own folder on the symbol path so the ladder finds ota.sym
netlist-only:
	@mkdir -p build/netlist $(HOME)/.xschem
	@for cell in $(SCHEMATICS); do \
	  source=build/xschem/$$cell.sch; test -f $$source || source=xschem/$$cell.sch; \
	  $(TIME) "netlist $$cell" xschem -n -s -q -x \
	    --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/$$(dirname $$source)" \
	    --rcfile $(XSCHEMRC) -o build/netlist -N $$cell.spice $$source || exit 1; \
	  test -s build/netlist/$$cell.spice || { echo "netlist: xschem wrote no build/netlist/$$cell.spice"; exit 1; }; \
	done

# Keep Magic's own chatter in build/layout.log and show the script's lines
layout:
	@mkdir -p build/gds
	@$(TIME) layout bash -c 'magic -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null > build/layout.log 2>&1; \
	  status=$$?; grep -E "^(ota|leaf):" build/layout.log; \
	  if [ $$status -ne 0 ]; then tail -20 build/layout.log; fi; exit $$status'
	@$(TIME) "layout capunit" bash -c 'magic -dnull -noconsole -rcfile $(MAGICRC) layout/capunit.tcl < /dev/null > build/layout_capunit.log 2>&1; \
	  status=$$?; grep -E "^capunit:" build/layout_capunit.log; exit $$status'
	@for cell in $(LAYOUTS); do test -s build/gds/$$cell.gds || { echo "layout: magic wrote no build/gds/$$cell.gds"; exit 1; }; done

signoff: netlist layout
	@$(TIME) signoff signoff run signoff/chanfilt.toml

unit: tables
	@$(TIME) "own tests" $(TCLSH) tests/all.tcl

# Show what is still open, last in every log
pending:
	@echo "== signoff/pending: what is not built or not met yet"
	@grep -v '^[[:space:]]*$$' signoff/pending

test: tables netlist layout unit signoff
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build
