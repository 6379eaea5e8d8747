* temperature swing: bias and extracted ring at one band, vctrl from a source
vdd vdd 0 {vdd}
ven en 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vvc vctrl 0 0.6
xbias en icp ivco vpre vdd 0 bias
xiref icp icp vdd vdd sg13_lv_pmos w=1.85u l=2u m=10     ; the pump's iref diode
xring vctrl b0 b1 b2 ivco en ck vdd 0 ring
cck ck 0 30f                                            ; mmd, sdfd and obuf inputs
.ic v(xring.r1)=0 v(xring.r2)={vdd}
.options method=trap
