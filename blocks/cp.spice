* cp: current-steering charge pump, 4-bit current code, replica-servoed UP/DN matching
*
* Measured 2026-12-20, benches/cp.sp through `signoff sim signoff/javspecpll.toml cp --corner C`:
*   corner   Iup/Idn code 0, vctrl 0.6   code 6          code 15         mismatch_pct  power_uw
*   tt       12.03 / 12.12 uA             30.01 / 30.01   56.87 / 56.36   1.58          128.3
*   ss_hot   11.99 / 12.06 uA             29.89 / 29.84   56.60 / 55.98   1.61          121.8
*   ff_cold  12.12 / 12.19 uA             30.23 / 30.27   57.31 / 56.99   1.73          136.0
*   (mismatch_pct: worst |Iup - Idn| / mean over codes 0, 6, 15 and vctrl 0.3-0.9 V; power_uw: the
*   largest supply draw, code 15; code 6 idle: 94.4 / 89.7 / 99.3 uW.) en low: 0.14 / 6.2 / 0.06 nA
*   into vctrl, 1.6 / 37 / 0.5 nA from vdd.
*
* Icp = (code + 4) * 3 uA for both sides, code = c3..c0 binary: a fixed 12 uA leg plus 3, 6, 12, 24 uA.
* One source cell carries 1 uA: PMOS 2u/2u, NMOS 1u/2u (long for output resistance and 1/f noise).
* iref sinks 10 uA out of a 10-cell PMOS diode (vdd-referenced); every PMOS leg mirrors it.
* Every source conducts all the time; the UP current goes to vctrl (up high) or to the dump node, the
* DN current comes from vctrl (dn high) or from the dump node. Buffer A1 (complementary-input 5T
* pair, unity gain) holds the dump node at vctrl, so the sources' drains do not move when they switch.
* Matching: a replica branch (10-cell PMOS, switches held on, 10-cell NMOS) has its middle node rep
* tied through a resistor to vr, a copy of vctrl from buffer A3 (so a dump node pushed off by a long
* pulse does not disturb the servo); amplifier A2 compares rep with vctrl and, through MP2 into
* the 20-cell NMOS diode, sets vbn so that the NMOS cells sink what the PMOS cells source at the
* present vctrl. The NMOS cells alone change ~20 % over vctrl 0.3-0.9 V (drain-induced barrier
* lowering at L = 2 um); the servo removes it.
* A1's tails are 2 uA: while UP or DN is held on for long (acquisition, or the DC bench) the dump node
* runs toward a rail and recovers at ~2 mV/ns afterwards; the servo does not see it, since rep is tied
* to vr (A3), not to the dump node.
* en low: the PMOS gate line iref is pulled to vdd, vbn and vbt to vss, MP2 and the leg switches
* open: no current flows into or out of vctrl and no bias current flows.
*
.subckt cp up upb dn dnb c0 c1 c2 c3 iref en vctrl vdd vss

