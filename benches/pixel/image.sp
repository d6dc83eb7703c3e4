image: the 4x4 tile at the DC point of each image, every row selected in turn
* Written by benches/pixel/image_deck.py from benches/pixel/images.py; edit those, not this file.
xtile col_0 col_1 col_2 col_3 sel_0 sel_1 sel_2 sel_3 selb_0 selb_1 selb_2 selb_3 vref_0 vref_1 vref_2 vref_3 vb_0 vb_1 vb_2 vb_3 ib_0 ib_1 ib_2 ib_3 ibg_0 ibg_1 ibg_2 ibg_3 ibo_0 ibo_1 ibo_2 ibo_3 vdd 0 tile_4x4
vdd vdd 0 {vdd}
xbias vb iref vdd 0 tilebias
iiref vdd iref 5n
vref vref 0 0.9

* ROW LINES
* Each line feeds the four pixels of its row.
vvb_0 vb_0 vb 0
vvref_0 vref_0 vref 0
iib_0 vdd ib_0 40n
iibg_0 vdd ibg_0 2n
iibo_0 vdd ibo_0 160n
vvb_1 vb_1 vb 0
vvref_1 vref_1 vref 0
iib_1 vdd ib_1 40n
iibg_1 vdd ibg_1 2n
iibo_1 vdd ibo_1 160n
vvb_2 vb_2 vb 0
vvref_2 vref_2 vref 0
iib_2 vdd ib_2 40n
iibg_2 vdd ibg_2 2n
iibo_2 vdd ibo_2 160n
vvb_3 vb_3 vb 0
vvref_3 vref_3 vref 0
iib_3 vdd ib_3 40n
iibg_3 vdd ibg_3 2n
iibo_3 vdd ibo_3 160n

* COLUMN LOADS
* the planned load of each column, the kit's rhigh to vref
vload_0 col_0 load_0 0
xload_0 load_0 vref 0 rhigh w=0.5u l=676u
vload_1 col_1 load_1 0
xload_1 load_1 vref 0 rhigh w=0.5u l=676u
vload_2 col_2 load_2 0
xload_2 load_2 vref 0 rhigh w=0.5u l=676u
vload_3 col_3 load_3 0
xload_3 load_3 vref 0 rhigh w=0.5u l=676u

* COLUMN HOLDS
* Open at 1e15 Ohm in the sweep. The held runs close them and set each source to
* its column's voltage in the lit-row image.
rhold_0 col_0 hold_0 1e15
vhold_0 hold_0 0 0.9
rhold_1 col_1 hold_1 1e15
vhold_1 hold_1 0 0.9
rhold_2 col_2 hold_2 1e15
vhold_2 hold_2 0 0.9
rhold_3 col_3 hold_3 1e15
vhold_3 hold_3 0 0.9

