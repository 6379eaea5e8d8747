.subckt pfd ref fb rst up upb dn dnb vdd vss

* REF FLOP
* a is precharged while ref and y are low, and qb = not(ref and a) falls on ref's rise while armed.
* y pulls a low to reset. qb and a are dynamic for at most half a reference period.
XPA1u pau y vdd vdd sg13_lv_pmos w=1u l=0.13u
XPA2u au ref pau vdd sg13_lv_pmos w=1u l=0.13u
XNA1u au y vss vss sg13_lv_nmos w=3u l=0.13u               ; in the reset loop
XNQ1u qbu ref nqu vss sg13_lv_nmos w=1u l=0.13u
XNQ2u nqu au vss vss sg13_lv_nmos w=1u l=0.13u
XPQ1u qbu au vdd vdd sg13_lv_pmos w=4u l=0.13u             ; reset edge of qb, in the reset loop
XNP1u tpu qbu vss vss sg13_lv_nmos w=0.5u l=0.13u
XPP1u tpu qbu vdd vdd sg13_lv_pmos w=3u l=0.13u            ; starts the reset into the 3u AND stack

* REF OUTPUTS
* upb = qb through two inverters, up = qb through an always-on transmission gate and one inverter,
* so both paths have about the same delay. The set edges are made slower than the reset edges, which
* cancels part of the reset loop's spread over corners and keeps the overlap in 150-250 ps with one
* resistor.
XNB1u ou qbu vss vss sg13_lv_nmos w=1.5u l=0.13u
XPB1u ou qbu vdd vdd sg13_lv_pmos w=1u l=0.13u             ; slow set edge
XNT1u qbu vdd tu vss sg13_lv_nmos w=1u l=0.13u
XPT1u qbu vss tu vdd sg13_lv_pmos w=1.5u l=0.13u
XNO1u up tu vss vss sg13_lv_nmos w=2u l=0.13u
XPO1u up tu vdd vdd sg13_lv_pmos w=1u l=0.13u              ; slow set edge
XNB2u upb ou vss vss sg13_lv_nmos w=1u l=0.13u             ; slow set edge
XPB2u upb ou vdd vdd sg13_lv_pmos w=3u l=0.13u

* FB FLOP AND OUTPUTS
XPA1d pad y vdd vdd sg13_lv_pmos w=1u l=0.13u
XPA2d ad fb pad vdd sg13_lv_pmos w=1u l=0.13u
XNA1d ad y vss vss sg13_lv_nmos w=3u l=0.13u
XNQ1d qbd fb nqd vss sg13_lv_nmos w=1u l=0.13u
XNQ2d nqd ad vss vss sg13_lv_nmos w=1u l=0.13u
XPQ1d qbd ad vdd vdd sg13_lv_pmos w=4u l=0.13u
XNP1d tpd qbd vss vss sg13_lv_nmos w=0.5u l=0.13u
XPP1d tpd qbd vdd vdd sg13_lv_pmos w=3u l=0.13u
XNB1d od qbd vss vss sg13_lv_nmos w=1.5u l=0.13u
XPB1d od qbd vdd vdd sg13_lv_pmos w=1u l=0.13u
XNT1d qbd vdd td vss sg13_lv_nmos w=1u l=0.13u
XPT1d qbd vss td vdd sg13_lv_pmos w=1.5u l=0.13u
XNO1d dn td vss vss sg13_lv_nmos w=2u l=0.13u
XPO1d dn td vdd vdd sg13_lv_pmos w=1u l=0.13u
XNB2d dnb od vss vss sg13_lv_nmos w=1u l=0.13u
XPB2d dnb od vdd vdd sg13_lv_pmos w=3u l=0.13u

* RESET
* xb = not(tpu and tpd or rst), delayed by an rppd into yb, and y = not yb clears both flops, so rst
* holds both cleared. The AND gate hangs on the tap inverters rather than on qb, because its Miller
* kick on qb slowed the flop that fires second.
XNX1 xb tpu nx vss sg13_lv_nmos w=3u l=0.13u
XNX2 nx tpd vss vss sg13_lv_nmos w=3u l=0.13u
XNX3 xb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XPX1 xb tpu px vdd sg13_lv_pmos w=1u l=0.13u
XPX2 xb tpd px vdd sg13_lv_pmos w=1u l=0.13u
XPX3 px rst vdd vdd sg13_lv_pmos w=2u l=0.13u
XRD xb yb vss rppd w=0.5u l=21u                            ; 10.9 kohm into about 6 fF sets the overlap
XPY y yb vdd vdd sg13_lv_pmos w=4u l=0.13u                 ; strong pull-up trips early on yb's ramp
XNY y yb vss vss sg13_lv_nmos w=0.5u l=0.13u
Cw_x xb vss 1f
Cw_y y vss 1f
.ends pfd
