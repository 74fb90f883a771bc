* Two-stage class A differential preamplifier with inductor loads
.subckt preamp mix_p mix_n drv_p drv_n ibn vdd vss

* gate bias: 0.95 mA into a reference of the stages' length and finger, 1:2.7 to stage 1 and
* 1:8.3 to stage 2, all at one current density; placed between the two stages
xdb ibn ibn vss vss sg13_lv_nmos w=12u l=0.13u ng=3
xcdb ibn vss cap_cmim w=15u l=15u

* stage 1, 2 mA a side
xca_p mix_p g1_p cap_cmim w=20u l=20u
xca_n mix_n g1_n cap_cmim w=20u l=20u
xra_p ibn g1_p vss rppd w=0.5u l=20u
xra_n ibn g1_n vss rppd w=0.5u l=20u
xm1_p k1_p g1_p vss vss sg13_lv_nmos w=32u l=0.13u ng=8
xm1_n k1_n g1_n vss vss sg13_lv_nmos w=32u l=0.13u ng=8
* cascodes cut the Cgd path that made the tuned stages oscillate near 7.4 GHz
xk1_p d1_p vdd k1_p vss sg13_lv_nmos w=32u l=0.13u ng=8
xk1_n d1_n vdd k1_n vss sg13_lv_nmos w=32u l=0.13u ng=8
xl1_p vdd d1_p inductor l=2n
xl1_n vdd d1_n inductor l=2n
* a low-Q load for gain near 2, peaking near 5.3 GHz at tt so that cap_cmim 10 % high or low
* costs the 5.26 to 5.30 GHz band about the same (peaked at 5.15 GHz, it lost 1.5 dB at cap wcs).
* The tuning capacitor is split in two
* of twice the value with a resistor from the middle to vss: the differential carrier sees the
* same capacitance and never the resistor, while the common mode, which the differential
* capacitor left tuned only by parasitics near 8.3 GHz, sees a low-Q load
xc1p d1_p cm1 cap_cmim w=12.9u l=12.9u
xc1n d1_n cm1 cap_cmim w=12.9u l=12.9u
xrcm1 cm1 vss vss rppd w=5u l=2u ; 118 ohm, near the split capacitors' reactance at 8.3 GHz
xr1 d1_p d1_n vss rppd w=2u l=12u

* stage 2, 7 mA a side at tt, 5.5 to 9.4 mA over the corners and crossings
xcb_p d1_p g2_p cap_cmim w=20u l=20u
xcb_n d1_n g2_n cap_cmim w=20u l=20u
xrb_p ibn g2_p vss rppd w=0.5u l=20u
xrb_n ibn g2_n vss rppd w=0.5u l=20u
xm2_p k2_p g2_p vss vss sg13_lv_nmos w=100u l=0.13u ng=25
xm2_n k2_n g2_n vss vss sg13_lv_nmos w=100u l=0.13u ng=25
xk2_p drv_p vdd k2_p vss sg13_lv_nmos w=100u l=0.13u ng=25
xk2_n drv_n vdd k2_n vss sg13_lv_nmos w=100u l=0.13u ng=25
xl2_p vdd drv_p inductor l=1.2n
xl2_n vdd drv_n inductor l=1.2n
* tuning to 5.25 GHz with the balun input, split as in stage 1: without it the two stages
* and the mixer load oscillated in common mode at 8.3 GHz, 17 mV peak at the drains
xc2p drv_p cm2 cap_cmim w=19.4u l=19.4u
xc2n drv_n cm2 cap_cmim w=19.4u l=19.4u
xrcm2 cm2 vss vss rppd w=10u l=2u ; 59 ohm
.ends preamp
