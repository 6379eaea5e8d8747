.include benches/cp_drive.spice

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vddd vddd 0 {vdd}
ven en 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vpc pre 0 0

* BIAS
* The ring's sum diode loads ivco, and vpre feeds the loop filter's preset.
xb en icp ivco vpre vdd 0 bias
xpr ivco ivco vdd vdd sg13_lv_pmos w=192u l=1u ng=48

* SWITCH INPUTS
* Each switch input is driven by two inverters from a 200 ohm source, as in the pulse bench.
vsu su 0 0
vsd sd 0 0
xsw su sd up upb dn dnb vddd cp_switches

* PUMP AND LOAD
* rhold ties vctrl to vvc for the DC points.
xcp up upb dn dnb c0 c1 c2 c3 piref en cpo vddp 0 cp
viref piref icp 0
vmeas cpo vctrl 0
xlf vctrl vpre pre vdd 0 lf
rhold vctrl vh 1
vvc vh 0 0.6

* SENTINEL
* Its DC value is 0 and its transient start is vdd. ngspice's fallback solves an operating point
* with the transient start values, so a DC point with sent high did not converge by itself.
vsent sent 0 dc 0 pwl(0 {vdd} 1 {vdd})
rsent sent 0 1meg
