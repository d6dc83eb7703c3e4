tilebias: the photoreceptor gate bias on the tile's sixteen loads at 100 pA and one more at 1 uA
vdd vdd 0 {vdd}
* the cell's own supply, so that its current is read apart from the loads'
vsupply supply 0 {vdd}
xbias vb iref supply 0 tilebias
iiref vdd iref 5n

* the tile's sixteen photoreceptors at 100 pA, and one at 1 uA
xdim0 dim0 vb vdd 0 photoreceptor
idim0 dim0 0 100p
xdim1 dim1 vb vdd 0 photoreceptor
idim1 dim1 0 100p
xdim2 dim2 vb vdd 0 photoreceptor
idim2 dim2 0 100p
xdim3 dim3 vb vdd 0 photoreceptor
idim3 dim3 0 100p
xdim4 dim4 vb vdd 0 photoreceptor
idim4 dim4 0 100p
xdim5 dim5 vb vdd 0 photoreceptor
idim5 dim5 0 100p
xdim6 dim6 vb vdd 0 photoreceptor
idim6 dim6 0 100p
xdim7 dim7 vb vdd 0 photoreceptor
idim7 dim7 0 100p
xdim8 dim8 vb vdd 0 photoreceptor
idim8 dim8 0 100p
xdim9 dim9 vb vdd 0 photoreceptor
idim9 dim9 0 100p
xdim10 dim10 vb vdd 0 photoreceptor
idim10 dim10 0 100p
xdim11 dim11 vb vdd 0 photoreceptor
idim11 dim11 0 100p
xdim12 dim12 vb vdd 0 photoreceptor
idim12 dim12 0 100p
xdim13 dim13 vb vdd 0 photoreceptor
idim13 dim13 0 100p
xdim14 dim14 vb vdd 0 photoreceptor
idim14 dim14 0 100p
xdim15 dim15 vb vdd 0 photoreceptor
idim15 dim15 0 100p
xbright bright vb vdd 0 photoreceptor
ibright bright 0 1u

.options gmin=1e-15

.control
set num_threads=1
op
let vdd_v = v(vdd)
let vb_v = v(vb)
let level_v = v(xbias.level)
let replica_v = v(xbias.replica)
let dim_v = v(dim0)
let bright_v = v(bright)
let supply_ua = -i(vsupply) * 1e6
wrdata tilebias.txt vdd_v vb_v level_v replica_v dim_v bright_v supply_ua
.endc
.end