* ---------------- enables and code decode ----------------
XNI0 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u             ; static control, minimum size
XPI0 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u             ; static control
XPNA0 cb0 c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u            ; cb0 = NAND(c0, en): static, minimum
XPNB0 cb0 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u            ; NAND pull-up
XNNA0 cb0 c0 nc0 vss sg13_lv_nmos w=0.3u l=0.13u            ; NAND stack
XNNB0 nc0 en vss vss sg13_lv_nmos w=0.3u l=0.13u            ; NAND stack
XNIC0 cn0 cb0 vss vss sg13_lv_nmos w=0.3u l=0.13u           ; cn0 = c0 AND en for the NMOS leg switch
XPIC0 cn0 cb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u           ; inverter pull-up
XPNA1 cb1 c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u            ; as bit 0
XPNB1 cb1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u            ; as bit 0
XNNA1 cb1 c1 nc1 vss sg13_lv_nmos w=0.3u l=0.13u            ; as bit 0
XNNB1 nc1 en vss vss sg13_lv_nmos w=0.3u l=0.13u            ; as bit 0
XNIC1 cn1 cb1 vss vss sg13_lv_nmos w=0.3u l=0.13u           ; as bit 0
XPIC1 cn1 cb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u           ; as bit 0
XPNA2 cb2 c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u            ; as bit 0
XPNB2 cb2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u            ; as bit 0
XNNA2 cb2 c2 nc2 vss sg13_lv_nmos w=0.3u l=0.13u            ; as bit 0
XNNB2 nc2 en vss vss sg13_lv_nmos w=0.3u l=0.13u            ; as bit 0
XNIC2 cn2 cb2 vss vss sg13_lv_nmos w=0.3u l=0.13u           ; as bit 0
XPIC2 cn2 cb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u           ; as bit 0
XPNA3 cb3 c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u            ; as bit 0
XPNB3 cb3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u            ; as bit 0
XNNA3 cb3 c3 nc3 vss sg13_lv_nmos w=0.3u l=0.13u            ; as bit 0
XNNB3 nc3 en vss vss sg13_lv_nmos w=0.3u l=0.13u            ; as bit 0
XNIC3 cn3 cb3 vss vss sg13_lv_nmos w=0.3u l=0.13u           ; as bit 0
XPIC3 cn3 cb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u           ; as bit 0

* ---------------- PMOS reference (iref) ----------------
XMP0 iref iref vdd vdd sg13_lv_pmos w=2u l=2u m=10           ; diode: 10 cells at 1 uA each for the 10 uA in
XMPE0 iref en vdd vdd sg13_lv_pmos w=0.5u l=0.13u           ; en low: gate line to vdd, every PMOS source off
XCI iref vdd cap_cmim w=18u l=18u                            ; 0.5 pF: holds the gate line against switching kicks

* ---------------- UP legs: sources, code switches, steering ----------------
XMU0 pu0 iref vdd vdd sg13_lv_pmos w=2u l=2u m=12            ; fixed 12 uA (code + 4 term)
XMU1 pu1 iref vdd vdd sg13_lv_pmos w=2u l=2u m=3             ; c0: 3 uA
XMU2 pu2 iref vdd vdd sg13_lv_pmos w=2u l=2u m=6             ; c1: 6 uA
XMU3 pu3 iref vdd vdd sg13_lv_pmos w=2u l=2u m=12            ; c2: 12 uA
XMU4 pu4 iref vdd vdd sg13_lv_pmos w=2u l=2u m=24            ; c3: 24 uA
XKU0 sp enb pu0 vdd sg13_lv_pmos w=0.5u l=0.13u m=12         ; leg switch, one 0.5u finger per cell: equal drop per leg
XKU1 sp cb0 pu1 vdd sg13_lv_pmos w=0.5u l=0.13u m=3          ; leg switch
XKU2 sp cb1 pu2 vdd sg13_lv_pmos w=0.5u l=0.13u m=6          ; leg switch
XKU3 sp cb2 pu3 vdd sg13_lv_pmos w=0.5u l=0.13u m=12         ; leg switch
XKU4 sp cb3 pu4 vdd sg13_lv_pmos w=0.5u l=0.13u m=24         ; leg switch
XSU1 vctrl upb sp vdd sg13_lv_pmos w=4u l=0.13u              ; UP to vctrl: wide so the drop stays small at 57 uA; ~9 fF on upb
XSU2 dump up sp vdd sg13_lv_pmos w=4u l=0.13u                ; UP to dump: twin of XSU1; ~9 fF on up
Cw_sp sp vss 2f                                              ; wire: ~10 um joining the legs

