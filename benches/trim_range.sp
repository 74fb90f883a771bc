* ensign-upmix trim DAC range and LSB, referred to the input by the I Gm cell's own gm
.include spice/tx_top.sp
.include spice/iq_mixer.sp

.param vdd=1.2
.param hold=86u
.param code=32
.func bit(c, k) {floor(c/2**k) - 2*floor(c/2**(k+1))}

vdd vdd 0 {vdd}

* bias block; the outputs with no block here end on diodes like their loads'
xbias ibn ibn_pre ibn_det ibp ibp_dac_i ibp_dac_q ibp_det vdd 0 bias
xdb_pre ibn_pre ibn_pre 0 0 sg13_lv_nmos w=12u l=0.13u ng=3
xdn_det ibn_det ibn_det 0 0 sg13_lv_nmos w=3.5u l=2u ng=1
xdp_dac_q ibp_dac_q ibp_dac_q vdd vdd sg13_lv_pmos w=200u l=2u ng=40
xdp_det ibp_det ibp_det vdd vdd sg13_lv_pmos w=8u l=1u ng=2

xmix bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n mix_p mix_n
+ fi_p fi_n fq_p fq_n ibn ibp vdd 0 iq_mixer

* I trim DAC, its code through the top level's buffers
vc0 sc0 0 {vdd*bit(code, 0)}
vc1 sc1 0 {vdd*bit(code, 1)}
vc2 sc2 0 {vdd*bit(code, 2)}
vc3 sc3 0 {vdd*bit(code, 3)}
vc4 sc4 0 {vdd*bit(code, 4)}
vc5 sc5 0 {vdd*bit(code, 5)}
rc0 sc0 c0 50
rc1 sc1 c1 50
rc2 sc2 c2 50
rc3 sc3 c3 50
rc4 sc4 c4 50
rc5 sc5 c5 50
xb0 c0 cn0 vdd 0 buf_inv
xb1 c1 cn1 vdd 0 buf_inv
xb2 c2 cn2 vdd 0 buf_inv
xb3 c3 cn3 vdd 0 buf_inv
xb4 c4 cn4 vdd 0 buf_inv
xb5 c5 cn5 vdd 0 buf_inv
xdac fi_p fi_n cn0 cn1 cn2 cn3 cn4 cn5 ibp_dac_i vdd 0 trim_dac

* baseband from 50 ohm at the 0.2 V common mode, 1 V differential ac on I for the gm
vbip sbip 0 dc 0.2 ac 0.5
vbin sbin 0 dc 0.2 ac 0.5 180
vbqp sbqp 0 dc 0.2
vbqn sbqn 0 dc 0.2
rbip sbip bbi_p 50
rbin sbin bbi_n 50
rbqp sbqp bbq_p 50
rbqn sbqn bbq_n 50

* LO quiet from 50 ohm and held as in the Gm cell's own bench, so that the I quad passes fold_p
* to mix_p and fold_n to mix_n while the Q quad stays balanced
rlip loi_p 0 50
rlin loi_n 0 50
rlqp loq_p 0 50
rlqn loq_n 0 50
ihold_p 0 xmix.gi_p dc {hold}
ihold_n xmix.gi_n 0 dc {hold}

.control
* gm at code 32, kept with the currents in the constants plot at full precision
ac lin 1 1e6 1e6
let gm = mag(i(l.xmix.xli.lcoil) - i(l.xmix.xln.lcoil))/mag(v(bbi_p) - v(bbi_n))
set this = $curplot
setplot const
let gm_s = {$this}.gm
let gm_ms = 1e3*gm_s
echo "gm_ms = $&gm_ms"

* output current at each code; the DAC's current and the gm both reach the fold nodes, so the
* quad's and the load's share of the current divides out
foreach c 32 0 31 33 63
  alterparam code = $c
  reset
  op
  let iout = i(l.xmix.xli.lcoil) - i(l.xmix.xln.lcoil)
  let supply = -i(vdd)
  set this = $curplot
  setplot const
  let i_$c = {$this}.iout
  let supply_$c = {$this}.supply
end
let iout_ua_0 = 1e6*i_0
let iout_ua_32 = 1e6*i_32
let iout_ua_63 = 1e6*i_63
let supply_ma = 1e3*supply_32
echo "iout_ua_0 = $&iout_ua_0"
echo "iout_ua_32 = $&iout_ua_32"
echo "iout_ua_63 = $&iout_ua_63"
echo "supply_ma = $&supply_ma"

* input-referred figures, each step signed along the full range so a reversal reads negative
let sense = (i_63 - i_0)/abs(i_63 - i_0)
let end_low_mv = 1e3*abs(i_0 - i_32)/gm_s
let end_high_mv = 1e3*abs(i_63 - i_32)/gm_s
let range_mv = (end_low_mv + end_high_mv - abs(end_low_mv - end_high_mv))/2
let lsb_mv = 1e3*sense*(i_63 - i_0)/(63*gm_s)
let step_31_mv = 1e3*sense*(i_32 - i_31)/gm_s
let step_32_mv = 1e3*sense*(i_33 - i_32)/gm_s
echo "end_low_mv = $&end_low_mv"
echo "end_high_mv = $&end_high_mv"
echo "range_mv = $&range_mv"
echo "lsb_mv = $&lsb_mv"
echo "step_31_mv = $&step_31_mv"
echo "step_32_mv = $&step_32_mv"
.endc
.end
