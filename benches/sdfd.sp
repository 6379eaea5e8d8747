sdfd bench: blind samples over a reference phase sweep, ones density at 19.5 fref, power

.param fck=951.5625e6 ten_v=1
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vten ten 0 {vdd*ten_v}

* CK FROM A TAP BUFFER
* A 200 ps ramp stands for the ring node. The two inverters have the ring's tap-buffer sizes.
vckin ckin 0 pulse(0 {vdd} 0.1n 200p 200p {0.5/fck-200p} {1/fck})
xtap1p k1 ckin vdd vdd sg13_lv_pmos w=2u l=0.13u
xtap1n k1 ckin 0 0 sg13_lv_nmos w=0.8u l=0.13u
xtap2p ck k1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtap2n ck k1 0 0 sg13_lv_nmos w=3.2u l=0.13u
ck1 k1 0 2f
* mmd first cell, obuf input and wire beside the sdfd on the ck net
cckload ck 0 26f

* REF THROUGH 300 OHM
vrefin refin 0 pulse(0 {vdd} 2n 200p 200p {10n-200p} 20n)
rref refin ref 300
* pfd input and wire on the ref net
crefload ref 0 8f

* DEVICE UNDER TEST
x1 ck ref ten q vdds 0 sdfd

* Q INTO A LOGIC INPUT
xqp qn q vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xqn qn q 0 0 sg13_lv_nmos w=0.4u l=0.13u
cqw q 0 3f

.csparam vddc={vdd}

.control
set noaskquit
let vh = vddc / 2
let vlo = 0.1 * vddc
let vhi = 0.9 * vddc

* PHASE SWEEP
* ck = (19 + 1/32) fref moves each reference edge 1/32 of a ck period against ck, and 19 ck periods
* a reference period flip the toggle's parity, so 64 edges cover every phase with both parities.
* q is read 1 ns before the next reference edge. The sampling instant is fitted as a fixed offset
* after the reference edge (256 trials over one ck period, either starting parity). A sample is
* blind when q is not at a rail, or when it matches the count neither 10 ps before nor 10 ps after
* the fitted instant.
tran 20p 1372n 0 20p uic
let tck = 1 / 951.5625e6
let tck0 = -1
meas tran tck0 when v(ck)=$&vh rise=8
if tck0 lt 0
  echo sdfd_error = 1
  quit 1
end
let nsweep = 64
let tr = vector(nsweep)
let qs = vector(nsweep)
let nonrail = 0
let k = 0
while k lt nsweep
  let edge = k + 4
  let tk = -1
  meas tran tk when v(ref)=$&vh rise=$&edge
  if tk lt 0
    echo sdfd_error = 2
    quit 1
  end
  let tr[k] = tk
  let tread = tk + 19e-9
  let qv = -1
  meas tran qv find v(q) at=$&tread
  if (qv gt vlo) & (qv lt vhi)
    let nonrail = nonrail + 1
  end
  let qs[k] = qv gt vh
  let k = k + 1
end
let best = nsweep
let j = 0
while j lt 256
  let delta = j * tck / 256
  let cnt = floor((tr + delta - 10e-12 - tck0) / tck)
  let early = cnt - 2 * floor(cnt / 2)
  let cnt = floor((tr + delta + 10e-12 - tck0) / tck)
  let late = cnt - 2 * floor(cnt / 2)
  let miss0 = mean((qs ne early) & (qs ne late)) * nsweep
  let miss1 = mean((qs eq early) & (qs eq late)) * nsweep
  if miss0 lt best
    let best = miss0
  end
  if miss1 lt best
    let best = miss1
  end
  let j = j + 1
end
let blind_samples = best + nonrail
let sweep_samples = nsweep
print blind_samples nonrail sweep_samples

* ONES DENSITY AT 19.5 FREF
* The ck count of a reference period alternates 19, 20, so q[k] xor q[k-1] xor 1 averages 0.5.
alterparam fck = 975e6
reset
tran 20p 880n 0 20p uic
let nq = 41
let qd = vector(nq)
let k = 0
while k lt nq
  let edge = k + 3
  let tk = -1
  meas tran tk when v(ref)=$&vh rise=$&edge
  if tk lt 0
    echo sdfd_error = 3
    quit 1
  end
  let tread = tk + 19e-9
  let qv = -1
  meas tran qv find v(q) at=$&tread
  let qd[k] = qv gt vh
  let k = k + 1
end
let ones = 0
let k = 1
while k lt nq
  let s = qd[k] + qd[k-1] + 1
  let ones = ones + s - 2 * floor(s / 2)
  let k = k + 1
end
let ones_density = ones / (nq - 1)
print ones_density

* POWER WITH TEN HIGH
let ta = -1
meas tran ta when v(ref)=$&vh rise=3
let tb = ta + 800e-9
let iavg = 1
meas tran iavg avg i(vdds) from=$&ta to=$&tb
if iavg ge 0
  echo sdfd_error = 4
  quit 1
end
let power_uw = -iavg * vddc * 1e6
print power_uw

* POWER WITH TEN LOW
alterparam ten_v = 0
reset
tran 20p 200n 0 20p uic
let iavg = 1
meas tran iavg avg i(vdds) from=100e-9 to=200e-9
let power_off_uw = abs(iavg) * vddc * 1e6
print power_off_uw
.endc
.end
