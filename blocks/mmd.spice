* mmd: multi-modulus divider for javspecpll, N = p[4:0] = 8..31 (used 10..20), p0 the LSB
*
* Ports: ck p0 p1 p2 p3 p4 fb vdd vss
*   ck      rail-to-rail clock from the ring's tap buffer, 0.5-1.3 GHz; rising edges counted
*   p[4:0]  0/1.2 V CMOS division word, taken in by latches that are open while fb is high and
*           close on the falling edge of fb
*   fb      one rising edge every N ck cycles, rail to rail, high for (2 + p0) ck cycles
*           (>= 1.5 ns at 1.3 GHz); its edges come from a flop clocked by ck (one flop and one
*           inverter after a ck rising edge); sized for about 20 fF (PFD and the logic's counter)
*
* Structure (Vaucher chain): four 2/3 cells, cell i clocked by the output of cell i-1 (cell 0 by ck).
* Each cell has a state flop a (q1 toggles, and stays low one extra cycle when the swallow flop has
* fired), a swallow flop b (fires when q1 and mod-in and p_i) and a mod flop c (mod-out = q1 and mod-in,
* one cycle of its clock per division period). Every flop is a positive-edge true single-phase-clock
* (TSPC) flop with its logic in the first stage; its output is the value of that first stage at the
* clock edge. N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 with p4 = 1.
* Cells 0, 2 and 3 keep q1 inverted in the flop (q1b) and read mod-in true; cell 1 is the same logic
* in the other polarity (q11, q21, m1 true, reading mb2 and plb1), so F1, mod1, mod2 and mod3 leave
* their flops in the polarity the next stage reads and need no buffer. Every p read happens at the same
* clock edge as in the first cut (swallow flops b0..b3 unchanged in timing).
* Range extension (p4 = 0, N = 8..15) lives inside cell 3: with p4 low its state flop rests at q1 = 1, so
* its mod-out is high at every edge and cell 2 ends each period as the last cell; a swallow already under
* way is finished first. When p4 rises the first edge of cell 3 is a normal end-of-cycle edge, so the
* first /16..31 period is whole (second review, issue 4 case 1).
* Output: mod1 (one F0 period wide, 2 or 3 ck) retimed by a TSPC flop on ck straight into fbn, then the
* fb driver.
*
* The p register (R1): five latches, open while fb is high. The cells read p once a period, in the order
* p3 (7 ck edges before the ck edge that raises fb), p2 (3 before), p1 (1 before), p0 (at that edge); the
* latches open after that edge (fb rises one flop and one inverter later) and close on fb's fall, 2 or 3
* ck after it. In the open window the only edge that can land is the F2 edge after cell 3's
* end-of-cycle edge, and there q13 is low, so it reads neither p3 nor (through q1b3 = 1) p4; with p4 = 0
* and N >= 10 no F2 edge falls in the window. So each period gets one whole word, the word in the latches
* when fb falls. A word latched on fb's fall in period k is in force from period k+1 (periods run from fb
* rise to fb rise). A word launched at ref's fall (mid-period k) is therefore latched at fb's fall in
* period k+1 and governs period k+2. Transitions hold for any old N >= 10 (from N = 8 or 9 to N >= 16 an
* F2 edge can fall inside the open window: one period may be wrong).
* Aperture: the latches close as fb falls; a change of p within a few tens of ps of that instant can
* split the word. The bench places its latch-edge changes 0.3 ns either side; the logic's launch at ref's
* fall keeps p at least ~1 ns clear of fb's fall at every N.
* The stored node of each latch (~1 fF) is dynamic for the ~18 ns fb is low and drives one inverter
* only; every p line into the cells is a static inverter output.
*
* Measured, benches/mmd.sp through `signoff sim signoff/javspecpll.toml mmd --corner C`, 2026-12-20
* (ck ideal, 30 ps edges; fb loaded with 20 fF):
*   corner   div_n10 div_n19 div_n20 div_n19_1g3 r1_near_fb_ok r1_at_ref_fall_ok alt1516_ok/bad
*   tt       10.000  19.000  20.000  19.000      1             1                 1 / 0
*   ss_hot   10.000  19.000  20.000  19.000      1             1                 1 / 0
*   ff_cold  10.000  19.000  20.000  19.000      1             1                 1 / 0
*   corner   power_uw (0.95 GHz, N = 19)  fb_delay_ps (ck rise to fb rise)  ck_load_ff  fb high at N = 10
*   tt       69.2                         125                               16.6        1.70 ns
*   ss_hot   61.9                         175                               15.7        1.71 ns
*   ff_cold  78.0                         95                                17.3        1.69 ns
*   Budget 1.5 mW at 0.95 GHz, tt: met. All 42 periods of the p schedule as expected at each corner.
*   Scratch runs (same netlist, ss_hot, ck 1.3 GHz, p static from t = 0, periods 5 to 7 after start-up):
*   N = 8, 15, 16, 20, 31 correct (8.000, 15.000, 16.000, 20.000, 31.000); N = 19 correct at 1.8 GHz.
*   176 transistors (the first cut had 238): p register 80 -> 28 (latches instead of master-slave
*   flops), the three mod inverters and the fbn and fbl inverters gone (mod1..3 and fbn leave their
*   flops in the polarity they are read in), F1 straight from a1.
*
.subckt mmd ck p0 p1 p2 p3 p4 fb vdd vss
* --- cell 0: the 2/3 cell on ck (the only stage at the full rate); sizes unchanged from the first cut ---
* a0: state flop, q1b0 next = not(q1b0 and q2b0): toggles, held one cycle when q2b0 is low (swallow)
XMN001 a0x q1b0 a0n0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b0, 2 in series; 0.6u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin)
XMN002 a0n0 q2b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-down on q2b0, 2 in series; 0.6u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin)
XMP003 a0u q1b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b0 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP004 a0u q2b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on q2b0 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP005 a0x ck a0u vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.9u: about 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP006 a0y ck vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.9u: recharges y within the low half (ck rate, 1.3 GHz at ss_hot with margin)
XMN007 a0y a0x a0m vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.7u: two in series pull y down right after the edge; sets clock-to-out
XMN008 a0m ck vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.7u as the evaluate device
XMP009 q1b0 a0y vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.9u: drives q1b0: its own first stage and F0's inverter (a few fF)
XMN010 q1b0 ck a0o vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.6u: out moves only while the clock is high
XMN011 a0o a0y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.6u: two in series, kept below stage 2 so y wins the edge race
* b0: swallow flop, q2b0 next = not(q10 and m1 and p0)
XMN012 b0x q10 b0n0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-down on q10, 3 in series; 0.8u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin)
XMN013 b0n0 m1 b0n1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-down on m1, 3 in series; 0.8u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin)
XMN014 b0n1 pl0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-down on pl0, 3 in series; 0.8u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin)
XMP015 b0u q10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on q10 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP016 b0u m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on m1 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP017 b0u pl0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on pl0 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP018 b0x ck b0u vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.9u: about 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP019 b0y ck vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.9u: recharges y within the low half (ck rate, 1.3 GHz at ss_hot with margin)
XMN020 b0y b0x b0m vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.7u: two in series pull y down right after the edge; sets clock-to-out
XMN021 b0m ck vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.7u as the evaluate device
XMP022 q2b0 b0y vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.9u: drives q2b0 to a0 only
XMN023 q2b0 ck b0o vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.6u: out moves only while the clock is high
XMN024 b0o b0y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.6u: two in series, kept below stage 2 so y wins the edge race
XMP025 q10 q1b0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; cell 0 output F0: clocks cell 1 (three flops, ~8 fF); pull-up 1.2u, twice the n for equal edges
XMN026 q10 q1b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; cell 0 output F0: clocks cell 1 (three flops, ~8 fF); pull-down 0.6u
Cw_q10 q10 vss 3f ; wire load: F0 runs 10 um from cell 0 to cell 1

