row switches: a pixel with its hold switch and one with the series switch alone, each on its own column, deselected for 100 us and selected again
vdd vdd 0 {vdd}
xbias vb iref vdd 0 tilebias
iiref vdd iref 5n

* ROW DRIVER
* selected, deselected at 10 us, selected again at 110 us, with 10 ns edges
vsel sel 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 110u 0 110.01u {vdd})
vselb selb 0 pwl(0 0 10u 0 10.01u {vdd} 110u {vdd} 110.01u 0)

* PIXELS
* The half connections are left open on a lone pixel.
xdesign col_design sel selb vref_design vb ib_design ibg_design ibo_design
+ e_design w_design n_design s_design ne_design sw_design ft_design vdd 0 pixel
xseries col_series sel selb vref_series vb ib_series ibg_series ibo_series
+ e_series w_series n_series s_series ne_series sw_series ft_series vdd 0 pixel_series

* BIAS LINES
idesign_ib vdd ib_design 10n
idesign_ibg vdd ibg_design 0.5n
idesign_ibo vdd ibo_design 40n
iseries_ib vdd ib_series 10n
iseries_ibg vdd ibg_series 0.5n
iseries_ibo vdd ibo_series 40n

* LIGHT
* The well capacitance is the kit's dantenna area value times the planned 144 um2, as in the
* photo bench.
idesign_photo xdesign.photo 0 100p
cdesign_well xdesign.photo 0 135f
iseries_photo xseries.photo 0 100p
cseries_well xseries.photo 0 135f

* COLUMNS
* 0.3 pF stands in for the column wire, the other rows' switch junctions and the column
* amplifier's input.
vdesign_ref vref_design 0 0.9
xdesign_load col_design vref_design 0 rhigh w=0.5u l=676u
cdesign_col col_design 0 0.3p
vseries_ref vref_series 0 0.9
xseries_load col_series vref_series 0 rhigh w=0.5u l=676u
cseries_col col_series 0 0.3p

.options gmin=1e-15

.control
set num_threads=1
tran 10n 210u 0 20n

* Each final selected value is the last point. A settling time runs to the last point more than
* 1 mV away, which is within one 20 ns step of the crossing.
let held = (time ge 10u) * (time le 110u)
let after = time ge 110u
let short = after * (time le 111u)
let long = after * (time le 120u)

* DESIGN
meas tran design_amp_v find v(xdesign.amp) at=110u
let amp_departure = abs(v(xdesign.amp) - design_amp_v)
let design_amp_settle_us = vecmax(held * (amp_departure gt 1m) * (time - 10u)) * 1e6
let departure = abs(v(col_design) - v(col_design)[length(time) - 1])
let design_departure_1us_mv = vecmax(departure * short) * 1e3
let design_departure_10us_mv = vecmax(departure * long) * 1e3
let design_settle_us = vecmax(after * (departure gt 1m) * (time - 110u)) * 1e6
print design_amp_settle_us design_departure_1us_mv design_departure_10us_mv design_settle_us

* SERIES SWITCH ALONE
meas tran series_amp_v find v(xseries.amp) at=110u
let amp_departure = abs(v(xseries.amp) - series_amp_v)
let series_amp_settle_us = vecmax(held * (amp_departure gt 1m) * (time - 10u)) * 1e6
let departure = abs(v(col_series) - v(col_series)[length(time) - 1])
let series_departure_1us_mv = vecmax(departure * short) * 1e3
let series_departure_10us_mv = vecmax(departure * long) * 1e3
let series_settle_us = vecmax(after * (departure gt 1m) * (time - 110u)) * 1e6
print series_amp_settle_us series_departure_1us_mv series_departure_10us_mv series_settle_us
.endc
.end
