mmd bench: division ratio, the p latches, 15/16 alternation, word changes about fb's edges, latency, fb delay, power

.param fck=1.2e9 t0=1 dfall=0
.param i0=0 i1=1 i2=0 i3=1 i4=0
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vddm vddm 0 {vdd}

* CK FROM A TAP BUFFER
* A 200 ps ramp stands for the ring node. The two inverters have the ring's tap-buffer sizes.
vckin ckin 0 pulse(0 {vdd} 0.1n 200p 200p {0.5/fck-200p} {1/fck})
xtap1p k1 ckin vdd vdd sg13_lv_pmos w=2u l=0.13u
xtap1n k1 ckin 0 0 sg13_lv_nmos w=0.8u l=0.13u
xtap2p ck k1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtap2n ck k1 0 0 sg13_lv_nmos w=3.2u l=0.13u
ck1 k1 0 2f
* sdfd toggle, obuf input and wire beside the mmd on the ck net
cckload ck 0 12f

* DIVISION WORD THROUGH 200 OHM
* Edges last 200 ps and changes are centred on the schedule. The words of periods 0-25 (N = 10, 19,
* 20, then 16 and 15 alternating) change at mid-period, which stands for ref's fall in lock. From
* period 26 the word alternates between 19 and 12, so every bit changes each time. These changes are
* placed from 0.5 ns before to 0.5 ns after fb's fall in 0.1 ns steps (periods 25-35), then at the
* same offsets about fb's rise, every second period (37-57), where the word is captured. The rise
* changes run from the outside in and end at -0.1 ns, the one nearest the capture point, whose
* outcome may differ by corner. vsw is high while the word is 19 and is added to p0, p1 and p4. vswb
* is high while it is 12 and is added to p2 and p3.
vp0 pa0 0 pwl(0 {vdd*i0}
+ {t0+20.7333n} 0 {t0+20.9333n} {vdd}
+ {t0+72.8167n} {vdd} {t0+73.0167n} 0
+ {t0+138.2333n} 0 {t0+138.4333n} 0
+ {t0+154.9000n} 0 {t0+155.1000n} {vdd}
+ {t0+169.9000n} {vdd} {t0+170.1000n} 0
+ {t0+182.8167n} 0 {t0+183.0167n} {vdd}
+ {t0+195.7333n} {vdd} {t0+195.9333n} 0
+ {t0+208.6500n} 0 {t0+208.8500n} {vdd}
+ {t0+221.5667n} {vdd} {t0+221.7667n} 0
+ {t0+234.4833n} 0 {t0+234.6833n} {vdd}
+ {t0+247.4000n} {vdd} {t0+247.6000n} 0
+ {t0+260.3167n} 0 {t0+260.5167n} {vdd}
+ {t0+273.2333n} {vdd} {t0+273.4333n} 0
+ {t0+286.1500n} 0 {t0+286.3500n} {vdd}
+ {t0+299.0667n} {vdd} {t0+299.2667n} 0
+ {t0+311.9833n} 0 {t0+312.1833n} {vdd}
+ {t0+324.9000n} {vdd} {t0+325.1000n} 0)
vp1 pa1 0 pwl(0 {vdd*i1}
+ {t0+20.7333n} {vdd} {t0+20.9333n} {vdd}
+ {t0+72.8167n} {vdd} {t0+73.0167n} 0
+ {t0+138.2333n} 0 {t0+138.4333n} 0
+ {t0+154.9000n} 0 {t0+155.1000n} {vdd}
+ {t0+169.9000n} {vdd} {t0+170.1000n} 0
+ {t0+182.8167n} 0 {t0+183.0167n} {vdd}
+ {t0+195.7333n} {vdd} {t0+195.9333n} 0
+ {t0+208.6500n} 0 {t0+208.8500n} {vdd}
+ {t0+221.5667n} {vdd} {t0+221.7667n} 0
+ {t0+234.4833n} 0 {t0+234.6833n} {vdd}
+ {t0+247.4000n} {vdd} {t0+247.6000n} 0
+ {t0+260.3167n} 0 {t0+260.5167n} {vdd}
+ {t0+273.2333n} {vdd} {t0+273.4333n} 0
+ {t0+286.1500n} 0 {t0+286.3500n} {vdd}
+ {t0+299.0667n} {vdd} {t0+299.2667n} 0
+ {t0+311.9833n} 0 {t0+312.1833n} {vdd}
+ {t0+324.9000n} {vdd} {t0+325.1000n} 0)
vp2 pa2 0 pwl(0 {vdd*i2}
+ {t0+20.7333n} 0 {t0+20.9333n} 0
+ {t0+72.8167n} 0 {t0+73.0167n} {vdd}
+ {t0+138.2333n} {vdd} {t0+138.4333n} 0
+ {t0+154.9000n} 0 {t0+155.1000n} {vdd}
+ {t0+169.9000n} {vdd} {t0+170.1000n} 0
+ {t0+182.8167n} 0 {t0+183.0167n} {vdd}
+ {t0+195.7333n} {vdd} {t0+195.9333n} 0
+ {t0+208.6500n} 0 {t0+208.8500n} {vdd}
+ {t0+221.5667n} {vdd} {t0+221.7667n} 0
+ {t0+234.4833n} 0 {t0+234.6833n} {vdd}
+ {t0+247.4000n} {vdd} {t0+247.6000n} 0
+ {t0+260.3167n} 0 {t0+260.5167n} {vdd}
+ {t0+273.2333n} {vdd} {t0+273.4333n} 0
+ {t0+286.1500n} 0 {t0+286.3500n} {vdd}
+ {t0+299.0667n} {vdd} {t0+299.2667n} 0
+ {t0+311.9833n} 0 {t0+312.1833n} {vdd}
+ {t0+324.9000n} {vdd} {t0+325.1000n} 0)
vp3 pa3 0 pwl(0 {vdd*i3}
+ {t0+20.7333n} {vdd} {t0+20.9333n} 0
+ {t0+72.8167n} 0 {t0+73.0167n} 0
+ {t0+138.2333n} 0 {t0+138.4333n} 0
+ {t0+154.9000n} 0 {t0+155.1000n} {vdd}
+ {t0+169.9000n} {vdd} {t0+170.1000n} 0
+ {t0+182.8167n} 0 {t0+183.0167n} {vdd}
+ {t0+195.7333n} {vdd} {t0+195.9333n} 0
+ {t0+208.6500n} 0 {t0+208.8500n} {vdd}
+ {t0+221.5667n} {vdd} {t0+221.7667n} 0
+ {t0+234.4833n} 0 {t0+234.6833n} {vdd}
+ {t0+247.4000n} {vdd} {t0+247.6000n} 0
+ {t0+260.3167n} 0 {t0+260.5167n} {vdd}
+ {t0+273.2333n} {vdd} {t0+273.4333n} 0
+ {t0+286.1500n} 0 {t0+286.3500n} {vdd}
+ {t0+299.0667n} {vdd} {t0+299.2667n} 0
+ {t0+311.9833n} 0 {t0+312.1833n} {vdd}
+ {t0+324.9000n} {vdd} {t0+325.1000n} 0)
vp4 pa4 0 pwl(0 {vdd*i4}
+ {t0+20.7333n} 0 {t0+20.9333n} {vdd}
+ {t0+72.8167n} {vdd} {t0+73.0167n} {vdd}
+ {t0+138.2333n} {vdd} {t0+138.4333n} {vdd}
+ {t0+154.9000n} {vdd} {t0+155.1000n} 0
+ {t0+169.9000n} 0 {t0+170.1000n} {vdd}
+ {t0+182.8167n} {vdd} {t0+183.0167n} 0
+ {t0+195.7333n} 0 {t0+195.9333n} {vdd}
+ {t0+208.6500n} {vdd} {t0+208.8500n} 0
+ {t0+221.5667n} 0 {t0+221.7667n} {vdd}
+ {t0+234.4833n} {vdd} {t0+234.6833n} 0
+ {t0+247.4000n} 0 {t0+247.6000n} {vdd}
+ {t0+260.3167n} {vdd} {t0+260.5167n} 0
+ {t0+273.2333n} 0 {t0+273.4333n} {vdd}
+ {t0+286.1500n} {vdd} {t0+286.3500n} 0
+ {t0+299.0667n} 0 {t0+299.2667n} {vdd}
+ {t0+311.9833n} {vdd} {t0+312.1833n} 0
+ {t0+324.9000n} 0 {t0+325.1000n} 0)
vsw sw 0 pwl(0 0
+ {t0+324.9000n} 0 {t0+325.1000n} 0
+ {t0+dfall+333.5667n} 0 {t0+dfall+333.7667n} {vdd}
+ {t0+dfall+345.3333n} {vdd} {t0+dfall+345.5333n} 0
+ {t0+dfall+356.2667n} 0 {t0+dfall+356.4667n} {vdd}
+ {t0+dfall+371.3667n} {vdd} {t0+dfall+371.5667n} 0
+ {t0+dfall+382.3000n} 0 {t0+dfall+382.5000n} {vdd}
+ {t0+dfall+397.4000n} {vdd} {t0+dfall+397.6000n} 0
+ {t0+dfall+408.3333n} 0 {t0+dfall+408.5333n} {vdd}
+ {t0+dfall+423.4333n} {vdd} {t0+dfall+423.6333n} 0
+ {t0+dfall+434.3667n} 0 {t0+dfall+434.5667n} {vdd}
+ {t0+dfall+449.4667n} {vdd} {t0+dfall+449.6667n} 0
+ {t0+dfall+460.4000n} 0 {t0+dfall+460.6000n} {vdd}
+ {t0+482.7333n} {vdd} {t0+482.9333n} 0
+ {t0+509.5667n} 0 {t0+509.7667n} {vdd}
+ {t0+528.6667n} {vdd} {t0+528.8667n} 0
+ {t0+555.3000n} 0 {t0+555.5000n} {vdd}
+ {t0+574.6000n} {vdd} {t0+574.8000n} 0
+ {t0+601.0333n} 0 {t0+601.2333n} {vdd}
+ {t0+620.5333n} {vdd} {t0+620.7333n} 0
+ {t0+646.7667n} 0 {t0+646.9667n} {vdd}
+ {t0+666.6667n} {vdd} {t0+666.8667n} 0
+ {t0+698.2333n} 0 {t0+698.4333n} {vdd}
+ {t0+718.1333n} {vdd} {t0+718.3333n} 0)
vswb swb 0 pwl(0 0
+ {t0+324.9000n} 0 {t0+325.1000n} {vdd}
+ {t0+dfall+333.5667n} {vdd} {t0+dfall+333.7667n} 0
+ {t0+dfall+345.3333n} 0 {t0+dfall+345.5333n} {vdd}
+ {t0+dfall+356.2667n} {vdd} {t0+dfall+356.4667n} 0
+ {t0+dfall+371.3667n} 0 {t0+dfall+371.5667n} {vdd}
+ {t0+dfall+382.3000n} {vdd} {t0+dfall+382.5000n} 0
+ {t0+dfall+397.4000n} 0 {t0+dfall+397.6000n} {vdd}
+ {t0+dfall+408.3333n} {vdd} {t0+dfall+408.5333n} 0
+ {t0+dfall+423.4333n} 0 {t0+dfall+423.6333n} {vdd}
+ {t0+dfall+434.3667n} {vdd} {t0+dfall+434.5667n} 0
+ {t0+dfall+449.4667n} 0 {t0+dfall+449.6667n} {vdd}
+ {t0+dfall+460.4000n} {vdd} {t0+dfall+460.6000n} 0
+ {t0+482.7333n} 0 {t0+482.9333n} {vdd}
+ {t0+509.5667n} {vdd} {t0+509.7667n} 0
+ {t0+528.6667n} 0 {t0+528.8667n} {vdd}
+ {t0+555.3000n} {vdd} {t0+555.5000n} 0
+ {t0+574.6000n} 0 {t0+574.8000n} {vdd}
+ {t0+601.0333n} {vdd} {t0+601.2333n} 0
+ {t0+620.5333n} 0 {t0+620.7333n} {vdd}
+ {t0+646.7667n} {vdd} {t0+646.9667n} 0
+ {t0+666.6667n} 0 {t0+666.8667n} {vdd}
+ {t0+698.2333n} {vdd} {t0+698.4333n} 0
+ {t0+718.1333n} 0 {t0+718.3333n} {vdd})
ep0 pin0 pa0 sw 0 1
ep1 pin1 pa1 sw 0 1
ep2 pin2 pa2 swb 0 1
ep3 pin3 pa3 swb 0 1
ep4 pin4 pa4 sw 0 1
rp0 pin0 p0 200
rp1 pin1 p1 200
rp2 pin2 p2 200
rp3 pin3 p3 200
rp4 pin4 p4 200

