# Pixel cells: photoreceptor and horizontal resistor

The retina pixel is built from two cells of its own, designed here on the schematic ahead of the pixel: the logarithmic photoreceptor and the horizontal resistor (`hres`), which holds one network node's bias circuit and its six pass devices. Both follow the silicon retina thesis (sections 3.7, 4.4 and 4.5). Their sizes are set in the table at the top of `blocks/pixel/sizing.tcl`, which prints the hand figures at tt, ss and ff and writes the two subcircuits, `blocks/pixel/photoreceptor.spice` and `blocks/pixel/hres.spice`. `signoff/tile.toml` judges them with the `photo` and `hres` benches on the schematic. Neither cell is laid out yet, so no row is met after extraction, and both rows stand in `signoff/pending` for that reason.

Every figure below comes from the design at commit a78b2cb. The bench figures were made by `make pixel-plots` (`signoff sim signoff/tile.toml photo hres --schematic` at tt, ss and ff, signoff 1.6c, ngspice 45), and the hand figures by `tclsh blocks/pixel/sizing.tcl`.

## Photoreceptor

The photodiode is the kit's `dpantenna`, p+ in NWell, with its p+ anode on `vss` and its NWell cathode as the sense node `out`. The photocurrent leaves `out` through the diode. An sg13_lv_nmos load from `vdd` to `out` supplies it, its gate held at `vb` below VDD. The load runs in weak inversion with its source as the sense node, so `out` falls by U_T ln 10 a decade of light (59.6 mV at 27 C), not n U_T ln 10. Its gate bias sets where the range of levels sits, and it carries the whole level shift of the pixel. There is none in the followers.

| Port | Direction | Use |
|---|---|---|
| `out` | output | sense node, the NWell cathode; falls with light |
| `vb` | input | gate of the log load, VDD - 0.58 V in the benches |
| `vdd`, `vss` | supply | 1.2 V nominal; `vss` is the photodiode's anode |

| Device | Model | Size |
|---|---|---|
| photodiode | dpantenna | 10 um by 10 um |
| log load | sg13_lv_nmos | W 40 um, L 1 um, 4 fingers |

We chose the load wide so that it stays in weak inversion to the top of the range. The sizing script finds where the load's slope over a quarter decade first exceeds its slope at 100 pA by 10 %, which is 2.8 uA at tt and ff and 2.2 uA at ss. The kit has no card for the NWell to substrate junction. The benches add its capacitance for a planned well of 144 um2 at the area value of the kit's `dantenna` card, 0.937 fF/um2 (135 fF). An N+ junction has the larger capacitance of the two, so settling estimates made with it err slow. The junction's leakage is not modelled at all.

### Kit photodiodes at 85 C

`make pixel-diodes` (benches/pixel/diodes.sp) holds each kit diode at 0.5 V of reverse bias, with `gmin` at 1e-18 S so that it adds nothing. The `dantenna` card leaks the same at any size, as review finding T1 said, and more than the 100 pA at the dim end of the range at 85 C. By hand, the breakdown tail of its area diode, IBV exp(-(BV - 0.5 V)/(NBV U_T)) with IBV 0.346 uA, BV 11.64 V and NBV 48.9, which ngspice does not scale with area, gives 51.8 pA at 27 C and 215 pA at 85 C.

| Diode | tt, 27 C (pA) | ss, 85 C (pA) | ff, -40 C (pA) |
|---|---|---|---|
| dantenna 10 um by 10 um | 51.7 | 224 | 3.84 |
| dantenna 1 um by 1 um | 51.7 | 224 | 3.84 |
| dpantenna 10 um by 10 um | 1.1e-5 | 0.021 | 1.5e-6 |
| dpantenna 1 um by 1 um | 1.7e-6 | 3.4e-4 | 1.5e-6 |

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

## Headroom

