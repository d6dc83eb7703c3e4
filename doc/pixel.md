# Retina pixel

The pixel follows the silicon retina thesis (sections 3.6 and 4.4 to 4.8). A logarithmic photoreceptor gives a voltage that falls by U_T ln 10 a decade of light. Follower G, a wide-range transconductance amplifier, drives the pixel's node of the horizontal network towards that voltage, and the horizontal resistor cell (`hres`) joins the node to its six neighbours. The output amplifier senses network minus photoreceptor and, while its row is selected, puts a current proportional to it onto the column line, so a brighter pixel gives a higher output. The planned column load turns that current into a voltage about `vref` = 0.9 V, which `colamp` buffers.

The sizes are set in the table at the top of `blocks/pixel/sizing.tcl`. It prints the hand figures at tt, ss and ff and writes the five subcircuits `blocks/pixel/photoreceptor.spice`, `hres.spice`, `follower.spice` (follower G), `outamp.spice` (the output amplifier with its row switches) and `pixel.spice`, which places the other four. The 4x4 tile `blocks/pixel/tile_4x4.spice` is written from the pixel's ports by `blocks/pixel/tile.tcl`. `signoff/tile.toml` judges the cells with the `photo`, `hres` and `image` benches. The `photoreceptor` and `hres` cells and the pixel are laid out, with drc, lvs and pex passing in `signoff run signoff/tile.toml` and the cells' rows met after extraction (sections Photoreceptor layout, Horizontal resistor layout and Pixel layout). The tile is not drawn yet, so its rows are judged on the schematic and stand in `signoff/pending`; the tile's configuration as a whole is not signed off.

## Pixel

| Port | Direction | Use |
|---|---|---|
| `col` | output | column line, a current into the column's load while the row is selected |
| `sel`, `selb` | input | row select and its complement, rail to rail from the row driver; `sel` high selects |
| `vref` | input | 0.9 V, which holds the output amplifier's output while the row is deselected |
| `vb` | input | gate of the photoreceptor's log load, from `tilebias` in the benches |
| `ib` | input | bias current of the `hres` cell, 10 nA into the pixel |
| `ibg` | input | tail current of follower G, 0.5 nA into the pixel |
| `ibo` | input | tail current of the output amplifier, 40 nA into the pixel |
| `e`, `w`, `n`, `s`, `ne`, `sw` | inout | the node's half of each of its six connections |
| `ft` | inout | feed-through of the diagonal from the south neighbour's `ne` to the east neighbour's `sw`; nothing inside connects to it |
| `vdd`, `vss` | supply | 1.2 V nominal; `vss` is the ground of both horizontal edges |

Each bias line is a current into a diode-connected device of its own in every pixel, as in the `hres` cell, so a line shared by the four pixels of a row carries four times the current. The pixel is drawn once and never mirrored, so `ne` always leaves at the top edge and the diagonals keep their sense.

| Device | Model | Narrow | Wide | Count | Current |
|---|---|---|---|---|---|
| photoreceptor, `hres` | | as in their sections | | 1 each | |
| G bias input, tail, turn and sink mirrors | sg13_lv_nmos | W 0.5 um, L 20 um | W 4 um, L 2 um | 4 | 0.25 to 0.5 nA |
| G input pair | sg13_lv_nmos | W 8 um, L 2 um | W 16 um, L 1 um, 2 fingers | 2 | 0.25 nA each |
| G pmos mirrors | sg13_lv_pmos | W 8 um, L 2 um | W 8 um, L 2 um | 4 | 0.25 nA each |
| output bias input, tail, turn and sink mirrors | sg13_lv_nmos | W 2 um, L 4 um | W 16 um, L 2 um, 2 fingers | 4 | 20 to 40 nA |
| output input pair | sg13_lv_nmos | as G's | | 2 | 20 nA each |
| output pmos mirrors | sg13_lv_pmos | W 8 um, L 1 um | W 8 um, L 1 um | 4 | 20 nA each |
| series switch `xswitch`, hold switch `xhold` | sg13_lv_pmos | W 1 um, L 0.5 um | | 2 | |

Both amplifiers are the symmetrical transconductance amplifier of the `hres` cell's bias follower, an nmos input pair whose drain currents are mirrored to the output, one side through a second nmos mirror. Each delivers I_tail tanh(kappa (V+ - V-)/2 U_T), with every device a stacked pair on one gate as in the `hres` cell. Follower G has the photoreceptor on its plus input and the node on its minus input and output. The output amplifier has the node on its plus input and the photoreceptor on its minus input. Neither holds a level shift, because the photoreceptor's gate bias carries the only one in the pixel (review finding S3).

Follower G runs its mirrors at a quarter to half a nanoampere. At ss and 85 C a diode-connected stacked pair of the `hres` cell's current sources (W 1 um, L 10 um at the source) carries 0.25 nA at a gate voltage of 24 mV, less than one U_T (a single-device run in ngspice 45, not committed), so it is far from saturated and its mirror copies wrongly. We therefore made G's mirror devices narrow and long (W 0.5 um, L 20 um at the source). With them the uniform-light offset of G, node minus photoreceptor, is 2 to 15 mV at the three corners and the same in every pixel (section Images). At ff and 85 C, outside the specification's corners, it grows to 68 mV.

### Row switches

A deselected pixel must put no current on its column (review finding T3). An nmos tail with its gate at ground still carries 0.6 nA at ss and 8.6 nA at ff and 85 C, so the output amplifier's bias stays on and a switch decides where its current goes. The pixel has two pmos switches. `xswitch` joins the amplifier's output `amp` to the column while `selb` is low, and `xhold` joins it to `vref` while `sel` is low. A deselected amplifier therefore keeps driving a node at 0.9 V, the column's own level, so its off switch has almost no voltage across it and its internal nodes stay at their operating points. Pmos switches pass 0.9 V with a gate drive of 0.9 V at every corner, where an nmos on a 1.08 V gate would have only 0.18 V.

We compared the two designs by a transient on the schematic (`make pixel-reselect` on commit e543a59, benches/pixel/reselect.sp), against a pixel with the series switch alone (`pixel_series`, written by `tclsh blocks/pixel/sizing.tcl -series-cell`). Each cell drives a column of its own with the planned load and 0.3 pF to ground, which stands in for the column wire, the other rows' switch junctions and the column amplifier's input. The row is selected, deselected for 100 us and selected again, with 10 ns edges on `sel` and `selb`, at 100 pA.

| Design | Corner | Largest departure after reselection (mV) | Back within 1 mV (us) | `amp` before reselection (V) |
|---|---|---|---|---|
| hold switch (`pixel`) | tt | 7.7 | 0.01 | 0.900 |
| | ss | 23.5 | 2.5 | 0.900 |
| | ff | 4.8 | 0.9 | 0.900 |
| series switch alone | tt | 50.6 | 3.5 | 0.062 |
| | ss | 42.0 | 3.8 | 0.038 |
| | ff | 54.2 | 3.1 | 0.058 |

With the series switch alone, the deselected amplifier drives its output into the rail, within 4 to 14 us. On reselection the switch shares the charge on `amp` with the column in about 10 ns, and because the amplifier has a current output only the column load brings the column back, over 3 to 4 us. With the hold switch the column moves only by the row's own signal and by the charge that the `selb` edge couples through the switch, about 8 mV. A lone pixel's column rests at `vref` while deselected, so the design's figure is mostly the step from `vref` to its selected value. The peak stands at the edge itself in every case. The deselected amplifier went to the low rail at every corner on the schematic, and with mismatch it could go to the high one instead, which was not run. We chose the hold switch.

## Floorplan

The pixel is a square cell of 110 um, drawn once and never mirrored. The table gives each part as drawn by `blocks/pixel/pixel.tcl` (section Pixel layout), in um from the pixel's lower left corner, from the drawn layout of commit 986182c. The floorplan of the previous issue placed the amplifiers at the sizes of a trial drawing. Drawn by `hop::rows`, the output amplifier came out tall and narrow (five rows) and follower G wide and low (three rows), so the output amplifier now stands beside the column, `hres` beside it, and follower G runs along the top edge next to the photoreceptor.

| Slot | x | y | Size as drawn |
|---|---|---|---|
| column line with its shields (Metal2), cover (Metal3) and underlay (Metal1) | 1.3 to 3.7 | 0 to 110 | |
| output amplifier `outamp`, with `xswitch` and `xhold` | 4.5 to 38.4 | 0.2 to 60.8 | 33.9 by 60.6 |
| `hres` | 40.0 to 99.4 | 0.2 to 68.0 | 59.4 by 67.8 |
| channel: Metal2 stubs, via stacks, and the Metal3 tracks of `node` (y = 72.0), `photo` (72.6) and `sw` (73.2) | 4.5 to 100 | 61 to 73.5 | |
| follower G, `follower`, mirrored about a horizontal axis so that its tap strip lies on the top rail | 4.5 to 83.6 | 73.8 to 109.8 | 79.1 by 36.0 |
| `photoreceptor`, turned by 180 degrees so that the photodiode sits in the top right corner | 84.8 to 107.9 | 96.2 to 109.8 | 23.1 by 13.6 |
| Metal4 lines across the pixel, over follower G | 0 to 110 | 73.75 to 92.25 | |

