.subckt sdfd ck ref ten q vdd vss

* ENABLE AND SAMPLING CLOCK
* rg = ref and ten, rgb its complement. With ten low rg rests low, so the sampler and the
* synchroniser stay precharged and hold, and the toggle is held at q1b = 1.
XMP03 rgb ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP04 rgb ten vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN05 rgb ref rgn vss sg13_lv_nmos w=0.6u l=0.13u
XMN06 rgn ten vss vss sg13_lv_nmos w=0.6u l=0.13u
XMP07 rg rgb vdd vdd sg13_lv_pmos w=1.6u l=0.13u          ; about ten clocked gates in the sampler and the synchroniser
XMN08 rg rgb vss vss sg13_lv_nmos w=0.8u l=0.13u

* TOGGLE ON CK
* A copy of the divider's first state flop, sizes included, so ck sees the same gates on
* both blocks: q1b next = not(q1b and ten). With ten high it divides ck by 2, as the divider's first
* cell does while it is not swallowing.
XMN09 tgx q1b tgn vss sg13_lv_nmos w=0.6u l=0.13u
XMN10 tgn ten vss vss sg13_lv_nmos w=0.6u l=0.13u
XMP11 tgu q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP12 tgu ten vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP13 tgx ck tgu vdd sg13_lv_pmos w=0.9u l=0.13u
XMP14 tgy ck vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XMN15 tgy tgx tgm vss sg13_lv_nmos w=0.7u l=0.13u
XMN16 tgm ck vss vss sg13_lv_nmos w=0.7u l=0.13u
XMP17 q1b tgy vdd vdd sg13_lv_pmos w=0.9u l=0.13u
XMN18 q1b ck tgo vss sg13_lv_nmos w=0.6u l=0.13u
XMN19 tgo tgy vss vss sg13_lv_nmos w=0.6u l=0.13u

* SAMPLER INPUTS
* q1b floats while ck is low, so it is buffered once and the sampler's kickback cannot move the
* count. d comes through an inverter and db through an always-on transmission gate of about the same
* delay, so the pair crosses near one instant.
XMP20 qb1 q1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN21 qb1 q1b vss vss sg13_lv_nmos w=0.3u l=0.13u
XMP22 d qb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN23 d qb1 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMN24 qb1 vdd db vss sg13_lv_nmos w=0.3u l=0.13u
XMP25 qb1 vss db vdd sg13_lv_pmos w=0.45u l=0.13u

* SENSE-AMPLIFIER FLOP ON REF
* Regenerates on rg's rise, so a toggle edge at the sampling instant still gives a rail value.
XMN26 st rg vss vss sg13_lv_nmos w=1.2u l=0.13u
XMN27 sa d st vss sg13_lv_nmos w=1u l=0.13u
XMN28 sb db st vss sg13_lv_nmos w=1u l=0.13u
XMN29 sa vdd sb vss sg13_lv_nmos w=0.15u l=0.26u         ; weak short, holds sa and sb after the decision while d and db keep toggling
XMN30 sp sn sa vss sg13_lv_nmos w=0.6u l=0.13u
XMN31 sn sp sb vss sg13_lv_nmos w=0.6u l=0.13u
XMP32 sp sn vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP33 sn sp vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP34 sp rg vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP35 sn rg vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMP36 sa rg vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XMP37 sb rg vdd vdd sg13_lv_pmos w=0.2u l=0.13u

* SET-RESET LATCH
* sr = not(sp and srb), srb = not(sn and sr and ten): sr takes d at the decision, holds through
* the precharge, and is cleared while ten is low.
XMP38 sr sp vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP39 sr srb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMN40 sr sp srn vss sg13_lv_nmos w=0.4u l=0.13u
XMN41 srn srb vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP42 srb sn vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP43 srb sr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP44 srb ten vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMN45 srb sn srm0 vss sg13_lv_nmos w=0.5u l=0.13u
XMN46 srm0 sr srm1 vss sg13_lv_nmos w=0.5u l=0.13u
XMN47 srm1 ten vss vss sg13_lv_nmos w=0.5u l=0.13u

* SYNCHRONISER ON REF FALL
* A static master-slave flop. The master follows sr while rg is high and the slave passes it on
* rg's fall, so q moves half a reference period away from the logic's sampling edge.
XMP48 mu0 sr vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP49 mx rgb mu0 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN50 mx rg md0 vss sg13_lv_nmos w=0.2u l=0.13u
XMN51 md0 sr vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP52 mxb mx vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMN53 mxb mx vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP54 mu1 mxb vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XMP55 mx rg mu1 vdd sg13_lv_pmos w=0.2u l=0.13u
XMN56 mx rgb md1 vss sg13_lv_nmos w=0.15u l=0.13u
XMN57 md1 mxb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMP58 su0 mxb vdd vdd sg13_lv_pmos w=0.4u l=0.13u
XMP59 sx rg su0 vdd sg13_lv_pmos w=0.4u l=0.13u
XMN60 sx rgb sd0 vss sg13_lv_nmos w=0.2u l=0.13u
XMN61 sd0 mxb vss vss sg13_lv_nmos w=0.2u l=0.13u
XMP62 q sx vdd vdd sg13_lv_pmos w=0.8u l=0.13u
XMN63 q sx vss vss sg13_lv_nmos w=0.4u l=0.13u
XMP64 su1 q vdd vdd sg13_lv_pmos w=0.2u l=0.13u
XMP65 sx rgb su1 vdd sg13_lv_pmos w=0.2u l=0.13u
XMN66 sx rg sd1 vss sg13_lv_nmos w=0.15u l=0.13u
XMN67 sd1 q vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends sdfd
