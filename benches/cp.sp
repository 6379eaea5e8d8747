cp bench: UP and DN currents per code and vctrl, UP/DN mismatch, power, en-low leakage
* iref from an ideal 10 uA sink (in the loop the bias block gives it); vctrl held by an ideal source.
* For each code (0, 6, 15) and vctrl (0.3 to 0.9 V in 0.15 V steps) the pump is held in UP (up high,
* dn low) and then in DN (dn high, up low); the current into / out of the vctrl source is the pump
* current. mismatch_pct = worst |Iup - Idn| / mean over those points. power_c15_uw, power_c6_uw: both
* switches off (idle between pulses), vctrl 0.6 V; power_up_c15_uw: UP held on; power_uw: the largest.

vdd vdd 0 {vdd}
iref iref 0 10u
ven en 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vvc vctrl 0 0.6
xcp up upb dn dnb c0 c1 c2 c3 iref en vctrl vdd 0 cp

.control
op
let vd = v(vdd)
set vdv = "$&vd"
set mmax = 0
let mmax = 0
set vcl = ( 0.3 0.45 0.6 0.75 0.9 )
set vcn = ( 03 045 06 075 09 )
* code 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vvc dc = 0.3
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c0_v03_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c0_v03_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.45
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c0_v045_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c0_v045_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.6
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c0_v06_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c0_v06_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.75
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c0_v075_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c0_v075_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.9
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c0_v09_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c0_v09_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
* code 6
alter vc0 dc = 0
alter vc1 dc = $vdv
alter vc2 dc = $vdv
alter vc3 dc = 0
alter vvc dc = 0.3
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c6_v03_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c6_v03_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.45
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c6_v045_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c6_v045_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.6
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c6_v06_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c6_v06_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.75
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c6_v075_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c6_v075_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.9
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c6_v09_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c6_v09_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
* code 15
alter vc0 dc = $vdv
alter vc1 dc = $vdv
alter vc2 dc = $vdv
alter vc3 dc = $vdv
alter vvc dc = 0.3
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c15_v03_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c15_v03_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.45
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c15_v045_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c15_v045_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.6
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c15_v06_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c15_v06_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.75
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c15_v075_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c15_v075_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
alter vvc dc = 0.9
alter vup dc = $vdv
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdv
op
let iu = i(vvc)*1e6
set iu_s = "$&iu"
echo "iup_c15_v09_ua = $iu_s"
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = $vdv
alter vdnb dc = 0
op
let idn = -i(vvc)*1e6
set idn_s = "$&idn"
echo "idn_c15_v09_ua = $idn_s"
let mm = 200*abs($iu_s - idn)/($iu_s + idn)
set mm_s = "$&mm"
let mprev = $mmax
if mm > mprev
  set mmax = "$mm_s"
end
echo "mismatch_pct = $mmax"
* idle power: both switches off, vctrl 0.6 V
alter vup dc = 0
alter vupb dc = $vdv
alter vdn dc = 0
alter vdnb dc = $vdv
alter vvc dc = 0.6
op
let p15 = -i(vdd)*v(vdd)*1e6
set p15_s = "$&p15"
echo "power_c15_uw = $p15_s"
alter vc0 dc = 0
alter vc3 dc = 0
op
let p6 = -i(vdd)*v(vdd)*1e6
set p6_s = "$&p6"
echo "power_c6_uw = $p6_s"
alter vc0 dc = $vdv
alter vc3 dc = $vdv
* UP held on at code 15, vctrl 0.3 V (the A1 buffer then sources the DN current into the dump node)
alter vup dc = $vdv
alter vupb dc = 0
alter vvc dc = 0.3
op
let pu = -i(vdd)*v(vdd)*1e6
set pu_s = "$&pu"
echo "power_up_c15_uw = $pu_s"
* power_uw: the largest supply draw of the three states above
let pw = $p15_s
if $pu_s > pw
  let pw = $pu_s
end
echo "power_uw = $&pw"
* en low (the bias block is off then too, so the iref sink is removed), UP held on at code 15:
* current into vctrl and supply current must be ~0
alter iref dc = 0
alter ven dc = 0
op
let ioff = i(vvc)*1e9
set ioff_s = "$&ioff"
echo "ioff_vctrl_na = $ioff_s"
let ioffd = -i(vdd)*1e9
set ioffd_s = "$&ioffd"
echo "ioff_vdd_na = $ioffd_s"
.endc
.end
