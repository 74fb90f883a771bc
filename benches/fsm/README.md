# Calibration FSM benches

The calibration FSM (rtl/cal_fsm.sv) is checked in ngspice d_cosim around the detector of the Verilog-A model (model/upmix_tx.va). The model turns the trim codes into a carrier phasor, L = L0 + (code_i - 32) A_i + (code_q - 32) A_q in mV peak at the tap, squares it with the low or high detector gain, clips it where each gain saturates, filters it onto its `live` node and holds it on `held` behind the track switch. Its `cmp` node is positive when the present level is lower than the held one by more than the dead zone, with an offset whose sign follows det_swap. The decision and the clocking stay digital: an adc_bridge with one threshold at 0 V reads `cmp`, a d_dff latches it on the rising edge of cmp_clk into cmp_lower, and dac_bridges with 0.5 ns edges drive the codes and detector controls into the model.

## Search from reset

model_search.py runs the real FSM through cal_search.sv, a wrapper with one input and one output vector, from a reset pulse after time zero with a 25 MHz clock:

```python
from benches.fsm.model_search import find_codes

code_i, code_q, cal_time_us = find_codes({**leakage, **detector}, run_folder)
```

The parameters are the model's own, in its units: l0, ai and aq (re and im) in mV peak at the tap, optional bit errors ei0 to eq5 in mV peak, gain_step as a power ratio, sat_low and sat_high in mV peak, and dead_zone and offset in mV^2 of leakage referred to high gain. A missing, unknown or non-numeric parameter raises ValueError before any run. The run raises SearchError when a tool fails, when cal_done does not rise within 250 clock cycles (the 10 us limit), when a code bit is unknown, or when the codes or cal_done move after cal_done. cal_time_us counts from reset release to cal_done. One search takes about 0.6 s of CPU.

run_searches runs up to 16 searches in one ngspice run, each with its own FSM copy and model instance on a shared clock and reset, through a top generated into the run folder (one 18-bit output port a copy, because the Icarus shim of d_cosim carries at most 32 bits a port). Searches run in batches gave the same codes and cal times (within 2 ps) as the same searches run alone. Runs of 24 copies or more crashed ngspice.

The longest search seen is 8.31 us (208 cycles): a kept trial takes 6 cycles and an undone one 4.

## fsm bench

`python3 benches/fsm_bench.py` runs the searches in batches of 16 and the Icarus reset test, and prints `misses`, `failures` and `reset_failures`. It builds into $SIGNOFF_DIR, or build/fsm without it, and writes every case's result to fsm_searches.txt there. It takes about one CPU minute.

The detector figures are those of the detector block bench at tt (schematic), taken into codes with about 2.1 mV of carrier a code at the tap: high gain saturates at 5.45 codes and low gain at 26.7, the gain step is 14.28 dB and the dead zone 0.154 codes squared referred to high gain.

| Cases | Count | Rule |
|---|---|---|
| Non-integer nulls on a grid over +-30 codes | 49 | within 1 LSB of the nearest code |
| The same with a cross term and unequal steps | 25 | within 1 LSB |
| Random nulls, steps and offsets (fixed seed) | 24 | within 1 LSB |
| Nulls on the rail codes 0, 1, 62 and 63, on one axis and on both | 24 | the rail code at or beyond a rail, else within 1 LSB |
| Nulls beyond the rails, on one axis and on both | 16 | the rail code |
| Half-code nulls, no dead zone, offset of either sign | 36 | either code next to the null |
| Blind detector (level held at that of L0) | 5 | 32 and 32 |
| Saturated pair, 200 codes out | 2 | 32 and 32 |
| Integer targets, every code of each axis, fine comparator | 64 | exact |

Every search must also end within 10 us and keep its outputs after cal_done. A case that fails counts in `failures` unless it is on the list tests/cases/fsm_misses.txt, where each case name comes with its reason. Listed cases that fail are counted in `misses` and printed, and a listed case that passes is printed as such. The 35 listed misses are nulls that these detector figures cannot reach: nulls more than about 26 codes out on both axes, where every first-pass trial reads saturated in low gain and the codes stay at 32, and nulls more than 5.45 codes beyond a rail, where the last code before the rail already saturates high gain.

The planted fault tests/faults/fsm_one_direction.patch (no trial in the other direction) gives 175 failures.

| Bench | Top | What fails it |
|---|---|---|
| Search | model_search.py around cal_search.sv | final codes off the rule, no cal_done, cal time over 10 us, unknown bits, outputs moving after cal_done |
| Reset | reset_tb.sv | an unknown output at any clock edge after the first reset assertion, an output off its reset value while reset is held, a search that does not end |

## FSM in d_cosim from the last pass

cal_resume.sv wraps cal_fsm for the short whole-circuit run. At the first falling clock edge after reset release it puts the FSM into the high-gain Q pass at step 2, with the detector enabled and the codes read from fsm_start.txt (two integers, code_i then code_q). The FSM then runs its own track slot, steps 2 and 1 in both directions and the end of the search. A missing or bad start file keeps the FSM in reset, so cal_done never rises. The resume ends at most 26.5 clock cycles (1.06 us) after reset release.

The image is compiled from the project root with the Icarus on the PATH, which matches ngspice's libvvp:

```
iverilog -g2012 -s cal_resume -o RUN_FOLDER/cal_resume benches/fsm/cal_resume.sv rtl/cal_fsm.sv
```

ngspice must be started in RUN_FOLDER, which must also hold fsm_start.txt. Check that the image exists before starting ngspice, because d_cosim hangs on a missing one instead of failing. The deck connects it as below, with one input and one output vector in the wrapper's bit order (the bridges add 1 ns of delay by default, and the input bridge has one threshold because Icarus counts 0 to x and x to 1 as two rising edges):

```
Afsm_in [clk rst_n cmp_lower] [clk_d rst_n_d lower_d] fsm_in_bridge
.model fsm_in_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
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

resume_bench.py runs the wrapper around the model in the same way as model_search.py, and checks that from codes 27 and 35 the codes end at 27 and 33 for a null at (27.2, 32.9).
