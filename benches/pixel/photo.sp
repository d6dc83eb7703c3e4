photoreceptor output against photocurrent, 100 pA to 1 uA at eight points a decade
xdut out vb vdd 0 photoreceptor
vdd vdd 0 {vdd}
xbias vb iref vdd 0 tilebias
iiref vdd iref 5n

* photocurrent of 100 pA times 10^v(decade), beside the diode
bphoto out 0 i = 1e-10 * pow(10, v(decade))
vdecade decade 0 0

* The kit has no card for the well's junction to the substrate. cwell is the figure that
* klayout/rules/well_cap.py prints for the drawn well (124.9 um2, 44.76 um), from the zero-bias
* area and sidewall values of the ddnwpsub card.
.param cwell = 29.85f
cwell out 0 {cwell}

.options gmin=1e-15

.control
dc vdecade 0 4 0.125
let vdd_v = v(vdd)
wrdata photo.txt v(out) vdd_v
.endc
.end
