# ensign-upmix

ensign-upmix is a 5.25 GHz direct-conversion transmitter front end for a 5 GHz WLAN radio, in the
sg13_lv MOS of IHP SG13G2 at 1.2 V. It upconverts I and Q baseband to the upper sideband and drives
50 ohm through a lumped balun. Its main figure is carrier suppression after a start-up calibration:
a SystemVerilog FSM trims the baseband DC offset of each Gilbert cell with a 6-bit current-steering
DAC until an on-chip LO-leakage detector sees the least carrier. The Gm stages are linearized by
triode-region MOS degeneration (a = 1 + beta1/(4 beta2)).

```
 bbi_p/n ─►┌───────────────────────┐  mix_p/n  ┌─────────┐   ┌─────────┐ drv_p/n ┌───────┐
 loi_p/n ─►│ iq_mixer              ├──────────►│ stage 1 ├──►│ stage 2 ├────┬───►│ balun ├─► rf_out (50 ohm)
 bbq_p/n ─►│  mixer_core (I and Q) │ shared LC │ preamp  │   │ preamp  │    │    └───────┘
 loq_p/n ─►│  tails, sinks, LO bias│ load      └─────────┘   └─────────┘    │ tap
           └───▲───────────▲───────┘                                       ▼
               │ trim I    │ trim Q          ┌──────────────────────────────────────────┐
          ┌────┴─────┐ ┌───┴──────┐          │ detector: two RF gain stages (14 dB step),│
          │ trim_dac │ │ trim_dac │          │ square law, track and hold, comparator    │
          └────▲─────┘ └───▲──────┘          └────────────┬───────────────▲────────────┘
               │ code_i    │ code_q                    cmp_lower      det_en, det_gain,
               └───────────┴──────────── cal_fsm (SystemVerilog) ◄──────┘ det_track, det_swap, cmp_clk
 bias: constant-gm core with rppd, wide-swing cascode mirrors, start-up, and a preamplifier
 reference half from the core and half threshold-referenced; feeds every block as currents
```

## Results

Every locked row of the specification, with its value at each corner, its source and its run.
The figures of the cal, function, model_cal and stability rows were read from the run folders of
`signoff sim signoff/upmix.toml cal function model_cal stability --corner tt,ss_cold,ff_hot` on
commit 728d851 on 2026-12-26, and every other figure from the clean-clone CI of commit 66783bf on
the same day (`bash .ci/run` with an empty HOME). The two commits differ only by the detector's
track switch, which is three fingers a side in 728d851. Of the other benches only the detector
bench runs the detector enabled, and the datasheet takes its figures from a run of the same
circuit. In that CI the mixer core's configuration ended SIGNOFF PASS, and the whole
circuit's ended SIGNOFF FAIL on its function row at ss_cold alone (34.995 dBc, the codes 1 LSB
from the model's), which the track switch mends. The Run column gives the bench and corners of
`signoff sim signoff/upmix.toml BENCH --corner CORNER`, which makes the same run alone. The
datasheet (doc/datasheet.md) gives the project's own rows beside these, with their plots.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| function_typ, function | at least 35 dBc | 42.19 dBc | 43.10 dBc | 44.08 dBc | extracted core, FSM in d_cosim | `function --corner CORNER` |
| final_code_error | at most 1 LSB | 0 | 0 | 0 | extracted core against the model | `function --corner CORNER` |
| carrier_suppression, 5 samples | at least 35 dBc | 39.70 to 62.43 dBc | 37.97 to 53.66 dBc | 38.08 to 50.05 dBc | extracted core | `cal --corner CORNER` |
| carrier_suppression_stretch, 5 samples | at least 45 dBc, stretch | unmet, lowest 39.70 | unmet, lowest 37.97 | unmet, lowest 38.08 | extracted core | `cal --corner CORNER` |
| carrier_suppression_before_trim, 5 samples | printed | 15.15 to 19.82 dBc | 16.67 to 23.90 dBc | 13.58 to 19.56 dBc | extracted core | `cal --corner CORNER` |
| offset_before_trim, 5 samples | printed | 5.24 to 9.04 mV | 3.94 to 8.91 mV | 6.12 to 12.32 mV | extracted core | `cal --corner CORNER` |
| offset_after_trim, 5 samples | printed | 0.04 to 0.52 mV | 0.13 to 0.77 mV | 0.18 to 0.73 mV | extracted core | `cal --corner CORNER` |
| sideband_rejection, 5 samples | at least 28 dB | 50.06 to 73.88 dB | 49.13 to 62.48 dB | 50.15 to 61.84 dB | extracted core | `cal --corner CORNER` |
| calibration_time | at most 10 us | 7.99 us | 8.07 us | 7.75 us | model with the FSM in d_cosim | `model_cal --corner CORNER` |
| conversion_gain | at least 3 dB | 12.85 dB | 10.98 dB | 11.84 dB | extracted core | `gain --corner CORNER` |
| output_p1db | at least -4 dBm | +2.54 dBm | +0.25 dBm | +3.53 dBm | extracted core | `gain --corner CORNER` |
| supply_current | at most 26 mA | 23.98 mA | | | extracted core | `current --corner tt` |
| output_return_loss | better than -10 dB, stretch | unmet, -7.62 dB | unmet, -5.88 dB | unmet, -9.00 dB | extracted core | `s22 --corner CORNER` |
| oip3 | at least +4 dBm | 12.67 dBm | 10.17 dBm | 13.52 dBm | model | `model --corner CORNER` |
| model_gain_agreement | at most 1 dB | 0.19 dB | 0.65 dB | 0.18 dB | model and extracted core | `model_gain --corner CORNER` |
| bias_startup | 0.9 to 1.1 | 1.000 at -20 and 85 C | 1.000 at -20 and 85 C | 1.000 at -20 and 85 C | schematic | `startup --corner CORNER` |
| stability | at most 1 mV | 41.2 uV | 36.0 uV | 20.3 uV | extracted core | `stability --corner CORNER` |
| fsm_bench | 0 failures | 0 of 245 cases, 49 listed misses | | | logic and model | `fsm` |
| fsm_reset | 0 failures | 0 | | | logic, Icarus | `fsm` |
| fsm_setup_slack | at least 0 ns | 9.895 ns, worst of slow and fast | | | routed FSM | `flow` |
| fsm_hold_slack | at least 0 ns | 0.128 ns, worst of slow and fast | | | routed FSM | `flow` |
| fsm_route_violations | 0 | 0 | | | routed FSM | `flow` |

