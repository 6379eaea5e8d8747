* ring: V-to-I + fixed current, mirrored into a starved 3-stage inverter ring, 8-band thermometer cmim bank,
* tap buffer to ck (javspecpll)
*
* Ports: vctrl b0 b1 b2 ivco en ck vdd vss
*   vctrl  0.3-0.9 V control window; frequency rises with vctrl (positive gain: the pump's UP raises vctrl)
*   b[2:0] band, 0/1.2 V CMOS: b = 7 fastest (no bank element on), b = 0 slowest (all seven on)
*   ivco   the sum node: a diode-connected PMOS inside (0.45-0.85 V); the bias sinks the fixed current
*          out of this pin (24-38 uA, falling with temperature); the V-to-I adds (vctrl - Vgs)/R here
*   en     high runs the ring; low: no current (headers, footers and V-to-I off), r1 parked low, ck low
*   ck     rail-to-rail tap buffer output; designed for ~30 fF (mmd first cell, sdfd toggle, obuf input)
*
* Frequency follows I_sum x 12 (headers and footers) over the node capacitance: the band's cmim elements,
* a fixed 25 fF cmim, a 10 fF wire estimate and ~70 fF of transistors (~105 fF at b = 7; the kit's PMOS
* gives ~170 uA/um, so the stages are wide to keep 1.2 GHz at ss 125 C). Bank: seven thermometer
* elements, geometric; measured step 1.19-1.21 a band (review R3 asked ~1.17: the corner spread,
* fmax(ss)/fmin(ff) ~1.9 at equal code, needs the wider bank for the 0.42-1.2 GHz target).
*
* MEASURED 2026-12-20, bench osc (benches/osc.sp with blocks/bias.spice), signoff sim, schematic with
* wire loads, ck into 30 fF. Each corner at both temperature ends:
*   corner  temp   fmin (b0, 0.3 V)  fmax (b7, 0.9 V)  least overlap  largest step  span b0..b7   Kvco/f
*   tt      -40 C  0.324 GHz         1.978 GHz         46.6 %         1.192         98..72 %      1.08..0.85 /V
*   tt      125 C  0.303 GHz         1.847 GHz         26.2 %         1.203         89..49 %      0.98..0.63 /V
*   ss_hot  -40 C  0.266 GHz         1.442 GHz         31.4 %         1.195         71..55 %      0.86..0.71 /V
*   ss_hot  125 C  0.246 GHz         1.332 GHz         21.2 %         1.201         66..44 %      0.80..0.58 /V
*   ff_cold -40 C  0.396 GHz         2.684 GHz         52.7 %         1.193         124..78 %     1.25..0.90 /V
*   ff_cold 125 C  0.360 GHz         2.505 GHz         23.8 %         1.214         118..45 %     1.18..0.59 /V
*   (Kvco/f = (f09 - f03)/0.6 V / f06.) Range target 0.42-1.2 GHz held: worst fmin 0.396 (ff_cold -40 C),
*   worst fmax 1.332 (ss_hot 125 C). Ring power at 0.6 V in the band nearest 0.95 GHz, tt: 1.04 mW
*   (b4, 0.958 GHz, -40 C), 0.99 mW (b4, 0.928 GHz, 125 C); at most 1.37 mW (ff_cold).
*   Bench run: ~2.5 min a corner (both temperature ends side by side).
* Scratch decks (/tmp, same day, tt 27 C, with the bias block): ck duty 53 %, 10-90 % rise 79 ps into
* 30 fF (b4, 0.6 V, 0.943 GHz), ring nodes swing 0.04-1.17 V; en low: ring supply 6 nA, ck held low;
* after en rises the first ck edge comes ~15 ns later (the ivco node carries the header gates, ~3 pF).
.subckt ring vctrl b0 b1 b2 ivco en ck vdd vss

* --- enable: en low turns every current off and parks the ring with r1 low, so ck stays low
Xen_p  enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; local inverter for enb; static, minimum size
Xen_n  enb en vss vss sg13_lv_nmos w=0.3u l=0.13u      ; local inverter for enb; static, minimum size

* --- V-to-I: I = (vctrl - Vgs)/R, summed at ivco with the fixed current the bias sinks from the ivco pin
Xvi    nvi vctrl nsr vss sg13_lv_nmos w=4u l=1u ng=2    ; long L: low flicker; nearly off at 0.3 V (< 10 uA), Vgs ~0.6 V at 0.9 V
Xrvi   nsr vss vss rppd w=1u l=14u                ; ~3.6 kohm degeneration: 55-90 uA at 0.9 V, < 10 uA at 0.3 V, against 24-38 uA fixed: span >= 40 %
Xcas   ivco en nvi vss sg13_lv_nmos w=4u l=0.13u ng=2   ; cascode and enable switch in one: gate on en; keeps Vds of Xvi in saturation
Xpd    ivco ivco vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 ; diode for Ivi + Ivco (25-130 uA); wide so ivco stays >= 0.45 V at ss (V-to-I headroom)
Xpoff  ivco en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; en low: pull ivco to vdd, headers off
Xpb    nbn ivco vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4  ; 1:1 copy of the sum current into the NMOS bias diode
Xnb    nbn nbn vss vss sg13_lv_nmos w=2u l=0.5u         ; NMOS bias diode; footer reference
Xnoff  nbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u      ; en low: pull nbn to vss, footers off
Cw_ivco ivco vss 5f                                     ; wire: ivco runs ~30 um to the three headers (~0.15 fF/um)
Cw_nbn  nbn vss 5f                                      ; wire: nbn runs ~30 um to the three footers

* --- three starved stages: header and footer mirror the sum current x12 (L = 0.5 um: flicker)
*     inverters at L = 0.13 um: the kit's PMOS gives ~170 uA/um, 2x length would cost the ss_hot range
Xh1    p1 ivco vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48 ; header, 12x the diode: lightly starved; 4 um fingers (wider single fingers lose current in this model)
Xip1   r1 r3 p1 vdd sg13_lv_pmos w=20u l=0.13u ng=5  ; inverter PMOS, 4x the NMOS (PMOS ~4.5x weaker per um); wide for 1.2 GHz at ss 125 C
Xin1   r1 r3 n1 vss sg13_lv_nmos w=5u l=0.13u       ; inverter NMOS; balances the PMOS (trip near vdd/2)
Xf1    n1 nbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12   ; footer, 12x the NMOS diode
Xh2    p2 ivco vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48 ; header, 12x the diode: lightly starved; 4 um fingers (wider single fingers lose current in this model)
Xip2   r2 r1 p2 vdd sg13_lv_pmos w=20u l=0.13u ng=5  ; inverter PMOS, 4x the NMOS (PMOS ~4.5x weaker per um); wide for 1.2 GHz at ss 125 C
Xin2   r2 r1 n2 vss sg13_lv_nmos w=5u l=0.13u       ; inverter NMOS; balances the PMOS (trip near vdd/2)
Xf2    n2 nbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12   ; footer, 12x the NMOS diode
Xh3    p3 ivco vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48 ; header, 12x the diode: lightly starved; 4 um fingers (wider single fingers lose current in this model)
Xip3   r3 r2 p3 vdd sg13_lv_pmos w=20u l=0.13u ng=5  ; inverter PMOS, 4x the NMOS (PMOS ~4.5x weaker per um); wide for 1.2 GHz at ss 125 C
Xin3   r3 r2 n3 vss sg13_lv_nmos w=5u l=0.13u       ; inverter NMOS; balances the PMOS (trip near vdd/2)
Xf3    n3 nbn vss vss sg13_lv_nmos w=24u l=0.5u ng=12   ; footer, 12x the NMOS diode

* --- per ring node: fixed cmim, seven thermometer cmim elements switched to vss, wire load
*     element k = C0*(r-1)*r^(k-1), designed on C0 = 125 fF, r = 1.17; the real C0 is ~105 fF, so the measured step is 1.19-1.21
Xcf1   r1 vss cap_cmim w=4.08u l=4.08u           ; fixed 25 fF; transistors add ~70 fF, so it stays small (fmax at ss 125 C)
Xc1_1  s1_1 r1 cap_cmim w=3.76u l=3.76u        ; element 1: 21.2 fF, bottom plate on the ring node
Xs1_1  s1_1 t1 vss vss sg13_lv_nmos w=2.2u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc1_2  s1_2 r1 cap_cmim w=4.07u l=4.07u        ; element 2: 24.9 fF, bottom plate on the ring node
Xs1_2  s1_2 t2 vss vss sg13_lv_nmos w=2.4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc1_3  s1_3 r1 cap_cmim w=4.40u l=4.40u        ; element 3: 29.1 fF, bottom plate on the ring node
Xs1_3  s1_3 t3 vss vss sg13_lv_nmos w=3u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc1_4  s1_4 r1 cap_cmim w=4.76u l=4.76u        ; element 4: 34.0 fF, bottom plate on the ring node
Xs1_4  s1_4 t4 vss vss sg13_lv_nmos w=3.4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc1_5  s1_5 r1 cap_cmim w=5.15u l=5.15u        ; element 5: 39.8 fF, bottom plate on the ring node
Xs1_5  s1_5 t5 vss vss sg13_lv_nmos w=4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc1_6  s1_6 r1 cap_cmim w=5.57u l=5.57u        ; element 6: 46.6 fF, bottom plate on the ring node
Xs1_6  s1_6 t6 vss vss sg13_lv_nmos w=4.6u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc1_7  s1_7 r1 cap_cmim w=6.03u l=6.03u        ; element 7: 54.5 fF, bottom plate on the ring node
Xs1_7  s1_7 t7 vss vss sg13_lv_nmos w=5.4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Cw_r1 r1 vss 10f                                    ; wire: ring node to its bank row and the next stage, ~60 um at ~0.17 fF/um
Xcf2   r2 vss cap_cmim w=4.08u l=4.08u           ; fixed 25 fF; transistors add ~70 fF, so it stays small (fmax at ss 125 C)
Xc2_1  s2_1 r2 cap_cmim w=3.76u l=3.76u        ; element 1: 21.2 fF, bottom plate on the ring node
Xs2_1  s2_1 t1 vss vss sg13_lv_nmos w=2.2u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc2_2  s2_2 r2 cap_cmim w=4.07u l=4.07u        ; element 2: 24.9 fF, bottom plate on the ring node
Xs2_2  s2_2 t2 vss vss sg13_lv_nmos w=2.4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc2_3  s2_3 r2 cap_cmim w=4.40u l=4.40u        ; element 3: 29.1 fF, bottom plate on the ring node
Xs2_3  s2_3 t3 vss vss sg13_lv_nmos w=3u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc2_4  s2_4 r2 cap_cmim w=4.76u l=4.76u        ; element 4: 34.0 fF, bottom plate on the ring node
Xs2_4  s2_4 t4 vss vss sg13_lv_nmos w=3.4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc2_5  s2_5 r2 cap_cmim w=5.15u l=5.15u        ; element 5: 39.8 fF, bottom plate on the ring node
Xs2_5  s2_5 t5 vss vss sg13_lv_nmos w=4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc2_6  s2_6 r2 cap_cmim w=5.57u l=5.57u        ; element 6: 46.6 fF, bottom plate on the ring node
Xs2_6  s2_6 t6 vss vss sg13_lv_nmos w=4.6u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc2_7  s2_7 r2 cap_cmim w=6.03u l=6.03u        ; element 7: 54.5 fF, bottom plate on the ring node
Xs2_7  s2_7 t7 vss vss sg13_lv_nmos w=5.4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Cw_r2 r2 vss 10f                                    ; wire: ring node to its bank row and the next stage, ~60 um at ~0.17 fF/um
Xcf3   r3 vss cap_cmim w=4.08u l=4.08u           ; fixed 25 fF; transistors add ~70 fF, so it stays small (fmax at ss 125 C)
Xc3_1  s3_1 r3 cap_cmim w=3.76u l=3.76u        ; element 1: 21.2 fF, bottom plate on the ring node
Xs3_1  s3_1 t1 vss vss sg13_lv_nmos w=2.2u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc3_2  s3_2 r3 cap_cmim w=4.07u l=4.07u        ; element 2: 24.9 fF, bottom plate on the ring node
Xs3_2  s3_2 t2 vss vss sg13_lv_nmos w=2.4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc3_3  s3_3 r3 cap_cmim w=4.40u l=4.40u        ; element 3: 29.1 fF, bottom plate on the ring node
Xs3_3  s3_3 t3 vss vss sg13_lv_nmos w=3u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc3_4  s3_4 r3 cap_cmim w=4.76u l=4.76u        ; element 4: 34.0 fF, bottom plate on the ring node
Xs3_4  s3_4 t4 vss vss sg13_lv_nmos w=3.4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc3_5  s3_5 r3 cap_cmim w=5.15u l=5.15u        ; element 5: 39.8 fF, bottom plate on the ring node
Xs3_5  s3_5 t5 vss vss sg13_lv_nmos w=4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc3_6  s3_6 r3 cap_cmim w=5.57u l=5.57u        ; element 6: 46.6 fF, bottom plate on the ring node
Xs3_6  s3_6 t6 vss vss sg13_lv_nmos w=4.6u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Xc3_7  s3_7 r3 cap_cmim w=6.03u l=6.03u        ; element 7: 54.5 fF, bottom plate on the ring node
Xs3_7  s3_7 t7 vss vss sg13_lv_nmos w=5.4u l=0.13u   ; switch, width with its element: Ron*C ~ 10 ps; off, its junction is in series
Cw_r3 r3 vss 10f                                    ; wire: ring node to its bank row and the next stage, ~60 um at ~0.17 fF/um
Xhold1 r1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u      ; en low parks r1 low
Xhold2 r2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; en low parks r2 high (no floating input on the dummy)
Xhold3 r3 enb vss vss sg13_lv_nmos w=0.3u l=0.13u      ; en low parks r3 low

* --- band decoder, static CMOS: t_k = (b <= 7-k); b = 7 switches nothing in (fastest)
Xd4p   t4 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; t4 = !b2; static nodes, minimum-ish
Xd4n   t4 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd2pa  t2 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; t2 = !(b2 b1), NAND2
Xd2pb  t2 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd2na  t2 b2 d2x vss sg13_lv_nmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd2nb  d2x b1 vss vss sg13_lv_nmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd1pa  t1 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u        ; t1 = !(b2 b1 b0), NAND3
Xd1pb  t1 b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd1pc  t1 b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd1na  t1 b2 d1x vss sg13_lv_nmos w=0.9u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd1nb  d1x b1 d1y vss sg13_lv_nmos w=0.9u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd1nc  d1y b0 vss vss sg13_lv_nmos w=0.9u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd6pa  d6x b2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u        ; t6 = !(b2 + b1), NOR2
Xd6pb  t6 b1 d6x vdd sg13_lv_pmos w=1.2u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd6na  t6 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd6nb  t6 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd7pa  d7x b2 vdd vdd sg13_lv_pmos w=1.8u l=0.13u        ; t7 = !(b2 + b1 + b0), NOR3
Xd7pb  d7y b1 d7x vdd sg13_lv_pmos w=1.8u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd7pc  t7 b0 d7y vdd sg13_lv_pmos w=1.8u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd7na  t7 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd7nb  t7 b1 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd7nc  t7 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd3pa  d3x b1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u        ; t3 = !((b1 + b0) b2), OAI21
Xd3pb  t3 b0 d3x vdd sg13_lv_pmos w=1.2u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd3pc  t3 b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd3na  t3 b2 d3y vss sg13_lv_nmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd3nb  d3y b1 vss vss sg13_lv_nmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd3nc  d3y b0 vss vss sg13_lv_nmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd5pa  d5x b1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u        ; t5 = !(b1 b0 + b2), AOI21
Xd5pb  d5x b0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd5pc  t5 b2 d5x vdd sg13_lv_pmos w=1.2u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd5na  t5 b1 d5y vss sg13_lv_nmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd5nb  d5y b0 vss vss sg13_lv_nmos w=0.6u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive
Xd5nc  t5 b2 vss vss sg13_lv_nmos w=0.3u l=0.13u  ; same gate as the line with its comment above: static node, stack widened for equal drive

* --- tap buffer on r1 restores ck to rail (ck load ~30 fF: mmd first cell, sdfd toggle, obuf input)
Xt1p   k1 r1 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; first stage: small, ~6 fF on the ring node
Xt1n   k1 r1 vss vss sg13_lv_nmos w=0.8u l=0.13u        ; PMOS/NMOS 2.5: trip near vdd/2, duty near 50 %
Xt2p   ck k1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2     ; output stage: fan-out ~4 into 30 fF + wire
Xt2n   ck k1 vss vss sg13_lv_nmos w=3.2u l=0.13u  ; nmos of the same inverter as the pmos above (pmos/nmos ratio sets its trip point)
Cw_k1  k1 vss 2f                                        ; wire between the tap stages, ~10 um
Cw_ck  ck vss 5f                                        ; wire: ck out of the cell to its pin, ~30 um
Xu2p   u2 r2 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; dummy tap input on r2: equal node loads
Xu2n   u2 r2 vss vss sg13_lv_nmos w=0.8u l=0.13u  ; nmos of the same inverter as the pmos above (pmos/nmos ratio sets its trip point)
Xu3p   u3 r3 vdd vdd sg13_lv_pmos w=2u l=0.13u          ; dummy tap input on r3
Xu3n   u3 r3 vss vss sg13_lv_nmos w=0.8u l=0.13u  ; nmos of the same inverter as the pmos above (pmos/nmos ratio sets its trip point)
.ends ring
