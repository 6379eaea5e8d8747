bias bench: start-up, icp into the pump, ivco into the ring's diode, vpre into the loop filter, power

* SUPPLIES
* The supplies are flat in the first transient. The power-up run ramps them from 0 V.
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
vddl vddl 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven en 0 pwl(0 0 0.2u 0 0.201u {vdd})
vpc pre 0 pwl(0 0 1.5u 0 1.5002u {vdd})
vlo lo 0 0
vhi hi 0 dc {vdd} pwl(0 {vdd} 1 {vdd})

* SENTINEL
* Its DC value is 0 and its transient start is vdd. ngspice's fallback solves an operating point
* with the transient start values, so an operating point with sent high did not converge by itself.
vsent sent 0 dc 0 pwl(0 {vdd} 1 {vdd})
rsent sent 0 1meg

* BIAS AND ITS LOADS
* The pump idles at code 6 with its iref on icp. ivco feeds a diode like the ring's sum node. vpre
* presets the loop filter from 0 V when pre rises at 1.5 us. The loads draw from vddl, so vdd
* carries the block's own current.
xb en icp ivco vpre vdd 0 bias
vmi icpp icp 0
xcp lo hi lo hi lo hi hi lo icpp en vctrl vddl 0 cp
vmv ivd ivco 0
xpr ivd ivd vddl vddl sg13_lv_pmos w=192u l=1u ng=48
xlf vctrl vpre pre vddl 0 lf
.ic v(vctrl)=0 v(xlf.vz)=0

.options method=trap
.control
let up = vector(6)
let dc = vector(6)
tran 1n 3u 0 0.1n uic
meas tran icp_fin avg i(vmi) from=1.3u to=1.45u
meas tran ivco_fin avg i(vmv) from=1.3u to=1.45u
meas tran vpre_fin avg v(vpre) from=2.8u to=3u
let pdd = -v(vdd)*i(vdd)
let idd = -i(vdd)
meas tran p_fin avg pdd from=1.3u to=1.45u
meas tran idd_off avg idd from=0.1u to=0.19u
* icp settling is searched before the preset, because charging the filter pulls vpre and kicks icp
* by more than 1 % for a moment.
let icp_err = abs(i(vmi)/icp_fin - 1)
meas tran t_icp when icp_err=0.01 cross=last from=0.2u to=1.45u
* ivco settles through the fixed current's filter once its start-up bypass opens
meas tran ivco_end avg i(vmv) from=2.8u to=3u
let ivco_err = abs(i(vmv)/ivco_end - 1)
meas tran t_ivco when ivco_err=0.01 cross=last from=0.2u to=3u
let vz_err = abs(v(xlf.vz) - vpre_fin)
meas tran t_vz when vz_err=0.01 cross=last
let vc_err = abs(v(vctrl) - vpre_fin)
meas tran t_vc when vc_err=0.01 cross=last
let icp_ua = icp_fin*1e6
let ivco_ua = ivco_fin*1e6
let vpre_v = vpre_fin
let settle_us = (t_icp - 0.2e-6)*1e6
let ivco_settle_us = (t_ivco - 0.2e-6)*1e6
let t_pre = t_vz
if t_vc > t_vz
  let t_pre = t_vc
end
let vpre_settle_us = (t_pre - 1.5e-6)*1e6
let power_uw = p_fin*1e6
let off_na = idd_off*1e9
echo "icp_ua = $&icp_ua"
echo "ivco_ua = $&ivco_ua"
echo "vpre_v = $&vpre_v"
echo "settle_us = $&settle_us"
echo "ivco_settle_us = $&ivco_settle_us"
echo "vpre_settle_us = $&vpre_settle_us"
echo "power_uw = $&power_uw"
echo "off_na = $&off_na"

* POWER-UP
* Every node starts at 0 V, and the supplies, en and pre rise together within 0.1 us, as a chip
* that powers up with the IP enabled and its filter preset. The pump idles at code 6. Its state
* after 3 us must be the operating point solved below.
let vsup = v(vdd)[0]
set vsup_s = "$&vsup"
alter @vdd[pwl] = [ 0 0 0.1u $&vsup 1 $&vsup ]
alter @vddl[pwl] = [ 0 0 0.1u $&vsup 1 $&vsup ]
alter @vhi[pwl] = [ 0 0 0.1u $&vsup 1 $&vsup ]
alter @ven[pwl] = [ 0 0 0.1u $&vsup 1 $&vsup ]
alter @vpc[pwl] = [ 0 0 0.1u $&vsup 1 $&vsup ]
tran 1n 3u 0 0.1n uic
meas tran up_vctrl avg v(vctrl) from=2.9u to=3u
meas tran up_vr avg v(xcp.vr) from=2.9u to=3u
meas tran up_dump avg v(xcp.dump) from=2.9u to=3u
meas tran up_vbn avg v(xcp.vbn) from=2.9u to=3u
meas tran up_o1 avg v(xcp.o1) from=2.9u to=3u
meas tran up_icp avg i(vmi) from=2.9u to=3u
meas tran up_vpre avg v(vpre) from=2.9u to=3u
let up[0] = up_vctrl
let up[1] = up_vr
let up[2] = up_dump
let up[3] = up_vbn
let up[4] = up_o1
let up[5] = up_vpre
let up_icp_ua = up_icp*1e6
set up_icp_s = "$&up_icp_ua"

* OPERATING POINT
* en and pre high. Its figures and the power-up's comparison are withheld if it converged only by
* the fallback.
alter @vdd[pwl] = [ 0 $vsup_s 1 $vsup_s ]
alter @vddl[pwl] = [ 0 $vsup_s 1 $vsup_s ]
alter @vhi[pwl] = [ 0 $vsup_s 1 $vsup_s ]
alter @ven[pwl] = [ 0 $vsup_s 1 $vsup_s ]
alter @vpc[pwl] = [ 0 $vsup_s 1 $vsup_s ]
op
let dc[0] = v(vctrl)
let dc[1] = v(xcp.vr)
let dc[2] = v(xcp.dump)
let dc[3] = v(xcp.vbn)
let dc[4] = v(xcp.o1)
let dc[5] = v(vpre)
let dc_icp_ua = i(vmi)*1e6
let op_fallbacks = v(sent) gt $vsup_s/2
echo "op_fallbacks = $&op_fallbacks"
if op_fallbacks = 0
  let updev = vecmax(abs(up - dc))*1e3
  let icpdev = 100*abs($up_icp_s/dc_icp_ua - 1)
  echo "powerup_dev_mv = $&updev"
  echo "powerup_icp_dev_pct = $&icpdev"
end
.endc
.end
