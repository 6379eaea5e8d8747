* STAGE
* Header and footer mirror the sum current x2 at L = 0.5 um (flicker). The inverter stays at minimum
* length because the kit's PMOS gives about 170 uA/um and twice the length would cost the ss_hot range.
.subckt ring_stage out in ivco nbn vdd vss
Xh     p ivco vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48   ; 2x the diode, lightly starved; 4 um fingers (wider single fingers lose current in this model)
Xip    out in p vdd sg13_lv_pmos w=20u l=0.13u ng=5      ; 4x the NMOS (PMOS about 4.5x weaker per um), wide for 1.2 GHz at ss 125 C
Xin    out in n vss sg13_lv_nmos w=5u l=0.13u
Xf     n nbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12     ; 2x the NMOS diode
.ends ring_stage

* BANK ELEMENT
* The bottom plate sits on the ring node, so an open switch leaves its junction in series. While the
* element is out, Xsh ties the top plate to the node. Left floating, the plate drifted through the
* switch's leakage for microseconds after every start or band change (the held ring up to -210 ppm
* over 0.9 us at ss 125 C), and its level would follow temperature. The tie conducts only while the
* node is low, which is enough to hold the plate's charge, and the plate then swings within the rails.
.subckt ring_element node t tb vss side=4u sw=2u
Xc     s node cap_cmim w={side} l={side}
Xs     s t vss vss sg13_lv_nmos w={sw} l=0.13u           ; sized with its element for Ron*C near 10 ps
Xsh    s tb node vss sg13_lv_nmos w=0.3u l=0.13u         ; smallest contacted size, since the ties slow band 7 by about 10 % at ss 125 C
.ends ring_element

* NODE LOAD
* Element k = C0*(r-1)*r^(k-1), designed on C0 = 125 fF and r = 1.17. The plate ties bring the real
* C0 near its design value (about 105 fF without them), and the measured step is 1.16-1.19.
.subckt ring_node_load node t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vss
Xcf    node vss cap_cmim w=2u l=2u                       ; fixed, about 7 fF: transistors add about 70 fF and the drawn wiring about 50 fF (fmax at ss 125 C)
Xe1    node t1 tb1 vss ring_element side=3.76u sw=2.2u
Xe2    node t2 tb2 vss ring_element side=4.07u sw=2.4u
Xe3    node t3 tb3 vss ring_element side=4.40u sw=3u
Xe4    node t4 tb4 vss ring_element side=4.76u sw=3.4u
Xe5    node t5 tb5 vss ring_element side=5.15u sw=4u
Xe6    node t6 tb6 vss ring_element side=5.57u sw=4.6u
Xe7    node t7 tb7 vss ring_element side=6.03u sw=5.4u
.ends ring_node_load

* INVERTER
.subckt ring_inv out in vdd vss wp=2u wn=0.8u ngp=1
Xp     out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
Xn     out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends ring_inv

.subckt ring vctrl b0 b1 b2 ivco en ck vdd vss

* ENABLE
* en low turns every current off and parks the ring with r1 low, so ck stays low.
Xen    enb en vdd vss ring_inv wp=0.5u wn=0.3u

