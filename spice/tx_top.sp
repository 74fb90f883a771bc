* ensign-upmix transmitter front end, top level
.subckt buf_inv in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends buf_inv

.subckt tx_top bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n rf_out
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5
+ det_en det_gain det_track det_swap cmp_clk cmp_lower vdd vss

xbias ibn_mix ibn_pre ibn_det ibp_mix ibp_dac_i ibp_dac_q ibp_det vdd vss bias

xmix bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n mix_p mix_n
+ fi_p fi_n fq_p fq_n ibn_mix ibp_mix vdd vss iq_mixer

* trim codes, inverted once here and once in the DAC
xbi0 code_i0 cin0 vdd vss buf_inv
xbi1 code_i1 cin1 vdd vss buf_inv
xbi2 code_i2 cin2 vdd vss buf_inv
xbi3 code_i3 cin3 vdd vss buf_inv
xbi4 code_i4 cin4 vdd vss buf_inv
xbi5 code_i5 cin5 vdd vss buf_inv
xbq0 code_q0 cqn0 vdd vss buf_inv
xbq1 code_q1 cqn1 vdd vss buf_inv
xbq2 code_q2 cqn2 vdd vss buf_inv
xbq3 code_q3 cqn3 vdd vss buf_inv
xbq4 code_q4 cqn4 vdd vss buf_inv
xbq5 code_q5 cqn5 vdd vss buf_inv
xdaci fi_p fi_n cin0 cin1 cin2 cin3 cin4 cin5 ibp_dac_i vdd vss trim_dac
xdacq fq_p fq_n cqn0 cqn1 cqn2 cqn3 cqn4 cqn5 ibp_dac_q vdd vss trim_dac

xpre mix_p mix_n drv_p drv_n ibn_pre vdd vss preamp
xbal drv_p drv_n rf_out vss balun

* detector controls, two inverters each
xbe1 det_en en_n vdd vss buf_inv
xbe2 en_n en_b vdd vss buf_inv
xbg1 det_gain gain_n vdd vss buf_inv
xbg2 gain_n gain_b vdd vss buf_inv
xbt1 det_track track_n vdd vss buf_inv
xbt2 track_n track_b vdd vss buf_inv
xbs1 det_swap swap_n vdd vss buf_inv
xbs2 swap_n swap_b vdd vss buf_inv
xbc1 cmp_clk clk_n vdd vss buf_inv
xbc2 clk_n clk_b vdd vss buf_inv
xdet drv_p drv_n en_b gain_b track_b swap_b clk_b lower ibn_det ibp_det vdd vss detector
xbo1 lower lower_n vdd vss buf_inv
xbo2 lower_n cmp_lower vdd vss buf_inv

* estimated wire loads, 0.2 fF/um of routing
cw_mix_p mix_p vss 20f
cw_mix_n mix_n vss 20f
cw_drv_p drv_p vss 30f
cw_drv_n drv_n vss 30f
cw_fi_p fi_p vss 15f
cw_fi_n fi_n vss 15f
cw_fq_p fq_p vss 15f
cw_fq_n fq_n vss 15f
.ends tx_top
