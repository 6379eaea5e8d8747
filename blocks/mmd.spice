.subckt mmd ck p0 p1 p2 p3 p4 fb vdd vss

* CELL 0 ON CK
* The only cell at the full ck rate. Its flops are sized for 1.3 GHz at ss_hot.
* a0: state flop, q1b0 next = not(q1b0 and q2b0)
XMN001 a0x q1b0 a0n0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN002 a0n0 q2b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP003 a0u q1b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP004 a0u q2b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP005 a0x ck a0u vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMP006 a0y ck vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN007 a0y a0x a0m vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMN008 a0m ck vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMP009 q1b0 a0y vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN010 q1b0 ck a0o vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN011 a0o a0y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
* b0: swallow flop, q2b0 next = not(q10 and m1 and p0)
XMN012 b0x q10 b0n0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMN013 b0n0 m1 b0n1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMN014 b0n1 pl0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMP015 b0u q10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP016 b0u m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP017 b0u pl0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP018 b0x ck b0u vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMP019 b0y ck vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN020 b0y b0x b0m vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMN021 b0m ck vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
XMP022 q2b0 b0y vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMN023 q2b0 ck b0o vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN024 b0o b0y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP025 q10 q1b0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN026 q10 q1b0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
Cw_q10 q10 vss 3f

* CELL 1 ON F0
* The flops hold q1, q2 and mod1 in true form, so F1 and mod1 leave the TSPC outputs unbuffered.
* a1: state flop, q11 next = not(q11 or q21)
XMN027 a1x q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN028 a1x q21 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP029 a1u0 q11 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMP030 a1u1 q21 a1u0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMP031 a1x q10 a1u1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMP032 a1y q10 vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1
XMN033 a1y a1x a1m vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMN034 a1m q10 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP035 q11 a1y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN036 q11 q10 a1o vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN037 a1o a1y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* b1: swallow flop, q21 next = q11 and mod2 and p1
XMN038 b1x q1b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN039 b1x mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN040 b1x plb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP041 b1u0 q1b1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMP042 b1u1 mb2 b1u0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMP043 b1u2 plb1 b1u1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMP044 b1x q10 b1u2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMP045 b1y q10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN046 b1y b1x b1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN047 b1m q10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP048 q21 b1y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN049 q21 q10 b1o vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMN050 b1o b1y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
* c1: mod flop, m1 next = q11 and mod2
XMN051 c1x q1b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN052 c1x mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP053 c1u0 q1b1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMP054 c1u1 mb2 c1u0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMP055 c1x q10 c1u1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMP056 c1y q10 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN057 c1y c1x c1m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN058 c1m q10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP059 m1 c1y vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
XMN060 m1 q10 c1o vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN061 c1o c1y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP062 q1b1 q11 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN063 q1b1 q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cw_q11 q11 vss 3f
Cw_m1 m1 vss 2f

* CELL 2 ON F1
* a2: state flop
XMN064 a2x q1b2 a2n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN065 a2n0 q2b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP066 a2u q1b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP067 a2u q2b2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP068 a2x q11 a2u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP069 a2y q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN070 a2y a2x a2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN071 a2m q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP072 q1b2 a2y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN073 q1b2 q11 a2o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN074 a2o a2y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* b2: swallow flop, q2b2 next = not(q12 and mod3 and p2)
XMN075 b2x q12 b2n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN076 b2n0 m3 b2n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN077 b2n1 pl2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP078 b2u q12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP079 b2u m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP080 b2u pl2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP081 b2x q11 b2u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP082 b2y q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN083 b2y b2x b2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN084 b2m q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP085 q2b2 b2y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN086 q2b2 q11 b2o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN087 b2o b2y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* c2: mod flop, mb2 next = not(q12 and mod3)
XMN088 c2x q12 c2n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN089 c2n0 m3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP090 c2u q12 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP091 c2u m3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP092 c2x q11 c2u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP093 c2y q11 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN094 c2y c2x c2m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN095 c2m q11 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP096 mb2 c2y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN097 mb2 q11 c2o vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMN098 c2o c2y vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
XMP099 q12 q1b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN100 q12 q1b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Cw_q12 q12 vss 3f
Cw_mb2 mb2 vss 2f