Every cell stands on its own ptap strip, which lies on the `vss` rail of its edge. The photodiode sits at the corner farthest from the column line. The output amplifier's `col` pin reaches the line through one Metal1 tap and Via1 at y = 62.

### Edges and ports

Each port lies at the same position on the edge that its partner lies on in the neighbour, so the pixel abuts on all four sides. `tests/test_pixel_layout.py` holds the drawn labels to this table's pairs, and the row lines, the column line and the `vdd` strap to reaching both edges.

| Port | Layer | Edge | Position |
|---|---|---|---|
| `vss` | Metal1 rail, 0.5 um inside the cell | bottom and top | along the whole edge, so that abutted rails form one 1 um rail |
| `col` | Metal2, 0.3 um wide | bottom and top | x = 2.5 |
| column shields | Metal2, 0.3 um wide, on `vss` | bottom and top | x = 1.9 and 3.1, 0.3 um of space each side of the line |
| column cover | Metal3 on `vss` | bottom and top | x = 1.3 to 3.7, 1.05 um past each shield's outer edge |
| column underlay | Metal1 on `vss` | bottom and top | x = 1.7 to 3.3, 0.05 um past each shield's outer edge |
| `sel`, `selb`, `vref`, `vb`, `ib`, `ibg`, `ibo` | Metal4, 0.5 um wide | left and right | y = 74 to 80 at 1 um pitch, in this order |
| `e` and `w` | Metal4, 0.5 um wide | right and left | y = 82 |
| `n` and `s` | Metal5, 0.3 um wide | top and bottom | x = 46.15 |
| `ne` | Metal5 | top | x = 91 |
| `ft` | Metal5 in at the bottom, Metal4 out at the right | bottom and right | x = 91 at the bottom, y = 84 at the right |
| `sw` | Metal4 | left | y = 84 |
| `vdd` | Metal5 strap, 2 um wide, and a Metal4 line, 0.5 um wide | bottom and top, left and right | the strap at x = 60 to 62, the line at y = 88; the line joins the strap to the four cells |

A cell's `ne` at x = 91 on its top edge meets its north neighbour's `ft` at x = 91 on that one's bottom edge, and the `ft` at y = 84 on the north neighbour's right edge meets the north-east neighbour's `sw` at y = 84, so the three are one net (review finding U4). Inside the pixel `ft` runs up the Metal5 column at x = 91 from the bottom edge to y = 84 and out along Metal4 to the right edge, and touches nothing else. The cells use Metal1 to Metal3 only. Every net that crosses the column line runs on Metal4 or Metal5 (R5, U3): the seven row lines, `w`, `sw` and the `vdd` line, all on Metal4 and all above the column's Metal3 cover. The strap joins `vdd` across rows and the line across columns, and both are labelled `vdd` at their edge, so that `hop::array` finds the net shared both ways. No wire crosses the photodiode's opening.

The shield distances that the shield check (`make check-shield`, on the pixel and the tile) holds are these: each shield's inner edge 0.3 um from the line's edge on the same layer, Metal3 over the whole line and 0.9 um past each of its edges, and Metal1 under the whole line except round the Via1 of the amplifier's tap, where the underlay is open for 0.66 um along the line (the tap's 0.3 um of Metal1 and 0.18 um of M1.b above and below it), under the 0.7 um that R5 allows. The underlay ends 0.2 um past the shields so that the tap runs beside it for under 1 um, where M1.b asks 0.18 um and not the 0.22 um of M1.e, which would open it for 0.74 um.

### Light shield

The circuitry is covered by a grounded shield of two layers, open over the photodiode (silicon retina thesis, section 4.8). The opening is the photodiode's well grown by 1 um, x = 94.17 to 107.93 and y = 96.89 to 109.51 as drawn, the same box that carries the fill blocks.

- TopMetal2 covers the pixel with vertical slots 3.5 um wide and 45 um long, at x = 9 + 8.4 k (k = 0 to 11) and in two rows, y = 5 to 50 and 60 to 105. The metal between slots is 4.9 um wide, under the 5 um of TM2.bR, and no slot runs 50 um, so the wide-line rule is not triggered. The slots of two abutted pixels stand 10 um apart end to end. The slots above the opening's columns stop 3 um below it, and the sheet is open over the opening up to the top edge, where the north neighbour's sheet begins.
- TopMetal1 lies under each slot as a strip 5.5 um wide, 1 um past the slot at its sides and top and 3 um past it at the bottom, where a TopVia2 of 1.9 um joins it to TopMetal2.
- Both layers tie to `vss` through two stacks on the column's Metal3 cover at y = 30 and 100 (Via3, Via4, TopVia1, a TopMetal1 pad and TopVia2), clear of the slots.

The kit's density deck (`run_drc.py --density_only` on the pixel of commit 986182c, run once outside CI) gives TopMetal2 67.9 % and TopMetal1 52.6 % of the pixel, both inside 25 to 70 % (review finding U2). The floorplan had estimated 63 % and 59 %. A hand figure for TopMetal2, the sheet's 12,100 um2 less 24 slots of 157.5 um2 and the opening's 13.8 um by 13.1 um, gives 8,139 um2 or 67.3 %, against the deck's 8,217 um2, the difference being the shortened slots above the opening.

### Density and fill

The kit's density deck (`run_drc.py --density_only`, run once outside CI on each cell as drawn, on commit 764e590 for the two cells and on commit 986182c for `pixel`) gives these densities over each cell's extent. Every layer of a lone cell is judged against the finished tile's bounds, so these figures only show what the fill must add.

| Layer | Bounds | `photoreceptor` | `hres` | `pixel` |
|---|---|---|---|---|
| Activ | 35 to 55 % | 51.7 % | 26.6 % | 17.6 % |
| GatPoly | at least 15 % | 14.1 % | 20.9 % | 13.2 % |
| Metal1 | 35 to 60 % | 34.8 % | 5.4 % | 6.6 % |
| Metal2 | 35 to 60 % | 3.7 % | 6.1 % | 5.2 % |
| Metal3 | 35 to 60 % | 0.9 % | 7.1 % | 7.1 % |
| Metal4 | 35 to 60 % | 0 | 0 | 4.5 % |
| Metal5 | 35 to 60 % | 0 | 0 | 2.9 % |
| TopMetal1 | 25 to 70 % | 0 | 0 | 52.6 % |
| TopMetal2 | 25 to 70 % | 0 | 0 | 67.9 % |

The floorplan had expected about 18 % Activ, 15 to 20 % GatPoly and 1 to 10 % of each of Metal1 to Metal5 over the pixel. The finished tile therefore needs the kit's Activ, GatPoly and Metal1 to Metal5 fill outside the photodiode openings, and no TopMetal fill, because the shield sets those layers (review finding U1). The photoreceptor cell carries Activ.nofill (1/23), GatPoly.nofill (5/23) and NoMetFiller (160/0) over the opening, and so does the pixel, which holds it as an instance.

### Pitch and fill factor

As drawn, the pitch is 110 um, as the floorplan planned, and the photodiode's well (124.9 um2) is 1.0 % of the pixel's 12,100 um2, or 1.4 % counting the opening. This is far from our aim of a pitch of 25 um with 20 % photodiode, for three reasons.

- The devices set a floor. The schematic's transistors draw 1,870 um2 of Activ (`hres` 933 um2, the two amplifiers about 750 um2, the log load 58 um2), three times a 25 um pixel before any spacing or wiring. Their sizes come from the nanoampere currents: current sources of W 1 um by L 10 um and W 0.5 um by L 20 um stay saturated at a quarter nanoampere at ss and 85 C, and the wide stacked pairs hold hres_saturation (review findings T2 and U7).
- The row layout of `hop::rows` keeps channels and a Metal2 spine beside the rows, so Activ fills about a quarter of `hres`. A hand-packed layout with shared diffusion could perhaps reach 40 %, or a pitch near 75 um.
- The photodiode is kept small on purpose. At 100 pA its node settles with C U_T / I_ph, about 34 us for some 130 fF (a hand sum at zero bias of the `dpantenna` card's 84 fF, the well's 30 fF, the load's source junction and the cell's 12 fF of wiring). In the drawn pixel the `photo` net carries 61.6 fF of wiring, with its Metal3 track to both amplifiers, so at least 180 fF, and at 27 C at least 47 us, because the input gates of the two amplifiers are left out. A photodiode of 20 % of a 110 um pixel (49 um square) would have 24 times that capacitance and settle in about 0.8 ms.

## Network

