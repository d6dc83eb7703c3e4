# Photoreceptor gate bias

`tilebias` makes the gate bias `vb` of the photoreceptors' log loads for the 4x4 tile. A replica of the load (sg13_lv_nmos, W 40 um, L 1 um, 4 fingers, drain on `vdd` as in the photoreceptor) carries the 5 nA reference from `iref` through a diode-connected stack, and a symmetrical transconductance amplifier drives `vb` until the replica's source `replica` sits at `level`. `level` is tapped from a divider of 27 equal rhigh units between `vdd` and `vss`, 13 units above `vss`.

The loads in the tile share `vb` with the replica and have the same size, threshold and drain voltage, so in weak inversion a load's source lies at `level + U_T ln(5 nA / I_photo)`. The threshold cancels between the replica and the loads, which the fixed bias of VDD - 0.58 V used before did not do across the corners. The photoreceptor's level therefore follows VDD through the divider, and it follows the light by U_T per e-fold as before (review U5 of doc/design_review.rst). At 100 pA and 27 C it stands 101 mV above `level`.

The sizes are set in the table of `blocks/pixel/sizing.tcl` (`bias_current`, `divider`, `divider_unit`, `source`, `input`, `mirror`), which writes `blocks/pixel/tilebias.spice`. No size was changed for the layout.

| Device | Model | Narrow | Wide | Count | Current |
|---|---|---|---|---|---|
| replica | sg13_lv_nmos | W 40 um, L 1 um, 4 fingers | | 1 | 5 nA |
| reference, tail, turn and sink mirrors, replica's sink | sg13_lv_nmos | W 1 um, L 10 um | W 16 um, L 2 um, 2 fingers | 5 | 2.5 to 5 nA |
| input pair | sg13_lv_nmos | W 8 um, L 2 um | W 16 um, L 1 um, 2 fingers | 2 | 2.5 nA each |
| pmos mirrors | sg13_lv_pmos | W 8 um, L 2 um | W 8 um, L 2 um | 4 | 2.5 nA each |
| divider units | rhigh | W 0.5 um, L 20 um | | 27 | 0.68 uA |

Every MOS device except the replica is a stacked pair on one gate, the narrow device at its source, as in follower G. The amplifier has `level` on its plus input and `replica` on its minus input and output `vb`, so a rise of `vb` lifts `replica` and pulls `vb` back.

## Ports

| Port | Direction | Use |
|---|---|---|
| `vb` | output | gate bias of the tile's log loads, on Metal4 at the west edge |
| `iref` | input | 5 nA reference current into the cell, on Metal3 at the east edge |
| `vdd`, `vss` | supply | 1.2 V nominal; `vss` is the Metal1 rail of both horizontal edges |

## Layout

![tilebias layout](pixel_tilebias_layout.png)

`blocks/pixel/tilebias.tcl` draws the cell at the pixel's height, 64 um by 110 um (7040 um2, the lvs figure `tilebias.area_um2`), to abut the east edge of a row of the tile. The amplifier, the replica and its sink stand in three rows of `hop::rows` at the foot: the long current sources with their wide partners, then the sinks, the input pair and the replica, then the pmos mirrors. The rows are drawn as a cell of their own, `tilebias_amplifier`, whose netlist adds `level` and `replica` as ports, so that both nets come up to its top edge on spines. The first row's tap strip lies on the lower rail, and the `vss` spine runs on to the upper rail, so both rails are one net inside the cell.

The 27 rhigh units are the kit's PCell (W 0.5 um, L 20 um, no bends), read into Magic as GDS, so that their EXTBlock and nSD are written as the PCell draws them. They stand upright at a pitch of 1.4 um, which keeps their SalBlock 0.5 um apart (Sal.b asks 0.42 um), and are joined in series by Metal1 at alternate ends, from `vdd` at the right to `vss` at the left. `level` is taken from the lower joint of the 14th and 15th unit from the right and runs on Metal1 and Metal2 to the amplifier. Both end units see one open side. One lies above `level` and one below, so an equal relative error e in the two moves `level` by only e VDD / 729.

The pixel's Metal4 row lines are drawn 0.5 um wide about the heights that `blocks/pixel/pixel.tcl` lists, so 77 um and 88 um are the centres of `vb` and `vdd`. The cell's `vb` and `vdd` lines are drawn at the same centres and width from the west edge to their spines, with no other Metal4 at that edge. The west edge keeps 2 um clear of any other shape, apart from the rails and these two lines. `iref` leaves on Metal3 at y = 95 um at the east edge.

`signoff run signoff/tile.toml --only drc,lvs,pex` passes on the layout of commit a056ab2, with 292.7 fF of extracted wiring (`tilebias.wiring_fF`). `make check-rules` passes on the same layout, with LU.b's worst N+ point 11.0 um from a tie and no wide-line spacing rule triggered. A layout of the pixel with `tilebias` abutted at x = 110 um, written with KLayout's module into `build/abut` and run through `signoff run --only drc`, has no violation.

## Bench figures

