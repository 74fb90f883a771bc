* ensign-upmix gain and compression, whole transmitter, detector disabled
* Trapezoidal at reltol 1e-3 with a 5 ps step ceiling, the whole-circuit decks' setting
* (benches/txrun.py): gear at 10 ps damped the sideband by about 0.5 dB.
.option method=trap reltol=1e-3
.include spice/tx_top.sp
.include spice/iq_mixer.sp
.include benches/tx_drive.inc
.include benches/tx_codes.inc

.param abb=0.063 fb=10e6 tbb=0 off_i=0 off_q=0 alo=0.32 flo=5.25e9
.param code_i=32 code_q=32 det_en=0 det_gain=0 det_track=0 det_swap=0

vdd vdd 0 {vdd}
xdut bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n rf_out
+ ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ den dgn dtr dsw dck cmp_lower vdd 0 tx_top
xlow cmp_lower low_n vdd 0 buf_inv
rload rf_out 0 50

* Replicas of M1 (I Gm cell, p side) and switch S1 (I quad) outside the core, for their Vdsat:
* each terminal is copied from the core's port node, so they carry the core devices' bias
* without loading it, and the probe survives the core's extraction, which renumbers its devices
em1_d rm1_d 0 xdut.fi_p 0 1
em1_g rm1_g 0 bbi_p 0 1
em1_s rm1_s 0 xdut.xmix.si_p 0 1
xrep_m1 rm1_d rm1_g rm1_s rm1_s sg13_lv_pmos w=25u l=0.3u ng=10
esw_d rsw_d 0 xdut.mix_p 0 1
esw_g rsw_g 0 xdut.xmix.gi_p 0 1
esw_s rsw_s 0 xdut.fi_p 0 1
xrep_sw rsw_d rsw_g rsw_s 0 sg13_lv_nmos w=8u l=0.13u ng=4

.control
set wr_singlescale
set wr_vecnames
save v(rf_out) v(xdut.drv_p) v(xdut.drv_n) v(xdut.xmix.si_p) v(xdut.fi_p) v(xdut.mix_p) v(xdut.xmix.gi_p) i(vdd)

* operating point
op
let stage2_ma = 1e3*@n.xdut.xpre.xm2_p.nsg13_lv_nmos[ids]
echo "stage2_ma = $&stage2_ma"
let m1_vdsat = @n.xrep_m1.nsg13_lv_pmos[vdss]
let m3_vdsat = @n.xdut.xmix.xti_p.nsg13_lv_pmos[vdss]
let sw_vdsat = @n.xrep_sw.nsg13_lv_nmos[vdss]
let sink_vdsat = @n.xdut.xmix.xsi_p.nsg13_lv_nmos[vdss]
* the replicas' currents against the core's, whose tails feed it: a check that the copy took
let m1_id_ma = 1e3*@n.xrep_m1.nsg13_lv_pmos[ids]
let tail_id_ma = 1e3*@n.xdut.xmix.xti_p.nsg13_lv_pmos[ids]
echo "replica_m1_ma = $&m1_id_ma"
echo "tail_ma = $&tail_id_ma"
echo "m1_vdsat_v = $&m1_vdsat"
echo "m3_vdsat_v = $&m3_vdsat"
echo "switch_vdsat_v = $&sw_vdsat"
echo "sink_vdsat_v = $&sink_vdsat"

* rated input, one baseband period after 15 ns of settling
tran 5p 115n 0 5p
wrdata rated.txt v(rf_out)

* compression sweep with a 50 MHz tone, one period after 10 ns of settling. The output P1dB is
* referred to the lowest drive, a quarter of the rated one, so it must stay linear
alterparam fb=50e6
foreach scale 0.25 1 2 3 4 5
  alterparam abb = {0.063*$scale}
  reset
  tran 5p 30n 0 5p
  wrdata sweep$scale v(rf_out) v(vdd) v(xdut.xmix.si_p) v(xdut.fi_p) v(xdut.mix_p) v(xdut.drv_p)
end
.endc
.end
