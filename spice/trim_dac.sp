* 6-bit current-steering trim DAC, offset binary, full scale from a replica Gm cell
.subckt trim_dac fold_p fold_n cn0 cn1 cn2 cn3 cn4 cn5 ibp vdd vss

* replica drive
* The drive is a fraction of an NMOS Vgs plus the bias current over a resistor, not of vdd. A
* divider of vdd put 10 % more LSB on the 1.32 V corners, where the gain is highest; the Vgs falls
* and the current term rises with temperature and fast process, so the two roughly cancel
xpn vg ibp vdd vdd sg13_lv_pmos w=100u l=2u ng=20 ; half the 50 uA reference
xng vg vg vs vss sg13_lv_nmos w=4u l=1u ng=1 ; moderate inversion, vg 0.43 V at tt
xrs vs vss vss rppd w=1u l=8u ; 2 kohm, the current term, about 35 mV at tt
* 0.67 and 0.18 of vg, 213 mV apart and centred on 0.18 V at tt; the string takes about 8 uA
xrd1 vg rep_h vss rppd w=0.5u l=33u
xrd2 rep_h rep_l vss rppd w=0.5u l=49u
xrd3 rep_l vss vss rppd w=0.5u l=18u

* replica Gm cell at a fifth of the main one: M1 two 2.5 um fingers of the main ten, tails 2.1x
* the 50 uA reference. The tails are 2 um long against the main 0.5 um (same W/L): at this drive
* one replica tail runs in triode and the other saturated, and the longer device weighs the two
* so that the LSB follows the main cell best over the corners and crossings (0.5, 1, 1.5, 2 and
* 3 um tried on the trim_range bench with the divider drive)
xdp ibp ibp vdd vdd sg13_lv_pmos w=200u l=2u ng=40
xt_h s_h ibp vdd vdd sg13_lv_pmos w=420u l=2u ng=84
xt_l s_l ibp vdd vdd sg13_lv_pmos w=420u l=2u ng=84
xm1_h d_h rep_h s_h s_h sg13_lv_pmos w=5u l=0.3u ng=2
xm1_l ref rep_l s_l s_l sg13_lv_pmos w=5u l=0.3u ng=2

* triode degeneration, five copies of the main 5.3/0.3 device in series on each side, so that
* the replica keeps the short device's behaviour over corners (one 5.3/1.5 device did not)
xm2_h0 s_h rep_h h1 s_h sg13_lv_pmos w=5.3u l=0.3u ng=1
xm2_h1 h1 rep_h h2 s_h sg13_lv_pmos w=5.3u l=0.3u ng=1
xm2_h2 h2 rep_h h3 s_h sg13_lv_pmos w=5.3u l=0.3u ng=1
xm2_h3 h3 rep_h h4 s_h sg13_lv_pmos w=5.3u l=0.3u ng=1
xm2_h4 h4 rep_h mid s_h sg13_lv_pmos w=5.3u l=0.3u ng=1
xm2_l0 mid rep_l l1 s_l sg13_lv_pmos w=5.3u l=0.3u ng=1
xm2_l1 l1 rep_l l2 s_l sg13_lv_pmos w=5.3u l=0.3u ng=1
xm2_l2 l2 rep_l l3 s_l sg13_lv_pmos w=5.3u l=0.3u ng=1
xm2_l3 l3 rep_l l4 s_l sg13_lv_pmos w=5.3u l=0.3u ng=1
xm2_l4 l4 rep_l s_l s_l sg13_lv_pmos w=5.3u l=0.3u ng=1

* the difference of the two replica currents is the full-scale reference. The subtracting mirror
* and the reference diode run at one current density, so the mirror's drain sits near its diode.
* Every NMOS here is 16 um long: at 2 um the units ran up to 16 % above the reference diode
* wherever the fold nodes sat far from its Vgs, and the mirror 5 % off (operating points of the
* trim_range deck over the corners and crossings, schematic)
xda d_h d_h vss vss sg13_lv_nmos w=256u l=16u ng=64
xma ref d_h vss vss sg13_lv_nmos w=256u l=16u ng=64
* The diode and units are 1 um wide a unit, two 0.5 um fingers, for a low Vdsat: at ss_hot the fold
* nodes sit near 0.27 V, where units of one finger lost 8 % of their current. 78 units give
* an LSB of 0.93 to 1.20 mV over the corners and crossings (five samples each) and a range of at
* least 28.90 mV, at ff_low (trim_range bench, extracted core)
xdr ref ref vss vss sg13_lv_nmos w=78u l=16u ng=156

* binary units, 1/78 of the reference diode each; the fixed unit makes code 32 balanced
xu0 n0 ref vss vss sg13_lv_nmos w=1u l=16u ng=2
xu1 n1 ref vss vss sg13_lv_nmos w=2u l=16u ng=4
xu2 n2 ref vss vss sg13_lv_nmos w=4u l=16u ng=8
xu3 n3 ref vss vss sg13_lv_nmos w=8u l=16u ng=16
xu4 n4 ref vss vss sg13_lv_nmos w=16u l=16u ng=32
xu5 n5 ref vss vss sg13_lv_nmos w=32u l=16u ng=64
xuf out_n ref vss vss sg13_lv_nmos w=1u l=16u ng=2

* bit inverters, the inputs arrive inverted from the top-level buffers
xi0p c0 cn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi0n c0 cn0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi1p c1 cn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi1n c1 cn1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi2p c2 cn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi2n c2 cn2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi3p c3 cn3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi3n c3 cn3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi4p c4 cn4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi4n c4 cn4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xi5p c5 cn5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xi5n c5 cn5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* steering pairs, a set bit sinks its unit from fold_p
xs0p out_p c0 n0 vss sg13_lv_nmos w=1u l=0.13u
xs0n out_n cn0 n0 vss sg13_lv_nmos w=1u l=0.13u
xs1p out_p c1 n1 vss sg13_lv_nmos w=1u l=0.13u
xs1n out_n cn1 n1 vss sg13_lv_nmos w=1u l=0.13u
xs2p out_p c2 n2 vss sg13_lv_nmos w=1u l=0.13u
xs2n out_n cn2 n2 vss sg13_lv_nmos w=1u l=0.13u
xs3p out_p c3 n3 vss sg13_lv_nmos w=1u l=0.13u
xs3n out_n cn3 n3 vss sg13_lv_nmos w=1u l=0.13u
xs4p out_p c4 n4 vss sg13_lv_nmos w=2u l=0.13u
xs4n out_n cn4 n4 vss sg13_lv_nmos w=2u l=0.13u
xs5p out_p c5 n5 vss sg13_lv_nmos w=4u l=0.13u
xs5n out_n cn5 n5 vss sg13_lv_nmos w=4u l=0.13u

* RC to the fold nodes. The unit nodes carry tens of fF that move between the two sides with the
* code, and straight on the fold nodes that imbalance leaked LO onto the output: the carrier
* jumped by 9 LSB worth from code 31 to 32. 2.9 kohm and 0.49 pF hide it at 5.25 GHz.
xrf_p out_p fold_p vss rppd w=0.5u l=5.6u
xrf_n out_n fold_n vss rppd w=0.5u l=5.6u
xcf_p out_p vss cap_cmim w=18u l=18u
xcf_n out_n vss cap_cmim w=18u l=18u
.ends trim_dac
