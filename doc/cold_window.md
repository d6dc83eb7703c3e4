# The hres cell at the corner crossings

## The hres cell's window at ss, -40 C and 1.08 V

The bias follower of `hres` holds `x` at the network node, and Q_d, whose source is `x`, puts the gate `vg` of the pass devices one gate step above the node. The `hres` bench sweeps a node 0.5 V below the 100 pA level and 0.5 V above the 1 uA level, so the cell must work over a node span of 1 V less the photoreceptor's swing. The sizing script judges the low end against the follower's lowest input (`low_bias_v`, its tail at 4 U_T) and the high end against Q_d's gate at VDD - 4 U_T. With `tilebias`, both ends are short at ss, -40 C and 1.08 V (`ss_cold`), by 0.147 and 0.1705 V, and the bench's bias checks fail there.

We made three attempts from the size table to widen the window at `ss_cold`, and one side run that moves the `tilebias` divider. None of them mends `ss_cold`. The changes that gained at the top of the sweep at -40 C lost at the bottom of the sweep at 85 C and 1.08 V, where the `ss` corner of the specification sits.

### Runs

Each attempt is a commit on branch `coldwindow`, and the next commit reverts it, so the branch ends with the design of 30b06b2. Every run was made with the same commands:

- `tclsh blocks/pixel/sizing.tcl -work DIR` (tt, ss, ff) and `tclsh blocks/pixel/sizing.tcl -limits benches/pixel/crossings.toml -work DIR`
- `make build/lvs/tile.spice build/gds/hres.gds`
- `signoff sim benches/pixel/crossings.toml photo hres --schematic --corner ss_cold,ff_hot_low,ss_cold_high,tt_hot_low,sf,fs --samples 0 --out DIR`
- `signoff sim signoff/tile.toml photo hres --schematic --corner tt,ss,ff --samples 0 --out DIR`

The corners tt, ss and ff are those of `signoff/tile.limits.toml` (ss at 85 C and 1.08 V, ff at -40 C and 1.32 V), and the crossings those of `benches/pixel/crossings.toml`.

| Run | Commit | Change |
|---|---|---|
| design | 30b06b2 | none |
| attempt 1 | c7f942a | the follower input pair of `hres` four times wider, as a size of its own (`bias_input`, W 32 um by L 2 um under W 64 um by L 1 um in 8 fingers). Follower G, the output amplifier and `tilebias` keep `input`. |
| attempt 2 | cf34e74 | the units of Q_d and the pass devices four times wider (`unit`, W 16 um under W 64 um in 8 fingers, both L 1 um), and the bench's Q_d replica with them |
| attempt 3 | ebceb2f | attempts 1 and 2 together |
| side run | aea4abd | the `tilebias` divider at 15 units above the level and 12 below, which puts the level at 12/27 of VDD and 40 mV lower at 1.08 V |

The bench reads Q_d through a replica of one unit whose sizes are written in `benches/pixel/hres.sp`, and no test holds them to `unit`, so attempt 2 changes the bench as well.

Attempt 3 leaves the two hand margins at `ss_cold` within 13 mV of each other, so a divider that splits them would move the levels by about 6 mV, and we did not use one there.

### Hand figures

Sizing script, in V, as printed.

| Run | Figure | ss_cold | tt | ss | ff |
|---|---|---|---|---|---|
| design | window_v | 0.4473 | 0.7941 | 0.7251 | 0.8478 |
| | sweep_low_margin_v | -0.147 | 0.0333 | 0.004047 | 0.05113 |
| | sweep_high_margin_v | -0.1705 | 0.03161 | 0.01446 | 0.03835 |
| | gate_margin_v | 0.09429 | 0.2608 | 0.2211 | 0.2967 |
| attempt 1 | window_v | 0.5025 | 0.8626 | 0.8027 | 0.9053 |
| | sweep_low_margin_v | -0.09176 | 0.1018 | 0.0816 | 0.1087 |
| | sweep_high_margin_v | -0.1705 | 0.03161 | 0.01446 | 0.03835 |
| | gate_margin_v | 0.09429 | 0.2608 | 0.2211 | 0.2967 |
| attempt 2 | window_v | 0.5128 | 0.8679 | 0.808 | 0.9111 |
| | sweep_low_margin_v | -0.147 | 0.0333 | 0.004047 | 0.05113 |
| | sweep_high_margin_v | -0.1052 | 0.1055 | 0.09723 | 0.1019 |
| | gate_margin_v | 0.1598 | 0.3346 | 0.3039 | 0.3599 |
| attempt 3 | window_v | 0.568 | 0.9364 | 0.8855 | 0.9686 |
| | sweep_low_margin_v | -0.09176 | 0.1018 | 0.0816 | 0.1087 |
| | sweep_high_margin_v | -0.1052 | 0.1055 | 0.09723 | 0.1019 |
| | gate_margin_v | 0.1598 | 0.3346 | 0.3039 | 0.3599 |
| side run | window_v | 0.4516 | 0.799 | 0.7299 | 0.8527 |
| | sweep_low_margin_v | -0.1869 | -0.01088 | -0.03561 | 0.002484 |
| | sweep_high_margin_v | -0.1264 | 0.08081 | 0.05932 | 0.09177 |
| | gate_margin_v | 0.1384 | 0.3099 | 0.2655 | 0.3502 |

