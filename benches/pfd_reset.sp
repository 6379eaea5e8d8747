pfd reset bench: reset overlap and path skew at zero offset, steering-switch loads

.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vmid mid 0 0.6

* INPUTS
* ref, fb and rst reach the pins through 200 ohm with 200 ps edges. rst starts high, which holds both
* sides cleared, and falls at 3 ns. ref and fb then rise together at 5 ns.
vrst rstin 0 pwl(0 {vdd} 3n {vdd} 3.2n 0)
vref refin 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
vfb fbin 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)
rrst rstin rst 200
rref refin ref 200
rfb fbin fb 200

* DEVICE UNDER TEST
xp ref fb rst up upb dn dnb vdd 0 pfd

* STEERING-SWITCH GATES
xsu1 mid upb mid vdd sg13_lv_pmos w=3u l=0.13u
xsu2 mid up mid vdd sg13_lv_pmos w=3u l=0.13u
xsd1 mid dn mid 0 sg13_lv_nmos w=2u l=0.13u
xsd2 mid dnb mid 0 sg13_lv_nmos w=2u l=0.13u

.tran 1p 9n 0 5p

.control
run

* PUMP ON AND OFF
* UP is timed on upb and DN on dn, the gates of the two switches into vctrl.
let vh = v(vdd)[0] / 2
meas tran tref when v(ref)=$&vh rise=1 td=4n
meas tran tfb when v(fb)=$&vh rise=1 td=4n
meas tran upon when v(upb)=$&vh fall=1 td=4n
meas tran upoff when v(upb)=$&vh rise=1 td=4n
meas tran dnon when v(dn)=$&vh rise=1 td=4n
meas tran dnoff when v(dn)=$&vh fall=1 td=4n
let reset_ps = (min(upoff, dnoff) - max(upon, dnon)) * 1e12
let skew_ps = ((upon - tref) - (dnon - tfb)) * 1e12
print reset_ps skew_ps
.endc
.end