* --- cell 1 (F0, up to 0.65 GHz), complement form: the flops hold q1, q2 and mod1 themselves, so F1 and
* mod1 come straight from TSPC outputs with no buffer: q11 next = not(q11 or q21), q21 next = q11 and mod2
* and p1 = not(q1b1 or mb2 or plb1), m1 next = q11 and mod2 = not(q1b1 or mb2): the first cut's logic,
* the same clock and the same read instant of p1, in the other polarity
* a1: state flop
XMN027 a1x q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q11, 2 in parallel: one alone discharges x, 0.3u (half rate at most)
XMN028 a1x q21 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q21, 2 in parallel: one alone discharges x, 0.3u (half rate at most)
XMP029 a1u0 q11 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-up on q11, 2 in series with the clock switch: 0.8u so x rises within the clock-low half
XMP030 a1u1 q21 a1u0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-up on q21, 2 in series with the clock switch: 0.8u so x rises within the clock-low half
XMP031 a1x q10 a1u1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.8u as the series pull-ups; x follows the inputs only while the clock is low
XMP032 a1y q10 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.7u: recharges y within the low half (half rate at most)
XMN033 a1y a1x a1m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.6u: two in series pull y down right after the edge; sets clock-to-out
XMN034 a1m q10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.6u as the evaluate device
XMP035 q11 a1y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.8u: drives F1 itself: clocks cell 2 (three flops, ~8 fF) and q1b1's inverter
XMN036 q11 q10 a1o vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.5u: out moves only while the clock is high
XMN037 a1o a1y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.5u: two in series, kept below stage 2 so y wins the edge race
* b1: swallow flop, q21 next = q11 and mod2 and p1
XMN038 b1x q1b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b1, 3 in parallel: one alone discharges x, 0.3u (half rate at most)
XMN039 b1x mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on mb2, 3 in parallel: one alone discharges x, 0.3u (half rate at most)
XMN040 b1x plb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on plb1, 3 in parallel: one alone discharges x, 0.3u (half rate at most)
XMP041 b1u0 q1b1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b1, 3 in series with the clock switch: 0.8u so x rises within the clock-low half
XMP042 b1u1 mb2 b1u0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-up on mb2, 3 in series with the clock switch: 0.8u so x rises within the clock-low half
XMP043 b1u2 plb1 b1u1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-up on plb1, 3 in series with the clock switch: 0.8u so x rises within the clock-low half
XMP044 b1x q10 b1u2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.8u as the series pull-ups; x follows the inputs only while the clock is low
XMP045 b1y q10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.6u: recharges y within the low half (half rate at most)
XMN046 b1y b1x b1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.5u: two in series pull y down right after the edge; sets clock-to-out
XMN047 b1m q10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.5u as the evaluate device
XMP048 q21 b1y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.6u: drives q21 to a1 only
XMN049 q21 q10 b1o vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.4u: out moves only while the clock is high
XMN050 b1o b1y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.4u: two in series, kept below stage 2 so y wins the edge race
* c1: mod flop, m1 next = q11 and mod2, one F0 period per division
XMN051 c1x q1b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b1, 2 in parallel: one alone discharges x, 0.3u (half rate at most)
XMN052 c1x mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on mb2, 2 in parallel: one alone discharges x, 0.3u (half rate at most)
XMP053 c1u0 q1b1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b1, 2 in series with the clock switch: 0.8u so x rises within the clock-low half
XMP054 c1u1 mb2 c1u0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-up on mb2, 2 in series with the clock switch: 0.8u so x rises within the clock-low half
XMP055 c1x q10 c1u1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.8u as the series pull-ups; x follows the inputs only while the clock is low
XMP056 c1y q10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.6u: recharges y within the low half (half rate at most)
XMN057 c1y c1x c1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.5u: two in series pull y down right after the edge; sets clock-to-out
XMN058 c1m q10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.5u as the evaluate device
XMP059 m1 c1y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.8u: drives mod1 to b0 and the retiming flop (~3 fF of gates and 2 fF of wire)
XMN060 m1 q10 c1o vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.5u: out moves only while the clock is high
XMN061 c1o c1y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.5u: two in series, kept below stage 2 so y wins the edge race
XMP062 q1b1 q11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; local complement of q11 for b1 and c1 (four gates); pull-up 0.6u, twice the n for equal edges
XMN063 q1b1 q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; local complement of q11 for b1 and c1 (four gates); pull-down 0.3u
Cw_q11 q11 vss 3f ; wire load: F1, 10 um to cell 2
Cw_m1 m1 vss 2f ; wire load: mod1 back to cell 0, 8 um

