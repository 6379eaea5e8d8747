cp pulse bench: charge of 10 ns UP and DN pulses over the lock span of vctrl

.include benches/cp_drive.spice

* SUPPLIES AND CONTROLS
* In the transient the code steps from 0 to 6 at 0.35 us and to 15 at 0.55 us, and pre falls at 0.2 us.
.param tr=50p
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddd vddd 0 {vdd}
ven en 0 {vdd}
vc0 c0 0 dc 0 pwl(0 0 0.55u 0 '0.55u+tr' {vdd})
vc1 c1 0 dc 0 pwl(0 0 0.35u 0 '0.35u+tr' {vdd})
vc2 c2 0 dc 0 pwl(0 0 0.35u 0 '0.35u+tr' {vdd})
vc3 c3 0 dc 0 pwl(0 0 0.55u 0 '0.55u+tr' {vdd})
vpc pre 0 dc 0 pwl(0 {vdd} 0.2u {vdd} '0.2u+tr' 0)

* BIAS
* The ring's sum diode loads ivco, and vpre feeds the loop filter's preset.
xb en icp ivco vpre vdd 0 bias
xpr ivco ivco vdd vdd sg13_lv_pmos w=192u l=1u ng=48

* PULSES
* Each switch input is driven by two inverters from a 200 ohm source with 50 ps edges. Every code
* gets a 10 ns UP pulse and 50 ns later a 10 ns DN pulse.
vsu su 0 dc 0 pwl(0 0
+ 0.25u 0 '0.25u+tr' {vdd} '0.25u+10n' {vdd} '0.25u+10n+tr' 0
+ 0.45u 0 '0.45u+tr' {vdd} '0.45u+10n' {vdd} '0.45u+10n+tr' 0
+ 0.65u 0 '0.65u+tr' {vdd} '0.65u+10n' {vdd} '0.65u+10n+tr' 0)
vsd sd 0 dc 0 pwl(0 0
+ 0.3u 0 '0.3u+tr' {vdd} '0.3u+10n' {vdd} '0.3u+10n+tr' 0
+ 0.5u 0 '0.5u+tr' {vdd} '0.5u+10n' {vdd} '0.5u+10n+tr' 0
+ 0.7u 0 '0.7u+tr' {vdd} '0.7u+10n' {vdd} '0.7u+10n+tr' 0)
xsw su sd up upb dn dnb vddd cp_switches

* PUMP AND LOAD
* rhold ties vctrl to vvc for the DC points and is opened for the transient, where the loop
* filter alone holds vctrl. The filter's preset pin follows vpre, or a fixed level when evpl's
* gain is set to zero.
xcp up upb dn dnb c0 c1 c2 c3 piref en cpo vddp 0 cp
viref piref icp 0
vmeas cpo vctrl 0
xlf vctrl vpl pre vdd 0 lf
evpl vpl vofs vpre 0 1
vofs vofs 0 0
rhold vctrl vh 1
vvc vh 0 0.6

* SENTINEL
* Its DC value is 0 and its transient start is vdd. ngspice's fallback solves an operating point
* with the transient start values, so a DC point with sent high did not converge by itself.
vsent sent 0 dc 0 pwl(0 {vdd} 1 {vdd})
rsent sent 0 1meg

.options method=trap
.control
let iuk = vector(5)
let iul = vector(9)
let idl = vector(9)
let start = vector(4)
let first = vector(4)
set nbad = 0
op
let vd = v(vdd)
set vdv = "$&vd"
let vhalf = vd/2
set vhalf_s = "$&vhalf"
let vp = v(vpre)
let pr = v(sent)
if pr > $vhalf_s
  let nb = $nbad + 1
  set nbad = "$&nb"
end

* VPRE ON THE SWEEP GRID
* Icp comes from sweeps of vctrl over 0.3 to 0.9 V in 50 mV steps, and the value at vpre is
* interpolated between the two grid points around it.
let kf = (vp - 0.3)/0.05
let k0 = floor(kf)
let fr = kf - k0
let k1 = k0 + 1
set k0s = "$&k0"
set k1s = "$&k1"
set frs = "$&fr"

* ICP AT CODES 0, 6 AND 15
* UP and then DN held, at vpre, 0.45 V and 0.75 V. A sweep in which a point fell back (sent high)
* is run again, up to three times, and is counted if it never solves.
foreach c 0 6 15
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
  let ci = 3*floor($c/6)
  if $c = 15
    let ci = 6
  end
  let ci1 = ci + 1
  let ci2 = ci + 2
  set ci_s = "$&ci"
  set ci1_s = "$&ci1"
  set ci2_s = "$&ci2"
  foreach side up dn
    if $side = up
      alter vsu dc = $vdv
      alter vsd dc = 0
    else
      alter vsu dc = 0
      alter vsd dc = $vdv
    end
    set ok = 0
    repeat 3
      if $ok = 0
        destroy all
        dc vvc 0.3 0.9 0.05
        let pr = vecmax(v(sent))
        if pr < $vhalf_s
          set ok = 1
        end
      end
    end
    if $ok = 0
      let nb = $nbad + 1
      set nbad = "$&nb"
    end
    if $side = up
      let isw = i(vmeas)*1e6
      let iul[$ci_s] = isw[$k0s] + $frs*(isw[$k1s] - isw[$k0s])
      let iul[$ci1_s] = isw[3]
      let iul[$ci2_s] = isw[9]
    else
      let dsw = -i(vmeas)*1e6
      let idl[$ci_s] = dsw[$k0s] + $frs*(dsw[$k1s] - dsw[$k0s])
      let idl[$ci1_s] = dsw[3]
      let idl[$ci2_s] = dsw[9]
    end
  end
