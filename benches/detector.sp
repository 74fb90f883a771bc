* ensign-upmix LO-leakage detector, block bench
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/inductor.sp
.include ../spice/detector.sp
.option method=gear reltol=1e-4 num_threads=1

.param vdd=1.2
* det_en is held at en_level times vdd
.param en_level=1

vdd vdd 0 {vdd}
* ammeter for the detector's own supply pin
vpin vdd vdd_det 0

* Bench stand-in for the bias block: a PMOS mirror of a 50 uA reference set by rppd, feeding ib
xbref bref bref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xbres bref 0 0 rppd w=1u l=35u
xbout ib bref vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* tap drive, a sine on vdd through 50 ohm, amplitude in mV peak differential (1 mV is taken as 1 LSB)
* steps in high gain to 270 ns and in low gain to 510 ns, then the trials
vamp amp 0 pwl(0 0 30n 0 30.5n 1 60n 1 60.5n 1.4 90n 1.4 90.5n 2 120n 2
+ 120.5n 5 150n 5 150.5n 8.5 180n 8.5 180.5n 10 210n 10 210.5n 11.5 240n 11.5
+ 240.5n 13 270n 13 270.5n 0 360n 0 360.5n 10 390n 10 390.5n 30 420n 30
+ 420.5n 50 450n 50 450.5n 57.5 480n 57.5 480.5n 65 510n 65 510.5n 1 615n 1
+ 615.5n 1.4 730n 1.4 730.5n 0 995n 0 995.5n 10 1100n 10 1100.5n 9.9499 1215n 9.9499
+ 1215.5n 50 1320n 50 1320.5n 49.749)
btap_p carrier_p 0 v = 0.5e-3*v(amp)*sin(2*pi*5.25e9*time)
btap_n carrier_n 0 v = -0.5e-3*v(amp)*sin(2*pi*5.25e9*time)
vtap_p source_p carrier_p dc {vdd} ac 0.5
vtap_n source_n carrier_n dc {vdd} ac -0.5
rtap_p source_p tap_p 50
rtap_n source_n tap_n 50

* controls from 50 ohm, 0.5 ns edges
ven en_src 0 {en_level*vdd}
vgain gain_src 0 pwl(0 {vdd} 270n {vdd} 270.5n 0 510n 0 510.5n {vdd} 1215n {vdd} 1215.5n 0)
vtrack track_src 0 pwl(0 0 565n 0 565.5n {vdd} 600n {vdd} 600.5n 0 830n 0 830.5n {vdd} 865n {vdd}
+ 865.5n 0 1050n 0 1050.5n {vdd} 1085n {vdd} 1085.5n 0 1270n 0 1270.5n {vdd} 1305n {vdd}
+ 1305.5n 0)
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

xdut tap_p tap_n det_en det_gain det_track det_swap cmp_clk cmp_lower ib vdd_det 0 detector

* next stage
xnext_p lower_b cmp_lower vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnext_n lower_b cmp_lower 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* a DC solution has the output latch balanced midway, so start it set
.nodeset v(cmp_lower)=0 v(xdut.lower_b)={vdd}

.control
* tap input capacitance, enabled and disabled
alterparam en_level=1
reset
op
ac lin 1 5.25e9 5.25e9
let yin = (-i(vtap_p)+i(vtap_n))/(v(tap_p)-v(tap_n))
let cap_en = 1e15*imag(yin)/(2*pi*5.25e9)
echo "tap_cap_en_ff = $&cap_en"
alterparam en_level=0
reset
op
ac lin 1 5.25e9 5.25e9
let yin = (-i(vtap_p)+i(vtap_n))/(v(tap_p)-v(tap_n))
let cap_dis = 1e15*imag(yin)/(2*pi*5.25e9)
echo "tap_cap_dis_ff = $&cap_dis"

* disabled supply, from an operating point with the output latch set by .nodeset
save i(vpin)
tran 1n 100n
meas tran pin_dis avg i(vpin) from=50n to=100n
let idd_dis = 1e6*pin_dis
echo "idd_dis_ua = $&idd_dis"

* enabled: level sweeps in both gains, then trials as the FSM runs them
alterparam en_level=1
reset
save i(vpin) v(xdut.live) v(xdut.held) v(xdut.follow) v(xdut.live_in) v(cmp_lower)
* The 5 ps step ceiling keeps the carrier's power within about 1 %, since gear at 10 ps
* damps it by a third.
tran 5p 1425n 0 5p
meas tran pin_en avg i(vpin) from=0 to=1425n
let idd_en = 1e3*pin_en
echo "idd_en_ma = $&idd_en"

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
.endc
.end