* CELL 3 ON F2
* The last cell also extends the range. With p4 low it rests at q1 = 1, so its mod is high at every
* F2 edge and cell 2 ends each period, but a swallow already under way is finished. When p4 rises
* the next F2 edge is a normal end of cycle, so the first period of 16 or more is whole.
* a3: state flop, q1b3 next = not(q2b3 and (q1b3 or not p4))
XMN101 a3x q2b3 a3n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN102 a3n0 q1b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN103 a3n0 plb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP104 a3u q2b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP105 a3u q1b3 a3v vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP106 a3v plb4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP107 a3x q12 a3u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP108 a3y q12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN109 a3y a3x a3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN110 a3m q12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP111 q1b3 a3y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN112 q1b3 q12 a3o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN113 a3o a3y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* b3: swallow flop, q2b3 next = not(q13 and p3 and p4)
XMN114 b3x q13 b3n0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN115 b3n0 pl3 b3n1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN116 b3n1 pl4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP117 b3u q13 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP118 b3u pl3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP119 b3u pl4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP120 b3x q12 b3u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP121 b3y q12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN122 b3y b3x b3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN123 b3m q12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP124 q2b3 b3y vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN125 q2b3 q12 b3o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN126 b3o b3y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* c3: mod flop, m3 next = q13
XMN127 c3x q1b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP128 c3u q1b3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMP129 c3x q12 c3u vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP130 c3y q12 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN131 c3y c3x c3m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN132 c3m q12 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP133 m3 c3y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN134 m3 q12 c3o vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMN135 c3o c3y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP136 q13 q1b3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN137 q13 q1b3 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
Cw_m3 m3 vss 2f

* FB RETIMING AND DRIVER
* fbn next = not(mod1), so fb is one flop and one inverter from a ck edge.
XMN138 rx m1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP139 ru m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMP140 rx ck ru vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1
XMP141 ry ck vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
XMN142 ry rx rm vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMN143 rm ck vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
XMP144 fbn ry vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 m=1  ; fb driver, five latch gates and the capture clock, about 12 fF
XMN145 fbn ck ro vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMN146 ro ry vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
XMP147 fb fbn vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1  ; fb into the PFD, the logic's counter and ten latch gates
XMN148 fb fbn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
Cw_fbn fbn vss 4f

* DIVISION WORD LATCHES
* Each bit has a capture latch, open while fb is low, ahead of a transfer latch, open while fb is
* high, each a transmission gate onto a node of 1 to 2 fF and an inverter. The word is captured as
* fb rises and reaches the cells while fb is high, after cell 0's read at the edge that raises fb and
* before the reads 7, 3 and 1 ck ahead of the next rise. A word launched at ref's fall is thus
* captured half a reference period, less the phase error, after the launch and sets the second period
* after it. The capture inverts, so each transfer node holds the complement of its bit.
* The N side of the capture gates runs on fbcn, a sharp copy of fbn from two skewed inverters, and
* closes about 10 ps ahead of the P side on fb. On fbn itself it closed 60 ps ahead, and a change in
* between kept the falling bits old and made the rising bits new. A change inside a window of up to
* 16 ps, 45 to 85 ps ahead of fb's rise, can still split the word.
* capture clock
XMP149 fbc fbn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
XMN150 fbc fbn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP151 fbcn fbc vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XMN152 fbcn fbc vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1 m=1
* bit 0
XMN153 c0d fbcn p0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP154 c0d fb p0 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP155 c0b c0d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN156 c0b c0d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN157 l0d fb c0b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP158 l0d fbn c0b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP159 pl0 l0d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN160 pl0 l0d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* bit 1
XMN161 c1d fbcn p1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP162 c1d fb p1 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP163 c1b c1d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN164 c1b c1d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN165 l1d fb c1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP166 l1d fbn c1b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP167 pl1 l1d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN168 pl1 l1d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMP169 plb1 pl1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN170 plb1 pl1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* bit 2
XMN171 c2d fbcn p2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP172 c2d fb p2 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP173 c2b c2d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN174 c2b c2d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN175 l2d fb c2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP176 l2d fbn c2b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP177 pl2 l2d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN178 pl2 l2d vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* bit 3
XMN179 c3d fbcn p3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP180 c3d fb p3 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP181 c3b c3d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN182 c3b c3d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN183 l3d fb c3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP184 l3d fbn c3b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP185 pl3 l3d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN186 pl3 l3d vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
* bit 4
XMN187 c4d fbcn p4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP188 c4d fb p4 vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP189 c4b c4d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XMN190 c4b c4d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMN191 l4d fb c4b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP192 l4d fbn c4b vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMP193 pl4 l4d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN194 pl4 l4d vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMP195 plb4 pl4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
XMN196 plb4 pl4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
.ends mmd
