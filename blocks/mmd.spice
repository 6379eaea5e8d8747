* TSPC FLOP
* Positive-edge true single-phase flop. The first stage (one subcircuit for each function below)
* takes its function of the inputs while the clock is low, the second stage precharges while it is
* low and evaluates at its rise, and the output stage holds the result while it is high. So q takes
* the first stage's function. wy sizes the second stage's PMOS, wm its NMOS pair, wo the output PMOS
* and wq the output NMOS pair.
.subckt mmd_tail ck x q vdd vss wy=0.6u wm=0.5u wo=0.8u wq=0.5u
XMP1 y ck vdd vdd sg13_lv_pmos w={wy} l=0.13u
XMN1 y x m vss sg13_lv_nmos w={wm} l=0.13u
XMN2 m ck vss vss sg13_lv_nmos w={wm} l=0.13u
XMP2 q y vdd vdd sg13_lv_pmos w={wo} l=0.13u
XMN3 q ck o vss sg13_lv_nmos w={wq} l=0.13u
XMN4 o y vss vss sg13_lv_nmos w={wq} l=0.13u
.ends mmd_tail

* First stages: wn sizes the logic's NMOS, wp its PMOS and wc the clock's PMOS switch.
* q next = not(a and b)
.subckt mmd_nand2 ck a b q vdd vss wn=0.3u wp=0.3u wc=0.4u wy=0.4u wm=0.3u wo=0.4u wq=0.3u
XMN1 x a n0 vss sg13_lv_nmos w={wn} l=0.13u
XMN2 n0 b vss vss sg13_lv_nmos w={wn} l=0.13u
XMP1 u a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP2 u b vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP3 x ck u vdd sg13_lv_pmos w={wc} l=0.13u
Xt ck x q vdd vss mmd_tail wy={wy} wm={wm} wo={wo} wq={wq}
.ends mmd_nand2

* q next = not(a and b and c)
.subckt mmd_nand3 ck a b c q vdd vss wn=0.3u wp=0.3u wc=0.4u wy=0.4u wm=0.3u wo=0.4u wq=0.3u
XMN1 x a n0 vss sg13_lv_nmos w={wn} l=0.13u
XMN2 n0 b n1 vss sg13_lv_nmos w={wn} l=0.13u
XMN3 n1 c vss vss sg13_lv_nmos w={wn} l=0.13u
XMP1 u a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP2 u b vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP3 u c vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP4 x ck u vdd sg13_lv_pmos w={wc} l=0.13u
Xt ck x q vdd vss mmd_tail wy={wy} wm={wm} wo={wo} wq={wq}
.ends mmd_nand3

* q next = not(a or b)
.subckt mmd_nor2 ck a b q vdd vss wn=0.3u wp=0.8u wc=0.8u wy=0.6u wm=0.5u wo=0.8u wq=0.5u
XMN1 x a vss vss sg13_lv_nmos w={wn} l=0.13u
XMN2 x b vss vss sg13_lv_nmos w={wn} l=0.13u
XMP1 u0 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP2 u1 b u0 vdd sg13_lv_pmos w={wp} l=0.13u
XMP3 x ck u1 vdd sg13_lv_pmos w={wc} l=0.13u
Xt ck x q vdd vss mmd_tail wy={wy} wm={wm} wo={wo} wq={wq}
.ends mmd_nor2

* q next = not(a or b or c)
.subckt mmd_nor3 ck a b c q vdd vss wn=0.3u wp=0.8u wc=0.8u wy=0.6u wm=0.5u wo=0.6u wq=0.4u
XMN1 x a vss vss sg13_lv_nmos w={wn} l=0.13u
XMN2 x b vss vss sg13_lv_nmos w={wn} l=0.13u
XMN3 x c vss vss sg13_lv_nmos w={wn} l=0.13u
XMP1 u0 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP2 u1 b u0 vdd sg13_lv_pmos w={wp} l=0.13u
XMP3 u2 c u1 vdd sg13_lv_pmos w={wp} l=0.13u
XMP4 x ck u2 vdd sg13_lv_pmos w={wc} l=0.13u
Xt ck x q vdd vss mmd_tail wy={wy} wm={wm} wo={wo} wq={wq}
.ends mmd_nor3

* q next = not(a)
.subckt mmd_inv1 ck a q vdd vss wn=0.3u wp=0.3u wc=0.4u wy=0.4u wm=0.3u wo=0.5u wq=0.3u
XMN1 x a vss vss sg13_lv_nmos w={wn} l=0.13u
XMP1 u a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMP2 x ck u vdd sg13_lv_pmos w={wc} l=0.13u
Xt ck x q vdd vss mmd_tail wy={wy} wm={wm} wo={wo} wq={wq}
.ends mmd_inv1

.subckt mmd_inv a y vdd vss wp=0.6u wn=0.3u
XMP1 y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
XMN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends mmd_inv

* 2/3 CELL
* Vaucher's cell in true form, on its input clock fi: q1 next = not(q1 or q2), q2 next = q1 and mi
* and p, mo next = q1 and mi. It ends its output period with one more input period (divides by 3)
* when p and the mod input mi are high. mi and p enter as complements, so the NOR stages read them
* directly. Cells 1 and 2 are this cell, drawn once.
.subckt mmd_cell fi mi pb fo mo vdd vss
Xa fi fo q2 fo vdd vss mmd_nor2 wy=0.7u wm=0.6u
Xb fi fob mib pb q2 vdd vss mmd_nor3
Xc fi fob mib mo vdd vss mmd_nor2
Xfb fo fob vdd vss mmd_inv
Xmb mi mib vdd vss mmd_inv
.ends mmd_cell

