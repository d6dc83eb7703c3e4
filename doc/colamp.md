# Column amplifier

The column readout amplifier is the single-stage transconductance amplifier of the silicon retina thesis (sections 3.9 and 4.2), with a bipolar input pair for low 1/f noise. It runs as a unity-gain follower of the selected column line into 1 pF. The input pair is `pair_npn`, four npn13G2 (Nx=1) a side, with the collectors on an sg13_lv_pmos mirror. The tail is an sg13_lv_nmos mirror of ratio 4 from a diode-connected reference fed at `ibias`, so the reference branch is part of the block and counts in the supply current.

| Port | Direction | Use |
|---|---|---|
| `inp` | input | non-inverting input, 0.9 V common mode |
| `inn` | input | inverting input, tied to `out` in the follower |
| `out` | output | drives 1 pF |
| `ibias` | input | 1.25 uA into the tail reference |
| `vdd`, `vss` | supply | 1.2 V nominal |

The amplifier is laid out whole by `hop::block colamp` and signed off after extraction at tt, ss and ff. Every binding row is met there (section Extracted against schematic).

## Devices

The sizes are set in the table at the top of `blocks/colamp/sizing.tcl`, which prints them beside its hand figures. The drawn cells take them from their scripts, and `tests/mirror_sizes.test` holds the mirrors to the table.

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

The hand figures are those that `tclsh blocks/colamp/sizing.tcl` prints. The bench figures come from `signoff sim signoff/colamp.toml --schematic` (signoff 1.6c) with every bench at tt, ss and ff, run on 2026-12-24 on commit a9f0a2e, whose schematic names the drawn mirror cells. I_b and G_m are not rows; they are printed by the same run's `tanh` bench (the asymptotes of the fit, and the slope at the origin).

| Figure | tt hand | tt bench | ss hand | ss bench | ff hand | ff bench | Limit |
|---|---|---|---|---|---|---|---|
| supply current (uA) | 6.25 | 6.17 | 6.25 | 6.32 | 6.25 | 5.92 | at most 10 |
| tail current I_b (uA) | 5.00 | 5.09 | 5.00 | 5.17 | 5.00 | 4.93 | |
| G_m (uS) | 96.7 | 92.5 | 81.0 | 78.6 | 124 | 115 | |
| gain at 1 Hz (dB) | 52.6 | 51.7 | 44.0 | 44.0 | 56.1 | 56.1 | at least 40 |
| crossover (MHz) | 10.9 | 9.76 | 9.16 | 8.42 | 14.1 | 11.8 | at least 5 |
| phase margin (deg) | 70.5 | 68.4 | 70.5 | 69.1 | 70.5 | 67.8 | at least 60 |
| input noise (uV rms) | 107 | 103 | 117 | 113 | 94.2 | 89.1 | at most 150 |
| offset sigma (mV) | 1.84 | 1.81 | 2.19 | 2.17 | 1.43 | 1.40 | at most 3 |
| offset mean +- 3 sigma (mV) | | -5.53 to 5.36 | | -7.02 to 6.02 | | -4.05 to 4.36 | within +-9 |

The offset figures are over 30 mismatch samples at each corner. The hand sigma counts the pair (V_T x 0.1 x sqrt(2/4)) and the mirror's threshold and current-factor mismatch from the kit's mismatch cards. The hand crossover is G_m/(2 pi C_L) with the mirror doublet (1 + s/2p)/(1 + s/p). Without the doublet it would be 15.4, 12.9 and 19.8 MHz. The mirror pole p uses a gate capacitance of C_ox W L (n - 1)/n, the weak-inversion value, and came to 7.8, 6.6 and 10.1 MHz. The noise estimate is sqrt(gamma kT/C_L), with gamma = 2.76 (one for the pair, one for the mirror, and 0.76 for the tail and its reference, which reach the output above the mirror pole).

