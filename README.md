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
Every figure was read from the run folders of the clean-clone CI of commit b8376e3 on 2026-12-26
(`bash .ci/run` with an empty HOME), in which both configurations ended SIGNOFF PASS, and the Run
column gives the bench and corners of `signoff sim signoff/upmix.toml BENCH --corner CORNER`,
which makes the same run alone. The datasheet (doc/datasheet.md) gives the project's own rows
beside these, with their plots.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| function_typ, function | at least 35 dBc | 46.81 dBc | 39.50 dBc | 49.30 dBc | extracted core, FSM in d_cosim | `function --corner CORNER` |
| final_code_error | at most 1 LSB | 0 | 1 | 0 | extracted core against the model | `function --corner CORNER` |
| carrier_suppression, 5 samples | at least 35 dBc | 44.71 to 52.60 dBc | 39.46 to 54.53 dBc | 45.12 to 59.76 dBc | extracted core | `cal --corner CORNER` |
| carrier_suppression_stretch, 5 samples | at least 45 dBc, stretch | unmet, lowest 44.71 | unmet, lowest 39.46 | met, lowest 45.12 | extracted core | `cal --corner CORNER` |
| carrier_suppression_before_trim, 5 samples | printed | 22.82 to 27.49 dBc | 22.82 to 29.95 dBc | 20.17 to 26.47 dBc | extracted core | `cal --corner CORNER` |
| offset_before_trim, 5 samples | printed | 5.32 to 9.10 mV | 4.01 to 9.10 mV | 5.98 to 12.36 mV | extracted core | `cal --corner CORNER` |
| offset_after_trim, 5 samples | printed | 0.30 to 0.73 mV | 0.24 to 1.34 mV | 0.13 to 0.70 mV | extracted core | `cal --corner CORNER` |
| sideband_rejection, 5 samples | at least 28 dB | 50.10 to 74.18 dB | 48.56 to 60.39 dB | 50.43 to 62.03 dB | extracted core | `cal --corner CORNER` |
| calibration_time | at most 10 us | 7.83 us | 7.83 us | 7.99 us | model with the FSM in d_cosim | `model_cal --corner CORNER` |
| conversion_gain | at least 3 dB | 12.85 dB | 10.98 dB | 11.84 dB | extracted core | `gain --corner CORNER` |
| output_p1db | at least -4 dBm | +2.54 dBm | +0.25 dBm | +3.53 dBm | extracted core | `gain --corner CORNER` |
| supply_current | at most 26 mA | 23.98 mA | | | extracted core | `current --corner tt` |
| output_return_loss | better than -10 dB, stretch | unmet, -7.62 dB | unmet, -5.88 dB | unmet, -9.00 dB | extracted core | `s22 --corner CORNER` |
| oip3 | at least +4 dBm | 12.67 dBm | 10.17 dBm | 13.52 dBm | model | `model --corner CORNER` |
| model_gain_agreement | at most 1 dB | 0.19 dB | 0.65 dB | 0.18 dB | model and extracted core | `model_gain --corner CORNER` |
| bias_startup | 0.9 to 1.1 | 1.000 at -20 and 85 C | 1.000 at -20 and 85 C | 1.000 at -20 and 85 C | schematic | `startup --corner CORNER` |
| stability | at most 1 mV | 36.5 uV | 35.8 uV | 20.4 uV | extracted core | `stability --corner CORNER` |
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

Wall time of each run in the clean-clone CI of commit b8376e3 on 2026-12-26 (`bash .ci/run` with
an empty HOME, 8 cores, eight runs at a time, one ngspice thread a run, the flow on one core), so
each is also the run's CPU minutes under the load of that run, read from the run folders' file
times. Extracted core wherever a bench holds the mixer core.

| Bench | Runs | CPU minutes |
|---|---|---|
| cal | five mismatch samples at each of tt, ss_cold, ff_hot | 7.2 to 7.6 a sample (leak decks, comparator-path deck, FSM around the model, transmit run): 111.1 |
| function | tt, ss_cold, ff_hot | 19.8, 20.1, 20.1 (leak decks, comparator-path deck, 1.315 us of the whole circuit): 60.0 |
| twotone | tt, ss_cold, ff_hot | 6.9, 6.8, 6.8 (whole circuit at 2.5 ps, and the model): 20.5 |
| model_cal | tt, ss_cold, ff_hot | 5.3, 5.3, 5.3 (leak decks, comparator-path deck, FSM around the model): 15.9 |
| gain | tt, ss_cold, ff_hot | 5.1, 5.1, 5.2: 15.4 |
| stability | tt, ss_cold, ff_hot | 3.6, 3.7, 3.8: 11.1 |
| model_gain | tt, ss_cold, ff_hot | 3.7, 3.6, 3.6 (path deck, whole-circuit gain deck, model): 10.9 |
| detector | tt | 7.3 |
| model | tt, ss_cold, ff_hot | 2.1, 2.0, 2.0 (path deck, model two-tone): 6.1 |
| flow | one run, no corners | 4.4 (the OpenROAD flow, the kit's DRC and density decks, timing at slow and fast) |
| current, fsm, s22, startup | | 0.8, 0.7, 0.2 and 0.1: 1.8 |
| trim_range | five mismatch samples at each of tt, ss_cold, ff_hot | under 0.1 a run (operating points of the I cell with its DAC): 0.8 |
| planted faults (startup, degeneration, FSM) | | 247 s of wall time in all |

The sign-off runs add up to 265 CPU minutes against the plan's 360, and `bash .ci/run` took
40 min 45 s of wall time (272 CPU minutes of user and system time, `/usr/bin/time -v`) against the
plan's 60 minutes and the specification's aim of 30, which stays open in signoff/pending
(ci_time); the spec check took 36 min 18 s. On a machine of 2 cores, whose 120 minutes hold about
220 CPU minutes of sign-off runs, these 265 would not fit. The same benches took 234 CPU minutes
in the clean-clone CI of commit 454c815 (35 min 9 s), on a circuit whose decks differ from this
one's by the preamplifier's reference, the bias block's areas, the fold sinks, the trim DAC's
replica and the mixer load resistor; the cause of the 13 % was not traced. An earlier clean-clone
CI, with the whole-circuit decks under gear at reltol 1e-4 and XSPICE's trtol of 1, took 630 CPU
minutes and 97 minutes of wall time; Design failures, "CI over its time" and "Steps rejected under
gear and under XSPICE's trtol", give the causes and the cuts. `signoff sim signoff/upmix.toml
BENCH --corner CORNER` runs one of these by itself.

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
