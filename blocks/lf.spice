.subckt lf vctrl vpre pre vdd vss

* PRESET SWITCHES
* Both vctrl and the C1 node are switched to vpre, so the preset does not wait on R1 C1 (0.58 us).
XMip preb pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMin preb pre vss vss sg13_lv_nmos w=0.25u l=0.13u
XMsn1 vctrl pre vpre vss sg13_lv_nmos w=2u l=0.13u   ; about 1 kohm at mid-rail, small against R1
XMsp1 vctrl preb vpre vdd sg13_lv_pmos w=4u l=0.13u
XMsn2 vz pre vpre vss sg13_lv_nmos w=10u l=0.13u     ; carries C1's charge, weakest at ss_hot
XMsp2 vz preb vpre vdd sg13_lv_pmos w=20u l=0.13u

* FILTER
XR1 vctrl vz vss rppd w=2u l=78u                     ; 2 um wide so end and width errors stay small
XC1 vz vss cap_cmim w=70u l=68u m=8
XC2 vctrl vss cap_cmim w=40u l=40u
Cw_vctrl vctrl vss 20f                                ; 200 um from pump to ring
Cw_vz vz vss 10f
.ends lf
