* LO-leakage detector, enabled only during calibration
.subckt detector tap_p tap_n det_en det_gain det_track det_swap cmp_clk cmp_lower ib ibp vdd vss

* gate bias for both gain stages
xdib ib ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; 50 uA, mirrored into both stages
xcib ib vss cap_cmim w=26u l=26u ; 1 pF, keeps RF off the line both stages share

* cascode gates
* Each stage's cascode gates get their own line, filtered from det_en. On the bare enable
* line (a minimum inverter) the common mode of both stages closed a loop through the
* cascodes' Cgd and oscillated near 6 GHz.
xrk1 det_en kg1 vss rppd w=1u l=8u ; 2 kohm, 4 ns with the cap
xck1 kg1 vss cap_cmim w=36u l=36u ; 2 pF, 13 ohm at 6 GHz
xrk2 det_en kg2 vss rppd w=1u l=8u
xck2 kg2 vss cap_cmim w=36u l=36u

* stage 1
* The input gates stay biased from ib when det_en is low, and the cascodes then cut
* the drains off, so M1 sits in deep triode. L = 0.25 um makes that channel charge match
* the enabled Cgs plus cascode Miller, and the tap sees the same load in both states.
xca_p tap_p g1_p cap_cmim w=3.5u l=3.5u ; 19 fF, tap load under 15 fF in series with the gate
xca_n tap_n g1_n cap_cmim w=3.5u l=3.5u
xra_p ib g1_p vss rppd w=0.5u l=40u ; 21 kohm, far above the gate reactance
xra_n ib g1_n vss rppd w=0.5u l=40u
xm1_p k1_p g1_p vss vss sg13_lv_nmos w=11u l=0.25u ng=4 ; 0.8 mA a side
xm1_n k1_n g1_n vss vss sg13_lv_nmos w=11u l=0.25u ng=4
xk1_p d1_p kg1 k1_p vss sg13_lv_nmos w=16u l=0.13u ng=4 ; cascode, also the enable
xk1_n d1_n kg1 k1_n vss sg13_lv_nmos w=16u l=0.13u ng=4
xl1_p vdd d1_p inductor l=12n ; Q = 10, about 4 kohm parallel at 5.25 GHz
xl1_n vdd d1_n inductor l=12n
* tuning, split in two of twice the value so that the common mode sees a low-Q load
xc1p d1_p cm1 cap_cmim w=4.17u l=4.17u ; with xc1n, tunes stage 1 to 5.25 GHz
xc1n d1_n cm1 cap_cmim w=4.17u l=4.17u
xrcm1 cm1 vss vss rppd w=1u l=1.8u ; 500 ohm, half the split capacitor's reactance at 6 GHz

* gain step
xgs d1_p det_gain gain_mid vdd sg13_lv_pmos w=4u l=0.13u ng=2 ; on in low gain, its Ron is part of the shunt
xrg gain_mid d1_n vss rppd w=1u l=3.2u ; 0.9 kohm across stage 1 for 14 dB

* stage 2
xcb_p d1_p g2_p cap_cmim w=10u l=10u ; 150 fF, 0.85 of the swing reaches the gate
xcb_n d1_n g2_n cap_cmim w=10u l=10u
xrb_p ib g2_p vss rppd w=0.5u l=40u
xrb_n ib g2_n vss rppd w=0.5u l=40u
xm2_p k2_p g2_p vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; 0.9 mA a side
xm2_n k2_n g2_n vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xk2_p d2_p kg2 k2_p vss sg13_lv_nmos w=16u l=0.13u ng=4 ; cascode, keeps the two tuned stages stable
xk2_n d2_n kg2 k2_n vss sg13_lv_nmos w=16u l=0.13u ng=4
xl2_p vdd d2_p inductor l=12n
xl2_n vdd d2_n inductor l=12n
xc2p d2_p cm2 cap_cmim w=3.54u l=3.54u ; with xc2n, tunes stage 2 with the square-law gates
xc2n d2_n cm2 cap_cmim w=3.54u l=3.54u
xrcm2 cm2 vss vss rppd w=1u l=1.8u

* square law
* Biased near weak inversion, so the exponential small-signal law hands over to the
* square law of a large swing and the output stays close to linear in power up to 10 LSB.
xdsq bias_sq bias_sq vdd vdd sg13_lv_pmos w=50u l=0.2u ng=10 ; 11 uA, sets the cells' current density
xrsq bias_sq bias_en vss rppd w=0.5u l=150u ; 78 kohm
xens bias_en det_en vss vss sg13_lv_nmos w=8u l=0.13u ng=1 ; cuts the bias branch, follower and preamp tail
xcc_p d2_p sq_p cap_cmim w=13u l=13u ; 250 fF against the 40 fF gate
xcc_n d2_n sq_n cap_cmim w=13u l=13u
xrc_p bias_sq sq_p vss rppd w=0.5u l=40u
xrc_n bias_sq sq_n vss rppd w=0.5u l=40u
xsq_p live sq_p vdd vdd sg13_lv_pmos w=30u l=0.2u ng=6 ; 9 uA quiescent, 65 uA at 10 LSB
xsq_n live sq_n vdd vdd sg13_lv_pmos w=30u l=0.2u ng=6
xrl live vss vss rppd w=2u l=33u ; 4.3 kohm, 6 mV per LSB squared
xcf live vss cap_cmim w=28u l=28u ; 1.2 pF, 5 ns with the load

