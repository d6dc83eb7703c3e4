# Column readout cell

`colsel` is one column's readout. The selected pixel drives its column line with a current of up to about +-40 nA, and the column's load, the kit's `rhigh` from `col` to `vref`, turns it into a voltage about `vref` = 0.9 V. A transmission gate passes the column to `out` while the scanner's column bit `csel` is high, and an inverter makes the gate's complement from `csel`. The cell is drawn at the pixel's width of 110 um, so that four abut side by side under `tile_4x4`, one under each column, and their `out`, `vref`, `vdd` and `vss` join by abutment. The four `out` lines are `colamp`'s input, whose base current flows through the selected column's load.

The subcircuit is `blocks/pixel/colsel.spice` and the layout script `blocks/pixel/colsel.tcl`. `make tile` builds both views (`PERIPHERY` in the Makefile), and `build/lvs/tile.spice` holds the subcircuit.

| Port | Direction | Use |
|---|---|---|
| `col` | inout | column line, Metal2 at x = 2.5 um, labelled at the top edge where it meets the tile |
| `csel` | input | column bit from the scanner, high selects; Metal2 at x = 6.0 um, labelled at the bottom edge |
| `out` | output | the selected column towards `colamp`; Metal4 across the cell at y = 14.0 um, labelled at both edges |
| `vref` | input | 0.9 V, the far end of the load; Metal4 at y = 3.75 um, labelled at both edges |
| `vdd` | supply | 1.2 V nominal; Metal4 at y = 13.2 um, labelled at both edges |
| `vss` | supply | Metal1 rails 0.5 um wide along both horizontal edges |

## Design

| Device | Model | Size | Terminals |
|---|---|---|---|
| `xload` | rhigh | W 0.5 um, 8 segments of l = 83.45 um, b = 7 bends at ps = 0.7 um | `col`, `vref`, bulk `vss` |
| `xpass_p` | sg13_lv_pmos | W 2 um, L 0.5 um | `col` to `out`, gate `cselb` |
| `xpass_n` | sg13_lv_nmos | W 1 um, L 0.5 um | `col` to `out`, gate `csel` |
| `xinv_p`, `xinv_n` | sg13_lv_pmos, sg13_lv_nmos | W 1 um and 0.5 um, L 0.13 um | `csel` to `cselb` |

**Load.** The kit's rhigh subcircuit takes l as one segment's length, and its effective length is leff = (b + 1) l + (2 weff / kappa + ps) b with weff = w - 0.04 um and kappa = 1.85. Eight segments of 83.45 um give leff = 675.98 um, the planned 676 um. We chose an odd b because the PCell draws a broken device for an even b at ps of 0.4 um or more. At ps = 0.4 um the PCell leaves 0.04 um (ps - 0.36 um) between the implant and EXTBlock of each contact head and those of the bends beside it, which the deck flags as pSD.b and EXTB.b (0.31 um), so the bends are spaced 0.7 um, which leaves 0.34 um. The hand figure of the load is

R = rsh leff / (w - 0.04 um - 0.04 um) (1 + tc1 dT + tc2 dT^2) + 2 rzspec / w (1 + tc1rc dT + tc2rc dT^2),

with dT the temperature above 27 C, rsh from the corner's section of `cornerRES.lib` (1360, 1700 and 1020 Ohm for typ, wcs and bcs), the second 0.04 um being the model card's xw, and tc1 = -2300e-6, tc2 = 2.1e-6 and rzspec = 80e-6 Ohm m from `resistors_mod.lib`. `benches/pixel/colsel_figures.py` works it out from those files and from the rhigh line of `colsel.spice` at each run.

**Column range.** A column moves by +-40 nA times its load about `vref`, and selecting it pulls it down by `colamp`'s base current times the load (review finding V2). With the loads of the table below:

