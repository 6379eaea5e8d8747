.subckt bias en icp ivco vpre vdd vss

* ENABLE
Xe_p   enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xe_n   enb en vss vss sg13_lv_nmos w=0.3u l=0.13u

* CONSTANT-GM CORE
* I = 2/(uCox (W/L)1 R^2) (1 - 1/sqrt(K))^2 with K = 4, about 10 uA at tt 27 C
Xm1    vn vn vss vss sg13_lv_nmos w=2u l=1u
Xm2    x2 vn ns vss sg13_lv_nmos w=8u l=1u ng=4
Xr1    ns vss vss rppd w=1u l=40u                      ; ~10.4 kohm
Xm3    x2 x2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
Xm4    vn x2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
Cw_vn  vn vss 5f
Cw_x2  x2 vss 5f

* START-UP
* st stays high while vn is low and kicks current from x2 into vn. Static cost about 0.5 uA.
Xsu1   st enb vdd vdd sg13_lv_pmos w=0.3u l=4u         ; long weak pull-up
Xsu2   st vn vss vss sg13_lv_nmos w=1u l=0.5u
Xsu3   x2 st vn vss sg13_lv_nmos w=0.5u l=0.5u
Xsu4   st enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* DISABLE
Xoff1  x2 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xoff2  vn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* RING FIXED CURRENT
* M8 forces Vgs(M7) across Rg. The current falls with temperature, which keeps fmin and the band
* spans in range at both ends while the ring's V-to-I turns on earlier hot.
Xm5    d7 x2 vdd vdd sg13_lv_pmos w=4u l=1u ng=2
Xm7    d7 g7 vss vss sg13_lv_nmos w=20u l=1u ng=10     ; wide, near weak inversion: Vgs 0.29 to 0.20 V over -40 to 125 C
Xm8    f8 d7 g7 vss sg13_lv_nmos w=8u l=0.26u ng=4
Xrg    g7 vss vss rppd w=1u l=30u                      ; ~7.8 kohm, about 31 uA at tt 27 C
Xc7    d7 vss cap_cmim w=8u l=8u                       ; 96 fF keeps the M7-M8 loop from ringing
Xoff7  d7 enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* FILTERED MIRROR
* The core's noise would reach the ring through ivco, so its copy is low-passed near 20 kHz
* before the x3 output sinks it from ivco. Above the corner the resistor's own noise at fg falls
* with R and with the square of C. The copy into fn is twice the fixed current so that the bypass
* charges Cf within its shortest window (0.44 us at ff, 125 C).
Xfp1   f8 f8 vdd vdd sg13_lv_pmos w=16u l=1u ng=4
Xfp2   fn f8 vdd vdd sg13_lv_pmos w=32u l=1u ng=8
Xfn1   fn fn vss vss sg13_lv_nmos w=16u l=4u ng=4
Xrf    fn fg vss rppd w=0.5u l=1160u                   ; ~600 kohm
Xcf    fg vss cap_cmim w=85u l=85u                     ; 10.8 pF, a MOS gate here leaks tens of nA through Rf
Xfout  ivco fg vss vss sg13_lv_nmos w=48u l=4u ng=12
Xofff  fn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* FILTER BYPASS
* The filter is shorted for 0.5-2 us after en so ivco settles with the core. ct ramps on a
* 1/32 copy of the core current, so the window also covers a slow core start.
Xtc    ct x2 vdd vdd sg13_lv_pmos w=0.5u l=4u
Xct    ct vss cap_cmim w=20u l=20u                     ; 0.6 pF, a MOS gate would be mostly depletion below the trip point
Xtr    ct enb vss vss sg13_lv_nmos w=0.5u l=0.13u
Xbp    byp ct vdd vdd sg13_lv_pmos w=0.3u l=0.5u
Xbn    byp ct vss vss sg13_lv_nmos w=0.3u l=0.5u
Xbyp   fn byp fg vss sg13_lv_nmos w=4u l=0.13u

* PUMP REFERENCE
* icp sums 0.36 of the constant-gm current, which rises with temperature, and Vgs(M7)/Rp, which
* falls. The slopes cancel, so icp stays near 10 uA from -40 to 125 C and the pump code needs no
* temperature margin. M9 runs at the current density of M8, so its source sits at g7.
Xicp   icp vn vss vss sg13_lv_nmos w=0.72u l=1u
Xm9    icp d7 g9 vss sg13_lv_nmos w=1.5u l=0.26u
Xrp    g9 vss vss rppd w=1u l=157u                     ; ~41 kohm for about 6 uA

* PRESET VOLTAGE
* Self-biased inverter at its own trip point, about 1 kohm out
Xvp    vpre vpre pv vdd sg13_lv_pmos w=24u l=0.5u ng=4 ; 6x the NMOS width puts the trip near 0.6 V
Xvps   pv enb vdd vdd sg13_lv_pmos w=8u l=0.13u
Xvn    vpre vpre nv vss sg13_lv_nmos w=4u l=0.5u       ; 70-175 uA so 60 pF settles within 0.5 us
Xvns   nv en vss vss sg13_lv_nmos w=4u l=0.13u
Cw_vpre vpre vss 10f

.ends bias
