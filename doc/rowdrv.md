# Row driver

The row driver `rowdrv` turns the scanner's row bit into the two select lines of one row of the tile. Two inverters stand in a chain: the first drives `selb` and the gate of the second, and the second drives `sel`. A high row bit selects the row, so `selb` goes low and closes the row switch `xswitch` of each of the row's four pixels, and `sel` goes high and opens the hold switch `xhold` (doc/pixel.md, section Row switches). Each line drives four sg13_lv_pmos gates of W 1 um and L 0.5 um and its Metal4 wire across the four pixels, rail to rail.

| Port | Direction | Use |
|---|---|---|
| `row` | input | the scanner's row bit, high to select |
| `sel` | output | high while selected, on the hold switches' gates |
| `selb` | output | low while selected, on the row switches' gates |
| `vdd`, `vss` | supply | 1.2 V nominal |

The subcircuit is `blocks/pixel/rowdrv.spice` (`.subckt rowdrv row sel selb vdd vss`), and `blocks/pixel/rowdrv.tcl` draws it at the pixel's height, so that one driver abuts the west edge of each row of `tile_4x4`. The driver is signed off for drc, lvs and pex in `signoff/tile.toml`, and its bench's row `rowdrv_edge` is met after extraction at tt, ss and ff.

## Devices

| Device | Model | W | L | Drives |
|---|---|---|---|---|
| `xselb_n`, `xselb_p` | sg13_lv_nmos, sg13_lv_pmos | 0.3 um | 0.13 um | `selb` and the second inverter's input |
| `xsel_n`, `xsel_p` | sg13_lv_nmos, sg13_lv_pmos | 0.3 um | 0.13 um | `sel` |

Every device is the narrowest of the widths we tried (0.15, 0.2, 0.25 and 0.3 um) that `hop::rows` draws, at the kit's least length. The slowest edge at ss after extraction is 13.2 ns against 50 ns, so no device needs to be wider, and the pmos is left as wide as the nmos although the rising edges are then the slower ones.

Narrower devices would still meet the limit. A scratch deck of ours with every device at W 0.15 um, the same load and the kit's ss models (ngspice, not committed) gave 16.7 ns at ss. `hop::rows` does not draw them, though. Under 0.3 um the kit's PCell keeps the Activ 0.3 um tall at the contacts and ends its gate poly nearer to it (0.105 um past it at W 0.15 um), while `hop::rows` starts its own gate poly 0.18 um past that Activ, so the two do not meet. At W 0.15, 0.2 and 0.25 um, `signoff extract signoff/tile.toml rowdrv` reported the gates of `row` and `selb` on nets of their own.

## Edge time

The bench (`benches/pixel/rowdrv.sp`) drives `row` from 0 to VDD and back with 10 ns edges, as the scanner's bridges give. An edge runs from the row bit's 50 % crossing to the output's last crossing of 10 % short of its final rail (0.9 VDD rising, 0.1 VDD falling) before the next edge of the row bit. Selecting gives the rise of `sel` and the fall of `selb`, deselecting the fall of `sel` and the rise of `selb`. The deck prints all four, and `benches/pixel/rowdrv_figures.py` prints the slowest as `rowdrv.edge_ns`, which `rowdrv_edge` holds to at most 50 ns at every corner. The edges of `sel` pass through both inverters and those of `selb` through the first only.

## Load

Each line carries four kit sg13_lv_pmos of W 1 um and L 0.5 um with the bulk on `vdd` and both channel terminals at 0.9 V, where the pixel holds its amplifier's output and column (`vref`). The wire is taken from the extracted tile (`make build/extracted/tile_4x4.spice`, which runs `signoff extract signoff/tile.toml tile_4x4`, at 1a802d2). `python3 benches/pixel/rowdrv_hand.py --wire build/extracted/tile_4x4.spice` sums its capacitors.

| Net | To every other net | Of which to the other line |
|---|---|---|
| `sel_0` | 119.8 fF | 59.7 fF |
| `selb_0` | 146.9 fF | 59.7 fF |

The deck puts 60.1 fF from `sel` and 87.3 fF from `selb` to ground and keeps the 59.7 fF between the two lines, so their opposite swings charge it twice. Every other net is taken as ground. `tests/test_rowdrv.py` holds the deck's three capacitors to the extracted tile within 0.1 fF. The driver's own wiring, 13.4 fF in all (the pex figure `rowdrv.wiring_fF`), comes with the extracted driver.

## Bench figures

The runs were `signoff sim signoff/tile.toml rowdrv --corner tt,ss,ff --samples 0`, after extraction, and the same with `--schematic`, with signoff 1.6c at commit 0f7399a. Times are in ns.

| Corner | Netlist | `sel` rise | `sel` fall | `selb` rise | `selb` fall | Slowest |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | extracted | 8.49 | 8.64 | 9.00 | 4.80 | 9.00 |
| ss, 1.08 V, 85 C | extracted | 12.77 | 12.98 | 13.20 | 6.18 | 13.20 |
| ff, 1.32 V, -40 C | extracted | 5.87 | 6.13 | 6.35 | 3.95 | 6.35 |
| tt | schematic | 8.28 | 8.43 | 8.75 | 4.72 | 8.75 |
| ss | schematic | 12.43 | 12.62 | 12.80 | 6.07 | 12.80 |
| ff | schematic | 5.72 | 5.99 | 6.19 | 3.88 | 6.19 |

