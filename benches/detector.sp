* ensign-upmix LO-leakage detector, block bench
* Trapezoidal at reltol 1e-3, as the whole-circuit decks (benches/txrun.py), with the 5 ps step
* ceiling below.
.option method=trap reltol=1e-3
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/tx_top.sp
.include spice/bias.sp
.include spice/preamp.sp
.include spice/balun.sp
.include spice/detector.sp

.param vdd=1.2
* det_en is held at en_level times vdd
.param en_level=1
* source volts per volt of carrier at the tap, set from the ac run before the transient
.param drive=1 cm_drive=1
.param dm_ac=1 cm_ac=0

vdd vdd 0 {vdd}
* ammeter for the detector's own supply pin
vpin vdd vdd_det 0

* bias, the outputs of other blocks on their own diodes
xbias ibn_mix ibn_pre ibn_det ibp_mix ibp_dac_i ibp_dac_q ibp_det vdd 0 bias
xdn_mix ibn_mix ibn_mix 0 0 sg13_lv_nmos w=14u l=2u ng=4
xdp_mix ibp_mix ibp_mix vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10
xdp_dac_i ibp_dac_i ibp_dac_i vdd vdd sg13_lv_pmos w=200u l=2u ng=40
xdp_dac_q ibp_dac_q ibp_dac_q vdd vdd sg13_lv_pmos w=200u l=2u ng=40
vib ibn_det ib 0
vibp ibp ibp_det 0

* carrier amplitude at the tap in mV peak differential (1 mV is taken as 1 LSB)
* steps in high gain to 270 ns and in low gain to 510 ns, then the trials, then from
* 1425 ns a track from far above and a common-mode burst, both in high gain
vamp amp 0 pwl(0 0 30n 0 30.5n 1 60n 1 60.5n 1.4 90n 1.4 90.5n 2 120n 2
+ 120.5n 5 150n 5 150.5n 8.5 180n 8.5 180.5n 10 210n 10 210.5n 11.5 240n 11.5
+ 240.5n 13 270n 13 270.5n 0 360n 0 360.5n 10 390n 10 390.5n 30 420n 30
+ 420.5n 50 450n 50 450.5n 57.5 480n 57.5 480.5n 65 510n 65 510.5n 1 615n 1
+ 615.5n 1.4 730n 1.4 730.5n 0 995n 0 995.5n 10 1100n 10 1100.5n 9.9499 1215n 9.9499
+ 1215.5n 50 1320n 50 1320.5n 49.749 1425n 49.749 1425.5n 0)

* preamplifier drive, 50 ohm a side
* The preamp input sees this source and not the mixer's shared LC load, which changes
* only the drive needed, and that is scaled from the ac gain below.
bsrc_p carrier_p 0 v = 0.5e-3*drive*v(amp)*sin(2*pi*5.25e9*time)
bsrc_n carrier_n 0 v = -0.5e-3*drive*v(amp)*sin(2*pi*5.25e9*time)
vsrc_p source_p carrier_p dc {vdd} ac {0.5*dm_ac}
vsrc_n source_n carrier_n dc {vdd} ac {-0.5*dm_ac}
rsrc_p source_p mix_p 50
rsrc_n source_n mix_n 50

* common-mode burst at the tap, in mV peak
vcm_amp cm_amp 0 pwl(0 0 1495n 0 1495.5n 5)
bcm cm_carrier 0 v = 1e-3*cm_drive*v(cm_amp)*sin(2*pi*5.25e9*time)
vcm cm_source cm_carrier dc 0 ac {cm_ac}
rcm cm_source cm_node 50
* 6 fF a side, which the preamp also sees during the differential steps
xcj_p cm_node drv_p cap_cmim w=2u l=2u
xcj_n cm_node drv_n cap_cmim w=2u l=2u

