* osc: ring tuning curves per band with the bias block, bands ranked by frequency (javspecpll)
.param bx0=1 bx1=1 bx2=1 vlo=0.3 vmid=0.6 t1=100n t2=200n tr=0.1n
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vc vctrl 0 pwl(0 {vlo} {t1} {vlo} {t1+tr} {vmid} {t2} {vmid} {t2+tr} 0.9)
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
* kick: each band starts from an unbalanced ring, every node low as in the loop's runs. The ring's
* bias settles with a time constant of about 7 ns after the kick, so the first window opens at 35 ns.
* After a vctrl step it settles in about 2 ns, and the next window opens 15 ns after the step.
.ic v(xr.r1)=0 v(xr.r2)=0 v(xr.r3)=0
.options method=trap
.control
let f03 = vector(8)*0
let f06 = vector(8)*0
let f09 = vector(8)*0
let p06 = vector(8)*0
let flo = vector(3)
let tw = vector(3)
let tend = vector(3)
let fr = vector(3)
let tkick = 35e-9
let tsettle = 15e-9
let tramp = 0.1e-9
let fg = 0
let b = 7
let stretch = 1
let over = 1
let k = 0

* STEP SIZE FOR BAND 7
* A short coarse run at 0.9 V reads the top frequency a few percent low. osc_fmax.sp makes the
* same run, so both decks take the same step for band 7.
alterparam vlo=0.9
alterparam vmid=0.9
reset
tran 13p 10n 0 13p
let vh = v(vdd)[0]/2
meas tran ta when v(ck)=$&vh rise=3
meas tran tb when v(ck)=$&vh rise=6
let fg = 1.1*3/(tb - ta)
let flo[0] = fg/2.2
let flo[1] = fg/1.6
let flo[2] = fg/1.2

* BANDS
* One transient a band, six periods read at each vctrl level. Each step moves the bias block's
* filtered gate (fg) through its output device, and fg recovers over microseconds, so vctrl only
* steps up. Stepped down, the 0.3 V level read up to 0.17 % fast.
while b >= 0
  let bit2 = floor(b/4)
  let bit1 = floor((b - 4*bit2)/2)
  let bit0 = b - 4*bit2 - 2*bit1
  alterparam bx0=$&bit0
  alterparam bx1=$&bit1
  alterparam bx2=$&bit2
  alterparam vlo=0.3
  alterparam vmid=0.6
* A window that runs into the next step would read two levels, so the band is run again with
* longer levels.
  let stretch = 1
  let over = 1
  while over > 0
    let tw[0] = tkick
    let tend[0] = tw[0] + 8*stretch/flo[0]
    let tw[1] = tend[0] + tramp + tsettle
    let tend[1] = tw[1] + 8*stretch/flo[1]
    let tw[2] = tend[1] + tramp + tsettle
    let tend[2] = tw[2] + 8*stretch/flo[2]
    let x1 = tend[0]
    let x2 = tend[1]
    let tsp = tend[2]
    alterparam t1=$&x1
    alterparam t2=$&x2
    reset
    let tst = 1/(70*fg)
    tran $&tst $&tsp 0 $&tst
    let vh = v(vdd)[0]/2
    let pr = -v(vdd)*i(vddr)
    let over = 0
    let k = 0
    while k < 3
      let td = tw[k]
      meas tran ta when v(ck)=$&vh rise=1 td=$&td
      meas tran tb when v(ck)=$&vh rise=7 td=$&td
      let fr[k] = 6/(tb - ta)
      if tb > tend[k]
        let over = 1
      end
      if k = 1
        meas tran pav avg pr from=$&ta to=$&tb
      end
      let k = k + 1
    end
    let stretch = stretch*1.5
  end
  let f03[b] = fr[0]
  let f06[b] = fr[1]
  let f09[b] = fr[2]
  let p06[b] = pav

* guesses for the band below, which is about 1.2 times slower
  let fg = f09[b]/1.15
  let flo[0] = f03[b]/1.3
  let flo[1] = f06[b]/1.3
  let flo[2] = f09[b]/1.3
  let b = b - 1
end

* RANKING AND OVERLAP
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

* POWER
* band whose 0.6 V frequency is nearest 0.95 GHz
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

* FIGURES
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
let b = 0
while b < 8
  let x0 = g03[b]
  let x1 = g06[b]
  let x2 = g09[b]
  let x3 = kv[b]
  let x4 = sp[b]
  echo "f03_b{$&b}_ghz = $&x0"
  echo "f06_b{$&b}_ghz = $&x1"
  echo "f09_b{$&b}_ghz = $&x2"
  echo "kvco_b{$&b}_mhz_v = $&x3"
  echo "span_b{$&b}_pct = $&x4"
  let b = b + 1
end
.endc
.end
