pfd bench: reset overlap, path skew, net pump charge against phase offset, power

* The net charge is a small difference of large pump charges. At the default reltol it moved by
* about 0.3 fC and looked non-monotonic at ff_cold.
.option method=trap reltol=1e-4

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vdda vdda 0 {vdd}

* CONTROLS
* rst falls at 3 ns. The pumps run at code 6.
vrst rstin 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)
ven en 0 {vdd}
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 0

* ONE PHASE OFFSET
* ref, fb and rst reach the pfd through 200 ohm, and the pump is its load. vctrl is held at 0.6 V so
* the charge into it can be integrated.
.subckt offset refin fbin rstin c0 c1 c2 c3 en vddp vdda vss
rref refin ref 200
rfb fbin fb 200
rrst rstin rst 200
xp ref fb rst up upb dn dnb vddp vss pfd
xc up upb dn dnb c0 c1 c2 c3 ir en vc vdda vss cp
ii ir vss 10u
vvc vc vss 0.6
.ends offset

* REF AND FB
* fb is offset by d against ref (d > 0: ref leads, the charge into vctrl is positive). Edges last 200 ps.
vref refin 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
vfb_m50 fb_m50 0 pulse(0 {vdd} 4950p 200p 200p 9.8n 20n)
vfb_m20 fb_m20 0 pulse(0 {vdd} 4980p 200p 200p 9.8n 20n)
vfb_m10 fb_m10 0 pulse(0 {vdd} 4990p 200p 200p 9.8n 20n)
vfb_m5 fb_m5 0 pulse(0 {vdd} 4995p 200p 200p 9.8n 20n)
vfb_p0 fb_p0 0 pulse(0 {vdd} 5000p 200p 200p 9.8n 20n)
vfb_p5 fb_p5 0 pulse(0 {vdd} 5005p 200p 200p 9.8n 20n)
vfb_p10 fb_p10 0 pulse(0 {vdd} 5010p 200p 200p 9.8n 20n)
vfb_p20 fb_p20 0 pulse(0 {vdd} 5020p 200p 200p 9.8n 20n)
vfb_p50 fb_p50 0 pulse(0 {vdd} 5050p 200p 200p 9.8n 20n)
xm50 refin fb_m50 rstin c0 c1 c2 c3 en vddp vdda 0 offset
xm20 refin fb_m20 rstin c0 c1 c2 c3 en vddp vdda 0 offset
xm10 refin fb_m10 rstin c0 c1 c2 c3 en vddp vdda 0 offset
xm5 refin fb_m5 rstin c0 c1 c2 c3 en vddp vdda 0 offset
xp0 refin fb_p0 rstin c0 c1 c2 c3 en vddp vdda 0 offset
xp5 refin fb_p5 rstin c0 c1 c2 c3 en vddp vdda 0 offset
xp10 refin fb_p10 rstin c0 c1 c2 c3 en vddp vdda 0 offset
xp20 refin fb_p20 rstin c0 c1 c2 c3 en vddp vdda 0 offset
xp50 refin fb_p50 rstin c0 c1 c2 c3 en vddp vdda 0 offset

.tran 1p 24n 0 10p

.control
run
let vd = v(vdd)[0]
let vh = vd / 2

* CHARGE AND WIDTH DIFFERENCE PER OFFSET
* Charge into vctrl over the first reference period after rst falls (3 to 23 ns).
* UP is timed on upb and DN on dn, the gates of the two switches into vctrl.
let dps = vector(9)
compose dps values (-50) (-20) (-10) (-5) 0 5 10 20 50
let qfc = vector(9)
let k = 0
foreach name m50 m20 m10 m5 p0 p5 p10 p20 p50
  let qq = 0
  meas tran qq integ i(v.x{$name}.vvc) from=3n to=23n
  let qfc[k] = qq * 1e15
  let uon = -1
  let uoff = -1
  let don = -1
  let doff = -1
  meas tran uon when v(x{$name}.upb)=$&vh fall=1 td=4n
  meas tran uoff when v(x{$name}.upb)=$&vh rise=1 td=4n
  meas tran don when v(x{$name}.dn)=$&vh rise=1 td=4n
  meas tran doff when v(x{$name}.dn)=$&vh fall=1 td=4n
  if (uon le 0) | (uoff le uon) | (don le 0) | (doff le don)
    echo pfd_error = 1
    quit 1
  end
  let wd = ((uoff - uon) - (doff - don)) * 1e12
  let qk = qfc[k]
  echo "wdiff_{$name}_ps = $&wd"
  echo "q_{$name}ps_fc = $&qk"
  let k = k + 1