| Corner | Load (MOhm) | +-40 nA (mV) | Base current (nA) | Shift when selected (mV) | Selected (V) | Deselected (V) |
|---|---|---|---|---|---|---|
| tt, 27 C | 2.189 | 87.6 | 3.7 | -8.1 | 0.804 to 0.980 | 0.812 to 0.988 |
| ss, 85 C | 2.391 | 95.6 | 9.2 | -22.0 | 0.782 to 0.974 | 0.804 to 0.996 |
| ff, -40 C | 1.910 | 76.4 | 1.1 | -2.1 | 0.822 to 0.974 | 0.824 to 0.976 |

The bench holds the gate over 0.78 to 1.0 V, which covers both ranges at the three corners.

**Transmission gate.** The base current flows through the gate's on-resistance as well, so the gate must stay well under 100 kOhm for a read to 1 mV. At ss the nmos has only 0.18 V of gate drive at 0.9 V, so the pmos carries most of the current. At W 2 um and L 0.5 um it gives at most 9.42 kOhm at ss, where the base current drops 0.087 mV across it. A deselected gate sees its column at 0.78 to 1.0 V, so its nmos gate sits 0.78 V or more below its source and its pmos gate at least 0.08 V above its source (0.32 V at ff). The channel length of 0.5 um keeps the subthreshold current of both down. The inverter drives only the pmos gate, so it is small (W 0.5 and 1 um at L 0.13 um).

## Layout

![colsel layout](pixel_colsel_layout.png)

