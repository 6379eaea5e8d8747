* INVERTER
.subckt pfd_inv in out vdd vss wn=0.5u wp=1u
XN out in vss vss sg13_lv_nmos w={wn} l=0.13u
XP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends pfd_inv

* ONE SIDE
* a is precharged while clk and y are low, and qb = not(clk and a) falls on clk's rise while armed.
* y pulls a low to reset. qb and a are dynamic for at most half a reference period.
.subckt pfd_side clk y out outb tap vdd vss
XPA1 pa y vdd vdd sg13_lv_pmos w=1u l=0.13u
XPA2 a clk pa vdd sg13_lv_pmos w=1u l=0.13u
XNA1 a y vss vss sg13_lv_nmos w=3u l=0.13u                ; in the reset loop
XNQ1 qb clk nq vss sg13_lv_nmos w=4u l=0.13u              ; wide, as its threshold on clk's slow edge led the skew under mismatch
XNQ2 nq a vss vss sg13_lv_nmos w=2u l=0.13u
XPQ1 qb a vdd vdd sg13_lv_pmos w=4u l=0.13u              ; reset edge of qb, in the reset loop
Xtap qb tap vdd vss pfd_inv wn=0.5u wp=3u                ; starts the reset into the 3u AND stack

* SET DELAY
* s = NOR(qb, qd) rises only after qb's fall has passed the tap and five more inverters, but falls as
* soon as qb rises. The overlap is then the reset loop less a chain of gates like its own, so most
* of the gates' spread over corners cancels. The chain is sized up for the skew under mismatch.
Xd1 tap d1 vdd vss pfd_inv wn=1.5u wp=3u
Xd2 d1 d2 vdd vss pfd_inv wn=1.5u wp=3u
Xd3 d2 d3 vdd vss pfd_inv wn=1.5u wp=3u
Xd4 d3 d4 vdd vss pfd_inv wn=1.5u wp=3u
Xd5 d4 qd vdd vss pfd_inv wn=1.5u wp=3u
XNS1 s qb vss vss sg13_lv_nmos w=2u l=0.13u
XNS2 s qd vss vss sg13_lv_nmos w=2u l=0.13u
XPS1 ps qd vdd vdd sg13_lv_pmos w=6u l=0.13u
XPS2 s qb ps vdd sg13_lv_pmos w=6u l=0.13u

* OUTPUTS
* q = not s takes the place of qb. outb is q through two inverters and out is q through an always-on
* transmission gate and one inverter. The pump steers UP on upb (outb) and DN on dn (out), so the two
* paths are matched at the pump's gates, and upb falls as dn rises and rises as dn falls. The set
* edges are slower than the reset edges, because balanced outputs left the pump a net DN charge at
* zero offset several times larger.
Xq s q vdd vss pfd_inv wn=1.5u wp=3u
XNB1 o q vss vss sg13_lv_nmos w=1.5u l=0.13u
XPB1 o q vdd vdd sg13_lv_pmos w=1.6u l=0.13u             ; slow set edge, sized so upb falls as dn rises
XNB2 outb o vss vss sg13_lv_nmos w=1.5u l=0.13u          ; slow set edge
XPB2 outb o vdd vdd sg13_lv_pmos w=3u l=0.13u
XNT q vdd t vss sg13_lv_nmos w=1u l=0.13u
XPT q vss t vdd sg13_lv_pmos w=1.5u l=0.13u
XNO out t vss vss sg13_lv_nmos w=2u l=0.13u
XPO out t vdd vdd sg13_lv_pmos w=1u l=0.13u               ; slow set edge
.ends pfd_side

.subckt pfd ref fb rst up upb dn dnb vdd vss

* FLOPS
Xup ref y up upb tapu vdd vss pfd_side
Xdn fb y dn dnb tapd vdd vss pfd_side

* RESET
* xb = not(tapu and tapd or rst), so rst holds both sides cleared. The AND hangs on the tap
* inverters rather than on qb, because its Miller kick on qb slowed the side that fires second.
XNX1 xb tapu nx vss sg13_lv_nmos w=3u l=0.13u
XNX2 nx tapd vss vss sg13_lv_nmos w=3u l=0.13u
XNX3 xb rst vss vss sg13_lv_nmos w=0.5u l=0.13u
XPX1 xb tapu px vdd sg13_lv_pmos w=1u l=0.13u
XPX2 xb tapd px vdd sg13_lv_pmos w=1u l=0.13u
XPX3 px rst vdd vdd sg13_lv_pmos w=2u l=0.13u

* RESET DELAY
* xb falls into an rppd, and yb is sensed by a ratioed stage whose pull-up is gated by xb rather
* than by yb. sense rises once yb has fallen to a little above the NMOS threshold, which is reached
* sooner at slow and cold corners, so the delay runs against the gates' own spread.
XRD xb yb vss rppd w=0.5u l=51u                           ; 26.5 kohm, cut from 60u for the drawn loop's wiring
XNS sense yb vss vss sg13_lv_nmos w=2u l=0.13u
XPS sense xb vdd vdd sg13_lv_pmos w=0.6u l=0.13u          ; weak against XNS, sets the sensed level
Xsb sense senseb vdd vss pfd_inv wn=1u wp=2u
Xy senseb y vdd vss pfd_inv wn=1.5u wp=6u
.ends pfd