Each connection passes I_s tanh((V1 - V2)/2 U_T), so its small-signal conductance is g = I_s/2 U_T, and follower G gives G = kappa I_tail/2 U_T. In a network of these conductances the space constant is sqrt(g/G) pitches (silicon retina thesis, section 3.6). The sizing script solves the 16 nodes of the 4x4 tile with open edges as a linear network of g and G, and reads from it the spread at the lone pixel's east and north-east neighbours and the 10:1 edge. It turns the edge into column volts through the output amplifier's tanh and the column load, with the photoreceptor's step over one decade taken from its swept load. It exits 1 when a spread leaves 0.1 to 0.9 or an edge falls under 20 mV at any corner and background, the limits of surround_smoothing and edge_response.

I_s is not the hand Ib/8 of the `hres` cell. With V1 = V2 each half of a connection has U_T ln 2 across it and carries I_s/2, and there a pass device on Q_d's gate carries about 16 % less than Q_d does at its own drain voltage. So the script takes I_s from a pass device run at that point. Kappa is taken from each input's gate step between its current and twice that, with its source 0.15 V under the level, where the tails sit. Both are run at each background's level, 100 pA and 100 nA. These figures come from `tclsh blocks/pixel/sizing.tcl` on commit e3944af. Each cell gives the 100 pA figure first and the 100 nA one second. The column load is 2.19, 2.39 and 1.91 MOhm at tt, ss and ff, and the output amplifier's largest current is its 40 nA tail.

| Figure | tt | ss | ff |
|---|---|---|---|
| kappa of follower G | 0.840, 0.825 | 0.844, 0.828 | 0.826, 0.811 |
| kappa of the output amplifier | 0.839, 0.833 | 0.845, 0.835 | 0.829, 0.825 |
| I_s of a connection (nA) | 1.079, 1.065 | 1.096, 1.076 | 1.066, 1.057 |
| connection g (nS) | 20.85, 20.58 | 17.75, 17.44 | 26.54, 26.30 |
| follower G (nS) | 8.12, 7.97 | 6.83, 6.71 | 10.28, 10.09 |
| g/G | 2.57, 2.58 | 2.60, 2.60 | 2.58, 2.61 |
| space constant (pitches) | 1.60, 1.61 | 1.61, 1.61 | 1.61, 1.61 |
| output amplifier gm (nS) | 649, 644 | 547, 541 | 825, 821 |
| column gain, load times gm | 1.42, 1.41 | 1.31, 1.29 | 1.58, 1.57 |
| photoreceptor step over one decade (mV) | 62.3, 63.3 | 72.0, 73.8 | 49.9, 50.6 |
| spread at the east neighbour | 0.516, 0.517 | 0.518, 0.518 | 0.517, 0.519 |
| spread at the north-east neighbour | 0.507, 0.508 | 0.509, 0.510 | 0.508, 0.510 |
| 10:1 edge (mV) | 67.8, 68.4 | 72.6, 73.5 | 60.2, 60.8 |

We set follower G's tail so that the spread sits near the middle of its range at tt. The ratio g/G barely moves over the corners because both conductances follow U_T and both tails come from bias currents, and the edge holds three times its limit because the photoreceptor's step and the output amplifier's gain both follow U_T as well.

The planned column load is the kit's `rhigh` of W 0.5 um and L 676 um from the column to `vref`, drawn later in `colsel`. Its 2.2 MOhm at tt with the output amplifier's 40 nA gives about 90 mV of column swing at full output.

## The 4x4 tile

`blocks/pixel/tile_4x4.spice` is written by `blocks/pixel/tile.tcl` through `hop::array::netlist`, the netlist half of `hop::array pixel -cols 4 -rows 4 -abut -share vdd,gnd`. The rules are those of the abutment. `e` meets the east neighbour's `w` and `n` the north neighbour's `s`. A cell's `ne`, its north neighbour's `ft` and its north-east neighbour's `sw` are one net, so the diagonal passes through the north neighbour on one port (review finding U4). Halves at the edge of the tile are left open. The row lines join along each row and the column line along each column. `-share vdd,gnd` joins `vdd` and `vss` across the tile, with `gnd` taken as the pixel's `vss` (review finding U6).

| Port | Use |
|---|---|
| `col_0` to `col_3` | column lines, column 0 at the west |
| `sel_R`, `selb_R`, `vref_R`, `vb_R`, `ib_R`, `ibg_R`, `ibo_R` | row lines of row R, row 0 at the south |
| `vdd`, `vss` | supplies, shared by the whole tile |

Instances are `xrRcC`. `tests/test_tile_netlist.py` flattens the written netlist and counts the `hres` pass devices on each net. It finds 33 connections of two pass devices (12 east-west, 12 north-south and 9 diagonal), 30 open halves of one, none with more, and six connections at each of the four interior nodes. The same test catches a feed-through drawn as two ports, every other row mirrored so that `ne` meets `ne`, and one joint left open. `tests/array.test` holds the rules on small arrays and the committed tile to what `tile.tcl` writes.

### Tile layout

![tile layout](pixel_tile_4x4_layout.png)

`blocks/pixel/tile_4x4.tcl` is the request's line, `hop::array pixel -cols 4 -rows 4 -abut -share vdd,gnd`. `hop::array` has make build the pixel, places it 16 times on its 110 um pitch without turning it, and finds the lines from the pixel's labels on its edges: the seven row lines and `w` and `sw` on the west edge, `col` on the south edge, and `vdd` and `vss` on both. It labels `col_0` to `col_3` at the tile's bottom edge, the row lines of each row at its west edge, and `vdd` and `vss` once, and writes the netlist from the same rules, which equals `blocks/pixel/tile_4x4.spice` (tests/session.test). LVS compares the layout with that committed netlist, in which the lines are named by `blocks/pixel/tile.tcl` and not found from the layout.

`vdd` joins across rows through the Metal5 straps and across columns through the pixels' Metal4 line at y = 88 um, which runs the full width of the pixel for this reason. `vss` joins through the Metal1 rails, which abut into one 1 um rail between rows.

