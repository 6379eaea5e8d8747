* mmd: multi-modulus divider for javspecpll, N = p[4:0] = 8..31 (used 10..20), p0 the LSB
*
* Ports: ck p0 p1 p2 p3 p4 fb vdd vss
*   ck      rail-to-rail clock from the ring's tap buffer, 0.5-1.3 GHz; rising edges counted
*   p[4:0]  0/1.2 V CMOS division word, latched inside on the falling edge of fb
*   fb      one rising edge every N ck cycles, rail to rail, high for (2 + p0) ck cycles
*           (>= 1.5 ns at 1.3 GHz); its edges come from a flop clocked by ck (one flop and two
*           inverters after a ck rising edge); sized for about 20 fF (PFD and the logic's counter)
*
* Structure (Vaucher chain): four 2/3 cells, cell i clocked by the output of cell i-1 (cell 0 by ck).
* Each cell has a state flop a (q1b next = not(q1b and q2b): toggles, and stays high one extra cycle
* when the swallow flop has fired), a swallow flop b (fires when q1 and mod-in and p_i) and a mod flop c
* (mod-out = q1 and mod-in, one cycle of its clock per division period). Every flop is a positive-edge
* true single-phase-clock (TSPC) flop with its logic in the first stage; its output is the complement
* of that logic at the clock edge. N = 16 + 8 p3 + 4 p2 + 2 p1 + p0 with p4 = 1.
* Range extension (p4 = 0, N = 8..15) lives inside cell 3: with p4 low its state flop rests at q1 = 1, so
* its mod-out is high at every edge and cell 2 ends each period as the last cell; a swallow already under
* way is finished first. When p4 rises the first edge of cell 3 is a normal end-of-cycle edge, so the
* first /16..31 period is whole (second review, issue 4 case 1).
* Output: mod1 (one F0 period wide, 2 or 3 ck) retimed by a TSPC flop on ck, then two inverters.
*
* The p register (R1): five static master-slave flops clocked on the falling edge of fb. The cells read
* p once a period, in the order p3 (7 ck edges before the ck edge that raises fb), p2 (3 before), p1 (1
* before), p0 (at that edge); the latch on fb's fall comes 2 or 3 ck after it, clear of every read, so
* each period gets one whole word. A word latched on fb's fall in period k is in force from period k+1 (periods run from fb rise
* to fb rise). A word launched at ref's fall (mid-period k) is therefore latched at fb's fall in period
* k+1 and governs period k+2. Transitions hold for any old N >= 10 (from N = 8 or 9 to N >= 16 the
* latch comes after cell 3's first read: one period may be wrong).
* Aperture: the register samples when fbn rises, about 85 ps before fb's 50 % fall at tt (the output
* driver lags). A change of p that ends within a few tens of ps of that instant can split the word: in a
* tt run of an earlier bench (19 -> 20 placed 0.10 ns before fb's fall, 50 ps edges) the rising bit p2
* was lost and one period was 16. The bench now places its latch-edge changes 0.3 ns either side;
* the logic's launch at ref's fall keeps p at least ~1 ns clear of fb's fall at every N.
*
* Measured, benches/mmd.sp through `signoff sim signoff/javspecpll.toml mmd --corner C`, 2026-12-20
* (ck ideal, 30 ps edges; fb loaded with 20 fF):
*   corner   div_n10 div_n19 div_n20 div_n19_1g3 r1_near_fb_ok r1_at_ref_fall_ok alt1516_ok/bad
*   tt       10.000  19.000  20.000  19.000      1             1                 1 / 0
*   ss_hot   10.000  19.000  20.000  19.000      1             1                 1 / 0
*   ff_cold  10.000  19.000  20.000  19.000      1             1                 1 / 0
*   corner   power_uw (0.95 GHz, N = 19)  fb_delay_ps (ck rise to fb rise)  ck_load_ff  fb high at N = 10
*   tt       63.7                         233                               16.4        1.63 ns
*   ss_hot   56.8                         330                               15.4        1.61 ns
*   ff_cold  71.9                         172                               17.1        1.64 ns
*   Budget 1.5 mW at 0.95 GHz, tt: met. All 42 periods of the p schedule as expected at each corner.
*   Scratch runs (same netlist, 3 periods each, ss_hot): N = 8, 15, 16, 20, 31 correct at 1.3 GHz;
*   N = 19 correct at 1.8 GHz and wrong (20) at 2.2 GHz.
*
.subckt mmd ck p0 p1 p2 p3 p4 fb vdd vss
* --- cell 0: the 2/3 cell on ck (the only stage at the full rate) ---
* a0: state flop, q1b0 next = not(q1b0 and q2b0): toggles, held one cycle when q2b0 is low (swallow)
XMN001 a0x q1b0 a0n0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b0, 2 in series; 0.6u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin (works to 1.8 GHz))
XMN002 a0n0 q2b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-down on q2b0, 2 in series; 0.6u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin (works to 1.8 GHz))
XMP003 a0u q1b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b0 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP004 a0u q2b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on q2b0 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP005 a0x ck a0u vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.9u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP006 a0y ck vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.9u: recharges y within the low half (ck rate, 1.3 GHz at ss_hot with margin (works to 1.8 GHz))
XMN007 a0y a0x a0m vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.7u: two in series pull y down right after the edge; sets clock-to-out
XMN008 a0m ck vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.7u as the evaluate device
XMP009 q1b0 a0y vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.9u: drives the output (a few fF of gates and wire)
XMN010 q1b0 ck a0o vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.6u: out moves only while the clock is high
XMN011 a0o a0y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.6u: two in series, kept below stage 2 so y wins the edge race
* b0: swallow flop, q2b0 next = not(q1 and mod1 and p0)
XMN012 b0x q10 b0n0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-down on q10, 3 in series; 0.8u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin (works to 1.8 GHz))
XMN013 b0n0 m1 b0n1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-down on m1, 3 in series; 0.8u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin (works to 1.8 GHz))
XMN014 b0n1 pl0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-down on pl0, 3 in series; 0.8u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin (works to 1.8 GHz))
XMP015 b0u q10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on q10 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP016 b0u m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on m1 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP017 b0u pl0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on pl0 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP018 b0x ck b0u vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.9u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP019 b0y ck vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.9u: recharges y within the low half (ck rate, 1.3 GHz at ss_hot with margin (works to 1.8 GHz))
XMN020 b0y b0x b0m vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.7u: two in series pull y down right after the edge; sets clock-to-out
XMN021 b0m ck vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.7u as the evaluate device
XMP022 q2b0 b0y vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.9u: drives the output (a few fF of gates and wire)
XMN023 q2b0 ck b0o vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.6u: out moves only while the clock is high
XMN024 b0o b0y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.6u: two in series, kept below stage 2 so y wins the edge race
XMP025 q10 q1b0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; cell 0 output F0: clocks cell 1 (three flops, ~8 fF); pull-up 1.2u, twice the n for equal edges
XMN026 q10 q1b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; cell 0 output F0: clocks cell 1 (three flops, ~8 fF); pull-down 0.6u
Cw_q10 q10 vss 3f ; wire load: F0 runs 10 um from cell 0 to cell 1

