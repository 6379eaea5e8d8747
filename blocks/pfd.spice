* pfd: tristate phase-frequency detector, precharged flops, RC reset delay; 40 transistors, 1 rppd
*
* Measured 2026-12-20, benches/pfd.sp (pfd driving cp at code 6, vctrl held at 0.6 V) through
* `signoff sim signoff/javspecpll.toml pfd --corner C`:
*   corner   reset_ps  skew_ps  ref->up_ps  power_uw  deadzone_ps  deadzone_rel_ps  offset_ps  slope_ua
*   tt       193.8     4.5      183         17.5      20           5                +3.2       32.4
*   ss_hot   242.0     6.0      257         15.4      20           5                +13.2      35.6
*   ff_cold  152.0     3.4      140         19.8      10           5                -11.0      36.9
* Width gain 1.00: the up/dn width difference (wdiff_*_ps) is 0.996 / 1.006 / 0.993 x the offset over
* -50..+50 ps, with a fixed -4.4 / -5.7 / -3.6 ps at zero. Net charge is monotonic in the offset at
* every corner. The charge slope is above Icp (30 uA) by 8 / 19 / 23 %: the pump alone, driven by
* ideal aligned 50 ps ramps with this bench's timing (scratch deck), gives 32.2 / 31.9 / 32.8 uA,
* rising with slower edges (33.9 uA at 80 ps, 35.9 uA at 150 ps, ff_cold); the rest comes from these
* drivers' set edges (10-90 %: up 80 / 111 / 60 ps, upb 47 / 65 / 36 ps; reset edges 30 / 40 / 23 ps)
* and upb lagging up by 26-36 ps on the set edge. Not closed; docs/failures.md.
* Zero-offset charge (offset_ps) is the pump's switch transients: driven alone by ideal aligned
* edges it is -10.9 / -8.3 / -11.9 ps, and it moves ~+18 ps per 20 ps that upb/dnb lag up/dn.
* Scratch runs with this netlist: rst high holds up, dn below 1 mV at ss_hot and ff_cold; rst released
* with ref high gives no pulse until the next ref edge; up stays above 1.13 V (ss_hot, 1.14 V) over
* three reference periods without an fb edge (the dynamic nodes hold).
*
* Each side is a two-node precharged flop with D tied high (the fb side is the same netlist):
*   a  = armed: precharged high while clk is low and y is low; pulled low by y (the reset).
*   qb = NOT(clk AND a): falls on the rising clk edge while armed, rises when a falls. While a is
*        low a clk still high cannot set the flop again; a re-arms only when clk goes low.
* Dynamic nodes hold at most half a reference period (10 ns): qb low while clk is low and a high,
* a high while clk is high and y low. y high holds a low and qb high statically.
* up = q of the ref flop, dn = q of the fb flop. A tap inverter per side (tp = NOT qb) feeds the
* AND-OR-invert xb = NOT(tpu AND tpd OR rst); xb drives an rppd into yb; y = NOT yb resets both
* flops, so rst (preset, band search) holds both flops cleared.
* The tap inverters keep the AND gate's Miller kick off qb: with the gate on qb itself (first try)
* the flop that fires second was slowed: width difference 1.11-1.12x the offset end to end.
* Outputs: upb = qb through two inverters (o, then the driver), up = qb through an always-on
* transmission gate and one inverter (the gate stands in for o's delay). The drivers are skewed:
* the set edge is slower than the reset edge, a share of the overlap that scales with the gates and
* cancels part of the reset loop's gate delay over corners, so one resistor holds the overlap
* inside 150-250 ps. Each output drives about 10 fF (pump switch plus wire).
*
.subckt pfd ref fb rst up upb dn dnb vdd vss

* ---------------- ref side ----------------
XPA1u pau y vdd vdd sg13_lv_pmos w=1u l=0.13u              ; a precharge, blocked while y resets; 10 ns to do it, not timed
XPA2u au ref pau vdd sg13_lv_pmos w=1u l=0.13u             ; ref low re-arms; ref high keeps a low after a reset
XNA1u au y vss vss sg13_lv_nmos w=3u l=0.13u               ; reset: discharges a (~6 fF, XPQ1 gate) fast, in the reset loop
XNQ1u qbu ref nqu vss sg13_lv_nmos w=1u l=0.13u            ; set on ref's edge; top of the stack so nqu waits low
XNQ2u nqu au vss vss sg13_lv_nmos w=1u l=0.13u             ; set only while armed
XPQ1u qbu au vdd vdd sg13_lv_pmos w=4u l=0.13u             ; reset edge of qb, in the loop: 4u against ~10 fF
XNP1u tpu qbu vss vss sg13_lv_nmos w=0.5u l=0.13u          ; tap inverter fall ends the reset only: small
XPP1u tpu qbu vdd vdd sg13_lv_pmos w=3u l=0.13u            ; tap rise starts the reset: 3u into the 3u AOI stack
XNB1u ou qbu vss vss sg13_lv_nmos w=1.5u l=0.13u           ; o = NOT qb: fast reset (fall) edge
XPB1u ou qbu vdd vdd sg13_lv_pmos w=1u l=0.13u             ; o set (rise) edge kept slower: part of the set skew
XNT1u qbu vdd tu vss sg13_lv_nmos w=1u l=0.13u             ; always-on gate: stands in for o's delay on the up path
XPT1u qbu vss tu vdd sg13_lv_pmos w=1.5u l=0.13u           ; always-on gate, p half
XNO1u up tu vss vss sg13_lv_nmos w=2u l=0.13u              ; up reset (fall) edge: fast into ~10 fF
XPO1u up tu vdd vdd sg13_lv_pmos w=1u l=0.13u              ; up set (rise) edge: weak, the set skew
XNB2u upb ou vss vss sg13_lv_nmos w=1u l=0.13u             ; upb set (fall) edge: weak, the set skew
XPB2u upb ou vdd vdd sg13_lv_pmos w=3u l=0.13u             ; upb reset (rise) edge: fast into ~10 fF

* ---------------- fb side: the same netlist ----------------
XPA1d pad y vdd vdd sg13_lv_pmos w=1u l=0.13u              ; as ref side
XPA2d ad fb pad vdd sg13_lv_pmos w=1u l=0.13u              ; as ref side
XNA1d ad y vss vss sg13_lv_nmos w=3u l=0.13u               ; as ref side
XNQ1d qbd fb nqd vss sg13_lv_nmos w=1u l=0.13u             ; as ref side
XNQ2d nqd ad vss vss sg13_lv_nmos w=1u l=0.13u             ; as ref side
XPQ1d qbd ad vdd vdd sg13_lv_pmos w=4u l=0.13u             ; as ref side
XNP1d tpd qbd vss vss sg13_lv_nmos w=0.5u l=0.13u          ; as ref side
XPP1d tpd qbd vdd vdd sg13_lv_pmos w=3u l=0.13u            ; as ref side
XNB1d od qbd vss vss sg13_lv_nmos w=1.5u l=0.13u           ; as ref side
XPB1d od qbd vdd vdd sg13_lv_pmos w=1u l=0.13u             ; as ref side
XNT1d qbd vdd td vss sg13_lv_nmos w=1u l=0.13u             ; as ref side
XPT1d qbd vss td vdd sg13_lv_pmos w=1.5u l=0.13u           ; as ref side
XNO1d dn td vss vss sg13_lv_nmos w=2u l=0.13u              ; as ref side
XPO1d dn td vdd vdd sg13_lv_pmos w=1u l=0.13u              ; as ref side
XNB2d dnb od vss vss sg13_lv_nmos w=1u l=0.13u             ; as ref side
XPB2d dnb od vdd vdd sg13_lv_pmos w=3u l=0.13u             ; as ref side

* ---------------- reset: xb = NOT(tpu AND tpd OR rst), RC delay, y = NOT yb ----------------
XNX1 xb tpu nx vss sg13_lv_nmos w=3u l=0.13u               ; AND stack, 3u each: the tap-to-xb step is in the reset loop
XNX2 nx tpd vss vss sg13_lv_nmos w=3u l=0.13u              ; AND stack
XNX3 xb rst vss vss sg13_lv_nmos w=0.5u l=0.13u            ; rst holds xb low: static, small
XPX1 xb tpu px vdd sg13_lv_pmos w=1u l=0.13u               ; ends the reset only: small
XPX2 xb tpd px vdd sg13_lv_pmos w=1u l=0.13u               ; ends the reset only: small
XPX3 px rst vdd vdd sg13_lv_pmos w=2u l=0.13u              ; series rst device, 2u so it adds little to the pull-up
XRD xb yb vss rppd w=0.5u l=21u                            ; delay: 42 sq = 10.9 kOhm into yb (~6 fF: XPY/XNY gates, own body); sets the overlap
XPY y yb vdd vdd sg13_lv_pmos w=4u l=0.13u                 ; y rise in the loop: 4u into both a-node gates (~9 fF); high threshold trips early on yb's ramp
XNY y yb vss vss sg13_lv_nmos w=0.5u l=0.13u               ; y fall ends the reset only: small
Cw_x xb vss 1f                                             ; wire: AOI to resistor
Cw_y y vss 1f                                              ; wire: ~10 um from the y inverter to both a nodes
.ends pfd