`tests/colamp_hand.test` (hand-schematic-tt) repeats the typical column on every `make test`, and fails when a pair of figures differs by more than 30 %, or when a figure is missing or not a number.

The benches' own arithmetic is tested on an ideal stand-in for the amplifier (`tests/cases/colamp_ideal.spice`, `tests/colamp_benches.test`), whose figures are known by calculation: a two-pole loop, a diode noise source with a 10 kHz flicker corner, a tanh output stage, and a fixed supply draw and supply coupling. Every figure of `op`, `loop`, `noise`, `psrr`, `cmrr` and `tanh` lies within 2 % of its calculated value there, and the slew bench is run with the slower edge rising and then falling.

## Layout

![colamp layout](colamp.png)

The picture is made from `build/gds/colamp.gds` by `make doc/colamp.png` (klayout/render.py with the kit's layer colours). The block is 76.5 um by 57.7 um, 4416 um2, and holds its three cells as instances on one vertical axis:

| Instance | Cell | Place |
|---|---|---|
| `xload` | `mirror_pmos`, common centroid with its ntap ring | top |
| `xpair` | `pair_npn`, ABBAABBA inside a ptap ring and a closed ntap ring on `vdd` | middle |
| `xtail` | `mirror_nmos`, 1:4 common centroid with its ptap ring | bottom |

- The collector strap of side A (`ca`) leaves its left end and that of side B (`out`) its right end, each by a Metal2 leg 1 um outside the strap up to the load mirror. Side B lies 0.6 um above side A, and lands on the output strap that lies 0.6 um above the diode strap, so both sides have the same wire length and two Via2 each.
- The emitter strap is fed from both ends by Metal2 legs 1 um outside the pair, which land on both ends of the tail mirror's upper output strap.
- `inp` and `inn` leave the base straps on Metal3 to the left and right edges, 14.65 um each. `out` leaves on the right edge and `ibias` on the left edge, both on Metal3.
- `vdd` and `vss` are Metal1 rails of 1.5 um over the outer bands of the load mirror's and the tail mirror's rings. Metal4 straps 1 um wide join them to the pair's ntap and ptap rings at both sides.
- Nothing but the pair's own metal lies over the HBTs, and the ntap ring's NWell keeps 2.17 um from every TRANS region, against the 1.21 um of npnG2.d (section Faults).

### Mirrored wiring

The block's own wiring is drawn about the pair's axis, at x = 30.150 um, and the drawing declares what departs from the mirror image. `hop::block` writes the declarations to `build/colamp.symmetry`, and `make check-symmetry` (`klayout/rules/symmetry.py`) measures the layout against them. DRC and LVS cannot see this part of the design: with a single shape deleted from the top cell, the only Via1 of one of the two stacks that tie the pair's ptap ring to `vss`, or the Via2 at the foot of one of the two emitter feeds, every net stays the same and both pass, while the ring is tied on one side or the strap fed from one end.

| Declared | Kind | Reason |
|---|---|---|
| `load_outline` | departure, instance `xload` at (16.660, 11.390) | the out straps of the load mirror's two rows join past the right end of its rows, so its straps are centred on the axis and its outline lies 0.155 um left of it |
| `out`, `ibias` | departures, one Metal3 wire each | they leave on the right and the left edge |
| `collector_legs` | equal routes, sides a and b | side B's 0.6 um step, Metal2 16.750 um, Metal3 13.010 um and two Via2 a side |
| `base_wires` | equal routes, sides a and b | the base straps have the same step, Metal3 14.950 um a side (0.3 um of it over the strap) |

The check takes the shapes of the top cell on Cont, Metal1 to Metal5 and Via1 to Via4, merged per layer, and the instances. Outside the declared shapes every part of every layer must have its mirror image on the same layer, and every instance an instance of the same cell whose outline is its own mirrored. A declared departure must be drawn where it is declared and must have no image, so a departure that is removed, moved or given an image fails the check. The two sides of an equal route must have the same length (the longer side of each merged piece) and area on every metal, and the same number of cuts on every cut layer. On the built colamp of commit ebcde7d it passes, with 56 merged shapes and 3 instances that have their images, 3 departures held and both equal routes alike. The drawing itself was not changed for the check: a flat XOR of every layer of the built colamp against the one built from commit 5d6fc4e is empty. Its tests (`tests/test_symmetry.py`) write changed copies of the built layout and find each of the following: both deletions above, the Metal1 pad of a ptap stack deleted (which also passes DRC and LVS), a Metal4 strap or the tail mirror moved by one 5 nm step, the load mirror moved off its declared place, the `ibias` wire removed or given an image, an extra Via2 on either collector leg, and either leg one step longer or wider than the other.

The check leaves these out:

- the wiring inside the instances, which the primitives' own layouts and the guard ring check cover,
- a shape that lies inside other metal of its layer in the top cell, because the layers are merged first,
- the orientation of an instance that is its own image, of which only the outline is compared,
- labels and pin shapes,
- a pair of mirrored shapes deleted together, such as both ptap stack vias, which leaves the wiring symmetric and is seen only if DRC or LVS sees it.

Extraction (`signoff run`, parasitics "c") finds 174 fF of wiring. The largest couplings are 46 fF from `ca` to `vdd`, 20 fF from `ca` to `out`, where the load mirror's diode and output straps run side by side, and 7.2 fF from `inp` to `inn`, where the two base straps do. In the follower `inn` carries the output, so the last one is bootstrapped.

## Extracted against schematic

Every row at each corner on the schematic (`signoff sim signoff/colamp.toml --schematic`, all benches) and after extraction (`signoff run signoff/colamp.toml`, SIGNOFF PASS), both run on 2026-12-24 on commit a9f0a2e. The offset rows use 30 mismatch samples at each corner. The last six rows are stretch rows.

| Row | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted | Limit |
|---|---|---|---|---|---|---|---|
| supply current (uA) | 6.17 | 6.17 | 6.32 | 6.32 | 5.92 | 5.92 | at most 10 |
| DC gain (dB) | 51.7 | 51.7 | 44.0 | 44.0 | 56.1 | 56.1 | at least 40 |
| unity-gain frequency (MHz) | 9.76 | 9.36 | 8.42 | 8.07 | 11.8 | 11.3 | at least 5 |
| phase margin (deg) | 68.4 | 69.3 | 69.1 | 69.9 | 67.8 | 68.7 | at least 60 |
| input noise (uV rms) | 103 | 100 | 113 | 110 | 89.1 | 86.9 | at most 150 |
| offset sigma (mV) | 1.81 | 1.81 | 2.17 | 2.17 | 1.40 | 1.39 | at most 3 |
| offset mean +- 3 sigma (mV) | -5.53 to 5.36 | -5.54 to 5.30 | -7.02 to 6.02 | -7.05 to 5.97 | -4.05 to 4.36 | -4.04 to 4.28 | within +-9 |
| PSRR at 1 kHz (dB) | 54.6 | 54.6 | 46.8 | 46.8 | 57.4 | 57.4 | at least 40 |
| CMRR at 1 kHz (dB) | 92.4 | 92.4 | 84.8 | 84.8 | 104 | 104 | at least 50 |
| slew rate, slower edge (V/us) | 3.11 | 2.85 | 2.99 | 2.74 | 3.10 | 2.84 | at least 2 |
| 1/f corner (kHz) | 6.25 | 6.25 | 5.95 | 5.95 | 6.70 | 6.70 | at most 100 |
| tanh fit, largest error (% of I_b) | 3.49 | 3.49 | 3.41 | 3.41 | 3.92 | 3.92 | at most 10 |
| transient noise ratio | 0.969 | 1.06 | 0.986 | 0.972 | 0.968 | 1.05 | 0.8 to 1.25 |

Extraction lowers the crossover by 4 % and the slew rate by 8 %, and raises the phase margin by about 0.9 deg. About 31 fF of wiring loads `out` (20 fF of it through `ca`) on top of the 1 pF, and the drain and collector areas of the drawn devices add to it. The smallest margins after extraction are those of the schematic: the gain at ss (3.97 dB), the offset spread at ss (1.95 mV) and the phase margin (8.7 deg at ff).

The slew rate is measured on 200 mV steps between 0.8 and 1.0 V, which are too small to slew the whole way, so it stays under I_b/C_L = 5 V/us. The falling edge is the slower one. The tanh fit lies within 4 % of I_b tanh(dV/2V_T) and is 4.4 % under tanh(1) at dV = 2 V_T at tt (0.728 against 0.762). The transient noise case drives the follower with a `trnoise` source in series with `inp`. Its white and 1/f levels come from a fit of white + K/f to the `.noise` input density from 667 Hz to 60 kHz, and the deck compares the rms in a 2 to 20 kHz band (two poles at each edge, 10 ms after 0.5 ms of settling) with the `.noise` integral through the same filter. The source's scaling was checked against an RC filter and a band-pass of known noise bandwidth (scratch decks, not committed). `trnoise` does not repeat from a seed, so the ratio moves from run to run, by 3.3 % (one sigma) over 42 runs at tt while the bench was written.

The open-loop input noise integrated to 100 MHz (`noise.vn_open_uv`, not a row) is 332, 400 and 257 uV on the schematic and 339, 410 and 261 uV after extraction. The bench integrates both noise spectra itself, each step as a power law, because ngspice's `inoise_total` read 4 % high in rms on a flat input density (the stand-in test below).

## Gain at the slow corner

At ss, 85 C and 1.08 V the output conductance has four terms (R10), which the sizing script prints in uS.

| Term | Hand (uS) |
|---|---|
| pmos weak-inversion term at 0.18 V, (I/V_T) e^(-V_DS/V_T) | 0.238 |
| pmos length term, I/(8.5 V/um x L) | 0.147 |
| base load of `inn`, G_m/(2 beta) | 0.113 |
| npn Early term, I/189 V | 0.013 |

G_m is 81 uS, so the hand gain is 44.0 dB, and the bench gives 43.97 dB on the schematic and after extraction. Only the length term depends on L. Doubling it alone gives 41.8 dB by hand, and the extracted layout with the mirror at L 1 um (the fault `mirror_l_halved`, section Faults) gives 42.99 dB at ss, so halving L leaves the gain above 40 dB. The hand length term takes the Early voltage per um that was read off the device at L 2 um, which need not hold at 1 um.

## Headroom and the HBT operating point

The kit validates the npn13G2 model for Vbe from 0.65 to 0.96 V and Vce from 0.4 to 2.0 V. The operating points below are from the `op` bench of the schematic run above and of `make colamp-side2`. The inn side has its collector at `out`, so its Vce equals its Vbe.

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

`make colamp-side2` writes the variant's schematic with `sizing.tcl -side 2` (the same tail, so 1.25 uA a device, and the same mirror cells) and runs the `op`, `offset` and `noise` benches on it at tt, ss and ff, 30 samples a corner. The figures are from that run on 2026-12-24 on commit a9f0a2e, and the four-a-side column from the schematic run of the same commit.

| Figure | Corner | 4 a side | 2 a side | 2 a side, hand |
|---|---|---|---|---|
| offset sigma (mV) | tt | 1.81 | 2.71 | 2.59 |
| | ss | 2.17 | 3.25 | 3.09 |
| | ff | 1.40 | 2.09 | 2.02 |
| offset mean +- 3 sigma (mV) | tt | -5.53 to 5.36 | -9.00 to 7.27 | |
| | ss | -7.02 to 6.02 | -11.2 to 8.32 | |
| | ff | -4.05 to 4.36 | -6.73 to 5.82 | |
| input noise (uV rms) | tt | 103 | 103 | |
| | ss | 113 | 113 | |
| | ff | 89.1 | 89.4 | |

The offset scales with one over the square root of the device count, as the kit's per-instance mismatch predicts, and two a side miss both offset rows at ss. The noise does not depend on the device count, because sqrt(gamma kT/C_L) holds for any bias. Moving the devices closer to the validated range therefore costs the offset rows and buys nothing in noise, and we kept four a side.

## Corner crossings

`make colamp-crossings` runs the `op`, `loop` and `offset` benches once, without mismatch, on the extracted netlist at the crossings that the specification's ranges allow, and at the mixed MOS corners sf and fs, against the same limits (benches/colamp/crossings.toml). The figures are from that run on 2026-12-24, on the layout of commit a9f0a2e.

| Crossing | Process | Supply (V) | Temperature (C) | Passives and HBT | Supply current (uA) | Gain (dB) | Crossover (MHz) | Phase margin (deg) | Offset (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss | 1.08 | -40 | slow | 5.70 | 48.0 | 10.8 | 69.3 | -0.51 |
| ff_hot_low | ff | 1.08 | 85 | fast | 6.53 | 45.9 | 8.39 | 69.8 | -0.24 |
| tt_slow_passives | tt | 1.2 | 27 | slow | 6.15 | 50.0 | 9.30 | 69.3 | -0.13 |
| tt_fast_passives | tt | 1.2 | 27 | fast | 6.19 | 52.9 | 9.41 | 69.3 | -0.08 |
| sf | sf | 1.2 | 27 | typical | 6.12 | 51.8 | 9.28 | 69.3 | -0.06 |
| fs | fs | 1.2 | 27 | typical | 6.21 | 51.6 | 9.44 | 69.2 | -0.14 |

The tail does not collapse at ss and -40 C, where its drain sits at 0.149 V, and the gain is lowest at ff, 85 C and 1.08 V, 5.9 dB above the limit.

## Faults

Five faults of the specification are planted on the laid-out amplifier. Each is a patch under `tests/faults/` that `signoff run` applies to a copy of the project, followed by `make colamp-alone`, which draws the block again without the primitives' own rules. The figures are from `signoff run signoff/colamp.toml` on commit 007c441.

| Fault | Planted as | Must fail | Result |
|---|---|---|---|
| `mirror_l_halved` | `mirror_pmos` at L 1 um instead of 2 um, layout and netlist | `spec:dc_gain` | not caught, 42.99 dB at ss |
| `emitter_finger_dropped` | the first device of side A left out of `pair_npn` (BBAABBA), layout and netlist | `spec:offset_spread` | caught, -17.55 mV at ss against the limit of -9 mV |
| `mirror_gate_shorted` | a Metal1 wire from the load mirror's lower gate strap to the left side of its ring, layout only | `lvs` | caught, `ca` shorted to `vdd` |
| `hbt_spacing_narrowed` | the ntap ring round `pair_npn` with its NWell 1.0 um from the TRANS regions | `drc` item npnG2.d.NWell | caught, 22 markers |
| `guard_ring_opened` | the ntap ring round `pair_npn` drawn without `-closed` | `make check-guard` | caught, all 20 devices of the two layouts fail and the ring of `pair_npn` is named |

The load mirror's length is not the largest term of the output conductance at ss (section Gain at the slow corner), so halving it costs only 1 dB of gain. The fault stays in `signoff/colamp.toml` and stands in `signoff/pending` as a miss with these figures, because a design is not weakened to catch a fault. With the fault the gain is 50.73, 42.99 and 54.90 dB at tt, ss and ff, against 51.7, 43.97 and 56.1 dB for the design.

With a device of side A dropped, the three devices of `inp` carry the current of the four of `inn`, and the follower settles with an offset of U_T ln(4/3) by hand. The same run's samples (30 a corner, mean of the output minus the input) agree within 11 %:

| Corner | Hand (mV) | Mean of the samples (mV) | Sigma (mV) |
|---|---|---|---|
| tt, 27 C | -7.44 | -7.89 | 2.13 |
| ss, 85 C | -8.88 | -9.87 | 2.56 |
| ff, -40 C | -5.78 | -5.85 | 1.63 |

In `pair_npn` the ptap ring lies between the devices and the ntap ring, and the ntap ring's NWell stands 2.17 um from the nearest TRANS region (a KLayout separation check of the two layers on `build/gds/pair_npn.gds` of commit e920dfe, not committed). An ntap ring nearer than the 1.21 um of npnG2.d must therefore overlap the ptap ring, and the fault's DRC run also reports NW.f, npnG2.d.nBuLay, Cnt.b and Cnt.g2. The fault names the item npnG2.d.NWell, so a run that failed only on the others would not count as a catch.

The guard ring check (`klayout/rules/guard_ring.py`, run by `make check-guard` over every GDS in `build/gds`) finds each npn13G2 by its TRANS shapes and passes only when each sits in the hole of a ring of n+ Activ in NWell that is closed in Activ and in Metal1, has a contact within 2.0 um of every point and carries exactly one labelled net. The n+ Activ is Activ outside pSD and nSD.block, as the kit's LVS derives it, because the kit's ntap1 draws no nSD. On the built layouts it passes all ten devices of `pair_npn` and of `colamp`, each in the closed ntap ring of `pair_npn` on `vdd`.

## Latch-up and wide-line spacing

We measure LU.b and the wide-line spacing rules with scripts of our own (`make check-rules`, README section Building and testing), besides the kit's deck that `signoff` runs. On `build/gds/colamp.gds` of commit bbcd5ae:

| Figure | colamp | Limit |
|---|---|---|
| LU.b, farthest point of N+ Activ in PWell from a tied ptap | 2.820 um, at (0.925, 0.980), in `pair_npn` | at most 20 um |
| Metal1, least space beside a wide line (M1.e) | 0.925 um, margin +0.705 um | at least 0.22 um |
| Metal2 to Metal5, TopMetal2 | not triggered | |

The block has 24 N+ areas and two tied ptaps, the ptap rings of `pair_npn` and `mirror_nmos`. The farthest point lies in the collector contact Activ of the first HBT. The HBT's own pSD Activ ring round it has no contact and is not counted as a tie, so the distance is taken to the pair's ptap ring. The Metal1 figure is the space between the 0.7 um Metal1 of the first HBT (the dummy at the left end) and a 0.3 um Metal1 line of `pair_npn` beside it, the same as in `pair_npn` alone. No other layer has a line over its width limit with a neighbour within 1 um of the rule's space over a parallel run above the rule's, so the script reports those rules as not triggered.

## What was run and what was not

- Run: every bench of `signoff/colamp.toml` after extraction and on the schematic at tt, ss and ff, the offset rows with 30 samples at each corner; the crossings above; the variant run above; the sizing script.
- Run: the five faults of the amplifier, with the full run above.
- Run: `make check-symmetry` on the built layout of commit ebcde7d (section Mirrored wiring).
- Run: `make check-rules` (LU.b and wide-line spacing) and `make check-guard` on the built layout. The block passes both scripts and the kit's deck in the drc check of `signoff`. The deck and the scripts were compared rule by rule on test layouts (`make rules-kit-deck`, doc/design_review.rst).
- The offset at the crossings is one nominal point each, without mismatch samples.
- The hand model takes the pmos slope factor (1.35) and its Early voltage per um of L (8.5 V/um) as fixed values, the latter read off the diode-connected device of this design in the kit model. Its beta comes from the VBIC card's ideal and non-ideal base currents, without self-heating, and runs higher than the model's (358 against about 280 at ss).