* --- cell 1 (F0, up to 0.65 GHz) ---
* a1: state flop
XMN027 a1x q1b1 a1n0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b1, 2 in series; 0.4u wide so x falls in half a clock (half rate at most: about 2/3 of cell 0)
XMN028 a1n0 q2b1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-down on q2b1, 2 in series; 0.4u wide so x falls in half a clock (half rate at most: about 2/3 of cell 0)
XMP029 a1u q1b1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b1 (parallel), 0.4u: charges x in the clock-low half through the clock switch
XMP030 a1u q2b1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on q2b1 (parallel), 0.4u: charges x in the clock-low half through the clock switch
XMP031 a1x q10 a1u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.6u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP032 a1y q10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.6u: recharges y within the low half (half rate at most: about 2/3 of cell 0)
XMN033 a1y a1x a1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.5u: two in series pull y down right after the edge; sets clock-to-out
XMN034 a1m q10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.5u as the evaluate device
XMP035 q1b1 a1y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.6u: drives the output (a few fF of gates and wire)
XMN036 q1b1 q10 a1o vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.4u: out moves only while the clock is high
XMN037 a1o a1y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.4u: two in series, kept below stage 2 so y wins the edge race
* b1: swallow flop, p1
XMN038 b1x q11 b1n0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 1 pull-down on q11, 3 in series; 0.5u wide so x falls in half a clock (half rate at most: about 2/3 of cell 0)
XMN039 b1n0 m2 b1n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 1 pull-down on m2, 3 in series; 0.5u wide so x falls in half a clock (half rate at most: about 2/3 of cell 0)
XMN040 b1n1 pl1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 1 pull-down on pl1, 3 in series; 0.5u wide so x falls in half a clock (half rate at most: about 2/3 of cell 0)
XMP041 b1u q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on q11 (parallel), 0.4u: charges x in the clock-low half through the clock switch
XMP042 b1u m2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on m2 (parallel), 0.4u: charges x in the clock-low half through the clock switch
XMP043 b1u pl1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on pl1 (parallel), 0.4u: charges x in the clock-low half through the clock switch
XMP044 b1x q10 b1u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.6u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP045 b1y q10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.6u: recharges y within the low half (half rate at most: about 2/3 of cell 0)
XMN046 b1y b1x b1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.5u: two in series pull y down right after the edge; sets clock-to-out
XMN047 b1m q10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.5u as the evaluate device
XMP048 q2b1 b1y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.6u: drives the output (a few fF of gates and wire)
XMN049 q2b1 q10 b1o vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.4u: out moves only while the clock is high
XMN050 b1o b1y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.4u: two in series, kept below stage 2 so y wins the edge race
* c1: mod flop: mod1 = q1 and mod2, one F0 period per division
XMN051 c1x q11 c1n0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-down on q11, 2 in series; 0.4u wide so x falls in half a clock (half rate at most: about 2/3 of cell 0)
XMN052 c1n0 m2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-down on m2, 2 in series; 0.4u wide so x falls in half a clock (half rate at most: about 2/3 of cell 0)
XMP053 c1u q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on q11 (parallel), 0.4u: charges x in the clock-low half through the clock switch
XMP054 c1u m2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on m2 (parallel), 0.4u: charges x in the clock-low half through the clock switch
XMP055 c1x q10 c1u vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.6u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP056 c1y q10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.6u: recharges y within the low half (half rate at most: about 2/3 of cell 0)
XMN057 c1y c1x c1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.5u: two in series pull y down right after the edge; sets clock-to-out
XMN058 c1m q10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.5u as the evaluate device
XMP059 mb1 c1y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.6u: drives the output (a few fF of gates and wire)
XMN060 mb1 q10 c1o vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.4u: out moves only while the clock is high
XMN061 c1o c1y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.4u: two in series, kept below stage 2 so y wins the edge race
XMP062 q11 q1b1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; cell 1 output F1: clocks cell 2; pull-up 0.8u, twice the n for equal edges
XMN063 q11 q1b1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; cell 1 output F1: clocks cell 2; pull-down 0.4u
XMP064 m1 mb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; mod1 to cell 0 swallow flop; pull-up 0.6u, twice the n for equal edges
XMN065 m1 mb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; mod1 to cell 0 swallow flop; pull-down 0.3u
Cw_q11 q11 vss 3f ; wire load: F1, 10 um to cell 2
Cw_m1 m1 vss 2f ; wire load: mod1 back to cell 0, 8 um

