* ensign-upmix mixer core alone: small-signal transconductance of the I Gm cell
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/inductor.sp
.include spice/bias.sp
.include spice/mixer_core.sp

.param vdd=1.2
* LO common mode as the iq_mixer divider sets it (16 : 60 of rppd), and the LO EMF peak a leg
.param vlo={vdd*60/76} alo=0.32

vdd vdd 0 {vdd}

* bias block, with the outputs that feed other blocks on diodes like theirs
xbias ibn ibn_pre ibn_det ibp ibp_dac_i ibp_dac_q ibp_det vdd 0 bias
xdb_pre ibn_pre ibn_pre 0 0 sg13_lv_nmos w=0.8u l=0.13u ng=1
xdn_det ibn_det ibn_det 0 0 sg13_lv_nmos w=3.5u l=2u ng=1
xdp_dac_i ibp_dac_i ibp_dac_i vdd vdd sg13_lv_pmos w=25u l=1u ng=5
xdp_dac_q ibp_dac_q ibp_dac_q vdd vdd sg13_lv_pmos w=25u l=1u ng=5
xdp_det ibp_det ibp_det vdd vdd sg13_lv_pmos w=25u l=1u ng=5

* tails, sinks and their references as in iq_mixer
xdn ibn ibn 0 0 sg13_lv_nmos w=3.5u l=2u ng=1
xdp ibp ibp vdd vdd sg13_lv_pmos w=25u l=1u ng=5
xti_p si_p ibp vdd vdd sg13_lv_pmos w=264u l=1u ng=53
xti_n si_n ibp vdd vdd sg13_lv_pmos w=264u l=1u ng=53
xtq_p sq_p ibp vdd vdd sg13_lv_pmos w=264u l=1u ng=53
xtq_n sq_n ibp vdd vdd sg13_lv_pmos w=264u l=1u ng=53
xsi_p fi_p ibn 0 0 sg13_lv_nmos w=60u l=2u ng=17
xsi_n fi_n ibn 0 0 sg13_lv_nmos w=60u l=2u ng=17
xsq_p fq_p ibn 0 0 sg13_lv_nmos w=60u l=2u ng=17
xsq_n fq_n ibn 0 0 sg13_lv_nmos w=60u l=2u ng=17

xcore bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n si_p si_n sq_p sq_n fi_p fi_n fq_p fq_n
+ mix_p mix_n 0 mixer_core

* shared LC load as in iq_mixer
xli vdd mix_p inductor l=2.5n
xln vdd mix_n inductor l=2.5n
xcm mix_p mix_n cap_cmim w=9.2u l=9.2u
xrm mix_p mix_n 0 rppd w=2u l=6u

* baseband from 50 ohm at the 0.2 V common mode, 1 V differential ac on I only
vbip sbip 0 dc 0.2 ac 0.5
vbin sbin 0 dc 0.2 ac 0.5 180
vbqp sbqp 0 dc 0.2
vbqn sbqn 0 dc 0.2
rbip sbip bbi_p 50
rbin sbin bbi_n 50
rbqp sbqp bbq_p 50
rbqn sbqn bbq_n 50

* LO held at its peak from 50 ohm: the I quad passes fold_p to mix_p and fold_n to mix_n, and
* the Q quad sits balanced so that its cell adds no differential current
vlip slip 0 {vlo+alo}
vlin slin 0 {vlo-alo}
vlqp slqp 0 {vlo}
vlqn slqn 0 {vlo}
rlip slip loi_p 50
rlin slin loi_n 50
rlqp slqp loq_p 50
rlqn slqn loq_n 50

.control
op
let tail_ma = 1e3*@n.xti_p.nsg13_lv_pmos[ids]
echo "tail_ma = $&tail_ma"

* at 1 MHz the coils take nearly all of the output current, and xrm the rest
ac lin 1 1e6 1e6
let gm_ms = 1e3*mag(i(l.xli.lcoil) - i(l.xln.lcoil))/mag(v(bbi_p) - v(bbi_n))
echo "gm_ms = $&gm_ms"
.endc
.end