The sum of the two sweep margins at `ss_cold` is -0.3175 V for the design, -0.26226 for attempt 1, -0.2522 for attempt 2, -0.19696 for attempt 3 and -0.3133 for the side run. Attempt 1 lowers `low_bias_v` at `ss_cold` from 0.2499 to 0.1947 V, and attempt 2 lowers Q_d's gate step there from 0.2328 to 0.1673 V. Attempts 1 and 3 bring `window_v` above 0.5 V, but that figure takes its top from the gate limit at the dim level and not from the top of the sweep, so it passes while both sweep margins still fail.

### Bench figures

`hres` bench on the schematic. A figure in parentheses was not printed by the bench, whose script stops at the failed check before its ratios. It comes from `benches/pixel/hres_figures.py` run on the same run's `hres.txt` with `SHIFT_PCT` set to infinity, which gives the bench's own figures exactly wherever the bench passes.

| Run | Figure | ss_cold | tt | ss | ff |
|---|---|---|---|---|---|
| design | qd_shift_pct | 1.91841 | 1.10143 | 2.94742 | 0.918368 |
| | drive_shift_pct | 98.3498 | 1.33024 | 2.21004 | 2.02438 |
| | sat_ratio | (1.02674) | 1.04067 | 1.04313 | 1.03759 |
| | isat_na | (1.18139) | 1.16609 | 1.15974 | 1.17302 |
| attempt 1 | qd_shift_pct | 1.93134 | 1.30009 | 3.00526 | 1.42508 |
| | drive_shift_pct | 98.3611 | 1.35213 | 3.52341 | 1.66816 |
| | sat_ratio | (1.02665) | 1.04067 | 1.0431 | 1.03632 |
| | isat_na | (1.18138) | 1.16537 | 1.15957 | 1.17114 |
| attempt 2 | qd_shift_pct | 1.89558 | 1.09319 | 2.60771 | 0.914843 |
| | drive_shift_pct | 76.6902 | 4.60867 | 24.107 | 8.02821 |
| | sat_ratio | (1.09086) | 1.0944 | (1.27954) | (1.12555) |
| | isat_na | (1.08419) | 1.10482 | (1.11286) | (1.09428) |
| attempt 3 | qd_shift_pct | 1.9252 | 1.29067 | 2.66491 | 1.41749 |
| | drive_shift_pct | 77.6429 | 4.38848 | 24.1863 | 7.45288 |
| | sat_ratio | (1.09047) | 1.0925 | (1.2797) | (1.12109) |
| | isat_na | (1.08427) | 1.10415 | (1.11271) | (1.09258) |
| side run | qd_shift_pct | 7.20476 | 1.80184 | 6.80933 | 0.986625 |
| | drive_shift_pct | 89.3159 | 1.01948 | 3.97366 | 2.32765 |
| | sat_ratio | (1.03044) | 1.0401 | (1.05881) | 1.0403 |
| | isat_na | (1.17916) | 1.16458 | (1.15818) | 1.17237 |

Both 5 % checks must hold. At `ss_cold` the Q_d check holds in every attempt and the drive check fails in every run. Attempt 1 keeps tt, ss and ff, with the drive shift at ss up from 2.21004 to 3.52341 %. Attempts 2 and 3 fail ss and ff, and their wider pass devices raise the ratio at tt from 1.04067 to 1.0944 and 1.0925, and to (1.27954) and (1.2797) at ss, past the 1.15 of hres_saturation. The side run fails ss on Q_d (6.80933 %).

