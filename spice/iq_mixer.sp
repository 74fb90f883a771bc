* I/Q mixer: folded Gm stage around mixer_core, shared LC load, LO coupling and bias
.subckt iq_mixer bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n mix_p mix_n
+ fi_p fi_n fq_p fq_n ibn ibp vdd vss

* bias references, 50 uA each from the bias block
xdn ibn ibn vss vss sg13_lv_nmos w=14u l=2u ng=4
xdp ibp ibp vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 ; the tails' length and finger

* PMOS tails, 0.53 mA each (10.6x). Their mismatch over the 0.59 mS of the Gm stage sets the
* offset, so they are large: 264 um2 for about 3 mV (1 sigma). Drawn 528/0.5 rather than 264/1,
* the same area, for a Vdsat of 0.15 V against 0.21 V: the source follows the input up at the
* -4 dBm drive, and the tail keeps what is left above it
xti_p si_p ibp vdd vdd sg13_lv_pmos w=528u l=0.5u ng=106
xti_n si_n ibp vdd vdd sg13_lv_pmos w=528u l=0.5u ng=106
xtq_p sq_p ibp vdd vdd sg13_lv_pmos w=528u l=0.5u ng=106
xtq_n sq_n ibp vdd vdd sg13_lv_pmos w=528u l=0.5u ng=106

* NMOS fold sinks, 0.85 mA each (17x), leaving 0.32 mA a side in the quads. Four times the
* width of the first cut, with their diode, for a Vdsat of 0.24 V at ss_hot against 0.40 V:
* there the narrow sinks left saturation first and the output P1dB missed -4 dBm
xsi_p fi_p ibn vss vss sg13_lv_nmos w=240u l=2u ng=68
xsi_n fi_n ibn vss vss sg13_lv_nmos w=240u l=2u ng=68
xsq_p fq_p ibn vss vss sg13_lv_nmos w=240u l=2u ng=68
xsq_n fq_n ibn vss vss sg13_lv_nmos w=240u l=2u ng=68

xcore bbi_p bbi_n bbq_p bbq_n gi_p gi_n gq_p gq_n si_p si_n sq_p sq_n fi_p fi_n fq_p fq_n
+ mix_p mix_n vss mixer_core

* LO coupling, 0.25 pF against about 60 fF of switch gates; 0.75 ns with the bias resistor so
* the gates settle within a few ns of the LO starting
xcli_p loi_p gi_p cap_cmim w=13u l=13u
xcli_n loi_n gi_n cap_cmim w=13u l=13u
xclq_p loq_p gq_p cap_cmim w=13u l=13u
xclq_n loq_n gq_n cap_cmim w=13u l=13u

* LO common mode 0.95 V from a divider of vdd, for 0.2 V across the fold sinks
xrlo1 vdd vlo vss rppd w=0.5u l=16u
xrlo2 vlo vss vss rppd w=0.5u l=60u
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
* 2.5 times the first cut's length, so the tank sets more of the gain after the Gm stage: at
* ss_hot (1.08 V, 85 C) the tails sit in triode and compress the stage, and the output P1dB there
* only met -4 dBm once the stage's swing at that output had come down by 3 dB
xrm mix_p mix_n vss rppd w=2u l=19u
.ends iq_mixer