* V-TO-I
* I = (vctrl - Vgs)/R, summed at ivco with the fixed current that the bias sinks from the ivco pin.
Xvi    nvi vctrl nsr vss sg13_lv_nmos w=24u l=1u ng=12   ; long L for flicker; nearly off at 0.3 V, Vgs about 0.6 V at 0.9 V
Xrvi   nsr vss vss rppd w=6u l=14u                       ; 0.6 kohm: about 330-540 uA at 0.9 V against 155-235 uA fixed, so each band spans 40 %
Xcas   ivco en nvi vss sg13_lv_nmos w=24u l=0.13u ng=12  ; cascode and enable switch in one
Xpd    ivco ivco vdd vdd sg13_lv_pmos w=192u l=1u ng=48  ; sum diode, wide for a low noise voltage on ivco (mostly thermal near 2 MHz)
Xpoff  ivco en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
Xpb    nbn ivco vdd vdd sg13_lv_pmos w=192u l=1u ng=48
Xnb    nbn nbn vss vss sg13_lv_nmos w=12u l=0.5u ng=6
Xnoff  nbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* RING
Xst1   r1 r3 ivco nbn vdd vss ring_stage
Xst2   r2 r1 ivco nbn vdd vss ring_stage
Xst3   r3 r2 ivco nbn vdd vss ring_stage
Xld1   r1 t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vss ring_node_load
Xld2   r2 t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vss ring_node_load
Xld3   r3 t1 t2 t3 t4 t5 t6 t7 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vss ring_node_load
Xhold1 r1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
Xhold2 r2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; parks r2 high, so no dummy input floats
Xhold3 r3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* BAND DECODER
* Thermometer t_k = (b <= 7 - k): b = 7 switches no element in (fastest). Static gates, stacks widened
* for equal drive.
Xd4    t4 b2 vdd vss ring_inv wp=0.6u wn=0.3u
Xd2pa  t2 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xd2pb  t2 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xd2na  t2 b2 d2x vss sg13_lv_nmos w=0.6u l=0.13u
Xd2nb  d2x b1 vss vss sg13_lv_nmos w=0.6u l=0.13u
Xd1pa  t1 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xd1pb  t1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xd1pc  t1 b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xd1na  t1 b2 d1x vss sg13_lv_nmos w=0.9u l=0.13u
Xd1nb  d1x b1 d1y vss sg13_lv_nmos w=0.9u l=0.13u
Xd1nc  d1y b0 vss vss sg13_lv_nmos w=0.9u l=0.13u
Xd6pa  d6x b2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xd6pb  t6 b1 d6x vdd sg13_lv_pmos w=1.2u l=0.13u
Xd6na  t6 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xd6nb  t6 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xd7pa  d7x b2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u
Xd7pb  d7y b1 d7x vdd sg13_lv_pmos w=1.8u l=0.13u
Xd7pc  t7 b0 d7y vdd sg13_lv_pmos w=1.8u l=0.13u
Xd7na  t7 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xd7nb  t7 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xd7nc  t7 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xd3pa  d3x b1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xd3pb  t3 b0 d3x vdd sg13_lv_pmos w=1.2u l=0.13u
Xd3pc  t3 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xd3na  t3 b2 d3y vss sg13_lv_nmos w=0.6u l=0.13u
Xd3nb  d3y b1 vss vss sg13_lv_nmos w=0.6u l=0.13u
Xd3nc  d3y b0 vss vss sg13_lv_nmos w=0.6u l=0.13u
Xd5pa  d5x b1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xd5pb  d5x b0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
Xd5pc  t5 b2 d5x vdd sg13_lv_pmos w=1.2u l=0.13u
Xd5na  t5 b1 d5y vss sg13_lv_nmos w=0.6u l=0.13u
Xd5nb  d5y b0 vss vss sg13_lv_nmos w=0.6u l=0.13u
Xd5nc  t5 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* complements for the plate ties
Xd1b   tb1 t1 vdd vss ring_inv wp=0.5u wn=0.3u
Xd2b   tb2 t2 vdd vss ring_inv wp=0.5u wn=0.3u
Xd3b   tb3 t3 vdd vss ring_inv wp=0.5u wn=0.3u
Xd4b   tb4 t4 vdd vss ring_inv wp=0.5u wn=0.3u
Xd5b   tb5 t5 vdd vss ring_inv wp=0.5u wn=0.3u
Xd6b   tb6 t6 vdd vss ring_inv wp=0.5u wn=0.3u
Xd7b   tb7 t7 vdd vss ring_inv wp=0.5u wn=0.3u

* TAP BUFFER
* r1 drives ck to rail into about 30 fF (mmd first cell, sdfd toggle, obuf input). r2 and r3 carry
* dummy first stages so the three nodes see equal loads.
Xt1    k1 r1 vdd vss ring_inv                            ; small, about 6 fF on the ring node; ratio 2.5 puts the trip near vdd/2
Xt2    ck k1 vdd vss ring_inv wp=8u wn=3.2u ngp=2             ; fan-out about 4 into 30 fF and wire
Xu2    u2 r2 vdd vss ring_inv
Xu3    u3 r3 vdd vss ring_inv
.ends ring
