colamp slew rate: 200 mV steps about 0.9 V in the follower into 1 pF
xdut inp out out ibias vdd 0 colamp
vdd vdd 0 {vdd}
vin inp 0 pulse(0.8 1.0 1u 1n 1n 2u 10u)
iref 0 ibias 1.25u
cl out 0 1p

.control
tran 1n 5u
meas tran low find v(out) at=0.99u
meas tran high find v(out) at=2.99u
meas tran back find v(out) at=4.99u
let rise10 = low + 0.1*(high - low)
let rise90 = low + 0.9*(high - low)
let fall90 = back + 0.9*(high - back)
let fall10 = back + 0.1*(high - back)
meas tran t_rise10 when v(out)=$&rise10 rise=1 from=1u
meas tran t_rise90 when v(out)=$&rise90 rise=1 from=1u
meas tran t_fall90 when v(out)=$&fall90 fall=1 from=3u
meas tran t_fall10 when v(out)=$&fall10 fall=1 from=3u
let rise_vus = 0.8*(high - low)/(t_rise90 - t_rise10)/1e6
let fall_vus = 0.8*(high - back)/(t_fall10 - t_fall90)/1e6
let sr_vus = rise_vus
if fall_vus < rise_vus
  let sr_vus = fall_vus
end
print rise_vus fall_vus sr_vus
.endc
.end
