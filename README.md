# hoptile

hoptile is a Tcl package for Magic 8.3 that draws the analog parts of a retina tile on IHP SG13G2: matched pairs, current mirrors, guard rings, arrays and the blocks built from them. Device geometry comes from the kit's SG13_dev PCells through a small KLayout helper (`klayout/pcell.py`), and placement, straps, dummies, rings and labels are drawn by the package in Magic. Each command leaves three views of its cell: `build/mag/CELL.mag`, `build/gds/CELL.gds` and a SPICE subcircuit `build/spice/CELL.spice`. The subcircuit is written from the command's own device list, never from the drawn geometry, so LVS compares two independent views.

```tcl
lappend auto_path /path/to/hoptile/tcl
package require hoptile
hop::pair npn13G2 -name qin -nx 4 -pattern ABBA -dummies 1 -guard ptap
hop::mirror sg13_lv_pmos -w 2 -l 1 -ratio 1:1 -centroid -dummies 1
hop::guardring -around qin -type ntap -closed
hop::block colamp -tail 5u -cl 1p
hop::check colamp
```

Magic must be started with the kit's rc file (`magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`). `tcl/run.tcl` runs a script given in `HOPTILE_RUN` that way in batch, or remakes the block named in `HOPTILE_BLOCK` from its saved options, and exits 1 on an error.

The helper runs in KLayout's Python module (`$PYTHON_EXE`, or `python3` when it is not set), which loads the kit's sg13g2 technology and SG13_dev library as the klayout program does and starts in about 0.5 s against the program's 2.6 s (one nmos variant on this machine). Each call runs with a temporary folder of its own under `build/tmp`, because the kit's PCell library writes fixed-name files into the temporary folder while it loads; builds may therefore run side by side, with `make -j` or in two checkouts at once.

## Commands