`benches/pixel/tilebias.sp` biases 16 photoreceptor cells at 100 pA and a 17th at 1 uA from one `tilebias`, whose own supply is a separate source. `tilebias_figures.py` prints the figures and the hand figures beside them, and at tt it fails when `level` lies more than 1 mV from 13/27 VDD or the dim level's step above `level` lies more than 25 % from U_T ln(5 nA / 100 pA). A factor of 2 in the log term is 50 % off. The runs are `signoff sim signoff/tile.toml photo hres tilebias tilebias_loop --corner tt,ss,ff --samples 0 --out build/signoff/tilebias_all`, and the same with `--schematic --out build/signoff/tilebias_all_schematic`, on commit bf550c1.

| Figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| `vb` (V) | 0.5985 | 0.5988 | 0.4899 | 0.4900 | 0.7178 | 0.7182 |
| `level` (V) | 0.57778 | 0.57778 | 0.52000 | 0.52000 | 0.63555 | 0.63555 |
| hand: 13/27 VDD (V) | 0.57778 | | 0.52000 | | 0.63556 | |
| `replica - level` (mV) | -0.46 | -0.25 | -3.48 | -3.39 | 0.51 | 0.84 |
| photoreceptor at 100 pA (V) | 0.6838 | 0.6840 | 0.6409 | 0.6410 | 0.7211 | 0.7214 |
| step above `level` at 100 pA (mV) | 106.0 | 106.2 | 120.9 | 121.0 | 85.5 | 85.9 |
| hand: U_T ln 50 (mV) | 101.2 | | 120.7 | | 78.6 | |
| photoreceptor at 1 uA (V) | 0.4330 | 0.4332 | 0.3494 | 0.3495 | 0.5205 | 0.5208 |
| supply current (uA) | 0.698 | 0.698 | 0.579 | 0.579 | 0.875 | 0.875 |

`level` lies within 0.5 uV of 13/27 VDD at every corner. The step above it reads 4.8 % above U_T ln 50 at tt, 0.1 % at ss and 8.8 % at ff, after extraction. The amplifier's error, `replica - level`, is largest at ss. The amplifier and the replica draw 15 nA from `vdd` by the size table (four mirror branches of 2.5 nA and the replica's 5 nA), so the divider takes 0.683 uA of the 0.698 uA at tt. That is 65.1 kOhm a unit, against the 59.5 kOhm that the kit's PCell writes on a unit.

With `tilebias` in place the photo and hres benches, which take `vb` from it, meet their rows after extraction, as in the same runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| `photo.slope_mv_dec` | 62.63 | 72.83 | 50.09 |
| `photo.log_error_pct` | 0.24 | 0.30 | 0.21 |
| `photo.dim_v` (V) | 0.6833 | 0.6407 | 0.7203 |
| `hres.sat_ratio` | 1.041 | 1.043 | 1.036 |
| `hres.isat_na` | 1.166 | 1.160 | 1.173 |
| `hres.gate_margin_mv` | 261.1 | 221.6 | 297.0 |

Note that `photoreceptor_slope` is met by 0.09 mV at ff (at least 50 mV), where U_T at -40 C sets the slope.

## Loop stability

`tilebias_loop.py` (the bench `tilebias_loop`, a command on the cell's netlist) opens the loop at the replica's gate. It moves every MOS gate on `vb` inside the cell to a new port, which a 1 F capacitor ties to the AC source and 1e12 H ties to `vb` for the operating point. The load on `vb` is 16 photoreceptors (the kit's dpantenna, the log load and the 29.85 fF well capacitance of the photo bench, each at 100 pA) and 605.8 fF, every capacitor on `vb_0` to `vb_3` of `build/extracted/tile_4x4.spice` (`make build/extracted/tile_4x4.spice`). The bench takes that sum as its argument, because `signoff` runs it apart from make, and tests/test_tilebias_figures.py holds the argument in signoff/tile.toml to the extraction within 0.1 fF. The loop gain is -v(vb) / v(gate), and its phase is followed from 1 Hz.

| Figure | tt extracted | tt schematic | ss extracted | ss schematic | ff extracted | ff schematic |
|---|---|---|---|---|---|---|
| loop gain at 1 Hz (dB) | 46.5 | 46.4 | 49.1 | 49.0 | 43.4 | 43.3 |
| unity-gain frequency (kHz) | 6.41 | 6.59 | 5.41 | 5.56 | 8.27 | 8.50 |
| phase margin (deg) | 76.2 | 77.6 | 76.4 | 77.9 | 76.0 | 77.5 |
| second look, opened at the amplifier's input: unity-gain frequency (kHz) | 6.22 | 6.38 | 5.25 | 5.38 | 8.03 | 8.23 |
| second look: phase margin (deg) | 77.3 | 78.8 | 77.5 | 79.0 | 77.2 | 78.7 |

The margin is above 45 deg at every corner, so no compensation is added. The second look opens the loop at the gates on `replica` instead (the minus side of the input pair). It was run on the same commit in each corner's folder DIR of the runs above, RUN being `build/signoff/tilebias_all` or `build/signoff/tilebias_all_schematic`:

```sh
SPICE_USERINIT_DIR=RUN/spice SIGNOFF_DIR=DIR/input SIGNOFF_HEADER=DIR/header.spice \
    SIGNOFF_NETLIST=DIR/cells.spice SIGNOFF_VDD=VDD python3 benches/pixel/tilebias_loop.py 605.84f input
```

Each way of opening the loop moves a few gate capacitances from the loop to the source, the replica's 4 fingers in the first and the 2 or 3 input devices in the second. The two agree within 3.4 % in frequency and 1.2 deg in margin.
