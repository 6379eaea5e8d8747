.param fck=951.5625e6 ten_v=1
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vten ten 0 {vdd*ten_v}

* CK FROM A TAP BUFFER
* A 200 ps ramp stands for the ring node. The two inverters have the ring's tap-buffer sizes.
vckin ckin 0 pulse(0 {vdd} 0.1n 200p 200p {0.5/fck-200p} {1/fck})
xtap1p k1 ckin vdd vdd sg13_lv_pmos w=2u l=0.13u
xtap1n k1 ckin 0 0 sg13_lv_nmos w=0.8u l=0.13u
xtap2p ck k1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtap2n ck k1 0 0 sg13_lv_nmos w=3.2u l=0.13u
ck1 k1 0 2f
* mmd first cell, obuf input and wire beside the sdfd on the ck net
cckload ck 0 26f

* REF THROUGH 300 OHM
vrefin refin 0 pulse(0 {vdd} 2n 200p 200p {10n-200p} 20n)
rref refin ref 300
* pfd input and wire on the ref net
crefload ref 0 8f

* DEVICE UNDER TEST
x1 ck ref ten q vdds 0 sdfd

* Q INTO A LOGIC INPUT
xqp qn q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqn qn q 0 0 sg13_lv_nmos w=0.4u l=0.13u
cqw q 0 3f

.csparam vddc={vdd}
