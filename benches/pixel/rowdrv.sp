rowdrv edge times: the row bit up and down with 10 ns edges, sel and selb into one row of the tile
xdut row sel selb vdd 0 rowdrv
vdd vdd 0 {vdd}

* ROW BIT
* 10 ns edges, as the scanner's bridges give; up at 100 ns, down at 600 ns
vrow row 0 pulse(0 {vdd} 100n 10n 10n 490n 1.2u)

* SWITCH GATES
* Four pixels: sel on each hold switch, selb on each row switch, both kit pmos of W 1 um and
* L 0.5 um with their bulk on vdd. Both channel terminals sit at vref (0.9 V), where the pixel
* holds the amplifier's output and its column.
vlevel level 0 0.9
xhold0 level sel level vdd sg13_lv_pmos w=1u l=0.5u
xhold1 level sel level vdd sg13_lv_pmos w=1u l=0.5u
xhold2 level sel level vdd sg13_lv_pmos w=1u l=0.5u
xhold3 level sel level vdd sg13_lv_pmos w=1u l=0.5u
xswitch0 level selb level vdd sg13_lv_pmos w=1u l=0.5u
xswitch1 level selb level vdd sg13_lv_pmos w=1u l=0.5u
xswitch2 level selb level vdd sg13_lv_pmos w=1u l=0.5u
xswitch3 level selb level vdd sg13_lv_pmos w=1u l=0.5u

* ROW WIRE
* The capacitors of the extracted tile_4x4 on sel_0 and selb_0 (signoff extract at 1a802d2,
* summed by benches/pixel/rowdrv_hand.py -wire): 119.8 fF on sel_0 and 146.9 fF on selb_0, of
* which 59.7 fF lie between the two. Every other net is taken as ground. The 59.7 fF stay
* between sel and selb, so the opposite swings charge them twice.
cwire_sel sel 0 60.1f
cwire_selb selb 0 87.3f
cwire_between sel selb 59.7f

.control
set num_threads=1
tran 0.05n 1.1u 0 0.05n

* An edge runs from the row bit's 50 % crossing to the output's last crossing of 10 % short of
* its final rail before the next edge of the row bit.
meas tran supply find v(vdd) at=1n
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
meas tran row_up when v(row)=$&half rise=1
meas tran row_down when v(row)=$&half fall=1
meas tran sel_up when v(sel)=$&high rise=last from=100n to=600n
meas tran selb_down when v(selb)=$&low fall=last from=100n to=600n
meas tran sel_down when v(sel)=$&low fall=last from=600n to=1.1u
meas tran selb_up when v(selb)=$&high rise=last from=600n to=1.1u
let sel_rise_ns = (sel_up - row_up) * 1e9
let selb_fall_ns = (selb_down - row_up) * 1e9
let sel_fall_ns = (sel_down - row_down) * 1e9
let selb_rise_ns = (selb_up - row_down) * 1e9
print sel_rise_ns sel_fall_ns selb_rise_ns selb_fall_ns
.endc
.end
