* Constant-gm bias with wide-swing cascode mirrors and start-up
.subckt bias ibn_mix ibn_pre ibn_det ibp_mix ibp_dac_i ibp_dac_q ibp_det vdd vss

* constant-gm core, 50 uA: I = 1/(2 k'n (W/L)1 R^2) for K = 4
xmp1 a1 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmpc1 vn vpc a1 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmn1 vn vn vss vss sg13_lv_nmos w=4u l=1u ng=1
xmp2 a2 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xmpc2 vp vpc a2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmn2 vp vn rs vss sg13_lv_nmos w=16u l=1u ng=4
xrs rs vss vss rppd w=2u l=20u

* bias line filters; they also hold the core off through a slow supply ramp, which
* leaves the start-up circuit as the only way on
xcvp vp vdd cap_cmim w=20u l=20u
xcvn vn vss cap_cmim w=20u l=20u

* wide-swing cascode gate, a quarter-size diode on one more branch
xmpb vpc vpc vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmnb vpc vn vss vss sg13_lv_nmos w=4u l=1u ng=1

* start-up: pulls vp toward vn until the core conducts
xms_pu st vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
xms_in st vn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xms vp st vn vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* sourcing outputs, 50 uA each
xop1 b1 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xoc1 ibn_mix vpc b1 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xop2 b2 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xoc2 ibn_pre vpc b2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xop3 b3 vp vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xoc3 ibn_det vpc b3 vdd sg13_lv_pmos w=8u l=0.5u ng=2

* sinking outputs, 50 uA each
xon1 ibp_mix vn vss vss sg13_lv_nmos w=4u l=1u ng=1
xon2 ibp_dac_i vn vss vss sg13_lv_nmos w=4u l=1u ng=1
xon3 ibp_dac_q vn vss vss sg13_lv_nmos w=4u l=1u ng=1
xon4 ibp_det vn vss vss sg13_lv_nmos w=4u l=1u ng=1
.ends bias
