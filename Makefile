# ============================================================================
# Makefile   build, benches and checks of ULVR16X16
# ============================================================================

PDK_ROOT   ?= /opt/pdk
PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIGS    := $(wildcard signoff/*.toml)
CONFIG     := signoff/ulvr16x16.toml
CORNER     ?= tt

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all deps netlist blocks layout pictures plots main clockrun cellmode pullup wells crossings flow sim test pytest signoff pending clean

all: deps netlist blocks layout main

# ----------------------------------------------------------------------------
# Tools and packages
# ----------------------------------------------------------------------------

TOOLS := ngspice xschem yosys iverilog magic openroad sta klayout signoff

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d $(PDK_ROOT)/sky130A || { echo "missing kit: $(PDK_ROOT)/sky130A" >&2; exit 1; }
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@mkdir -p build && touch $@

# ----------------------------------------------------------------------------
# Leaf cells from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= $(PYTHON)

LAYOUTS    := $(patsubst layout/%.tcl,build/layout/%.mag,$(wildcard layout/ulvr_*.tcl))
MACRO      := build/layout/ulvr16x16.mag build/lef/ulvr16x16.lef

layout: $(LAYOUTS) $(MACRO)

# Each script writes its .mag and a GDS copy beside it for the pictures.
build/layout/%.mag: layout/%.tcl layout/magic_setup.tcl
	$(MAGIC) $< </dev/null
	@test -s $@ && test -s build/layout/$*.gds

# blocks drawn from others
build/layout/ulvr_core.mag: build/layout/ulvr_cell.mag build/layout/ulvr_header.mag build/layout/ulvr_retsw.mag
build/layout/ulvr_bank.mag: build/layout/ulvr_core.mag build/layout/ulvr_row_slice.mag \
    build/layout/ulvr_predecoder.mag build/layout/ulvr_column_slice.mag build/layout/ulvr_switch_driver.mag
build/layout/ulvr16x16.mag: build/layout/ulvr_bank.mag build/blocks/stamp

# abstract of the macro, obstructions over all but the pins
build/lef/%.lef: build/layout/%.mag
	@mkdir -p build/lef
	printf 'addpath build/layout\nload $*\nlef write build/lef/$*.lef -hide\nquit -noprompt\n' | $(MAGIC)
	@test -s $@

PICTURES   := cell core row_slice predecoder column_slice switch_driver bank
PNG_WIDTH  ?= 1200

pictures: $(foreach block,$(PICTURES),doc/ulvr_$(block)_layout.png) doc/ulvr16x16_layout.png

# tall and small blocks get narrower pictures
doc/ulvr_column_slice_layout.png: PNG_WIDTH = 300
doc/ulvr_predecoder_layout.png doc/ulvr_switch_driver_layout.png: PNG_WIDTH = 600

doc/ulvr16x16_layout.png: build/layout/ulvr16x16.mag scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py --width $(PNG_WIDTH) build/layout/ulvr16x16.gds $@

doc/ulvr_%_layout.png: build/layout/ulvr_%.mag scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py --width $(PNG_WIDTH) build/layout/ulvr_$*.gds $@

# datasheet plots: retention waveform, butterflies, model leakage and QSNM records
plots: deps netlist blocks layout
	$(PYTHON) scripts/datasheet_plots.py

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
# Standard-cell blocks
# ----------------------------------------------------------------------------
# Both blocks go through the stock OpenROAD flow once; the top's layout reads
# their GDS, and the routed DEF becomes the SPICE that LVS and the benches use.

BLOCK_SOURCES := rtl/ulvr_aon.sv rtl/ulvr_timing.sv rtl/ulvr_sequencer.sv ulvr/flow.py \
                 $(wildcard flow/common/* flow/ulvr_aon/* flow/ulvr_timing/*)
BLOCK_SPICE   := build/spice/ulvr_aon.spice build/spice/ulvr_timing.spice

blocks: $(BLOCK_SPICE)

build/blocks/stamp: $(BLOCK_SOURCES) | build/deps.stamp
	$(PYTHON) -m ulvr.flow build
	@touch $@

build/spice/%.spice: build/blocks/stamp scripts/def_spice.py
	$(PYTHON) scripts/def_spice.py build/blocks/$*.def -o $@

# ----------------------------------------------------------------------------

# main job: the retention bench at the typical corner
main: deps netlist blocks layout
	signoff sim $(CONFIG) retention --corner tt

# retention current with CLK left running, at the leakage corner
clockrun: deps netlist blocks layout
	signoff sim $(CONFIG) leakage_clocked --corner ff_hot

# the standard-cell blocks' judgement (route, kept cells, slack), outside signoff
flow: blocks
	$(PYTHON) -m ulvr.flow

# one bench at one corner: make sim BENCH=qsnm_ret CORNER=fs_hot
sim: netlist blocks layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------

CELL_VARIANTS := landed variant_gate_vss variant_gate_out variant_no_feedback variant_schmitt
CELL_BENCHES  := cell_vtc qsnm_ret qsnm_read cell_leakage
CROSS_BENCHES := qsnm_ret qsnm_read cell_vtc switch_driver sense row_slice predecoder bank_leakage

# landed cell and its feedback variants through the cell benches, every corner
cellmode: netlist
	@mkdir -p build/cellmode
	@status=0; for variant in $(CELL_VARIANTS); do \
	    signoff sim benches/cellmode/$$variant.toml $(CELL_BENCHES) \
	        --out build/cellmode/$$variant -j 2 > build/cellmode/$$variant.log 2>&1 || status=1; \
	    cat build/cellmode/$$variant.log; \
	done; exit $$status

# the cell with lvt pull-ups: state held on 0.38 V and leakage of 256 cells
pullup: netlist
	@mkdir -p build/cellmode
	@signoff sim benches/cellmode/variant_lvt_pullup.toml cell_leakage --corner ff_hot,fs_hot \
	    --out build/cellmode/variant_lvt_pullup -j 2 > build/cellmode/variant_lvt_pullup.log 2>&1; \
	    status=$$?; cat build/cellmode/variant_lvt_pullup.log; exit $$status

WELL_BENCHES := cell_leakage qsnm_ret
WELL_CORNERS := ff_hot,fs_hot,tt,ss_cold,sf_cold
WELL_OUT     := build/cellmode/variant_well_vddh

# pFET wells on VDDH against the landed cell's wells on VVDD, schematic cells
wells: netlist
	@mkdir -p $(WELL_OUT)
	@status=0; \
	signoff sim benches/cellmode/landed.toml $(WELL_BENCHES) --corner $(WELL_CORNERS) \
	    --out $(WELL_OUT)/landed -j 2 > $(WELL_OUT)/landed.log 2>&1 || status=1; \
	cat $(WELL_OUT)/landed.log; \
	signoff sim benches/cellmode/variant_well_vddh.toml $(WELL_BENCHES) well_leakage --corner $(WELL_CORNERS) \
	    --out $(WELL_OUT)/well_vddh -j 2 > $(WELL_OUT)/well_vddh.log 2>&1 || status=1; \
	cat $(WELL_OUT)/well_vddh.log; exit $$status

# short block benches at the crossings of the ranges
crossings: netlist blocks layout
	@mkdir -p build/crossings
	@signoff sim benches/crossings/crossings.toml $(CROSS_BENCHES) \
	    --out build/crossings/run -j 2 > build/crossings/crossings.log 2>&1; \
	    status=$$?; cat build/crossings/crossings.log; exit $$status

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

# The list of open items closes the log, whatever the verdicts above it.
test: deps
	@status=0; \
	$(MAKE) --no-print-directory pytest || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@if [ -n "$$CI_START" ]; then echo; echo "ci wall time: $$(( $$(date +%s) - $$CI_START )) s"; fi
	@echo
	@echo "Open items, unmet or not yet built (signoff/pending):"
	@cat signoff/pending

pytest: deps
	$(PYTHON) -m pytest -q tests

# A macro run holds about 3.4 GB, so the run count follows memory as well as
# the cores that this process may use.
JOBS ?= $(shell $(PYTHON) -c "import os; gib = os.sysconf('SC_PAGE_SIZE') * os.sysconf('SC_PHYS_PAGES') / 2**30; print(max(1, min(len(os.sched_getaffinity(0)), int(gib // 3.6))))")

signoff: netlist blocks layout
	@for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run -j $(JOBS) $$config || exit 1; \
	done

clean:
	rm -rf build