### Crossings

| Run | Figure | ff_hot_low | ss_cold_high | tt_hot_low | sf | fs |
|---|---|---|---|---|---|---|
| design | qd_shift_pct | 3.51089 | 0.84338 | 3.03957 | 1.10023 | 1.17062 |
| | drive_shift_pct | 44.9711 | 25.4879 | 10.1982 | 1.95434 | 1.82423 |
| | sat_ratio | (1.43667) | (1.03458) | (1.11739) | 1.04051 | 1.04103 |
| | isat_na | (1.19139) | (1.17183) | (1.16199) | 1.16373 | 1.1693 |
| attempt 1 | drive_shift_pct | 44.5962 | 25.7626 | 10.2229 | 1.98483 | 1.63876 |
| attempt 2 | drive_shift_pct | 361.571 | 1.57559 | 95.4549 | 2.47882 | 9.23132 |
| attempt 3 | drive_shift_pct | 363.627 | 1.61919 | 95.4958 | 2.357 | 8.82277 |
| side run | drive_shift_pct | 141.517 | 2.44728 | 32.5342 | 0.984267 | 1.86196 |

With `tilebias` as it stands (30b06b2), the `hres` bench fails at `ff_hot_low`, by a 44.97 % drive shift at the low end of the 100 pA level's sweep (V1 - V2 = -500 mV), against 7.0 % at the 1 uA level's high end with the fixed `vb` (doc/pixel.md, section Corner crossings). It also fails at `ss_cold_high` (25.49 %, the high end of the 1 uA level) and at `tt_hot_low` (10.20 %, the low end of the 100 pA level), which both passed with the fixed `vb`. It passes at `sf` and `fs`. The Q_d check holds at every crossing of the design. Attempts 2 and 3 and the side run mend `ss_cold_high`, and each of them breaks a corner of the specification. The `photo` bench is unchanged by the three attempts.

| Crossing | photo.log_error_pct | photo.slope_mv_dec | photo.dim_v | photo.bright_v |
|---|---|---|---|---|
| ss_cold | 0.24656 | 49.074 | 0.60295 | 0.40637 |
| ff_hot_low | 0.43379 | 73.722 | 0.63413 | 0.33958 |
| ss_cold_high | 0.22632 | 49.194 | 0.71875 | 0.5217 |
| tt_hot_low | 0.2941 | 73.522 | 0.63923 | 0.34505 |
| sf | 0.24088 | 62.287 | 0.68278 | 0.43331 |
| fs | 0.23365 | 62.748 | 0.68329 | 0.43201 |

The slope misses its stretch row (at least 50 mV a decade) at `ss_cold` and `ss_cold_high`.

### What the bench shows at each end

The bench does not fail where the hand figures say. We read the drive shift of single cells at each step of the sweep from the columns that `hres_figures.py` prints (Q_d current times exp(error/U_T)). At -500 mV this gives the bench's own drive_shift_pct in each run.

- At `ss_cold` the low end holds. The lower cell at the 100 pA level works at a node of 0.103 V (Q_d 1.92 %), although the hand puts the follower's lowest input at 0.2499 V. Its tail sits at 2 mV there. With the side run's lower levels, Q_d moves 2.91 % at a node of 0.088 V and 7.20 % at 0.063 V.
- At `ss_cold` the high end fails. At a node of 0.906 V (1 uA level + 0.5 V) `vg` reaches 1.0793 V, 0.7 mV under VDD, and the follower error is -82.8 mV. The upper cell's drive stays within 5 % up to the step below and fails from the step listed.

| Run | Within 5 % up to (V1 - V2, shift) | Fails from |
|---|---|---|
| design | -350 mV, 2.69 % | -375 mV, 9.82 % |
| attempt 1 | -350 mV, 2.73 % | -375 mV, 10.14 % |
| attempt 2 | -400 mV, 1.81 % | -425 mV, 6.27 % |
| attempt 3 | -400 mV, 1.85 % | -425 mV, 6.35 % |
| side run | -400 mV, 4.59 % | -425 mV, 16.06 % |

