pair_npn base-emitter voltage difference at 2.5 uA a side
* Each side is diode-connected (Vcb = 0) and fed 2.5 uA. The figure is V(ba) - V(bb).
xdut ba bb ba bb 0 0 vdd pair_npn
vdd vdd 0 {vdd}
ia 0 ba 2.5u
ib 0 bb 2.5u

.control
op
let dvbe_mv = (v(ba) - v(bb))*1e3
let vbe_a_v = v(ba)
print dvbe_mv vbe_a_v

* side A slope, n V_T, from 2.5 uA +-5 %
dc ia 2.375u 2.625u 0.25u
let vt_slope_mv = (v(ba)[1] - v(ba)[0])/ln(2.625/2.375)*1e3
print vt_slope_mv
.endc
.end