| Figure | Value |
|---|---|
| size | 440 by 440 um |
| area (`signoff`'s tile_4x4.area_um2) | 193,600 um2 |
| lvs | 1,440 devices and 34 ports match |
| wiring capacitance (`signoff`'s tile_4x4.wiring_fF) | 15,584 fF |
| column line to `vss` | 179.3 fF each |
| column line in all | 197.3 fF each |
| column's time constant with 2.19 MOhm | 0.43 us |
| worst margins of the shield check | shields 0.000 um, cover 0.150 um, underlay 0.040 um |

The column line's capacitance is the sum of the capacitors on `col_0` to `col_3` in `build/extracted/tile_4x4.spice` (`signoff extract signoff/tile.toml tile_4x4`): 179.3 fF to `vss`, 3.2 fF to each row's `sel` and 0.7 fF to each `selb` through the output amplifier's spines, and 0.8 fF to `vdd`, the same in each column within 0.1 fF. A hand figure from the kit's Magic extraction deck brackets the part to `vss`. The 0.3 um track over the 440 um of the tile, with Metal1 below and Metal3 above at 67.2 aF/um2 each and a shield 0.3 um from each edge at 41.0 aF/um over (0.3 - 0.033) um, gives 152.9 fF without fringes. The fringes of both edges to Metal1 and Metal3, 49.5 and 36.9 aF/um unshielded, would add 76.1 fF for 229.0 fF in all. The extraction finds 179.3 fF, a third of the fringes, because the shields take the rest. `tests/test_column_capacitance.py` holds each column between the two figures and fails a column at half or twice its value. The whole column of 197.3 fF settles into the planned 2.19 MOhm load at tt with 0.43 us, before `colsel` and `colamp` add their own.

`make check-shield` holds each column to the shield distances of section Edges and ports on the pixel and the tile. The shields stand at the stated 0.3 um, so their margin is zero by design, the Metal3 cover reaches 0.15 um past the 0.9 um asked, and the underlay's 0.66 um opening at each pixel's tap is 0.04 um under the 0.7 um of R5. The fault `column_shield_lost` leaves 9 um of the west shield out of the pixel's script, and the check then fails every column of the pixel and the tile at that place.

## Images

The `image` bench (benches/pixel/image.sp, written by benches/pixel/image_deck.py from the table in images.py) runs the 4x4 tile at the DC operating point of each image, with every row selected in turn by its own sources. Each column is loaded by the planned load to `vref`, each row line feeds its four pixels, and the photocurrents are sources at the pixels' photoreceptor nodes. The images are flat, a 10:1 vertical edge between columns 1 and 2, and a lone pixel at row 1, column 1 lit 10:1, each on 100 pA and on 100 nA, where the bright side reaches 1 uA. There are also a 1000:1 edge on 100 pA, a 1.1:1 edge and a 1.1:1 lone pixel for the small-signal figures, and row 1 lit at 1 nA with the other rows at 100 pA and then at 1 uA. `image_figures.py` prints these figures.

- `edge_mv_100p` and `edge_mv_100n`: bright minus dark column voltage across the edge, the least of the four rows, with both pixels' column voltages beside it.
- `spread_ratio_100p` and `spread_ratio_100n`: the network's change at the east neighbour of the lone pixel over its change at the lone pixel, against the flat image; `spread_ne_` for the north-east neighbour.
- `segment_ratio`: the network's step across the 1000:1 edge over its photoreceptor step, against the same ratio for the 1.1:1 edge, the least row.
- `deselect_mv`: the part of a column's voltage that the deselected rows put there, the worst column of the two lit-row images. After the sweep the deck runs each of these images once more with no row selected and every column held at its voltage in the image, by an ideal source behind a resistor of 1e15 Ohm that is set to 1 Ohm for the held runs. The load's current less the holding source's is then the current that the column's four deselected pixels put on it, and that current times the column's load resistance in the image is the part. Four deselected pixels bound the three of the real case, because each deselected pixel's amplifier is held at `vref` and the four sit at the same column voltage. The figure is the magnitude of the four pixels' net current (not a sum of magnitudes) times the resistance. It reads only nets and bench sources, so it means the same on the schematic and on the extracted tile. The script fails when a held column sits more than 1 uV from its voltage in the image, or when a row's `sel` in a held run is more than 1 mV from ground.

The lit-row images are held for a second point and read there, and the two points must agree within 0.1 mV, which shows that the sweep has settled. Any ngspice error or a missing or garbled file fails the run. `tests/test_image_figures.py` holds the script to synthetic images whose figures are worked by hand in `tests/cases/image_bench_data.py`.

`signoff/tile.toml` holds the edge and spread figures to the limits of edge_response and surround_smoothing on both backgrounds, and the deselected part to at most 1 mV at every corner and once at ff and 85 C, in rows of its own named after the locked rows. They are judged on the tile as `signoff` extracts it. The extracted figures below come from `signoff run signoff/tile.toml`, and the schematic's from `signoff sim signoff/tile.toml image --schematic --corner tt,ss,ff --samples 0`, both on commit bb8ebd2. The ff column at 85 C is the run of the hot row, outside the specification's corners for the other rows.

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | ff, 85 C schematic | ff, 85 C extracted | Limit |
|---|---|---|---|---|---|---|---|---|---|
| edge_mv_100p (mV) | 68.51 | 68.54 | 69.46 | 69.50 | 61.34 | 61.35 | 21.37 | 22.77 | at least 20 |
| edge_mv_100n (mV) | 68.95 | 68.96 | 70.89 | 70.90 | 61.66 | 61.69 | 24.38 | 25.16 | at least 20 |
| spread_ratio_100p | 0.4974 | 0.4971 | 0.4928 | 0.4926 | 0.5013 | 0.5008 | 0.5255 | 0.5099 | 0.1 to 0.9 |
| spread_ratio_100n | 0.4968 | 0.4966 | 0.4904 | 0.4903 | 0.5013 | 0.5009 | 0.4975 | 0.4891 | 0.1 to 0.9 |
| deselect_mv (mV) | 0.00118 | 0.00079 | 0.0151 | 0.0149 | 0.00287 | 0.00186 | 0.0225 | 0.0205 | at most 1 |
| segment_ratio | 0.7999 | 0.8018 | 0.7494 | 0.7504 | 0.7945 | 0.7987 | 0.5393 | 0.5407 | at least 2 (stretch, missed) |
| follower G offset in flat light, 100 pA (mV) | -3.94 | -3.63 | -14.86 | -14.73 | -2.16 | -1.65 | -68.29 | -64.45 | |
| supply current of one pixel, 100 pA (nA) | 159.0 | 159.0 | 161.1 | 161.0 | 158.4 | 158.3 | 180.8 | 180.6 | |

The images are DC points, so the wiring capacitance does not enter them, and extraction moves the edges by at most 0.05 mV at the three corners and the spreads by at most 0.0005, through the devices' drawn junction areas. At ff and 85 C the spread moves by 0.016. The deselected part reads lower after extraction at tt and ff, by the same ratio as in the single extracted pixel of the previous layout. On the schematic the held-column method gives 4/3 of the earlier figure, the sum of the three deselected switches' drain currents (0.00089, 0.0113, 0.0022 and 0.0168 mV), as four pixels against three predict. That earlier figure read the switches' currents by device name, which the extracted tile renumbers.

In the sign-off run each image corner is one ngspice run on one thread, on the extracted tile: 19.7 s at tt, 19.2 s at ss, 27.9 s at ff and 17.3 s at ff and 85 C, run side by side. The whole tile configuration took 47.7 s on six cores and 2.3 core-minutes of CPU, faults included, against its allowance of 34.

The supply current holds the three bias lines' currents, the amplifiers' branches and the photocurrent. The output amplifier takes 120 nA of the 159 nA. At ff and 85 C, a crossing outside the specification's corners, follower G's offset drives the output amplifier into its tanh and the edge falls to 21 mV.

The pictures show the images at tt on the schematic. `make pixel-images` runs the bench again at tt, ss and ff and draws them with benches/pixel/image_plot.py (commit e543a59, whose edge and spread figures agree with the table above to the second decimal).

![10:1 edge on 100 pA](pixel_image_edge_100p.png)

![10:1 edge on 100 nA](pixel_image_edge_100n.png)

![lone pixel lit 10:1 on 100 pA](pixel_image_lone_100p.png)

![lone pixel lit 10:1 on 100 nA](pixel_image_lone_100n.png)

![1000:1 edge on 100 pA](pixel_image_edge1000_100p.png)

The flat images are `pixel_image_flat_100p.png` and `pixel_image_flat_100n.png`.

### Mismatch

The rows carry no mismatch samples. We ran the image bench with 30 samples at tt and at ss (`signoff sim signoff/tile.toml image --schematic --samples 30 --corner tt --at temp=27`, and the same at ss with `--at temp=85`, on commit 4e350f3). Its figure script then failed 11 and 8 of the samples on the segmentation, because the network's step across the 1.1:1 edge, about 0.6 mV, was smaller than the difference of two pixels' offsets. The script now reads both steps against the flat image, and the samples' image.txt files were read again by the script of commit e543a59. Every sample holds the limits.

| Figure | tt | ss |
|---|---|---|
| edge_mv_100p | 56.3 to 70.7 | 56.5 to 73.6 |
| edge_mv_100n | 56.8 to 70.9 | 58.3 to 74.6 |
| spread_ratio_100p | 0.460 to 0.526 | 0.462 to 0.517 |
| spread_ratio_100n | 0.459 to 0.525 | 0.460 to 0.514 |
| deselect_mv | 0.0009 | 0.0112 to 0.0120 |
| segment_ratio | 0.750 to 0.826 | 0.709 to 0.781 |

The edge moves by up to 12 mV between samples, because the offsets of the two pixels' output amplifiers and followers reach the column voltages directly, as fixed-pattern noise. The spreads are read against the flat image and move much less.

### Segmentation

The stretch row for segmentation, at least 2 at a 1000:1 edge, is not met: the network's step there is 0.75 to 0.80 of a linear network's. Follower G's output saturates at its tail current of 0.5 nA, below a connection's I_s of 1.08 nA, and with the same tanh scale of a few U_T. At a large edge the nodes beside it are pulled by their neighbours harder than G can follow, so G gives way first and the network smooths more than a linear one. Segmentation needs the connections to saturate while G stays linear, that is a follower with a linear range much wider than 2 U_T/kappa at the same G, such as an amplifier with degenerated inputs. We have not designed one in this release.

A larger tail for G lets it hold its node against the edge, but it also narrows the surround. We ran the image bench at tt with G's tail at 1, 2 and 4 nA, in copies of the deck that image_deck.py wrote with its `ibg` current changed (`signoff sim` with `--at temp=27`, on commit e3944af, deck copies in build/ only).

| G's tail (nA) | edge_mv_100p | spread_ratio_100p | segment_ratio |
|---|---|---|---|
| 0.5 (the design) | 68.5 | 0.497 | 0.801 |
| 1 | 59.8 | 0.359 | 0.990 |
| 2 | 48.1 | 0.244 | 1.254 |
| 4 | 34.7 | 0.157 | 1.304 |

The ratio levels off near 1.3, with the spread already close to its lower limit of 0.1, so a larger tail cannot reach 2.

### Hand figures against the bench

`tests/pixel_sizing.test` (hand-bench-tt) compares the sizing script's edge and spreads with the image bench at tt through `benches/compare.tcl`, with the pairs in `benches/pixel/hand_pairs.txt`. The bench's spreads are read on the 1.1:1 step of the lone pixel.

| Figure | Hand | Bench | Difference | Tolerance |
|---|---|---|---|---|
| 10:1 edge on 100 pA (mV) | 67.84 | 68.51 | +1.0 % | 10 % |
| spread at the east neighbour | 0.5156 | 0.4965 | -3.7 % | 10 % |
| spread at the north-east neighbour | 0.5069 | 0.4872 | -3.9 % | 10 % |

A network without its diagonals gives 0.293 at the north-east neighbour against 0.491, and the test catches that figure (hand-bench-no-diagonal), as it catches an edge of the wrong sign (hand-bench-edge-sign).

## Photoreceptor

Every figure of this section and of the horizontal resistor's comes from the design at commit a78b2cb. The bench figures were made by `make pixel-plots` (`signoff sim signoff/tile.toml photo hres --schematic` at tt, ss and ff, signoff 1.6c, ngspice 45), and the hand figures by `tclsh blocks/pixel/sizing.tcl`.

The photodiode is the kit's `dpantenna`, p+ in NWell, with its p+ anode on `vss` and its NWell cathode as the sense node `out`. The photocurrent leaves `out` through the diode. An sg13_lv_nmos load from `vdd` to `out` supplies it, its gate held at `vb` below VDD. The load runs in weak inversion with its source as the sense node, so `out` falls by U_T ln 10 a decade of light (59.6 mV at 27 C), not n U_T ln 10. Its gate bias sets where the range of levels sits, and it carries the whole level shift of the pixel. There is none in the followers.

| Port | Direction | Use |
|---|---|---|
| `out` | output | sense node, the NWell cathode; falls with light |
| `vb` | input | gate of the log load, from `tilebias` in the benches |
| `vdd`, `vss` | supply | 1.2 V nominal; `vss` is the photodiode's anode |

| Device | Model | Size |
|---|---|---|
| photodiode | dpantenna | 10 um by 10 um |
| log load | sg13_lv_nmos | W 40 um, L 1 um, 4 fingers |

We chose the load wide so that it stays in weak inversion to the top of the range. The sizing script finds where the load's slope over a quarter decade first exceeds its slope at 100 pA by 10 %, which is 2.8 uA at tt and ff and 2.2 uA at ss. The kit has no card for the NWell to substrate junction, and Magic does not extract it. The `photo` bench adds it as `cwell`, 29.85 fF, from the drawn well's area (124.9 um2) and perimeter (44.76 um) at the zero-bias area and sidewall values of the kit's `ddnwpsub` card, 0.07013 fF/um2 and 0.4713 fF/um. That card is the kit's only junction of an n region against the substrate, the nBuLay of its isolation box, so it is the nearest card and not an exact one. Zero bias gives its largest value. `klayout/rules/well_cap.py` measures the well in `build/gds/photoreceptor.gds` and prints `cwell`, and a test holds the bench's value to it. The `dantenna` card's area value (0.937 fF/um2, an N+ junction) would give 117 fF, four times as much. The reselection study ran with the planned 135 fF of that value and was not run again. The junction's leakage is not modelled at all.

### Kit photodiodes at 85 C

`make pixel-diodes` (benches/pixel/diodes.sp) holds each kit diode at 0.5 V of reverse bias, with `gmin` at 1e-18 S so that it adds nothing. The `dantenna` card leaks the same at any size, as review finding T1 said, and more than the 100 pA at the dim end of the range at 85 C. By hand, the breakdown tail of its area diode, IBV exp(-(BV - 0.5 V)/(NBV U_T)) with IBV 0.346 uA, BV 11.64 V and NBV 48.9, which ngspice does not scale with area, gives 51.8 pA at 27 C and 215 pA at 85 C.

| Diode | tt, 27 C (pA) | ss, 85 C (pA) | ff, -40 C (pA) |
|---|---|---|---|
| dantenna 10 um by 10 um | 51.7 | 224 | 3.84 |
| dantenna 1 um by 1 um | 51.7 | 224 | 3.84 |
| dpantenna 10 um by 10 um | 1.1e-5 | 0.021 | 1.5e-6 |
| dpantenna 1 um by 1 um | 1.7e-6 | 3.4e-4 | 1.5e-6 |

### Photoreceptor layout

![photoreceptor layout](pixel_photoreceptor_layout.png)

`blocks/pixel/photoreceptor.tcl` draws the cell from the subcircuit that the sizing script writes. The log load is one row of `hop::rows` (hoptile README, section Commands) on a ptap strip, with its ports on the Metal2 spine at the top edge. The photodiode is the kit's `dpantenna` placed through the PCell helper, to the left of the load.

- The PCell's Metal1 ends at its contacts, so it is grown by 0.05 um on every side (M1.c1). A Metal1 bar joins the anode to the load's tap strip on `vss`.
- The NWell is extended by 1.21 um to hold an ntap1 of 1 um by 1 um, 0.21 um from the anode's Activ (Act.b, pSD.d1). A Metal1 bar joins it to the load's source column, so the cathode is `out`.
- Magic writes nBuLay (32/0) under every NWell that holds an ntap, so the load's ptap strip keeps 0.6 um from the well (NBL.f, 0.5 um).
- The well grown by 1 um carries Activ.nofill, GatPoly.nofill and NoMetFiller, in a cell of their own that KLayout writes (`hop::device::marker`), because Magic has no type for those layers.

The drawn cell is 21.4 by 13.6 um (315.3 um2 in `signoff`'s figure) and its wiring is 11.7 fF. The load's farthest N+ point lies 11.0 um from its tap strip (`make check-rules`, LU.b at most 20 um). The kit's LVS as `signoff` runs it extracts the diode as `dpantenna w=10u l=10u`, with its anode and cathode in the schematic's order. Its netgen setup compares the diode's area only, so w and l exchanged, or another shape of the same area, would pass LVS. The helper holds the drawn Activ to the w and l asked for, so the perimeter is set by the PCell call.

## Horizontal resistor

Each network node has one `hres` cell. A bias follower holds a node `x` at the node's voltage, and Q_d, whose source is `x` and whose current is Ib/2, sets the gate voltage `vg` of the node's six pass devices. Each pass device has its source at the node and shares Q_d's gate, so it saturates at Q_d's current per unit, whatever the node's level. A connection is the pass devices of two cells in series, joined at the shared edge (`e` of one cell to `w` of the next, `n` to `s`, `ne` through the north neighbour's feed-through to `sw`), and carries I_sat tanh((V1 - V2)/2U_T).

| Port | Direction | Use |
|---|---|---|
| `node` | input | the network node, driven by the pixel's follower G |
| `e`, `w`, `n`, `s`, `ne`, `sw` | inout | the node's half of each of its six connections |
| `ib` | input | bias current, 10 nA into the cell |
| `vdd`, `vss` | supply | 1.2 V nominal |

Every device is a stacked pair on one gate: a narrow device at its source and a wide one towards its drain. In a pass device the narrow one sits at the node. The wide device holds the narrow one's drain a few U_T above its source, so the pass device's current barely depends on the voltage across the connection. This is the stacked pair of review finding U7, and it costs no headroom. Two single sg13_lv_nmos devices in series with L 1 um give a ratio of 1.34 (finding T2). The stacked pairs give 1.04.

| Device | Model | Narrow | Wide | Count | Current |
|---|---|---|---|---|---|
| pass device | sg13_lv_nmos | W 4 um, L 1 um | W 16 um, L 1 um, 2 fingers | 6 | I_sat, 1.25 nA |
| Q_d | sg13_lv_nmos | as the pass device | | 4 | Ib/8 each |
| current input, tail, sink of x | sg13_lv_nmos | W 1 um, L 10 um | W 16 um, L 2 um, 2 fingers | 2, 2, 1 | Ib/2 each |
| follower input pair | sg13_lv_nmos | W 8 um, L 2 um | W 16 um, L 1 um, 2 fingers | 2 | Ib/2 each |
| follower mirrors | sg13_lv_pmos | W 8 um, L 2 um | W 8 um, L 2 um | 4 | Ib/2 each |
| follower output sink | sg13_lv_nmos | as the current input | | 2 | Ib/2 each |

The hand saturation current is Ib/2 over the four units of Q_d, 1.25 nA, and the small-signal resistance of a connection is 2 U_T/I_sat, 41.4 MOhm at tt, 49.4 at ss and 32.2 at ff.

### Departures from the thesis's bias circuit

The thesis's Q_d is diode-connected and sits in the follower's feedback branch. In SG13G2 at nanoamperes the nmos gate-source voltage is only 0.05 to 0.15 V, 2 to 5 U_T, so such a Q_d is not saturated and carries less than a pass device at the same gate and source voltages, by a factor that changes with the node's level. The follower's own feedback device, diode-connected at the same small voltage, gave a follower error of 9 to 42 mV across the node range. In our first schematic of that kind, the `hres` bench at the 100 pA level gave ratios of 1.46 at tt and 2.29 at ss (ngspice 45, kit models; a run of that schematic, not committed). We therefore changed two things.

- Q_d is a source follower with its drain on `vdd` and its current set by a sink of Ib/2 at `x`. It is saturated exactly as a pass device is, and its gate and source voltages are those of a pass device at its node, which is the condition of the thesis (section 4.5).
- The follower is a symmetrical transconductance amplifier. Both input devices have their drains at pmos diodes near VDD, and the output `vg` is a single high-impedance node. Its error x - node stays within 3 mV over the bench at every corner.

With Q_d's current fixed by the sink, a bias follower out of range does not move Q_d's current, and the bench's Q_d check (review finding T4) would not see it. The `hres` bench therefore checks the drive of the pass devices as well, that is, Q_d's current per unit times exp((x - node)/U_T), against the same 5 % (section Benches).

### Horizontal resistor layout

![hres layout](pixel_hres_layout.png)

`blocks/pixel/hres.tcl` draws the 46 devices in six rows of `hop::rows`: the long narrow devices of the current sources in two low rows of their own, their wide partners in one row, the follower's inputs with the four units of Q_d, the six pass devices, and the follower's pmos mirrors in an NWell at the top. Each stacked pair stands with its narrow device on the left, so its middle node joins at the row's foot and needs no track. The ports `node e w n s ne sw ib vdd vss` are labelled on the Metal2 spine at the top edge, some on the left and some on the right, where the pixel will pick them up.

The drawn cell is 59.4 by 67.8 um (4,026.8 um2 in `signoff`'s figure) and its wiring is 338.6 fF. The worst N+ point lies 9.0 um from a substrate tie (`make check-rules`, LU.b at most 20 um).

## Pixel layout

![pixel layout](pixel_pixel_layout.png)

`blocks/pixel/pixel.tcl` draws the pixel to the floorplan above (section Floorplan). It places four cells as instances, each drawn by its own script from the subcircuit that the sizing script writes: `photoreceptor` and `hres` (sections Photoreceptor layout and Horizontal resistor layout), and follower G and the output amplifier, which `blocks/pixel/follower.tcl` and `blocks/pixel/outamp.tcl` draw with `hop::rows` in three and five rows. Each cell's pins are taken up on Metal2 stubs into the channel between the two bands, onto the Metal3 tracks of `node` and `photo`, or up via stacks to Metal5 risers that meet the Metal4 lines. The script then draws the column line with its shields, the light shield and the ports, and writes the pixel's netlist as its four instances, the same as `blocks/pixel/pixel.spice`.

The output amplifier has two pmos rows, one above the other. Magic writes nBuLay under each NWell that holds an ntap, and two nBuLay shapes must stand 1.5 um apart (NBL.b), more than the channel between the rows, so `hop::rows` now draws one NWell over two pmos rows on one bulk (`tests/rows.test`: rows-pmos-wells-joined, rows-nmos-pmos-wells-apart).

The feed-through was tried in LVS with the pixel wired, not before as the review asked (U4): signoff's LVS takes `ft`, a Metal5 and Metal4 path that touches no device, as a port of its own, as the schematic has it, and matched it at the first run. The pixel matches with 90 devices and its 17 ports (`signoff run signoff/tile.toml`, drc, lvs and pex passing). Its worst N+ point lies 11.0 um from a substrate tie (`make check-rules`, LU.b at most 20 um), in the photoreceptor, whose own ties serve it as they do in the lone cell.

| Figure | As drawn | Floorplan |
|---|---|---|
| pitch | 110 um | 110 um |
| area (`signoff`'s pixel.area_um2) | 12,100 um2 | 12,100 um2 |
| photodiode well, share of the pixel | 124.9 um2, 1.0 % | 1.0 % |
| wiring capacitance (`signoff`'s pixel.wiring_fF) | 973.9 fF | |
| column line, a pixel | 49.3 fF | |
| `photo` net's wiring | 61.6 fF | 12 fF in the lone cell |
| `node` net's wiring | 74.9 fF | |

The column line's capacitance is the sum of the extracted capacitors on `col` in the pixel (`signoff extract signoff/tile.toml pixel`): 44.8 fF to `vss` through its shields, cover and underlay, 3.2 fF to `sel`, where the output amplifier's `col` and `sel` spines run side by side in its cell, 0.7 fF to `selb` and under 0.2 fF to each other net. A hand figure from the coefficients of the kit's Magic extraction deck gives 38.2 fF before fringes: the line's 0.3 um by 110 um over Metal1 and under Metal3, 2 x 2.22 fF at 67.2 aF/um2, and its two sides 0.3 um from the shields, 2 x 16.9 fF at 41.0 aF/um over (0.3 - 0.033) um. The tile's column of four pixels is then about 197 fF, and with the planned load of 2.19 MOhm at tt the column settles with a time constant of 0.43 us, eight of them in a dwell of 3.5 us, before `colsel` and `colamp` add their own. That holds for a read whose row was selected before. The row lines run across the pixel above the `photo` track, and the extracted pixel holds 0.75 fF from `sel` and 0.17 fF from `selb` to `photo` (`signoff extract signoff/tile.toml pixel` on commit aae0f69). A row select couples into each pixel's photoreceptor node through the row lines, and a dim pixel's node recovers with its own time constant (section Pitch and fill factor), so a read that comes with its row's select is not within 1 mV after a 3.5 us dwell. scan_settling (stretch) fails for that read. The `node` and `photo` tracks run side by side in the channel for about 90 um, and 20.7 fF of the `photo` net's wiring is to `node`. Both are DC levels of the images, so the coupling moves none of the figures below; it only adds to the photodiode's node capacitance (section Pitch and fill factor).

### Images on extracted pixels

Before the tile was drawn, the image bench was run once on a 4x4 tile of extracted pixels, with figures within 0.05 mV of the schematic's (commit 986182c). That tile is now replaced by `tile_4x4` as `signoff` extracts it (section Images). The pixel's feed-through at the tile's corner (`r0c3_ft`) touches only wiring capacitors in the extracted netlist, where ngspice found no operating point and went on from a pseudo-transient one, so the tile's configuration sets rshunt = 1e15 Ohm. No run log of the extracted tile holds a singular matrix or a transient operating point.

## Headroom

The pass gates sit one V_GS of Q_d above their node and must stay at or below VDD - 0.15 V at the dimmest light (review finding R6). At the brightest light, the node must stay high enough for the nmos input pairs of the bias follower and of the pixel's follower G and output amplifier to keep their tails in saturation, at 4 U_T (second review, case 1). The sizing script runs each input pair at half its tail current, 0.25 nA for follower G and 20 nA for the output amplifier, and the output amplifier's sets the limit.

The photoreceptor's gate bias `vb` comes from `tilebias` (*Photoreceptor gate bias*). A replica of the log load carries the cell's 5 nA reference current, and an amplifier drives `vb` until the replica's source sits at a level of 13/27 VDD from a divider of equal rhigh units. The load's threshold cancels between the replica and the photoreceptor, so the level at photocurrent I_ph is 13/27 VDD + U_T ln(5 nA / I_ph), about 0.10 V above the divider at tt. The sizing script simulates the cell as written and prints `vb`, the divider's level and the photoreceptor's levels at every corner.

The `hres` bench also places a 500 mV span at each level (section Benches), which needs the bias follower's window, from its input limit to the top set by Q_d's gate, to be at least 1 V less the swing of the photoreceptor. The script therefore also prints the margins of both ends of that sweep. It exits 1 when any margin is negative, when the window is under 0.5 V (review finding T4) or when the load leaves weak inversion below 1 uA.

| Figure (V) | tt | ss | ff |
|---|---|---|---|
| VDD | 1.2 | 1.08 | 1.32 |
| `vb` from `tilebias` | 0.598 | 0.490 | 0.717 |
| divider level, 13/27 VDD | 0.578 | 0.520 | 0.636 |
| level at 100 pA | 0.683 | 0.641 | 0.721 |
| pass gate at 100 pA | 0.789 | 0.709 | 0.873 |
| VDD - 0.15 | 1.05 | 0.93 | 1.17 |
| gate margin | 0.261 | 0.221 | 0.297 |
| level at 1 uA | 0.433 | 0.349 | 0.520 |
| lowest node for the tails (the output amplifier's) | 0.194 | 0.188 | 0.204 |
| lower margin | 0.239 | 0.161 | 0.316 |
| bias follower window | 0.794 | 0.725 | 0.848 |
| margin of the sweep's low end (100 pA level - 0.5 V) | 0.033 | 0.004 | 0.051 |
| margin of the sweep's high end (1 uA level + 0.5 V) | 0.032 | 0.014 | 0.038 |

The figures come from `tclsh blocks/pixel/sizing.tcl` on commit 30b06b2. With the fixed bias of VDD - 0.58 V that `tilebias` replaces, the two sweep margins were 0.053 and 0.010 V at tt, 0.013 and 0.004 V at ss and 0.072 and 0.016 V at ff (commit a78b2cb). They come from hand limits of 4 U_T across each current source and are the tightest figures of the design. The bench's own Q_d and drive checks keep 2.0 % or more of margin at every corner (section Benches).

## Benches

Both benches are ngspice decks in `benches/pixel/`. Each writes its sweep with `wrdata`, and a Python script of ours (`photo_figures.py`, `hres_figures.py`) prints the figures from that file. A missing, empty or garbled file, or a point missing from the sweep, makes the script exit 1 without the figures. `tests/test_pixel_figures.py` holds both scripts to synthetic sweeps whose figures are worked by hand in `tests/cases/pixel_bench_data.py`.

- `photo` sweeps the photocurrent, a source beside the photodiode, from 100 pA to 1 uA at 8 points a decade, with the well's capacitance on `out`. It fits a line to `out` against log10 of the current over 100 pA to 1 uA, leaving out any point of the sweep past either end. `photo.slope_mv_dec` is the fall per decade, and `photo.log_error_pct` is the largest distance from the line, as a share of the swing. The script refuses fewer than 4 points a decade.
- `hres` joins two cells at one connection, `e` of the first to `w` of the second. Each node is held by a voltage source, taken from photoreceptors at 100 pA and at 1 uA in the same deck. At the 100 pA level the higher node stays at the level and the lower one moves down; at the 1 uA level the lower node stays and the higher one moves up. So each sweep keeps to the side of its level that the network can reach. V1 - V2 runs from -500 to +500 mV in steps of 25 mV. `hres.sat_ratio` is the worst of the four ratios I(500 mV)/I(250 mV), both polarities at both levels, and `hres.isat_na` is the mean magnitude of the current at +-250 mV. The script prints both Q_d currents and both follower errors at every point, each gate at the dim level against VDD - 0.15 V, and fails when either gate rises above VDD - 0.15 V at any point of the sweep, or when a Q_d current or a pass device's drive moves more than 5 % from its value at V1 = V2. An extracted netlist renumbers the cell's devices, so Q_d's current is read from a replica of one of its units in the bench, driven through B-sources at its cell's `vg` and `x`, and taken four times. Its probe sits at the source, because the drain also carries gate leakage of up to 15 pA a unit at ff. On the schematic the replica gives the figures of the earlier deck, which read the units by name, within 0.001 points of shift at tt and ff and 0.008 at ss (both decks run at tt, ss and ff, the earlier one on commit 87bb719 and the replica on commit 764e590). Under mismatch the replica carries a mismatch of its own, so the Q_d shift is read less exactly there (0.96 to 1.20 % at tt over 30 samples, against 0.98 to 1.03 % read from the cell's own units). The mismatch figures below come from the earlier deck.
- `hres_step` steps one cell's node by 10 mV and prints the overshoot and the 99 % rise time of `x`. No row judges it.

### Figures on the schematic

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| photo.log_error_pct | 0.240 | 0.303 | 0.210 | at most 10 |
| photo.slope_mv_dec | 62.6 | 72.8 | 50.06 | 50 to 200 (stretch) |
| swing, 100 pA to 1 uA (mV) | 251 | 291 | 200 | |
| hres.sat_ratio | 1.041 | 1.043 | 1.037 | at most 1.15 |
| ratio at the 100 pA level, + and - | 1.034, 1.034 | 1.035, 1.035 | 1.037, 1.037 | |
| ratio at the 1 uA level, + and - | 1.041, 1.041 | 1.043, 1.043 | 1.036, 1.036 | |
| hres.isat_na | 1.167 | 1.160 | 1.173 | 1 to 100 (stretch) |
| largest Q_d shift (%) | 1.00 | 2.51 | 0.90 | at most 5 |
| largest drive shift (%) | 1.92 | 2.68 | 2.22 | at most 5 |
| largest follower error (mV) | 1.24 | 2.90 | 0.85 | |
| gate margin to VDD - 0.15 V at 100 pA (mV) | 240 | 212 | 274 | at least 0 |
| hres_step overshoot (%) | 12.9 | 12.9 | 12.8 | |
| hres_step rise to 99 % (us) | 5.23 | 6.17 | 4.07 | |

The slope at ff, 50.06 mV a decade at -40 C, meets the stretch row by 0.06 mV. U_T ln 10 is 46.3 mV there, and the load adds about 8 %. The step figures come from `signoff sim signoff/tile.toml hres_step --schematic` on the same commit. A 13 % overshoot corresponds to a phase margin near 55 deg in a two-pole loop.

![photoreceptor output against photocurrent](pixel_photo.png)

![hres current against V1 - V2](pixel_hres.png)

`make pixel-plots` draws both pictures from the bench output (benches/pixel/plot.py, with matplotlib in a venv of its own).

### Figures after extraction

The two cells were extracted by `signoff` (Magic, wiring capacitance only) and the benches run on both netlists, on commit 764e590: `signoff sim signoff/tile.toml photo hres hres_step --corner tt,ss,ff --samples 0`, with and without `--schematic`. `signoff run signoff/tile.toml` on the same commit gives the same two rows. The benches are DC sweeps except `hres_step`, so extraction moves only the step response and, by the drawn junction areas, the second decimal of a few shifts.

| Figure | Schematic tt | ss | ff | Extracted tt | ss | ff | Limit |
|---|---|---|---|---|---|---|---|
| photo.log_error_pct | 0.2405 | 0.3028 | 0.2104 | 0.2402 | 0.3025 | 0.2104 | at most 10 |
| photo.slope_mv_dec | 62.58 | 72.79 | 50.06 | 62.58 | 72.79 | 50.06 | 50 to 200 (stretch) |
| photo.swing_mv | 250.6 | 291.4 | 200.5 | 250.6 | 291.4 | 200.5 | |
| photo.dim_v, photo.bright_v | 0.7027, 0.4521 | 0.6496, 0.3582 | 0.7410, 0.5405 | the same | the same | the same | |
| hres.sat_ratio | 1.041 | 1.043 | 1.037 | 1.041 | 1.043 | 1.036 | at most 1.15 |
| ratio at the 100 pA level, + and - | 1.034, 1.034 | 1.035, 1.035 | 1.037, 1.037 | 1.032, 1.032 | 1.034, 1.034 | 1.033, 1.033 | |
| ratio at the 1 uA level, + and - | 1.041, 1.041 | 1.043, 1.043 | 1.036, 1.036 | 1.041, 1.041 | 1.043, 1.043 | 1.036, 1.036 | |
| hres.isat_na | 1.167 | 1.160 | 1.173 | 1.167 | 1.160 | 1.174 | 1 to 100 (stretch) |
| qd_shift_pct | 1.002 | 2.501 | 0.897 | 0.970 | 2.492 | 0.819 | at most 5 |
| drive_shift_pct | 1.921 | 2.684 | 2.219 | 1.801 | 2.644 | 1.925 | at most 5 |
| follower_error_mv | 1.235 | 2.896 | 0.850 | 1.194 | 2.883 | 0.759 | |
| gate_margin_mv | 239.6 | 211.6 | 274.3 | 239.5 | 211.6 | 274.3 | at least 0 |
| hres_step overshoot (%) | 12.91 | 12.85 | 12.84 | 13.80 | 13.65 | 13.81 | |
| hres_step rise to 99 % (us) | 5.23 | 6.17 | 4.07 | 6.04 | 7.15 | 4.68 | |

The wiring of `hres` (338.6 fF) slows the bias loop's step by 15 % and adds one point of overshoot, about 2 deg of phase margin. photoreceptor_log and hres_saturation are met after extraction at every corner and have left `signoff/pending`.

The tables above were run with the fixed bias of VDD - 0.58 V. With `vb` from the extracted `tilebias`, `signoff run signoff/tile.toml` on commit 71d7016 gives the rows below. The level at 100 pA falls by 19.4 mV at tt, 8.9 mV at ss and 20.5 mV at ff (section Headroom).

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| photoreceptor_log (%) | 0.236 | 0.299 | 0.208 | at most 10 |
| photoreceptor_slope (mV) | 62.63 | 72.83 | 50.09 | 50 to 200 (stretch) |
| hres_saturation | 1.041 | 1.043 | 1.036 | at most 1.15 |
| hres_isat (nA) | 1.166 | 1.160 | 1.173 | 1 to 100 (stretch) |
| edge_response_image_100p (mV) | 68.56 | 69.54 | 61.38 | at least 20 |
| edge_response_image_100n (mV) | 68.92 | 70.90 | 61.66 | at least 20 |
| surround_smoothing_image_100p | 0.4970 | 0.4924 | 0.5008 | 0.1 to 0.9 |
| surround_smoothing_image_100n | 0.4968 | 0.4903 | 0.5013 | 0.1 to 0.9 |
| edge_response_deselected (mV) | 0.0008 | 0.0149 | 0.0019 | at most 1 |
| edge_segmentation_image | 0.802 | 0.751 | 0.796 | at least 2 (stretch, missed) |

At ff and 85 C the deselected rows add 0.0205 mV (row edge_response_deselected_hot). The slope at ff meets its stretch row by 0.09 mV.

### Mismatch

The rows carry no mismatch samples. We ran the `hres` bench with 30 samples at each corner (`signoff sim signoff/tile.toml hres --schematic --samples 30`, same commit). Every sample passed both 5 % checks.

| Figure | tt | ss | ff |
|---|---|---|---|
| hres.sat_ratio | 1.040 to 1.045 | 1.042 to 1.047 | 1.036 to 1.042 |
| hres.isat_na | 1.08 to 1.25 | 1.09 to 1.24 | 1.07 to 1.28 |
| largest drive shift (%) | 3.89 | 4.36 | 4.46 |

## Hand figures against the benches

`tests/pixel_sizing.test` (hand-bench-tt) runs the sizing script and the `photo`, `hres` and `image` benches at tt on every `make test`, and compares them with `benches/compare.tcl` and the pairs in `benches/pixel/hand_pairs.txt`. The image bench's pairs are in section Images.

| Figure | Hand | Bench | Difference | Tolerance |
|---|---|---|---|---|
| slope (mV a decade) | 59.56 | 62.58 | +5.1 % | 10 % |
| saturation current (nA) | 1.250 | 1.167 | -6.7 % | 15 % |

The sizing script's levels and gate voltage come from its own single-device runs and agree with the benches to within 1 mV at tt: 0.7028 against 0.7027 V at 100 pA, 0.4521 against 0.4521 V at 1 uA, and a pass gate of 0.8107 against 0.8104 V.

The tolerances are set to catch the mistakes that the review named. A slope of n U_T ln 10 with n = 1.21 gives 72.1 mV, against which the bench reads 13 % low (hand-bench-n-slope). A saturation current worked from Ib instead of Ib/2 through Q_d, 2.5 nA, is twice the design's, and the bench reads 53 % low against it (hand-bench-ib). The tests also hold the committed cells to those the script writes, and the benches' gate bias and bias currents to the size table.

## Corner crossings

`make pixel-crossings` runs the `photo` and `hres` benches on the schematic, and the sizing script, at the crossings that the specification's ranges allow and at the mixed MOS corners (benches/pixel/crossings.toml), with `vb` from `tilebias`. The cells hold no capacitor or bipolar device, and `tilebias`'s divider is a ratio of one resistor type, so the passive and bipolar corners do not apply. The figures below are from commit 30b06b2.

| Crossing | photo.log_error_pct | photo.slope_mv_dec | level at 100 pA (V) | hres |
|---|---|---|---|---|
| ss, -40 C, 1.08 V | 0.247 | 49.07 | 0.603 | fails: the drive of the lower cell at the 1 uA level moves 98.4 % at -500 mV |
| ff, 85 C, 1.08 V | 0.434 | 73.72 | 0.634 | fails: the drive of the first cell at the 100 pA level moves 45.0 % at -500 mV |
| ss, -40 C, 1.32 V | 0.226 | 49.19 | 0.719 | fails: the drive of the first cell at the 1 uA level moves 25.5 % at +500 mV |
| tt, 85 C, 1.08 V | 0.294 | 73.52 | 0.639 | fails: the drive of the second cell at the 100 pA level moves 10.2 % at +500 mV |
| sf, 27 C, 1.2 V | 0.241 | 62.29 | 0.683 | sat_ratio 1.041 |
| fs, 27 C, 1.2 V | 0.234 | 62.75 | 0.683 | sat_ratio 1.041 |

To see where any gate bias would serve, `make pixel-vb-windows` runs the `hres` bench with `vb` from a source stepped from 0.3 to 0.9 V in 25 mV steps in place of `tilebias`, at the three corners and the six crossings, and `benches/pixel/vb_windows.py` prints where both bias checks hold (commit 83b8b3d).

| Corner | `vb` that passes (V) | level at 100 pA over it (V) | level with `tilebias` (V) |
|---|---|---|---|
| tt | 0.500 to 0.650 | 0.597 to 0.729 | 0.683 |
| ss | 0.475 to 0.525 | 0.628 to 0.671 | 0.641 |
| ff | 0.575 to 0.750 | 0.593 to 0.750 | 0.721 |
| ss, -40 C, 1.08 V | none; least worse shift 54.7 % at 0.575 V | | 0.603 |
| ff, 85 C, 1.08 V | none; least worse shift 6.97 % at 0.500 V | | 0.634 |
| ss, -40 C, 1.32 V | 0.650 to 0.750 | 0.580 to 0.670 | 0.719 |
| tt, 85 C, 1.08 V | 0.475 to 0.500 | 0.669 to 0.691 | 0.639 |
| sf | 0.525 to 0.650 | 0.598 to 0.708 | 0.683 |
| fs | 0.500 to 0.625 | 0.615 to 0.726 | 0.683 |

No gate bias serves the present `hres` cell at ss, -40 C, 1.08 V or at ff, 85 C, 1.08 V. At the cold crossing both ends of the bench's sweep fall outside the bias follower's range at once. The sizing script's hand figures there are a window of 0.447 V and sweep margins of -0.147 V at the low end and -0.171 V at the high end, so the cell is about 0.32 V short, not the 0.06 V that review finding V3 counted from the low end alone. At the hot crossing the best bias leaves the drive 6.97 % off its value at V1 = V2, against 5 %.

The windows also move with the load's threshold. At 1.08 V and 85 C the bench holds at tt from 0.669 to 0.691 V and at ss from 0.628 to 0.671 V, and at 1.32 V and -40 C it holds at ss up to 0.670 V and at ff up to 0.750 V. A fixed `vb` below VDD moves the levels the same way, and the earlier bias of VDD - 0.58 V met both crossings (0.691 V at tt, 85 C and 0.661 V at ss, -40 C, 1.32 V, commit a78b2cb). `tilebias` holds the level whatever the threshold, so at 1.08 V and 85 C it can serve tt and ss together only within about 2 mV. We set its divider for the specification's corners, where the level sits 13 mV inside the ss window, 46 mV inside the tt window and 29 mV inside the ff window (each edge known to the sweep's 25 mV step of `vb`), and the two crossings stay open.

The attempts on the cell at the two crossings that no bias serves are in *The hres cell at the corner crossings*. At ss, -40 C and 1.08 V three size changes (a wider follower input pair, wider Q_d and pass units, both) leave the drive shift at 76.7 % at best. At ff, 85 C and 1.08 V the low end fails because Q_d's gate step is negative there, so `vg` falls to 1.8 U_T and the follower's output sink leaves saturation. A second gain stage onto `vg` passes that crossing on the schematic (1.76 %), and tt, 85 C and ss, -40 C, 1.32 V with it, but its cell is 4.2 um taller than the pixel's floorplan leaves under the channel and its loop overshoots by 36 to 39 % against 13 %, so it is not drawn. Both crossings stay listed in `signoff/pending` under `unbuilt:crossings`.

## What was run and what was left out

- Run: the `photo`, `hres` and `hres_step` benches on the schematic at tt, ss and ff; the `hres` bench with 30 mismatch samples at each corner; the crossings above; the diode run; the sizing script; the `image` bench at tt, ss, ff and at ff and 85 C; the `image` bench with 30 mismatch samples at tt and at ss; the reselection transient at tt, ss and ff.
- The `photoreceptor` and `hres` cells are laid out, and `signoff run signoff/tile.toml` passes drc, lvs and pex on both and meets photoreceptor_log and hres_saturation after extraction at tt, ss and ff. The `photo`, `hres` and `hres_step` benches were run on the extracted cells at the three corners. The pixel is laid out from its four cells, and `signoff run signoff/tile.toml` passes drc, lvs and pex on it. The tile is drawn by `hop::array`, and `signoff run signoff/tile.toml` passes drc, lvs and pex on it and judges the image rows on its extraction at tt, ss and ff and at ff and 85 C. The tile's density is not checked, because it is not filled yet.
- The corner crossings were run on the schematic only, with `tilebias` as written by the sizing script. The cells' DC figures after extraction agree with the schematic's to the second decimal (the photo and hres benches at tt, ss and ff, *Photoreceptor gate bias*).
- The NWell junction of the photodiode is modelled only as a capacitance, from the nearest card of the kit (`ddnwpsub`).
- `vb` comes from `tilebias`, on its extraction where `signoff` runs the benches after extraction. `vref`, the bias currents and the row selects are ideal sources in the benches, and the image bench's column load is the kit's resistor placed in the bench. `rowdrv` and `colsel` are drawn and have benches of their own (*Row driver*, *Column readout cell*), and the scan bench, which will join them to the tile, is not written yet.
- The image bench lights the pixels by current sources on their inner photoreceptor nodes, which `signoff` finds by their schematic names in the extracted tile, and reads the deselected rows' part from held columns, with nets and bench sources only. The `hres` bench now reads Q_d through replicas and runs on extracted cells.
- The image bench is not run at the corner crossings, where the `hres` bench already fails at four of the six.
- The 0.3 pF of the reselection study stands in for the column; the drawn column is 197.3 fF for four pixels, before `colsel` and `colamp`, and the study was not run again.