* --- cell 2 (F1, up to 0.33 GHz) ---
* a2: state flop
XMN066 a2x q1b2 a2n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b2, 2 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN067 a2n0 q2b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q2b2, 2 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMP068 a2u q1b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b2 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP069 a2u q2b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q2b2 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP070 a2x q11 a2u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP071 a2y q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN072 a2y a2x a2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN073 a2m q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP074 q1b2 a2y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.4u: drives the output (a few fF of gates and wire)
XMN075 q1b2 q11 a2o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN076 a2o a2y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
* b2: swallow flop, p2
XMN077 b2x q12 b2n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q12, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN078 b2n0 m3 b2n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on m3, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN079 b2n1 pl2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on pl2, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMP080 b2u q12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q12 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP081 b2u m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on m3 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP082 b2u pl2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on pl2 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP083 b2x q11 b2u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP084 b2y q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN085 b2y b2x b2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN086 b2m q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP087 q2b2 b2y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.4u: drives the output (a few fF of gates and wire)
XMN088 q2b2 q11 b2o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN089 b2o b2y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
* c2: mod flop: mod2 = q1 and mod3
XMN090 c2x q12 c2n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q12, 2 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN091 c2n0 m3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on m3, 2 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMP092 c2u q12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q12 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP093 c2u m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on m3 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP094 c2x q11 c2u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP095 c2y q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN096 c2y c2x c2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN097 c2m q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP098 mb2 c2y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.4u: drives the output (a few fF of gates and wire)
XMN099 mb2 q11 c2o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN100 c2o c2y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
XMP101 q12 q1b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; cell 2 output F2: clocks cell 3; pull-up 0.6u, twice the n for equal edges
XMN102 q12 q1b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; cell 2 output F2: clocks cell 3; pull-down 0.3u
XMP103 m2 mb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; mod2 to cell 1; pull-up 0.6u, twice the n for equal edges
XMN104 m2 mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; mod2 to cell 1; pull-down 0.3u
Cw_q12 q12 vss 3f ; wire load: F2, 10 um to cell 3
Cw_m2 m2 vss 2f ; wire load: mod2 back to cell 1, 8 um

