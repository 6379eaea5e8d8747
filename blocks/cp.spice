* CODE BIT
* The leg switches double as cascodes, so an on bit drives the PMOS gate to vcp and the NMOS gate
* to vcn through transmission gates rather than to the rails.
.subckt cp_bit c en vcp vcn cb cn vdd vss
Xpa    x c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xpb    x en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xna    x c y vss sg13_lv_nmos w=0.3u l=0.13u
Xnb    y en vss vss sg13_lv_nmos w=0.3u l=0.13u
Xpi    a x vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xni    a x vss vss sg13_lv_nmos w=0.3u l=0.13u
Xpo    cb a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xtpn   cb a vcp vss sg13_lv_nmos w=0.3u l=0.13u
Xtpp   cb x vcp vdd sg13_lv_pmos w=0.3u l=0.13u
Xno    cn x vss vss sg13_lv_nmos w=0.3u l=0.13u
Xtnn   cn a vcn vss sg13_lv_nmos w=0.3u l=0.13u
Xtnp   cn x vcn vdd sg13_lv_pmos w=0.3u l=0.13u
.ends cp_bit

* FOLLOWER
* Complementary-input unity-gain stage. The n pair covers vctrl above about 0.5 V and the p pair
* below about 0.6 V. A tail cell carries about 1 uA.
.subckt cp_follower in out vbp vbt vdd vss tail=2 wn=2u wp=4u wln=2u wlp=1u lpair=1u
Xn1    e1 in tn vss sg13_lv_nmos w={wn} l={lpair}
Xn2    out out tn vss sg13_lv_nmos w={wn} l={lpair}
Xl1    e1 e1 vdd vdd sg13_lv_pmos w={wlp} l=1u
Xl2    out e1 vdd vdd sg13_lv_pmos w={wlp} l=1u
Xp1    e2 in tp vdd sg13_lv_pmos w={wp} l={lpair}
Xp2    out out tp vdd sg13_lv_pmos w={wp} l={lpair}
Xl3    e2 e2 vss vss sg13_lv_nmos w={wln} l=1u
Xl4    out e2 vss vss sg13_lv_nmos w={wln} l=1u
Xtn    tn vbt vss vss sg13_lv_nmos w=1u l=2u m={tail}
Xtp    tp vbp vdd vdd sg13_lv_pmos w=2u l=2u m={tail}
.ends cp_follower

* CURRENT LEG
* Every leg is built from the replica's own cell (PMOS 2u/2u, NMOS 2u/4u, about 1 uA) with one
* switch finger per cell, so the servo's match holds at every code. The switch finger is also the
* cell's cascode, which keeps pu and nd still while sp and sn follow vctrl.
.subckt cp_leg sp sn iref vbn cb cn vdd vss cells=1
Xmu    pu iref vdd vdd sg13_lv_pmos w=2u l=2u m={cells}
Xku    sp cb pu vdd sg13_lv_pmos w=0.5u l=0.13u m={cells}
Xmd    nd vbn vss vss sg13_lv_nmos w=2u l=4u m={cells}        ; 4x the area of 1u/2u for matching
Xkd    sn cn nd vss sg13_lv_nmos w=0.3u l=0.13u m={cells}
.ends cp_leg

.subckt cp up upb dn dnb c0 c1 c2 c3 iref en vctrl vdd vss

* ENABLE AND CODE
XNI0   enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XPI0   enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xb0    c0 en vcp vcn cb0 cn0 vdd vss cp_bit
Xb1    c1 en vcp vcn cb1 cn1 vdd vss cp_bit
Xb2    c2 en vcp vcn cb2 cn2 vdd vss cp_bit
Xb3    c3 en vcp vcn cb3 cn3 vdd vss cp_bit

* REFERENCE
XMP0   iref iref vdd vdd sg13_lv_pmos w=1.85u l=2u m=10         ; narrower than a cell, which centres the 2 MHz code in 2..13
XMPE0  iref en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XCI    iref vdd cap_cmim w=18u l=18u                       ; 0.5 pF holds the gate line against switching kicks

* LEGS
* Icp = (code + 2) x 2.1 uA at iref = 10 uA
Xg0    sp sn iref vbn vcp vcn vdd vss cp_leg cells=4
Xg1    sp sn iref vbn cb0 cn0 vdd vss cp_leg cells=2
Xg2    sp sn iref vbn cb1 cn1 vdd vss cp_leg cells=4
Xg3    sp sn iref vbn cb2 cn2 vdd vss cp_leg cells=8
Xg4    sp sn iref vbn cb3 cn3 vdd vss cp_leg cells=16

* STEERING
XSU1   vctrl upb sp vdd sg13_lv_pmos w=3u l=0.13u
XSU2   dump up sp vdd sg13_lv_pmos w=3u l=0.13u
XSD1   vctrl dn sn vss sg13_lv_nmos w=2u l=0.13u
XSD2   dump dnb sn vss sg13_lv_nmos w=2u l=0.13u

