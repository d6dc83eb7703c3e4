* Subcircuits for the hop::rows tests, one a case.

* a stacked pair and a diode-connected pmos on one gate
.subckt rows_small out in vdd vss
xlow_a mid in vss vss sg13_lv_nmos w=2u l=1u
xlow_b out in mid vss sg13_lv_nmos w=4u l=1u ng=2
xload out out vdd vdd sg13_lv_pmos w=2u l=1u
.ends rows_small

.subckt rows_mixed a b vss vdd
xn a b vss vss sg13_lv_nmos w=1u l=1u
xp a b vdd vdd sg13_lv_pmos w=1u l=1u
.ends rows_mixed

.subckt rows_bulks a b vss other
xone a b vss vss sg13_lv_nmos w=1u l=1u
xtwo a b vss other sg13_lv_nmos w=1u l=1u
.ends rows_bulks

.subckt rows_unreached a b lonely vss
xone a b vss vss sg13_lv_nmos w=1u l=1u
.ends rows_unreached

.subckt rows_garbled a b vss
xone a b vss vss sg13_lv_nmos w=1u l=1u
r1 a b 1k
.ends rows_garbled

.subckt rows_size a b vss
xone a b vss vss sg13_lv_nmos w=1x l=1u
.ends rows_size

* a finger of 0.29 um, on the grid but under the 0.3 um that the gate strap reaches
.subckt rows_narrow a b vss
xone a b vss vss sg13_lv_nmos w=0.29u l=0.13u
.ends rows_narrow

* a MOS device and a resistor, whose port r reaches no MOS device
.subckt rows_resistor a b r vss
xone a b vss vss sg13_lv_nmos w=1u l=1u
xres b r vss rhigh w=0.5u l=20u
.ends rows_resistor

* two pmos rows on one bulk, one above the other
.subckt rows_two_pmos a b vdd
xlow a b vdd vdd sg13_lv_pmos w=2u l=1u
xhigh b a vdd vdd sg13_lv_pmos w=4u l=1u
.ends rows_two_pmos


.subckt rows_open a b vss
xone a b vss vss sg13_lv_nmos w=1u l=1u

