* ensign-upmix folded Gm stage headroom at 3.35 times the rated baseband
* Trapezoidal at reltol 1e-3 with a 5 ps step ceiling, as in the gain bench, so that the two
* read the same waveforms.
.option method=trap reltol=1e-3
.include spice/tx_top.sp
.include spice/iq_mixer.sp
.include benches/tx_drive.inc
.include benches/tx_codes.inc

.param scale=3.35
.param abb={0.063*scale} fb=50e6 tbb=0 off_i=0 off_q=0 alo=0.32 flo=5.25e9
.param code_i=32 code_q=32 det_en=0 det_gain=0 det_track=0 det_swap=0

vdd vdd 0 {vdd}

* bias block, the disabled detector's line on a diode like its own
xbias ibn_mix ibn_pre ibn_det ibp_mix ibp_dac_i ibp_dac_q ibp_det vdd 0 bias
xdn_det ibn_det ibn_det 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

xmix bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n mix_p mix_n
+ fi_p fi_n fq_p fq_n ibn_mix ibp_mix vdd 0 iq_mixer

* trim DACs at the reset codes, through the top level's buffers
xbi0 ci0 cin0 vdd 0 buf_inv
xbi1 ci1 cin1 vdd 0 buf_inv
xbi2 ci2 cin2 vdd 0 buf_inv
xbi3 ci3 cin3 vdd 0 buf_inv
xbi4 ci4 cin4 vdd 0 buf_inv
xbi5 ci5 cin5 vdd 0 buf_inv
xbq0 cq0 cqn0 vdd 0 buf_inv
xbq1 cq1 cqn1 vdd 0 buf_inv
xbq2 cq2 cqn2 vdd 0 buf_inv
xbq3 cq3 cqn3 vdd 0 buf_inv
xbq4 cq4 cqn4 vdd 0 buf_inv
xbq5 cq5 cqn5 vdd 0 buf_inv
xdaci fi_p fi_n cin0 cin1 cin2 cin3 cin4 cin5 ibp_dac_i vdd 0 trim_dac
xdacq fq_p fq_n cqn0 cqn1 cqn2 cqn3 cqn4 cqn5 ibp_dac_q vdd 0 trim_dac

* the mixer's real load: preamplifier, balun and 50 ohm
xpre mix_p mix_n drv_p drv_n ibn_pre vdd 0 preamp
xbal drv_p drv_n rf_out 0 balun
rload rf_out 0 50

* the top level's estimated wire loads on these nets
cw_mix_p mix_p 0 20f
cw_mix_n mix_n 0 20f
cw_drv_p drv_p 0 30f
cw_drv_n drv_n 0 30f
cw_fi_p fi_p 0 15f
cw_fi_n fi_n 0 15f
cw_fq_p fq_p 0 15f
cw_fq_n fq_n 0 15f

* Replicas of M1 and S1 outside the core for their Vdsat, each terminal copied from a port node
* of the core, as in the gain bench; the extraction renumbers the core's own devices
em1_d rm1_d 0 fi_p 0 1
em1_g rm1_g 0 bbi_p 0 1
em1_s rm1_s 0 xmix.si_p 0 1
xrep_m1 rm1_d rm1_g rm1_s rm1_s sg13_lv_pmos w=25u l=0.3u ng=10
esw_d rsw_d 0 mix_p 0 1
esw_g rsw_g 0 xmix.gi_p 0 1
esw_s rsw_s 0 fi_p 0 1
xrep_sw rsw_d rsw_g rsw_s 0 sg13_lv_nmos w=8u l=0.13u ng=4

.control
save v(xmix.si_p) v(xmix.si_n) v(xmix.sq_p) v(xmix.sq_n) v(fi_p) v(fi_n) v(fq_p) v(fq_n)
+ v(mix_p) v(mix_n) v(vdd) v(xmix.vlo) i(vdd)

