bias filter bench: supply signal at ivco from 1 kHz to 1 MHz, the fixed current's filter in place

* SUPPLIES
vdd vdd 0 dc {vdd} ac 1
vddl vddl 0 {vdd}
ven en 0 {vdd}
vpc pre 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

* SENTINEL
* Its DC value is 0 and its transient start is vdd. ngspice's fallback solves an operating point
* with the transient start values, so an operating point with sent high did not converge by itself.
vsent sent 0 dc 0 pwl(0 {vdd} 1 {vdd})
rsent sent 0 1meg

* BIAS AND ITS LOADS
* The loads of bench bias, drawn from vddl, so only the bias block sees the supply's signal.
xb en icp ivco vpre vdd 0 bias
vmi icpp icp 0
xcp lo hi lo hi lo hi hi lo icpp en vctrl vddl 0 cp
vmv ivd ivco 0
xpr ivd ivd vddl vddl sg13_lv_pmos w=192u l=1u ng=48
xlf vctrl vpre pre vddl 0 lf

.options method=trap
.control
* A point that converged only by the fallback is another circuit, so it gives no figure.
op
let op_fallbacks = v(sent) gt v(vdd)/2
echo "op_fallbacks = $&op_fallbacks"
if op_fallbacks = 0
  ac dec 5 1k 10meg
  let ivco_ac = abs(i(vmv))
  meas ac ivco_1k find ivco_ac at=1k
  meas ac ivco_1m find ivco_ac at=1meg
  let ivco_filter_db = 20*log10(ivco_1k/ivco_1m)
  echo "ivco_filter_db = $&ivco_filter_db"
end
.endc
.end
