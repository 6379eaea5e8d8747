* obuf: CMOS inverter-chain output buffer (javspecpll)
* Ports: ck clk_out vdd vss
*   ck       ring tap buffer output, rail to rail
*   clk_out  to the PHY's clock distribution, 200 fF load
* Three inverters tapered by about 3.4 (fan-out ~4 with the 200 fF load on the last stage): 3 stages
* is the least that keeps ck's load small (~5 fF) and each stage near fan-out 4. Output is ck inverted,
* which a clock user does not see.
* Measured by bench `lfbuf` (benches/lfbuf.sp), 2026-12-20, signoff sim at each corner, schematic,
* ck at 0.95 GHz with 30 ps edges, 200 fF on clk_out:
*   corner    supply power (uW)  ck->clk_out delay (ps)  clk_out fall 80-20 % (ps)
*   tt          485                 163                     48
*   ss_hot      433                 229                     69
*   ff_cold     541                 122                     36
.subckt obuf ck clk_out vdd vss
XMn1 n1 ck vss vss sg13_lv_nmos w=1u l=0.13u        ; first stage: ~4.5 fF on ck with its pmos
XMp1 n1 ck vdd vdd sg13_lv_pmos w=2u l=0.13u        ; pmos 2x nmos for about equal edges
XMn2 n2 n1 vss vss sg13_lv_nmos w=3.4u l=0.13u      ; taper x3.4
XMp2 n2 n1 vdd vdd sg13_lv_pmos w=6.8u l=0.13u      ; pmos 2x nmos, as stage 1
XMn3 clk_out n2 vss vss sg13_lv_nmos w=11.6u l=0.13u ; taper x3.4; ~50 fF input against 200 fF load
XMp3 clk_out n2 vdd vdd sg13_lv_pmos w=23.2u l=0.13u ; pmos 2x nmos, as stage 1
* wire loads: short local wires between stages (~20 um each, 0.1 fF/um)
Cw_n1 n1 vss 2f
Cw_n2 n2 vss 2f
.ends obuf