* END CELL
* The last cell also extends the range. With p4 low it rests at q1 = 1, so its mod is high at every
* input edge and cell 2 ends each period, but a swallow already under way is finished. When p4 rises
* the next input edge is a normal end of cycle, so the first period of 16 or more is whole.
* q1b next = not(q2b and (q1b or not p4)), q2b next = not(q1 and p3 and p4), mo next = q1.
.subckt mmd_end fi p3 p4 p4b mo vdd vss
XMN1 x q2b n0 vss sg13_lv_nmos w=0.3u l=0.13u
XMN2 n0 q1b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMN3 n0 p4b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP1 u q2b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP2 u q1b v vdd sg13_lv_pmos w=0.4u l=0.13u
XMP3 v p4b vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP4 x fi u vdd sg13_lv_pmos w=0.4u l=0.13u
Xta fi x q1b vdd vss mmd_tail wy=0.4u wm=0.3u wo=0.4u wq=0.3u
Xb fi q1 p3 p4 q2b vdd vss mmd_nand3
Xc fi q1b mo vdd vss mmd_inv1
Xq1 q1b q1 vdd vss mmd_inv wp=0.4u wn=0.2u
.ends mmd_end

* WORD BIT
* A capture latch, open while fb is low, ahead of a transfer latch, open while fb is high, each a
* transmission gate onto a node of 1 to 2 fF and an inverter. The capture inverts, so the transfer
* node d holds the complement of the bit; pl and plb are the bit and its complement.
* The N side of the capture gate runs on fbcn, a sharp copy of fbn, and closes about 10 ps ahead of
* the P side on fb. On fbn itself it closed 60 ps ahead, and a change in between kept the falling
* bits old and made the rising bits new. A change inside a window of up to 16 ps, 45 to 85 ps ahead
* of fb's rise, can still split the word.
.subckt mmd_bit fb fbn fbcn p pl plb vdd vss
XMN1 c fbcn p vss sg13_lv_nmos w=0.3u l=0.13u
XMP1 c fb p vdd sg13_lv_pmos w=0.4u l=0.13u
Xcb c cb vdd vss mmd_inv wp=0.3u wn=0.15u
XMN2 d fb cb vss sg13_lv_nmos w=0.3u l=0.13u
XMP2 d fbn cb vdd sg13_lv_pmos w=0.4u l=0.13u
Xpl d pl vdd vss mmd_inv
Xplb pl plb vdd vss mmd_inv
.ends mmd_bit

.subckt mmd ck p0 p1 p2 p3 p4 fb vdd vss

* CELL 0 ON CK
* The only cell at the full ck rate, in complement form: q1b next = not(q1b and q2b), q2b next =
* not(q1 and m1 and p0). Its flops are sized for 1.3 GHz at ss_hot.
Xa0 ck q1b0 q2b0 q1b0 vdd vss mmd_nand2 wn=0.6u wp=0.6u wc=0.9u wy=0.9u wm=0.7u wo=0.9u wq=0.6u
Xb0 ck q10 m1 pl0 q2b0 vdd vss mmd_nand3 wn=0.8u wp=0.6u wc=0.9u wy=0.9u wm=0.7u wo=0.9u wq=0.6u
Xq10 q1b0 q10 vdd vss mmd_inv wp=1.2u wn=0.6u      ; cell 1's clock, six clocked gates

* CELLS 1 TO 3
Xc1 q10 m2 plb1 q11 m1 vdd vss mmd_cell
Xc2 q11 m3 plb2 q12 m2 vdd vss mmd_cell
Xc3 q12 pl3 pl4 plb4 m3 vdd vss mmd_end

* FB RETIMING AND DRIVER
* fbn next = not(m1), so fb is one flop and one inverter from a ck edge.
Xr ck m1 fbn vdd vss mmd_inv1 wn=0.6u wp=0.6u wc=0.9u wy=1.0u wm=1.0u wo=1.4u wq=0.9u  ; fbn drives fb's driver, five latch gates and the capture clock, about 12 fF
Xfb fbn fb vdd vss mmd_inv wp=2.4u wn=1.2u         ; fb into the PFD, the logic's counter and ten latch gates

* DIVISION WORD
* The word is captured as fb rises and reaches the cells while fb is high, after cell 0's read at the
* edge that raises fb and before the reads 7, 3 and 1 ck ahead of the next rise. A word launched at
* ref's fall is thus captured half a reference period, less the phase error, after the launch and
* sets the second period after it.
* capture clock: two skewed inverters
Xfbc fbn fbc vdd vss mmd_inv wp=1.2u wn=0.15u
Xfbcn fbc fbcn vdd vss mmd_inv wp=0.15u wn=1.0u
Xw0 fb fbn fbcn p0 pl0 plb0 vdd vss mmd_bit
Xw1 fb fbn fbcn p1 pl1 plb1 vdd vss mmd_bit
Xw2 fb fbn fbcn p2 pl2 plb2 vdd vss mmd_bit
Xw3 fb fbn fbcn p3 pl3 plb3 vdd vss mmd_bit
Xw4 fb fbn fbcn p4 pl4 plb4 vdd vss mmd_bit
.ends mmd
