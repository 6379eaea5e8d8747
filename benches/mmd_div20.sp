mmd bench at N = 20: the fb period at 1.2 GHz in

.param fck=1.2e9
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}

* CK FROM A TAP BUFFER
* A 200 ps ramp stands for the ring node. The two inverters have the ring's tap-buffer sizes.
vckin ckin 0 pulse(0 {vdd} 0.1n 200p 200p {0.5/fck-200p} {1/fck})
xtap1p k1 ckin vdd vdd sg13_lv_pmos w=2u l=0.13u
xtap1n k1 ckin 0 0 sg13_lv_nmos w=0.8u l=0.13u
xtap2p ck k1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xtap2n ck k1 0 0 sg13_lv_nmos w=3.2u l=0.13u
* sdfd toggle, obuf input and wire beside the mmd on the ck net
cckload ck 0 12f

* WORD 20 = 10100, HELD FROM THE START
vhi hi 0 {vdd}
x1 ck 0 0 hi 0 hi fb vdd 0 mmd

* FB INTO THE PFD
cfb fb 0 10f

.csparam vddc={vdd}

.control
set noaskquit
tran 10p 120n 0 10p uic
let vh = vddc / 2
let r0 = -1
let r4 = -1
meas tran r0 when v(fb)=$&vh rise=2
meas tran r4 when v(fb)=$&vh rise=6
if (r0 lt 0) | (r4 lt 0)
  echo mmd_error = 1
  quit 1
end
let div_n20 = (r4 - r0) * 1.2e9 / 4
print div_n20
.endc
.end