* IMAGES
* One DC point an image and selected row, in the order of images.points(), then one
* for each image of images.held_points() with no row selected. Photocurrents step in
* log10 between points, and only whole points are read.
vpoint point 0 0
bsel_0 sel_0 0 v = {vdd} * pwl(v(point), 0, 1, 1, 0, 2, 0, 3, 0, 4, 1, 5, 0, 6, 0, 7, 0, 8, 1, 9, 0, 10, 0, 11, 0, 12, 1, 13, 0, 14, 0, 15, 0, 16, 1, 17, 0, 18, 0, 19, 0, 20, 1, 21, 0, 22, 0, 23, 0, 24, 1, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0)
bselb_0 selb_0 0 v = {vdd} - v(sel_0)
bsel_1 sel_1 0 v = {vdd} * pwl(v(point), 0, 0, 1, 1, 2, 0, 3, 0, 4, 0, 5, 1, 6, 0, 7, 0, 8, 0, 9, 1, 10, 0, 11, 0, 12, 0, 13, 1, 14, 0, 15, 0, 16, 0, 17, 1, 18, 0, 19, 0, 20, 0, 21, 1, 22, 0, 23, 0, 24, 0, 25, 1, 26, 0, 27, 0, 28, 1, 29, 1, 30, 1, 31, 1, 32, 1, 33, 1, 34, 0, 35, 0)
bselb_1 selb_1 0 v = {vdd} - v(sel_1)
bsel_2 sel_2 0 v = {vdd} * pwl(v(point), 0, 0, 1, 0, 2, 1, 3, 0, 4, 0, 5, 0, 6, 1, 7, 0, 8, 0, 9, 0, 10, 1, 11, 0, 12, 0, 13, 0, 14, 1, 15, 0, 16, 0, 17, 0, 18, 1, 19, 0, 20, 0, 21, 0, 22, 1, 23, 0, 24, 0, 25, 0, 26, 1, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0)
bselb_2 selb_2 0 v = {vdd} - v(sel_2)
bsel_3 sel_3 0 v = {vdd} * pwl(v(point), 0, 0, 1, 0, 2, 0, 3, 1, 4, 0, 5, 0, 6, 0, 7, 1, 8, 0, 9, 0, 10, 0, 11, 1, 12, 0, 13, 0, 14, 0, 15, 1, 16, 0, 17, 0, 18, 0, 19, 1, 20, 0, 21, 0, 22, 0, 23, 1, 24, 0, 25, 0, 26, 0, 27, 1, 28, 0, 29, 0, 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0)
bselb_3 selb_3 0 v = {vdd} - v(sel_3)
bphoto_00 xtile.xr0c0.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -10, 5, -10, 6, -10, 7, -10, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -7, 17, -7, 18, -7, 19, -7, 20, -7, 21, -7, 22, -7, 23, -7, 24, -10, 25, -10, 26, -10, 27, -10, 28, -10, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_01 xtile.xr0c1.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -10, 5, -10, 6, -10, 7, -10, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -7, 17, -7, 18, -7, 19, -7, 20, -7, 21, -7, 22, -7, 23, -7, 24, -10, 25, -10, 26, -10, 27, -10, 28, -10, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_02 xtile.xr0c2.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -9, 5, -9, 6, -9, 7, -9, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -6, 17, -6, 18, -6, 19, -6, 20, -7, 21, -7, 22, -7, 23, -7, 24, -7, 25, -7, 26, -7, 27, -7, 28, -9.95861, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_03 xtile.xr0c3.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -9, 5, -9, 6, -9, 7, -9, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -6, 17, -6, 18, -6, 19, -6, 20, -7, 21, -7, 22, -7, 23, -7, 24, -7, 25, -7, 26, -7, 27, -7, 28, -9.95861, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_10 xtile.xr1c0.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -10, 5, -10, 6, -10, 7, -10, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -7, 17, -7, 18, -7, 19, -7, 20, -7, 21, -7, 22, -7, 23, -7, 24, -10, 25, -10, 26, -10, 27, -10, 28, -10, 29, -10, 30, -9, 31, -9, 32, -9, 33, -9, 34, -9, 35, -9))
bphoto_11 xtile.xr1c1.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -10, 5, -10, 6, -10, 7, -10, 8, -9, 9, -9, 10, -9, 11, -9, 12, -7, 13, -7, 14, -7, 15, -7, 16, -7, 17, -7, 18, -7, 19, -7, 20, -6, 21, -6, 22, -6, 23, -6, 24, -10, 25, -10, 26, -10, 27, -10, 28, -10, 29, -9.95861, 30, -9, 31, -9, 32, -9, 33, -9, 34, -9, 35, -9))
bphoto_12 xtile.xr1c2.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -9, 5, -9, 6, -9, 7, -9, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -6, 17, -6, 18, -6, 19, -6, 20, -7, 21, -7, 22, -7, 23, -7, 24, -7, 25, -7, 26, -7, 27, -7, 28, -9.95861, 29, -10, 30, -9, 31, -9, 32, -9, 33, -9, 34, -9, 35, -9))
bphoto_13 xtile.xr1c3.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -9, 5, -9, 6, -9, 7, -9, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -6, 17, -6, 18, -6, 19, -6, 20, -7, 21, -7, 22, -7, 23, -7, 24, -7, 25, -7, 26, -7, 27, -7, 28, -9.95861, 29, -10, 30, -9, 31, -9, 32, -9, 33, -9, 34, -9, 35, -9))
bphoto_20 xtile.xr2c0.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -10, 5, -10, 6, -10, 7, -10, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -7, 17, -7, 18, -7, 19, -7, 20, -7, 21, -7, 22, -7, 23, -7, 24, -10, 25, -10, 26, -10, 27, -10, 28, -10, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_21 xtile.xr2c1.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -10, 5, -10, 6, -10, 7, -10, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -7, 17, -7, 18, -7, 19, -7, 20, -7, 21, -7, 22, -7, 23, -7, 24, -10, 25, -10, 26, -10, 27, -10, 28, -10, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_22 xtile.xr2c2.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -9, 5, -9, 6, -9, 7, -9, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -6, 17, -6, 18, -6, 19, -6, 20, -7, 21, -7, 22, -7, 23, -7, 24, -7, 25, -7, 26, -7, 27, -7, 28, -9.95861, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_23 xtile.xr2c3.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -9, 5, -9, 6, -9, 7, -9, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -6, 17, -6, 18, -6, 19, -6, 20, -7, 21, -7, 22, -7, 23, -7, 24, -7, 25, -7, 26, -7, 27, -7, 28, -9.95861, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_30 xtile.xr3c0.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -10, 5, -10, 6, -10, 7, -10, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -7, 17, -7, 18, -7, 19, -7, 20, -7, 21, -7, 22, -7, 23, -7, 24, -10, 25, -10, 26, -10, 27, -10, 28, -10, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_31 xtile.xr3c1.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -10, 5, -10, 6, -10, 7, -10, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -7, 17, -7, 18, -7, 19, -7, 20, -7, 21, -7, 22, -7, 23, -7, 24, -10, 25, -10, 26, -10, 27, -10, 28, -10, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_32 xtile.xr3c2.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -9, 5, -9, 6, -9, 7, -9, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -6, 17, -6, 18, -6, 19, -6, 20, -7, 21, -7, 22, -7, 23, -7, 24, -7, 25, -7, 26, -7, 27, -7, 28, -9.95861, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))
bphoto_33 xtile.xr3c3.photo 0 i = pow(10, pwl(v(point), 0, -10, 1, -10, 2, -10, 3, -10, 4, -9, 5, -9, 6, -9, 7, -9, 8, -10, 9, -10, 10, -10, 11, -10, 12, -7, 13, -7, 14, -7, 15, -7, 16, -6, 17, -6, 18, -6, 19, -6, 20, -7, 21, -7, 22, -7, 23, -7, 24, -7, 25, -7, 26, -7, 27, -7, 28, -9.95861, 29, -10, 30, -10, 31, -10, 32, -6, 33, -6, 34, -10, 35, -6))

