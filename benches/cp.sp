cp bench: pump current per code, UP/DN match over vctrl, charge per pulse, power, en-low leakage

* SWITCH DRIVER
.subckt cp_drive in out vdd vss
Xp1    mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn1    mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp2    out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn2    out mid vss vss sg13_lv_nmos w=1u l=0.13u
.ends cp_drive

* SUPPLIES AND CONTROLS
* In the transient the code steps from 0 to 6 at 0.35 us and to 15 at 0.95 us, and pre falls at 0.2 us.
.param tr=50p
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddd vddd 0 {vdd}
ven en 0 {vdd}
vc0 c0 0 dc 0 pwl(0 0 0.95u 0 '0.95u+tr' {vdd})
vc1 c1 0 dc 0 pwl(0 0 0.35u 0 '0.35u+tr' {vdd})
vc2 c2 0 dc 0 pwl(0 0 0.35u 0 '0.35u+tr' {vdd})
vc3 c3 0 dc 0 pwl(0 0 0.95u 0 '0.95u+tr' {vdd})
vpc pre 0 dc 0 pwl(0 {vdd} 0.2u {vdd} '0.2u+tr' 0)

* BIAS
* The ring's sum diode loads ivco, and vpre feeds the loop filter's preset.
xb en icp ivco vpre vdd 0 bias
xpr ivco ivco vdd vdd sg13_lv_pmos w=192u l=1u ng=48

* PULSES
* Each switch input is driven by two inverters from a 200 ohm source with 50 ps edges. Every code
* gets a 10 ns UP pulse and 50 ns later a 10 ns DN pulse. At code 6 UP and then DN pulses of 0.1
* to 2 ns follow, 40 ns apart.
vsu su 0 dc 0 pwl(0 0
+ 0.25u 0 '0.25u+tr' {vdd} '0.25u+10n' {vdd} '0.25u+10n+tr' 0
+ 0.45u 0 '0.45u+tr' {vdd} '0.45u+10n' {vdd} '0.45u+10n+tr' 0
+ 0.55u 0 '0.55u+tr' {vdd} '0.55u+0.1n' {vdd} '0.55u+0.1n+tr' 0
+ 0.59u 0 '0.59u+tr' {vdd} '0.59u+0.2n' {vdd} '0.59u+0.2n+tr' 0
+ 0.63u 0 '0.63u+tr' {vdd} '0.63u+0.5n' {vdd} '0.63u+0.5n+tr' 0
+ 0.67u 0 '0.67u+tr' {vdd} '0.67u+1n' {vdd} '0.67u+1n+tr' 0
+ 0.71u 0 '0.71u+tr' {vdd} '0.71u+2n' {vdd} '0.71u+2n+tr' 0
+ 1.05u 0 '1.05u+tr' {vdd} '1.05u+10n' {vdd} '1.05u+10n+tr' 0)
vsd sd 0 dc 0 pwl(0 0
+ 0.3u 0 '0.3u+tr' {vdd} '0.3u+10n' {vdd} '0.3u+10n+tr' 0
+ 0.5u 0 '0.5u+tr' {vdd} '0.5u+10n' {vdd} '0.5u+10n+tr' 0
+ 0.75u 0 '0.75u+tr' {vdd} '0.75u+0.1n' {vdd} '0.75u+0.1n+tr' 0
+ 0.79u 0 '0.79u+tr' {vdd} '0.79u+0.2n' {vdd} '0.79u+0.2n+tr' 0
+ 0.83u 0 '0.83u+tr' {vdd} '0.83u+0.5n' {vdd} '0.83u+0.5n+tr' 0
+ 0.87u 0 '0.87u+tr' {vdd} '0.87u+1n' {vdd} '0.87u+1n+tr' 0
+ 0.91u 0 '0.91u+tr' {vdd} '0.91u+2n' {vdd} '0.91u+2n+tr' 0
+ 1.1u 0 '1.1u+tr' {vdd} '1.1u+10n' {vdd} '1.1u+10n+tr' 0)
bsub sub 0 v = {vdd} - v(su)
bsdb sdb 0 v = {vdd} - v(sd)
rsu su su1 200
rsub sub sub1 200
rsd sd sd1 200
rsdb sdb sdb1 200
xdu su1 up vddd 0 cp_drive
xdub sub1 upb vddd 0 cp_drive
xdd sd1 dn vddd 0 cp_drive
xddb sdb1 dnb vddd 0 cp_drive

