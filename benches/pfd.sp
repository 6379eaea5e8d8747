pfd bench: reset overlap, path skew, dead zone (net pump charge per cycle vs phase offset), power
* Nine copies of pfd + cp (code 6, 30 uA), each with vctrl held at 0.6 V by an ideal source, run side
* by side at 50 MHz; copy k sees fb delayed by d_k against ref (d > 0: ref leads, UP wins, charge
* into vctrl is positive). q_<d>ps_fc = charge into vctrl over the first reference period after
* rst falls (3 ns to 23 ns; the pump starts from its operating point).
* reset_ps: overlap of up and dn (both above vdd/2) with coincident edges; skew_ps: ref->up minus
* fb->dn delay (50 % to 50 %). deadzone_ps: for each sign, the smallest |d| whose charge has the right
* sign and at least half of Icp*|d| (Icp measured by the cp bench, 30 uA here); the larger of the two
* signs; 5 means the detector resolves the smallest offset tried. deadzone_rel_ps: the same with the
* charge at zero offset (switch charge injection, skew, mismatch: offset_ps = q(0)/Icp) removed first.
* wdiff_<d>_ps: up pulse width minus dn pulse width at the pfd outputs (ideal: d). power_uw: one pfd (the nine pfd
* supplies share vddp; their mean).

.option method=trap
vddp vddp 0 {vdd}
vdda vdda 0 {vdd}
vref ref 0 pulse(0 {vdd} 5n 30p 30p 9.97n 20n)
vrst rst 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
ven en 0 {vdd}
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 0

vfb_m50 fb_m50 0 pulse(0 {vdd} 4950p 30p 30p 9.97n 20n)
xp_m50 ref fb_m50 rst up_m50 upb_m50 dn_m50 dnb_m50 vddp 0 pfd
xc_m50 up_m50 upb_m50 dn_m50 dnb_m50 c0 c1 c2 c3 ir_m50 en vc_m50 vdda 0 cp
ii_m50 ir_m50 0 10u
vvc_m50 vc_m50 0 0.6
vfb_m20 fb_m20 0 pulse(0 {vdd} 4980p 30p 30p 9.97n 20n)
xp_m20 ref fb_m20 rst up_m20 upb_m20 dn_m20 dnb_m20 vddp 0 pfd
xc_m20 up_m20 upb_m20 dn_m20 dnb_m20 c0 c1 c2 c3 ir_m20 en vc_m20 vdda 0 cp
ii_m20 ir_m20 0 10u
vvc_m20 vc_m20 0 0.6
vfb_m10 fb_m10 0 pulse(0 {vdd} 4990p 30p 30p 9.97n 20n)
xp_m10 ref fb_m10 rst up_m10 upb_m10 dn_m10 dnb_m10 vddp 0 pfd
xc_m10 up_m10 upb_m10 dn_m10 dnb_m10 c0 c1 c2 c3 ir_m10 en vc_m10 vdda 0 cp
ii_m10 ir_m10 0 10u
vvc_m10 vc_m10 0 0.6
vfb_m5 fb_m5 0 pulse(0 {vdd} 4995p 30p 30p 9.97n 20n)
xp_m5 ref fb_m5 rst up_m5 upb_m5 dn_m5 dnb_m5 vddp 0 pfd
xc_m5 up_m5 upb_m5 dn_m5 dnb_m5 c0 c1 c2 c3 ir_m5 en vc_m5 vdda 0 cp
ii_m5 ir_m5 0 10u
vvc_m5 vc_m5 0 0.6
vfb_p0 fb_p0 0 pulse(0 {vdd} 5000p 30p 30p 9.97n 20n)
xp_p0 ref fb_p0 rst up_p0 upb_p0 dn_p0 dnb_p0 vddp 0 pfd
xc_p0 up_p0 upb_p0 dn_p0 dnb_p0 c0 c1 c2 c3 ir_p0 en vc_p0 vdda 0 cp
ii_p0 ir_p0 0 10u
vvc_p0 vc_p0 0 0.6
vfb_p5 fb_p5 0 pulse(0 {vdd} 5005p 30p 30p 9.97n 20n)
xp_p5 ref fb_p5 rst up_p5 upb_p5 dn_p5 dnb_p5 vddp 0 pfd
xc_p5 up_p5 upb_p5 dn_p5 dnb_p5 c0 c1 c2 c3 ir_p5 en vc_p5 vdda 0 cp
ii_p5 ir_p5 0 10u
vvc_p5 vc_p5 0 0.6
vfb_p10 fb_p10 0 pulse(0 {vdd} 5010p 30p 30p 9.97n 20n)
xp_p10 ref fb_p10 rst up_p10 upb_p10 dn_p10 dnb_p10 vddp 0 pfd
xc_p10 up_p10 upb_p10 dn_p10 dnb_p10 c0 c1 c2 c3 ir_p10 en vc_p10 vdda 0 cp
ii_p10 ir_p10 0 10u
vvc_p10 vc_p10 0 0.6
vfb_p20 fb_p20 0 pulse(0 {vdd} 5020p 30p 30p 9.97n 20n)
xp_p20 ref fb_p20 rst up_p20 upb_p20 dn_p20 dnb_p20 vddp 0 pfd
xc_p20 up_p20 upb_p20 dn_p20 dnb_p20 c0 c1 c2 c3 ir_p20 en vc_p20 vdda 0 cp
ii_p20 ir_p20 0 10u
vvc_p20 vc_p20 0 0.6
vfb_p50 fb_p50 0 pulse(0 {vdd} 5050p 30p 30p 9.97n 20n)
xp_p50 ref fb_p50 rst up_p50 upb_p50 dn_p50 dnb_p50 vddp 0 pfd
xc_p50 up_p50 upb_p50 dn_p50 dnb_p50 c0 c1 c2 c3 ir_p50 en vc_p50 vdda 0 cp
ii_p50 ir_p50 0 10u
vvc_p50 vc_p50 0 0.6

