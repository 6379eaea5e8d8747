mmd bench: division ratio, the p latch, 15/16 alternation, latency, fb delay, power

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
* Edges last 200 ps. Changes are centred on the schedule: mid-period for periods 0-11, fb's rise
* (0, -0.2, +0.2 ns) and fb's fall (-0.3, +0.3 ns) for periods 12-27, N alternating 15 and 16 from
* period 28. The launch at mid-period stands for ref's fall in lock.
vp0 pin0 0 pwl(0 {vdd*i0}
+ {t0+20.7333n} 0 {t0+20.9333n} {vdd}
+ {t0+72.8167n} {vdd} {t0+73.0167n} 0
+ {t0+146.5667n} 0 {t0+146.7667n} {vdd}
+ {t0+194.7000n} {vdd} {t0+194.9000n} 0
+ {t0+244.2667n} 0 {t0+244.4667n} {vdd}
+ {t0+dfall+294.6000n} {vdd} {t0+dfall+294.8000n} 0
+ {t0+dfall+343.5333n} 0 {t0+dfall+343.7333n} {vdd}
+ {t0+396.9833n} {vdd} {t0+397.1833n} {vdd}
+ {t0+412.8167n} {vdd} {t0+413.0167n} 0
+ {t0+428.6500n} 0 {t0+428.8500n} {vdd}
+ {t0+441.1500n} {vdd} {t0+441.3500n} 0
+ {t0+454.4833n} 0 {t0+454.6833n} {vdd}
+ {t0+466.9833n} {vdd} {t0+467.1833n} 0
+ {t0+480.3167n} 0 {t0+480.5167n} {vdd}
+ {t0+492.8167n} {vdd} {t0+493.0167n} 0
+ {t0+506.1500n} 0 {t0+506.3500n} {vdd}
+ {t0+518.6500n} {vdd} {t0+518.8500n} 0
+ {t0+531.9833n} 0 {t0+532.1833n} {vdd}
+ {t0+544.4833n} {vdd} {t0+544.6833n} 0
+ {t0+557.8167n} 0 {t0+558.0167n} {vdd}
+ {t0+570.3167n} {vdd} {t0+570.5167n} 0)
vp1 pin1 0 pwl(0 {vdd*i1}
+ {t0+20.7333n} {vdd} {t0+20.9333n} {vdd}
+ {t0+72.8167n} {vdd} {t0+73.0167n} 0
+ {t0+146.5667n} 0 {t0+146.7667n} {vdd}
+ {t0+194.7000n} {vdd} {t0+194.9000n} 0
+ {t0+244.2667n} 0 {t0+244.4667n} {vdd}
+ {t0+dfall+294.6000n} {vdd} {t0+dfall+294.8000n} 0
+ {t0+dfall+343.5333n} 0 {t0+dfall+343.7333n} {vdd}
+ {t0+396.9833n} {vdd} {t0+397.1833n} {vdd}
+ {t0+412.8167n} {vdd} {t0+413.0167n} 0
+ {t0+428.6500n} 0 {t0+428.8500n} {vdd}
+ {t0+441.1500n} {vdd} {t0+441.3500n} 0
+ {t0+454.4833n} 0 {t0+454.6833n} {vdd}
+ {t0+466.9833n} {vdd} {t0+467.1833n} 0
+ {t0+480.3167n} 0 {t0+480.5167n} {vdd}
+ {t0+492.8167n} {vdd} {t0+493.0167n} 0
+ {t0+506.1500n} 0 {t0+506.3500n} {vdd}
+ {t0+518.6500n} {vdd} {t0+518.8500n} 0
+ {t0+531.9833n} 0 {t0+532.1833n} {vdd}
+ {t0+544.4833n} {vdd} {t0+544.6833n} 0
+ {t0+557.8167n} 0 {t0+558.0167n} {vdd}
+ {t0+570.3167n} {vdd} {t0+570.5167n} 0)
vp2 pin2 0 pwl(0 {vdd*i2}
+ {t0+20.7333n} 0 {t0+20.9333n} 0
+ {t0+72.8167n} 0 {t0+73.0167n} {vdd}
+ {t0+146.5667n} {vdd} {t0+146.7667n} 0
+ {t0+194.7000n} 0 {t0+194.9000n} {vdd}
+ {t0+244.2667n} {vdd} {t0+244.4667n} 0
+ {t0+dfall+294.6000n} 0 {t0+dfall+294.8000n} {vdd}
+ {t0+dfall+343.5333n} {vdd} {t0+dfall+343.7333n} 0
+ {t0+396.9833n} 0 {t0+397.1833n} {vdd}
+ {t0+412.8167n} {vdd} {t0+413.0167n} 0
+ {t0+428.6500n} 0 {t0+428.8500n} {vdd}
+ {t0+441.1500n} {vdd} {t0+441.3500n} 0
+ {t0+454.4833n} 0 {t0+454.6833n} {vdd}
+ {t0+466.9833n} {vdd} {t0+467.1833n} 0
+ {t0+480.3167n} 0 {t0+480.5167n} {vdd}
+ {t0+492.8167n} {vdd} {t0+493.0167n} 0
+ {t0+506.1500n} 0 {t0+506.3500n} {vdd}
+ {t0+518.6500n} {vdd} {t0+518.8500n} 0
+ {t0+531.9833n} 0 {t0+532.1833n} {vdd}
+ {t0+544.4833n} {vdd} {t0+544.6833n} 0
+ {t0+557.8167n} 0 {t0+558.0167n} {vdd}
+ {t0+570.3167n} {vdd} {t0+570.5167n} 0)
vp3 pin3 0 pwl(0 {vdd*i3}
+ {t0+20.7333n} {vdd} {t0+20.9333n} 0
+ {t0+72.8167n} 0 {t0+73.0167n} 0
+ {t0+146.5667n} 0 {t0+146.7667n} 0
+ {t0+194.7000n} 0 {t0+194.9000n} 0
+ {t0+244.2667n} 0 {t0+244.4667n} 0
+ {t0+dfall+294.6000n} 0 {t0+dfall+294.8000n} 0
+ {t0+dfall+343.5333n} 0 {t0+dfall+343.7333n} 0
+ {t0+396.9833n} 0 {t0+397.1833n} {vdd}
+ {t0+412.8167n} {vdd} {t0+413.0167n} 0
+ {t0+428.6500n} 0 {t0+428.8500n} {vdd}
+ {t0+441.1500n} {vdd} {t0+441.3500n} 0
+ {t0+454.4833n} 0 {t0+454.6833n} {vdd}
+ {t0+466.9833n} {vdd} {t0+467.1833n} 0
+ {t0+480.3167n} 0 {t0+480.5167n} {vdd}
+ {t0+492.8167n} {vdd} {t0+493.0167n} 0
+ {t0+506.1500n} 0 {t0+506.3500n} {vdd}
+ {t0+518.6500n} {vdd} {t0+518.8500n} 0
+ {t0+531.9833n} 0 {t0+532.1833n} {vdd}
+ {t0+544.4833n} {vdd} {t0+544.6833n} 0
+ {t0+557.8167n} 0 {t0+558.0167n} {vdd}
+ {t0+570.3167n} {vdd} {t0+570.5167n} 0)
vp4 pin4 0 pwl(0 {vdd*i4}
+ {t0+20.7333n} 0 {t0+20.9333n} {vdd}
+ {t0+72.8167n} {vdd} {t0+73.0167n} {vdd}
+ {t0+146.5667n} {vdd} {t0+146.7667n} {vdd}
+ {t0+194.7000n} {vdd} {t0+194.9000n} {vdd}
+ {t0+244.2667n} {vdd} {t0+244.4667n} {vdd}
+ {t0+dfall+294.6000n} {vdd} {t0+dfall+294.8000n} {vdd}
+ {t0+dfall+343.5333n} {vdd} {t0+dfall+343.7333n} {vdd}
+ {t0+396.9833n} {vdd} {t0+397.1833n} 0
+ {t0+412.8167n} 0 {t0+413.0167n} {vdd}
+ {t0+428.6500n} {vdd} {t0+428.8500n} 0
+ {t0+441.1500n} 0 {t0+441.3500n} {vdd}
+ {t0+454.4833n} {vdd} {t0+454.6833n} 0
+ {t0+466.9833n} 0 {t0+467.1833n} {vdd}
+ {t0+480.3167n} {vdd} {t0+480.5167n} 0
+ {t0+492.8167n} 0 {t0+493.0167n} {vdd}
+ {t0+506.1500n} {vdd} {t0+506.3500n} 0
+ {t0+518.6500n} 0 {t0+518.8500n} {vdd}
+ {t0+531.9833n} {vdd} {t0+532.1833n} 0
+ {t0+544.4833n} 0 {t0+544.6833n} {vdd}
+ {t0+557.8167n} {vdd} {t0+558.0167n} 0
+ {t0+570.3167n} 0 {t0+570.5167n} {vdd})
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
tran 20p 40n uic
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
* Every period is compared with expn. A change on the latch edge may give altn for the one period
* it decides.
let tstop = r4 + 625e-9
tran 20p $&tstop uic
let nr = 43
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
let expn = vector(42)
let altn = vector(42)
compose expn values 10 10 10 10 19 19 19 19 20 20 20 20 19 19 19 20 20 20 19 19 19 20 20 20 20 19 19 19 15 16 15 16 15 16 15 16 15 16 15 16 15 16
compose altn values 10 10 10 10 19 19 19 19 20 20 20 20 19 19 19 20 20 20 19 19 19 19 20 20 19 19 19 19 15 16 15 16 15 16 15 16 15 16 15 16 15 16
let per = vector(42)
let k = 0
while k lt 42
  let per[k] = floor((rr[k+1] - rr[k]) * 1.2e9 + 0.5)
  let k = k + 1
end
let div_n10 = (rr[4] - rr[0]) * 1.2e9 / 4
let div_n19 = (rr[8] - rr[4]) * 1.2e9 / 4
let div_n20 = (rr[12] - rr[8]) * 1.2e9 / 4
print div_n10 div_n19 div_n20
let r1_at_ref_fall_ok = 1
let r1_near_fb_ok = 1
let alt1516_bad = 0
let k = 0
while k lt 42
  let good = (per[k] eq expn[k]) | (per[k] eq altn[k])
  if good eq 0
    if k lt 12
      let r1_at_ref_fall_ok = 0
    end
    if (k ge 12) & (k lt 28)
      let r1_near_fb_ok = 0
    end
    if k ge 28
      let alt1516_bad = alt1516_bad + 1
    end
  end
  let k = k + 1
end
set plist = ( )
let k = 0
while k lt 42
  let pk = per[k]
  set plist = ( $plist $&pk )
  let k = k + 1
end
echo periods: $plist
print r1_at_ref_fall_ok r1_near_fb_ok alt1516_bad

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
let k = 41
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