* --- cell 3 (F2): last cell, mod-in tied high; range extension held here (p4 = 0 bypasses it) ---
* q1 next = not(q2) and (not q1 or not p4): with p4 low the cell rests in q1 = 1 (its mod is then high at
* every F2 edge, so cell 2 divides as the last cell), but a pending swallow is still honoured; when p4 rises,
* the next F2 edge is a normal end-of-cycle edge, so the first /16..31 period is whole (issue 4 case 1).
* a3: state flop, q1b3 next = not(q2b3 and (q1b3 or not p4))
XMN105 a3x q2b3 a3n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q2b3, in series with (q1b3 || plb4); 0.3u (quarter rate or less: near minimum)
XMN106 a3n0 q1b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b3, 0.3u
XMN107 a3n0 plb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on plb4, 0.3u
XMP108 a3u q2b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q2b3, parallel to the q1b3-plb4 pair, 0.3u
XMP109 a3u q1b3 a3v vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b3, series pair: 0.4u, wider to match the single one
XMP110 a3v plb4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-up on plb4, series pair: 0.4u, wider to match the single one
XMP111 a3x q12 a3u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP112 a3y q12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN113 a3y a3x a3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN114 a3m q12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP115 q1b3 a3y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.4u: drives the output (a few fF of gates and wire)
XMN116 q1b3 q12 a3o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN117 a3o a3y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
* b3: swallow flop, p3, disabled while p4 is low
XMN118 b3x q13 b3n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q13, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN119 b3n0 pl3 b3n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on pl3, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMN120 b3n1 pl4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on pl4, 3 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMP121 b3u q13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q13 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP122 b3u pl3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on pl3 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP123 b3u pl4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on pl4 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP124 b3x q12 b3u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP125 b3y q12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN126 b3y b3x b3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN127 b3m q12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP128 q2b3 b3y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.4u: drives the output (a few fF of gates and wire)
XMN129 q2b3 q12 b3o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN130 b3o b3y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
* c3: mod flop: mod3 = q1 (mod-in of the last cell is high)
XMN131 c3x q13 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q13, 1 in series; 0.3u wide so x falls in half a clock (quarter rate or less: near minimum)
XMP132 c3u q13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-up on q13 (parallel), 0.3u: charges x in the clock-low half through the clock switch
XMP133 c3x q12 c3u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.4u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP134 c3y q12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.4u: recharges y within the low half (quarter rate or less: near minimum)
XMN135 c3y c3x c3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.3u: two in series pull y down right after the edge; sets clock-to-out
XMN136 c3m q12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.3u as the evaluate device
XMP137 mb3 c3y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.4u: drives the output (a few fF of gates and wire)
XMN138 mb3 q12 c3o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.3u: out moves only while the clock is high
XMN139 c3o c3y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.3u: two in series, kept below stage 2 so y wins the edge race
XMP140 q13 q1b3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; cell 3 state, local only; pull-up 0.4u, twice the n for equal edges
XMN141 q13 q1b3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ; cell 3 state, local only; pull-down 0.2u
XMP142 m3 mb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; mod3 to cell 2; pull-up 0.6u, twice the n for equal edges
XMN143 m3 mb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; mod3 to cell 2; pull-down 0.3u
Cw_m3 m3 vss 2f ; wire load: mod3 back to cell 2, 8 um

