lfbuf bench: loop filter R1, C1, C2 and preset time, output buffer power, delay and edge

.param ckon=0 preon=0
.options method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddo vddo 0 {vdd}
vlo lo 0 0

* BIAS FOR VPRE
* Its icp and ivco outputs feed diodes like the pump's iref and the ring's sum node.
ven en 0 {vdd}
xb en icp ivco vpre vddb 0 bias
xpi icp icp vdd vdd sg13_lv_pmos w=2u l=1u
xpd ivco ivco vdd vdd sg13_lv_pmos w=192u l=1u ng=48

* RING V-TO-I INPUT ON VCTRL
.subckt vtoi vctrl vdd vss
xvi vdd vctrl nsr vss sg13_lv_nmos w=4u l=1u ng=2
xrvi nsr vss vss rppd w=1u l=14u
.ends vtoi

* FILTER ADMITTANCE WITH PRE LOW
* At 10 kHz the admittance is C1 + C2. At 100 MHz, where C1 is about 28 ohm, 1/Re(Y) gives R1
* and Im(Y)/w gives C2.
vac ya 0 dc {vdd/2} ac 1
xlfa ya vpre lo vdd 0 lf
xla ya vdd 0 vtoi

* FILTER PRESET
* pre rises through 200 ohm at 1.2 us, after the bias has settled, with vctrl and C1 at 0 V.
vpre prin 0 pwl(0 0 1.2u 0 1.4u {vdd*preon})
rpre prin prs 200
xlfp yp vpre prs vdd 0 lf
xlp yp vdd 0 vtoi
.ic v(yp)=0 v(xlfp.vz)=0

* CK FROM A TAP BUFFER
* A 200 ps ramp stands for the ring node. The two inverters have the ring's tap-buffer sizes.
vckin ckin 0 pulse(0 {vdd*ckon} 0.1n 200p 200p {0.5/0.95e9-200p} {1/0.95e9})
xtap1p k1 ckin vdd vdd sg13_lv_pmos w=2u l=0.13u
xtap1n k1 ckin 0 0 sg13_lv_nmos w=0.8u l=0.13u
xtap2p ck k1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtap2n ck k1 0 0 sg13_lv_nmos w=3.2u l=0.13u
ck1 k1 0 2f
* mmd first cell, sdfd toggle and wire beside the buffer on the ck net
cckload ck 0 25f

* OUTPUT BUFFER INTO 200 FF
xob ck out vddo 0 obuf
cl out 0 200f

.csparam vddc={vdd}

.control
set noaskquit
let vh = vddc / 2
let v80 = 0.8 * vddc
let v20 = 0.2 * vddc

* FILTER ADMITTANCE
ac lin 1 10k 10k
let ctot = imag(-i(vac)) / (2 * pi * 10e3)
ac lin 1 100meg 100meg
let c2 = imag(-i(vac)) / (2 * pi * 100e6)
let r1 = 1 / real(-i(vac))
let lf_r1_kohm = r1 / 1e3
let lf_c1_pf = (ac1.ctot - c2) * 1e12
let lf_c2_pf = c2 * 1e12
print lf_r1_kohm lf_c1_pf lf_c2_pf

* FILTER PRESET
* Time from pre's midpoint until vctrl and the C1 node stay within 10 mV of the final vpre.
alterparam preon = 1
reset
tran 1n 1.8u 0 1n uic
meas tran tpre when v(prs)=$&vh rise=1
meas tran vfin avg v(vpre) from=1.7u to=1.8u
let ea = abs(v(yp) - vfin)
let eb = abs(v(xlfp.vz) - vfin)
meas tran tpa when ea=0.01 cross=last
meas tran tpb when eb=0.01 cross=last
let lf_preset_ns = (max(tpa, tpb) - tpre) * 1e9
let vpre_v = vfin
print lf_preset_ns vpre_v

* OUTPUT BUFFER
alterparam preon = 0
alterparam ckon = 1
reset
tran 10p 400n 0 10p uic
meas tran iav avg i(vddo) from=300n to=400n
let obuf_power_uw = -iav * vddc * 1e6
meas tran tck when v(ck)=$&vh rise=300
meas tran tob when v(out)=$&vh fall=1 td=$&tck
let obuf_delay_ps = (tob - tck) * 1e12
meas tran tf trig v(out) val=$&v80 fall=1 td=$&tck targ v(out) val=$&v20 fall=1 td=$&tck
let obuf_fall_ps = tf * 1e12
print obuf_power_uw obuf_delay_ps obuf_fall_ps
.endc
.end