The pass gates sit one V_GS of Q_d above their node and must stay at or below VDD - 0.15 V at the dimmest light (review finding R6). At the brightest light, the node must stay high enough for the nmos input pairs of the bias follower and of the pixel's follower G and output amplifier to keep their tails in saturation, at 4 U_T (second review, case 1). Follower G and the output amplifier are designed with the pixel. The sizing script takes them as planned, with 10 nA tails and input pairs of W 4 um, L 2 um and W 16 um, L 2 um, 2 fingers. The photoreceptor's gate bias is VDD - 0.58 V, which places the levels so that both limits hold with room at every corner.

The `hres` bench also places a 500 mV span at each level (section Benches), which needs the bias follower's window, from its input limit to the top set by Q_d's gate, to be at least 1 V less the swing of the photoreceptor. The script therefore also prints the margins of both ends of that sweep. It exits 1 when any margin is negative, when the window is under 0.5 V (review finding T4) or when the load leaves weak inversion below 1 uA.

| Figure (V) | tt | ss | ff |
|---|---|---|---|
| VDD | 1.2 | 1.08 | 1.32 |
| level at 100 pA | 0.703 | 0.650 | 0.741 |
| pass gate at 100 pA | 0.811 | 0.719 | 0.896 |
| VDD - 0.15 | 1.05 | 0.93 | 1.17 |
| gate margin | 0.239 | 0.211 | 0.274 |
| level at 1 uA | 0.452 | 0.358 | 0.541 |
| lowest node for the tails (follower G, output amplifier) | 0.182 | 0.173 | 0.196 |
| lower margin | 0.270 | 0.186 | 0.344 |
| bias follower window | 0.792 | 0.724 | 0.846 |
| margin of the sweep's low end (100 pA level - 0.5 V) | 0.053 | 0.013 | 0.072 |
| margin of the sweep's high end (1 uA level + 0.5 V) | 0.010 | 0.004 | 0.016 |

The two sweep margins are the tightest figures of the design. They come from hand limits of 4 U_T across each current source, which the bench does not need in full. The bench's own Q_d and drive checks keep 2.3 % or more of margin at every corner (next section).

## Benches

Both benches are ngspice decks in `benches/pixel/`. Each writes its sweep with `wrdata`, and a Python script of ours (`photo_figures.py`, `hres_figures.py`) prints the figures from that file. A missing, empty or garbled file, or a point missing from the sweep, makes the script exit 1 without the figures. `tests/test_pixel_figures.py` holds both scripts to synthetic sweeps whose figures are worked by hand in `tests/cases/pixel_bench_data.py`.

- `photo` sweeps the photocurrent, a source beside the photodiode, from 100 pA to 1 uA at 8 points a decade, with the well's capacitance on `out`. It fits a line to `out` against log10 of the current over 100 pA to 1 uA, leaving out any point of the sweep past either end. `photo.slope_mv_dec` is the fall per decade, and `photo.log_error_pct` is the largest distance from the line, as a share of the swing. The script refuses fewer than 4 points a decade.
- `hres` joins two cells at one connection, `e` of the first to `w` of the second. Each node is held by a voltage source, taken from photoreceptors at 100 pA and at 1 uA in the same deck. At the 100 pA level the higher node stays at the level and the lower one moves down; at the 1 uA level the lower node stays and the higher one moves up. So each sweep keeps to the side of its level that the network can reach. V1 - V2 runs from -500 to +500 mV in steps of 25 mV. `hres.sat_ratio` is the worst of the four ratios I(500 mV)/I(250 mV), both polarities at both levels, and `hres.isat_na` is the mean magnitude of the current at +-250 mV. The script prints both Q_d currents and both follower errors at every point, each gate at the dim level against VDD - 0.15 V, and fails when either gate rises above VDD - 0.15 V at any point of the sweep, or when a Q_d current or a pass device's drive moves more than 5 % from its value at V1 = V2.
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

### Mismatch

The rows carry no mismatch samples. We ran the `hres` bench with 30 samples at each corner (`signoff sim signoff/tile.toml hres --schematic --samples 30`, same commit). Every sample passed both 5 % checks.

