* 6-bit current-steering trim DAC, offset binary, full scale from a replica Gm cell
.subckt trim_dac fold_p fold_n cn0 cn1 cn2 cn3 cn4 cn5 ibp vdd vss

* replica input, 256 mV apart around 0.2 V from a divider of vdd (0.273 and 0.060 of vdd);
* eight times the 32 mV full scale keeps the subtracted difference at 0.4 of the smaller
* replica current, so a mirror error is multiplied by 2.5 and not by 6
xrd1 vdd rep_h vss rppd w=0.5u l=134.7u
xrd2 rep_h rep_l vss rppd w=0.5u l=39.6u
xrd3 rep_l vss vss rppd w=0.5u l=11.1u

* replica Gm cell at a fifth of the main cell, every device with the main cell's length and
* finger width so that it follows the main cell over corners: tails 100/0.5 from a 50/0.5 diode,
* at the main tails' current density (main 528/0.5 from 50/0.5), M1 two 2.5 um fingers of the
* main ten
xdp ibp ibp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10
xt_h s_h ibp vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20
xt_l s_l ibp vdd vdd sg13_lv_pmos w=100u l=0.5u ng=20
xm1_h d_h rep_h s_h s_h sg13_lv_pmos w=5u l=0.3u ng=2
xm1_l ref rep_l s_l s_l sg13_lv_pmos w=5u l=0.3u ng=2
* triode degeneration: the main 5.3/0.3 scaled by length, not width; scaled by width (0.92 um
* against the main's earlier 4.6) the device drifted from the main one by 10 % between ss_cold
* and ff_hot
xm2_h s_h rep_h mid s_h sg13_lv_pmos w=5.3u l=1.5u ng=1
xm2_l mid rep_l s_l s_l sg13_lv_pmos w=5.3u l=1.5u ng=1

* the difference of the two replica currents is the full-scale reference. The subtracting
* mirror and the reference diode run at one current density (128/2 at about 76 uA against
* 50/2 at 30 uA at tt), so the mirror's drain sits within 40 mV of its diode at every corner;
* a 6/2 mirror sat 0.5 V away, half in triode, and the LSB spread 0.6 to 2.4 mV over corners
xda d_h d_h vss vss sg13_lv_nmos w=128u l=2u ng=32
xma ref d_h vss vss sg13_lv_nmos w=128u l=2u ng=32
* 100 units: 1.06 to 1.14 mV LSB at tt (0.82 to 0.97 mV at ss_cold, 1.27 to 1.41 mV at ff_hot,
* over the cal bench's five samples; about plus or minus 27 mV of range at 1.08 V)
xdr ref ref vss vss sg13_lv_nmos w=50u l=2u ng=100

* binary units, 1/100 of the reference diode each; the fixed unit makes code 32 balanced
xu0 n0 ref vss vss sg13_lv_nmos w=0.5u l=2u ng=1
xu1 n1 ref vss vss sg13_lv_nmos w=1u l=2u ng=2
xu2 n2 ref vss vss sg13_lv_nmos w=2u l=2u ng=4
xu3 n3 ref vss vss sg13_lv_nmos w=4u l=2u ng=8
xu4 n4 ref vss vss sg13_lv_nmos w=8u l=2u ng=16
xu5 n5 ref vss vss sg13_lv_nmos w=16u l=2u ng=32
xuf out_n ref vss vss sg13_lv_nmos w=0.5u l=2u ng=1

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
