mirror_nmos current error at 1.25 uA in, ratio 4, output held at the input's voltage
xdut in out 0 mirror_nmos
* The cell has no supply pin. The source is kept because signoff wants {vdd} in every deck.
vdd vdd 0 {vdd}
iin 0 in 1.25u
* out held at v(in), its current through vsense
ehold hold 0 in 0 1
vsense hold out 0

.control
op
let iin_ua = @iin[dc]*1e6
let iout_ua = i(vsense)*1e6
let error_pct = 100*(i(vsense)/@iin[dc] - 4)
let rel_error_pct = 100*(i(vsense)/(4*@iin[dc]) - 1)
let vgs_v = v(in)
print error_pct rel_error_pct iin_ua iout_ua vgs_v

* input device gm/Id from 1.25 uA +-5 %
dc iin 1.1875u 1.3125u 0.125u
let gm_id_per_v = ln(1.3125/1.1875)/(v(in)[1] - v(in)[0])
print gm_id_per_v
.endc
.end
