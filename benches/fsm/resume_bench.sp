cal_resume in d_cosim around a fake leakage detector

* The run folder must hold the compiled wrapper (cal_resume) and fsm_start.txt.
.option num_threads=1

* clock (25 MHz) and reset
Vclk clk_a 0 PWL(0 0 0.5n 0 20n 0 20.5n 1.2 40n 1.2 40.5n 0) r=0.5n
* reset pulse after time zero, so the wrapper sees rst_n fall
Vrst rst_a 0 PWL(0 1.2 5n 1.2 5.5n 0 30.3n 0 30.8n 1.2)
* one threshold: with two, an edge passes through unknown and Icarus sees two rising edges
Ain [clk_a rst_a] [clk rst_n] in_bridge
.model in_bridge adc_bridge in_low=0.6 in_high=0.6

* calibration FSM
Afsm [clk rst_n cmp_lower]
+ [ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 det_en det_gain det_track det_swap cmp_clk cal_done]
+ fsm
.model fsm d_cosim simulation="ivlng" sim_args=["cal_resume"]

Aout [ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 det_track det_swap cal_done]
+ [ci5_a ci4_a ci3_a ci2_a ci1_a ci0_a cq5_a cq4_a cq3_a cq2_a cq1_a cq0_a track_a swap_a done_a]
+ out_bridge
.model out_bridge dac_bridge out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n

* fake leakage, 1 mV per LSB^2 around a null at (27.2, 32.9), settling with a 10 ns RC
Bcode_i code_i 0 V = (32*v(ci5_a) + 16*v(ci4_a) + 8*v(ci3_a) + 4*v(ci2_a) + 2*v(ci1_a) + v(ci0_a)) / 1.2
Bcode_q code_q 0 V = (32*v(cq5_a) + 16*v(cq4_a) + 8*v(cq3_a) + 4*v(cq2_a) + 2*v(cq1_a) + v(cq0_a)) / 1.2
Blevel level_raw 0 V = 1m * ((v(code_i) - 27.2)^2 + (v(code_q) - 32.9)^2)
Rlevel level_raw level 1k
Clevel level 0 10p

* hold capacitor
Strack level held track_a 0 track_switch
.model track_switch sw vt=0.6 vh=0.1 ron=1k roff=1e12
Chold held 0 1p

* comparator with 0.2 mV offset, inputs swapped by det_swap, output un-swapped and latched
Bcompare compare 0 V = (v(swap_a) > 0.6 ? v(level) - v(held) : v(held) - v(level)) + 0.2m
Acompare [compare] [raw] compare_bridge
.model compare_bridge adc_bridge in_low=0 in_high=0
Aunswap [raw det_swap] lower_d xor_gate
.model xor_gate d_xor
Alatch lower_d cmp_clk zero zero cmp_lower cmp_lower_n latch
.model latch d_dff
Azero zero tie_low
.model tie_low d_pulldown

.control
tran 0.2n 1.4u
let last = length(time) - 1
let final_i = floor(v(code_i)[last] + 0.5)
let final_q = floor(v(code_q)[last] + 0.5)
let done = floor(v(done_a)[last] / 1.2 + 0.5)
echo "code_i = $&final_i"
echo "code_q = $&final_q"
echo "cal_done = $&done"
meas tran done_at when v(done_a)=0.6 rise=1
let done_ns = floor(done_at * 1e9 + 0.5)
echo "cal_done_ns = $&done_ns"
.endc

.end
