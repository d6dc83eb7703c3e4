colamp supply rejection: follower at 0.9 V into 1 pF, supply to output at 1 kHz
xdut inp out out ibias vdd 0 colamp
vdd vdd 0 dc {vdd} ac 1
vin inp 0 0.9
iref 0 ibias 1.25u
cl out 0 1p

.control
ac dec 20 100 10k
meas ac supply_gain find vm(out) at=1k
let psrr_db = -db(supply_gain)
print psrr_db
.endc
.end