* ---------------- DN legs ----------------
XMD0 nd0 vbn vss vss sg13_lv_nmos w=1u l=2u m=12             ; fixed 12 uA
XMD1 nd1 vbn vss vss sg13_lv_nmos w=1u l=2u m=3              ; c0
XMD2 nd2 vbn vss vss sg13_lv_nmos w=1u l=2u m=6              ; c1
XMD3 nd3 vbn vss vss sg13_lv_nmos w=1u l=2u m=12             ; c2
XMD4 nd4 vbn vss vss sg13_lv_nmos w=1u l=2u m=24             ; c3
XKD0 sn en nd0 vss sg13_lv_nmos w=0.3u l=0.13u m=12          ; leg switch, 0.3u per cell
XKD1 sn cn0 nd1 vss sg13_lv_nmos w=0.3u l=0.13u m=3          ; leg switch
XKD2 sn cn1 nd2 vss sg13_lv_nmos w=0.3u l=0.13u m=6          ; leg switch
XKD3 sn cn2 nd3 vss sg13_lv_nmos w=0.3u l=0.13u m=12         ; leg switch
XKD4 sn cn3 nd4 vss sg13_lv_nmos w=0.3u l=0.13u m=24         ; leg switch
XSD1 vctrl dn sn vss sg13_lv_nmos w=3u l=0.13u               ; DN from vctrl: wide so the drop stays small at 57 uA and vctrl 0.9 V; ~7 fF on dn
XSD2 dump dnb sn vss sg13_lv_nmos w=3u l=0.13u               ; DN from dump: twin of XSD1; ~7 fF on dnb
Cw_sn sn vss 2f                                              ; wire: ~10 um joining the legs

* ---------------- dump node and its buffer A1 (unity gain, complementary input) ----------------
XCDU dump vss cap_cmim w=26u l=26u                           ; 1 pF: a 30 uA x 0.2 ns pulse moves the dump node 6 mV
Cw_dump dump vss 3f                                          ; wire: ~20 um
XB1 e1 vctrl tn1 vss sg13_lv_nmos w=2u l=1u                  ; n pair (works for vctrl above ~0.5 V), 1 um for offset
XB2 dump dump tn1 vss sg13_lv_nmos w=2u l=1u                 ; n pair, output side tied to dump: follower
XB3 e1 e1 vdd vdd sg13_lv_pmos w=2u l=1u                     ; p mirror load
XB4 dump e1 vdd vdd sg13_lv_pmos w=2u l=1u                   ; p mirror load, output
XB5 e2 vctrl tp1 vdd sg13_lv_pmos w=4u l=1u                  ; p pair (works for vctrl below ~0.6 V)
XB6 dump dump tp1 vdd sg13_lv_pmos w=4u l=1u                 ; p pair, output side
XB7 e2 e2 vss vss sg13_lv_nmos w=1u l=1u                     ; n mirror load
XB8 dump e2 vss vss sg13_lv_nmos w=1u l=1u                   ; n mirror load, output
XBT1 tn1 vbt vss vss sg13_lv_nmos w=1u l=2u m=2              ; n tail 2 uA
XBT2 tp1 iref vdd vdd sg13_lv_pmos w=2u l=2u m=2             ; p tail 2 uA

* ---------------- replica branch ----------------
XMUR pr iref vdd vdd sg13_lv_pmos w=2u l=2u m=10             ; 10 UP cells: replica at 10 uA
XKUR pr2 enb pr vdd sg13_lv_pmos w=0.5u l=0.13u m=10         ; leg-switch replica, same density
XSUR rep vss pr2 vdd sg13_lv_pmos w=1.3u l=0.13u             ; steering replica held on: 4u x 10/30 (code 6 density)
XSDR rep vdd nr2 vss sg13_lv_nmos w=1u l=0.13u               ; steering replica held on: 3u x 10/30
XKDR nr2 en nr vss sg13_lv_nmos w=0.3u l=0.13u m=10          ; leg-switch replica
XMDR nr vbn vss vss sg13_lv_nmos w=1u l=2u m=10              ; 10 DN cells: the servo matches them to XMUR
XRR rep vr vss rppd w=0.5u l=48u                             ; 25 kOhm to a copy of vctrl: the rep node is resistive, so the servo has one slow pole (o1)
Cw_rep rep vss 1f                                            ; wire