| Command | Draws |
|---|---|
| `hop::pair MODEL -name N ?-pattern P? ?-dummies D? ?-guard ptap\|ntap\|none?` | one row of devices in the order of `P` (letters A and B), `D` dummies at each end, and straps of equal length on Metal3 for each side. For npn13G2 (`-nx K` emitters a device) the emitters join on a Metal2 strap and the ports are `ca cb ba bb e vss`. For sg13_lv_nmos and sg13_lv_pmos (`-w`, `-l` in um and `-ng` fingers, `-w` being the total width) the ports are `da db ga gb s` and the bulk, `vss` or `vdd`. `-guard` puts a ring of the kit's ptap1 (npn13G2, nmos) or ntap1 (pmos, under one NWell with the row) around the row. |
| `hop::mirror MODEL -w W -l L ?-ng N? ?-ratio a:b? ?-centroid? ?-dummies D? ?-name N?` | a current mirror of sg13_lv_nmos or sg13_lv_pmos with `a` input and `b` output units of `-w` by `-l` (`-ng` fingers), 1:1 unless given. The units are interdigitated in one row, or with `-centroid` split into two devices of half width and placed in two rows, the upper row being the lower one reversed, so each side is point-symmetric about the middle of the array. An even finger count is shared between the halves, and an odd one is kept in each half at half the finger width. The input drains join the gates on the `in` strap (Metal3), the output drains the `out` strap, and the gates of each row also meet on a Metal1 strap. Sources drop on Metal2 to a closed ring of the kit's ptap1 (nmos) or ntap1 (pmos, in one NWell), which ties them to the bulk. The ports are `in`, `out` and the ring's net `vss` or `vdd`. `D` dummies of one finger stand at each row end with every terminal on that net. Without `-name` the cell is named from the model, sizes and ratio (`mirror_pmos_w2u_l1u_1to1_centroid`). |
| `hop::guardring -around CELL -type ptap\|ntap ?-closed? ?-net NET?` | a ring of the kit's ptap1 or ntap1 around a cell made in the same session, added to that cell, whose net (`vss` or `vdd` unless `-net` names another) becomes a port. An ntap ring keeps its NWell at least 1.21 um from every HBT's TRANS (npnG2.d). Without `-closed` the ring keeps a 2 um opening in the middle of its top side. |
| `hop::block NAME ?options?` | the block `NAME` from the script `blocks/NAME/NAME.tcl`, which places and routes the primitives' cells as instances. `colamp` takes `-tail` (the tail current, 1 to 15 times the 1.25 uA reference at `ibias`, default 5u) and `-cl` (the load, default 1p). The options are saved beside the views in `build/NAME.options`, and `make NAME` builds from that file when it exists. A block's script names the axis of its own wiring with `hop::symmetry::axis x POSITION`, and draws what departs from the mirror image inside `hop::symmetry::departure NAME {...}` or, for two routes that must stay equal without being mirror images, `hop::symmetry::equal NAME SIDE {...}`. `hop::block` writes these to `build/NAME.symmetry` for `make check-symmetry`. |
| `hop::check NAME` | runs `make NAME` and then `signoff run signoff/NAME.toml` in the project's root, prints both as they come, and returns the last line when the run exited 0 and that line is SIGNOFF PASS or SIGNOFF OPEN, the rule of `.ci/verdict`. Otherwise it raises an error. For a block whose saved options differ from its defaults, which are the design that the configuration's benches judge (1 pF, 5 uA of tail), it raises an error that names each such option and builds nothing. |
| `hop::rows NAME -netlist FILE -rows ROWS` | the MOS devices of subcircuit `NAME` in `FILE`, each exactly as its line gives it, in rows listed bottom first, each row a list of device names placed left to right. A row holds one kind on one bulk net and sits on a tap strip of that net (ptap1 for nmos, ntap1 in an NWell for pmos). Columns leave on Metal2 with one Via1 each: a device's first column, the bulk's columns and every column of a net that does so drop to the channel below the row, gates and the other columns rise to the channel above. Adjacent dropping columns of one net join on Metal2 at the row's foot, so the middle node of a stacked pair needs no track. Channels hold Metal3 tracks packed from the left. A net that reaches more than one channel or strip, and every port, meets on a Metal2 spine beside the rows, left or right where most of its terminals lie, and a port's spine is labelled at the top edge. Other devices of the subcircuit (a photodiode) are left to the caller. The cell's netlist is written from the subcircuit's lines. Every MOS device must stand in exactly one row. |
| `hop::array CELL -cols C -rows R -abut -share LIST ?-name NAME?` | an array of C by R copies of a cell, placed on the pitch of its bounding box by abutment and never turned (row 0 south, column 0 west), named `tile_CxR` unless `-name` is given. The cell is one made earlier in the session, or else one that make builds (`build/gds/CELL.gds`, so `hop::array pixel` first runs `make build/gds/pixel.gds`). Its labels on the edges say how each port continues: a port labelled on the west edge is a row line and one on the south edge a column line, each of which must reach the opposite edge on the same metal, a net of `-share` must do both (`gnd` is taken as `vss`), and the halves `e`, `w`, `n`, `s`, `ne`, `sw` and `ft` must meet their partners on the opposite edge on the same metal over the same span. The array's ports are labelled at its edges: column lines `NAME_C` at the bottom, row lines `NAME_R` at the west edge, shared nets once. The netlist is written by `hop::array::netlist` from the same rules. A cell with no layout, a missing `-abut`, a size under 1, a shared net the cell lacks, a port that reaches no edge and a half that does not line up with its partner are errors that name the option or the ports, and nothing is written. |
| `hop::array::netlist CELL PORTS -cols N -rows N -share LIST -horizontal PORTS -vertical PORTS ?-name NAME?` | the array's subcircuit from a port list, with the row and column lines named, as `blocks/pixel/tile.tcl` writes `blocks/pixel/tile_4x4.spice`. Its cells `xr{ROW}c{COLUMN}` take the vertical lines by column, the horizontal lines by row and the shared nets, in the cell's port order. A cell's `e` meets its east neighbour's `w` and its `n` the north neighbour's `s`, while its `ne`, the north neighbour's feed-through `ft` and the north-east neighbour's `sw` form one net. Every half without a neighbour is left open on a net of its own, and a port of the cell that is none of these is an error. |

A bad option (unknown name, missing value, a pattern letter other than A and B, a size of zero or below, a finger narrower than the kit's 0.15 um or off the 10 nm grid below 0.3 um, a finger under 0.3 um (whose gate the package's strap would not reach), a ratio with a zero or a term that is not a whole number, a `-centroid` ratio of more than 16 units a row, a model that the PCell library does not have, a current or capacitance that is not a SPICE number) raises a Tcl error that names the option and its value, and no file is written.

