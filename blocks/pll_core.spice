* pll_core: the javspecpll core, joining the eight blocks (never a listed cell; decks include it).
* Ports: ref p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 pre en ten clk_out fb q vctrl vdd vss
*   pre also holds the PFD in reset (design review R9); en runs bias, pump and ring; ten runs only the
*   discriminator front end (R9).
.subckt pll_core ref p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 pre en ten clk_out fb q vctrl vdd vss
xpfd ref fb pre up upb dn dnb vdd vss pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd vss cp
xlf vctrl vpre pre vdd vss lf
xring vctrl b0 b1 b2 ivco en ck vdd vss ring
xmmd ck p0 p1 p2 p3 p4 fb vdd vss mmd
xbias en icp ivco vpre vdd vss bias
xobuf ck clk_out vdd vss obuf
xsdfd ck ref ten q vdd vss sdfd
.ends pll_core
