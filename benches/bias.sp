* bias: start-up, icp, ivco, vpre preset and power (javspecpll)
* en rises at 0.2 us. icp feeds a diode-connected PMOS like the pump's iref input; ivco feeds a
* diode-connected PMOS like the ring's sum node (w=16u l=0.5u ng=4); vpre charges 60 pF from 0 V
* through a 500 ohm switch (the lf preset gate) that closes at 1.5 us.
* Printed: icp_ua, ivco_ua, vpre_v (final), settle_us (en rising to icp within 1 % of final),
* vpre_settle_us (switch closing to the 60 pF within 10 mV of final), power_uw (bias supply, final),
* off_na (bias supply current with en low, before start).
.param vdd=1.2
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
ven en 0 pwl(0 0 0.2u 0 0.201u {vdd})
vsw sw 0 pwl(0 0 1.5u 0 1.501u 1)
* pump's iref: diode-connected PMOS, sits near vdd - 0.5 V at 10 uA
xpi icpd icpd vddl vddl sg13_lv_pmos w=2u l=1u
vmi icpd icp 0
* ring's sum node: diode-connected PMOS, as in the ring
xpr ivd ivd vddl vddl sg13_lv_pmos w=16u l=0.5u ng=4
vmv ivd ivco 0
* vpre into 60 pF through the preset switch
s1 vpre cp sw 0 swmod
.model swmod sw vt=0.5 vh=0.1 ron=500 roff=1e12
cpre cp 0 60p
.ic v(cp)=0
xb en icp ivco vpre vdd 0 bias
.options method=trap
.control
tran 2n 3u 0 2n uic
meas tran icp_fin avg i(vmi) from=2.8u to=3u
meas tran ivco_fin avg i(vmv) from=2.8u to=3u
meas tran vpre_fin avg v(cp) from=2.8u to=3u
let pdd = -v(vdd)*i(vdd)
let idd = -i(vdd)
meas tran p_fin avg pdd from=2.8u to=3u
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