Dummies are whole devices with every terminal on the emitter or source strap, so they are off, and LVS drops them as shorted devices.

## Cells

| Cell | Script | Contents |
|---|---|---|
| `pair_npn` | `blocks/colamp/pair_npn.tcl` | the column amplifier's input pair: four npn13G2 (Nx=1) a side as ABBAABBA, one dummy at each end, a ptap ring tied to `vss` and a closed ntap ring tied to `vdd` |
| `mirror_pmos` | `blocks/colamp/mirror_pmos.tcl` | the load mirror: 1:1 sg13_lv_pmos, W 80 um and L 2 um a side in fingers of 10 um, as two 40 um devices a side in common centroid, one dummy at each row end, ntap ring on `vdd` |
| `mirror_nmos` | `blocks/colamp/mirror_nmos.tcl` | the tail mirror: 1:4 sg13_lv_nmos units of W 4 um and L 4 um, each as two 2 um devices in common centroid, one dummy at each row end, ptap ring on `vss` |
| `qin` | `blocks/prims/qin.tcl` | the request's pair line: two npn13G2 (Nx=4) a side as ABBA, one dummy at each end, a ptap ring and a closed ntap ring |
| `mirror_pmos_w2u_l1u_1to1_centroid` | `blocks/prims/mirror_pmos_w2u_l1u_1to1_centroid.tcl` | the request's mirror line: 1:1 sg13_lv_pmos, W 2 um and L 1 um a side, in common centroid with one dummy at each row end |
| `mirror_nmos_w2u_l1u_2to3` | `blocks/prims/mirror_nmos_w2u_l1u_2to3.tcl` | a one-row mirror: 2:3 sg13_lv_nmos units of W 2 um and L 1 um, the inputs spread among the outputs, one dummy at each end |

The first three make up the column amplifier. The last three are the request's own lines and a one-row mirror, signed off for drc, lvs and pex, and no bench measures them.

The benches of `signoff/prims.toml` are in `benches/prims/`: the pair's base-emitter difference (`pair`) and the ratio error of each mirror (`mirror`, `tail`), each over 30 mismatch samples at tt, ss and ff. `benches/prims/matching.tcl -corner C -netlist SPICE -runs FOLDER/spec` compares their sample sigma with the kit's mismatch model within 30 %, and `make test` runs it at tt on the schematic. `doc/prims.md` holds the figures.

## Column amplifier

The column readout amplifier `colamp` is a single-stage OTA with an npn13G2 input pair (`pair_npn`), an sg13_lv_pmos mirror load (`mirror_pmos`) and an sg13_lv_nmos tail mirror (`mirror_nmos`) fed from `ibias`. It runs as a unity-gain follower into 1 pF. Its device sizes are set in `blocks/colamp/sizing.tcl`, which prints the hand figures at each corner of the specification and the size table (`size.NAME` lines). `hop::block colamp` (`blocks/colamp/colamp.tcl`) stacks the three cells on one axis, load mirror above and tail mirror below the pair, routes the signals on Metal2 and Metal3 with both sides of the pair alike, and ties the rings to Metal1 rails through Metal4 straps. The block's subcircuit names the cells' subcircuits, and `make colamp` merges them into `build/lvs/colamp.spice`. `sizing.tcl -spice FILE` writes the same subcircuit, and a test checks that the two agree. A `-tail` other than 5u makes a tail cell of its own (`mirror_nmos_1to8` for 10u), so the primitive `mirror_nmos` is never redrawn at another ratio. The benches are ngspice decks in `benches/colamp/`, and `doc/colamp.md` holds the datasheet, with the layout and its figures after extraction against the schematic.

| Port | Use |
|---|---|
| `inp`, `inn` | non-inverting and inverting inputs, 0.9 V common mode |
| `out` | output, 1 pF load |
| `ibias` | reference current (1.25 uA) into the diode-connected tail reference |
| `vdd`, `vss` | supplies, 1.2 V nominal |

`benches/compare.tcl -corner tt -hand SIZING_OUTPUT -pairs benches/colamp/hand_pairs.txt op=LOG loop=LOG noise=LOG tanh=LOG` holds the sizing script's figures at one corner against the benches' run logs, each within the tolerance that the pairs file gives it (30 % for the amplifier), and `make test` runs it at tt on the schematic.