end
echo "dc_fallbacks = $nbad"

* PULSE CHARGE
* The filter is preset to 0.45 V, 0.75 V and vpre in turn, the span of normal and test-mode lock,
* and each run gives a 10 ns UP and then a 10 ns DN pulse at codes 0, 6 and 15. The charge into
* vctrl over 40 ns from each pulse start, less the idle current, is taken against Icp at that vctrl
* times the pulse width at the steering pin (upb for UP, dn for DN). Each run's start is first
* solved as an operating point, and its figures are withheld if that point fell back or if the
* transient's first point differs from it by more than 1 mV on vctrl, vr, dump or vbn.
alter rhold = 1e12
alter vpc dc = $vdv
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vsu dc = 0
alter vsd dc = 0
let vh = $vdv/2
set vh_s = "$&vh"
set qerr = 0
set dworst = 0
set tbad = 0
foreach lvl 1 2 0
  if $lvl = 0
    alter @evpl[gain] = 1
    alter vofs dc = 0
    set lname = vpre
  end
  if $lvl = 1
    alter @evpl[gain] = 0
    alter vofs dc = 0.45
    set lname = v045
  end
  if $lvl = 2
    alter @evpl[gain] = 0
    alter vofs dc = 0.75
    set lname = v075
  end
  op
  let start[0] = v(vctrl)
  let start[1] = v(xcp.vr)
  let start[2] = v(xcp.dump)
  let start[3] = v(xcp.vbn)
  let pr = v(sent)
  set run_ok = 1
  if pr > $vhalf_s
    set run_ok = 0
  end
* The largest step is 25 ps. ngspice's smallest step is 1e-11 of it, which at 20 ps lies below the
* spacing of double-precision times after 0.95 us, so the run stopped at a pulse edge there.
  tran 10p 0.75u 0 25p
  let first[0] = v(vctrl)[0]
  let first[1] = v(xcp.vr)[0]
  let first[2] = v(xcp.dump)[0]
  let first[3] = v(xcp.vbn)[0]
  let sdev = vecmax(abs(first - start))*1e3
  echo "start_dev_mv_$lname = $&sdev"
  if sdev > 1
    set run_ok = 0
  end
  if $run_ok = 0
    let nt = $tbad + 1
    set tbad = "$&nt"
  end
  let ddev = abs(v(xcp.dump) - v(vctrl))*1e3
  meas tran ibase avg i(vmeas) from=0.21u to=0.245u
  set qlvl = 0
  foreach c 0 6 15
    let tu = 0.25e-6
    let ci = 0
    if $c = 6
      let tu = 0.45e-6
      let ci = 3
    end
    if $c = 15
      let tu = 0.65e-6
      let ci = 6
    end
    let cl = ci + $lvl
    set cl_s = "$&cl"
    let tdn = tu + 50e-9
    let tue = tu + 40e-9
    let tde = tu + 90e-9
    meas tran qu integ i(vmeas) from=$&tu to=$&tue
    meas tran wu1 when v(upb)=$vh_s fall=1 from=$&tu
    meas tran wu2 when v(upb)=$vh_s rise=1 from=$&tu
    meas tran qd integ i(vmeas) from=$&tdn to=$&tde
    meas tran wd1 when v(dn)=$vh_s rise=1 from=$&tdn
    meas tran wd2 when v(dn)=$vh_s fall=1 from=$&tdn
    meas tran dmax max ddev from=$&tu to=$&tde
    let eu = 100*((qu - ibase*40e-9)/(iul[$cl_s]*1e-6*(wu2 - wu1)) - 1)
    let ed = 100*(-(qd - ibase*40e-9)/(idl[$cl_s]*1e-6*(wd2 - wd1)) - 1)
    if ($nbad = 0) and ($run_ok = 1)
      echo "dump_dev_mv_{$lname}_c$c = $&dmax"
      echo "q10_err_up_pct_{$lname}_c$c = $&eu"
      echo "q10_err_dn_pct_{$lname}_c$c = $&ed"
    end
    let qprev = $qlvl
    if abs(eu) > qprev
      let qprev = abs(eu)
    end
    if abs(ed) > qprev
      let qprev = abs(ed)
    end
    set qlvl = "$&qprev"
    let dprev = $dworst
    if dmax > dprev
      set dworst = "$&dmax"
    end
  end
  if ($nbad = 0) and ($run_ok = 1)
    echo "q10_err_pct_$lname = $qlvl"
  end
  let qprev = $qerr
  let qthis = $qlvl
  if qthis > qprev
    set qerr = "$qlvl"
  end
end
echo "tran_start_fallbacks = $tbad"
if ($nbad = 0) and ($tbad = 0)
  echo "q10_err_pct = $qerr"
  echo "dump_dev_mv = $dworst"
end
.endc
.end