- At 85 C and 1.08 V the low end fails for a reason that the hand figures leave out. There Q_d's gate step is small or negative, and at the low end `vg` falls to 0.056 V at `ff_hot_low`, 0.095 V at `tt_hot_low` and 0.141 V at ss, where 4 U_T is 0.123 V. The follower's nmos output sink then has less than 4 U_T across it, and the error moves by up to 12.6 mV (`ff_hot_low`). The sizing script has no limit on `vg` at the low end, and it gives positive sweep margins at `ff_hot_low` (0.07966 and 0.1158 V) and `tt_hot_low` (0.04486 and 0.06685 V).

The levels of `vg` and of the tail were printed from copies of the bench's run decks of 30b06b2 with `v(x1dim.vg)`, `v(x1dim.tail)` and `v(x2bright.vg)` added.

On the bench, therefore, the design's cell at `ss_cold` works from a node between 0.063 and 0.088 V up to between 0.756 and 0.781 V, a span of 0.668 to 0.718 V against the 0.803 V that the sweep needs (1 V less the 0.197 V swing). Most of that shortfall of 0.085 to 0.135 V lies at the top, because the low end has only 15 to 40 mV to give. Four times wider units gave 50 mV of that at -40 C, and at 85 C the same units pull `vg` down at the low end, so ss fails by 24.107 %. The divider trades the two ends at one VDD. The side run, with levels 40 mV lower, gains 50 mV at the top at `ss_cold`, but Q_d fails at the bottom there (7.20476 %) and at ss (6.80933 %).

### Area

The gate area is the sum of W L over the 46 devices of `blocks/pixel/hres.spice`. The drawn cell is the bounding box of `build/gds/hres.gds` from `make build/gds/hres.gds` on the same netlist, with the layout script unchanged.

| Run | Gate area (um2) | Drawn hres cell |
|---|---|---|
| design | 686 | 59.41 x 67.78 um, 4026.8 um2 |
| attempt 1 | 878 | 66.57 x 93.58 um, 6229.6 um2 |
| attempt 2 | 1286 | 97.69 x 89.18 um, 8712.0 um2 |
| attempt 3 | 1478 | 99.69 x 104.58 um, 10425.6 um2 |

### Outcome

- No attempt mends `ss_cold`. The least total hand shortfall is that of attempt 3, -0.19696 V (-0.09176 at the low end, -0.1052 at the high end), against -0.3175 V for the design. Attempt 3 fails ss and ff on the bench.
- The bench's best at `ss_cold` is attempt 2, with a drive shift of 76.6902 % and a worst Q_d shift of 1.89558 %. The worst Q_d shift at `ss_cold` stays between 1.89558 and 1.93134 % in all three attempts.
- Attempt 1 is the only one that keeps tt, ss and ff on the bench. At `ss_cold` it leaves the bench where it was (98.3611 % against 98.3498 %), because it widens the end that the bench does not need.
- The top of the sweep at -40 C and the bottom at 85 C, both at 1.08 V, pull Q_d's gate step in opposite directions. Closing `ss_cold` takes a change outside the size table, to the follower's output range or to the devices that set the gate step.

## The hres cell at ff, 85 C and 1.08 V

