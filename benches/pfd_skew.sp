pfd skew bench: ref to UP on less fb to DN on at zero offset, the pump as the load

.option method=trap reltol=1e-4

* SUPPLIES
vdd vdd 0 {vdd}

* PUMP AT CODE 6
* vctrl is held at 0.6 V, as in bench pfd.
ven en 0 {vdd}
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 0
ii ir 0 10u
vvc vc 0 0.6

* INPUTS
* ref, fb and rst reach the pins through 200 ohm with 200 ps edges. rst falls at 3 ns, and ref and
* fb rise together at 5 ns.
vrst rstin 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)
vref refin 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
vfb fbin 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
rrst rstin rst 200
rref refin ref 200
rfb fbin fb 200

* DEVICE UNDER TEST
xp ref fb rst up upb dn dnb vdd 0 pfd
xc up upb dn dnb c0 c1 c2 c3 ir en vc vdd 0 cp

.tran 1p 6.5n 0 10p

.control
run

* PUMP ON
* UP is on when upb falls and DN when dn rises.
let vh = v(vdd)[0] / 2
meas tran tref when v(ref)=$&vh rise=1 td=4n
meas tran tfb when v(fb)=$&vh rise=1 td=4n
meas tran upon when v(upb)=$&vh fall=1 td=4n
meas tran dnon when v(dn)=$&vh rise=1 td=4n
let skew_ps = ((upon - tref) - (dnon - tfb)) * 1e12
print skew_ps
.endc
.end
