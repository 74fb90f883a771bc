* Constant-gm bias with wide-swing cascode mirrors and start-up
.subckt bias ibn_mix ibn_pre ibn_det ibp_mix ibp_dac_i ibp_dac_q ibp_det vdd vss

* constant-gm core, 50 uA: I = 1/(2 k'n (W/L)1 R^2) for K = 4. Its devices and every mirror of
* vp and vn are 4 um long at the W/L they had at 1 and 2 um, and xrs is 4/40 um: the core's
* threshold and sheet mismatch moves every current of the circuit together, and at 2 um and
* 2/20 um one ss_cold sample's Gm cell sat 7.5 % under the other four (trim_range deck), so
* the gain spread plus or minus 0.56 dB; at 1 um the tails moved by plus or minus 9 % at tt
xmp1 a1 vp vdd vdd sg13_lv_pmos w=32u l=4u ng=8
xmpc1 vn vpc a1 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmn1 vn vn vss vss sg13_lv_nmos w=16u l=4u ng=4
xmp2 a2 vp vdd vdd sg13_lv_pmos w=32u l=4u ng=8
xmpc2 vp vpc a2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xmn2 vp vn rs vss sg13_lv_nmos w=64u l=4u ng=16
xrs rs vss vss rppd w=4u l=40u

* bias line filters; they also hold the core off through a slow supply ramp, which
* leaves the start-up circuit as the only way on
xcvp vp vdd cap_cmim w=20u l=20u
xcvn vn vss cap_cmim w=20u l=20u

* wide-swing cascode gate, a quarter-size diode on one more branch
xmpb vpc vpc vdd vdd sg13_lv_pmos w=4u l=2u ng=1
xmnb vpc vn vss vss sg13_lv_nmos w=16u l=4u ng=4

* start-up: pulls vp toward vn until the core conducts
xms_pu st vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1
xms_in st vn vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xms vp st vn vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* sourcing outputs, 50 uA each
xop1 b1 vp vdd vdd sg13_lv_pmos w=32u l=4u ng=8
xoc1 ibn_mix vpc b1 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xop3 b3 vp vdd vdd sg13_lv_pmos w=32u l=4u ng=8
xoc3 ibn_det vpc b3 vdd sg13_lv_pmos w=8u l=0.5u ng=2

* threshold-referenced current for the preamplifier. xvt runs the core's current near weak
* inversion, so its Vgs is mostly threshold, and the follower xvf holds that Vgs across xrv.
* This current stays within 4 % over the corners, where the core's own falls to 0.65 of
* typical at ss_cold. The loop comes up with the core and needs no start-up of its own
xvs vd vp vdd vdd sg13_lv_pmos w=32u l=4u ng=8
xvt vd vr vss vss sg13_lv_nmos w=40u l=1u ng=10 ; wide for a low Vov, 0.29 V at tt
xvf vq vd vr vss sg13_lv_nmos w=16u l=1u ng=4 ; wide, so vd stays clear of vdd at ss_cold
xrv vr vss vss rppd w=2u l=38u ; 5 kohm, 58 uA
xcvd vd vss cap_cmim w=10u l=10u
xvq vq vq vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ; wide for Vsg, which leaves xvf its Vds
xcvq vq vdd cap_cmim w=20u l=20u

* preamplifier reference, 0.95 mA at tt, half from the threshold-referenced loop and half from
* the core. The loop's half falls at 85 C and with high rppd, where the gm of the stages and the Q
* of their coils fall too, and the core's half rises at 85 C, so together they lift the gain at
* the hot crossings; the loop's half keeps stage 2 near 5.5 mA a side at ss_cold for its P1dB
xop2 ibn_pre vq vdd vdd sg13_lv_pmos w=260u l=1u ng=65
xop2c ibn_pre vp vdd vdd sg13_lv_pmos w=304u l=4u ng=76

* sinking outputs, 50 uA each
xon1 ibp_mix vn vss vss sg13_lv_nmos w=16u l=4u ng=4
xon2 ibp_dac_i vn vss vss sg13_lv_nmos w=16u l=4u ng=4
xon3 ibp_dac_q vn vss vss sg13_lv_nmos w=16u l=4u ng=4
xon4 ibp_det vn vss vss sg13_lv_nmos w=16u l=4u ng=4
.ends bias
