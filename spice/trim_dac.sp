* 6-bit current-steering trim DAC, offset binary, full scale from a replica Gm cell
.subckt trim_dac fold_p fold_n cn0 cn1 cn2 cn3 cn4 cn5 ibp vdd vss

* replica input, 128 mV apart around 0.2 V from a divider of vdd; four times the 32 mV
* full scale keeps the subtracted difference at a quarter of the replica current
xrd1 vdd rep_h vss rppd w=0.5u l=145u
xrd2 rep_h rep_l vss rppd w=0.5u l=19.7u
xrd3 rep_l vss vss rppd w=0.5u l=20.7u

* replica Gm cell at a fifth of the main cell
xdp ibp ibp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xt_h s_h ibp vdd vdd sg13_lv_pmos w=35.2u l=0.5u ng=9
xt_l s_l ibp vdd vdd sg13_lv_pmos w=35.2u l=0.5u ng=9
xm1_h d_h rep_h s_h s_h sg13_lv_pmos w=5u l=0.3u ng=1
xm1_l ref rep_l s_l s_l sg13_lv_pmos w=5u l=0.3u ng=1
xm2_h s_h rep_h mid s_h sg13_lv_pmos w=0.92u l=0.3u ng=1
xm2_l mid rep_l s_l s_l sg13_lv_pmos w=0.92u l=0.3u ng=1

* the difference of the two replica currents is the full-scale reference
xda d_h d_h vss vss sg13_lv_nmos w=6u l=2u ng=2
xma ref d_h vss vss sg13_lv_nmos w=6u l=2u ng=2
* 96 units: the subtracting mirror runs 28 % high from its Vds difference, trimmed here
* to a 1 mV LSB at typical
xdr ref ref vss vss sg13_lv_nmos w=48u l=2u ng=96

* binary units, 1/96 of the reference diode each; the fixed unit makes code 32 balanced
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
