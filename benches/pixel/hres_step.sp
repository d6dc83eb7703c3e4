hres bias loop: x follows a 10 mV step of the node; overshoot and rise time of the follower
vdd vdd 0 {vdd}
xbias vb iref vdd 0 tilebias
iiref vdd iref 5n
xlevel level vb vdd 0 photoreceptor
ilevel level 0 1n

* the node steps by 10 mV from the photoreceptor's level for 1 nA
vstep step 0 pwl(0 0 100u 0 100.001u 0.01)
bnode node 0 v = v(level) + v(step)
xdut node e w n s ne sw ib vdd 0 hres
iib vdd ib 10n

.options gmin=1e-15

.control
tran 0.2u 400u
meas tran x_start find v(xdut.x) at=99u
meas tran x_final find v(xdut.x) at=399u
meas tran x_peak max v(xdut.x) from=100u to=400u
meas tran t99 when v(xdut.x)=x_start+0.99*(x_final-x_start) rise=1
let overshoot_pct = (x_peak - x_final) / (x_final - x_start) * 100
let rise_us = (t99 - 100u) * 1e6
print overshoot_pct rise_us
.endc
.end
