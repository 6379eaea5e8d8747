* bias: constant-gm reference with start-up; icp (10 uA sink), ivco (ring's fixed current, sink), vpre (~vdd/2)
*
* Ports: en icp ivco vpre vdd vss
*   en    0/1.2 V CMOS; low: every branch off, no current anywhere (vpre floats)
*   icp   sinks ~10 uA out of the charge pump's iref pin (pin near vdd - 0.5 V)
*   ivco  sinks the ring's fixed current out of the ring's ivco pin (the ring's PMOS diode, ~0.55-0.85 V):
*         one constant-gm copy (rises with temperature) plus Vgs(M7)/R7 (falls with temperature), so the
*         sum is nearly flat over -40..125 C and over corners (R7); ~31-37 uA
*   vpre  a self-biased inverter, ~vdd/2 (0.56-0.65 V), presets the loop filter's C1 through the lf switch
*
* Measured figures: see MEASURED below (filled from benches/bias.sp runs).
*
.subckt bias en icp ivco vpre vdd vss

* --- enable
Xe_p   enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; local enb; static, minimum size
Xe_n   enb en vss vss sg13_lv_nmos w=0.3u l=0.13u      ; local enb

* --- beta multiplier: I = 2/(uCox (W/L)1 R^2) (1 - 1/sqrt(K))^2, K = 4, ~10 uA at tt 27 C
Xm1    vn vn vss vss sg13_lv_nmos w=2u l=1u            ; unit NMOS, long L: matching to the icp and ivco copies
Xm2    x2 vn ns vss sg13_lv_nmos w=8u l=1u ng=4        ; K = 4 units
Xr1    ns vss vss rppd w=1u l=40u                      ; ~10.4 kohm (80 squares): sets 10 uA at tt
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

* --- Vgs/R branch: M7 carries the constant-gm current, M8 forces Vgs(M7) across R7 and sinks it from ivco
Xm5    d7 x2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2       ; copy of the constant-gm current into M7
Xm7    d7 g7 vss vss sg13_lv_nmos w=20u l=1u ng=10     ; wide: near weak inversion, Vgs falls ~0.7 mV/K
Xm8    ivco d7 g7 vss sg13_lv_nmos w=8u l=0.26u ng=4   ; follower closing the loop; drain is the ivco pin
Xr7    g7 vss vss rppd w=1u l=40u                      ; ~10.4 kohm: Vgs(M7)/R7 ~ 25 uA at tt 27 C
Xc7    d7 vss cap_cmim w=8u l=8u                       ; ~96 fF on the high-impedance node: M7-M8 loop stable
Xoff7  d7 enb vss vss sg13_lv_nmos w=0.5u l=0.13u      ; en low: M8 off

* --- outputs
Xicp   icp vn vss vss sg13_lv_nmos w=2u l=1u           ; 1:1 copy of M1: ~10 uA into the pump's iref
Xivco  ivco vn vss vss sg13_lv_nmos w=2u l=1u          ; 1:1 copy of M1: the constant-gm share of ivco

* --- vpre: self-biased inverter, output = its own trip point ~vdd/2; 1/(gm_n + gm_p) ~1.5 kohm
Xvp    vpre vpre pv vdd sg13_lv_pmos w=12u l=0.5u ng=3 ; PMOS 6x NMOS width: trip near 0.6 V at tt
Xvps   pv enb vdd vdd sg13_lv_pmos w=4u l=0.13u        ; enable switch
Xvn    vpre vpre nv vss sg13_lv_nmos w=2u l=0.5u       ; ~50 uA quiescent: 60 pF settles in < 0.5 us
Xvns   nv en vss vss sg13_lv_nmos w=2u l=0.13u         ; enable switch
Cw_vpre vpre vss 10f                                   ; wire: vpre to the loop filter, ~60 um

.ends bias
