* SWITCH DRIVER
.subckt cp_drive in out vdd vss
Xp1    mid in vdd vdd sg13_lv_pmos w=1u l=0.13u
Xn1    mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
Xp2    out mid vdd vdd sg13_lv_pmos w=2u l=0.13u
Xn2    out mid vss vss sg13_lv_nmos w=1u l=0.13u
.ends cp_drive

* SWITCH INPUTS
* su and sd with their complements, each from a 200 ohm source through two inverters.
.subckt cp_switches su sd up upb dn dnb vdd
bsub sub 0 v = {vdd} - v(su)
bsdb sdb 0 v = {vdd} - v(sd)
rsu su su1 200
rsub sub sub1 200
rsd sd sd1 200
rsdb sdb sdb1 200
xdu su1 up vdd 0 cp_drive
xdub sub1 upb vdd 0 cp_drive
xdd sd1 dn vdd 0 cp_drive
xddb sdb1 dnb vdd 0 cp_drive
.ends cp_switches