* operating point
op
let m1_vdsat = abs(@n.xrep_m1.nsg13_lv_pmos[vdss])
let m3_vdsat = abs(@n.xmix.xti_p.nsg13_lv_pmos[vdss])
let switch_vdsat = abs(@n.xrep_sw.nsg13_lv_nmos[vdss])
let sink_vdsat = abs(@n.xmix.xsi_p.nsg13_lv_nmos[vdss])
let tail_ma = 1e3*@n.xmix.xti_p.nsg13_lv_pmos[ids]
let sink_ma = 1e3*@n.xmix.xsi_p.nsg13_lv_nmos[ids]
let replica_m1_ma = 1e3*@n.xrep_m1.nsg13_lv_pmos[ids]
* I cell's tail and sink current differences, zero but under mismatch samples
let tail_mismatch_ua = 1e6*(@n.xmix.xti_p.nsg13_lv_pmos[ids] - @n.xmix.xti_n.nsg13_lv_pmos[ids])
let sink_mismatch_ua = 1e6*(@n.xmix.xsi_p.nsg13_lv_nmos[ids] - @n.xmix.xsi_n.nsg13_lv_nmos[ids])
let source_v = v(xmix.si_p)
let fold_v = v(fi_p)
let lo_cm_v = v(xmix.vlo)
echo "tail_ma = $&tail_ma"
echo "sink_ma = $&sink_ma"
echo "replica_m1_ma = $&replica_m1_ma"
echo "tail_mismatch_ua = $&tail_mismatch_ua"
echo "sink_mismatch_ua = $&sink_mismatch_ua"
echo "source_v = $&source_v"
echo "fold_v = $&fold_v"
echo "lo_cm_v = $&lo_cm_v"
echo "m1_vdsat_v = $&m1_vdsat"
echo "m3_vdsat_v = $&m3_vdsat"
echo "switch_vdsat_v = $&switch_vdsat"
echo "sink_vdsat_v = $&sink_vdsat"
set m1_vdsat = $&m1_vdsat
set m3_vdsat = $&m3_vdsat
set switch_vdsat = $&switch_vdsat
set sink_vdsat = $&sink_vdsat

* one 50 MHz period after 10 ns of settling, as in the gain bench's sweep
tran 5p 30n 10n 5p

* I p side alone, as the gain bench reads it
let m1_ip = vecmin(v(xmix.si_p) - v(fi_p)) - $m1_vdsat
let m3_ip = vecmin(v(vdd) - v(xmix.si_p)) - $m3_vdsat
let switch_ip = vecmin(v(mix_p) - v(fi_p)) - $switch_vdsat
let sink_ip = vecmin(v(fi_p)) - $sink_vdsat
echo "m1_margin_ip_v = $&m1_ip"
echo "m3_margin_ip_v = $&m3_ip"
echo "switch_margin_ip_v = $&switch_ip"
echo "sink_margin_ip_v = $&sink_ip"

* worst of the four sides, each fold node against the output its LO_p switch drives
let m1_all = vector(4)
let m1_all[0] = vecmin(v(xmix.si_p) - v(fi_p))
let m1_all[1] = vecmin(v(xmix.si_n) - v(fi_n))
let m1_all[2] = vecmin(v(xmix.sq_p) - v(fq_p))
let m1_all[3] = vecmin(v(xmix.sq_n) - v(fq_n))
let m3_all = vector(4)
let m3_all[0] = vecmin(v(vdd) - v(xmix.si_p))
let m3_all[1] = vecmin(v(vdd) - v(xmix.si_n))
let m3_all[2] = vecmin(v(vdd) - v(xmix.sq_p))
let m3_all[3] = vecmin(v(vdd) - v(xmix.sq_n))
let sink_all = vector(4)
let sink_all[0] = vecmin(v(fi_p))
let sink_all[1] = vecmin(v(fi_n))
let sink_all[2] = vecmin(v(fq_p))
let sink_all[3] = vecmin(v(fq_n))
let switch_all = vector(4)
let switch_all[0] = vecmin(v(mix_p) - v(fi_p))
let switch_all[1] = vecmin(v(mix_n) - v(fi_n))
let switch_all[2] = vecmin(v(mix_n) - v(fq_p))
let switch_all[3] = vecmin(v(mix_p) - v(fq_n))
let m1_margin = vecmin(m1_all) - $m1_vdsat
let m3_margin = vecmin(m3_all) - $m3_vdsat
let sink_margin = vecmin(sink_all) - $sink_vdsat
let switch_margin = vecmin(switch_all) - $switch_vdsat
echo "m1_margin_v = $&m1_margin"
echo "m3_margin_v = $&m3_margin"
echo "sink_margin_v = $&sink_margin"
echo "switch_margin_v = $&switch_margin"

* supply of the whole deck, preamplifier included
meas tran idd_avg avg i(vdd) from=10n to=30n
let idd_ma = -1e3*idd_avg
echo "idd_ma = $&idd_ma"
.endc
.end