* DEVICE UNDER TEST
x1 ck p0 p1 p2 p3 p4 fb vddm 0 mmd

* FB INTO THE PFD AND THE LOGIC
vrefl refl 0 0
xload refl fb vdd upl upbl dnl dnbl vdd 0 pfd
cfb fb 0 8f

.csparam vddc={vdd}

.control
set noaskquit
let vh = vddc / 2

* PASS 1: PHASE OF FB AT N = 10
* The first period after the start can take N = 31 (ff_cold), so the pass runs to 70 ns.
tran 20p 70n uic
let r4 = -1
let f4 = -1
meas tran r4 when v(fb)=$&vh rise=4
meas tran f4 when v(fb)=$&vh fall=4
if (r4 le 0) | (f4 le r4)
  echo mmd_error = 1
  quit 1
end
let df = f4 - r4 - 2 / 1.2e9
alterparam t0 = $&r4
alterparam dfall = $&df
reset

* PASS 2: THE SCHEDULE
* Every period is compared with expn. A change at fb's rise may give altn for the one period it
* decides. The run ends 16 ns late, so that a split word of 31 in the last period still ends in it.
let tstop = r4 + 786e-9
tran 20p $&tstop uic
let nr = 61
let rr = vector(nr)
let k = 0
while k lt nr
  let edge = k + 4
  let fbrise = -1
  meas tran fbrise when v(fb)=$&vh rise=$&edge
  if fbrise lt 0
    echo mmd_error = 2
    quit 1
  end
  let rr[k] = fbrise
  let k = k + 1