* DUMP NODE
* A1 must source or sink the whole pump current for as long as a single UP or DN pulse lasts, so
* its tails carry well over the largest code. The pairs are wide and short and run in weak
* inversion, because at 1.14 V and vctrl near 0.55 V both tails otherwise lose their headroom.
* Both tails have their own gate lines (vbu, vbd), which keep A1's swing off iref and the servo.
* A1 follows vr rather than vctrl. Its pairs would otherwise put about 120 fF on vctrl, which
* takes 5 % of a pulse's charge as vctrl moves. Its loads are twice the width that would carry the
* tail: near 0.75 V at ss_hot the narrower loads left dump 36 mV below vr, and the extracted pump's
* 10 ns pulses came 4.7 % short; these leave 14 mV.
XA1    vr dump vbu vbd vdd vss cp_follower tail=60 wn=16u wp=32u wln=8u wlp=16u lpair=0.5u
XCDU   dump vss cap_cmim w=26u l=26u                        ; 1 pF is A1's dominant pole

* REPLICA
XMUR   pr iref vdd vdd sg13_lv_pmos w=2u l=2u m=10
XKUR   pr2 vcp pr vdd sg13_lv_pmos w=0.5u l=0.13u m=10
XSUR   rep vss pr2 vdd sg13_lv_pmos w=1.9u l=0.13u             ; held on, XSU1 scaled to 10 of the 16 cells at code 6
XSDR   rep vdd nr2 vss sg13_lv_nmos w=1.25u l=0.13u            ; held on, as XSD1
XKDR   nr2 vcn nr vss sg13_lv_nmos w=0.3u l=0.13u m=10
XMDR   nr vbn vss vss sg13_lv_nmos w=2u l=4u m=10
XRR    rep vr vss rppd w=0.5u l=48u                           ; 25 kohm to the vctrl copy gives the servo one slow pole

* VCTRL COPY
* The replica's unbalance flows through XRR into vr, so A3's tails carry more than the replica's
* 10 uA and vr stays near vctrl in every state of the servo. With 1 uA tails the replica dragged vr
* towards a rail whenever vbn was off balance, and at ss, 1.14 V, -40 C only ngspice's transient
* fallback found the DC solution.
XA3    vctrl vr iref vbt vdd vss cp_follower tail=12 wlp=3u wln=4u
XCVR   vr vss cap_cmim w=8u l=8u                            ; 0.1 pF keeps A3 a one-pole stage

* SERVO
* A2 compares rep with vr rather than with vctrl. A3 lags a fast vctrl step, and against vctrl that
* lag would read as a mismatch and pull every DN leg. A p pair would need o1 below about 0.65 V at
* vctrl 0.3 V and an n pair above about 0.7 V at 0.9 V (ss_hot). No level suits both, so A2 keeps
* the n pair and a wide MP2 holds o1 near 0.75 V. A2's offset over XRR unbalances the replica and
* so every code (1 mV is 0.4 %), which is why its devices are large.
XA2a   d1 vr tn2 vss sg13_lv_nmos w=4u l=2u
XA2b   o1 rep tn2 vss sg13_lv_nmos w=4u l=2u
XA2c   d1 d1 vdd vdd sg13_lv_pmos w=4u l=2u
XA2d   o1 d1 vdd vdd sg13_lv_pmos w=4u l=2u
XA2t   tn2 vbt vss vss sg13_lv_nmos w=1u l=2u m=2
XCC    o1 vdd cap_cmim w=45u l=45u                          ; 3 pF puts the servo's crossing below the vbn pole
XKP2   p2s enb vdd vdd sg13_lv_pmos w=2u l=0.13u               ; en low opens MP2 rather than pulling o1 up
XMP2   vbn o1 p2s vdd sg13_lv_pmos w=8u l=2u m=8
XMND   vbn vbn vss vss sg13_lv_nmos w=1u l=2u m=20            ; low impedance keeps the vbn pole above the crossing
XMNE0  vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* TAIL BIAS
XMPB   vbt iref vdd vdd sg13_lv_pmos w=2u l=2u m=2
XMNB   vbt vbt vss vss sg13_lv_nmos w=1u l=2u m=2
XMNE1  vbt enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPD   vbd iref vdd vdd sg13_lv_pmos w=2u l=2u m=2
XMND2  vbd vbd vss vss sg13_lv_nmos w=1u l=2u m=2
XMNE2  vbd enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XCBD   vbd vss cap_cmim w=18u l=18u                         ; 0.5 pF holds A1's tail line while A1 slews
XMNU   vbu vbt vss vss sg13_lv_nmos w=1u l=2u m=2
XMPU   vbu vbu vdd vdd sg13_lv_pmos w=2u l=2u m=2
XMPE1  vbu en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XCBU   vbu vdd cap_cmim w=18u l=18u

* CASCODE BIAS
* Each diode is a long device at one cell's current, so the cascodes leave their cells about
* 0.2 V of headroom.
XMNC   vcp vbt vss vss sg13_lv_nmos w=1u l=2u
XMPC   vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=4u
XCCP   vcp vdd cap_cmim w=10u l=10u
XMPN   vcn iref vdd vdd sg13_lv_pmos w=2u l=2u
XMNN   vcn vcn vss vss sg13_lv_nmos w=0.3u l=12u
XCCN   vcn vss cap_cmim w=10u l=10u

.ends cp