end

* RESET OVERLAP, SKEW, POWER AT ZERO OFFSET
meas tran tref when v(xp0.ref)=$&vh rise=1 td=4n
meas tran tfb when v(xp0.fb)=$&vh rise=1 td=4n
meas tran upon when v(xp0.upb)=$&vh fall=1 td=4n
meas tran upoff when v(xp0.upb)=$&vh rise=1 td=4n
meas tran dnon when v(xp0.dn)=$&vh rise=1 td=4n
meas tran dnoff when v(xp0.dn)=$&vh fall=1 td=4n
meas tran ipfd avg i(vddp) from=3n to=23n
meas tran icp avg i(vdda) from=3n to=23n
let reset_ps = (min(upoff, dnoff) - max(upon, dnon)) * 1e12
let skew_ps = ((upon - tref) - (dnon - tfb)) * 1e12
let ref_to_up_ps = (upon - tref) * 1e12
let power_uw = -ipfd * vd * 1e6 / 9
let power_cp_avg_uw = -icp * vd * 1e6 / 9
print reset_ps skew_ps ref_to_up_ps power_uw power_cp_avg_uw

* SLOPE, OFFSET AND LOCK POINT
* The slope between the end points stands for Icp. zero_charge_offset_ps is the offset at which
* the net charge is zero, where the loop settles (positive with ref leading).
let slope = (qfc[8] - qfc[0]) / 100
let slope_ua = slope * 1e3
let offset_ps = qfc[4] / slope
let zero_charge_offset_ps = 999
let k = 0
while k lt 8
  let qa = qfc[k]
  let qb = qfc[k+1]
  if (qa le 0) & (qb gt 0)
    let zero_charge_offset_ps = dps[k] - qa * (dps[k+1] - dps[k]) / (qb - qa)
  end
  let k = k + 1
end
print slope_ua offset_ps zero_charge_offset_ps

* DEAD ZONE
* For each sign, the smallest offset from which every larger one gives a charge of the right sign
* and at least half of the slope times the offset; 5 ps is the smallest tried. deadzone_rel_ps
* first removes the charge at zero offset.
let dzp = 999
let dzm = 999
let rzp = 999
let rzm = 999
let okdp = 1
let okdm = 1
let okrp = 1
let okrm = 1
let k = 8
while k ge 5
  let d = dps[k]
  let okdp = okdp & (qfc[k] ge 0.5 * slope * d)
  let okrp = okrp & (qfc[k] - qfc[4] ge 0.5 * slope * d)
  if okdp
    let dzp = d
  end
  if okrp
    let rzp = d
  end
  let m = 8 - k
  let d = -dps[m]
  let okdm = okdm & (qfc[m] le -0.5 * slope * d)
  let okrm = okrm & (qfc[m] - qfc[4] le -0.5 * slope * d)
  if okdm
    let dzm = d
  end
  if okrm
    let rzm = d
  end
  let k = k - 1
end
let deadzone_ps = max(dzp, dzm)
let deadzone_rel_ps = max(rzp, rzm)
print deadzone_ps deadzone_rel_ps

* MONOTONIC AND NEAR LINEAR
let monotonic = 1
let lin_err_fc = 0
let k = 0
while k lt 9
  if k lt 8
    if qfc[k] ge qfc[k+1]
      let monotonic = 0
    end
  end
  let e = abs(qfc[k] - qfc[4] - slope * dps[k])
  if e gt lin_err_fc
    let lin_err_fc = e
  end
  let k = k + 1
end
print monotonic lin_err_fc
.endc
.end