.options gmin=1e-15
* The held runs' operating point at tt took source stepping, 400 s, from ngspice's own start
* with tilebias in the deck; a start for vb near its level converges in the usual steps.
.nodeset v(vb)={0.5*vdd}

.control
set num_threads=1
save v(col_0) v(col_1) v(col_2) v(col_3) i(vload_0) i(vload_1) i(vload_2) i(vload_3) v(xtile.xr0c0.node) v(xtile.xr0c0.photo) v(xtile.xr0c1.node) v(xtile.xr0c1.photo) v(xtile.xr0c2.node) v(xtile.xr0c2.photo) v(xtile.xr0c3.node) v(xtile.xr0c3.photo) v(xtile.xr1c0.node) v(xtile.xr1c0.photo) v(xtile.xr1c1.node) v(xtile.xr1c1.photo) v(xtile.xr1c2.node) v(xtile.xr1c2.photo) v(xtile.xr1c3.node) v(xtile.xr1c3.photo) v(xtile.xr2c0.node) v(xtile.xr2c0.photo) v(xtile.xr2c1.node) v(xtile.xr2c1.photo) v(xtile.xr2c2.node) v(xtile.xr2c2.photo) v(xtile.xr2c3.node) v(xtile.xr2c3.photo) v(xtile.xr3c0.node) v(xtile.xr3c0.photo) v(xtile.xr3c1.node) v(xtile.xr3c1.photo) v(xtile.xr3c2.node) v(xtile.xr3c2.photo) v(xtile.xr3c3.node) v(xtile.xr3c3.photo) v(vref) i(vdd) i(vhold_0) i(vhold_1) i(vhold_2) i(vhold_3) v(sel_0) v(sel_1) v(sel_2) v(sel_3)
dc vpoint 0 33 1
wrdata image.txt v(col_0) v(col_1) v(col_2) v(col_3) i(vload_0) i(vload_1) i(vload_2) i(vload_3) v(xtile.xr0c0.node) v(xtile.xr0c0.photo) v(xtile.xr0c1.node) v(xtile.xr0c1.photo) v(xtile.xr0c2.node) v(xtile.xr0c2.photo) v(xtile.xr0c3.node) v(xtile.xr0c3.photo) v(xtile.xr1c0.node) v(xtile.xr1c0.photo) v(xtile.xr1c1.node) v(xtile.xr1c1.photo) v(xtile.xr1c2.node) v(xtile.xr1c2.photo) v(xtile.xr1c3.node) v(xtile.xr1c3.photo) v(xtile.xr2c0.node) v(xtile.xr2c0.photo) v(xtile.xr2c1.node) v(xtile.xr2c1.photo) v(xtile.xr2c2.node) v(xtile.xr2c2.photo) v(xtile.xr2c3.node) v(xtile.xr2c3.photo) v(xtile.xr3c0.node) v(xtile.xr3c0.photo) v(xtile.xr3c1.node) v(xtile.xr3c1.photo) v(xtile.xr3c2.node) v(xtile.xr3c2.photo) v(xtile.xr3c3.node) v(xtile.xr3c3.photo) v(vref) i(vdd)
set sweep = $curplot