The FSM and flow rows run once, with no analog corner; the flow times the routed block at the slow
and fast cell corners itself with a 5 % derate. Source says where a figure comes from: schematic
(transistor netlists, with estimated wire loads on the top-level nets), extracted core (the whole
circuit with the drawn mixer core's C extraction and every other block's schematic), model (the
Verilog-A model, whose parameters each model bench fits from short block decks on the extracted
core at its own corner), or the routed FSM. The rows still open are listed, each with its reason,
in signoff/pending, which CI prints.

## Tools

The project needs `signoff`, the sign-off tool, on the PATH. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failing item is on the pending list.
It also needs ngspice 45 with OSDI and d_cosim, OpenVAF (the Verilog-A model), Icarus Verilog 13
(the `iverilog` and `vvp` that match ngspice's libvvp), Yosys with read_slang, KLayout 0.30 (the
mixer core's layout and DRC), Magic and Netgen (signoff's LVS and extraction), OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow) for the FSM's flow, the IHP SG13G2
PDK under $PDK_ROOT, and Python 3.11 with numpy and pytest (matplotlib for the plots only). `make setup` installs the Python packages; the rest come
with the machine image, and .ci/run stops with a message when one is missing.

## Use

Set-up and the main job, the whole transmitter with the FSM in d_cosim at the typical corner:

    make function

Set-up and the unit tests:

    make test

One bench at one corner while designing is `make bench BENCH=gain CORNER=ss_cold`, and the whole
sign-off is `make signoff`. CI is `bash .ci/run`. `make flow` takes the FSM through the OpenROAD
flow in build/flow and prints its slack and violations, and `make flow-missing-report` then checks
that the flow script fails on a copy of that folder with a report removed. `make plots` remakes the
datasheet's plots (it installs matplotlib) from the run folders that `make signoff` leaves, and
`make comparator-faults` makes the function bench's recorded runs with a broken comparator.
`make crossings JOBS=5` runs the shortest bench of each block at the five crossings of the ranges,
outside CI; its figures are in the datasheet's crossings section. The Gm stage's block deck at
3.35 times the rated drive is `signoff sim crossings/upmix.toml gm_headroom --corner CORNER`.

## Run times

Wall time of each run in the clean-clone CI of commit 66783bf on 2026-12-26 (`bash .ci/run` with
an empty HOME, 8 cores, eight runs at a time, one ngspice thread a run, the flow on one core), read
from the run folders' file times. For its first 22 minutes five cal runs of the crossings and up
to six other runs shared the machine with it, and two runs for most of the rest, so these wall
times are above the runs' own CPU minutes, most of all for function and the tt cal samples.
Extracted core wherever a bench holds the mixer core.