* PUMP AND LOAD
* rhold ties vctrl to vvc for the DC points and is opened for the transient, where the loop
* filter alone holds vctrl.
xcp up upb dn dnb c0 c1 c2 c3 icp en cpo vddp 0 cp
vmeas cpo vctrl 0
xlf vctrl vpre pre vdd 0 lf
rhold vctrl vh 1
vvc vh 0 0.6

.options method=trap
.control
let iupv = vector(16)
let idnv = vector(16)
op
let vd = v(vdd)
set vdv = "$&vd"
let vp = v(vpre)
set vpv = "$&vp"
echo "vpre_v = $vpv"
set mmax = 0

* CURRENT PER CODE
* Every code at vctrl = vpre, and codes 0, 6 and 15 over vctrl 0.3 to 0.9 V for the match
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cc = $c
  let b3 = floor(cc/8)
  let b2 = floor((cc - 8*b3)/4)
  let b1 = floor((cc - 8*b3 - 4*b2)/2)
  let b0 = cc - 8*b3 - 4*b2 - 2*b1
  let v0 = b0*$vdv
  let v1 = b1*$vdv
  let v2 = b2*$vdv
  let v3 = b3*$vdv
  alter vc0 dc = $&v0
  alter vc1 dc = $&v1
  alter vc2 dc = $&v2
  alter vc3 dc = $&v3
  set vsweep = ( $vpv )
  if ($c eq 0) or ($c eq 6) or ($c eq 15)
    set vsweep = ( $vpv 0.3 0.45 0.6 0.75 0.9 )
  end
  set mcode = 0
  set first = 1
  foreach vv $vsweep
    alter vvc dc = $vv
    alter vsu dc = $vdv
    alter vsd dc = 0
    op
    let iu = i(vmeas)*1e6
    set iu_s = "$&iu"
    alter vsu dc = 0
    alter vsd dc = $vdv
    op
    let idn = -i(vmeas)*1e6
    if $first = 1
      let iupv[$c] = $iu_s
      let idnv[$c] = idn
      echo "iup_ua_c$c = $iu_s"
      echo "idn_ua_c$c = $&idn"
      set first = 0
    else
      let mm = 200*abs($iu_s - idn)/($iu_s + idn)
      let mprev = $mcode
      if mm > mprev
        set mcode = "$&mm"
      end
    end
  end
  if ($c eq 0) or ($c eq 6) or ($c eq 15)
    echo "mismatch_pct_c$c = $mcode"
    let mprev = $mmax
    let mthis = $mcode
    if mthis > mprev
      set mmax = "$mcode"
    end
  end
end
echo "mismatch_pct = $mmax"

* POWER
* Idle (both switches to the dump node) at vpre, and UP held at vctrl 0.3 V, where A1 sources the
* whole DN current.
alter vsu dc = 0
alter vsd dc = 0
alter vvc dc = $vpv
op
let pidle = -i(vddp)*v(vddp)*1e6
set pidle_s = "$&pidle"
echo "power_idle_uw = $pidle_s"
alter vsu dc = $vdv
alter vvc dc = 0.3
op
let pup = -i(vddp)*v(vddp)*1e6
echo "power_up_uw = $&pup"
let pw = $pidle_s
if pup > pw
  let pw = pup
end
echo "power_uw = $&pw"

* EN LOW
* The bias block is off as well, UP held at code 15.
alter ven dc = 0
op
let ioff = i(vmeas)*1e9
echo "ioff_vctrl_na = $&ioff"
let ioffd = -i(vddp)*1e9
echo "ioff_vdd_na = $&ioffd"
alter ven dc = $vdv
alter vsu dc = 0
alter vsd dc = 0

