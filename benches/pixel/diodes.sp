kit photodiodes held at 0.5 V reverse: dantenna and dpantenna, 10 um by 10 um and 1 um by 1 um
* dantenna: anode is the substrate, cathode N+; dpantenna: anode p+, cathode NWell
vdantenna_big n1 0 0.5
xdantenna_big 0 n1 dantenna w=10u l=10u
vdantenna_small n2 0 0.5
xdantenna_small 0 n2 dantenna w=1u l=1u
vdpantenna_big n3 0 0.5
xdpantenna_big 0 n3 dpantenna w=10u l=10u
vdpantenna_small n4 0 0.5
xdpantenna_small 0 n4 dpantenna w=1u l=1u

* signoff runs a bench only with a cell of its configuration in it; the photoreceptor stands
* here with every pin but vss at the corner's VDD, and nothing of it is printed
vdd vdd 0 {vdd}
xdut vdd vdd vdd 0 photoreceptor

* the default gmin of 1e-12 S would add 0.5 pA a junction
.options gmin=1e-18

.control
op
let dantenna_big_pa = -i(vdantenna_big) * 1e12
let dantenna_small_pa = -i(vdantenna_small) * 1e12
let dpantenna_big_pa = -i(vdpantenna_big) * 1e12
let dpantenna_small_pa = -i(vdpantenna_small) * 1e12
print dantenna_big_pa dantenna_small_pa dpantenna_big_pa dpantenna_small_pa
.endc
.end