* --- cell 2 (F1, up to 0.33 GHz), first-cut form ---
* a2: state flop
XMN064 a2x q1b2 a2n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b2, 2 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN065 a2n0 q2b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q2b2, 2 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMP066 a2u q1b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b2 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP067 a2u q2b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q2b2 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP068 a2x q11 a2u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: about 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP069 a2y q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN070 a2y a2x a2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN071 a2m q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP072 q1b2 a2y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.4u: drives its own input and q12's inverter
XMN073 q1b2 q11 a2o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN074 a2o a2y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
* b2: swallow flop, q2b2 next = not(q12 and mod3 and p2)
XMN075 b2x q12 b2n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q12, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN076 b2n0 m3 b2n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on m3, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN077 b2n1 pl2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on pl2, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMP078 b2u q12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q12 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP079 b2u m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on m3 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP080 b2u pl2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on pl2 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP081 b2x q11 b2u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: about 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP082 b2y q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN083 b2y b2x b2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN084 b2m q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP085 q2b2 b2y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.4u: drives q2b2 to a2 only
XMN086 q2b2 q11 b2o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN087 b2o b2y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
* c2: mod flop, mb2 next = not(q12 and mod3); cell 1 reads it in this polarity, so no buffer
XMN088 c2x q12 c2n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q12, 2 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN089 c2n0 m3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on m3, 2 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMP090 c2u q12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q12 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP091 c2u m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on m3 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP092 c2x q11 c2u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: about 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP093 c2y q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN094 c2y c2x c2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN095 c2m q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP096 mb2 c2y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.6u: drives mb2 to b1 and c1 (four gates, ~3 fF) and 8 um of wire
XMN097 mb2 q11 c2o vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.4u: out moves only while the clock is high
XMN098 c2o c2y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.4u: two in series, kept below stage 2 so y wins the edge race
XMP099 q12 q1b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; cell 2 output F2: clocks cell 3; pull-up 0.6u, twice the n for equal edges
XMN100 q12 q1b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; cell 2 output F2: clocks cell 3; pull-down 0.3u
Cw_q12 q12 vss 3f ; wire load: F2, 10 um to cell 3
Cw_mb2 mb2 vss 2f ; wire load: mod2 back to cell 1, 8 um

