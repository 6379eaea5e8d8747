* sdfd: discriminator front end for javspecpll's self-test
*
* Ports: ck ref ten q vdd vss
*   ck   rail-to-rail ring clock (0.5-1.0 GHz), the same net as the mmd's ck
*   ref  50 MHz reference, rising edges sample
*   ten  test enable, 0/1.2 V: high runs the block; low gates ck and ref off inside (no node moves,
*        only leakage) and parks the toggle at q1b = 1
*   q    toggle state sampled on ref's rising edge k-1 (retiming flop), passed on at edge k
*        (synchroniser flop); q[k] xor q[k-1] is the parity of the ck count in one ref period,
*        and with N[0] the count's excess over N (first-order sigma-delta of fvco/fref - N)
*
* Structure: the mmd's cell 0 state flop (same TSPC sizes) with its swallow input tied to ten, so it
* divides by 2; its clock is ck and ten (NAND and inverter). A static master-slave retiming flop and a
* synchroniser flop, both on ref and ten, follow it. The synchroniser gives the retiming flop a full ref
* period to resolve a sample taken on a toggle edge.
*
* Measured, benches/sdfd.sp through `signoff sim signoff/javspecpll.toml sdfd --corner C`, 2026-12-20
* (ref 50 MHz, ck 975 MHz = 19.5 fref, 40 reference periods decoded, q loaded with 5 fF):
*   corner    ones_density  power_uw (ten high)  power_off_uw (ten low, ck and ref running)
*   tt        0.500         37.4                 0.050
*   ss_hot    0.500         33.4                 0.043
*   ff_cold   0.500         42.1                 0.058
*   Budget 800 uW at 0.95 GHz, tt: met. Decoded stream at tt 0,1,0,1,... (counts 19, 20, ...); at
*   ss_hot 0,0,1,1,... (at one of the two ref phases the sample falls on a slower toggle edge and
*   the count moves to the next period); the mean, which the self-test reads, is the same.
*
.subckt sdfd ck ref ten q vdd vss
* --- clock gate: ckg = ck and ten, so a low ten stops every node of the toggle ---
XMN001 ckgb ck cgn vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; clock gate NAND pull-down, in series with ten: 0.8u keeps the fall near an inverter of 0.4u
XMN002 cgn ten vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1 ; clock gate NAND, enable leg: 0.8u, as the ck device it is in series with
XMP003 ckgb ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; clock gate NAND pull-up on ck: 0.6u, a single device, so 3/4 of the series pair below
XMP004 ckgb ten vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; clock gate NAND pull-up on ten, 0.3u: static leg, only holds ckgb high when off
XMP005 ckg ckgb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 ; clock driver for the toggle flop, same strength as the mmd F0 driver; pull-up 1.2u, twice the n for equal edges
XMN006 ckg ckgb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; clock driver for the toggle flop, same strength as the mmd F0 driver; pull-down 0.6u
Cw_ckg ckg vss 2f ; wire load: 5 um of clock line to the toggle

* --- the mmd cell 0 state flop held at /2: its swallow input (q2b0 in the mmd) is tied to ten ---
* a0: toggle, q1b next = not(q1b and ten): sizes as mmd cell 0
XMN007 a0x q1b a0n0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b, 2 in series; 0.6u wide so x falls in half a clock (the mmd cell 0 sizes, 1.3 GHz at ss_hot there)
XMN008 a0n0 ten vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-down on ten, 2 in series; 0.6u wide so x falls in half a clock (the mmd cell 0 sizes, 1.3 GHz at ss_hot there)
XMP009 a0u q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP010 a0u ten vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on ten (parallel), 0.6u: charges x in the clock-low half through the clock switch
XMP011 a0x ckg a0u vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.9u: 1.5x the input pull-ups it is in series with; x follows the inputs only while the clock is low
XMP012 a0y ckg vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 2 precharge of y while the clock is low, 0.9u: recharges y within the low half (the mmd cell 0 sizes, 1.3 GHz at ss_hot there)
XMN013 a0y a0x a0m vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.7u: two in series pull y down right after the edge; sets clock-to-out
XMN014 a0m ckg vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.7u as the evaluate device
XMP015 q1b a0y vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.9u: drives the output (a few fF of gates and wire)
XMN016 q1b ckg a0o vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.6u: out moves only while the clock is high
XMN017 a0o a0y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.6u: two in series, kept below stage 2 so y wins the edge race
XMP018 q1b ten vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; holds q1b high while ten is low (the clock is stopped and stage 3 would float); 0.3u: static, only fights leakage
XMP019 tq q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; toggle output to the retiming flop (only one flop to drive); pull-up 0.6u, twice the n for equal edges
XMN020 tq q1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; toggle output to the retiming flop (only one flop to drive); pull-down 0.3u
Cw_tq tq vss 2f ; wire load: 5 um to the retiming flop