end
let expn = vector(60)
let altn = vector(60)
compose expn values 10 10 10 10 19 19 19 19 20 20 20 20 16 15 16 15 16 15 16 15 16 15 16 15 16 15 12 19 12 19 12 19 12 19 12 19 12 19 12 12 12 19 12 12 12 19 12 12 12 19 12 12 12 19 19 12 12 19 12 12
compose altn values 10 10 10 10 19 19 19 19 20 20 20 20 16 15 16 15 16 15 16 15 16 15 16 15 16 15 12 19 12 19 12 19 12 19 12 19 12 19 19 12 19 19 19 12 19 19 19 12 19 19 19 12 19 19 12 12 19 19 19 12
let per = vector(60)
let k = 0
while k lt 60
  let per[k] = floor((rr[k+1] - rr[k]) * 1.2e9 + 0.5)
  let k = k + 1
end
let div_n10 = (rr[4] - rr[0]) * 1.2e9 / 4
let div_n19 = (rr[8] - rr[4]) * 1.2e9 / 4
let div_n20 = (rr[12] - rr[8]) * 1.2e9 / 4
print div_n10 div_n19 div_n20
let r1_at_ref_fall_ok = 1
let alt1516_bad = 0
let r1_near_fb_ok = 1
let capture_split_periods = 0
let k = 0
while k lt 60
  let good = (per[k] eq expn[k]) | (per[k] eq altn[k])
  if good eq 0
    if k lt 12
      let r1_at_ref_fall_ok = 0
    end
    if (k ge 12) & (k lt 26)
      let alt1516_bad = alt1516_bad + 1
    end
    if k ge 26
      let r1_near_fb_ok = 0
    end
  end
  if (k ge 26) & (per[k] ne 12) & (per[k] ne 19)
    let capture_split_periods = capture_split_periods + 1
  end
  let k = k + 1