.tran 1p 24n 0 10p

.control
run
let vd = v(vddp)[0]
let vh = vd/2
meas tran tref when v(ref)=$&vh rise=1 td=4n
meas tran tupr when v(up_p0)=$&vh rise=1 td=4n
meas tran tdnr when v(dn_p0)=$&vh rise=1 td=4n
meas tran tupf when v(up_p0)=$&vh fall=1 td=4n
meas tran tdnf when v(dn_p0)=$&vh fall=1 td=4n
meas tran ipfd avg i(vddp) from=3n to=23n
meas tran icp avg i(vdda) from=3n to=23n
meas tran qq_m50 integ i(vvc_m50) from=3n to=23n
meas tran qq_m20 integ i(vvc_m20) from=3n to=23n
meas tran qq_m10 integ i(vvc_m10) from=3n to=23n
meas tran qq_m5 integ i(vvc_m5) from=3n to=23n
meas tran qq_p0 integ i(vvc_p0) from=3n to=23n
meas tran qq_p5 integ i(vvc_p5) from=3n to=23n
meas tran qq_p10 integ i(vvc_p10) from=3n to=23n
meas tran qq_p20 integ i(vvc_p20) from=3n to=23n
meas tran qq_p50 integ i(vvc_p50) from=3n to=23n
meas tran ur_m50 when v(up_m50)=$&vh rise=1 td=4n
meas tran uf_m50 when v(up_m50)=$&vh fall=1 td=4n
meas tran dr_m50 when v(dn_m50)=$&vh rise=1 td=4n
meas tran df_m50 when v(dn_m50)=$&vh fall=1 td=4n
let wd_m50_ps = ((uf_m50 - ur_m50) - (df_m50 - dr_m50))*1e12
echo "wdiff_m50_ps = $&wd_m50_ps"
meas tran ur_m20 when v(up_m20)=$&vh rise=1 td=4n
meas tran uf_m20 when v(up_m20)=$&vh fall=1 td=4n
meas tran dr_m20 when v(dn_m20)=$&vh rise=1 td=4n
meas tran df_m20 when v(dn_m20)=$&vh fall=1 td=4n
let wd_m20_ps = ((uf_m20 - ur_m20) - (df_m20 - dr_m20))*1e12
echo "wdiff_m20_ps = $&wd_m20_ps"
meas tran ur_m10 when v(up_m10)=$&vh rise=1 td=4n
meas tran uf_m10 when v(up_m10)=$&vh fall=1 td=4n
meas tran dr_m10 when v(dn_m10)=$&vh rise=1 td=4n
meas tran df_m10 when v(dn_m10)=$&vh fall=1 td=4n
let wd_m10_ps = ((uf_m10 - ur_m10) - (df_m10 - dr_m10))*1e12
echo "wdiff_m10_ps = $&wd_m10_ps"
meas tran ur_m5 when v(up_m5)=$&vh rise=1 td=4n
meas tran uf_m5 when v(up_m5)=$&vh fall=1 td=4n
meas tran dr_m5 when v(dn_m5)=$&vh rise=1 td=4n
meas tran df_m5 when v(dn_m5)=$&vh fall=1 td=4n
let wd_m5_ps = ((uf_m5 - ur_m5) - (df_m5 - dr_m5))*1e12
echo "wdiff_m5_ps = $&wd_m5_ps"
meas tran ur_p0 when v(up_p0)=$&vh rise=1 td=4n
meas tran uf_p0 when v(up_p0)=$&vh fall=1 td=4n
meas tran dr_p0 when v(dn_p0)=$&vh rise=1 td=4n
meas tran df_p0 when v(dn_p0)=$&vh fall=1 td=4n
let wd_p0_ps = ((uf_p0 - ur_p0) - (df_p0 - dr_p0))*1e12
echo "wdiff_p0_ps = $&wd_p0_ps"
meas tran ur_p5 when v(up_p5)=$&vh rise=1 td=4n
meas tran uf_p5 when v(up_p5)=$&vh fall=1 td=4n
meas tran dr_p5 when v(dn_p5)=$&vh rise=1 td=4n
meas tran df_p5 when v(dn_p5)=$&vh fall=1 td=4n
let wd_p5_ps = ((uf_p5 - ur_p5) - (df_p5 - dr_p5))*1e12
echo "wdiff_p5_ps = $&wd_p5_ps"
meas tran ur_p10 when v(up_p10)=$&vh rise=1 td=4n
meas tran uf_p10 when v(up_p10)=$&vh fall=1 td=4n
meas tran dr_p10 when v(dn_p10)=$&vh rise=1 td=4n
meas tran df_p10 when v(dn_p10)=$&vh fall=1 td=4n
let wd_p10_ps = ((uf_p10 - ur_p10) - (df_p10 - dr_p10))*1e12
echo "wdiff_p10_ps = $&wd_p10_ps"
meas tran ur_p20 when v(up_p20)=$&vh rise=1 td=4n
meas tran uf_p20 when v(up_p20)=$&vh fall=1 td=4n
meas tran dr_p20 when v(dn_p20)=$&vh rise=1 td=4n
meas tran df_p20 when v(dn_p20)=$&vh fall=1 td=4n
let wd_p20_ps = ((uf_p20 - ur_p20) - (df_p20 - dr_p20))*1e12
echo "wdiff_p20_ps = $&wd_p20_ps"
meas tran ur_p50 when v(up_p50)=$&vh rise=1 td=4n
meas tran uf_p50 when v(up_p50)=$&vh fall=1 td=4n
meas tran dr_p50 when v(dn_p50)=$&vh rise=1 td=4n
meas tran df_p50 when v(dn_p50)=$&vh fall=1 td=4n
let wd_p50_ps = ((uf_p50 - ur_p50) - (df_p50 - dr_p50))*1e12
echo "wdiff_p50_ps = $&wd_p50_ps"
let reset_ps = (min(tupf, tdnf) - max(tupr, tdnr))*1e12
let skew_ps = (tupr - tdnr)*1e12
let power_uw = -ipfd*vd*1e6/9
let power_cp_uw = -icp*vd*1e6/9
echo "reset_ps = $&reset_ps"
echo "skew_ps = $&skew_ps"
let d_ref_up = (tupr - tref)*1e12
echo "ref_to_up_ps = $&d_ref_up"
echo "power_uw = $&power_uw"
echo "power_cp_avg_uw = $&power_cp_uw"
let q_m50ps_fc = qq_m50*1e15
echo "q_m50ps_fc = $&q_m50ps_fc"
let q_m20ps_fc = qq_m20*1e15
echo "q_m20ps_fc = $&q_m20ps_fc"
let q_m10ps_fc = qq_m10*1e15
echo "q_m10ps_fc = $&q_m10ps_fc"
let q_m5ps_fc = qq_m5*1e15
echo "q_m5ps_fc = $&q_m5ps_fc"
let q_p0ps_fc = qq_p0*1e15
echo "q_p0ps_fc = $&q_p0ps_fc"
let q_p5ps_fc = qq_p5*1e15
echo "q_p5ps_fc = $&q_p5ps_fc"
let q_p10ps_fc = qq_p10*1e15
echo "q_p10ps_fc = $&q_p10ps_fc"
let q_p20ps_fc = qq_p20*1e15
echo "q_p20ps_fc = $&q_p20ps_fc"
let q_p50ps_fc = qq_p50*1e15
echo "q_p50ps_fc = $&q_p50ps_fc"
let icp_ua = 30
let dzp = 999
let dzm = 999
if q_p50ps_fc >= 0.5*icp_ua*50*1e-3
  let dzp = 50
