* ensign-upmix supply current in transmit, detector disabled
.include spice/tx_top.sp
.include spice/iq_mixer.sp
.include benches/tx_drive.inc
.include benches/tx_codes.inc

.param abb=0.063 fb=50e6 tbb=0 off_i=0 off_q=0 alo=0.32 flo=5.25e9
.param code_i=32 code_q=32 det_en=0 det_gain=0 det_track=0 det_swap=0

vdd vdd 0 {vdd}
xdut bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n rf_out
+ ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ den dgn dtr dsw dck cmp_lower vdd 0 tx_top
xlow cmp_lower low_n vdd 0 buf_inv
rload rf_out 0 50

.control
save i(vdd)
tran 10p 30n 0 10p
* one 50 MHz period after 10 ns
meas tran supply_avg avg i(vdd) from=10n to=30n
let idd = -1e3*supply_avg
echo "idd_ma = $&idd"
.endc
.end
