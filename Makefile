# ----------------------------------------------------------------------------
# Makefile  Top-level commands of fennel-ref
# ----------------------------------------------------------------------------

CORNER  ?= tt
VDD     ?= 3.3
VIEW    ?= sch
SEED    ?= 7
COUNT   ?= 40
WORKERS ?= 8
PARTS   ?= 10000
DRAWS   ?= 40

.PHONY: FORCE help corners test runs crossings mc-record trim-fit mc trim layout extract layout-clean curves datasheet flow model-check model-trim

help:
	@echo "make corners CORNER=tt VDD=3.3 VIEW=sch   temperature sweep of VREF, box TC and IDD"
	@echo "make test                                 Tcl tests, the drawn blocks, then signoff run on every configuration"
	@echo "make runs                                 recorded bench runs into runs/record/"
	@echo "make crossings                            shortest benches at the crossings into runs/crossings/"
	@echo "make mc-record                            make mc at every corner and the 40-sample sets into runs/mc/"
	@echo "make mc CORNER=ss VDD=2.5 SEED=7          mismatch set of 40, trimmed, spread and box TC"
	@echo "make trim VREF25=1.2134                   trim code from one reading at 25 C"
	@echo "make trim-fit                             code table, target and step fit into scripts/lib/trim_table.tcl"
	@echo "make layout                               GDS of every drawn block into build/"
	@echo "make extract                              extracted netlist of every drawn block into build/extracted/"
	@echo "make curves WORKERS=8                     datasheet curve tables into runs/curves/"
	@echo "make datasheet                            datasheet PNGs into doc/ from runs/curves/ and runs/mc/"
	@echo "make flow                                 trim register through the stock OpenROAD flow, slack and violations"
	@echo "make model-check CORNER=tt VIEW=sch       Verilog-A model against the transistors, -40 to 125 C"
	@echo "make model-trim CORNER=tt VDD=3.3 SEED=7  trim yield of 10000 parts, from the model"

# Arguments reach the script through the environment, never the shell line.
# The script checks them before anything is built. With VIEW=ext the drawn
# blocks are then drawn and extracted anew (EXTRACT, under Drawn blocks).
corners: export CORNER := $(CORNER)
corners: export VDD    := $(VDD)
corners: export VIEW   := $(VIEW)
corners:
	@tclsh scripts/corners.tcl check "$$CORNER" "$$VDD" "$$VIEW"
	@if [ "$$VIEW" = ext ]; then $(EXTRACT); fi
	@tclsh scripts/corners.tcl "$$CORNER" "$$VDD" "$$VIEW"