* --- output: mod1 retimed on ck, then buffered ---
* r: retiming flop: fbr = mod1 one ck edge later, so fb is one flop delay from a ck edge
XMN144 rx mb1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-down on mb1, 1 in series; 0.6u wide so x falls in half a clock (ck rate, 1.3 GHz at ss_hot with margin (works to 1.8 GHz))
XMP145 ru mb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on mb1 (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP146 rx ck ru vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.9u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP147 ry ck vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.9u: recharges y within the low half (ck rate, 1.3 GHz at ss_hot with margin (works to 1.8 GHz))
XMN148 ry rx rm vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.7u: two in series pull y down right after the edge; sets clock-to-out
XMN149 rm ck vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.7u as the evaluate device
XMP150 fbr ry vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.9u: drives the output (a few fF of gates and wire)
XMN151 fbr ck ro vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.6u: out moves only while the clock is high
XMN152 ro ry vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.6u: two in series, kept below stage 2 so y wins the edge race
XMP153 fbn fbr vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1 ; first buffer; fbn also clocks the p register; pull-up 1.0u, twice the n for equal edges
XMN154 fbn fbr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; first buffer; fbn also clocks the p register; pull-down 0.5u
XMP155 fb fbn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1 ; output driver: fb into the PFD and the logic counter, ~20 fF; pull-up 2.4u, twice the n for equal edges
XMN156 fb fbn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ; output driver: fb into the PFD and the logic counter, ~20 fF; pull-down 1.2u
XMP157 fbl fbn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; local complement for the p register clock; pull-up 0.6u, twice the n for equal edges
XMN158 fbl fbn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; local complement for the p register clock; pull-down 0.3u
Cw_fbn fbn vss 4f ; wire load: register clock line across the five p flops, 15 um

* --- p register: p[4:0] latched on the falling edge of fb (rising edge of fbn) ---
* l0: bit 0
XMN159 l0m1 fbl p0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master pass gate (n), open while c is low; 0.3u: a bit changes once per ref period
XMP160 l0m1 fbn p0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master pass gate (p), 0.5u: passes a high as fast as the n passes a low
XMP161 l0m2 l0m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-up 0.5u, twice the n for equal edges
XMN162 l0m2 l0m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-down 0.3u
XMP163 l0a l0m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width: only holds m1 against leakage
XMP164 l0m1 fbl l0a vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN165 l0m1 fbn l0b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN166 l0b l0m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width
XMN167 plb0 fbn l0m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave pass gate (n), open while c is high; 0.3u as the master
XMP168 plb0 fbl l0m2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave pass gate (p), 0.5u as the master
XMP169 pl0 plb0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-up 0.5u, twice the n for equal edges
XMN170 pl0 plb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-down 0.3u
XMP171 l0e pl0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
XMP172 plb0 fbn l0e vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN173 plb0 fbl l0f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN174 l0f pl0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
* l1: bit 1
XMN175 l1m1 fbl p1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master pass gate (n), open while c is low; 0.3u: a bit changes once per ref period
XMP176 l1m1 fbn p1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master pass gate (p), 0.5u: passes a high as fast as the n passes a low
XMP177 l1m2 l1m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-up 0.5u, twice the n for equal edges
XMN178 l1m2 l1m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-down 0.3u
XMP179 l1a l1m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width: only holds m1 against leakage
XMP180 l1m1 fbl l1a vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN181 l1m1 fbn l1b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN182 l1b l1m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width
XMN183 plb1 fbn l1m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave pass gate (n), open while c is high; 0.3u as the master
XMP184 plb1 fbl l1m2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave pass gate (p), 0.5u as the master
XMP185 pl1 plb1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-up 0.5u, twice the n for equal edges
XMN186 pl1 plb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-down 0.3u
XMP187 l1e pl1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
XMP188 plb1 fbn l1e vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN189 plb1 fbl l1f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN190 l1f pl1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
* l2: bit 2
XMN191 l2m1 fbl p2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master pass gate (n), open while c is low; 0.3u: a bit changes once per ref period
XMP192 l2m1 fbn p2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master pass gate (p), 0.5u: passes a high as fast as the n passes a low
XMP193 l2m2 l2m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-up 0.5u, twice the n for equal edges
XMN194 l2m2 l2m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-down 0.3u
XMP195 l2a l2m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width: only holds m1 against leakage
XMP196 l2m1 fbl l2a vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN197 l2m1 fbn l2b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN198 l2b l2m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width
XMN199 plb2 fbn l2m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave pass gate (n), open while c is high; 0.3u as the master
XMP200 plb2 fbl l2m2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave pass gate (p), 0.5u as the master
XMP201 pl2 plb2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-up 0.5u, twice the n for equal edges
XMN202 pl2 plb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-down 0.3u
XMP203 l2e pl2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
XMP204 plb2 fbn l2e vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN205 plb2 fbl l2f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN206 l2f pl2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
* l3: bit 3
XMN207 l3m1 fbl p3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master pass gate (n), open while c is low; 0.3u: a bit changes once per ref period
XMP208 l3m1 fbn p3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master pass gate (p), 0.5u: passes a high as fast as the n passes a low
XMP209 l3m2 l3m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-up 0.5u, twice the n for equal edges
XMN210 l3m2 l3m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-down 0.3u
XMP211 l3a l3m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width: only holds m1 against leakage
XMP212 l3m1 fbl l3a vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN213 l3m1 fbn l3b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN214 l3b l3m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width
XMN215 plb3 fbn l3m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave pass gate (n), open while c is high; 0.3u as the master
XMP216 plb3 fbl l3m2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave pass gate (p), 0.5u as the master
XMP217 pl3 plb3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-up 0.5u, twice the n for equal edges
XMN218 pl3 plb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-down 0.3u
XMP219 l3e pl3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
XMP220 plb3 fbn l3e vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN221 plb3 fbl l3f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN222 l3f pl3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
* l4: bit 4
XMN223 l4m1 fbl p4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master pass gate (n), open while c is low; 0.3u: a bit changes once per ref period
XMP224 l4m1 fbn p4 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master pass gate (p), 0.5u: passes a high as fast as the n passes a low
XMP225 l4m2 l4m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-up 0.5u, twice the n for equal edges
XMN226 l4m2 l4m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-down 0.3u
XMP227 l4a l4m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width: only holds m1 against leakage
XMP228 l4m1 fbl l4a vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN229 l4m1 fbn l4b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN230 l4b l4m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width
XMN231 plb4 fbn l4m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave pass gate (n), open while c is high; 0.3u as the master
XMP232 plb4 fbl l4m2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave pass gate (p), 0.5u as the master
XMP233 pl4 plb4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-up 0.5u, twice the n for equal edges
XMN234 pl4 plb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-down 0.3u
XMP235 l4e pl4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
XMP236 plb4 fbn l4e vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN237 plb4 fbl l4f vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN238 l4f pl4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
.ends mmd
