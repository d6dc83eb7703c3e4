PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2
MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
PACKAGE := $(wildcard tcl/hoptile/*.tcl) klayout/pcell.py klayout/marker.py klayout/helper_arguments.py tcl/run.tcl

COLAMP_CELLS := pair_npn mirror_pmos mirror_nmos
REQUEST_CELLS := qin mirror_pmos_w2u_l1u_1to1_centroid mirror_nmos_w2u_l1u_2to3
PRIMS := $(COLAMP_CELLS) $(REQUEST_CELLS)
PIXEL_LAYOUTS := photoreceptor hres follower outamp
PIXEL_SCHEMATICS := pixel tile_4x4
# the tile's periphery, drawn from its own subcircuits, one cell a line
PERIPHERY := rowdrv colsel tilebias

.PHONY: all prims pairs-alone colamp tile pixel-alone pixel-diodes pixel-crossings pixel-plots colamp-alone colamp-side2 colamp-crossings check-guard check-rules check-symmetry check-shield rules-kit-deck test clean
.DELETE_ON_ERROR:
all: prims colamp tile

prims: build/lvs/prims.spice $(PRIMS:%=build/gds/%.gds)

colamp: build/lvs/colamp.spice build/gds/colamp.gds

tile: build/lvs/tile.spice $(PIXEL_LAYOUTS:%=build/gds/%.gds) build/gds/pixel.gds build/gds/tile_4x4.gds $(PERIPHERY:%=build/gds/%.gds)

# CELLS
build/gds/%.gds build/spice/%.spice &: blocks/colamp/%.tcl $(PACKAGE)
	mkdir -p build && HOPTILE_RUN=$< $(MAGIC) tcl/run.tcl </dev/null >build/$*.log 2>&1 || { tail -20 build/$*.log; exit 1; }

build/gds/%.gds build/spice/%.spice &: blocks/prims/%.tcl $(PACKAGE)
	mkdir -p build && HOPTILE_RUN=$< $(MAGIC) tcl/run.tcl </dev/null >build/$*.log 2>&1 || { tail -20 build/$*.log; exit 1; }

# A pixel cell is drawn from the subcircuit that blocks/pixel/sizing.tcl writes.
build/gds/%.gds build/spice/%.spice &: blocks/pixel/%.tcl blocks/pixel/%.spice $(PACKAGE)
	mkdir -p build && HOPTILE_RUN=$< $(MAGIC) tcl/run.tcl </dev/null >build/$*.log 2>&1 || { tail -20 build/$*.log; exit 1; }

# The pixel places its cells as instances and draws them again inside it, so it runs after
# their own rules.
build/gds/pixel.gds build/spice/pixel.spice &: blocks/pixel/pixel.tcl $(PIXEL_LAYOUTS:%=blocks/pixel/%.tcl) \
		$(PIXEL_LAYOUTS:%=blocks/pixel/%.spice) $(PACKAGE) | $(PIXEL_LAYOUTS:%=build/gds/%.gds)
	mkdir -p build && HOPTILE_RUN=$< $(MAGIC) tcl/run.tcl </dev/null >build/pixel.log 2>&1 || { tail -20 build/pixel.log; exit 1; }

# The tile is the request's hop::array line on the built pixel. Its netlist is written beside
# the layout, and a test holds it equal to blocks/pixel/tile_4x4.spice, which LVS reads.
build/gds/tile_4x4.gds build/spice/tile_4x4.spice &: blocks/pixel/tile_4x4.tcl build/gds/pixel.gds $(PACKAGE)
	mkdir -p build && HOPTILE_RUN=$< $(MAGIC) tcl/run.tcl </dev/null >build/tile_4x4.log 2>&1 || { tail -20 build/tile_4x4.log; exit 1; }

# the tail mirror takes its ratio from the amplifier's script
build/gds/mirror_nmos.gds build/spice/mirror_nmos.spice: blocks/colamp/colamp.tcl

# the row driver takes the row lines' heights from the pixel's script
build/gds/rowdrv.gds build/spice/rowdrv.spice: blocks/pixel/pixel.tcl

# BLOCKS
# hop::block draws the primitives that it places again, so it runs after their own rules. It
# builds from the options saved beside the views, and a newer options file remakes the block.
# Beside them it writes the block's declared axis and departures.
build/gds/colamp.gds build/spice/colamp.spice build/colamp.symmetry &: blocks/colamp/colamp.tcl $(COLAMP_CELLS:%=blocks/colamp/%.tcl) \
		$(PACKAGE) $(wildcard build/colamp.options) | $(COLAMP_CELLS:%=build/gds/%.gds)
	mkdir -p build && HOPTILE_BLOCK=colamp $(MAGIC) tcl/run.tcl </dev/null >build/colamp.log 2>&1 || { tail -20 build/colamp.log; exit 1; }

# A fault that touches a primitive's script or the package remakes the block alone, which
# draws the primitives again inside it, and leaves their own rules out.
colamp-alone:
	$(MAKE) colamp $(COLAMP_CELLS:%=-o build/gds/%.gds) $(COLAMP_CELLS:%=-o build/spice/%.spice)

# A fault planted in the pixel's own script remakes the pixel and the tile, and leaves the
# pixel's cells as they are built.
pixel-alone:
	$(MAKE) build/gds/pixel.gds build/gds/tile_4x4.gds $(PIXEL_LAYOUTS:%=-o build/gds/%.gds) $(PIXEL_LAYOUTS:%=-o build/spice/%.spice)

# A fault planted in hop::pair draws the pairs again, and leaves the mirrors.
MIRRORS := $(filter mirror_%,$(PRIMS))
pairs-alone:
	$(MAKE) prims $(MIRRORS:%=-o build/gds/%.gds) $(MIRRORS:%=-o build/spice/%.spice)

# LVS NETLISTS
build/lvs/prims.spice: $(PRIMS:%=build/spice/%.spice)
	mkdir -p $(@D)
	cat $^ > $@

# A block's subcircuits, followed by its own, which names them in its instance lines.
build/lvs/colamp.spice: build/spice/colamp.spice
	mkdir -p $(@D)
	cat $$(awk '$$1 ~ /^x/ {print "build/spice/" $$NF ".spice"}' $< | sort -u) $< > $@

# The laid-out pixel cells as their scripts write them, then the pixel as blocks/pixel/sizing.tcl
# writes it and the tile as blocks/pixel/tile.tcl writes it, until those are laid out.
build/lvs/tile.spice: $(PIXEL_LAYOUTS:%=build/spice/%.spice) $(PIXEL_SCHEMATICS:%=blocks/pixel/%.spice) $(PERIPHERY:%=build/spice/%.spice)
	mkdir -p $(@D)
	cat $^ > $@

# SIZING COMPARISON
# Offset, noise and operating point of the two-devices-a-side variant at 1.25 uA a device
# (R13), on its schematic. The variant misses the offset rows at ss, and that miss is part of
# the comparison, so make goes on past signoff's exit status.
colamp-side2: build/lvs/colamp_side2.spice
	-signoff sim signoff/colamp.toml op offset noise -D schematic=$< --schematic --corner tt,ss,ff --out build/signoff/colamp_side2

build/lvs/colamp_side2.spice: blocks/colamp/sizing.tcl signoff/colamp.limits.toml build/spice/mirror_pmos.spice build/spice/mirror_nmos.spice
	mkdir -p $(@D)
	tclsh $< -side 2 -spice build/colamp_side2.top.spice > build/colamp_side2.sizing
	cat build/spice/mirror_pmos.spice build/spice/mirror_nmos.spice build/colamp_side2.top.spice > $@

# CORNER CROSSINGS
# op, loop and one nominal offset point after extraction at the crossings that the ranges
# allow, outside CI.
colamp-crossings: build/lvs/colamp.spice build/gds/colamp.gds
	signoff sim benches/colamp/crossings.toml op loop offset --corner ss_cold,ff_hot_low,tt_slow_passives,tt_fast_passives,sf,fs --samples 0 --out build/signoff/colamp_crossings

# PIXEL RECORDS
# The kit's photodiodes at 0.5 V reverse, the corner crossings, and the datasheet's plots from
# the photo and hres benches on the schematic; outside CI. The hres bench fails at two of the
# crossings (doc/pixel.md), and that result is the record, so make goes on past it.
pixel-diodes: build/lvs/tile.spice
	signoff sim benches/pixel/diodes.toml diodes --schematic --corner tt,ss,ff --samples 0 --out build/signoff/pixel_diodes

pixel-crossings: build/lvs/tile.spice
	-signoff sim benches/pixel/crossings.toml photo hres --schematic --corner ss_cold,ff_hot_low,ss_cold_high,tt_hot_low,sf,fs --samples 0 --out build/signoff/pixel_crossings
	tclsh blocks/pixel/sizing.tcl -limits benches/pixel/crossings.toml -work build/pixel_crossings_sizing >build/pixel_crossings.sizing || true

# The hres bench with its gate bias from a source swept from 0.3 to 0.9 V in place of tilebias, at
# the specification's corners and the crossings, and where its bias checks hold; outside CI.
.PHONY: pixel-vb-windows
pixel-vb-windows: build/lvs/tile.spice
	mkdir -p build/vb_windows
	sed -e 's/^xbias vb iref vdd 0 tilebias$$/vb vb 0 {vbx}/' -e '/^iiref /d' benches/pixel/hres.sp >build/vb_windows/hres_vb.sp
	-signoff sim benches/pixel/vb_windows.toml hres_vb --schematic --corner tt,ss,ff,ss_cold,ff_hot_low,ss_cold_high,tt_hot_low,sf,fs \
		--at vbx=$$(seq -s, 0.300 0.025 0.900) --samples 0 --out build/signoff/pixel_vb_windows >build/vb_windows/sim.log 2>&1
	python3 benches/pixel/vb_windows.py build/signoff/pixel_vb_windows/spec/hres_vb

# The pixel's row switches against a series switch alone, each row selected again after 100 us
# deselected, on the schematic; outside CI. The rival cell is written by the sizing script.
.PHONY: pixel-reselect
pixel-reselect: build/lvs/reselect.spice
	signoff sim benches/pixel/reselect.toml reselect --schematic --corner tt,ss,ff --samples 0 --out build/signoff/pixel_reselect

build/pixel_series.spice: blocks/pixel/sizing.tcl tcl/script.tcl
	tclsh $< -series-cell $@ -work build/pixel_series_sizing >build/pixel_series.sizing

build/lvs/reselect.spice: build/lvs/tile.spice build/pixel_series.spice
	cat $^ > $@

pixel-plots: build/lvs/tile.spice .venv-plots/bin/python
	signoff sim signoff/tile.toml photo hres --schematic --corner tt,ss,ff --samples 0 --out build/signoff/pixel_plots
	.venv-plots/bin/python benches/pixel/plot.py build/signoff/pixel_plots/spec doc

# The tile as signoff extracts it, for the hand check of its columns in make test.
build/extracted/tile_4x4.spice: build/gds/tile_4x4.gds build/lvs/tile.spice
	signoff extract signoff/tile.toml tile_4x4

.PHONY: pixel-images
pixel-images: build/lvs/tile.spice .venv-plots/bin/python
	signoff sim signoff/tile.toml image --schematic --corner tt,ss,ff --samples 0 --out build/signoff/pixel_images
	.venv-plots/bin/python benches/pixel/image_plot.py build/signoff/pixel_images/spec doc

.venv-plots/bin/python:
	$(PYTHON_EXE) -m venv .venv-plots
	.venv-plots/bin/pip install --quiet --disable-pip-version-check matplotlib==3.10.8

# DATASHEET PICTURES
# Committed, and made again by hand after a layout change.
doc/colamp.png: build/gds/colamp.gds klayout/render.py
	$(PYTHON_EXE) klayout/render.py $< $@ 720

doc/pixel_%_layout.png: build/gds/%.gds klayout/render.py
	$(PYTHON_EXE) klayout/render.py $< $@ 720

# CHECKS
# Every npn13G2 of every built layout must sit in a closed ntap ring.
check-guard: all
	$(PYTHON_EXE) klayout/rules/guard_ring.py build/gds/*.gds

# LU.b and the wide-line spacing rules measured on every built layout. Both run before make
# gives its status, so that a fail of the first still prints the second.
check-rules: all .venv/bin/pytest
	status=0; \
	.venv/bin/python klayout/rules/latchup.py build/gds/*.gds || status=1; \
	.venv/bin/python klayout/rules/wide_spacing.py build/gds/*.gds || status=1; \
	exit $$status

# The block's own wiring measured against its declared axis, departures and equal routes.
check-symmetry: colamp
	$(PYTHON_EXE) klayout/rules/symmetry.py build/gds/colamp.gds build/colamp.symmetry

# The column lines of the pixel, the tile and the column readout cell against their shields,
# cover and underlay.
check-shield: build/gds/pixel.gds build/gds/tile_4x4.gds build/gds/colsel.gds
	$(PYTHON_EXE) klayout/rules/shield.py build/gds/pixel.gds build/gds/tile_4x4.gds build/gds/colsel.gds

# The kit's deck, through signoff's drc, on the test layouts at each side of each rule, beside
# the own scripts on the same layouts. Outside CI.
LATCHUP_CASES := far_19p9 far_20p1 long_strip
SPACING_CASES := m1e_0p225 m1e_0p215 m1e_notch_0p215 m1e_run_1p000 m1e_run_1p005 m3e_0p245 m3e_0p235 \
	m2f_0p605 m2f_0p595 m1f_run_10p000 m1f_run_10p005 tm2_5p005 tm2_4p995
rules-kit-deck: .venv/bin/pytest
	rm -rf build/rule_cases && mkdir -p build/rule_cases
	.venv/bin/python tests/cases/latchup_layouts.py build/rule_cases $(LATCHUP_CASES) >/dev/null
	.venv/bin/python tests/cases/wide_spacing_layouts.py build/rule_cases $(SPACING_CASES) >/dev/null
	printf 'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\nlayout = "build/rule_cases/{cell}.gds"\n' >build/rule_cases/rule_cases.toml
	for cell in $(LATCHUP_CASES) $(SPACING_CASES); do printf '\n[[cell]]\nname = "%s"\n' $$cell; done >>build/rule_cases/rule_cases.toml
	-signoff run build/rule_cases/rule_cases.toml --only drc -v
	-.venv/bin/python klayout/rules/latchup.py $(LATCHUP_CASES:%=build/rule_cases/%.gds)
	-.venv/bin/python klayout/rules/wide_spacing.py $(SPACING_CASES:%=build/rule_cases/%.gds)

# TESTS
.venv/bin/pytest:
	$(PYTHON_EXE) -m venv --system-site-packages .venv
	.venv/bin/pip install --quiet --disable-pip-version-check pytest==9.2.0
	.venv/bin/python -c 'import numpy' 2>/dev/null || .venv/bin/pip install --quiet --disable-pip-version-check numpy==2.4.6

test: .venv/bin/pytest build/gds/photoreceptor.gds build/spice/hres.spice build/extracted/tile_4x4.spice
	bash tests/run

clean:
	rm -rf build
