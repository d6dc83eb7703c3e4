# Column amplifier

The column readout amplifier is the single-stage transconductance amplifier of the silicon retina thesis (sections 3.9 and 4.2), with a bipolar input pair for low 1/f noise. It runs as a unity-gain follower of the selected column line into 1 pF. The input pair is `pair_npn`, four npn13G2 (Nx=1) a side, with the collectors on an sg13_lv_pmos mirror. The tail is an sg13_lv_nmos mirror of ratio 4 from a diode-connected reference fed at `ibias`, so the reference branch is part of the block and counts in the supply current.

| Port | Direction | Use |
|---|---|---|
| `inp` | input | non-inverting input, 0.9 V common mode |
| `inn` | input | inverting input, tied to `out` in the follower |
| `out` | output | drives 1 pF |
| `ibias` | input | 1.25 uA into the tail reference |
| `vdd`, `vss` | supply | 1.2 V nominal |

The amplifier is not laid out yet. Every figure below is from its schematic.

## Devices

The sizes are set in the table at the top of `blocks/colamp/sizing.tcl`, which writes `blocks/colamp/colamp.spice`.

| Device | Model | Size | Count | Current |
|---|---|---|---|---|
| input pair | npn13G2 | Nx=1 | 4 a side, plus 2 dummies | 0.625 uA each |
| load mirror | sg13_lv_pmos | W 80 um, L 2 um, 8 fingers | 2 | 2.5 uA each |
| tail reference | sg13_lv_nmos | W 4 um, L 4 um | 1 | 1.25 uA |
| tail | sg13_lv_nmos | W 4 um, L 4 um | 4 | 5 uA in all |

We chose the sizes as follows.