* preamplifier and balun as in tx_top
xpre mix_p mix_n drv_p drv_n ibn_pre vdd 0 preamp
xbal drv_p drv_n rf_out 0 balun
rload rf_out 0 50
cw_mix_p mix_p 0 20f
cw_mix_n mix_n 0 20f
cw_drv_p drv_p 0 30f
cw_drv_n drv_n 0 30f

* tap ammeters
vtap_p drv_p tap_p 0
vtap_n drv_n tap_n 0

* controls from 50 ohm, 0.5 ns edges
ven en_src 0 {en_level*vdd}
vgain gain_src 0 pwl(0 {vdd} 270n {vdd} 270.5n 0 510n 0 510.5n {vdd} 1215n {vdd} 1215.5n 0
+ 1425n 0 1425.5n {vdd})
vtrack track_src 0 pwl(0 0 565n 0 565.5n {vdd} 600n {vdd} 600.5n 0 830n 0 830.5n {vdd} 865n {vdd}
+ 865.5n 0 1050n 0 1050.5n {vdd} 1085n {vdd} 1085.5n 0 1270n 0 1270.5n {vdd} 1305n {vdd}
+ 1305.5n 0 1455n 0 1455.5n {vdd} 1490n {vdd} 1490.5n 0)
vswap swap_src 0 pwl(0 0 685n 0 685.5n {vdd} 715n {vdd} 715.5n 0 800n 0 800.5n {vdd} 830n {vdd}
+ 830.5n 0 950n 0 950.5n {vdd} 980n {vdd} 980.5n 0 1170n 0 1170.5n {vdd} 1200n {vdd}
+ 1200.5n 0 1390n 0 1390.5n {vdd} 1420n {vdd} 1420.5n 0)
vclk clk_src 0 pwl(0 0 670n 0 670.5n {vdd} 685n {vdd} 685.5n 0 700n 0 700.5n {vdd} 715n {vdd}
+ 715.5n 0 785n 0 785.5n {vdd} 800n {vdd} 800.5n 0 815n 0 815.5n {vdd} 830n {vdd}
+ 830.5n 0 935n 0 935.5n {vdd} 950n {vdd} 950.5n 0 965n 0 965.5n {vdd} 980n {vdd}
+ 980.5n 0 1155n 0 1155.5n {vdd} 1170n {vdd} 1170.5n 0 1185n 0 1185.5n {vdd} 1200n {vdd}
+ 1200.5n 0 1375n 0 1375.5n {vdd} 1390n {vdd} 1390.5n 0 1405n 0 1405.5n {vdd} 1420n {vdd}
+ 1420.5n 0)
ren en_src det_en 50
rgain gain_src det_gain 50
rtrack track_src det_track 50
rswap swap_src det_swap 50
rclk clk_src cmp_clk 50

* control buffers as in tx_top
xbe1 det_en en_n vdd 0 buf_inv
xbe2 en_n en_b vdd 0 buf_inv
xbg1 det_gain gain_n vdd 0 buf_inv
xbg2 gain_n gain_b vdd 0 buf_inv
xbt1 det_track track_n vdd 0 buf_inv
xbt2 track_n track_b vdd 0 buf_inv
xbs1 det_swap swap_n vdd 0 buf_inv
xbs2 swap_n swap_b vdd 0 buf_inv
xbc1 cmp_clk clk_n vdd 0 buf_inv
xbc2 clk_n clk_b vdd 0 buf_inv

xdut tap_p tap_n en_b gain_b track_b swap_b clk_b lower ib ibp vdd_det 0 detector

* output buffers and the next stage
xbo1 lower lower_n vdd 0 buf_inv
xbo2 lower_n cmp_lower vdd 0 buf_inv
xnext cmp_lower next_b vdd 0 buf_inv

* a DC solution has the output latch balanced midway, so start it set
.nodeset v(lower)=0 v(xdut.lower_b)={vdd} v(lower_n)={vdd} v(cmp_lower)=0

