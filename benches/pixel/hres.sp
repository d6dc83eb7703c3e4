hres: two cells joined at one connection, V1 - V2 swept to +-500 mV at the photoreceptor levels of 100 pA and 1 uA
vdd vdd 0 {vdd}
vb vb 0 {vdd-0.58}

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

.options gmin=1e-15

.control
save all @n.x1dim.xqd1_a.nsg13_lv_nmos[ids] @n.x1dim.xqd2_a.nsg13_lv_nmos[ids] @n.x1dim.xqd3_a.nsg13_lv_nmos[ids] @n.x1dim.xqd4_a.nsg13_lv_nmos[ids]
save all @n.x2dim.xqd1_a.nsg13_lv_nmos[ids] @n.x2dim.xqd2_a.nsg13_lv_nmos[ids] @n.x2dim.xqd3_a.nsg13_lv_nmos[ids] @n.x2dim.xqd4_a.nsg13_lv_nmos[ids]
save all @n.x1bright.xqd1_a.nsg13_lv_nmos[ids] @n.x1bright.xqd2_a.nsg13_lv_nmos[ids] @n.x1bright.xqd3_a.nsg13_lv_nmos[ids] @n.x1bright.xqd4_a.nsg13_lv_nmos[ids]
save all @n.x2bright.xqd1_a.nsg13_lv_nmos[ids] @n.x2bright.xqd2_a.nsg13_lv_nmos[ids] @n.x2bright.xqd3_a.nsg13_lv_nmos[ids] @n.x2bright.xqd4_a.nsg13_lv_nmos[ids]
dc vdiff -0.5 0.5 0.025
let qd1dim = @n.x1dim.xqd1_a.nsg13_lv_nmos[ids] + @n.x1dim.xqd2_a.nsg13_lv_nmos[ids] + @n.x1dim.xqd3_a.nsg13_lv_nmos[ids] + @n.x1dim.xqd4_a.nsg13_lv_nmos[ids]
let qd2dim = @n.x2dim.xqd1_a.nsg13_lv_nmos[ids] + @n.x2dim.xqd2_a.nsg13_lv_nmos[ids] + @n.x2dim.xqd3_a.nsg13_lv_nmos[ids] + @n.x2dim.xqd4_a.nsg13_lv_nmos[ids]
let qd1bright = @n.x1bright.xqd1_a.nsg13_lv_nmos[ids] + @n.x1bright.xqd2_a.nsg13_lv_nmos[ids] + @n.x1bright.xqd3_a.nsg13_lv_nmos[ids] + @n.x1bright.xqd4_a.nsg13_lv_nmos[ids]
let qd2bright = @n.x2bright.xqd1_a.nsg13_lv_nmos[ids] + @n.x2bright.xqd2_a.nsg13_lv_nmos[ids] + @n.x2bright.xqd3_a.nsg13_lv_nmos[ids] + @n.x2bright.xqd4_a.nsg13_lv_nmos[ids]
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