* HELD RUNS
* The deselected pixels' current is the small difference of two column currents, so it is
* written with 12 digits.
set numdgt=12
alter rhold_0 = 1
alter rhold_1 = 1
alter rhold_2 = 1
alter rhold_3 = 1
alter vhold_0 dc = v(col_0)[31]
alter vhold_1 dc = v(col_1)[31]
alter vhold_2 dc = v(col_2)[31]
alter vhold_3 dc = v(col_3)[31]
dc vpoint 34 34 1
wrdata image_held.txt v(col_0) v(col_1) v(col_2) v(col_3) i(vload_0) i(vload_1) i(vload_2) i(vload_3) i(vhold_0) i(vhold_1) i(vhold_2) i(vhold_3) v(sel_0) v(sel_1) v(sel_2) v(sel_3)
setplot $sweep
alter vhold_0 dc = v(col_0)[33]
alter vhold_1 dc = v(col_1)[33]
alter vhold_2 dc = v(col_2)[33]
alter vhold_3 dc = v(col_3)[33]
set appendwrite
dc vpoint 35 35 1
wrdata image_held.txt v(col_0) v(col_1) v(col_2) v(col_3) i(vload_0) i(vload_1) i(vload_2) i(vload_3) i(vhold_0) i(vhold_1) i(vhold_2) i(vhold_3) v(sel_0) v(sel_1) v(sel_2) v(sel_3)
.endc
.end
