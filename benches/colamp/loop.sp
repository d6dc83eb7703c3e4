colamp loop gain: follower into 1 pF, broken at out to inn for AC by Tian's two injections
xdut inp inn out ibias vdd 0 colamp
vdd vdd 0 {vdd}
vin inp 0 0.9
iref 0 ibias 1.25u
cl out 0 1p
* The probe keeps the follower's DC point: vi carries 0 V, ii carries 0 A.
vi inn out dc 0 ac 1
ii 0 inn dc 0 ac 0

.control
ac dec 40 0.1 1e9
set voltage_plot = $curplot
alter vi acmag=0
alter ii acmag=1
ac dec 40 0.1 1e9
let iv = {$voltage_plot}.i(vi)
let vx = {$voltage_plot}.v(inn)
let loop = -1/(1-1/(2*(iv*v(inn)-vx*i(vi))+vx+i(vi)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac gain_db find loop_db at=1
meas ac ugf_hz when loop_db=0
meas ac crossing_deg find loop_deg when loop_db=0
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + crossing_deg
print gain_db ugf_mhz pm_deg
.endc
.end
