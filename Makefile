# ----------------------------------------------------------------------------
# Makefile  Top-level commands of fennel-ref
# ----------------------------------------------------------------------------

CORNER ?= tt
VDD    ?= 3.3
VIEW   ?= sch

.PHONY: help corners test runs trim-table mc trim layout model-check

help:
	@echo "make corners CORNER=tt VDD=3.3 VIEW=sch   temperature sweep of VREF, box TC and IDD"
	@echo "make test                                 Tcl tests, then signoff run"
	@echo "make runs                                 recorded schematic runs into runs/schematic/"
	@echo "make trim-table                           codes deck and sweeps into scripts/lib/trim_table.tcl"
	@echo "make mc | trim | layout | model-check     not built yet"

# Arguments reach the script through the environment, never the shell line.
corners: export CORNER := $(CORNER)
corners: export VDD    := $(VDD)
corners: export VIEW   := $(VIEW)
corners:
	@tclsh scripts/corners.tcl "$$CORNER" "$$VDD" "$$VIEW"

# Both steps run and the pending list is printed whatever they return.
test:
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	signoff run signoff/fennel_ref.toml || status=1; \
	cat signoff/pending; \
	exit $$status

# The project's recorded runs of the schematic, one bench a file.
runs:
	@bash scripts/record_runs.sh

# Typical code table and trim target: the codes deck, then sweeps at codes 12
# and 20 (scripts/target.tcl), written to scripts/lib/trim_table.tcl.
trim-table:
	@signoff sim signoff/fennel_ref.toml codes --corner typ --out build/trim-table
	@tclsh scripts/target.tcl build/trim-table/spec/codes/typ/run.log

# ----------------------------------------------------------------------------
# Not built yet
# ----------------------------------------------------------------------------

mc:
	@echo "make mc: not built yet (scripts/mc.tcl, the fixed-seed mismatch sweep, is missing)"; exit 1

trim:
	@echo "make trim: not built yet (scripts/trim.tcl and its code table from make mc are missing)"; exit 1

layout:
	@echo "make layout: not built yet (the Magic Tcl script for the core layout is missing)"; exit 1

model-check:
	@echo "make model-check: not built yet (the Verilog-A model and its comparison script are missing)"; exit 1
