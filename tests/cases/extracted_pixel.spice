* A pixel as signoff extract writes it, cut down to the lines that benches/pixel/extracted_tile.py
* reads: the switch from col on selb, the hold switch, a device of the amplifier and a capacitor.
.subckt pixel col sel selb vref vb ib ibg ibo e w n s ne sw ft vdd vss
X3 xoutamp_amp xoutamp_xo_plus_load xoutamp_xo_source_mid vdd sg13_lv_pmos ad=2.72p pd=16.68u as=2.72p ps=16.68u w=8u l=1u pre_layout=0
X14 col selb xoutamp_amp vdd sg13_lv_pmos ad=0.34p pd=2.68u
+ as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X15 vref sel xoutamp_amp vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
Cw4 col selb 7.4213e-16
.ends pixel
