hres: two cells joined at one connection, V1 - V2 swept to +-500 mV at the photoreceptor levels of 100 pA and 1 uA
vdd vdd 0 {vdd}
xbias vb iref vdd 0 tilebias
iiref vdd iref 5n

* LEVELS
xdim dim vb vdd 0 photoreceptor
idim dim 0 100p
xbright bright vb vdd 0 photoreceptor
ibright bright 0 1u

* NODES
* At the dimmest level the higher node stays at the level and the lower one moves down; at the
* brightest the lower node stays and the higher one moves up, so the sweep stays on the side of
* each level that the network can reach. V1 - V2 = v(diff).
vdiff diff 0 0
bup up 0 v = (v(diff) + abs(v(diff))) / 2
bdown down 0 v = (abs(v(diff)) - v(diff)) / 2
b1dim n1dim 0 v = v(dim) - v(down)
b2dim n2dim 0 v = v(dim) - v(up)
b1bright n1bright 0 v = v(bright) + v(up)
b2bright n2bright 0 v = v(bright) + v(down)

* CELLS
* A's e meets B's w through the current probe; the other halves are left open.
x1dim n1dim e1dim w1dim n1dim_n s1dim ne1dim sw1dim ib1dim vdd 0 hres
x2dim n2dim e2dim w2dim n2dim_n s2dim ne2dim sw2dim ib2dim vdd 0 hres
vconn_dim e1dim w2dim 0
x1bright n1bright e1bright w1bright n1bright_n s1bright ne1bright sw1bright ib1bright vdd 0 hres
x2bright n2bright e2bright w2bright n2bright_n s2bright ne2bright sw2bright ib2bright vdd 0 hres
vconn_bright e1bright w2bright 0
i1dim vdd ib1dim 10n
i2dim vdd ib2dim 10n
i1bright vdd ib1bright 10n
i2bright vdd ib2bright 10n

* Q_D REPLICAS
* Q_d's current is read from a replica of one of its four units, driven at its cell's gate and x,
* because an extracted netlist renumbers the cell's devices and no probe can name them. The probe
* sits at the source because the drain also carries the gate leakage, up to 15 pA a unit at ff.
bgate1dim gate1dim 0 v = v(x1dim.vg)
bsource1dim source1dim 0 v = v(x1dim.x)
xreplica1dim_a mid1dim gate1dim sense1dim 0 sg13_lv_nmos w=4u l=1u
xreplica1dim_b vdd gate1dim mid1dim 0 sg13_lv_nmos w=16u l=1u ng=2
vreplica1dim sense1dim source1dim 0

bgate2dim gate2dim 0 v = v(x2dim.vg)
bsource2dim source2dim 0 v = v(x2dim.x)
xreplica2dim_a mid2dim gate2dim sense2dim 0 sg13_lv_nmos w=4u l=1u
xreplica2dim_b vdd gate2dim mid2dim 0 sg13_lv_nmos w=16u l=1u ng=2
vreplica2dim sense2dim source2dim 0

bgate1bright gate1bright 0 v = v(x1bright.vg)
bsource1bright source1bright 0 v = v(x1bright.x)
xreplica1bright_a mid1bright gate1bright sense1bright 0 sg13_lv_nmos w=4u l=1u
xreplica1bright_b vdd gate1bright mid1bright 0 sg13_lv_nmos w=16u l=1u ng=2
vreplica1bright sense1bright source1bright 0

bgate2bright gate2bright 0 v = v(x2bright.vg)
bsource2bright source2bright 0 v = v(x2bright.x)
xreplica2bright_a mid2bright gate2bright sense2bright 0 sg13_lv_nmos w=4u l=1u
xreplica2bright_b vdd gate2bright mid2bright 0 sg13_lv_nmos w=16u l=1u ng=2
vreplica2bright sense2bright source2bright 0

.options gmin=1e-15

.control
dc vdiff -0.5 0.5 0.025
let qd1dim = 4 * i(vreplica1dim)
let qd2dim = 4 * i(vreplica2dim)
let qd1bright = 4 * i(vreplica1bright)
let qd2bright = 4 * i(vreplica2bright)
let idim = i(vconn_dim)
let ibright = i(vconn_bright)
let vdd_v = v(vdd)
let gate1dim = v(x1dim.vg)
let gate2dim = v(x2dim.vg)
let error1dim = v(x1dim.x) - v(n1dim)
let error2dim = v(x2dim.x) - v(n2dim)
let error1bright = v(x1bright.x) - v(n1bright)
let error2bright = v(x2bright.x) - v(n2bright)
wrdata hres.txt idim ibright qd1dim qd2dim qd1bright qd2bright gate1dim gate2dim v(dim) v(bright) vdd_v error1dim error2dim error1bright error2bright
.endc
.end
