* osc_fmax: the ring's fastest band at the top of the control window (ring)
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vc vctrl 0 0.9
* b = 7 switches no bank element in
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
ven en 0 {vdd}
* bias and ck load as in osc.sp
xb en icp ivco vpre vdd 0 bias
xpi icp icp vdd vdd sg13_lv_pmos w=2u l=1u
xr vctrl b0 b1 b2 ivco en ck vddr 0 ring
cl ck 0 30f
* kick with every node low, then six periods read from 35 ns on
.ic v(xr.r1)=0 v(xr.r2)=0 v(xr.r3)=0
.options method=trap
.control

* STEP SIZE
* same coarse run and step as band 7 in osc.sp
tran 13p 10n 0 13p
let vh = v(vdd)[0]/2
meas tran ta when v(ck)=$&vh rise=3
meas tran tb when v(ck)=$&vh rise=6
let fg = 1.1*3/(tb - ta)
let tst = 1/(70*fg)
let tsp = 35e-9 + 8*1.2/fg

* TOP FREQUENCY
tran $&tst $&tsp 0 $&tst
let vh = v(vdd)[0]/2
meas tran ta when v(ck)=$&vh rise=1 td=35n
meas tran tb when v(ck)=$&vh rise=7 td=35n
let fmax_ghz = 6/(tb - ta)/1e9
echo "fmax_ghz = $&fmax_ghz"
.endc
.end
