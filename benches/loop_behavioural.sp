* loop_behavioural: the javspecpll loop closed on behavioural blocks (benches/behavioural.spice)
.include behavioural.spice
.param vdd=1.2
vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 2n 20p 20p 9.98n 20n)
* p = 19 = 10011, b = 4 = 100, c = 6 = 0110
vp0 p0 0 {vdd}
vp1 p1 0 {vdd}
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 {vdd}
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 0
ven en 0 {vdd}
vten ten 0 {vdd}
vpre pre 0 pwl(0 {vdd} 100n {vdd} 101n 0)
xpfd ref fb pre up upb dn dnb vdd 0 beh_pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd 0 beh_cp
xlf vctrl vpre pre vdd 0 beh_lf
xring vctrl b0 b1 b2 ivco en ck vdd 0 beh_ring
xmmd ck p0 p1 p2 p3 p4 fb vdd 0 beh_mmd nd=19
xbias en icp ivco vpre vdd 0 beh_bias
xobuf ck clk_out vdd 0 beh_obuf
xsdfd ck ref ten q vdd 0 beh_sdfd
rcp icp vdd 50k
rvco ivco vdd 50k
.ic v(vctrl)=0.6 v(xlf.vz)=0.6
.options method=trap
.tran 20p 6u 0 20p
.control
run
let t0 = 5.15u
meas tran tr0 when v(ref)=0.6 rise=1 from=$&t0
let sum = 0
let worst = 0
let okc = 1
let k = 0
while k < 40
  let tstart = tr0 + k*20n - 5n
  meas tran tr when v(ref)=0.6 rise=1 from=$&tstart
  meas tran tf when v(fb)=0.6 rise=1 from=$&tstart
  let d = tf - tr
  let sum = sum + d
  if abs(d) > 50p
    let okc = 0
  end
  let k = k + 1
end
let spe = abs(sum/40)*1e12
meas tran vfin avg v(vctrl) from=5.1u to=5.9u
meas tran tck1 when v(ck)=0.6 rise=1 from=5.5u
meas tran tck2 when v(ck)=0.6 rise=191 from=5.5u
let fvco = 190/(tck2 - tck1)/1e9
echo "spe_ps = $&spe"
echo "lock_ok = $&okc"
echo "vctrl_v = $&vfin"
echo "fvco_ghz = $&fvco"
.endc
.end
