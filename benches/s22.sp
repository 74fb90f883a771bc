* ensign-upmix output return loss at 5.25 GHz, transmit bias, detector disabled
.include spice/tx_top.sp
.include spice/iq_mixer.sp
.include benches/tx_drive.inc
.include benches/tx_codes.inc

.param abb=0 fb=10e6 tbb=0 off_i=0 off_q=0 alo=0.32 flo=5.25e9
.param code_i=32 code_q=32 det_en=0 det_gain=0 det_track=0 det_swap=0

vdd vdd 0 {vdd}
xdut bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n rf_out
+ ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5
+ den dgn dtr dsw dck cmp_lower vdd 0 tx_top
xlow cmp_lower low_n vdd 0 buf_inv

* test port: 1 V behind 50 ohm
vport sport 0 dc 0 ac 1
rport sport rf_out 50

.control
ac lin 1 5.25g 5.25g
let port_v = v(rf_out)
let port_i = (1 - v(rf_out))/50
let vr = real(port_v)
let vi = imag(port_v)
let ir = real(port_i)
let ii = imag(port_i)
echo "port_v_re = $&vr"
echo "port_v_im = $&vi"
echo "port_i_re = $&ir"
echo "port_i_im = $&ii"
.endc
.end
