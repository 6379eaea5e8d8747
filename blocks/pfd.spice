* pfd: tristate phase-frequency detector with an RC reset delay
*
* Measured 2026-12-20, benches/pfd.sp (pfd driving cp at code 6, vctrl held at 0.6 V) through
* `signoff sim signoff/javspecpll.toml pfd --corner C`:
*   corner   reset_ps  skew_ps  ref->up_ps  power_uw  deadzone_ps  deadzone_rel_ps  offset_ps  slope_ua
*   tt       207.5     2.9      324         17.8      5            5                -3.3       42.1
*   ss_hot   228.6     3.6      461         15.6      5            5                +7.2       52.7
*   ff_cold  169.9     2.6      240         20.4      20           5                -8.6       38.8
* (deadzone_ps on the raw charge; deadzone_rel_ps with the zero-offset charge, offset_ps = q(0)/Icp,
* removed: the pump's switch charge injection, not the detector.)
* Net charge per period is monotonic in the offset at every corner. Its slope exceeds Icp (30 uA):
* the up/dn width difference is 1.2-1.5x the offset (wdiff_*_ps in the bench); docs/failures.md.
* rst high (scratch run at ss_hot): up and dn stay below 10 uV; released with ref high, no pulse
* until the next rising edge.
*
* Each side is a static set-on-edge flop with D tied high, built from two complex-gate latches:
*   arm = NOT(r OR (clk AND armb))          armed while clk is low, cleared by reset
*   qb  = NOT(rb AND ((clk AND arm) OR q))  set on the rising clk edge while armed, cleared by reset
* A reset clears arm too, so a clk still high after reset cannot set the flop again.
* up = q of the ref flop, dn = q of the fb flop. x = NOR(qbu, qbd) (= up AND dn) charges y through an
* 18.7 kOhm rppd; rb = NOR(y, rst) fires the reset, so rst (preset, band search) holds both flops
* cleared. The resistor's delay tracks only the passive (+-10 %), not the transistors.
* Corner spread: the gates in the reset loop are ~2x slower at ss_hot than at ff_cold, the rppd delay
* ~1.3x. Two skewed inverters after each flop (weak set edge, strong reset edge) make each output's
* set edge ~100 ps later than its reset edge; that share scales like the gates and is subtracted
* from the overlap, so the up/dn overlap stays inside 150-250 ps at every corner.
* Both sides are the same netlist, so ref->up and fb->dn match; the pump's UP switches (p) load up/upb
* a little more than its DN switches (n) load dn/dnb, which is the few ps of skew measured.
* Outputs: upb = sb via two inverters, up = NOT sb via a transmission gate and one inverter; a weak
* cross-coupled pair aligns the crossings. Each output drives about 10 fF (pump switch plus wire).
*
.subckt pfd ref fb rst up upb dn dnb vdd vss

* ---------------- ref side flop ----------------
* arm latch: arm = NOT(r OR (ref AND armbu))
XNA1u armu r vss vss sg13_lv_nmos w=0.5u l=0.13u            ; reset clears arm; minimum, one gate load
XNA2u armu ref nau vss sg13_lv_nmos w=0.5u l=0.13u          ; two-stack hold path, speed not critical
XNA3u nau armbu vss vss sg13_lv_nmos w=0.5u l=0.13u         ; two-stack hold path
XPA1u pau r vdd vdd sg13_lv_pmos w=1u l=0.13u               ; series pull-up, 2x n for mobility
XPA2u armu ref pau vdd sg13_lv_pmos w=1u l=0.13u            ; ref low re-arms the flop
XPA3u armu armbu pau vdd sg13_lv_pmos w=1u l=0.13u          ; keeps arm high while ref rises
XNA4u armbu armu vss vss sg13_lv_nmos w=0.3u l=0.13u        ; feedback inverter, light load only
XPA4u armbu armu vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; feedback inverter
* set/reset latch: qbu = NOT(rb AND ((ref AND armu) OR qu))
XNQ1u qbu rb nq1u vss sg13_lv_nmos w=1.2u l=0.13u           ; 3-stack set path: 1.2u keeps the ref->up edge fast
XNQ2u nq1u ref nq2u vss sg13_lv_nmos w=1.2u l=0.13u         ; clock device of the set path
XNQ3u nq2u armu vss vss sg13_lv_nmos w=1.2u l=0.13u         ; arm device of the set path
XNQ4u nq1u qu vss vss sg13_lv_nmos w=0.5u l=0.13u           ; holds qb low after ref falls
XPQ1u qbu rb vdd vdd sg13_lv_pmos w=3u l=0.13u            ; reset edge: pulls qb high fast
XPQ2u pqu qu vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; keeper series device
XPQ3u qbu ref pqu vdd sg13_lv_pmos w=0.5u l=0.13u           ; keeper, off during the set
XPQ4u qbu armu pqu vdd sg13_lv_pmos w=0.5u l=0.13u          ; keeper, off during the set
XNQ5u qu qbu vss vss sg13_lv_nmos w=0.3u l=0.13u            ; q for the keeper
XPQ5u qu qbu vdd vdd sg13_lv_pmos w=0.6u l=0.13u              ; q feeds only the keeper: small
* outputs: two skewed inverters (weak set edge, strong reset edge) take ~100 ps more on the set edge
* than on the reset edge; that share of the overlap scales like the gates and cancels part of the
* reset loop's gate delay over corners. Then upb = sb via two inverters, up = NOT sb via a
* transmission gate and one inverter.
XNS1u sau qbu vss vss sg13_lv_nmos w=0.6u l=0.13u          ; skew stage: fast fall ends the pulse
XPS1u sau qbu vdd vdd sg13_lv_pmos w=0.4u l=0.13u          ; skew stage: weak (0.4u) rise delays the set edge
XNS2u sbu sau vss vss sg13_lv_nmos w=0.4u l=0.13u          ; skew stage: weak (0.4u) fall delays the set edge
XPS2u sbu sau vdd vdd sg13_lv_pmos w=1.2u l=0.13u          ; skew stage: fast rise ends the pulse
XNO1u o1u sbu vss vss sg13_lv_nmos w=0.5u l=0.13u           ; first inverter, delay matched to the gate below
XPO1u o1u sbu vdd vdd sg13_lv_pmos w=1u l=0.13u             ; first inverter pull-up
XNT1u sbu vdd o2u vss sg13_lv_nmos w=0.5u l=0.13u           ; always-on gate: one inverter's delay
XPT1u sbu vss o2u vdd sg13_lv_pmos w=1u l=0.13u             ; always-on gate, p half
XNX1u o1u o2u vss vss sg13_lv_nmos w=0.2u l=0.13u           ; weak cross-coupled pair aligns o1/o2 edges
XPX1u o1u o2u vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; weak, loses to the drivers
XNX2u o2u o1u vss vss sg13_lv_nmos w=0.2u l=0.13u           ; weak cross-coupled pair
XPX2u o2u o1u vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; weak cross-coupled pair
XNO2u upb o1u vss vss sg13_lv_nmos w=1u l=0.13u             ; drives ~10 fF in ~20 ps
XPO2u upb o1u vdd vdd sg13_lv_pmos w=2u l=0.13u             ; drives ~10 fF
XNO3u up o2u vss vss sg13_lv_nmos w=1u l=0.13u              ; drives ~10 fF
XPO3u up o2u vdd vdd sg13_lv_pmos w=2u l=0.13u              ; drives ~10 fF

* ---------------- fb side flop: the same netlist ----------------
XNA1d armd r vss vss sg13_lv_nmos w=0.5u l=0.13u            ; as ref side
XNA2d armd fb nad vss sg13_lv_nmos w=0.5u l=0.13u           ; as ref side
XNA3d nad armbd vss vss sg13_lv_nmos w=0.5u l=0.13u         ; as ref side
XPA1d pad r vdd vdd sg13_lv_pmos w=1u l=0.13u               ; as ref side
XPA2d armd fb pad vdd sg13_lv_pmos w=1u l=0.13u             ; as ref side
XPA3d armd armbd pad vdd sg13_lv_pmos w=1u l=0.13u          ; as ref side
XNA4d armbd armd vss vss sg13_lv_nmos w=0.3u l=0.13u        ; as ref side
XPA4d armbd armd vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; as ref side
XNQ1d qbd rb nq1d vss sg13_lv_nmos w=1.2u l=0.13u           ; as ref side
XNQ2d nq1d fb nq2d vss sg13_lv_nmos w=1.2u l=0.13u          ; as ref side
XNQ3d nq2d armd vss vss sg13_lv_nmos w=1.2u l=0.13u         ; as ref side
XNQ4d nq1d qd vss vss sg13_lv_nmos w=0.5u l=0.13u           ; as ref side
XPQ1d qbd rb vdd vdd sg13_lv_pmos w=3u l=0.13u            ; as ref side
XPQ2d pqd qd vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; as ref side
XPQ3d qbd fb pqd vdd sg13_lv_pmos w=0.5u l=0.13u            ; as ref side
XPQ4d qbd armd pqd vdd sg13_lv_pmos w=0.5u l=0.13u          ; as ref side
XNQ5d qd qbd vss vss sg13_lv_nmos w=0.3u l=0.13u            ; as ref side
XPQ5d qd qbd vdd vdd sg13_lv_pmos w=0.6u l=0.13u              ; as ref side
XNS1d sad qbd vss vss sg13_lv_nmos w=0.6u l=0.13u          ; as ref side
XPS1d sad qbd vdd vdd sg13_lv_pmos w=0.4u l=0.13u          ; as ref side
XNS2d sbd sad vss vss sg13_lv_nmos w=0.4u l=0.13u          ; as ref side
XPS2d sbd sad vdd vdd sg13_lv_pmos w=1.2u l=0.13u          ; as ref side
XNO1d o1d sbd vss vss sg13_lv_nmos w=0.5u l=0.13u           ; as ref side
XPO1d o1d sbd vdd vdd sg13_lv_pmos w=1u l=0.13u             ; as ref side
XNT1d sbd vdd o2d vss sg13_lv_nmos w=0.5u l=0.13u           ; as ref side
XPT1d sbd vss o2d vdd sg13_lv_pmos w=1u l=0.13u             ; as ref side
XNX1d o1d o2d vss vss sg13_lv_nmos w=0.2u l=0.13u           ; as ref side
XPX1d o1d o2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; as ref side
XNX2d o2d o1d vss vss sg13_lv_nmos w=0.2u l=0.13u           ; as ref side
XPX2d o2d o1d vdd vdd sg13_lv_pmos w=0.3u l=0.13u           ; as ref side
XNO2d dnb o1d vss vss sg13_lv_nmos w=1u l=0.13u             ; as ref side
XPO2d dnb o1d vdd vdd sg13_lv_pmos w=2u l=0.13u             ; as ref side
XNO3d dn o2d vss vss sg13_lv_nmos w=1u l=0.13u              ; as ref side
XPO3d dn o2d vdd vdd sg13_lv_pmos w=2u l=0.13u              ; as ref side

* ---------------- reset: NOR of the active-low flop outputs, RC delay, NOR with rst ----------------
XPN1 xp qbu vdd vdd sg13_lv_pmos w=2u l=0.13u               ; x = NOR(qbu, qbd) = up AND dn; series pair, 2u each
XPN2 x qbd xp vdd sg13_lv_pmos w=2u l=0.13u                 ; so its on-resistance is small beside XRD
XNN1 x qbu vss vss sg13_lv_nmos w=0.5u l=0.13u              ; ends the reset only: small
XNN2 x qbd vss vss sg13_lv_nmos w=0.5u l=0.13u              ; ends the reset only: small
XRD x y vss rppd w=0.5u l=36u                               ; delay: 72 sq = 18.7 kOhm into its own ~5 fF and XNR1/XPR2; centres the overlap at ~200 ps
XNR1 rb y vss vss sg13_lv_nmos w=2u l=0.13u                 ; rb = NOR(y, rst): y's ramp trips it near 0.45 V
XNR2 rb rst vss vss sg13_lv_nmos w=0.5u l=0.13u             ; rst holds the reset, timing free
XPR1 nr1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u              ; NOR series pull-up, ends the reset only
XPR2 rb y nr1 vdd sg13_lv_pmos w=1u l=0.13u                 ; NOR series pull-up
XNR3 r rb vss vss sg13_lv_nmos w=0.5u l=0.13u               ; r for both arm latches (not timing-critical)
XPR3 r rb vdd vdd sg13_lv_pmos w=1u l=0.13u                 ; r driver
Cw_rb rb vss 3f                                              ; wire: ~20 um to both flops
Cw_r r vss 3f                                                ; wire: ~20 um to both flops
Cw_x x vss 1f                                                ; wire: NOR to resistor
.ends pfd
