* bias: constant-gm reference with start-up; icp (10 uA sink), ivco (ring's fixed current, sink), vpre (~vdd/2)
*
* Ports: en icp ivco vpre vdd vss
*   en    0/1.2 V CMOS; low: every branch off, no current anywhere (vpre floats)
*   icp   sinks ~10 uA out of the charge pump's iref pin (pin near vdd - 0.5 V)
*   ivco  sinks the ring's fixed current out of the ring's ivco pin (the ring's PMOS diode, 0.45-0.85 V):
*         Vgs(M7)/Rg, which falls with temperature (design review R7: the constant-gm current rises with
*         temperature while the ring's inverters slow, and the ring's V-to-I turns on earlier when hot; a
*         falling fixed current keeps fmin and the band spans in range at both ends); 24-38 uA
*   vpre  a self-biased inverter, ~vdd/2 (0.56-0.61 V), presets the loop filter's C1 through the lf switch
*
* MEASURED 2026-12-20, bench bias (benches/bias.sp), signoff sim; icp into a diode PMOS (2u/1u), ivco
* into a diode PMOS like the ring's (16u/0.5u), vpre into 60 pF through a 500 ohm switch:
*   corner          icp      ivco     vpre     settle (icp 1 %)  vpre to 10 mV  power   en low
*   tt 27 C         9.79 uA  32.5 uA  0.577 V  0.027 us          0.31 us        162 uW  4 nA
*   ss_hot 125 C    10.68 uA 26.9 uA  0.559 V  0.034 us          0.41 us        116 uW  40 nA
*   ff_cold -40 C   10.01 uA 36.4 uA  0.607 V  0.023 us          0.25 us        262 uW  1.4 nA
*   the same deck at the other temperature ends (run by hand with .temp changed, same day):
*   ss -40 C        6.08 uA  38.4 uA  0.543 V  0.034 us          0.36 us         82 uW
*   ff 125 C        16.4 uA  24.4 uA  0.641 V  0.026 us          0.31 us        269 uW
* ivco into the real ring (DC op, scratch deck, same day): 24-38 uA over tt/ss/ff at -40..125 C,
* 37 -> 26 uA from -40 to 125 C at tt. icp with its pin held at vdd - 0.5 V (DC op, scratch deck, same
* day): 6.5 uA (ss -40 C) to 17.3 uA (ff 125 C), 8.3 / 10.4 / 14.1 uA at tt -40 / 27 / 125 C: the
* constant-gm current rises with temperature (the pump's trim absorbs it). The pins draw from the
* loads' supplies, not from this vdd.
*
.subckt bias en icp ivco vpre vdd vss

* --- enable
Xe_p   enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; local enb; static, minimum size
Xe_n   enb en vss vss sg13_lv_nmos w=0.3u l=0.13u      ; local enb

* --- beta multiplier: I = 2/(uCox (W/L)1 R^2) (1 - 1/sqrt(K))^2, K = 4, ~10 uA at tt 27 C
Xm1    vn vn vss vss sg13_lv_nmos w=2u l=1u            ; unit NMOS, long L: matching to the icp copy
Xm2    x2 vn ns vss sg13_lv_nmos w=8u l=1u ng=4        ; K = 4 units
Xr1    ns vss vss rppd w=1u l=40u                      ; ~10.4 kohm (40 squares): sets ~10 uA at tt
Xm3    x2 x2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2       ; PMOS mirror diode, long L for matching
Xm4    vn x2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2       ; PMOS mirror, 1:1
Cw_vn  vn vss 5f                                       ; wire: vn runs ~30 um to the output copies
Cw_x2  x2 vss 5f                                       ; wire: x2 runs ~30 um to M4 and M5

* --- start-up: st high while vn is low, kicks current from x2 into vn; static cost ~0.5 uA
Xsu1   st enb vdd vdd sg13_lv_pmos w=0.3u l=4u         ; weak pull-up, long L: small static current
Xsu2   st vn vss vss sg13_lv_nmos w=1u l=0.5u          ; running (vn ~0.4 V) pulls st low, kick off
Xsu3   x2 st vn vss sg13_lv_nmos w=0.5u l=0.5u         ; the kick
Xsu4   st enb vss vss sg13_lv_nmos w=0.3u l=0.13u      ; en low holds st low

* --- en low: everything off
Xoff1  x2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u       ; x2 to vdd: PMOS mirrors off
Xoff2  vn enb vss vss sg13_lv_nmos w=0.5u l=0.13u      ; vn to vss: NMOS copies off

* --- Vgs/R branch: M7 carries the constant-gm current, M8 forces Vgs(M7) across Rg and sinks it from ivco
Xm5    d7 x2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2       ; copy of the constant-gm current into M7
Xm7    d7 g7 vss vss sg13_lv_nmos w=20u l=1u ng=10     ; wide: near weak inversion, Vgs falls ~0.55 mV/K (0.29 -> 0.20 V at tt)
Xm8    ivco d7 g7 vss sg13_lv_nmos w=8u l=0.26u ng=4   ; follower closing the loop; drain is the ivco pin
Xrg    g7 vss vss rppd w=1u l=30u                      ; ~7.8 kohm: Vgs(M7)/Rg ~ 31 uA at tt 27 C, the ring's fixed current
Xc7    d7 vss cap_cmim w=8u l=8u                       ; ~96 fF on the high-impedance node: the M7-M8 loop settles without ringing
Xoff7  d7 enb vss vss sg13_lv_nmos w=0.5u l=0.13u      ; en low: M8 off

* --- outputs
Xicp   icp vn vss vss sg13_lv_nmos w=2u l=1u           ; 1:1 copy of M1: ~10 uA into the pump's iref

* --- vpre: self-biased inverter, output = its own trip point ~vdd/2; 1/(gm_n + gm_p) ~1 kohm
Xvp    vpre vpre pv vdd sg13_lv_pmos w=24u l=0.5u ng=4 ; PMOS 6x NMOS width: trip near 0.6 V at tt
Xvps   pv enb vdd vdd sg13_lv_pmos w=8u l=0.13u        ; enable switch, ~10x below the diode's resistance
Xvn    vpre vpre nv vss sg13_lv_nmos w=4u l=0.5u       ; 70-175 uA quiescent (ss_hot..ff_cold): 60 pF + 500 ohm settle in < 0.5 us
Xvns   nv en vss vss sg13_lv_nmos w=4u l=0.13u         ; enable switch
Cw_vpre vpre vss 10f                                   ; wire: vpre to the loop filter, ~60 um

.ends bias
