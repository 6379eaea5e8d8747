sdfd bench: discriminator front end, ones density of the decoded stream, power on and off
* Ports of the block: ck ref ten q vdd vss. Run through signoff (models, corner, vdd):
*   signoff sim signoff/javspecpll.toml sdfd --corner tt
* ref 50 MHz; ck = 19.5 * 50 MHz = 975 MHz (ideal, 30 ps edges), so the ck count of a reference period
* alternates 19, 20. ref sits 0.4 ck period after a ck edge, away from the toggle's own edges. q is read 5 ns after each ref
* rising edge over 40 periods and decoded as d[k] = q[k] xor q[k-1] xor N[0], N = 19: the count's
* excess over N, whose mean (ones_density) should be 0.5. Power: ten high over the same run (ck and
* ref running); power_off_uw: ten low, ck and ref running.

.param ten_v=1 fck=975e6
.option method=trap
vdd vdd 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} 0.1n 30p 30p {0.5/fck-30p} {1/fck})
vref ref 0 pulse(0 {vdd} {2n+0.4/fck} 50p 50p {10n-50p} 20n)
vten ten 0 {vdd*ten_v}
x1 ck ref ten q vdd vss sdfd
cq q 0 5f
.csparam vddc={vdd}

.control
set noaskquit
let vh = vddc/2
tran 20p 880n uic
* q after ref edge k (k = 0..40) at 2 + 20k + 5 ns; the first 3 edges (to 62 ns) are settling
let nq = 41
let qs = vector(nq)
let k = 0
let okall = 1
while k lt nq
  let ts = 67e-9 + k * 20e-9
  let qv = -1
  meas tran qv find v(q) at=$&ts
  if qv lt -0.5
    let okall = 0
  end
  let qs[k] = qv gt vh
  let k = k + 1
end
let iavg = 1
meas tran iavg avg i(vdd) from=62e-9 to=842e-9
if okall eq 0
  echo sdfd_error = 1
else
  let ones = 0
  let k = 1
  while k lt nq
    let a = qs[k]
    let b = qs[k-1]
    let dk = (a + b + 1) - 2 * floor((a + b + 1) / 2)
    let ones = ones + dk
    let k = k + 1
  end
  let ones_density = ones / (nq - 1)
  print ones_density
end
if iavg lt 0
  let power_uw = -iavg * vddc * 1e6
  print power_uw
else
  echo sdfd_error = 2
end
alterparam ten_v = 0
reset
tran 20p 200n uic
let iavg = 1
meas tran iavg avg i(vdd) from=100e-9 to=200e-9
if iavg lt 0
  let power_off_uw = -iavg * vddc * 1e6
  print power_off_uw
else
  echo sdfd_error = 3
end
.endc
.end
