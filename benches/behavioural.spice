* Behavioural stand-ins of the javspecpll blocks, ports as in blocks/ and names prefixed beh_
* Ideal sources and XSPICE only, so they must never be placed in blocks/

* tristate PFD: two D flip-flops (D = 1) reset by AND(up, dn) through 200 ps, or by rst
.subckt beh_pfd ref fb rst up upb dn dnb vdd vss
abr [ref fb rst] [refd fbd rstd] beh_adc
aone one beh_pullup
aup one refd null rsum upd upbd beh_dff
adn one fbd null rsum dnd dnbd beh_dff
aand [upd dnd] rdel beh_and
aor [rdel rstd] rsum beh_or
aout [upd upbd dnd dnbd] [up upb dn dnb] beh_dac
.model beh_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
.model beh_pullup d_pullup
.model beh_dff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_and d_and(rise_delay=200e-12 fall_delay=1e-12)
.model beh_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.ends beh_pfd

* charge pump: Icp = (code + 4) * 3 uA, UP sources into vctrl, DN sinks; en gates both
.subckt beh_cp up upb dn dnb c0 c1 c2 c3 iref en vctrl vdd vss
Bcp vss vctrl i = 3u*(4 + (v(c0)>0.6) + 2*(v(c1)>0.6) + 4*(v(c2)>0.6) + 8*(v(c3)>0.6))
+ * (v(en)>0.6) * (v(up) - v(dn)) / 1.2
Riref iref vdd 50k
.ends beh_cp

* loop filter: R1 + C1 in parallel with C2, both nodes switched to vpre while pre is high
.subckt beh_lf vctrl vpre pre vdd vss
R1 vctrl vz 10.1k
C1 vz vss 57.2p
C2 vctrl vss 2.41p
S1 vctrl vpre pre vss beh_sw
S2 vz vpre pre vss beh_sw
.model beh_sw sw(vt=0.6 vh=0.1 ron=500 roff=1e12)
.ends beh_lf

* ring: phase integrator (node th, in cycles), f = fb4 * 1.17^(b - 4) * (1 + 0.6 (vctrl - 0.6)),
* ck a clipped sine with ~30 ps edges at 1 GHz; the phase starts at 0 (no current at the operating point)
.subckt beh_ring vctrl b0 b1 b2 ivco en ck vdd vss fb4=0.9e9
Bth vss th i = (time > 0) * (v(en)>0.6) * {fb4} * pow(1.17, (v(b0)>0.6) + 2*(v(b1)>0.6) + 4*(v(b2)>0.6) - 4)
+ * (1 + 0.6*(max(min(v(vctrl), 1.2), 0) - 0.6))
Cth th vss 1
Rth th vss 1e12
Rivco ivco vdd 50k
Bck ck vss v = 0.6 + 0.6*tanh(8*sin(2*pi*v(th)))
.ends beh_ring

* divider: counts rising ck edges, one fb period every nd cycles (p pins not decoded)
.subckt beh_mmd ck p0 p1 p2 p3 p4 fb vdd vss nd=19
abr [ck] [ckd] beh_adc
adiv ckd fbd beh_div
aout [fbd] [fb] beh_dac
.model beh_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
.model beh_div d_fdiv(div_factor={nd} high_cycles=3 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.ends beh_mmd

* bias: icp sinks 10 uA, ivco sinks 20 uA, vpre = vdd/2 through 2 kOhm; en gates all
.subckt beh_bias en icp ivco vpre vdd vss
Bicp icp vss i = 10u * (v(en)>0.6) * (v(icp) > 0.05)
Bivco ivco vss i = 20u * (v(en)>0.6) * (v(ivco) > 0.05)
Bpre vp vss v = v(vdd) / 2 * (v(en)>0.6)
Rpre vp vpre 2k
.ends beh_bias

* output buffer: one ideal inverter into clk_out
.subckt beh_obuf ck clk_out vdd vss
Bo clk_out vss v = 0.6 - 0.6*tanh(20*(v(ck) - 0.6))
.ends beh_obuf

* discriminator front end: /2 toggle on ck (while ten), sampled on ref, then a synchroniser flop
.subckt beh_sdfd ck ref ten q vdd vss
abr [ck ref ten] [ckd refd tend] beh_adc
atog tqn ckd null tnrst tq tqn beh_dff
anot tend tnrst beh_inv
ar1 tq refd null null q1 q1n beh_dff
ar2 q1 refd null null qd qdn beh_dff
aout [qd] [q] beh_dac
.model beh_adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20e-12 t_fall=20e-12)
.model beh_dff d_dff(clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends beh_sdfd