The cell is 110 by 15 um (1650 um2 in `signoff`'s figure), and its wiring is 118.7 fF. The gate and the inverter stand in two rows of `hop::rows` at the left foot, the nmos row on a ptap strip that lies on the bottom rail and the pmos row on an ntap strip. `hop::rows` needs every port of the subcircuit that it reads on a row device, and `vref` reaches only the load, so the script hands it the MOS lines under the ports that they reach, moves the rows to their place, and labels the ports again at the edges. The load is the kit's PCell placed through the helper and turned 90 degrees, so that its segments run along x from x = 14.3 to 99.15 um with both contacts at the left end. Its upper contact takes the column and its lower one a stack to the `vref` line.

The column line comes in at the top edge at x = 2.5 um with the pixel's shields (Metal2 at 1.9 and 3.1 um), cover (Metal3 from 1.3 to 3.7 um) and underlay (Metal1 from 1.7 to 3.3 um) and ends at y = 13.05 um in a Via1. The underlay stops 0.22 um above the column's Metal1, so it is open for 0.52 um under the line. From the Via1 the column runs on Metal1 under the `vdd` line to the gate's `col` spine and the load's contact, and `out` runs on the next Metal4 line up. The `vss` spine of the rows rises to the top rail, so both rails are one net in the cell.

The project's own checks on the built layouts of commit 8ce6b87 (`make check-shield`, `make check-rules`) give:

- shield margins of 0.000 um (shields), 0.150 um (cover) and 0.180 um (underlay), where the pixel has 0.000, 0.150 and 0.040 um,
- 2.0 um from the farthest N+ point to the ptap strip (LU.b, at most 20 um),
- a least wide-spacing margin of +0.060 um (M4.e between the `vdd` and `out` lines), the least of the 14 layouts.

`signoff` extracts the load with the PCell's own parameters (`rhigh l=83.45u w=0.5u b=7 ps=0.7u`), so the drawn, extracted and simulated resistance are one figure. The resistor's body comes out as a net of its own with 68 fF to `vss` and no device terminal, which the configuration's rshunt ties down. The kit's model carries the body's capacitance itself (64 fF from both ends to the bulk in an AC run at tt).

## Figures

The `colsel` bench (`benches/pixel/colsel.sp`) is one DC sweep with three parts. The load takes 0.1 V with `csel` low and `out` held at the column's level, so the column's source current is the load's. The gate's on-resistance is read with `out` held 1 mV below the column as the column is swept from 0.78 to 1.0 V. For the leakage, four cells share one `out`, the first selected with its column on its own load at `vref`, the other three deselected with their columns held at one end of the range. The error is `out` against a lone selected cell, and the larger of the two ends is printed. The bench sets reltol to 1e-7, because the error is a few microvolts on a 0.9 V node.

The runs are on commit 8ce6b87: `signoff sim signoff/tile.toml colsel --corner tt,ss,ff --samples 0` after extraction and the same with `--schematic`, and `signoff sim signoff/tile.toml colsel --corner ff --at temp=85 --samples 0`, with and without `--schematic`.

| Figure | Extracted tt | ss | ff | ff, 85 C | Schematic tt | ss | ff | ff, 85 C | Hand | Limit |
|---|---|---|---|---|---|---|---|---|---|---|
| load (MOhm) | 2.189205 | 2.390777 | 1.910489 | 1.434598 | 2.189199 | 2.390774 | 1.910483 | 1.434585 | 2.189211, 2.390725, 1.910498, 1.434547 | |
| colsel.load_error_pct | 0.0003 | 0.0022 | 0.0005 | 0.0036 | 0.0005 | 0.0021 | 0.0008 | 0.0027 | | at most 5 |
| colsel.ron_kohm, highest from 0.78 to 1.0 V | 6.717 | 9.421 | 4.109 | 4.673 | 6.717 | 9.421 | 4.109 | 4.673 | | at most 10 (stretch) |
| column level of the highest (V) | 0.79 | 0.78 | 0.93 | 0.98 | 0.79 | 0.78 | 0.93 | 0.98 | | |
| colsel.ron_least_kohm | 4.723 | 5.437 | 3.360 | 4.069 | 4.723 | 5.437 | 3.360 | 4.069 | | |
| colsel.leak_uv | 0.71 | 33.88 | 0.46 | 19.35 | 0.97 | 33.68 | 0.44 | 18.73 | | at most 100 |

The rows are `colsel_load_error` (at most 5 %, at tt, ss and ff), the stretch row `colsel_on_resistance`, `colsel_deselected` at tt, ss and ff, and `colsel_deselected_hot`, which is judged at ff and 85 C, as the tile's `edge_response_deselected_hot` is. Its limit of 100 uV is a tenth of the 1 mV to which the scan reads, and the three deselected gates reach a fifth of it. At ff and 85 C the error is the same within 0.2 uV with the three columns at 0.78 V and at 1.0 V (+19.24 and +19.35 uV after extraction), so it comes from the deselected cells' own connections to `out` and not from current through their channels. At ss and 85 C, which `colsel_deselected` judges, it is +12.5 uV at the low end and +33.9 uV at the high end.

The load agrees with the hand figure to 0.004 % or better at every corner, which is the model's own formula on the drawn parameters. The on-resistance was compared once with a hand figure (`tests/test_colsel_figures.py`, test_on_resistance_against_hand). At tt and 0.9 V, the square law through two saturation points of each of the gate's own devices, at the same source and bulk voltages, gives 6.68 kOhm against 5.78 kOhm from the gate in ngspice, and the test holds the two within a factor of 2.

## What was run and what was left out

- Run on commit 8ce6b87: `make tile`, `make check-shield`, `make check-rules`, the bench as above, `make test` (842 passed, 0 failed), and `signoff run signoff/tile.toml`, which passes drc, lvs and pex on all five cells, colsel among them, meets the three colsel rows and ends SIGNOFF OPEN on the scan bench's rows that `signoff/pending` already lists.
- The cell was not run at the corner crossings or with mismatch samples. The kit gives rhigh a sheet-resistance sigma of 5 %, which moves the columns' gains apart and is not judged here.
- The bench is static. Charge that the gate's edges inject, the column's settling after a column select and the scan's reads belong to the scan bench, which is not written yet. A read that comes with its own row's select fails scan_settling (stretch), for the cause given in *Retina pixel*, section Pixel layout.
- No layout of four `colsel` under `tile_4x4` is drawn by the project. One put together in KLayout's module from the built GDS files of commit 8ce6b87 (the tile 15 um up, the four cells at a pitch of 110 um, not committed) passes the kit's deck in `signoff run --only drc`, so the edges abut cleanly. It was not run through lvs or the shield check.