* follower
* Its drain returns through the enable switch, so it draws nothing while det_en is low. The
* load is a PMOS mirror of the bias block's sinking output: from the NMOS line ib its current
* collapsed at 1.08 V and -20 C, and the held node no longer settled within the track.
xdpb pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; 50 uA from the bias block
xpsw pb det_en ibp vss sg13_lv_nmos w=2u l=0.13u ng=1 ; no diode current while disabled
xcpb pb vdd cap_cmim w=14u l=14u
xfs follow pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ; 100 uA, settles the hold caps within 2 ns
xsf bias_en live follow follow sg13_lv_pmos w=80u l=0.2u ng=16 ; own well, weak inversion, gain 0.94

* held sample
* The NMOS gate edge is slowed and that half is the wider one, so the net charge
* left on the hold cap is negative, which reads as less leakage. Both halves have three
* fingers: at 1.08 V and -20 C the held node sits near 0.6 V, where the NMOS half is off and
* the PMOS half has little overdrive, and with one finger each the held sample ended a
* 40 ns track about 40 mV above a kept trial's level, so the next trial, worse by 50 mV, read
* lower (function bench at ss_cold).
xtki track_b det_track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; plain inverter
xtkn track_b det_track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrtd det_track track_d vss rppd w=0.5u l=40u ; 0.3 ns with the cap below
xctd track_d vss cap_cmim w=3u l=3u
xtp follow track_b held vdd sg13_lv_pmos w=6u l=0.13u ng=3 ; passes the top of the range
xtn follow track_d held vss sg13_lv_nmos w=6.6u l=0.13u ng=3 ; passes the bottom
xch held vss cap_cmim w=26u l=26u ; 1 pF

* preamplifier
* The live side gets the same 1 pF behind a resistor, so the comparator's kickback
* reaches both gates alike. Both gates are wired for good, so the held node never
* shares charge with a swapped input.
xrla follow live_in vss rppd w=0.5u l=6u ; 3.2 kohm
xcla live_in vss cap_cmim w=26u l=26u
xpt pre_tail ib bias_en vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ; 29 uA
xpa pre_a live_in pre_tail vss sg13_lv_nmos w=96u l=1.2u ng=12 ; 0.5 mV pair Vt sigma, weak inversion
xpb pre_b held pre_tail vss sg13_lv_nmos w=96u l=1.2u ng=12
xroa vdd pre_a vss rppd w=2u l=150u ; 20 kohm, gain near 8, wide against mismatch
xrob vdd pre_b vss rppd w=2u l=150u
xcoa pre_a vss cap_cmim w=14u l=14u ; 300 fF soaks up the kickback
xcob pre_b vss cap_cmim w=14u l=14u
xcna pre_a held cap_cmim w=5.2u l=5.2u ; cancels the Cgd pull of pre_b on the held gate
xcnb pre_b live_in cap_cmim w=5.2u l=5.2u

* swap
* Gates and drains of the StrongARM input pair are both exchanged, so the output
* sense is unchanged and only the pair's offset changes sign.
xswp swap_b det_swap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; plain inverter
xswn swap_b det_swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xga1 pre_a det_swap sa_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; PMOS passes the 0.9 V preamp outputs
xgb1 pre_b det_swap sa_b vdd sg13_lv_pmos w=2u l=0.13u ng=1
xga2 pre_a swap_b sa_b vdd sg13_lv_pmos w=2u l=0.13u ng=1
xgb2 pre_b swap_b sa_a vdd sg13_lv_pmos w=2u l=0.13u ng=1

* StrongARM
xst sa_tail cmp_clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; decides within 1 ns
xia drain_a sa_a sa_tail vss sg13_lv_nmos w=8u l=1u ng=2 ; 2 mV pair sigma, divided by the preamp
xib drain_b sa_b sa_tail vss sg13_lv_nmos w=8u l=1u ng=2
xda1 drain_a swap_b p vss sg13_lv_nmos w=2u l=0.13u ng=1 ; low Ron in the discharge path
xdb1 drain_b swap_b q vss sg13_lv_nmos w=2u l=0.13u ng=1
xda2 drain_a det_swap q vss sg13_lv_nmos w=2u l=0.13u ng=1
xdb2 drain_b det_swap p vss sg13_lv_nmos w=2u l=0.13u ng=1
xna out_a out_b p vss sg13_lv_nmos w=2u l=0.5u ng=1 ; long latch devices, their offset is not swapped
xnb out_b out_a q vss sg13_lv_nmos w=2u l=0.5u ng=1
xla out_a out_b vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ; matched to the NMOS half
xlb out_b out_a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xza out_a cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; reset within the low phase
xzb out_b cmp_clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* output latch
xset cmp_lower out_a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; overrides the weak latch
xrst lower_b out_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xqp cmp_lower lower_b vdd vdd sg13_lv_pmos w=0.2u l=1u ng=1 ; weak, holds between strobes
xqn cmp_lower lower_b vss vss sg13_lv_nmos w=0.2u l=1u ng=1
xbp lower_b cmp_lower vdd vdd sg13_lv_pmos w=0.2u l=1u ng=1
xbn lower_b cmp_lower vss vss sg13_lv_nmos w=0.2u l=1u ng=1
.ends detector
