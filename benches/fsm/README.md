# Calibration FSM benches

The calibration FSM (rtl/cal_fsm.sv) is checked in Icarus around a behavioural model of the leakage detector (leak_detector.sv). The model turns the trim codes into a carrier phasor, L = L0 + (code_i - 32) A_i + (code_q - 32) A_q in mV peak, squares it with the low or high detector gain, clips it where each gain saturates, and compares it with the held sample through a dead zone and an offset whose sign follows det_swap. It also checks the FSM against the detector's timing and against its own comparator answers, so a trial kept without two lower strobes, or undone after two, counts as an error.

`python3 benches/fsm_bench.py` builds and runs both Icarus benches and prints `failures` and `reset_failures`. It builds into $SIGNOFF_DIR, or build/fsm without it.

| Bench | Top | What fails it |
|---|---|---|
| Search | fsm_tb.sv | final codes off the rule below, no cal_done, cal time over 10 us, outputs moving after cal_done, any timing or keep error of the model |
| Reset | reset_tb.sv | an unknown output at any clock edge after the first reset assertion, an output off its reset value while reset is held, a search that does not end |

A null inside the code range must end within 1 LSB of its nearest code on each axis, and a null at or beyond a rail must end on the rail code. With an ideal comparator every integer target must be hit exactly, ties must end on one of the two codes next to the null, and a blind detector or a pair of saturated levels must leave the codes at 32 and 32.

## Replay for the analog benches

replay.py runs the real FSM around the same model with numbers measured on transistors:

```python
code_i, code_q, cal_time_us = find_codes(l0, a_i, a_q, {"gain_step": 5.0119, "dead_zone": 0.5,
                                         "offset": 0.3, "sat_low": 50.0, "sat_high": 10.0})
```

The phasors are complex mV peak at the tap (a_i and a_q per LSB). gain_step is the high over low gain as a power ratio, dead_zone and offset are mV^2 of leakage referred to high gain, and sat_low and sat_high are the leakage amplitudes in mV where each gain clips. Any missing, non-numeric or out-of-range input raises ValueError, and a simulation that fails or breaks the model's rules raises ReplayError.

## FSM in d_cosim

cal_resume.sv wraps cal_fsm for the short whole-circuit run. At the first falling clock edge after reset release it puts the FSM into the high-gain Q pass at step 2, with the detector enabled and the codes read from fsm_start.txt (two integers, code_i then code_q). The FSM then runs its own track slot, steps 2 and 1 in both directions and the end of the search. A missing or bad start file keeps the FSM in reset, so cal_done never rises. The resume ends at most 26.5 clock cycles (1.06 us) after reset release.

The image is compiled from the project root with the Icarus on the PATH, which matches ngspice's libvvp:

```
iverilog -g2012 -s cal_resume -o RUN_FOLDER/cal_resume benches/fsm/cal_resume.sv rtl/cal_fsm.sv
```

ngspice must be started in RUN_FOLDER, which must also hold fsm_start.txt. Check that the image exists before starting ngspice, because d_cosim hangs on a missing one instead of failing. The deck connects it as below, with one input and one output vector in the wrapper's bit order (the bridges add 1 ns of delay by default):

```
Afsm_in [clk rst_n cmp_lower] [clk_d rst_n_d lower_d] fsm_in_bridge
.model fsm_in_bridge adc_bridge in_low=0.45 in_high=0.65
Afsm [clk_d rst_n_d lower_d]
+ [ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 en_d gain_d track_d swap_d strobe_d done_d]
+ fsm_cosim
.model fsm_cosim d_cosim simulation="ivlng" sim_args=["cal_resume"]
Afsm_out [ci5 ci4 ci3 ci2 ci1 ci0 cq5 cq4 cq3 cq2 cq1 cq0 en_d gain_d track_d swap_d strobe_d done_d]
+ [code_i5 code_i4 code_i3 code_i2 code_i1 code_i0 code_q5 code_q4 code_q3 code_q2 code_q1 code_q0
+ det_en det_gain det_track det_swap cmp_clk cal_done]
+ fsm_out_bridge
.model fsm_out_bridge dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
```

The analog outputs then reach the tx_top inputs through the bench's 50 ohm, like its other sources.

resume_bench.sp runs the wrapper against a fake detector made of behavioural sources, a switch, an XOR and a flip-flop, and `python3 benches/fsm/resume_bench.py` compiles the image, writes the start file and checks that the codes end at 27 and 33.