`make colamp-side2` runs the offset, noise and operating-point benches on a variant with two devices a side at 1.25 uA per device, for comparison with the model's validated range. `make colamp-crossings` runs the `op`, `loop` and `offset` benches after extraction at the corner crossings of `benches/colamp/crossings.toml`, outside CI. `make doc/colamp.png` draws the datasheet's picture of the layout with `klayout/render.py`.

## Pixel cells

The retina pixel is designed on the schematic first. `blocks/pixel/sizing.tcl` holds the size table, runs the kit's model cards in ngspice on single devices at each corner of `signoff/tile.limits.toml`, and prints the hand figures: both headroom limits of the network, the network's conductances and space constant, and the spread and edge that a linear 4x4 network of them gives. It exits 1 when a limit is broken. With `-cells DIR` it writes the five subcircuits, which are committed as `blocks/pixel/photoreceptor.spice`, `hres.spice`, `follower.spice`, `outamp.spice` and `pixel.spice`, and a test checks that they agree with the script. `blocks/pixel/tile.tcl` writes the 4x4 tile, `blocks/pixel/tile_4x4.spice`, from the pixel's ports through `hop::array::netlist`.

`blocks/pixel/photoreceptor.tcl`, `hres.tcl`, `follower.tcl` and `outamp.tcl` draw the four cells of the pixel from the committed subcircuits with `hop::rows`, and the photoreceptor script adds the kit's `dpantenna` with its ntap1 tie. The photodiode's well, grown by 1 um, carries the Activ and GatPoly nofill layers and NoMetFiller, which Magic has no type for, in a cell that `hop::device::marker` has KLayout write (`klayout/marker.py`) and Magic read back as read-only. `blocks/pixel/pixel.tcl` places the four as instances and draws the pixel's wiring, its column line with the shields and its light shield (doc/pixel.md, section Pixel layout). `blocks/pixel/tile_4x4.tcl` is the request's line `hop::array pixel -cols 4 -rows 4 -abut -share vdd,gnd`. `make tile` draws the cells, the pixel and the tile, and merges the cells' netlists with `pixel.spice` and `tile_4x4.spice` into `build/lvs/tile.spice`, which LVS reads, so the tile's layout is compared with the netlist that names its lines by hand. `klayout/rules/well_cap.py LAYOUT.gds` measures the NWell round the photodiode and prints its capacitance to the substrate, which the `photo` bench adds as `cwell`, and `make doc/pixel_photoreceptor_layout.png`, `doc/pixel_hres_layout.png` and `doc/pixel_pixel_layout.png` draw the datasheet's pictures.

| Cell | Contents | Ports |
|---|---|---|
| `photoreceptor` | the kit's `dpantenna` photodiode (10 um by 10 um) on an sg13_lv_nmos log load (W 40 um, L 1 um) whose gate is `vb`; laid out, 21.4 by 13.6 um | `out vb vdd vss` |
| `hres` | one network node's bias circuit (a symmetrical follower that holds Q_d's source at the node, Q_d at Ib/2 from a sink) and its six pass devices, each a stacked pair on one gate; laid out, 59.4 by 67.8 um | `node e w n s ne sw ib vdd vss` |
| `follower` | follower G, a symmetrical transconductance amplifier from the photoreceptor to the network node on a 0.5 nA tail; laid out, 79.1 by 36.0 um | `photo node ibg vdd vss` |
| `outamp` | the output amplifier of network minus photoreceptor on a 40 nA tail, with the row switch to `col` and the hold switch to `vref`; laid out, 33.9 by 60.6 um | `col sel selb vref node photo ibo vdd vss` |
| `pixel` | the photoreceptor, follower G from it to the network node, the `hres` cell, and the output amplifier, whose output goes to `col` while the row is selected and is held at `vref` otherwise; laid out, 110 by 110 um, with its column shields and light shield | `col sel selb vref vb ib ibg ibo e w n s ne sw ft vdd vss` |
| `tile_4x4` | 4 x 4 pixels, with `-share vdd,gnd` | `col_0..3`, then `sel`, `selb`, `vref`, `vb`, `ib`, `ibg` and `ibo` of rows 0 to 3, `vdd vss` |
| `rowdrv` | one row's driver, two inverters from the scanner's row bit to `selb` and `sel`; laid out 10 by 110 um, abutting a row at its west edge with `sel`, `selb` and `vdd` on the row's Metal4 lines | `row sel selb vdd vss` |
| `colsel` | one column's readout, the kit's rhigh (W 0.5 um, 675.98 um in 8 segments) from `col` to `vref` and a transmission gate from `col` to `out` with the inverter of `csel`; laid out 110 by 15 um under a column, its line and shields continued to the gate, `out` and `vref` across on Metal4 | `col csel out vref vdd vss` |
| `tilebias` | the photoreceptor's gate bias: a replica of the log load, a symmetrical amplifier that holds the replica's source at 13/27 VDD from a divider of 27 rhigh units, and the sink of the reference current fed into `iref`; written by the sizing script, laid out at the pixel's height with `vb` on the row's vb line at the west edge | `vb iref vdd vss` |

