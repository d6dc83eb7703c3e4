colamp tanh transfer: output current of the open-loop pair against I_b tanh(dV/2V_T)
* vout holds the output at 0.9 V; i(vout) is the current that the amplifier drives into it.
xdut inp inn out ibias vdd 0 colamp
vdd vdd 0 {vdd}
* The two inputs move by half the difference each, about a fixed 0.9 V common mode.
vcm common 0 0.9
vdv difference 0 0
eplus inp common difference 0 0.5
eminus inn common difference 0 -0.5
vout out 0 0.9
iref 0 ibias 1.25u
bthermal thermal 0 v = 8.617333e-5*(temper + 273.15)

.control
dc vdv -0.2 0.2 1m
let iout = i(vout)
let vt = v(thermal)[0]
let last = length(iout) - 1
let middle = last/2
let ib = (iout[last] - iout[0])/(2*tanh(0.2/(2*vt)))
let ioff = (iout[last] + iout[0])/2
let fit = ioff + ib*tanh(v(difference)/(2*vt))
let error_pct = vecmax(abs(iout - fit))/ib*100
let ib_ua = ib*1e6
let gm_us = (iout[middle + 1] - iout[middle - 1])/2e-3*1e6
let point = 2*vt
meas dc at_point find i(vout) at=$&point
let at_2vt = (at_point - ioff)/ib
print ib_ua gm_us error_pct at_2vt
.endc
.end
