cp q10 bench: charge of a 10 ns UP or DN pulse against Icp x width, codes 0, 6 and 15, vctrl 0.45, 0.6 and 0.75 V

.include benches/cp_drive.spice

* SCHEDULE
* Each code has its own phase from a: UP held over [0, 200n], DN held over [200n, 400n], the idle
* current read over [430n, 460n], a 10 ns UP pulse at 460n and a 10 ns DN pulse at 510n, whose
* charge is read until 550n. The code then steps, ts before the next phase. After a step from code 0
* to 15 (tt) vbn is within 0.1 mV of its final value in 250 ns, before the DN hold's average starts.
.param tr=50p ts=50n span=560n
.param a0=20n a1={a0 + span + ts} a2={a1 + span + ts} tend={a2 + span}
.csparam a0={a0}
.csparam a1={a1}
.csparam a2={a2}
.csparam tend={tend}

* SUPPLIES AND CODE
vdd vdd 0 {vdd}
ven en 0 {vdd}
vc0 c0 0 dc 0 pwl(0 0 'a2-ts' 0 'a2-ts+tr' {vdd})
vc1 c1 0 dc 0 pwl(0 0 'a1-ts' 0 'a1-ts+tr' {vdd})
vc2 c2 0 dc 0 pwl(0 0 'a1-ts' 0 'a1-ts+tr' {vdd})
vc3 c3 0 dc 0 pwl(0 0 'a2-ts' 0 'a2-ts+tr' {vdd})

* SWITCH DRIVES
* Two inverters from a 200 ohm source with 50 ps edges on each switch input, shared by the three pumps.
vsu su 0 dc 0 pwl(0 0
+ 'a0' 0 'a0+tr' {vdd} 'a0+200n' {vdd} 'a0+200n+tr' 0
+ 'a0+460n' 0 'a0+460n+tr' {vdd} 'a0+470n' {vdd} 'a0+470n+tr' 0
+ 'a1' 0 'a1+tr' {vdd} 'a1+200n' {vdd} 'a1+200n+tr' 0
+ 'a1+460n' 0 'a1+460n+tr' {vdd} 'a1+470n' {vdd} 'a1+470n+tr' 0
+ 'a2' 0 'a2+tr' {vdd} 'a2+200n' {vdd} 'a2+200n+tr' 0
+ 'a2+460n' 0 'a2+460n+tr' {vdd} 'a2+470n' {vdd} 'a2+470n+tr' 0)
vsd sd 0 dc 0 pwl(0 0
+ 'a0+200n' 0 'a0+200n+tr' {vdd} 'a0+400n' {vdd} 'a0+400n+tr' 0
+ 'a0+510n' 0 'a0+510n+tr' {vdd} 'a0+520n' {vdd} 'a0+520n+tr' 0
+ 'a1+200n' 0 'a1+200n+tr' {vdd} 'a1+400n' {vdd} 'a1+400n+tr' 0
+ 'a1+510n' 0 'a1+510n+tr' {vdd} 'a1+520n' {vdd} 'a1+520n+tr' 0
+ 'a2+200n' 0 'a2+200n+tr' {vdd} 'a2+400n' {vdd} 'a2+400n+tr' 0
+ 'a2+510n' 0 'a2+510n+tr' {vdd} 'a2+520n' {vdd} 'a2+520n+tr' 0)
xsw su sd up upb dn dnb vdd cp_switches

* PUMPS
* Each pump draws its own 10 uA from iref, and its vctrl pin is held through a 0 V meter.
xcp1 up upb dn dnb c0 c1 c2 c3 iref1 en out1 vdd 0 cp
xcp2 up upb dn dnb c0 c1 c2 c3 iref2 en out2 vdd 0 cp
xcp3 up upb dn dnb c0 c1 c2 c3 iref3 en out3 vdd 0 cp
iref1 iref1 0 10u
iref2 iref2 0 10u
iref3 iref3 0 10u
vm1 out1 vc1 0
vm2 out2 vc2 0
vm3 out3 vc3 0
vv1 vc1 0 0.45
vv2 vc2 0 0.6
vv3 vc3 0 0.75

.options method=trap
.control
* The largest step is 25 ps, as in bench cp, whose notes give the reason.
tran 10p $&tend 0 25p
let vh = v(vdd)[0]/2
set qerr = 0
set phases = ( $&a0 $&a1 $&a2 )
set codes = ( 0 6 15 )
set labels = ( v045 v060 v075 )
foreach k 1 2 3
  set a = $phases[$k]
  set c = $codes[$k]
  let tu = $a + 460e-9
  let tue = tu + 40e-9
  let tdn = tu + 50e-9
  let tde = tu + 90e-9
  let tup1 = $a + 100e-9
  let tup2 = $a + 200e-9
  let tdn1 = $a + 300e-9
  let tdn2 = $a + 400e-9
  let tid1 = $a + 430e-9
  meas tran wu1 when v(upb)=$&vh fall=1 from=$&tu
  meas tran wu2 when v(upb)=$&vh rise=1 from=$&tu
  meas tran wd1 when v(dn)=$&vh rise=1 from=$&tdn
  meas tran wd2 when v(dn)=$&vh fall=1 from=$&tdn
  foreach p 1 2 3
    set v = $labels[$p]
    meas tran iup avg i(vm$p) from=$&tup1 to=$&tup2
    meas tran idn avg i(vm$p) from=$&tdn1 to=$&tdn2
    meas tran idle avg i(vm$p) from=$&tid1 to=$&tu
    meas tran qu integ i(vm$p) from=$&tu to=$&tue
    meas tran qd integ i(vm$p) from=$&tdn to=$&tde
    let eu = 100*((qu - idle*40e-9)/(iup*(wu2 - wu1)) - 1)
    let ed = 100*((qd - idle*40e-9)/(idn*(wd2 - wd1)) - 1)
    let iupa = iup*1e6
    let idna = -idn*1e6
    echo "icp_up_ua_{$v}_c$c = $&iupa"
    echo "icp_dn_ua_{$v}_c$c = $&idna"
    echo "q10_err_up_pct_{$v}_c$c = $&eu"
    echo "q10_err_dn_pct_{$v}_c$c = $&ed"
    let worst = $qerr
    if abs(eu) > worst
      let worst = abs(eu)
    end
    if abs(ed) > worst
      let worst = abs(ed)
    end
    set qerr = "$&worst"
  end
end
echo "q10_err_pct = $qerr"
.endc
.end
