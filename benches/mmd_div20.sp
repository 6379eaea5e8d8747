mmd bench at N = 20: the fb period at 1.2 GHz in

.param fck=1.2e9 tedge={min(200p, 0.4/fck)}
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}

* CK FROM A TAP BUFFER
* A 200 ps ramp stands for the ring node, shorter above 2 GHz (make mmd-fmax steps fck). The two
* inverters have the ring's tap-buffer sizes.
vckin ckin 0 pulse(0 {vdd} 0.1n {tedge} {tedge} {0.5/fck-tedge} {1/fck})
xtap1p k1 ckin vdd vdd sg13_lv_pmos w=2u l=0.13u
xtap1n k1 ckin 0 0 sg13_lv_nmos w=0.8u l=0.13u
xtap2p ck k1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtap2n ck k1 0 0 sg13_lv_nmos w=3.2u l=0.13u
* sdfd toggle, obuf input and wire beside the mmd on the ck net
cckload ck 0 12f

* WORD 20 = 10100, HELD FROM THE START
* The word reaches the cells on fb's first fall, so the periods are read from fb's fourth rise.
vhi hi 0 {vdd}
x1 ck 0 0 hi 0 hi fb vdd 0 mmd

* FB INTO THE PFD
cfb fb 0 10f

.csparam vddc={vdd}
.csparam fckc={fck}

.control
set noaskquit
let tstop = 160e-9 * 1.2e9 / fckc
tran 10p $&tstop 0 10p uic
let vh = vddc / 2
let r0 = -1
let r4 = -1
meas tran r0 when v(fb)=$&vh rise=4
meas tran r4 when v(fb)=$&vh rise=8
if (r0 lt 0) | (r4 lt 0)
  echo mmd_error = 1
  quit 1
end
let div_n20 = (r4 - r0) * fckc / 4
print div_n20
.endc
.end