`signoff/tile.toml` judges them with the benches in `benches/pixel/`: `photo` (photoreceptor_log), `hres` (hres_saturation), `hres_step`, `rowdrv` (the driver's slowest edge into a row, row `rowdrv_edge`), `colsel` (the load against its hand figure, the gate's on-resistance and the leakage of three deselected gates, rows `colsel_*`), `tilebias` and `tilebias_loop` (its levels on the tile's sixteen loads, and the bias loop's phase margin, row `tilebias_phase_margin`), and `image`, which runs the 4x4 tile at the DC point of each image with every row selected in turn and holds its edge, spread and deselected rows to rows of its own, on the tile as `signoff` extracts it. The deck `image.sp` is written by `image_deck.py` from the table in `images.py`, and the figures come from `photo_figures.py`, `hres_figures.py` and `image_figures.py`. `benches/compare.tcl` holds the sizing script's slope, saturation current, edge and spreads against the benches at tt (`benches/pixel/hand_pairs.txt`). Outside CI, `make pixel-diodes` measures the kit's photodiodes at 0.5 V and 85 C, `make pixel-crossings` runs the photo and hres benches at the corner crossings, `make pixel-vb-windows` finds where the hres bench passes against a swept gate bias (`benches/pixel/vb_windows.py`), `make pixel-reselect` compares the row switches by a transient, and `make pixel-plots` and `make pixel-images` draw the datasheet's pictures with matplotlib in `.venv-plots`. `doc/pixel.md` holds the datasheet, and `doc/rowdrv.md`, `doc/colsel.md` and `doc/tilebias.md` those of the periphery.

## Building and testing

The machine needs Magic 8.3, KLayout 0.30 with the kit's PCells and a Python with KLayout's module (`klayout` on PyPI; `$PYTHON_EXE` names it), netgen, ngspice, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command.

```sh
make          # every layout and netlist, and the merged LVS netlists in build/lvs/
make test     # the Tcl tests, the request's session among them; closes with 'N passed, N failed'
bash .ci/run  # what CI runs: build, tests, the own layout checks and sign-off
```

A failing test that is listed as a `miss:NAME` row in `signoff/pending` is counted but does not fail `make test`. `tests/session.test` copies the tracked files into `build/test/session/hoptile`, types the request's session (`tests/cases/session.tcl`) into one Magic batch session there, and needs `hop::check colamp` to return a verdict line. It is the slowest test, 90 s wall and 195 s of CPU when run alone at 7afa57d, because it builds and signs off the amplifier in that copy and builds the pixel and tile_4x4 for `hop::array`; at 62aed4f, when the PCell helper still started the klayout program for each variant, it took 216 s wall and 354 s of CPU on the same machine.

`make check-guard` builds every layout and runs `klayout/rules/guard_ring.py` over each GDS in `build/gds`. It passes when every npn13G2 sits in an ntap ring that is closed in Activ and in Metal1, has a contact within 2.0 um of every point and carries exactly one labelled net. `make check-rules` measures two of the kit's rules on every GDS in `build/gds` with scripts of the project's own, and fails when either is broken.

