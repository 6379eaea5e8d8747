bias bench: start-up, icp into the pump, ivco into the ring's diode, vpre into the loop filter, power

* SUPPLIES
vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vdd}
ven en 0 pwl(0 0 0.2u 0 0.201u {vdd})
vpc pre 0 pwl(0 0 1.5u 0 1.5002u {vdd})
vlo lo 0 0
vhi hi 0 {vdd}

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

* IVCO FILTER
* The supply's small signal reaches ivco through the core and the filtered mirror. Its loss from
* 1 kHz to 1 MHz, with en held high and the bypass open, shows the filter in place.
let vsup = v(vdd)[0]
alter @ven[pwl] = [ 0 $&vsup 1 $&vsup ]
alter @vpc[pwl] = [ 0 $&vsup 1 $&vsup ]
ac dec 5 1k 10meg
let ivco_ac = abs(i(vmv))
meas ac ivco_1k find ivco_ac at=1k
meas ac ivco_1m find ivco_ac at=1meg
let ivco_filter_db = 20*log10(ivco_1k/ivco_1m)
echo "ivco_filter_db = $&ivco_filter_db"
.endc
.end
