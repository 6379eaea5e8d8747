sdfd bench: ones density at 19.5 fref, power

.include benches/sdfd_dut.spice

.control
set noaskquit
let vh = vddc / 2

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