* --- cell 3 (F2): last cell, mod-in tied high; range extension held here (p4 = 0 bypasses it) ---
* q1 next = not(q2) and (not q1 or not p4): with p4 low the cell rests in q1 = 1 (its mod is then high at
* every F2 edge, so cell 2 divides as the last cell), but a pending swallow is still honoured; when p4 rises,
* the next F2 edge is a normal end-of-cycle edge, so the first /16..31 period is whole (issue 4 case 1).
* a3: state flop, q1b3 next = not(q2b3 and (q1b3 or not p4))
XMN101 a3x q2b3 a3n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q2b3, in series with (q1b3 || plb4); 0.3u (quarter rate or less: near minimum)
XMN102 a3n0 q1b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b3, 0.3u
XMN103 a3n0 plb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on plb4, 0.3u
XMP104 a3u q2b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q2b3, parallel to the q1b3-plb4 pair, 0.3u
XMP105 a3u q1b3 a3v vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b3, series pair: 0.4u, wider to match the single one
XMP106 a3v plb4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on plb4, series pair: 0.4u, wider to match the single one
XMP107 a3x q12 a3u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: about 1.5x the input pull-ups; x follows the inputs only while the clock is low
XMP108 a3y q12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN109 a3y a3x a3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN110 a3m q12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP111 q1b3 a3y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.4u: drives its own input, c3, q13's inverter
XMN112 q1b3 q12 a3o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN113 a3o a3y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
* b3: swallow flop, q2b3 next = not(q13 and p3 and p4): disabled while p4 is low
XMN114 b3x q13 b3n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q13, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN115 b3n0 pl3 b3n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on pl3, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN116 b3n1 pl4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on pl4, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMP117 b3u q13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q13 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP118 b3u pl3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on pl3 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP119 b3u pl4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on pl4 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP120 b3x q12 b3u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: about 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP121 b3y q12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN122 b3y b3x b3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN123 b3m q12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP124 q2b3 b3y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.4u: drives q2b3 to a3 only
XMN125 q2b3 q12 b3o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN126 b3o b3y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
* c3: mod flop, m3 next = q13 = not(q1b3): reads q1b3, so mod3 comes out in the polarity cell 2 reads
XMN127 c3x q1b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b3; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMP128 c3u q1b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b3 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP129 c3x q12 c3u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: about 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP130 c3y q12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN131 c3y c3x c3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN132 c3m q12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP133 m3 c3y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.5u: drives mod3 to b2 and c2 (four gates) and 8 um of wire
XMN134 m3 q12 c3o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN135 c3o c3y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
XMP136 q13 q1b3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; cell 3 state for b3 only; pull-up 0.4u, twice the n for equal edges
XMN137 q13 q1b3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ; cell 3 state for b3 only; pull-down 0.2u
Cw_m3 m3 vss 2f ; wire load: mod3 back to cell 2, 8 um

* --- output: mod1 retimed on ck straight into fbn, then the fb driver ---
* r: retiming flop, fbn next = not(mod1): fb is one flop and one inverter from a ck edge
XMN138 rx m1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-down on m1; 0.6u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin)
XMP139 ru m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on m1 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP140 rx ck ru vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.9u: about 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP141 ry ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 1.0u: recharges y within the low half (ck rate, 1.3 GHz at ss_hot with margin)
XMN142 ry rx rm vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; stage 2 evaluate, 1.0u: two in series pull y down right after the edge; sets clock-to-out
XMN143 rm ck vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1 ; stage 2 clock foot, 1.0u as the evaluate device
XMP144 fbn ry vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 1.4u: drives fbn: the fb driver and five latch gates, ~10 fF with its wire
XMN145 fbn ck ro vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.9u: out moves only while the clock is high
XMN146 ro ry vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.9u: two in series, kept below stage 2 so y wins the edge race
XMP147 fb fbn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 ; output driver: fb into the PFD and the logic counter (~20 fF) and five latch gates; pull-up 2.4u, twice the n for equal edges
XMN148 fb fbn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; output driver: fb into the PFD and the logic counter (~20 fF) and five latch gates; pull-down 1.2u
Cw_fbn fbn vss 4f ; wire load: latch clock line across the five p latches, 15 um

