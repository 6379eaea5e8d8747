.subckt obuf ck clk_out vdd vss

* TAPERED CHAIN
* Three stages at a taper of 3.4 keep ck's load near 5 fF and each stage near fan-out 4 into 200 fF.
* clk_out is ck inverted.
XMn1 n1 ck vss vss sg13_lv_nmos w=1u l=0.13u
XMp1 n1 ck vdd vdd sg13_lv_pmos w=2u l=0.13u
XMn2 n2 n1 vss vss sg13_lv_nmos w=3.4u l=0.13u
XMp2 n2 n1 vdd vdd sg13_lv_pmos w=6.8u l=0.13u
XMn3 clk_out n2 vss vss sg13_lv_nmos w=11.6u l=0.13u
XMp3 clk_out n2 vdd vdd sg13_lv_pmos w=23.2u l=0.13u
Cw_n1 n1 vss 2f
Cw_n2 n2 vss 2f
.ends obuf
