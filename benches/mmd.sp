mmd bench: division ratio, the p latch (R1), 15/16 alternation (issue 4), power
* Ports of the block: ck p0 p1 p2 p3 p4 fb vdd vss. Run through signoff (models, corner, vdd):
*   signoff sim signoff/javspecpll.toml mmd --corner tt
* Pass 1 finds the phase of fb at N = 10 (t0: an fb rising edge; dfall: fall delay minus rise delay).
* Pass 2 repeats pass 1 exactly up to the first change of p, then steps p through a schedule placed
* on the fb edges that a correct divider makes (ck 1.2 GHz, 30 ps edges, p edges 50 ps):
*   periods 0-11   N = 10, 19, 20, each change launched at mid-period (ref's falling edge in lock)
*   periods 12-27  changes at fb's rising edge (0, -0.2 ns, +0.2 ns) and at its falling edge, the
*                  latch edge (-0.3 ns, +0.3 ns)
*   periods 28-41  N alternates 15, 16 every period (p4 toggles every period), launched at mid-period
* Every period is checked against the expected count; a change on the latch edge may give the old or
* the new N for the one period it decides. Pass 3: power at 0.95 GHz, N = 19. Pass 4: N = 19 at 1.3 GHz.

.param fck=1.2e9 t0=1 dfall=0
.param i0=0 i1=1 i2=0 i3=1 i4=0
.option method=trap
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 0.1n 30p 30p {0.5/fck-30p} {1/fck})
vp0 p0 0 pwl(0 {vdd*i0}
+ {t0+20.8083n} 0 {t0+20.8583n} {vdd}
+ {t0+72.8917n} {vdd} {t0+72.9417n} 0
+ {t0+146.6417n} 0 {t0+146.6917n} {vdd}
+ {t0+194.7750n} {vdd} {t0+194.8250n} 0
+ {t0+244.3417n} 0 {t0+244.3917n} {vdd}
+ {t0+dfall+294.6750n} {vdd} {t0+dfall+294.7250n} 0
+ {t0+dfall+343.6083n} 0 {t0+dfall+343.6583n} {vdd}
+ {t0+397.0583n} {vdd} {t0+397.1083n} {vdd}
+ {t0+412.8917n} {vdd} {t0+412.9417n} 0
+ {t0+428.7250n} 0 {t0+428.7750n} {vdd}
+ {t0+441.2250n} {vdd} {t0+441.2750n} 0
+ {t0+454.5583n} 0 {t0+454.6083n} {vdd}
+ {t0+467.0583n} {vdd} {t0+467.1083n} 0
+ {t0+480.3917n} 0 {t0+480.4417n} {vdd}
+ {t0+492.8917n} {vdd} {t0+492.9417n} 0
+ {t0+506.2250n} 0 {t0+506.2750n} {vdd}
+ {t0+518.7250n} {vdd} {t0+518.7750n} 0
+ {t0+532.0583n} 0 {t0+532.1083n} {vdd}
+ {t0+544.5583n} {vdd} {t0+544.6083n} 0
+ {t0+557.8917n} 0 {t0+557.9417n} {vdd}
+ {t0+570.3917n} {vdd} {t0+570.4417n} 0)
vp1 p1 0 pwl(0 {vdd*i1}
+ {t0+20.8083n} {vdd} {t0+20.8583n} {vdd}
+ {t0+72.8917n} {vdd} {t0+72.9417n} 0
+ {t0+146.6417n} 0 {t0+146.6917n} {vdd}
+ {t0+194.7750n} {vdd} {t0+194.8250n} 0
+ {t0+244.3417n} 0 {t0+244.3917n} {vdd}
+ {t0+dfall+294.6750n} {vdd} {t0+dfall+294.7250n} 0
+ {t0+dfall+343.6083n} 0 {t0+dfall+343.6583n} {vdd}
+ {t0+397.0583n} {vdd} {t0+397.1083n} {vdd}
+ {t0+412.8917n} {vdd} {t0+412.9417n} 0
+ {t0+428.7250n} 0 {t0+428.7750n} {vdd}
+ {t0+441.2250n} {vdd} {t0+441.2750n} 0
+ {t0+454.5583n} 0 {t0+454.6083n} {vdd}
+ {t0+467.0583n} {vdd} {t0+467.1083n} 0
+ {t0+480.3917n} 0 {t0+480.4417n} {vdd}
+ {t0+492.8917n} {vdd} {t0+492.9417n} 0
+ {t0+506.2250n} 0 {t0+506.2750n} {vdd}
+ {t0+518.7250n} {vdd} {t0+518.7750n} 0
+ {t0+532.0583n} 0 {t0+532.1083n} {vdd}
+ {t0+544.5583n} {vdd} {t0+544.6083n} 0
+ {t0+557.8917n} 0 {t0+557.9417n} {vdd}
+ {t0+570.3917n} {vdd} {t0+570.4417n} 0)
vp2 p2 0 pwl(0 {vdd*i2}
+ {t0+20.8083n} 0 {t0+20.8583n} 0
+ {t0+72.8917n} 0 {t0+72.9417n} {vdd}
+ {t0+146.6417n} {vdd} {t0+146.6917n} 0
+ {t0+194.7750n} 0 {t0+194.8250n} {vdd}
+ {t0+244.3417n} {vdd} {t0+244.3917n} 0
+ {t0+dfall+294.6750n} 0 {t0+dfall+294.7250n} {vdd}
+ {t0+dfall+343.6083n} {vdd} {t0+dfall+343.6583n} 0
+ {t0+397.0583n} 0 {t0+397.1083n} {vdd}
+ {t0+412.8917n} {vdd} {t0+412.9417n} 0
+ {t0+428.7250n} 0 {t0+428.7750n} {vdd}
+ {t0+441.2250n} {vdd} {t0+441.2750n} 0
+ {t0+454.5583n} 0 {t0+454.6083n} {vdd}
+ {t0+467.0583n} {vdd} {t0+467.1083n} 0
+ {t0+480.3917n} 0 {t0+480.4417n} {vdd}
+ {t0+492.8917n} {vdd} {t0+492.9417n} 0
+ {t0+506.2250n} 0 {t0+506.2750n} {vdd}
+ {t0+518.7250n} {vdd} {t0+518.7750n} 0
+ {t0+532.0583n} 0 {t0+532.1083n} {vdd}
+ {t0+544.5583n} {vdd} {t0+544.6083n} 0
+ {t0+557.8917n} 0 {t0+557.9417n} {vdd}
+ {t0+570.3917n} {vdd} {t0+570.4417n} 0)
vp3 p3 0 pwl(0 {vdd*i3}
+ {t0+20.8083n} {vdd} {t0+20.8583n} 0
+ {t0+72.8917n} 0 {t0+72.9417n} 0
+ {t0+146.6417n} 0 {t0+146.6917n} 0
+ {t0+194.7750n} 0 {t0+194.8250n} 0
+ {t0+244.3417n} 0 {t0+244.3917n} 0
+ {t0+dfall+294.6750n} 0 {t0+dfall+294.7250n} 0
+ {t0+dfall+343.6083n} 0 {t0+dfall+343.6583n} 0
+ {t0+397.0583n} 0 {t0+397.1083n} {vdd}
+ {t0+412.8917n} {vdd} {t0+412.9417n} 0
+ {t0+428.7250n} 0 {t0+428.7750n} {vdd}
+ {t0+441.2250n} {vdd} {t0+441.2750n} 0
+ {t0+454.5583n} 0 {t0+454.6083n} {vdd}
+ {t0+467.0583n} {vdd} {t0+467.1083n} 0
+ {t0+480.3917n} 0 {t0+480.4417n} {vdd}
+ {t0+492.8917n} {vdd} {t0+492.9417n} 0
+ {t0+506.2250n} 0 {t0+506.2750n} {vdd}
+ {t0+518.7250n} {vdd} {t0+518.7750n} 0
+ {t0+532.0583n} 0 {t0+532.1083n} {vdd}
+ {t0+544.5583n} {vdd} {t0+544.6083n} 0
+ {t0+557.8917n} 0 {t0+557.9417n} {vdd}
+ {t0+570.3917n} {vdd} {t0+570.4417n} 0)
vp4 p4 0 pwl(0 {vdd*i4}
+ {t0+20.8083n} 0 {t0+20.8583n} {vdd}
+ {t0+72.8917n} {vdd} {t0+72.9417n} {vdd}
+ {t0+146.6417n} {vdd} {t0+146.6917n} {vdd}
+ {t0+194.7750n} {vdd} {t0+194.8250n} {vdd}
+ {t0+244.3417n} {vdd} {t0+244.3917n} {vdd}
+ {t0+dfall+294.6750n} {vdd} {t0+dfall+294.7250n} {vdd}
+ {t0+dfall+343.6083n} {vdd} {t0+dfall+343.6583n} {vdd}
+ {t0+397.0583n} {vdd} {t0+397.1083n} 0
+ {t0+412.8917n} 0 {t0+412.9417n} {vdd}
+ {t0+428.7250n} {vdd} {t0+428.7750n} 0
+ {t0+441.2250n} 0 {t0+441.2750n} {vdd}
+ {t0+454.5583n} {vdd} {t0+454.6083n} 0
+ {t0+467.0583n} 0 {t0+467.1083n} {vdd}
+ {t0+480.3917n} {vdd} {t0+480.4417n} 0
+ {t0+492.8917n} 0 {t0+492.9417n} {vdd}
+ {t0+506.2250n} {vdd} {t0+506.2750n} 0
+ {t0+518.7250n} 0 {t0+518.7750n} {vdd}
+ {t0+532.0583n} {vdd} {t0+532.1083n} 0
+ {t0+544.5583n} 0 {t0+544.6083n} {vdd}
+ {t0+557.8917n} {vdd} {t0+557.9417n} 0
+ {t0+570.3917n} 0 {t0+570.4417n} {vdd})
x1 ck p0 p1 p2 p3 p4 fb vdd vss mmd
cfb fb 0 20f
.csparam vddc={vdd}

