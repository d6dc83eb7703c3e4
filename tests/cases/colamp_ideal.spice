* Deliberate test stand-in for colamp, built of ideal elements: the bench tests hold each
* bench's printed figures against the figures that this circuit has by calculation. It is not
* a design, and no configuration signs it off.
.subckt colamp inp inn out ibias vdd vss
* SUPPLY
idraw vdd vss 5u
rbias ibias vss 100k
* INPUT NOISE
* A diode at 1 uA gives 2qI of shot noise and KF I/f of flicker noise, so the corner is
* KF/2q = 10 kHz. A noiseless low-pass takes its DC off.
inoise vss noisy 1u
dnoise noisy vss noisy_diode
.model noisy_diode d is=1e-15 n=1 kf=3.2044e-15 af=1
rlow noisy quiet 1meg noisy=0
clow quiet vss 1
* FIRST STAGE, unity gain with a pole at 50 MHz; common-mode gain 1/1000 of the differential
gdiff vss first inp inn 1m
gnoise vss first noisy quiet 1m
bcommon vss first i = 1u*((v(inp) + v(inn))/2 - 0.9)
rfirst first vss 1k noisy=0
cfirst first vss 3.1831p
* OUTPUT STAGE, 5 uA tanh(v/2V_T) into out
bout vss out i = 5u*tanh(v(first)/(2*8.617333e-5*(temper + 273.15)))
rout out middle 10meg noisy=0
vmiddle middle vss 0.9
* SUPPLY COUPLING, 100 nS from vdd into out
gsupply vss out vdd vss 100n
* NETS THAT THE OP BENCH PRINTS
rtail tail vss 1meg noisy=0
rca ca vss 1meg noisy=0
.ends colamp
