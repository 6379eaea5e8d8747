* lf: second-order passive loop filter with preset switches (javspecpll)
* Ports: vctrl vpre pre vdd vss
*   vctrl  filter node, driven by the pump, read by the ring's V-to-I
*   vpre   preset voltage from bias (about vdd/2)
*   pre    high: vctrl and the C1 node are tied to vpre (design review R9: the complement is made here)
* Topology: R1 (rppd) in series with C1 (cap_cmim) from vctrl to vss, C2 (cap_cmim) from vctrl to vss.
* Both vctrl and the C1 node (vz) are switched to vpre, so the preset does not wait on R1*C1 (0.58 us).
* Measured by bench `lfbuf` (benches/lfbuf.sp), 2026-12-20, signoff sim at each corner, schematic:
*   corner    R1 (kOhm)  C1 (pF)  C2 (pF)  preset from 0 V to within 10 mV of ideal vpre (ns)
*   tt          10.10     57.18    2.44     79
*   ss_hot      11.33     62.86    2.68    128
*   ff_cold      9.01     51.48    2.20     46
*   Sizes: R1 rppd w=2u l=78u; C1 8 x 70x68 um cmim; C2 40x40 um cmim.
.subckt lf vctrl vpre pre vdd vss
* complement of pre, made here (R9); minimum inverter, it drives only two switch gates
XMip preb pre vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; 2x nmos width balances the edges
XMin preb pre vss vss sg13_lv_nmos w=0.25u l=0.13u  ; minimum useful width, gate load is ~10 fF
* transmission gate vctrl <-> vpre: 2 um n / 4 um p give about 1 kOhm at mid-rail, small against R1
XMsn1 vctrl pre vpre vss sg13_lv_nmos w=2u l=0.13u   ; on-resistance ~1 kOhm at 0.6 V
XMsp1 vctrl preb vpre vdd sg13_lv_pmos w=4u l=0.13u  ; pmos twice the nmos for equal conductance
* transmission gate vz <-> vpre: presets C1 directly, wider since it carries C1's charge
XMsn2 vz pre vpre vss sg13_lv_nmos w=10u l=0.13u     ; mid-rail TG is weakest at ss_hot: 10 um keeps 57 pF settling < 200 ns
XMsp2 vz preb vpre vdd sg13_lv_pmos w=20u l=0.13u    ; pmos twice the nmos
* R1: 10 kOhm zero resistor; 2 um wide so its rppd end and width errors stay small (38.5 squares)
XR1 vctrl vz vss rppd w=2u l=78u          ; 10.1 kOhm measured (bench lfbuf)
* C1: 57 pF integrating capacitor, eight 70x68 um cmim plates (1.5 fF/um2); ~0.04 mm2 as budgeted
XC1 vz vss cap_cmim w=70u l=68u m=8      ; 57.2 pF measured (bench lfbuf)
* C2: 2.4 pF ripple pole capacitor (fp ~ 6.9 MHz with R1 and C1)
XC2 vctrl vss cap_cmim w=40u l=40u       ; 2.44 pF measured (bench lfbuf)
* wire loads: vctrl runs ~200 um from pump to ring (0.1 fF/um); vz is local to the C1 array
Cw_vctrl vctrl vss 20f
Cw_vz vz vss 10f
.ends lf
