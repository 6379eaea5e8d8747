cp match bench: UP against DN current at codes 0, 6 and 15 over vctrl 0.3 to 0.9 V

.include benches/cp_dc.spice

.options method=trap
.control
let iuk = vector(5)
set nbad = 0
set nretry = 0
set mmax = 0
op
let vd = v(vdd)
set vdv = "$&vd"
let vhalf = vd/2
set vhalf_s = "$&vhalf"

* MATCH PER CODE
* UP and then DN held while vctrl is swept over 0.3 to 0.9 V in 50 mV steps, the match read at 0.3,
* 0.45, 0.6, 0.75 and 0.9 V. A sweep in which a point fell back (sent high) is run again, up to
* three times, and a code with a sweep that never solves prints no match.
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
  set okc = 1
  foreach side up dn
    if $side = up
      alter vsu dc = $vdv
      alter vsd dc = 0
      set sgn = 1
    else
      alter vsu dc = 0
      alter vsd dc = $vdv
      set sgn = -1
    end
    set ok = 0
    repeat 3
      if $ok = 0
        destroy all
        dc vvc 0.3 0.9 0.05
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
    let isw = $sgn*i(vmeas)*1e6
    if $side = up
      foreach j 0 1 2 3 4
        let ij = 3*$j
        set ijs = "$&ij"
        let iuk[$j] = isw[$ijs]
      end
    end
  end

  set mcode = 0
  foreach j 0 1 2 3 4
    let ij = 3*$j
    set ijs = "$&ij"
    let mm = 200*abs(iuk[$j] - isw[$ijs])/(iuk[$j] + isw[$ijs])
    let mprev = $mcode
    if mm > mprev
      set mcode = "$&mm"
    end
  end
  if $okc = 1
    echo "mismatch_pct_c$c = $mcode"
  end
  let mprev = $mmax
  let mthis = $mcode
  if mthis > mprev
    set mmax = "$mcode"
  end
end

* Printed only when every DC solution it uses had sent low, because a fallback solution is another
* circuit.
echo "dc_retries = $nretry"
echo "dc_fallbacks = $nbad"
if $nbad = 0
  echo "mismatch_pct = $mmax"
end
.endc
.end