| Bench | Runs | Wall minutes |
|---|---|---|
| cal | five mismatch samples at each of tt, ss_cold, ff_hot | 9.6 to 21.4 a sample (six leak decks, comparator-path deck, FSM around the model, transmit run): 225.2 |
| function | tt, ss_cold, ff_hot | 38.7, 38.8, 37.6 (leak decks, comparator-path deck, 1.315 us of the whole circuit): 115.1 |
| twotone | tt, ss_cold, ff_hot | 8.5, 8.5, 8.4 (whole circuit at 2.5 ps, and the model): 25.5 |
| model_cal | tt, ss_cold, ff_hot | 7.2, 7.1, 7.2 (leak decks, comparator-path deck, FSM around the model): 21.5 |
| gain | tt, ss_cold, ff_hot | 6.4, 6.4, 6.5: 19.4 |
| stability | tt, ss_cold, ff_hot | 5.2, 5.3, 4.9: 15.5 |
| model_gain | tt, ss_cold, ff_hot | 4.3, 4.4, 4.9 (path deck, whole-circuit gain deck, model): 13.7 |
| detector | tt | 7.9 |
| model | tt, ss_cold, ff_hot | 2.2, 2.2, 2.2 (path deck, model two-tone): 6.5 |
| flow | one run, no corners | 5.8 (the OpenROAD flow, the kit's DRC and density decks, timing at slow and fast) |
| current, fsm, s22, startup | | 0.8, 0.9, 0.3 and 0.1: 2.1 |
| trim_range | five mismatch samples at each of tt, ss_cold, ff_hot | under 0.1 a run (operating points of the I cell with its DAC): 0.9 |
| planted faults (startup, degeneration, FSM) | | 252 s of wall time in all |

`bash .ci/run` took 65 min 10 s of wall time there, and 399 CPU minutes of user and system time
(`/usr/bin/time -v`), against the plan's 60 minutes and 360 CPU minutes and the specification's
aim of 30 minutes, which stays open in signoff/pending (ci_time). The clean-clone CI of commit
b8376e3, alone on the machine, took 40 min 45 s and 272 CPU minutes. Of the difference, the cal
bench's leak decks grew from three runs of 11.8 ns to six of 21.8 ns (Design failures, "Leakage
model of the cal bench off the transistors"), about 2.3 CPU minutes more a cal sample and a
model_cal run; the rest was not separated from the load beside it. On a machine of 2 cores,
whose 120 minutes hold about 220 CPU minutes of sign-off runs, these would not fit. An earlier
clean-clone CI, with the whole-circuit decks under gear at reltol 1e-4 and XSPICE's trtol of 1,
took 630 CPU minutes and 97 minutes of wall time; Design failures, "CI over its time" and "Steps
rejected under gear and under XSPICE's trtol", give the causes and the cuts. `signoff sim
signoff/upmix.toml BENCH --corner CORNER` runs one of these by itself.

## Ports of tx_top

| Port | Direction | Level |
|---|---|---|
| bbi_p, bbi_n, bbq_p, bbq_n | in | DC coupled to PMOS gates, common mode 0.20 V from the source, rated 126 mV peak differential per channel at 10 MHz (-17 dBm available from 50 ohm a leg) |
| loi_p, loi_n, loq_p, loq_n | in | 5.25 GHz, -3 dBm available per pair from 50 ohm a leg (0.32 V peak EMF a side), AC coupled on chip |
| rf_out | out | single ended into 50 ohm, through the balun |
| code_i0 to code_i5, code_q0 to code_q5 | in | trim codes from the FSM, offset binary, 32 at reset |
| det_en, det_gain, det_track, det_swap, cmp_clk | in | detector enable, high gain, track (1) or hold (0), comparator inputs swapped, comparator strobe |
| cmp_lower | out | 1 when the present leakage is lower than the held sample |
| vdd, vss | supply | 1.08 to 1.32 V, -20 to 85 C |

The 25 MHz clock and the active-low reset go to the FSM (rtl/cal_fsm.sv), which drives the code and
detector inputs. From reset release until cal_done the LO and the baseband source must be on, with
the source at its normal common mode and DC offset but carrying no signal. The detector is not
selective, and a baseband tone at the rated output looks to it like 30 to 65 LSB of leakage over
the corners, beyond the range of both detector gains, so every trial would be undone and the codes
would stay at 32. The codes are not corrected after cal_done, and they hold the carrier down only
near the supply and temperature at which they were found, so a reset pulse repeats the
calibration once either has moved.

## Files

| Folder | Content |
|---|---|
| spice/ | one block a file: mixer_core, iq_mixer, trim_dac, preamp, balun, bias, detector, inductor, tx_top |
| rtl/ | cal_fsm.sv |
| flow/ | run.py, the FSM through OpenROAD-flow-scripts on ihp-sg13g2 with its configuration, constraints and timing script |
| model/ | upmix_tx.va, the Verilog-A model of the transmitter (gain, compression, leakage against the trim codes, detector), compiled with OpenVAF |
| benches/ | ngspice decks and their Python post-processing, the command benches (cal, function, model, model_gain, model_cal, twotone, fsm), the comparator-path deck that cal, function and model_cal run (comparator_path.py), and benches/fsm/ for the FSM search in d_cosim around the model, the resume wrapper and the Icarus reset test |
| upmix/ | measurements: waveform reading, coherent tone power, gain, P1dB, carrier suppression, sideband rejection, equivalent offset, two-tone fit, return loss, leakage fit, and the flow's report reading |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests, cases/ (inputs written here), faults/ (planted bugs) |
| doc/ | datasheet, design review, failure notes, and plots.py with the plots it makes |