- `klayout/rules/latchup.py` (LU.b) takes every N+ area in PWell (Activ outside pSD and nSD.block, outside NWell and PWell.block) and finds the point of it that lies farthest from a tied ptap, that is pSD Activ in PWell with a contact whose Metal1 reaches a labelled net through the metal stack. It prints that point and its distance for each cell, exact to 1 nm, against at most 20 um, so a worst point less than 1 nm beyond 20 um can read as 20.000 um and pass.
- `klayout/rules/wide_spacing.py` takes the wide part of each metal layer as the kit's deck does (wider than 0.3 um on Metal1, 0.39 um on Metal2 to Metal5, 10 um for the .f rules, 5 um on TopMetal2) and measures the space to every facing edge over a parallel run above the rule's (1, 10 or 50 um). It prints the least space and its margin for each rule and layer of each cell, with the two facing sides, and reports a rule as not triggered when no such neighbour lies within 1 um of the rule's space.

`make check-symmetry` measures the column amplifier's own wiring (the shapes of its top cell on Cont, Metal1 to Metal5 and Via1 to Via4, and its instances) against the axis and departures that `hop::block` writes beside its views in `build/colamp.symmetry`, with `klayout/rules/symmetry.py`. Every shape outside the declarations must have its mirror image on the same layer, and every instance one of the same cell. Each declared departure must be drawn and have no image, and the two sides of each declared equal route must have the same length and area on every metal and the same number of cuts on every cut layer. The check prints each part without an image with its position and the position where its image was expected. It compares merged geometry, so a shape that lies inside other metal of its layer and cell is not seen, and it does not look inside the instances.

`make check-shield` runs `klayout/rules/shield.py` on `build/gds/pixel.gds` and `build/gds/tile_4x4.gds` and holds each column line to the shield distances of doc/pixel.md (section Edges and ports). A column is a net that a `col*` label of the top cell names, and ground is every net that carries a `vss` label at any depth. The nets are extracted flat, from Metal1 to TopMetal2 through the vias, with KLayout's LayoutToNetlist, and the line is the merged Metal2 of the column's net under its label, so the net's other Metal2 (the amplifier's stub) is not held. Along both sides of the line the script needs vss Metal2 within 0.3 um, and vss Metal3 from the line to 0.9 um past it. Under the line it needs vss Metal1, except in openings that hold a Via1 of the column and are at most 0.7 um long. Metal2 more than 2 um from the line is not taken as a shield. The script prints the three margins of each column and the place of each break. It fails on a break, and also when a layout cannot be read or has no column label, a column label off Metal2, no `vss` net or a line with an edge off the axes.

`make rules-kit-deck` runs the kit's deck, through `signoff run --only drc`, on the test layouts at each side of each rule, and both scripts on the same layouts, outside CI (doc/design_review.rst has the comparison). `make test` also runs the Python tests in `tests/` under pytest, from a `.venv` that make sets up with pip the first time (pytest, and numpy where the machine's Python lacks it). `make check-rules` runs the scripts from that `.venv` too.

## Sign-off

Sign-off is the machine's `signoff` command, configured in `signoff/prims.toml` (the six primitive cells), `signoff/colamp.toml` (the column amplifier and its benches) and `signoff/tile.toml` (the pixel's cells, the pixel and the tile, with their benches). The specification's limits and corners are in the locked `signoff/*.limits.toml` copies, which are never edited. CI runs `signoff run` on the three configurations whole and passes a run only when it exits 0 and its last line is SIGNOFF PASS or SIGNOFF OPEN (`.ci/verdict`).

Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which also lists every row, cell and fault that is not built yet. CI prints that list at its end.

`signoff/prims.toml` also plants one fault of the project's own, `pair_collectors_shorted`, a Metal3 jumper between the two collector straps in layout only, which LVS must catch. It is built with `make pairs-alone`, which draws the pairs again and leaves the mirrors. `signoff/colamp.toml` plants the five faults of the specification on the amplifier (`mirror_l_halved`, `emitter_finger_dropped`, `mirror_gate_shorted`, `hbt_spacing_narrowed` and `guard_ring_opened`), each a patch under `tests/faults/` that is built with `make colamp-alone` (the block alone, without the primitives' own rules). The last is caught by `make check-guard`, which CI also runs on the built layouts. `mirror_l_halved` is not caught, because halving the load mirror's length leaves the gain above its limit, and it is listed in `signoff/pending` (doc/colamp.md, section Faults). `signoff/tile.toml` plants `column_shield_lost`, which leaves 9 um of the shield west of the pixel's column line out. It is built with `make pixel-alone`, which draws the pixel and the tile again and leaves the pixel's cells, and `make check-shield` must catch it.