- The tail current is set by the crossover. 5 uA gives 97 uS of G_m at 27 C, and the supply current of 6.25 uA stays well inside 10 uA.
- The load mirror sets the gain at the slow corner, where its output device has only 0.18 V across it. We made it wide to keep it near weak inversion, so that 0.18 V still saturates it, and 2 um long for its output resistance. In a sweep at ss with 5 um fingers (a follower deck of our own run in ngspice 45 with the kit's ss models, 2026-12-23, not committed), 20 um by 2 um gave 40.2 dB, 40 um by 2 um 42.3 dB and 80 um by 2 um 44.0 dB. Doubling L to 4 um at 80 um added only 0.3 dB, because the length term is then no longer the largest, and it lowered the crossover from 8.7 to 6.7 MHz. The gate capacitance of the mirror sets its pole, which stays near 8 MHz against a 10 MHz crossover, and its pole-zero doublet keeps the phase margin above 67 deg.
- The mirror is drawn as fingers of 10 um. In a sweep of one diode-connected device at 2.5 uA, ss and 85 C (ngspice 45, not committed), single-finger sg13_lv_pmos devices wider than about 20 um came out of the kit model with a threshold of 0.5 to 0.6 V instead of 0.36 V, so no finger is that wide.
- Four devices a side hold the offset. The kit gives each npn13G2 instance a 10 % area sigma whatever its Nx, so the offset falls with the device count. Two a side miss the offset rows at ss (section Two devices a side).
- The tail devices sit at 0.15 V (ff, -40 C) to 0.32 V (ss, 85 C) of drain voltage, which is 7.6 V_T or more.

## Hand figures against the benches

The hand figures are those that `tclsh blocks/colamp/sizing.tcl` prints. The bench figures come from `signoff run signoff/colamp.toml` (signoff 1.6c) on the schematic, run on 2026-12-23 on the commit that last changed the benches or the schematic. I_b and G_m are not rows; they are printed by the same run's `tanh` bench (the asymptotes of the fit, and the slope at the origin).

| Figure | tt hand | tt bench | ss hand | ss bench | ff hand | ff bench | Limit |
|---|---|---|---|---|---|---|---|
| supply current (uA) | 6.25 | 6.19 | 6.25 | 6.35 | 6.25 | 5.94 | at most 10 |
| tail current I_b (uA) | 5.00 | 5.12 | 5.00 | 5.20 | 5.00 | 4.95 | |
| G_m (uS) | 96.7 | 92.9 | 81.0 | 78.9 | 124 | 116 | |
| gain at 1 Hz (dB) | 52.6 | 51.7 | 44.0 | 44.0 | 56.1 | 56.1 | at least 40 |
| crossover (MHz) | 10.9 | 9.81 | 9.16 | 8.47 | 14.1 | 11.9 | at least 5 |
| phase margin (deg) | 70.5 | 68.4 | 70.5 | 69.1 | 70.5 | 67.8 | at least 60 |
| input noise (uV rms) | 107 | 103 | 117 | 113 | 94.2 | 89.2 | at most 150 |
| offset sigma (mV) | 1.84 | 1.76 | 2.19 | 2.12 | 1.43 | 1.34 | at most 3 |
| offset mean +- 3 sigma (mV) | | -5.37 to 5.17 | | -6.87 to 5.83 | | -3.89 to 4.17 | within +-9 |

The offset figures are over 30 mismatch samples at each corner. The hand sigma counts the pair (V_T x 0.1 x sqrt(2/4)) and the mirror's threshold and current-factor mismatch from the kit's mismatch cards. The hand crossover is G_m/(2 pi C_L) with the mirror doublet (1 + s/2p)/(1 + s/p). Without the doublet it would be 15.4, 12.9 and 19.8 MHz. The mirror pole p uses a gate capacitance of C_ox W L (n - 1)/n, the weak-inversion value, and came to 7.8, 6.6 and 10.1 MHz. The noise estimate is sqrt(gamma kT/C_L), with gamma = 2.76 (one for the pair, one for the mirror, and 0.76 for the tail and its reference, which reach the output above the mirror pole).

`tests/colamp_hand.test` (hand-schematic-tt) repeats the typical column on every `make test`, and fails when a pair of figures differs by more than 30 %, or when a figure is missing or not a number.

The benches' own arithmetic is tested on an ideal stand-in for the amplifier (`tests/cases/colamp_ideal.spice`, `tests/colamp_benches.test`), whose figures are known by calculation: a two-pole loop, a diode noise source with a 10 kHz flicker corner, a tanh output stage, and a fixed supply draw and supply coupling. Every figure of `op`, `loop`, `noise`, `psrr`, `cmrr` and `tanh` lies within 2 % of its calculated value there, and the slew bench is run with the slower edge rising and then falling.

The stretch rows, from the same run:

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| PSRR at 1 kHz (dB) | 54.6 | 46.8 | 57.4 | at least 40 |
| CMRR at 1 kHz (dB) | 92.3 | 84.8 | 104 | at least 50 |
| slew rate, slower edge (V/us) | 3.13 | 3.00 | 3.12 | at least 2 |
| 1/f corner (kHz) | 6.27 | 5.97 | 6.72 | at most 100 |
| tanh fit, largest error (% of I_b) | 3.51 | 3.42 | 3.97 | at most 10 |
| transient noise ratio | 0.941 | 1.01 | 0.985 | 0.8 to 1.25 |

The slew rate is measured on 200 mV steps between 0.8 and 1.0 V, which are too small to slew the whole way, so it stays under I_b/C_L = 5 V/us. The falling edge is the slower one. The tanh fit lies within 4 % of I_b tanh(dV/2V_T) and is 4.4 % under tanh(1) at dV = 2 V_T at tt (0.728 against 0.762). The transient noise case drives the follower with a `trnoise` source in series with `inp`. Its white and 1/f levels come from a fit of white + K/f to the `.noise` input density from 667 Hz to 60 kHz, and the deck compares the rms in a 2 to 20 kHz band (two poles at each edge, 10 ms after 0.5 ms of settling) with the `.noise` integral through the same filter. The source's scaling was checked against an RC filter and a band-pass of known noise bandwidth (scratch decks, not committed). `trnoise` does not repeat from a seed, so the ratio moves from run to run, by 3.3 % (one sigma) over 42 runs at tt while the bench was written.

The open-loop input noise integrated to 100 MHz (`noise.vn_open_uv`, not a row) is 331, 398 and 256 uV. The bench integrates both noise spectra itself, each step as a power law, because ngspice's `inoise_total` read 4 % high in rms on a flat input density (the stand-in test below).

## Gain at the slow corner

At ss, 85 C and 1.08 V the output conductance has four terms (R10), which the sizing script prints in uS.

| Term | Hand (uS) |
|---|---|
| pmos weak-inversion term at 0.18 V, (I/V_T) e^(-V_DS/V_T) | 0.238 |
| pmos length term, I/(8.5 V/um x L) | 0.147 |
| base load of `inn`, G_m/(2 beta) | 0.113 |
| npn Early term, I/189 V | 0.013 |

G_m is 81 uS, so the hand gain is 44.0 dB, and the bench gives 43.96 dB. Only the length term depends on L. A schematic run with the mirror L at 1 um (sizes otherwise as above, not committed) gave 42.98 dB at ss, so halving L leaves the gain above 40 dB.

## Headroom and the HBT operating point

The kit validates the npn13G2 model for Vbe from 0.65 to 0.96 V and Vce from 0.4 to 2.0 V. The operating points below are from the `op` bench of the same run and of `make colamp-side2`. The inn side has its collector at `out`, so its Vce equals its Vbe.

| Corner | Variant | Vbe (V) | Vce, inp side (V) | Vce, inn side (V) | tail drain (V) | mirror output V_SD (V) |
|---|---|---|---|---|---|---|
| tt | 4 a side, 0.625 uA | 0.653 | 0.619 | 0.653 | 0.247 | 0.300 |
| ss | 4 a side, 0.625 uA | 0.577 | 0.421 | 0.577 | 0.323 | 0.180 |
| ff | 4 a side, 0.625 uA | 0.741 | 0.836 | 0.741 | 0.159 | 0.420 |
| tt | 2 a side, 1.25 uA | 0.671 | 0.638 | 0.671 | 0.229 | 0.300 |
| ss | 2 a side, 1.25 uA | 0.599 | 0.443 | 0.599 | 0.301 | 0.180 |
| ff | 2 a side, 1.25 uA | 0.755 | 0.850 | 0.755 | 0.145 | 0.420 |

At ss both variants run below the validated Vbe, by 73 mV with four a side and by 51 mV with two. Vce stays inside the range at every corner. The offset and noise figures at ss therefore rest on the model outside its validated range.

## Two devices a side

`make colamp-side2` writes the variant's schematic with `sizing.tcl -side 2` (the same tail, so 1.25 uA a device) and runs the `op`, `offset` and `noise` benches on it at tt, ss and ff, 30 samples a corner. The figures are from that run on 2026-12-23, on the commit that last changed the benches or the schematic.

| Figure | Corner | 4 a side | 2 a side | 2 a side, hand |
|---|---|---|---|---|
| offset sigma (mV) | tt | 1.76 | 2.68 | 2.59 |
| | ss | 2.12 | 3.22 | 3.09 |
| | ff | 1.34 | 2.06 | 2.02 |
| offset mean +- 3 sigma (mV) | tt | -5.37 to 5.17 | -8.92 to 7.16 | |
| | ss | -6.87 to 5.83 | -11.1 to 8.21 | |
| | ff | -3.89 to 4.17 | -6.66 to 5.71 | |
| input noise (uV rms) | tt | 103 | 103 | |
| | ss | 113 | 113 | |
| | ff | 89.2 | 89.5 | |

The offset scales with one over the square root of the device count, as the kit's per-instance mismatch predicts, and two a side miss both offset rows at ss. The noise does not depend on the device count, because sqrt(gamma kT/C_L) holds for any bias. Moving the devices closer to the validated range therefore costs the offset rows and buys nothing in noise, and we kept four a side.

## What was run and what was not

- Run: every bench of `signoff/colamp.toml` on the schematic at tt, ss and ff, the offset rows with 30 samples at each corner; the variant run above; the sizing script.
- Not run: anything after extraction, because there is no layout yet. The wiring capacitance on the mirror node will lower the mirror pole and the phase margin.
- Not run as a set: the corner crossings (sf, fs and the mixed temperature and supply points), which stay in `signoff/pending` as `unbuilt:crossings`. Two crossings were probed with `signoff sim signoff/colamp.toml op loop --schematic` and `--at` on 2026-12-23. At ss, -40 C and 1.08 V the supply current was 5.72 uA, the gain 48.0 dB, the crossover 11.3 MHz and the margin 68.5 deg, so the tail does not collapse there. At ff, 85 C and 1.08 V they were 6.55 uA, 45.9 dB, 8.79 MHz and 69.0 deg.
- Not run: the faults of the amplifier, which need its layout.
- The hand model takes the pmos slope factor (1.35) and its Early voltage per um of L (8.5 V/um) as fixed values, the latter read off the diode-connected device of this design in the kit model. Its beta comes from the VBIC card's ideal and non-ideal base currents, without self-heating, and runs higher than the model's (358 against about 280 at ss).
