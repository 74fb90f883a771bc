* ensign-upmix mixer core alone: small-signal transconductance of the I Gm cell
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/inductor.sp
.include spice/bias.sp
.include spice/iq_mixer.sp

.param vdd=1.2
.param hold=86u

vdd vdd 0 {vdd}

* bias block, with the outputs that feed other blocks on diodes like theirs
xbias ibn ibn_pre ibn_det ibp ibp_dac_i ibp_dac_q ibp_det vdd 0 bias
xdb_pre ibn_pre ibn_pre 0 0 sg13_lv_nmos w=12u l=0.13u ng=3
xdn_det ibn_det ibn_det 0 0 sg13_lv_nmos w=3.5u l=2u ng=1
xdp_dac_i ibp_dac_i ibp_dac_i vdd vdd sg13_lv_pmos w=200u l=2u ng=40
xdp_dac_q ibp_dac_q ibp_dac_q vdd vdd sg13_lv_pmos w=200u l=2u ng=40
xdp_det ibp_det ibp_det vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* the core inside its own iq_mixer: tails, fold sinks, LO bias and the shared LC load
xmix bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n mix_p mix_n
+ fi_p fi_n fq_p fq_n ibn ibp vdd 0 iq_mixer

* baseband from 50 ohm at the 0.2 V common mode, 1 V differential ac on I only
vbip sbip 0 dc 0.2 ac 0.5
vbin sbin 0 dc 0.2 ac 0.5 180
vbqp sbqp 0 dc 0.2
vbqn sbqn 0 dc 0.2
rbip sbip bbi_p 50
rbin sbin bbi_n 50
rbqp sbqp bbq_p 50
rbqn sbqn bbq_n 50

* LO quiet from 50 ohm, and held by a DC current through each I gate's bias resistor: 86 uA
* gives 0.51 V between the gates at tt, about the LO's peak there. The I quad passes fold_p to
* mix_p and fold_n to mix_n, and the Q quad sits balanced so that its cell adds no differential
* current. The coupling capacitors keep a DC source at the LO pins from reaching the gates.
rlip loi_p 0 50
rlin loi_n 0 50
rlqp loq_p 0 50
rlqn loq_n 0 50
ihold_p 0 xmix.gi_p dc {hold}
ihold_n xmix.gi_n 0 dc {hold}

.control
op
let tail_ma = 1e3*@n.xmix.xti_p.nsg13_lv_pmos[ids]
echo "tail_ma = $&tail_ma"
let gate_hold_v = v(xmix.gi_p) - v(xmix.gi_n)
echo "gate_hold_v = $&gate_hold_v"

* at 1 MHz the coils take nearly all of the output current, and xrm the rest
ac lin 1 1e6 1e6
let gm_ms = 1e3*mag(i(l.xmix.xli.lcoil) - i(l.xmix.xln.lcoil))/mag(v(bbi_p) - v(bbi_n))
echo "gm_ms = $&gm_ms"
.endc
.end