.control
* tap input capacitance and preamp gain, enabled
alterparam en_level=1
reset
op
let ib_det = 1e6*i(vib)
let ibp_det = 1e6*i(vibp)
echo "ib_det_ua = $&ib_det"
echo "ibp_det_ua = $&ibp_det"
ac lin 1 5.25e9 5.25e9
let yin = (i(vtap_p) - i(vtap_n))/(v(tap_p) - v(tap_n))
let cap_en = 1e15*imag(yin)/(2*pi*5.25e9)
echo "tap_cap_en_ff = $&cap_en"
let tap_per_source = abs(v(drv_p) - v(drv_n))
let preamp_gain = abs((v(drv_p) - v(drv_n))/(v(mix_p) - v(mix_n)))
let preamp_gain_db = db(preamp_gain)
let drive_scale = 1/tap_per_source
echo "preamp_gain_db = $&preamp_gain_db"
echo "drive_per_tap = $&drive_scale"
* vectors stay with their own plot, so the scales are carried in variables
set drive_value = $&drive_scale

* common-mode injection, enabled
alterparam dm_ac=0
alterparam cm_ac=1
reset
ac lin 1 5.25e9 5.25e9
let cm_scale = 1/abs((v(drv_p) + v(drv_n))/2)
echo "cm_drive_per_tap = $&cm_scale"
set cm_drive_value = $&cm_scale

* tap input capacitance, disabled
alterparam en_level=0
alterparam dm_ac=1
alterparam cm_ac=0
reset
op
ac lin 1 5.25e9 5.25e9
let yin = (i(vtap_p) - i(vtap_n))/(v(tap_p) - v(tap_n))
let cap_dis = 1e15*imag(yin)/(2*pi*5.25e9)
echo "tap_cap_dis_ff = $&cap_dis"

* disabled supply, from an operating point with the output latch set by .nodeset
save i(vpin)
tran 1n 100n
meas tran pin_dis avg i(vpin) from=50n to=100n
let idd_dis = 1e6*pin_dis
echo "idd_dis_ua = $&idd_dis"

* enabled: level sweeps in both gains, trials as the FSM runs them, far tracks, common mode
alterparam en_level=1
alterparam drive=$drive_value
alterparam cm_drive=$cm_drive_value
reset
save i(vpin) v(xdut.live) v(xdut.held) v(xdut.follow) v(xdut.live_in) v(cmp_lower) v(drv_p) v(drv_n)
* The 5 ps step ceiling, since gear at 10 ps damped the carrier's power by a third.
tran 5p 1530n 0 5p
meas tran pin_en avg i(vpin) from=0 to=1425n
let idd_en = 1e3*pin_en
echo "idd_en_ma = $&idd_en"

* carrier at the tap
let tap = v(drv_p) - v(drv_n)
meas tran tap_pp_5mv pp tap from=144n to=150n
meas tran tap_pp_65mv pp tap from=504n to=510n
let tap_5mv = 1e3*tap_pp_5mv/2
let tap_65mv = 1e3*tap_pp_65mv/2
echo "tap_5mv_mv = $&tap_5mv"
echo "tap_65mv_mv = $&tap_65mv"

* square-law output at the end of each step
meas tran level_hi_0mv avg v(xdut.live) from=24n to=30n
meas tran level_hi_1mv avg v(xdut.live) from=54n to=60n
meas tran level_hi_1p4mv avg v(xdut.live) from=84n to=90n
meas tran level_hi_2mv avg v(xdut.live) from=114n to=120n
meas tran level_hi_5mv avg v(xdut.live) from=144n to=150n
meas tran level_hi_8p5mv avg v(xdut.live) from=174n to=180n
meas tran level_hi_10mv avg v(xdut.live) from=204n to=210n
meas tran level_hi_11p5mv avg v(xdut.live) from=234n to=240n
meas tran level_hi_13mv avg v(xdut.live) from=264n to=270n
meas tran level_lo_0mv avg v(xdut.live) from=354n to=360n
meas tran level_lo_10mv avg v(xdut.live) from=384n to=390n
meas tran level_lo_30mv avg v(xdut.live) from=414n to=420n
meas tran level_lo_50mv avg v(xdut.live) from=444n to=450n
meas tran level_lo_57p5mv avg v(xdut.live) from=474n to=480n
meas tran level_lo_65mv avg v(xdut.live) from=504n to=510n

