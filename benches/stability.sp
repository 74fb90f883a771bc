* ensign-upmix stability after a kick, whole transmitter, quiet baseband, LO on and off
.include spice/tx_top.sp
.include spice/iq_mixer.sp
.include benches/tx_drive.inc
.include benches/tx_codes.inc

* Trapezoidal integration adds no damping of its own. Under gear a lossless 5 GHz tank lost 62 % of
* its swing in 20 ns (10 ps step, reltol 1e-4), so a stage with a small margin would read as stable.
.option method=trap reltol=1e-3

.param abb=0 fb=10e6 tbb=0 off_i=0 off_q=0 alo=0.32 flo=5.25e9
.param code_i=32 code_q=32 det_en=1 det_gain=1 det_track=1 det_swap=0

vdd vdd 0 {vdd}
xdut bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n rf_out
+ ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ den dgn dtr dsw dck cmp_lower vdd 0 tx_top
xlow cmp_lower low_n vdd 0 buf_inv
rload rf_out 0 50

* kick, 300 uA for 0.1 ns with 20 ps edges into one side of every tuned stage
ikmix 0 xdut.mix_p pwl(0 0 5n 0 5.02n 300u 5.1n 300u 5.12n 0)
ikpre1 0 xdut.xpre.d1_p pwl(0 0 5n 0 5.02n 300u 5.1n 300u 5.12n 0)
ikpre2 0 xdut.drv_p pwl(0 0 5n 0 5.02n 300u 5.1n 300u 5.12n 0)
ikdet1 0 xdut.xdet.d1_p pwl(0 0 5n 0 5.02n 300u 5.1n 300u 5.12n 0)
ikdet2 0 xdut.xdet.d2_p pwl(0 0 5n 0 5.02n 300u 5.1n 300u 5.12n 0)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.drv_p) v(xdut.drv_n) v(xdut.xdet.d2_p) v(xdut.xdet.d2_n) v(xdut.xdet.live)

* live at its operating point, LO off, detector enabled
alterparam alo=0
reset
op
let live_op = v(xdut.xdet.live)
echo "live_op_v = $&live_op"

* LO off, then on, each with the detector disabled and enabled (high gain, tracking)
foreach lo 0 1
  foreach enable 1 0
    alterparam alo={0.32*$lo}
    alterparam det_en=$enable
    alterparam det_gain=$enable
    alterparam det_track=$enable
    reset
    tran 5p 60n 0 5p
    set name = lo{$lo}_det{$enable}
    wrdata $name v(xdut.drv_p) v(xdut.drv_n) v(xdut.xdet.d2_p) v(xdut.xdet.d2_n) v(xdut.xdet.live)
    destroy all
  end
end
.endc
.end
