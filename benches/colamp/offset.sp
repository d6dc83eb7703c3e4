colamp offset: follower output minus input at 0.9 V
xdut inp out out ibias vdd 0 colamp
vdd vdd 0 {vdd}
vin inp 0 0.9
iref 0 ibias 1.25u
cl out 0 1p

.control
op
let vos_mv = (v(out) - v(inp))*1e3
print vos_mv
.endc
.end
