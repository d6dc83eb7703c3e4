colamp common-mode rejection: differential over common-mode gain at 1 kHz
* The inductor closes the follower for DC only, so the operating point is the follower's
* and the AC gains are open-loop. The capacitor carries inn's AC drive.
xdut inp inn out ibias vdd 0 colamp
vdd vdd 0 {vdd}
vin inp 0 dc 0.9 ac 1
vinn drive 0 dc 0 ac 0
cdrive drive inn 1
lfb out inn 1e9
iref 0 ibias 1.25u
cl out 0 1p

.control
ac dec 20 100 10k
meas ac differential find vm(out) at=1k
set differential_gain = "$&differential"
alter vinn acmag=1
ac dec 20 100 10k
meas ac common find vm(out) at=1k
let cmrr_db = db($differential_gain/common)
print cmrr_db
.endc
.end