With `tilebias` as it stands (30b06b2) the `hres` bench fails at `ff_hot_low` by a drive shift of 44.97 % at the low end of the 100 pA level's sweep. At ff and 85 C Q_d's gate step is negative, so `vg` falls to 0.0559 V there (column `gate1dim` of the bench's `hres.txt`), about 1.8 U_T. The follower's output sink `xdrain` is a mirror of `xturn_load` in weak inversion, and with less than 4 U_T across it it sinks less than its diode. The follower's input then takes up the difference, and its error moves from -9.33 mV at V1 = V2 to +3.24 mV at the low end.

A larger gate step lifts `vg` at every corner alike, and the high end of the sweep at ss (85 C and 1.08 V as well) has only 0.01446 V of hand margin. We made one attempt that moves the gate step and three that change the follower's output stage so that `vg` can go near ground without moving the follower's balance. The fourth redraws the second so that the cell fits the pixel.

### Runs

Each attempt is a commit on branch `coldwindow`, reverted by the next commit, so the branch again ends with the design of 30b06b2. Every attempt was run as in the section above (`tclsh blocks/pixel/sizing.tcl -cells blocks/pixel`, then the sizing script with `-work DIR` for tt, ss and ff and with `-limits benches/pixel/crossings.toml` for the crossings, `make build/lvs/tile.spice build/gds/hres.gds`, and the two `signoff sim` runs). The attempts that change the loop were also run with `signoff sim signoff/tile.toml hres_step --schematic --corner tt,ss,ff --samples 0 --out DIR`, and attempt 3 with `signoff sim signoff/tile.toml image --schematic --corner tt,ss,ff --samples 0 --out DIR`. The design's step response comes from 8f6e772, the revert of attempt 2, whose tree equals that of 2c4b9bb. The design's image figures come from an export of 2c4b9bb.

| Run | Commit | Change |
|---|---|---|
| attempt 1 | 5171059 | Q_d's source `x` sinks two units of Ib/2 (size `sink_units`, 2), so Q_d and each pass device carry 2.5 nA and the gate step rises by about n U_T ln 2 |
| attempt 2 | 7a19737 | a second stage on `vg`. The follower's mirrors drive a node `first` (inputs kept, output mirrors swapped), `first` is the gate of the sink `xgain` on `vg` (size `gain`, W 0.5 um by L 20 um under W 4 um by L 2 um), `xlift` copies the node side's current onto `vg` (size `mirror`), and `xhold` is a gate of W 16 um by L 16 um on `first` with its source, drain and bulk on vss |
| attempt 3 | e4a724b | attempt 2 with `xhold` at W 24 um by L 24 um |
| attempt 4 | 85f2d09 | attempt 2 drawn to fit the pixel: `gain` two devices of W 0.25 um by L 10 um, and `xhold` four gates of W 8 um by L 8 um (256 um2 as in attempt 2) at the ends of the rows of Q_d and of the pass devices |

The bench's Q_d replica keeps its sizes in every attempt, since `unit` does not change. Attempts 3 and 4 were also run with `make test`.

### Hand figures

Sizing script, in V, as printed. The script models no part of the follower's output stage, so attempts 2, 3 and 4 print the design's figures.

| Run | Corner | window_v | sweep_low_margin_v | sweep_high_margin_v | gate_margin_v | qd_vgs_v |
|---|---|---|---|---|---|---|
| design | ff_hot_low | 0.8984 | 0.07966 | 0.1158 | 0.3188 | -0.02429 |
| | tt | 0.7941 | 0.0333 | 0.03161 | 0.2608 | 0.1058 |
| | ss | 0.7251 | 0.004047 | 0.01446 | 0.2211 | 0.06823 |
| | ff | 0.8478 | 0.05113 | 0.03835 | 0.2967 | 0.1528 |
| attempt 1 | ff_hot_low | 0.873 | 0.07966 | 0.09058 | 0.2933 | 0.001202 |
| | tt | 0.7728 | 0.0333 | 0.01048 | 0.2395 | 0.1271 |
| | ss | 0.7 | 0.004047 | -0.01047 | 0.1959 | 0.09337 |
| | ff | 0.831 | 0.05113 | 0.02169 | 0.2799 | 0.1696 |
| attempts 2 to 4 | all four | as the design | | | | |

Attempt 1 raises Q_d's gate step at `ff_hot_low` by 25.5 mV, against a hand figure of 1.3 U_T ln 2 = 27.8 mV at 85 C. It misses the script's own limit at ss (`sweep_high_margin_v` -0.01047 V) and at sf (-0.01422 V).

### Bench figures

`hres` bench on the schematic. A figure in parentheses was not printed by the bench and comes from `hres_figures.py` with `SHIFT_PCT` set to infinity, as above.

| Run | Corner | qd_shift_pct | drive_shift_pct | sat_ratio | isat_na | Bench |
|---|---|---|---|---|---|---|
| design | ff_hot_low | 3.51089 | 44.9711 | (1.43667) | (1.19139) | fails |
| attempt 1 | ff_hot_low | 3.73007 | 23.0955 | (1.23241) | (2.37262) | fails |
| | tt | 1.07971 | 1.86512 | 1.0407 | 2.32979 | passes |
| | ss | 2.96665 | 3.58921 | 1.04335 | 2.31461 | passes |
| | ff | 0.878079 | 1.99867 | 1.03717 | 2.34455 | passes |
| | sf | 1.08703 | 3.73102 | 1.04064 | 2.3252 | passes |
| | fs | 1.13558 | 1.70561 | 1.04079 | 2.33576 | passes |
| | tt_hot_low | 3.11115 | 4.58235 | 1.06391 | 2.31819 | passes |
| | ss_cold_high | 0.840693 | 42.5218 | (1.03435) | (2.34255) | fails |
| | ss_cold | 1.91717 | 99.2055 | (1.02512) | (2.3615) | fails |
| attempt 2 | ff_hot_low | 3.32632 | 1.76293 | 1.04711 | 1.82957 | passes |
| | tt | 1.0986 | 0.978471 | 1.04058 | 1.2019 | passes |
| | ss | 2.83546 | 2.52125 | 1.04315 | 1.27146 | passes |
| | ff | 0.91924 | 0.747073 | 1.0361 | 1.19126 | passes |
| | sf | 1.09827 | 0.95374 | 1.04049 | 1.19081 | passes |
| | fs | 1.16653 | 1.01911 | 1.04079 | 1.22204 | passes |
| | tt_hot_low | 2.84043 | 1.87291 | 1.04301 | 1.43363 | passes |
| | ss_cold_high | 0.843467 | 0.824486 | 1.03491 | 1.18718 | passes |
| | ss_cold | 1.91633 | 98.3166 | (1.02676) | (1.19473) | fails |
| attempt 3 | ff_hot_low | 3.29659 | 2.17648 | 1.05068 | 1.85375 | passes |
| | tt | 1.09753 | 0.954339 | 1.04059 | 1.20831 | passes |
| | ss | 2.83151 | 2.50484 | 1.04315 | 1.27416 | passes |
| | ff | 0.918884 | 0.698433 | 1.03609 | 1.20376 | passes |
| | sf | 1.09759 | 0.938066 | 1.0405 | 1.19486 | passes |
| | fs | 1.16487 | 0.978865 | 1.04079 | 1.23223 | passes |
| | tt_hot_low | 2.83011 | 1.80677 | 1.043 | 1.44139 | passes |
| | ss_cold_high | 0.843408 | 0.808031 | 1.03491 | 1.18959 | passes |
| | ss_cold | 1.91055 | 98.3203 | (1.02676) | (1.19719) | fails |
| attempt 4 | ff_hot_low | 3.26116 | 1.95442 | 1.04597 | 1.9009 | passes |
| | tt | 1.09778 | 0.930536 | 1.04058 | 1.20655 | passes |
| | ss | 2.8135 | 2.42562 | 1.04315 | 1.28677 | passes |
| | ff | 0.919224 | 0.730052 | 1.0361 | 1.1906 | passes |
| | sf | 1.09756 | 0.915381 | 1.0405 | 1.19485 | passes |
| | fs | 1.16561 | 0.953216 | 1.04078 | 1.22722 | passes |
| | tt_hot_low | 2.79837 | 1.80685 | 1.043 | 1.47023 | passes |
| | ss_cold_high | 0.843415 | 0.802811 | 1.03491 | 1.1899 | passes |
| | ss_cold | 1.91267 | 98.3208 | (1.02676) | (1.19756) | fails |

The `photo` bench prints the design's figures in every attempt. In the `signoff sim` runs at tt, ss and ff of attempts 2, 3 and 4, the rows hres_saturation (at most 1.0432) and hres_isat (at least 1.1913, 1.2038 and 1.1906 nA) are met.

- Attempt 1 lifts `vg` at the low end of the 100 pA sweep at `ff_hot_low` from 0.0559 to 0.0763 V. The drive stays within 5 % down to -425 mV (4.91 %), against -400 mV (4.79 %) in the design, and fails from -450 mV (7.33 %). The sweep needs another 75 mV, and at ss the drive shift has already grown from 2.21004 to 3.58921 %. It also doubles isat_na.
- In attempt 3 `vg` still falls to 0.0608 V at that end, and in attempts 2, 3 and 4 the drive moves 1.76, 2.18 and 1.95 %, because `xgain`'s gate takes up what its drain loses. The follower's error at V1 = V2 at `ff_hot_low` is +5.34 mV (attempt 2) against -9.33 mV in the design, so the pass devices carry more there and isat_na rises to 1.83 nA. The three attempts also mend `ss_cold_high` and `tt_hot_low`. `ss_cold` still fails at the high end of the 1 uA sweep, where Q_d's gate would have to rise above VDD.

### Step response and image

`hres_step` (printed, judged by no row), overshoot in % and rise time in us.

| Run | Commit | tt | ss | ff |
|---|---|---|---|---|
| design | 8f6e772 | 12.863, 5.246 | 12.833, 6.1859 | 12.786, 4.0808 |
| attempt 2 | 7a19737 | 38.857, 6.4823 | 39.208, 7.6616 | 37.094, 5.0861 |
| attempt 3 | e4a724b | 20.112, 7.6596 | 20.525, 9.0266 | 18.918, 6.02 |
| attempt 4 | 85f2d09 | 36.26, 6.5442 | 34.586, 7.8727 | 39.13, 4.9519 |

The two stages settle, but they ring more than the design's single stage. The larger `xhold` of attempt 3 brings the overshoot to about 20 %.

`image` bench on the 4x4 tile's schematic, attempt 3 against the design. Every row of the bench is met as in the design except the stretch row `edge_segmentation_image`, which both miss.

| Corner | spread_ratio_100p | edge_mv_100p | segment_ratio |
|---|---|---|---|
| tt, design | 0.49728 | 68.532 | 0.80022 |
| tt, attempt 3 | 0.50665 | 69.003 | 0.79317 |
| ss, design | 0.49266 | 69.501 | 0.75024 |
| ss, attempt 3 | 0.51522 | 70.677 | 0.7335 |
| ff, design | 0.50132 | 61.395 | 0.79497 |
| ff, attempt 3 | 0.50857 | 61.72 | 0.79056 |

### Area and layout

Gate area is the sum of W L over the devices of `blocks/pixel/hres.spice`, and the drawn cell is the bounding box of `build/gds/hres.gds` made from the same commit.

| Run | Devices | Gate area (um2) | Drawn hres cell |
|---|---|---|---|
| design | 46 | 686 | 59.41 x 67.78 um, 4026.8 um2 |
| attempt 1 | 48 | 728 | 60.01 x 68.98 um, 4139.5 um2 |
| attempt 2 | 51 | 992 | 87.65 x 89.98 um, 7886.7 um2 |
| attempt 3 | 51 | 1312 | 95.65 x 99.78 um, 9544.0 um2 |
| attempt 4 | 54 | 979 | 69.29 x 71.98 um, 4987.5 um2 |

The pixel places `hres` at x = 40 um in its 110 um square, below the channel between its two bands of cells. Attempts 2 and 3 do not fit there. `make test` at e4a724b stops at `build/gds/tile_4x4.gds` with `hop::array: row line 'sel' (metal4 at 0.000 73.750 0.500 74.250 on the west edge) does not reach the east edge on that layer`, and `make build/gds/tile_4x4.gds` on an export of 7a19737 stops with the same message. The same target builds on exports of 2c4b9bb and of 5171059 (attempt 1). Attempt 4 fits the width, and its tile is drawn, but the cell is 4.2 um taller than the design's, because the channels between its rows take more tracks (each row stands 0.6 to 1.2 um higher than the one below it did). `make test` at 85f2d09 then stops at the tile's extraction (`signoff extract signoff/tile.toml tile_4x4`): the ports `ib_0` to `ib_3` and `vdd` are shorted in the layout. The cell's top now lies at 72.18 um in the pixel, above the pin stacks at 68.6 and 69.4 um on which `blocks/pixel/pixel.tcl` places the risers of `ib` and `vdd`.

### Outcome

- Attempts 2, 3 and 4 pass `ff_hot_low` on the schematic with `vb` from `tilebias` (drive shifts 1.76293, 2.17648 and 1.95442 %), together with tt, ss, ff, sf, fs, `tt_hot_low` and `ss_cold_high`. None is left in place. The cells of attempts 2 and 3 do not fit the pixel, so the tile's layout is not drawn, and the cell of attempt 4 is drawn but shorts `ib` to `vdd` in the tile.
- Attempt 1 gets `ff_hot_low` down to 23.0955 %. A larger gate step cannot close it, because the high end of the sweep at ss, at the same temperature and VDD, has no room left.
- An output stage as in attempt 2 needs about 4 um more height under the pixel's channel, or the pin stacks moved up, for `xgain`, `xlift`, the 256 um2 gate on `first` and their tracks, and its loop rings more than the design's (38.857 % against 12.863 % overshoot at tt).
