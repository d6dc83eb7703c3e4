mirror_pmos current error at 2.5 uA, output held at the input's voltage
xdut in out vdd mirror_pmos
vdd vdd 0 {vdd}
iin in 0 2.5u
* out held at v(in), its current through vsense
ehold hold 0 in 0 1
vsense out hold 0

.control
op
let iin_ua = @iin[dc]*1e6
let iout_ua = i(vsense)*1e6
let error_pct = 100*(i(vsense)/@iin[dc] - 1)
let vsg_v = v(vdd) - v(in)
print error_pct iin_ua iout_ua vsg_v

* input device gm/Id from 2.5 uA +-5 %
dc iin 2.375u 2.625u 0.25u
let gm_id_per_v = ln(2.625/2.375)/(v(in)[0] - v(in)[1])
print gm_id_per_v
.endc
.end