# Every step runs, and the pending list is printed, whatever each returns.
# Every drawn block's GDS is built from its script before the sign-offs.
test:
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	$(MAKE) -s layout || status=1; \
	for config in signoff/*.toml; do \
		case "$$config" in *.limits.toml) continue ;; esac; \
		signoff run "$$config" || status=1; \
	done; \
	cat signoff/pending; \
	exit $$status

# The project's recorded runs, one bench a file: runs/record/ at the sign-off
# corners, runs/crossings/ at the corners between them.
runs:
	@bash scripts/record_runs.sh runs

crossings:
	@bash scripts/record_runs.sh crossings

# make mc at the three corners and the slow corner at 2.5 V, and the
# 40-sample offset and slow-ramp sets, into runs/mc/
mc-record:
	@bash scripts/record_runs.sh mc

# Mismatch set and trim. Arguments reach the scripts through the
# environment, never the shell line, and are checked as for make corners.
mc: export CORNER  := $(CORNER)
mc: export VDD     := $(VDD)
mc: export SEED    := $(SEED)
mc: export VIEW    := $(VIEW)
mc: export COUNT   := $(COUNT)
mc: export WORKERS := $(WORKERS)
mc:
	@tclsh scripts/mc.tcl check "$$CORNER" "$$VDD" "$$SEED" "$$VIEW" "$$COUNT" "$$WORKERS"
	@if [ "$$VIEW" = ext ]; then $(EXTRACT); fi
	@tclsh scripts/mc.tcl "$$CORNER" "$$VDD" "$$SEED" "$$VIEW" "$$COUNT" "$$WORKERS"

trim: export VREF25 := $(VREF25)
trim:
	@tclsh scripts/trim.tcl "$$VREF25"

# Typical code table, trim target and step-scale fit from mismatch runs at
# seeds that the sign-off never uses (scripts/fit_trim.tcl).
trim-fit: export WORKERS := $(WORKERS)
trim-fit:
	@tclsh scripts/fit_trim.tcl "$$WORKERS"

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------
# Magic draws each block from layout/CELL.tcl in build/, EXTBlock is added
# over its rppd (Magic writes none), and the project's own rule check
# (LU.b, wide-line space) runs on the result. Every block is drawn anew on
# each call. Paths stay relative, so a copied build folder is used.
MAGICRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
DRAWN      := fennel_core fennel_trim fennel_ls

EXTRACTED  := $(DRAWN:%=build/extracted/%.spice)

layout: $(DRAWN:%=build/%.gds)

extract: $(EXTRACTED)

build/%.gds: layout/%.tcl FORCE
	@mkdir -p build
	@rm -f build/$*_magic.gds $@
	@cd build && magic -dnull -noconsole -rcfile $(MAGICRC) ../layout/$*.tcl > $*_magic.log 2>&1 \
		|| { tail -20 $*_magic.log; exit 1; }
	@test -s build/$*_magic.gds || { tail -20 build/$*_magic.log; exit 1; }
	@$(PYTHON_EXE) layout/extblock.py build/$*_magic.gds $@
	@$(PYTHON_EXE) scripts/layout_rules.py $@

# The netlist that signoff's macro benches simulate, from the macro's own
# configuration. Its logs go to build/extract/CELL/, because the default
# folder is the one that signoff run empties and reports into.
build/extracted/%.spice: build/%.gds
	@signoff extract signoff/fennel_ref.toml $* --out build/extract/$* --to build/extracted

layout-clean:
	rm -f $(foreach cell,$(DRAWN),build/$(cell)_magic.gds build/$(cell)_magic.log build/$(cell).gds) $(EXTRACTED)

FORCE:

# Shell step of the targets that take the extracted view: every drawn block
# drawn and extracted, with the build's output in build/extract.log.
EXTRACT = mkdir -p build && echo "drawing and extracting $(DRAWN) (build/extract.log)" && \
	{ $(MAKE) --no-print-directory extract > build/extract.log 2>&1 || { tail -20 build/extract.log; exit 1; }; }

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
# make curves simulates the curves into runs/curves/ with the drawn blocks
# extracted, and make datasheet plots those tables and runs/mc/ into doc/
# with gnuplot.
curves: export WORKERS := $(WORKERS)
curves:
	@tclsh scripts/curves.tcl check "$$WORKERS"
	@$(EXTRACT)
	@tclsh scripts/curves.tcl "$$WORKERS"

datasheet: export PYTHON_EXE := $(PYTHON_EXE)
datasheet:
	@tclsh scripts/datasheet.tcl

# ----------------------------------------------------------------------------
# Trim register
# ----------------------------------------------------------------------------
# The flow runs in build/flow/ on every core that nproc gives.
flow:
	@tclsh flow/run_flow.tcl

# ----------------------------------------------------------------------------
# Behavioural model
# ----------------------------------------------------------------------------
# Block runs at the corner give the parameters of model/fennel_ref.va, and
# the model is swept beside the macro at codes 0, 16 and 31. The corner's
# own supply is used, as in sign-off, so VDD is not taken.
model-check: export CORNER := $(CORNER)
model-check: export VIEW   := $(VIEW)
model-check:
	@tclsh scripts/model_check.tcl check "$$CORNER" "$$VIEW"
	@if [ "$$VIEW" = ext ]; then $(EXTRACT); fi
	@tclsh scripts/model_check.tcl "$$CORNER" "$$VIEW"

# Trim of many parts on the model: block runs with mismatch at DRAWS seeds
# from SEED, parts drawn from them, each trimmed and swept.
model-trim: export CORNER  := $(CORNER)
model-trim: export VDD     := $(VDD)
model-trim: export SEED    := $(SEED)
model-trim: export PARTS   := $(PARTS)
model-trim: export DRAWS   := $(DRAWS)
model-trim: export WORKERS := $(WORKERS)
model-trim:
	@tclsh scripts/model_trim.tcl "$$CORNER" "$$VDD" "$$SEED" "$$PARTS" "$$DRAWS" "$$WORKERS"