The extracted driver adds 0.07 to 0.40 ns to each edge. The slowest edge is the rise of `selb` at every corner, because the first inverter's pmos carries about half the nmos current into the heavier of the two loads.

## Hand figures

`benches/pixel/rowdrv_hand.py` works the two edges of `selb` at tt from the first inverter's drive and the load's capacitance, and compares them with the bench. One ngspice run on the kit's tt models sweeps the drain of each device of the first inverter with its gate fully on, and ramps the gate of one pixel switch and the input of the second inverter from 0 to VDD to give their charge.

- The load is four switch gates (3.51 fF each), the wire of `selb` to ground (87.3 fF), twice the 59.7 fF between the lines, and the second inverter's input (1.23 fF), 221.9 fF in all.
- The edge time is the load times the sum of dV / I over the driving device's drain voltage, from the whole supply down to a tenth of it, plus a quarter of the row bit's edge (2.5 ns), because the device's gate is fully on only at the end of that edge.

The run was `python3 benches/pixel/rowdrv_hand.py --extracted build/extracted/tile_4x4.spice --bench tests/cases/rowdrv_bench_tt.txt --work build/rowdrv_hand` at 929d005, against the bench's run at tt after extraction above.

| Figure at tt | Hand | Bench | Difference |
|---|---|---|---|
| nmos current, V_GS = V_DS = 1.2 V | 116.9 uA | | |
| pmos current, V_GS = V_DS = -1.2 V | 64.4 uA | | |
| `selb` fall | 5.12 ns | 4.80 ns | +6.7 % |
| `selb` rise | 7.53 ns | 9.00 ns | -16.3 % |

The load over the saturation current alone, times 0.9 VDD, plus the same 2.5 ns gives 4.55 ns and 6.22 ns, which is 31 % short on the rise, because the pmos loses current as its drain nears the rail. The hand figure is therefore worked over the device's own curve. It counts the 59.7 fF between the lines twice on both edges, which overstates the fall of `selb`, since `sel` then rises later through the second inverter's pmos. We did not trace the 16 % on the rise further; the quarter of the row bit's edge is the coarsest term.

`tests/test_rowdrv.py` runs the script and needs both edges within 25 % of the bench, and the same hand figures must miss a bench twice as slow, half as slow, and with its edges swapped. It also fails the script on a missing or garbled bench log or netlist.

## Layout

![rowdrv layout](pixel_rowdrv_layout.png)

The cell is 10 um wide and 110 um tall, 1100 um2 (`rowdrv.area_um2`). The two inverters stand in a cell of `hop::rows`, `rowdrv_devices`, with the nmos row on a ptap strip and the pmos row above it in an NWell on an ntap strip. Its devices and wiring take 7.1 um by 10.0 um, from (1.15, 62.47) to (8.25, 72.5), just under the row lines. The heights of the lines, the pitch and the rail width are read from the variables at the head of `blocks/pixel/pixel.tcl`, so the driver follows the pixel when they move. The table gives positions in um from the driver's lower left corner.

| Port | Layer | Edge | Position |
|---|---|---|---|
| `row` | Metal2, 0.3 um wide | left | y = 73, from the left edge to the devices' `row` spine at x = 1.3 |
| `sel` | Metal4, 0.5 um wide | right | y = 74, from x = 6.1 to the right edge |
| `selb` | Metal4, 0.5 um wide | right | y = 75, from x = 6.7 to the right edge |
| `vdd` | Metal4, 0.5 um wide | right | y = 88, from x = 7.3 to the right edge |
| `vss` | Metal1 rail, 0.5 um inside the cell, and Metal2, 0.3 um wide | bottom and top | the rails along the whole edge, the Metal2 at x = 8.1 from edge to edge |

Each output and `vdd` rise from their Metal2 spines through a via stack onto their Metal4 lines, which meet the pixel's lines of the same height and width at the pixel's left edge. `vss` runs on Metal2 through the whole height with a Via1 to each rail, so the two rails are one net inside the driver and the Metal2 abuts that of the next row's driver. No other shape comes within 1.75 um of the right edge.

`signoff run signoff/tile.toml --only drc,lvs,pex` at 929d005 passes drc, lvs and pex on the driver, with 4 devices and 5 ports matched and 13.42 fF of wiring. `make check-rules` at db93896 passes on it: the farthest N+ point lies 1.300 um from a tie (LU.b, at most 20 um), and the closest wide-line space is that of the Metal4 lines of `sel` and `selb`, 0.5 um against the 0.24 um of M4.e. A scratch layout of ours with two drivers, one above the other, each abutting a pixel at its east edge, passed the kit's DRC deck through `signoff run --only drc` (not committed).

## What was run and what was left out

- Run: the bench after extraction and on the schematic at tt, ss and ff, the hand figures at tt, drc, lvs and pex on the driver, and `make check-rules`.
- No mismatch samples were run. The driver's edges are 3.8 times inside the limit at ss.
- The bench was not run at the corner crossings.
- The row bit is an ideal ramp, and the supply is ideal. The scan bench, which is not written yet, will drive the driver from the scanner's bridges.
- The four switches sit at 0.9 V at every corner, and the other row lines and the columns are taken as ground, so their own edges are not coupled in.
