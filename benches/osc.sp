* osc: ring tuning curves per band with the bias block, bands ranked by frequency (javspecpll)
.param vctl=0.3 bx0=1 bx1=1 bx2=1
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vc vctrl 0 {vctl}
vb0 b0 0 {bx0*vdd}
vb1 b1 0 {bx1*vdd}
vb2 b2 0 {bx2*vdd}
ven en 0 {vdd}
* bias: icp into a diode-connected PMOS like the pump's iref; vpre unloaded
xb en icp ivco vpre vdd 0 bias
xpi icp icp vdd vdd sg13_lv_pmos w=2u l=1u
* ring on its own supply (vddr) for the power figure
xr vctrl b0 b1 b2 ivco en ck vddr 0 ring
cl ck 0 30f
* kick: start each transient from an unbalanced ring. The ring's bias settles with a time constant of
* about 7 ns after the kick, so every period is read from 35 ns on.
.ic v(xr.r1)=0 v(xr.r2)=1.1
.options method=trap
.control
let f03 = vector(8)*0
let f06 = vector(8)*0
let f09 = vector(8)*0
let p06 = vector(8)*0
let vset = vector(3)
let vset[0] = 0.3
let vset[1] = 0.6
let vset[2] = 0.9
let fg = 1.5e9
let fl = 0.8e9
let b = 7
while b >= 0
  let bit2 = floor(b/4)
  let bit1 = floor((b - 4*bit2)/2)
  let bit0 = b - 4*bit2 - 2*bit1
  alterparam bx0=$&bit0
  alterparam bx1=$&bit1
  alterparam bx2=$&bit2
  let iv = 0
  while iv < 3
    let vv = vset[iv]
    alterparam vctl=$&vv
    reset
    let tst = 1/(70*fg)
    let tsp = 35e-9 + 10/fl
    tran $&tst $&tsp 0 $&tst
    let vh = v(vdd)[0]/2
    meas tran ta when v(ck)=$&vh rise=1 td=35n
    meas tran tb when v(ck)=$&vh rise=7 td=35n
    let fr = 6/(tb - ta)
    let pr = -v(vdd)*i(vddr)
    meas tran pav avg pr from=$&ta to=$&tb
    if iv = 0
      let f03[b] = fr
    end
    if iv = 1
      let f06[b] = fr
      let p06[b] = pav
    end
    if iv = 2
      let f09[b] = fr
    end
    let fg = fr*1.25
    let fl = fg
    let iv = iv + 1
  end
  let fg = f03[b]/1.1
  let fl = fg
  let b = b - 1
end
* rank by the 0.6 V frequency: idx[0] slowest
let idx = vector(8)
let g = f06
let k = 0
while k < 8
  let best = 0
  let bv = 1e30
  let j = 0
  while j < 8
    if g[j] < bv
      let bv = g[j]
      let best = j
    end
    let j = j + 1
  end
  let idx[k] = best
  let g[best] = 1e31
  let k = k + 1
end
let ovmin = 1e3
let stepmax = 0
let k = 0
while k < 7
  let lo = idx[k]
  let hi = idx[k+1]
  let ov = (f09[lo] - f03[hi])/f03[hi]*100
  if ov < ovmin
    let ovmin = ov
  end
  let st = f06[hi]/f06[lo]
  if st > stepmax
    let stepmax = st
  end
  let k = k + 1
end
let fmin_ghz = f03[idx[0]]/1e9
let fmax_ghz = f09[idx[7]]/1e9
let overlap_pct = ovmin
let step_max = stepmax
* power in the band whose 0.6 V frequency is nearest 0.95 GHz
let bp = 0
let dbest = 1e30
let j = 0
while j < 8
  let dj = abs(f06[j] - 0.95e9)
  if dj < dbest
    let dbest = dj
    let bp = j
  end
  let j = j + 1
end
let power_mw = p06[bp]*1e3
let power_f_ghz = f06[bp]/1e9
let power_band = bp
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_pct = $&overlap_pct"
echo "step_max = $&step_max"
echo "power_mw = $&power_mw"
echo "power_f_ghz = $&power_f_ghz"
echo "power_band = $&power_band"
let g03 = f03/1e9
let g06 = f06/1e9
let g09 = f09/1e9
let kv = (f09 - f03)/0.6/1e6
let sp = (f09/f03 - 1)*100
let x0 = g03[0]
let x1 = g06[0]
let x2 = g09[0]
let x3 = kv[0]
let x4 = sp[0]
echo "f03_b0_ghz = $&x0"
echo "f06_b0_ghz = $&x1"
echo "f09_b0_ghz = $&x2"
echo "kvco_b0_mhz_v = $&x3"
echo "span_b0_pct = $&x4"
let x0 = g03[1]
let x1 = g06[1]
let x2 = g09[1]
let x3 = kv[1]
let x4 = sp[1]
echo "f03_b1_ghz = $&x0"
echo "f06_b1_ghz = $&x1"
echo "f09_b1_ghz = $&x2"
echo "kvco_b1_mhz_v = $&x3"
echo "span_b1_pct = $&x4"
let x0 = g03[2]
let x1 = g06[2]
let x2 = g09[2]
let x3 = kv[2]
let x4 = sp[2]
echo "f03_b2_ghz = $&x0"
echo "f06_b2_ghz = $&x1"
echo "f09_b2_ghz = $&x2"
echo "kvco_b2_mhz_v = $&x3"
echo "span_b2_pct = $&x4"
let x0 = g03[3]
let x1 = g06[3]
let x2 = g09[3]
let x3 = kv[3]
let x4 = sp[3]
echo "f03_b3_ghz = $&x0"
echo "f06_b3_ghz = $&x1"
echo "f09_b3_ghz = $&x2"
echo "kvco_b3_mhz_v = $&x3"
echo "span_b3_pct = $&x4"
let x0 = g03[4]
let x1 = g06[4]
let x2 = g09[4]
let x3 = kv[4]
let x4 = sp[4]
echo "f03_b4_ghz = $&x0"
echo "f06_b4_ghz = $&x1"
echo "f09_b4_ghz = $&x2"
echo "kvco_b4_mhz_v = $&x3"
echo "span_b4_pct = $&x4"
let x0 = g03[5]
let x1 = g06[5]
let x2 = g09[5]
let x3 = kv[5]
let x4 = sp[5]
echo "f03_b5_ghz = $&x0"
echo "f06_b5_ghz = $&x1"
echo "f09_b5_ghz = $&x2"
echo "kvco_b5_mhz_v = $&x3"
echo "span_b5_pct = $&x4"
let x0 = g03[6]
let x1 = g06[6]
let x2 = g09[6]
let x3 = kv[6]
let x4 = sp[6]
echo "f03_b6_ghz = $&x0"
echo "f06_b6_ghz = $&x1"
echo "f09_b6_ghz = $&x2"
echo "kvco_b6_mhz_v = $&x3"
echo "span_b6_pct = $&x4"
let x0 = g03[7]
let x1 = g06[7]
let x2 = g09[7]
let x3 = kv[7]
let x4 = sp[7]
echo "f03_b7_ghz = $&x0"
echo "f06_b7_ghz = $&x1"
echo "f09_b7_ghz = $&x2"
echo "kvco_b7_mhz_v = $&x3"
echo "span_b7_pct = $&x4"
.endc
.end