end
set plist = ( )
let k = 0
while k lt 60
  let pk = per[k]
  set plist = ( $plist $&pk )
  let k = k + 1
end
echo periods: $plist

* SWEEP PLACEMENT
* Each change of vsw is timed against the fb edge it was placed on. A change more than 20 ps off its
* offset counts as a split, so a schedule that has slipped cannot pass.
let offset = vector(22)
compose offset values (-0.5) (-0.4) (-0.3) (-0.2) (-0.1) 0 0.1 0.2 0.3 0.4 0.5 (-0.5) 0.5 (-0.4) 0.4 (-0.3) 0.3 (-0.2) 0.2 0.1 0 (-0.1)
set olist = ( )
let k = 0
while k lt 22
  let c = k + 1
  let tsw = -1
  meas tran tsw when v(sw)=$&vh cross=$&c
  let tedge = -1
  if k lt 11
    let edge = k + 29
    meas tran tedge when v(fb)=$&vh fall=$&edge
  else
    let tedge = rr[2 * k + 15]
  end
  let placed = floor((tsw - tedge) * 1e12 + 0.5)
  set olist = ( $olist $&placed )
  if (tsw lt 0) | (tedge lt 0) | (abs(tsw - tedge - offset[k] * 1e-9) gt 20e-12)
    let capture_split_periods = capture_split_periods + 1
  end
  let k = k + 1