* --- p register: five latches, open while fb is high, closed on fb's fall ---
* Each bit: a transmission gate (n on fb, p on fbn) onto a small stored node, then static inverters, so
* every p line into the cells is driven. The gate is open only while fb is high (2 or 3 ck from the ck edge
* that raises fb); no cell reads p then (reads lie 7, 3, 1 and 0 ck before that edge; the F2 edge that may
* fall inside the window reads neither p3 nor p4, since q13 is low there).
* bit 0
XMN149 l0d fb p0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; latch gate (n), open while fb is high; 0.3u: the stored node is ~1 fF, a bit changes once per ref period
XMP150 l0d fbn p0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; latch gate (p), 0.4u: passes a high as fast as the n passes a low
XMP151 plb0 l0d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; first inverter, small: the only load on the stored node; pull-up 0.3u, twice the n for equal edges
XMN152 plb0 l0d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; first inverter, small: the only load on the stored node; pull-down 0.15u
XMP153 pl0 plb0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; drives p0 into b0 (two gates of the ck-rate swallow flop); pull-up 0.6u, twice the n for equal edges
XMN154 pl0 plb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives p0 into b0 (two gates of the ck-rate swallow flop); pull-down 0.3u
* bit 1
XMN155 l1d fb p1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; latch gate (n), open while fb is high; 0.3u: the stored node is ~1 fF, a bit changes once per ref period
XMP156 l1d fbn p1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; latch gate (p), 0.4u: passes a high as fast as the n passes a low
XMP157 plb1 l1d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; drives plb1 into b1 (two gates); cell 1 reads p1 inverted; pull-up 0.6u, twice the n for equal edges
XMN158 plb1 l1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; drives plb1 into b1 (two gates); cell 1 reads p1 inverted; pull-down 0.3u
* bit 2
XMN159 l2d fb p2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; latch gate (n), open while fb is high; 0.3u: the stored node is ~1 fF, a bit changes once per ref period
XMP160 l2d fbn p2 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; latch gate (p), 0.4u: passes a high as fast as the n passes a low
XMP161 plb2 l2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; first inverter, small: the only load on the stored node; pull-up 0.3u, twice the n for equal edges
XMN162 plb2 l2d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; first inverter, small: the only load on the stored node; pull-down 0.15u
XMP163 pl2 plb2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; drives p2 into its swallow flop (two small gates); pull-up 0.4u, twice the n for equal edges
XMN164 pl2 plb2 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ; drives p2 into its swallow flop (two small gates); pull-down 0.2u
* bit 3
XMN165 l3d fb p3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; latch gate (n), open while fb is high; 0.3u: the stored node is ~1 fF, a bit changes once per ref period
XMP166 l3d fbn p3 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; latch gate (p), 0.4u: passes a high as fast as the n passes a low
XMP167 plb3 l3d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; first inverter, small: the only load on the stored node; pull-up 0.3u, twice the n for equal edges
XMN168 plb3 l3d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; first inverter, small: the only load on the stored node; pull-down 0.15u
XMP169 pl3 plb3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; drives p3 into its swallow flop (two small gates); pull-up 0.4u, twice the n for equal edges
XMN170 pl3 plb3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ; drives p3 into its swallow flop (two small gates); pull-down 0.2u
* bit 4
XMN171 l4d fb p4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; latch gate (n), open while fb is high; 0.3u: the stored node is ~1 fF, a bit changes once per ref period
XMP172 l4d fbn p4 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; latch gate (p), 0.4u: passes a high as fast as the n passes a low
XMP173 plb4 l4d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; drives plb4 into a3 (two gates) and the next inverter; pull-up 0.4u, twice the n for equal edges
XMN174 plb4 l4d vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ; drives plb4 into a3 (two gates) and the next inverter; pull-down 0.2u
XMP175 pl4 plb4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; drives pl4 into b3 (two gates); pull-up 0.4u, twice the n for equal edges
XMN176 pl4 plb4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ; drives pl4 into b3 (two gates); pull-down 0.2u
.ends mmd