end
if q_p20ps_fc >= 0.5*icp_ua*20*1e-3
  let dzp = 20
end
if q_p10ps_fc >= 0.5*icp_ua*10*1e-3
  let dzp = 10
end
if q_p5ps_fc >= 0.5*icp_ua*5*1e-3
  let dzp = 5
end
if q_m50ps_fc <= -0.5*icp_ua*50*1e-3
  let dzm = 50
end
if q_m20ps_fc <= -0.5*icp_ua*20*1e-3
  let dzm = 20
end
if q_m10ps_fc <= -0.5*icp_ua*10*1e-3
  let dzm = 10
end
if q_m5ps_fc <= -0.5*icp_ua*5*1e-3
  let dzm = 5
end
let deadzone_ps = max(dzp, dzm)
echo "deadzone_ps = $&deadzone_ps"
let rzp = 999
let rzm = 999
if q_p50ps_fc - q_p0ps_fc >= 0.5*icp_ua*50*1e-3
  let rzp = 50
end
if q_p20ps_fc - q_p0ps_fc >= 0.5*icp_ua*20*1e-3
  let rzp = 20
end
if q_p10ps_fc - q_p0ps_fc >= 0.5*icp_ua*10*1e-3
  let rzp = 10
end
if q_p5ps_fc - q_p0ps_fc >= 0.5*icp_ua*5*1e-3
  let rzp = 5
