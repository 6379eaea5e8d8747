ring hold bench: the ring held at one vctrl for a microsecond, frequency over its first and last 100 ns

.param bx0=1 bx1=1 bx2=1
* SUPPLY AND HELD CONTROL
* vctrl is held as the filter's preset holds it, through about 1 kohm into C2, at the loop's lock
* point at 0.95 GHz, ss 125 C, on the ring with floating plates.
vdd vdd 0 {vdd}
vc vhold 0 0.6956
rc vhold vctrl 1k
cc vctrl 0 2.4p
vb0 b0s 0 {bx0*vdd}
vb1 b1s 0 {bx1*vdd}
vb2 b2s 0 {bx2*vdd}
ven ens 0 {vdd}
rb0 b0s b0 200
rb1 b1s b1 200
rb2 b2s b2 200
ren ens en 200

* RING, BIAS AND CK LOAD
xb en icp ivco vpre vdd 0 bias
xpi icp icp vdd vdd sg13_lv_pmos w=2u l=1u
xr vctrl b0 b1 b2 ivco en ck vdd 0 ring
cl ck 0 30f
* every node starts low, as in the loop's runs
.ic v(xr.r1)=0 v(xr.r2)=0 v(xr.r3)=0
.options method=trap
.control
let bands = vector(2)
let bands[0] = 7
let bands[1] = 6
let worst = 0
let tfirst = 30e-9
let tlast = 930e-9
let twindow = 100e-9
let tstop = tlast + twindow

* BANDS
* Band 7 leaves every bank element out, and band 6 all but one. The loop runs in one of them at
* 0.95 GHz at ss 125 C. The kicked ring's bias settles within about 30 ns, so the first window opens
* there.
let k = 0
while k < 2
  let b = bands[k]
  let bit2 = floor(b/4)
  let bit1 = floor((b - 4*bit2)/2)
  let bit0 = b - 4*bit2 - 2*bit1
  alterparam bx0=$&bit0
  alterparam bx1=$&bit1
  alterparam bx2=$&bit2
  reset

* STEP FROM A SHORT COARSE RUN
  tran 13p 10n 0 13p
  let vh = v(vdd)[0]/2
  meas tran ta when v(ck)=$&vh rise=3
  meas tran tb when v(ck)=$&vh rise=6
  let tst = (tb - ta)/3/70
  tran $&tst $&tstop 0 $&tst
  let vh = v(vdd)[0]/2

* Whole periods inside each window. meas keeps seven digits, so each window is read as one
* duration: its two end times would carry 1 ps of rounding, 10 ppm of a window.
  meas tran tp trig v(ck) val=$&vh rise=1 td=$&tfirst targ v(ck) val=$&vh rise=11 td=$&tfirst
  let periods = floor(0.98*twindow*10/tp)
  let last = periods + 1
  meas tran t1 trig v(ck) val=$&vh rise=1 td=$&tfirst targ v(ck) val=$&vh rise=$&last td=$&tfirst
  meas tran t2 trig v(ck) val=$&vh rise=1 td=$&tlast targ v(ck) val=$&vh rise=$&last td=$&tlast
  let f1 = periods/t1
  let f2 = periods/t2
  let drift = abs(f2 - f1)/f1*1e6
  if drift > worst
    let worst = drift
  end
  let g1 = f1/1e9
  let g2 = f2/1e9
  echo "f_first_b{$&b}_ghz = $&g1"
  echo "f_last_b{$&b}_ghz = $&g2"
  echo "drift_b{$&b}_ppm = $&drift"
  let k = k + 1
end

* FIGURES
let drift_ppm = worst
echo "drift_ppm = $&drift_ppm"
.endc
.end
