sdfd blind bench: samples that match neither count over a reference phase sweep

.include benches/sdfd_dut.spice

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
.endc
.end
