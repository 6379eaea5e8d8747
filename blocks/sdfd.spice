* sdfd: discriminator front end for javspecpll's self-test
*
* Ports: ck ref ten q vdd vss
*   ck   rail-to-rail ring clock (0.5-1.0 GHz), the same net as the mmd's ck; four gates (~2.3 um)
*   ref  50 MHz reference, rising edges sample
*   ten  test enable, 0/1.2 V: high runs the block; low holds both flops' first stage low, so no node
*        of the block moves (ck and ref still swing their own gates) and q sits low
*   q    toggle state sampled on ref's rising edge k, valid from one flop delay after that edge until the next
*        rising edge; q[k] xor q[k-1] is the parity of the ck count in one ref period, and with N[0]
*        the count's excess over N (first-order sigma-delta of fvco/fref - N)
*
* Structure: a TSPC toggle on ck (q1b next = not(q1b or tenb)) and a TSPC retiming flop on ref
* (q next = not(q1b or tenb)); tenb is the only static gate. No synchroniser: a sample taken on a toggle
* edge is a valid sample of either count, and q is read by the logic half a ref period or more after
* it is taken. A late toggle edge can leave the retiming flop's y between rails for that period (no
* regeneration in a TSPC stage); the logic's own flop on q resolves it.
*
* Measured, benches/sdfd.sp through `signoff sim signoff/javspecpll.toml sdfd --corner C`, 2026-12-20
* (ref 50 MHz, ck 975 MHz = 19.5 fref, 40 reference periods decoded, q loaded with 5 fF):
*   corner    ones_density  power_uw (ten high)  power_off_uw (ten low, ck and ref running)
*   tt        0.500         12.6                 0.042
*   ss_hot    0.500         11.3                 0.041
*   ff_cold   0.500         14.0                 0.050
*   Budget 800 uW at 0.95 GHz, tt: met. q samples at ss_hot 0,0,1,1,... (the same deck in a scratch
*   copy that prints them; the count alternates 19, 20); the mean, which the self-test reads, is 0.5
*   at every corner.
*   24 transistors (the first cut had 60: ck and ref gates, a hold device, two static master-slave
*   flops and two buffers).
*
.subckt sdfd ck ref ten q vdd vss
* --- enable complement: tenb high forces both flops' first stage low, so a low ten stops every node ---
XMP001 tenb ten vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; ten complement, static; pull-up 0.4u, twice the n: drives four small gates
XMN002 tenb ten vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1 ; ten complement, static; pull-down 0.2u
* --- toggle: positive-edge TSPC flop on ck, q1b next = not(q1b or tenb) ---
* ten high: q1b toggles on every ck rise (the divide-by-2 that counts ck). ten low: x is held low, so y
* stays precharged and q1b stays low; ck still reaches four gates but no node of the block moves.
XMN003 tgx q1b vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b, parallel pair: one alone discharges x within half a ck (1.0 GHz at ss_hot)
XMN004 tgx tenb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on tenb, holds x low while ten is low; static, 0.3u
XMP005 tgu0 q1b vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b, three in series with tenb and the clock switch: 0.8u so x rises within half a ck
XMP006 tgu1 tenb tgu0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 pull-up on tenb, in the series chain, 0.8u as the others
XMP007 tgx ck tgu1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.8u as the series pull-ups; x follows the inputs only while ck is low
XMP008 tgy ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 2 precharge of y while ck is low, 0.6u: recharges y within half a ck (1.0 GHz at ss_hot)
XMN009 tgy tgx tgm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.5u: two in series pull y down right after the edge; sets clock-to-out
XMN010 tgm ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.5u as the evaluate device
XMP011 q1b tgy vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.7u: drives its own first stage and the retiming flop (~4 fF with wire)
XMN012 q1b ck tgo vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.4u: out moves only while ck is high
XMN013 tgo tgy vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.4u: kept below stage 2 so y wins the edge race
Cw_q1b q1b vss 2f ; wire load: 5 um from the toggle to the retiming flop
* --- retiming: positive-edge TSPC flop on ref, q next = not(q1b or tenb) ---
* Samples the toggle on ref's rise; q holds the sample until the next rise (stage 3 floats, held by its
* ~5 fF load, while ref is low). ten low: q is pulled low at every ref high and y never moves.
XMN014 rtx q1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on q1b, 0.3u: x must follow a 1 GHz toggle, a few fF
XMN015 rtx tenb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ; stage 1 pull-down on tenb, holds x low while ten is low; static, 0.3u
XMP016 rtu0 q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on q1b, three in series: 0.6u so x follows the toggle within half a ck
XMP017 rtu1 tenb rtu0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 pull-up on tenb, in the series chain, 0.6u as the others
XMP018 rtx ref rtu1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 1 clock switch, 0.6u as the series pull-ups; x follows the toggle only while ref is low
XMP019 rty ref vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1 ; stage 2 precharge of y while ref is low, 0.4u: 10 ns to do it
XMN020 rty rtx rtm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 evaluate, 0.5u: a fast fall of y narrows the window in which a late toggle edge leaves y between rails
XMN021 rtm ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ; stage 2 clock foot, 0.5u as the evaluate device
XMP022 q rty vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 ; stage 3 pull-up, 0.6u: drives q into the logic (~5 fF)
XMN023 q ref rto vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 clock switch, 0.4u: q moves only while ref is high
XMN024 rto rty vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1 ; stage 3 pull-down when y stays high, 0.4u: kept below stage 2 so y wins the edge race
.ends sdfd