* trials: cmp_lower 15 ns after each strobe rises
meas tran lower_a_swap0 find v(cmp_lower) at=685n
meas tran lower_a_swap1 find v(cmp_lower) at=715n
meas tran lower_b_swap0 find v(cmp_lower) at=800n
meas tran lower_b_swap1 find v(cmp_lower) at=830n
meas tran lower_d_swap0 find v(cmp_lower) at=950n
meas tran lower_d_swap1 find v(cmp_lower) at=980n
meas tran lower_e_swap0 find v(cmp_lower) at=1170n
meas tran lower_e_swap1 find v(cmp_lower) at=1200n
meas tran lower_g_swap0 find v(cmp_lower) at=1390n
meas tran lower_g_swap1 find v(cmp_lower) at=1420n

* hold quality around the track that ends at 865 ns, droop scaled to 200 ns
let gap = v(xdut.held) - v(xdut.follow)
meas tran gap_in find gap at=864n
meas tran gap_out find gap at=870n
meas tran held_start find v(xdut.held) at=870n
meas tran held_end find v(xdut.held) at=934n
let pedestal = 1e3*(gap_out - gap_in)
let droop = 1e3*(held_end - held_start)*200/64
echo "pedestal_mv = $&pedestal"
echo "droop_mv = $&droop"

* comparator input against the level step, from the track at 1 mV to trial b
let input = v(xdut.live_in) - v(xdut.held)
meas tran input_track find input at=605n
meas tran input_b find input at=784n
meas tran live_track find v(xdut.live) at=599n
meas tran live_b find v(xdut.live) at=784n
let step_b = 1e3*(live_b - live_track)
let input_b_mv = 1e3*(input_b - input_track)
echo "trial_b_level_step_mv = $&step_b"
echo "trial_b_input_mv = $&input_b_mv"

* tracks from far levels: held at zero against live at 10 mV (ends 1085 ns), then held
* from 50 mV in low gain against live at zero in high gain (ends 1490 ns)
meas tran start_lo find gap at=1049n
meas tran gap_lo find gap at=1084.5n
meas tran start_hi find gap at=1454n
meas tran gap_hi find gap at=1489.5n
let track_start_hi = 1e3*start_hi
let track_start_lo = 1e3*start_lo
let held_error_hi = 1e3*gap_hi
let held_error_lo = 1e3*gap_lo
echo "track_start_hi_mv = $&track_start_hi"
echo "track_start_lo_mv = $&track_start_lo"
echo "held_error_hi_mv = $&held_error_hi"
echo "held_error_lo_mv = $&held_error_lo"

* common mode against the same differential carrier
meas tran level_cm_0mv avg v(xdut.live) from=1484n to=1490n
meas tran level_cm_5mv avg v(xdut.live) from=1524n to=1530n
let tap_cm = (v(drv_p) + v(drv_n))/2
meas tran tap_cm_pp pp tap_cm from=1524n to=1530n
meas tran tap_dm_pp pp tap from=1524n to=1530n
let cm_step = 1e3*(level_cm_5mv - level_cm_0mv)
let cm_tap = 1e3*tap_cm_pp/2
let cm_tap_dm = 1e3*tap_dm_pp/2
echo "cm_level_step_mv = $&cm_step"
echo "cm_tap_mv = $&cm_tap"
echo "cm_tap_differential_mv = $&cm_tap_dm"
.endc
.end
