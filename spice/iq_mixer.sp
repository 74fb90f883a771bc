* I/Q mixer: folded Gm stage around mixer_core, shared LC load, LO coupling and bias
.subckt iq_mixer bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n mix_p mix_n
+ fi_p fi_n fq_p fq_n ibn ibp vdd vss

* bias references, 50 uA each from the bias block
xdn ibn ibn vss vss sg13_lv_nmos w=35u l=3u ng=10 ; the sinks' length and finger
xdp ibp ibp vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ; the tails' length and finger

* PMOS tails, 10.6 times the reference, large for the offset. 1 um long: at 0.5 um their output
* conductance lifted the cell to 0.617 mS at ff_hot once M1 stayed saturated there, against the
* 0.6 mS row, while at ss_cold, where the tails sit near the edge of saturation, the longer device
* keeps the cell at 0.478 mS (`signoff sim signoff/mixer_core.toml gm`, extracted core). It costs
* about 0.01 to 0.02 V of the tails' own headroom.
xti_p si_p ibp vdd vdd sg13_lv_pmos w=635u l=1u ng=127
xti_n si_n ibp vdd vdd sg13_lv_pmos w=635u l=1u ng=127
xtq_p sq_p ibp vdd vdd sg13_lv_pmos w=635u l=1u ng=127
xtq_n sq_n ibp vdd vdd sg13_lv_pmos w=635u l=1u ng=127

* NMOS fold sinks, 17 times the reference. Wide for a Vdsat of 0.14 to 0.23 V over the three
* corners and five crossings, where 60/2 had 0.25 to 0.47 V, so the fold node has room between them
* and M1. 3 um long, because at 2 um the wide device's output conductance took enough of the
* signal current to pull the cell under 0.47 mS at ss_cold. A tail pair and a sink pair mismatch
* by 1.4 and 1.5 uA, against 2.2 and 2.0 uA with 528/0.5 tails and 60/2 sinks (1 sigma, 20
* samples at tt, `signoff sim crossings/upmix.toml gm_headroom`, extracted core).
xsi_p fi_p ibn vss vss sg13_lv_nmos w=595u l=3u ng=170
xsi_n fi_n ibn vss vss sg13_lv_nmos w=595u l=3u ng=170
xsq_p fq_p ibn vss vss sg13_lv_nmos w=595u l=3u ng=170
xsq_n fq_n ibn vss vss sg13_lv_nmos w=595u l=3u ng=170

xcore bbi_p bbi_n bbq_p bbq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n fi_p fi_n fq_p fq_n
+ mix_p mix_n vss mixer_core

* LO coupling, 0.25 pF against about 60 fF of switch gates; 0.75 ns with the bias resistor so
* the gates settle within a few ns of the LO starting
xcli_p loi_p gi_p cap_cmim w=13u l=13u
xcli_n loi_n gi_n cap_cmim w=13u l=13u
xclq_p loq_p gq_p cap_cmim w=13u l=13u
xclq_n loq_n gq_n cap_cmim w=13u l=13u

* LO common mode from a replica stack: a copy of the sinks' reference (xlk) under a switch (xls),
* fed from the tails' mirror. The fold node then sits near the sinks' own Vgs, 0.22 to 0.29 V over
* the corners and crossings, clear of both their Vdsat and M1's, where a divider of vdd put it at
* 0.20 to 0.50 V, high at the fast corners and low at the slow ones (operating point, `signoff sim
* crossings/upmix.toml gm_headroom`, extracted core). xls runs at about a fifth of the switches'
* DC current density, because with the LO on the fold node rides about 0.1 V above its DC level.
xlr vlo ibp vdd vdd sg13_lv_pmos w=30u l=1u ng=6
xls vlo vlo vrk vss sg13_lv_nmos w=7u l=0.13u ng=4
xlk vrk vrk vss vss sg13_lv_nmos w=17.5u l=3u ng=5
xclo vlo vss cap_cmim w=20u l=20u
xrgi_p vlo gi_p vss rppd w=0.5u l=5.6u
xrgi_n vlo gi_n vss rppd w=0.5u l=5.6u
xrgq_p vlo gq_p vss rppd w=0.5u l=5.6u
xrgq_n vlo gq_n vss rppd w=0.5u l=5.6u

* shared LC load tuned to 5.25 GHz with the preamp input and the drawn core's wiring (about
* 20 fF differential in its C extraction), rppd sets the gain
xli vdd mix_p inductor l=2.5n
xln vdd mix_n inductor l=2.5n
xcm mix_p mix_n cap_cmim w=8.45u l=8.45u ; peak at 5.25 GHz with the extracted core, tt
xrm mix_p mix_n vss rppd w=2u l=7.5u ; 25 % above the first cut, for P1dB margin at ss_cold
.ends iq_mixer