.control
set noaskquit
let vh = vddc/2
* ---- pass 1: phase of fb at N = 10 ----
tran 20p 40n uic
let r4 = -1
let f4 = -1
meas tran r4 when v(fb)=$&vh rise=4
meas tran f4 when v(fb)=$&vh fall=4
let ok1 = (r4 gt 0) & (f4 gt r4)
if ok1 eq 0
  echo mmd_error = 1
  quit
end
let df = f4 - r4 - 2/1.2e9
* fb delay from the ck rising edge (50 % to 50 %); ck edges are at 0.1 ns + 15 ps + m / fck
let tk = r4 - 0.115e-9
let fb_delay_ps = (tk - floor(tk * 1.2e9) / 1.2e9) * 1e12
print fb_delay_ps
alterparam t0 = $&r4
alterparam dfall = $&df
reset
* ---- pass 2: the schedule ----
let tstop = r4 + 625e-9
tran 20p $&tstop uic
let nr = 43
let rr = vector(nr)
let k = 0
while k lt nr
  let jj = k + 4
  let fbrise = -1
  meas tran fbrise when v(fb)=$&vh rise=$&jj
  let rr[k] = fbrise
  let k = k + 1
end
let expn = vector(42)
let altn = vector(42)
compose expn values 10 10 10 10 19 19 19 19 20 20 20 20 19 19 19 20 20 20 19 19 19 20 20 20 20 19 19 19 15 16 15 16 15 16 15 16 15 16 15 16 15 16
compose altn values 10 10 10 10 19 19 19 19 20 20 20 20 19 19 19 20 20 20 19 19 19 19 20 20 19 19 19 19 15 16 15 16 15 16 15 16 15 16 15 16 15 16
let okall = 1
let k = 0
while k lt nr
  if rr[k] lt 0
    let okall = 0
  end
  let k = k + 1
