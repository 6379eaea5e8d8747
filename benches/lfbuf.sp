* lfbuf: loop filter and output buffer figures (javspecpll)
* lf: admittance at vctrl with pre low (C1 + C2 at 10 kHz; 1/Re(Y) ~ R1 and Im(Y)/w = C2 at 100 MHz,
* where C1's reactance is 28 Ohm); preset time: pre high, vctrl and the C1 node start at 0 V, ideal
* vpre = vdd/2, time until both are within 10 mV.
* obuf: ck at 0.95 GHz with 30 ps edges into the buffer, 200 fF on clk_out: supply power, delay, edges.
.param vdd=1.2
vdd vdd 0 {vdd}
* --- loop filter admittance (pre low)
vlo lo 0 0
vpreq vpq 0 {vdd/2}
vac ya 0 dc {vdd/2} ac 1
xlfa ya vpq lo vdd 0 lf
* --- loop filter preset (pre high from 1 ns)
vprs prs 0 pwl(0 0 1n 0 1.05n {vdd})
xlfp yp vpq prs vdd 0 lf
.ic v(yp)=0 v(xlfp.vz)=0
* --- output buffer
vck ck 0 pulse(0 {vdd} 0 30p 30p {0.5/0.95e9 - 30p} {1/0.95e9})
vddo vddo 0 {vdd}
xob ck out vddo 0 obuf
cl out 0 200f
.options method=trap
.control
ac lin 1 10k 10k
let ctot = imag(-i(vac))/(2*pi*10e3)
ac lin 1 100meg 100meg
let c2 = imag(-i(vac))/(2*pi*100e6)
let r1 = 1/real(-i(vac))
let c1 = ac1.ctot - c2
let r1k = r1/1e3
let c1p = c1*1e12
let c2p = c2*1e12
echo "lf_r1_kohm = $&r1k"
echo "lf_c1_pf = $&c1p"
echo "lf_c2_pf = $&c2p"
tran 10p 400n 0 10p uic
meas tran vdv avg v(vdd) from=0 to=400n
let vh = vdv/2
let vlo10 = vdv/2 - 0.01
let v80 = 0.8*vdv
let v20 = 0.2*vdv
meas tran tpa when v(yp)=$&vlo10 rise=1
meas tran tpb when v(xlfp.vz)=$&vlo10 rise=1
let tpre = tpa - 1n
if tpb > tpa
  let tpre = tpb - 1n
end
let tpren = tpre*1e9
echo "lf_preset_ns = $&tpren"
meas tran iav avg i(vddo) from=300n to=400n
let pob = -iav*vdv*1e6
echo "obuf_power_uw = $&pob"
meas tran tck when v(ck)=$&vh rise=300
meas tran tob when v(out)=$&vh fall=1 td=$&tck
let tdp = (tob - tck)*1e12
echo "obuf_delay_ps = $&tdp"
meas tran tf trig v(out) val=$&v80 fall=1 td=$&tck targ v(out) val=$&v20 fall=1 td=$&tck
let tfp = tf*1e12
echo "obuf_fall_ps = $&tfp"
.endc
.end
