.subckt pll_core ref p0 p1 p2 p3 p4 b0 b1 b2 c0 c1 c2 c3 pre en ten clk_out fb q vctrl vdd vss

* LOOP
* pre holds the PFD in reset while the filter is preset, so the pump cannot push into the clamped node.
xpfd ref fb pre up upb dn dnb vdd vss pfd
xcp up upb dn dnb c0 c1 c2 c3 icp en vctrl vdd vss cp
xlf vctrl vpre pre vdd vss lf
xring vctrl b0 b1 b2 ivco en ck vdd vss ring
xmmd ck p0 p1 p2 p3 p4 fb vdd vss mmd
xbias en icp ivco vpre vdd vss bias

* OUTPUTS
xobuf ck clk_out vdd vss obuf
xsdfd ck ref ten q vdd vss sdfd    ; ten runs the discriminator alone, so it is off in normal mode
.ends pll_core
