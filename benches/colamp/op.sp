colamp operating point: follower at 0.9 V into 1 pF, I_ref from its own source
xdut inp out out ibias vdd 0 colamp
vdd vdd 0 {vdd}
vin inp 0 0.9
iref 0 ibias 1.25u
cl out 0 1p

.control
op
let iref_ua = @iref[dc]*1e6
let idd_ua = -i(vdd)*1e6 + iref_ua
let out_v = v(out)
let tail_v = v(xdut.tail)
let mirror_v = v(xdut.ca)
* HBT operating point: the inn side has its collector at out, so its Vce is its Vbe
let vbe_v = v(inp) - v(xdut.tail)
let vce_inp_v = v(xdut.ca) - v(xdut.tail)
print idd_ua out_v tail_v mirror_v vbe_v vce_inp_v
.endc
.end
