cp bench: pump current per code, power, en-low leakage

.include benches/cp_dc.spice

.options method=trap
.control
let iupv = vector(16)
let idnv = vector(16)
set nbad = 0
set pbad = 0
set nretry = 0
op
let vd = v(vdd)
set vdv = "$&vd"
let vhalf = vd/2
set vhalf_s = "$&vhalf"
let vp = v(vpre)
set vpv = "$&vp"
echo "vpre_v = $vpv"
let iref = i(viref)*1e6
set iref_s = "$&iref"
echo "iref_ua = $iref_s"
let pr = v(sent)
if pr > $vhalf_s
  let nb = $nbad + 1
  set nbad = "$&nb"
end
set lmax = 0

* VPRE ON THE SWEEP GRID
* The DC points come from sweeps of vctrl from 0.3 V in 50 mV steps up to the grid point above vpre,
* and the value at vpre is interpolated between the two grid points around it.
let kf = (vp - 0.3)/0.05
let k0 = floor(kf)
let fr = kf - k0
let k1 = k0 + 1
set k0s = "$&k0"
set k1s = "$&k1"
set frs = "$&fr"
let vtop = 0.3 + 0.05*k1 + 0.01
set vtop_s = "$&vtop"

* CURRENT PER CODE
* Every code at vctrl = vpre. The code law is checked against (code + 2) x 2.1 uA scaled to the iref
* that the bias block delivers. Every point is reached by continuation along a sweep. A sweep in which a point fell back
* (sent high) is run again, up to three times, and is counted if it never solves, and a code whose
* sweeps did not solve prints no current.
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

  set okc = 1
  alter vsu dc = $vdv
  alter vsd dc = 0
  set ok = 0
  repeat 3
    if $ok = 0
      destroy all
      dc vvc 0.3 $vtop_s 0.05
      let pr = vecmax(v(sent))
      if pr < $vhalf_s
        set ok = 1
      else
        let nt = $nretry + 1
        set nretry = "$&nt"
      end
    end
  end
  if $ok = 0
    let nb = $nbad + 1
    set nbad = "$&nb"
    set okc = 0
  end
  let isw = i(vmeas)*1e6
  let iu = isw[$k0s] + $frs*(isw[$k1s] - isw[$k0s])
  set iu_s = "$&iu"
  if $c = 15
    let pupv = -i(vddp)*v(vddp)*1e6
    let pup = pupv[0]
    set pup_s = "$&pup"
    set pup_ok = $ok
  end

  alter vsu dc = 0
  alter vsd dc = $vdv
  set ok = 0
  repeat 3
    if $ok = 0
      destroy all
      dc vvc 0.3 $vtop_s 0.05
      let pr = vecmax(v(sent))
      if pr < $vhalf_s
        set ok = 1
      else
        let nt = $nretry + 1
        set nretry = "$&nt"
      end
    end
  end
  if $ok = 0
    let nb = $nbad + 1
    set nbad = "$&nb"
    set okc = 0
  end
  let dsw = -i(vmeas)*1e6
  let idn = dsw[$k0s] + $frs*(dsw[$k1s] - dsw[$k0s])
  let iupv[$c] = $iu_s
  let idnv[$c] = idn
  if $okc = 1
    echo "iup_ua_c$c = $iu_s"
    echo "idn_ua_c$c = $&idn"
  end
  let law = 100*abs(($iu_s + idn)/2/(2.1*($c + 2)*$iref_s/10) - 1)
  let lprev = $lmax
  if law > lprev
    set lmax = "$&law"
  end
end

* POWER
* Idle (both switches to the dump node) at vpre, and UP held at vctrl 0.3 V (from the code 15 sweep),
* where A1 sources the whole DN current. The idle point is reached from DN held at vpre by sweeping
* the DN input down, because a sweep of vctrl with both switches idle fell back in one sample.
alter vsu dc = 0
alter vvc dc = $vpv
let sdstep = -$vdv/24
set sdstep_s = "$&sdstep"
set ok = 0
repeat 3
  if $ok = 0
    destroy all
    dc vsd $vdv 0 $sdstep_s
    let pr = vecmax(v(sent))
    if pr < $vhalf_s
      set ok = 1
    else
      let nt = $nretry + 1
      set nretry = "$&nt"
    end
  end
end
if $ok = 0
  let nb = $pbad + 1
  set pbad = "$&nb"
end
let nlast = length(v(sd)) - 1
set nls = "$&nlast"
let psw = -i(vddp)*v(vddp)*1e6
let pidle = psw[$nls]
set pidle_s = "$&pidle"
if $pup_ok = 0
  let nb = $pbad + 1
  set pbad = "$&nb"
end
if $pbad = 0
  echo "power_idle_uw = $pidle_s"
  echo "power_up_uw = $pup_s"
end
set pw_s = $pidle_s
if $pup_s > $pidle_s
  set pw_s = $pup_s
end

* EN LOW
* The bias block is off as well, UP held at code 15. en is swept down from vdd, so the point is
* reached by continuation too.
alter vsu dc = $vdv
alter vsd dc = 0
alter vvc dc = 0.3
let enstep = -$vdv/12
set enstep_s = "$&enstep"
set ok = 0
repeat 3
  if $ok = 0
    destroy all
    dc ven $vdv 0 $enstep_s
    let pr = vecmax(v(sent))
    if pr < $vhalf_s
      set ok = 1
    else
      let nt = $nretry + 1
      set nretry = "$&nt"
    end
  end
end
if $ok = 1
  let nlast = length(v(en)) - 1
  set nls = "$&nlast"
  let ioffv = i(vmeas)*1e9
  let ioff = ioffv[$nls]
  echo "ioff_vctrl_na = $&ioff"
  let ioffdv = -i(vddp)*1e9
  let ioffd = ioffdv[$nls]
  echo "ioff_vdd_na = $&ioffd"
end
alter ven dc = $vdv
alter vsu dc = 0
alter vsd dc = 0

* DC FIGURES
* Printed only when every DC solution they use had sent low, because a fallback solution is another
* circuit.
echo "dc_retries = $nretry"
echo "dc_fallbacks = $nbad"
echo "dc_fallbacks_power = $pbad"
if $nbad = 0
  echo "law_err_pct = $lmax"
end
if $pbad = 0
  echo "power_uw = $pw_s"
end
.endc
.end
