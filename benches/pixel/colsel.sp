colsel: the column load, the transmission gate's on-resistance over the column's range, and three deselected gates' leakage onto out
vdd vdd 0 {vdd}
vref vref 0 0.9
vlow low 0 0.78
vhigh high 0 1.0
voff off 0 0

* LOAD
* 0.1 V across the load with csel low; out is held at the column's level, so the gate carries
* nothing and the column's source current is the load's.
xload load_col off load_col_out vref vdd 0 colsel
vload load_col 0 1.0
vload_out load_col_out 0 1.0

* ON-RESISTANCE
* The column is swept over 0.78 to 1.0 V, vref - 120 mV to vref + 100 mV, which holds the ss
* range: 40 nA either way and 9.2 nA of base current down through 2.39 MOhm. out is held
* 1 mV below the column, so the gate's current runs through vdrop.
vcolumn sweep_col 0 0.9
xon sweep_col vdd sweep_out vref vdd 0 colsel
vdrop sweep_col sweep_out 1m

* LEAKAGE
* Four cells on one out, column 0 selected and its column left on its own load at vref; the
* other three deselected with their columns held at one end of the range. The reference is
* column 0 alone.
xlow0 low_col0 vdd low_out vref vdd 0 colsel
xlow1 low off low_out vref vdd 0 colsel
xlow2 low off low_out vref vdd 0 colsel
xlow3 low off low_out vref vdd 0 colsel
xhigh0 high_col0 vdd high_out vref vdd 0 colsel
xhigh1 high off high_out vref vdd 0 colsel
xhigh2 high off high_out vref vdd 0 colsel
xhigh3 high off high_out vref vdd 0 colsel
xalone alone_col0 vdd alone_out vref vdd 0 colsel

* The leakage reads in microvolts on a 0.9 V node, below ngspice's default tolerances.
.options reltol=1e-7 vntol=1e-10 abstol=1e-16

.control
set num_threads=1
dc vcolumn 0.78 1.0 0.005
let vdd_v = v(vdd)
let load_ohm = 0.1 / (-i(vload))
let ron_ohm = 1e-3 / abs(i(vdrop))
let low_error = v(low_out) - v(alone_out)
let high_error = v(high_out) - v(alone_out)
wrdata colsel.txt vdd_v load_ohm ron_ohm low_error high_error
.endc
.end