* --- ref gate: refg = ref and ten, so a low ten also stops the ref-clocked flops ---
XMN021 refgb ref rgn vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; ref gate NAND pull-down, in series with ten; 0.4u: 50 MHz, edge time uncritical
XMN022 rgn ten vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; ref gate NAND, enable leg, 0.4u as the ref device
XMP023 refgb ref vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; ref gate NAND pull-up on ref, 0.3u: 50 MHz
XMP024 refgb ten vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 ; ref gate NAND pull-up on ten, 0.3u: static leg
XMP025 refg refgb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; ref clock for the two flops (c); refgb is its complement (cb); pull-up 0.6u, twice the n for equal edges
XMN026 refg refgb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; ref clock for the two flops (c); refgb is its complement (cb); pull-down 0.3u
Cw_refg refg vss 3f ; wire load: ref clock line over two flops, 10 um

* rt: retiming flop: samples the toggle on the rising edge of ref
XMN027 rtm1 refgb tq vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master pass gate (n), open while c is low; 0.3u: a bit changes once per ref period
XMP028 rtm1 refg tq vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master pass gate (p), 0.5u: passes a high as fast as the n passes a low
XMP029 rtm2 rtm1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-up 0.5u, twice the n for equal edges
XMN030 rtm2 rtm1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-down 0.3u
XMP031 rta rtm2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width: only holds m1 against leakage
XMP032 rtm1 refgb rta vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN033 rtm1 refg rtb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN034 rtb rtm2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width
XMN035 r1b refg rtm2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave pass gate (n), open while c is high; 0.3u as the master
XMP036 r1b refgb rtm2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave pass gate (p), 0.5u as the master
XMP037 r1 r1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-up 0.5u, twice the n for equal edges
XMN038 r1 r1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-down 0.3u
XMP039 rte r1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
XMP040 r1b refg rte vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN041 r1b refgb rtf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN042 rtf r1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
* sy: synchroniser flop: a full ref period for the retiming flop to resolve
XMN043 sym1 refgb r1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master pass gate (n), open while c is low; 0.3u: a bit changes once per ref period
XMP044 sym1 refg r1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master pass gate (p), 0.5u: passes a high as fast as the n passes a low
XMP045 sym2 sym1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-up 0.5u, twice the n for equal edges
XMN046 sym2 sym1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; master inverter, 0.3u/0.5u: drives the slave pass gate and the keeper; pull-down 0.3u
XMP047 sya sym2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width: only holds m1 against leakage
XMP048 sym1 refgb sya vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN049 sym1 refg syb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper switch, minimum: off while the pass gate drives m1
XMN050 syb sym2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; master keeper, minimum width
XMN051 qib refg sym2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave pass gate (n), open while c is high; 0.3u as the master
XMP052 qib refgb sym2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave pass gate (p), 0.5u as the master
XMP053 qi qib vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-up 0.5u, twice the n for equal edges
XMN054 qi qib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; slave inverter, 0.3u/0.5u: drives the bit to a few gates; pull-down 0.3u
XMP055 sye qi vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
XMP056 qib refg sye vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN057 qib refgb syf vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper switch, minimum: off while the slave pass gate drives
XMN058 syf qi vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; slave keeper, minimum width
XMP059 q qib vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; output q to the logic (~5 fF); pull-up 0.6u, twice the n for equal edges
XMN060 q qib vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; output q to the logic (~5 fF); pull-down 0.3u
.ends sdfd