* ---------------- A3: buffer holding vr at vctrl for the replica resistor (as A1, no load current) ----------------
XR1 f1 vctrl tn3 vss sg13_lv_nmos w=2u l=1u                  ; as A1: n pair
XR2 vr vr tn3 vss sg13_lv_nmos w=2u l=1u                     ; n pair, follower side
XR3 f1 f1 vdd vdd sg13_lv_pmos w=2u l=1u                     ; p mirror load
XR4 vr f1 vdd vdd sg13_lv_pmos w=2u l=1u                     ; p mirror load, output
XR5 f2 vctrl tp3 vdd sg13_lv_pmos w=4u l=1u                  ; p pair
XR6 vr vr tp3 vdd sg13_lv_pmos w=4u l=1u                     ; p pair, follower side
XR7 f2 f2 vss vss sg13_lv_nmos w=1u l=1u                     ; n mirror load
XR8 vr f2 vss vss sg13_lv_nmos w=1u l=1u                     ; n mirror load, output
XRT1 tn3 vbt vss vss sg13_lv_nmos w=1u l=2u m=1              ; n tail 1 uA: it only carries the servo error
XRT2 tp3 iref vdd vdd sg13_lv_pmos w=2u l=2u m=1             ; p tail 1 uA
XCVR vr vss cap_cmim w=8u l=8u                               ; 0.1 pF: keeps the follower a one-pole stage

* ---------------- A2: servo amplifier (n pair only, inverting in rep) ----------------
* A p pair here would need o1 below ~0.65 V at vctrl 0.3 V, an n pair needs o1 above ~0.7 V at
* vctrl 0.9 V (ss_hot): no common level exists, so A2 keeps the n pair with o1 held high (~0.75 V) by
* a wide MP2. At vctrl 0.3 V its tail runs in triode and the pair in weak inversion: less gain, but
* still ample for the servo (measured mismatch at 0.3 V is in the header).
XA1 d1 vctrl tn2 vss sg13_lv_nmos w=2u l=1u                  ; n pair, reference side
XA2 o1 rep tn2 vss sg13_lv_nmos w=2u l=1u                    ; n pair, rep side: rep up -> o1 down
XA3 d1 d1 vdd vdd sg13_lv_pmos w=2u l=1u                     ; p mirror load
XA4 o1 d1 vdd vdd sg13_lv_pmos w=2u l=1u                     ; p mirror load, output
XAT1 tn2 vbt vss vss sg13_lv_nmos w=1u l=2u m=2              ; n tail 2 uA: gm sets the servo's crossing
XCC o1 vdd cap_cmim w=26u l=26u                              ; 1 pF (+ ~1 pF of MP2 gate): servo unity gain below the vbn pole
XKP2 p2s enb vdd vdd sg13_lv_pmos w=2u l=0.13u                ; en low: opens MP2 (pulling o1 up would feed A2's p pair backwards)
XMP2 vbn o1 p2s vdd sg13_lv_pmos w=8u l=2u m=8                ; second stage: ~20 uA into the vbn diode, wide so o1 sits ~0.75 V
XMND vbn vbn vss vss sg13_lv_nmos w=1u l=2u m=20             ; vbn diode, 20 cells: low impedance, pole ~40 MHz
XMNE0 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; en low: vbn to vss

* ---------------- NMOS tail bias ----------------
XMPB vbt iref vdd vdd sg13_lv_pmos w=2u l=2u m=2             ; 2 uA from the reference
XMNB vbt vbt vss vss sg13_lv_nmos w=1u l=2u m=2              ; NMOS tail bias diode, 1 uA per cell
XMNE1 vbt enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; en low: tails off
.ends cp