end
echo placed offsets in ps: $olist
print r1_at_ref_fall_ok r1_near_fb_ok alt1516_bad capture_split_periods

* LATENCY
* The first word change (N = 10 to 19) reaches p0 in period j; the first period of 19 starts
* latency_periods fb edges later.
let tl = -1
meas tran tl when v(p0)=$&vh rise=1
let j = -1
let k = 0
while k lt nr
  if rr[k] lt tl
    let j = k
  end
  let k = k + 1
end
let first = -1
let k = 59
while k ge 0
  if (per[k] ne 10) & (k gt j)
    let first = k
  end
  let k = k - 1
end
if (j lt 0) | (first lt 0)
  echo mmd_error = 3
  quit 1
end
let latency_periods = first - j
print latency_periods

* PASS 3: POWER AND FB DELAY AT 0.95 GHZ, N = 19
alterparam fck = 0.95e9
alterparam t0 = 1
alterparam i0 = 1
alterparam i1 = 1
alterparam i2 = 0
alterparam i3 = 0
alterparam i4 = 1
reset
tran 20p 130n uic
let ra = -1
let rb = -1
let tc = -1
meas tran ra when v(fb)=$&vh rise=4
meas tran rb when v(fb)=$&vh rise=6
meas tran tc when v(ck)=$&vh rise=3
if (ra le 0) | (rb le ra) | (tc le 0)
  echo mmd_error = 4
  quit 1
end
let iavg = 1
meas tran iavg avg i(vddm) from=$&ra to=$&rb
let power_uw = -iavg * vddc * 1e6
let div_n19_0g95 = (rb - ra) * 0.95e9 / 2
* ck rises at the pin repeat every 1/fck, so the last one before fb is found from one of them
let lag = (ra - tc) * 0.95e9
let fb_delay_ps = (lag - floor(lag)) / 0.95e9 * 1e12
print power_uw div_n19_0g95 fb_delay_ps

* PASS 4: N = 19 AT 1.3 GHZ
alterparam fck = 1.3e9
reset
tran 20p 95n uic
let ra = -1
let rb = -1
meas tran ra when v(fb)=$&vh rise=3
meas tran rb when v(fb)=$&vh rise=5
if (ra le 0) | (rb le ra)
  echo mmd_error = 5
  quit 1
end
let div_n19_1g3 = (rb - ra) * 1.3e9 / 2
print div_n19_1g3
.endc
.end
