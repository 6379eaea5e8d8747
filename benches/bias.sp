* bias: start-up, icp, ivco, vpre preset and power (javspecpll)
* Two copies of the block: xb1 carries the pin loads and its supply gives the power; xb2 drives the
* preset load only, so the preset switch does not disturb the start-up measure.
* en rises at 0.2 us. icp feeds a diode-connected PMOS like the pump's iref input; ivco feeds a
* diode-connected PMOS like the ring's sum node (w=16u l=0.5u ng=4); vpre (xb2) charges 60 pF from
* 0 V through a 500 ohm switch (the lf preset gate) that closes at 1.5 us.
* Printed: icp_ua, ivco_ua, vpre_v (final), settle_us (en rising to icp within 1 % of final),
* vpre_settle_us (switch closing to the 60 pF within 10 mV of final), power_uw (xb1 supply, final,
* pin currents come from the loads' supply), off_na (xb1 supply current with en low).
* Step: 0.1 ns at most (with trap and longer steps the pin current carries a slow numerical error).
.param vdd=1.2
vdd vdd 0 {vdd}
vdd2 vdd2 0 {vdd}
vddl vddl 0 {vdd}
ven en 0 pwl(0 0 0.2u 0 0.201u {vdd})
vsw sw 0 pwl(0 0 1.5u 0 1.501u 1)
* pump's iref: diode-connected PMOS, sits near vdd - 0.5 V at 10 uA
xpi icpd icpd vddl vddl sg13_lv_pmos w=2u l=1u
vmi icpd icp 0
* ring's sum node: diode-connected PMOS, as in the ring
xpr ivd ivd vddl vddl sg13_lv_pmos w=16u l=0.5u ng=4
vmv ivd ivco 0
xb1 en icp ivco vpre1 vdd 0 bias
* second copy: vpre into 60 pF through the preset switch; its pin loads as in xb1
xpi2 icp2 icp2 vddl vddl sg13_lv_pmos w=2u l=1u
xpr2 ivc2 ivc2 vddl vddl sg13_lv_pmos w=16u l=0.5u ng=4
xb2 en icp2 ivc2 vpre vdd2 0 bias
s1 vpre cp sw 0 swmod
.model swmod sw vt=0.5 vh=0.1 ron=500 roff=1e12
cpre cp 0 60p
.ic v(cp)=0
.options method=trap
.control
tran 1n 3u 0 0.1n uic
meas tran icp_fin avg i(vmi) from=1.3u to=1.45u
meas tran ivco_fin avg i(vmv) from=1.3u to=1.45u
meas tran vpre_fin avg v(cp) from=2.8u to=3u
let pdd = -v(vdd)*i(vdd)
let idd = -i(vdd)
meas tran p_fin avg pdd from=1.3u to=1.45u
meas tran idd_off avg idd from=0.1u to=0.19u
let icp_err = abs(i(vmi)/icp_fin - 1)
meas tran t_icp when icp_err=0.01 cross=last
let vpre_err = abs(v(cp) - vpre_fin)
meas tran t_vpre when vpre_err=0.01 cross=last
let icp_ua = icp_fin*1e6
let ivco_ua = ivco_fin*1e6
let vpre_v = vpre_fin
let settle_us = (t_icp - 0.2e-6)*1e6
let vpre_settle_us = (t_vpre - 1.5e-6)*1e6
let power_uw = p_fin*1e6
let off_na = idd_off*1e9
echo "icp_ua = $&icp_ua"
echo "ivco_ua = $&ivco_ua"
echo "vpre_v = $&vpre_v"
echo "settle_us = $&settle_us"
echo "vpre_settle_us = $&vpre_settle_us"
echo "power_uw = $&power_uw"
echo "off_na = $&off_na"
.endc
.end