| Figure | tt | ss | ff |
|---|---|---|---|
| hres.sat_ratio | 1.040 to 1.045 | 1.042 to 1.047 | 1.036 to 1.042 |
| hres.isat_na | 1.08 to 1.25 | 1.09 to 1.24 | 1.07 to 1.28 |
| largest drive shift (%) | 3.89 | 4.36 | 4.46 |

## Hand figures against the benches

`tests/pixel_sizing.test` (hand-bench-tt) runs the sizing script and the `photo` and `hres` benches at tt on every `make test`, and compares them with `benches/compare.tcl` and the pairs in `benches/pixel/hand_pairs.txt`.

| Figure | Hand | Bench | Difference | Tolerance |
|---|---|---|---|---|
| slope (mV a decade) | 59.56 | 62.58 | +5.1 % | 10 % |
| saturation current (nA) | 1.250 | 1.167 | -6.7 % | 15 % |

The sizing script's levels and gate voltage come from its own single-device runs and agree with the benches to within 1 mV at tt: 0.7028 against 0.7027 V at 100 pA, 0.4521 against 0.4521 V at 1 uA, and a pass gate of 0.8107 against 0.8104 V.

The tolerances are set to catch the mistakes that the review named. A slope of n U_T ln 10 with n = 1.21 gives 72.1 mV, against which the bench reads 13 % low (hand-bench-n-slope). A saturation current worked from Ib instead of Ib/2 through Q_d, 2.5 nA, is twice the design's, and the bench reads 53 % low against it (hand-bench-ib). The tests also hold the committed cells to those the script writes, and the benches' gate bias and bias currents to the size table.

## Corner crossings

`make pixel-crossings` runs the `photo` and `hres` benches on the schematic, and the sizing script, at the crossings that the specification's ranges allow and at the mixed MOS corners (benches/pixel/crossings.toml, same commit). The cells hold no resistor, capacitor or bipolar device, so the passive and bipolar corners do not apply.

| Crossing | photo.log_error_pct | photo.slope_mv_dec | hres |
|---|---|---|---|
| ss, -40 C, 1.08 V | 0.217 | 49.3 | fails: Q_d of the lower cell at the 100 pA level moves 99 % at 500 mV |
| ff, 85 C, 1.08 V | 0.441 | 73.4 | fails: the drive at the 1 uA level moves 7.0 % at 500 mV |
| ss, -40 C, 1.32 V | 0.217 | 49.3 | sat_ratio 1.035 |
| tt, 85 C, 1.08 V | 0.311 | 73.3 | sat_ratio 1.050 |
| sf, 27 C, 1.2 V | 0.241 | 62.3 | sat_ratio 1.041 |
| fs, 27 C, 1.2 V | 0.241 | 62.7 | sat_ratio 1.042 |

At ss, -40 C and 1.08 V the levels fall to 0.442 V at 100 pA and 0.245 V at 1 uA, because the load's threshold rises while its gate bias follows VDD. The sweep's low end then lies below ground, and the level at 1 uA lies 32 mV under the lowest node that the planned amplifiers allow (sizing script). At ff, 85 C and 1.08 V the levels sit high, and the high end of the sweep at the 1 uA level leaves the bias follower's range. A gate bias that follows VDD cannot serve both crossings. The bias for `vb` will come from the tile's bias cell, which must place the levels from the load's own threshold. Until then both failures stand in `signoff/pending` under `unbuilt:crossings`, and the photoreceptor's slope at -40 C misses its stretch row by 0.7 mV.

## What was run and what was left out

- Run: the `photo`, `hres` and `hres_step` benches on the schematic at tt, ss and ff; the `hres` bench with 30 mismatch samples at each corner; the crossings above; the diode run; the sizing script.
- Nothing is laid out, so nothing is extracted. The NWell junction of the photodiode is modelled only as a capacitance, estimated from another junction's card.
- `vb` and `ib` are ideal sources in the benches.
- The `hres` bench reads Q_d's current by its device names, which hold on the schematic. The extracted netlist renumbers devices, so the bench must measure that current another way once the cells are laid out.
- Follower G and the output amplifier are not designed. Only their planned input pairs enter the headroom.