* PULSE CHARGE
* Charge into vctrl over 40 ns (30 ns for the short pulses) from each pulse start, less the idle
* current, against Icp times the pulse width at the steering pin (upb for UP, dn for DN).
alter rhold = 1e12
tran 10p 1.15u 0 20p
let vh = $vdv/2
let ddev = abs(v(xcp.dump) - v(vctrl))*1e3
meas tran ibase avg i(vmeas) from=0.21u to=0.245u
set qerr = 0
set dworst = 0
foreach c 0 6 15
  let tu = 0.25e-6
  if $c = 6
    let tu = 0.45e-6
  end
  if $c = 15
    let tu = 1.05e-6
  end
  let tdn = tu + 50e-9
  let tue = tu + 40e-9
  let tde = tu + 90e-9
  meas tran qu integ i(vmeas) from=$&tu to=$&tue
  meas tran wu1 when v(upb)=$&vh fall=1 from=$&tu
  meas tran wu2 when v(upb)=$&vh rise=1 from=$&tu
  meas tran qd integ i(vmeas) from=$&tdn to=$&tde
  meas tran wd1 when v(dn)=$&vh rise=1 from=$&tdn
  meas tran wd2 when v(dn)=$&vh fall=1 from=$&tdn
  meas tran dmax max ddev from=$&tu to=$&tde
  let eu = 100*((qu - ibase*40e-9)/(iupv[$c]*1e-6*(wu2 - wu1)) - 1)
  let ed = 100*(-(qd - ibase*40e-9)/(idnv[$c]*1e-6*(wd2 - wd1)) - 1)
  echo "dump_dev_mv_c$c = $&dmax"
  echo "q10_err_up_pct_c$c = $&eu"
  echo "q10_err_dn_pct_c$c = $&ed"
  let qprev = $qerr
  if abs(eu) > qprev
    let qprev = abs(eu)
  end
  if abs(ed) > qprev
    let qprev = abs(ed)
  end
  set qerr = "$&qprev"
  let dprev = $dworst
  if dmax > dprev
    set dworst = "$&dmax"
  end
end
echo "q10_err_pct = $qerr"
echo "dump_dev_mv = $dworst"

* SHORT PULSES AT CODE 6
* Least-squares line of charge over Icp against width: q_slope and its zero-width intercept.
let wx = vector(5)
let qy = vector(5)
let k = 0
foreach t0 0.55e-6 0.59e-6 0.63e-6 0.67e-6 0.71e-6
  let tend = $t0 + 30e-9
  meas tran wa when v(upb)=$&vh fall=1 from=$t0
  meas tran wb when v(upb)=$&vh rise=1 from=$t0
  meas tran qa integ i(vmeas) from=$t0 to=$&tend
  let wx[k] = wb - wa
  let qy[k] = (qa - ibase*30e-9)/(iupv[6]*1e-6)
  let k = k + 1
end
let xm = mean(wx)
let ym = mean(qy)
let slope = mean((wx - xm)*(qy - ym))/mean((wx - xm)^2)
let offs = (ym - slope*xm)*1e12
echo "q_slope = $&slope"
echo "q_offset_ps = $&offs"
let k = 0
foreach t0 0.75e-6 0.79e-6 0.83e-6 0.87e-6 0.91e-6
  let tend = $t0 + 30e-9
  meas tran wa when v(dn)=$&vh rise=1 from=$t0
  meas tran wb when v(dn)=$&vh fall=1 from=$t0
  meas tran qa integ i(vmeas) from=$t0 to=$&tend
  let wx[k] = wb - wa
  let qy[k] = -(qa - ibase*30e-9)/(idnv[6]*1e-6)
  let k = k + 1
end
let xm = mean(wx)
let ym = mean(qy)
let slope = mean((wx - xm)*(qy - ym))/mean((wx - xm)^2)
let offs = (ym - slope*xm)*1e12
echo "q_slope_dn = $&slope"
echo "q_offset_dn_ps = $&offs"
.endc
.end
