PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PACKAGE := $(wildcard tcl/hoptile/*.tcl) klayout/pcell.py tcl/run.tcl

PRIMS := pair_npn

.PHONY: all prims test clean
all: prims

prims: build/lvs/prims.spice $(PRIMS:%=build/gds/%.gds)

# CELLS
build/gds/pair_npn.gds build/spice/pair_npn.spice &: blocks/colamp/pair_npn.tcl $(PACKAGE)
	mkdir -p build && HOPTILE_RUN=$< $(MAGIC) tcl/run.tcl </dev/null >build/pair_npn.log 2>&1 || { tail -20 build/pair_npn.log; exit 1; }

# LVS NETLISTS
build/lvs/prims.spice: $(PRIMS:%=build/spice/%.spice)
	mkdir -p $(@D)
	cat $^ > $@

test:
	bash tests/run

clean:
	rm -rf build