end
if okall eq 0
  echo mmd_error = 2
else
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
    if k lt 12
      if good eq 0
        let r1_at_ref_fall_ok = 0
      end
    end
    if k ge 12
      if k lt 28
        if good eq 0
          let r1_near_fb_ok = 0
        end
      end
    end
    if k ge 28
      if good eq 0
        let alt1516_bad = alt1516_bad + 1
      end
    end
    let k = k + 1
  end
  let alt1516_ok = alt1516_bad eq 0
  set plist = ( )
  let k = 0
  while k lt 42
    let pk = per[k]
    set plist = ( $plist $&pk )
    let k = k + 1
  end
  echo periods (ck cycles, expected in the deck header): $plist
  print r1_at_ref_fall_ok r1_near_fb_ok alt1516_ok alt1516_bad
end
* ---- pass 3: power at 0.95 GHz, N = 19 ----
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
meas tran ra when v(fb)=$&vh rise=4
meas tran rb when v(fb)=$&vh rise=6
if (ra gt 0) & (rb gt ra)
  let iavg = 1
  meas tran iavg avg i(vdd) from=$&ra to=$&rb
  if iavg lt 0
    let power_uw = -iavg * vddc * 1e6
    let div_n19_0g95 = (rb - ra) * 0.95e9 / 2
    print power_uw div_n19_0g95
* ck input load: the charge the ideal ck source gives over one rising edge, divided by vdd
    let m = ceil((ra - 0.1e-9) * 0.95e9)
    let ta = 0.1e-9 + m / 0.95e9 - 5e-12
    let tb = ta + 65e-12
    let qck = 1
    meas tran qck integ i(vck) from=$&ta to=$&tb
    if qck lt 0
      let ck_load_ff = -qck / vddc * 1e15
      print ck_load_ff
    end
  else
    echo mmd_error = 5
  end
else
  echo mmd_error = 3
end
* ---- pass 4: N = 19 at 1.3 GHz (first cell's top speed) ----
alterparam fck = 1.3e9
reset
tran 20p 95n uic
let ra = -1
let rb = -1
meas tran ra when v(fb)=$&vh rise=3
meas tran rb when v(fb)=$&vh rise=5
if (ra gt 0) & (rb gt ra)
  let div_n19_1g3 = (rb - ra) * 1.3e9 / 2
  print div_n19_1g3
else
  echo mmd_error = 4
end
.endc
.end

