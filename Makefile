# Diplet: every layout and netlist is built from source into build/.
# `make` builds; `make test` runs the project's tests, then signoff on each configuration.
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
BLOCKS := shaper
BLOCK_GDS := $(addprefix build/gds/,$(addsuffix .gds,$(BLOCKS)))

LIB_TCL := $(wildcard lib/diplet/*.tcl lib/diplet/leaf/*.tcl lib/diplet/tile/*.tcl)

.PHONY: all sizing gds gds-prims test signoff clean
all: sizing gds

sizing: build/sizing.tcl build/sizing.param

gds: $(PRIM_GDS) $(BLOCK_GDS)

# the primitives alone (the size sweep), which need no sizing run
gds-prims: $(PRIM_GDS)

# ---- sizing (begin; owned by sizing/) --------------------------------------------------------
# One run of the sizing step writes both files, or neither when a check fails (sizing/run.tcl:
# exit 0 pass, 1 a check failed or the shaper schematic differs from sizing/inputs.tcl, 2 could not
# run). It reads the shaper schematic to hold its device sizes to the inputs.
SIZING_SRC := $(wildcard sizing/*.tcl) sizing/char.sp cells/shaper/shaper.spice
build/sizing.tcl build/sizing.param &: $(SIZING_SRC)
	$(TCLSH) sizing/run.tcl -out build -on_fail write
# ---- sizing (end) ----------------------------------------------------------------------------

# one Magic run per cell: the driver sources the library and the cell's own script
build/gds/%.gds: tests/cases/prims/%.tcl $(LIB_TCL)
	@mkdir -p build/gds build/mag build/log
	$(MAGIC) lib/diplet/build.tcl tests/cases/prims/$*.tcl $* > build/log/$*.magic.log 2>&1 || { tail -20 build/log/$*.magic.log; exit 1; }

# the shaper draws from its own device table (cells/shaper/shaper.tcl), not from build/sizing.tcl
build/gds/shaper.gds: cells/shaper/shaper.tcl $(LIB_TCL)
	@mkdir -p build/gds build/mag build/log
	$(MAGIC) lib/diplet/build.tcl cells/shaper/shaper.tcl shaper > build/log/shaper.magic.log 2>&1 || { tail -20 build/log/shaper.magic.log; exit 1; }

# the README's test command: the project's tests, then signoff on each configuration (both run,
# and the target fails when either fails)
test: all
	$(TCLSH) tests/all.tcl
	@rc=0; \
	signoff run signoff/prims.toml || rc=1; \
	signoff run signoff/pulsegen.toml || rc=1; \
	exit $$rc

signoff: all
	@rc=0; \
	signoff run signoff/prims.toml || rc=1; \
	signoff run signoff/pulsegen.toml || rc=1; \
	exit $$rc

clean:
	rm -rf build spec
