# ==========================================================================================
# Makefile  every layout and netlist, built from source into build/
# ==========================================================================================

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH := tclsh

# ---- primitives (size sweep instances in tests/cases/prims) ----------------------------
PRIMS := $(basename $(notdir $(wildcard tests/cases/prims/*.tcl)))
PRIM_GDS := $(addprefix build/gds/,$(addsuffix .gds,$(PRIMS)))

# ---- blocks ------------------------------------------------------------------------------
BLOCKS := shaper tpg delay bias mirrors
BLOCK_GDS := $(addprefix build/gds/,$(addsuffix .gds,$(BLOCKS)))

LIB_TCL := $(wildcard lib/diplet/*.tcl lib/diplet/leaf/*.tcl lib/diplet/tile/*.tcl)

.PHONY: all sizing gds gds-prims test signoff clean
all: sizing gds build/extracted/tpg.spice

sizing: build/sizing.tcl build/sizing.param

gds: $(PRIM_GDS) $(BLOCK_GDS)

# the primitives alone (the size sweep), which need no sizing run
gds-prims: $(PRIM_GDS)

# ---- sizing (begin; owned by sizing/) --------------------------------------------------------
# base stage
# A failed sizing check still writes both files (-on_fail write), because every testbench includes
# sizing.param. The check then stays open as a failing test.
SIZING_SRC := $(filter-out sizing/tpg_run.tcl,$(wildcard sizing/*.tcl)) sizing/char.sp sizing/bias.sp \
	cells/shaper/shaper.spice cells/bias/bias.spice
build/sizing.tcl build/sizing.param &: $(SIZING_SRC)
	$(TCLSH) sizing/run.tcl -out build -on_fail write

# extracted shaper, the TPG stage's load
build/extracted/shaper.spice: build/gds/shaper.gds cells/shaper/shaper.spice
	signoff extract signoff/pulsegen.toml shaper

# TPG stage (the generator and the delay chain), after the base stage
TPG_SRC := sizing/sizing.tcl sizing/pkgIndex.tcl sizing/tpg_run.tcl sizing/tpg.sp cells/tpg/tpg.spice \
	sizing/delay.sp cells/delay/delay.spice cells/bias/bias.spice cells/mirrors/mirrors.spice
build/sizing/tpg.txt: $(TPG_SRC) build/extracted/shaper.spice build/sizing.param
	$(TCLSH) sizing/tpg_run.tcl -out build -on_fail write
sizing: build/sizing/tpg.txt
# ---- sizing (end) ----------------------------------------------------------------------------

# ---- GDS: Magic's raw GDS, completed by KLayout ---------------------------------------------------
# Every cell's GDS is made in two rules, one tool each: Magic (lib/diplet/build.tcl) writes its raw
# GDS to build/gds/raw/CELL.gds, and lib/diplet/gds_complete.py (KLayout's Python) adds what the
# kit's Magic technology leaves out, EXTBlock over rppd and rhigh and nSD over rhigh, into
# build/gds/CELL.gds, the GDS that is judged. A cell without resistors comes out unchanged.
PYTHON_EXE ?= python3
GDS_COMPLETE := lib/diplet/gds_complete.py
# the raw GDS stays beside the completed one (make would delete it as an intermediate file)
.SECONDARY: $(addprefix build/gds/raw/,$(addsuffix .gds,$(PRIMS) $(BLOCKS)))

build/gds/%.gds: build/gds/raw/%.gds $(GDS_COMPLETE)
	@mkdir -p build/log
	$(PYTHON_EXE) $(GDS_COMPLETE) $< $@ > build/log/$*.complete.log 2>&1 || { cat build/log/$*.complete.log; exit 1; }

# one Magic run per cell: the driver sources the library and the cell's own script
build/gds/raw/%.gds: tests/cases/prims/%.tcl $(LIB_TCL)
	@mkdir -p build/gds/raw build/mag build/log
	$(MAGIC) lib/diplet/build.tcl tests/cases/prims/$*.tcl $* $@ > build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }

# each block BLOCK draws from its own script cells/BLOCK/BLOCK.tcl and its own device table there
# (the shaper, the generator and the delay chain's stage table), not from build/sizing.tcl
.SECONDEXPANSION:
$(addprefix build/gds/raw/,$(addsuffix .gds,$(BLOCKS))): build/gds/raw/%.gds: cells/$$*/$$*.tcl $(LIB_TCL)
	@mkdir -p build/gds/raw build/mag build/log
	$(MAGIC) lib/diplet/build.tcl cells/$*/$*.tcl $* $@ > build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }

# the generator's extracted netlist, for the slope hand check in tests/bench.test
build/extracted/tpg.spice: build/gds/tpg.gds cells/tpg/tpg.spice
	signoff extract signoff/pulsegen.toml tpg

# the README's test command: the project's tests, then signoff on each configuration (all run,
# and the target fails when any fails)
test: all
	$(TCLSH) tests/all.tcl
	@rc=0; \
	signoff run signoff/prims.toml || rc=1; \
	signoff run signoff/pulsegen.toml || rc=1; \
	signoff run signoff/pulsegen_cross.toml || rc=1; \
	exit $$rc

signoff: all
	@rc=0; \
	signoff run signoff/prims.toml || rc=1; \
	signoff run signoff/pulsegen.toml || rc=1; \
	signoff run signoff/pulsegen_cross.toml || rc=1; \
	exit $$rc

clean:
	rm -rf build spec