end
if q_m50ps_fc - q_p0ps_fc <= -0.5*icp_ua*50*1e-3
  let rzm = 50
end
if q_m20ps_fc - q_p0ps_fc <= -0.5*icp_ua*20*1e-3
  let rzm = 20
end
if q_m10ps_fc - q_p0ps_fc <= -0.5*icp_ua*10*1e-3
  let rzm = 10
end
if q_m5ps_fc - q_p0ps_fc <= -0.5*icp_ua*5*1e-3
  let rzm = 5
end
let deadzone_rel_ps = max(rzp, rzm)
echo "deadzone_rel_ps = $&deadzone_rel_ps"
let offset_ps = q_p0ps_fc/icp_ua*1e3
echo "offset_ps = $&offset_ps"
let mono = 1
if q_m50ps_fc >= q_m20ps_fc
  let mono = 0
end
if q_m20ps_fc >= q_m10ps_fc
  let mono = 0
end
if q_m10ps_fc >= q_m5ps_fc
  let mono = 0
end
if q_m5ps_fc >= q_p0ps_fc
  let mono = 0
end
if q_p0ps_fc >= q_p5ps_fc
  let mono = 0
end
if q_p5ps_fc >= q_p10ps_fc
  let mono = 0
end
if q_p10ps_fc >= q_p20ps_fc
  let mono = 0
end
if q_p20ps_fc >= q_p50ps_fc
  let mono = 0
end
echo "monotonic = $&mono"
* near linear: slope of the end points and worst departure of any point from the line through q(0)
let slope = (q_p50ps_fc - q_m50ps_fc)/100
let slope_ua = slope*1e3
echo "slope_ua = $&slope_ua"
let linerr = 0
let e = abs(q_m50ps_fc - q_p0ps_fc - slope*(-50))
if e > linerr
  let linerr = e
end
let e = abs(q_m20ps_fc - q_p0ps_fc - slope*(-20))
if e > linerr
  let linerr = e
end
let e = abs(q_m10ps_fc - q_p0ps_fc - slope*(-10))
if e > linerr
  let linerr = e
end
let e = abs(q_m5ps_fc - q_p0ps_fc - slope*(-5))
if e > linerr
  let linerr = e
end
let e = abs(q_p0ps_fc - q_p0ps_fc - slope*(0))
if e > linerr
  let linerr = e
end
let e = abs(q_p5ps_fc - q_p0ps_fc - slope*(5))
if e > linerr
  let linerr = e
end
let e = abs(q_p10ps_fc - q_p0ps_fc - slope*(10))
if e > linerr
  let linerr = e
end
let e = abs(q_p20ps_fc - q_p0ps_fc - slope*(20))
if e > linerr
  let linerr = e
end
let e = abs(q_p50ps_fc - q_p0ps_fc - slope*(50))
if e > linerr
  let linerr = e
end
let lin_err_fc = linerr
echo "lin_err_fc = $&lin_err_fc"
.endc
.end
