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
 bias: constant-gm core with rppd, wide-swing cascode mirrors, start-up, and a threshold-referenced
 current for the preamplifier; feeds every block as currents
```

## Results

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| Conversion gain | at least 3 dB | 9.25 dB (both channels 6.24 dB) | tt | extracted core | `signoff sim signoff/upmix.toml gain --corner tt` |
| Conversion gain | at least 3 dB | 7.27 dB | ss_cold | extracted core | `... gain --corner ss_cold` |
| Conversion gain | at least 3 dB | 7.11 dB | ff_hot | extracted core | `... gain --corner ff_hot` |
| Conversion gain of each mismatch sample (own row), 5 samples | at least 3 dB | 8.74 to 9.83 dB (tt), 6.42 to 8.11 dB (ss_cold), 6.59 to 7.54 dB (ff_hot) | all three | extracted core | `... cal --corner CORNER` |
| Output P1dB | at least -4 dBm | +1.72 dBm | tt | extracted core | `... gain --corner tt` |
| Output P1dB | at least -4 dBm | -0.91 dBm | ss_cold | extracted core | `... gain --corner ss_cold` |
| Output P1dB | at least -4 dBm | +2.77 dBm | ff_hot | extracted core | `... gain --corner ff_hot` |
| Vds - Vdsat at the input that gives -4 dBm (M1, tail M3, switch) | printed | +0.082, +0.005, +0.519 V (tt); +0.205, -0.057, +0.539 V (ss_cold); -0.080, +0.014, +0.483 V (ff_hot) | all three | extracted core | `... gain --corner CORNER` |
| Upper sideband over image | at least 28 dB | 66.0 dB (tt), 60.5 dB (ss_cold), 67.5 dB (ff_hot) | all three | extracted core | `... gain --corner CORNER` |
| Carrier suppression after calibration, 5 mismatch samples | at least 35 dBc | 44.17 to 47.05 dBc (tt), 41.32 to 56.59 dBc (ss_cold), 42.92 to 52.68 dBc (ff_hot) | all three | extracted core | `... cal --corner CORNER` |
| Carrier suppression after calibration (stretch), 5 mismatch samples | at least 45 dBc | unmet: lowest 44.17 (tt), 41.32 (ss_cold), 42.92 dBc (ff_hot); three, one and two samples under | all three | extracted core | `... cal --corner CORNER` |
| Carrier suppression before trim (codes 32, 32) | printed | 17.81 to 28.18 dBc (tt), 17.19 to 29.68 dBc (ss_cold), 18.31 to 30.32 dBc (ff_hot) | all three | extracted core | `... cal --corner CORNER` |
| Equivalent offset before and after trim | printed | 4.92 to 16.21 mV before, 0.56 to 0.78 mV after (tt); 4.14 to 17.42 and 0.19 to 1.08 mV (ss_cold); 3.84 to 15.30 and 0.29 to 0.90 mV (ff_hot) | all three | extracted core | `... cal --corner CORNER` |
| Trim LSB, I and Q | printed | 1.02 to 1.12 mV (tt), 0.79 to 0.92 mV (ss_cold), 1.28 to 1.36 mV (ff_hot) | all three | extracted core | `... cal --corner CORNER` |
| Sideband rejection, 5 mismatch samples | at least 28 dB | 49.03 to 70.57 dB (tt), 48.01 to 66.58 dB (ss_cold), 48.77 to 62.25 dB (ff_hot) | all three | extracted core | `... cal --corner CORNER` |
| Supply current, detector disabled | at most 26 mA | 23.86 mA | tt | extracted core | `... current --corner tt` |
| Bias start-up after a 100 us ramp, over forced start | 0.9 to 1.1 | 1.000 at -20 C and at 85 C | tt | schematic | `... startup --corner tt` |
| Whole circuit with the FSM in d_cosim, carrier suppression | at least 35 dBc | 48.41 dBc (final codes 20 and 49, the model's) | tt | extracted core | `... function --corner tt` |
| Whole circuit with the FSM in d_cosim, carrier suppression | at least 35 dBc | 48.70 dBc (Q code 53 against the model's 54) | ss_cold | extracted core | `... function --corner ss_cold` |
| Whole circuit with the FSM in d_cosim, carrier suppression | at least 35 dBc | 47.45 dBc (final codes 22 and 45, the model's) | ff_hot | extracted core | `... function --corner ff_hot` |
| Final code error against the model's code | at most 1 LSB | 0 LSB (tt), 1 LSB (ss_cold), 0 LSB (ff_hot) | all three | extracted core | `... function --corner CORNER` |
| FSM self-checking bench, searches around the model's detector with model_cal's tt figures in codes | 0 failures | 0 failures over 245 cases, 49 listed misses (nulls beyond the detector's window, tests/cases/fsm_misses.txt) | none | logic and model | `... fsm` |
| FSM reset test in Icarus | 0 failures | 0 failures | none | logic | `... fsm` |
| Detector gain step (own row) | 12 to 16 dB | 14.63 dB | tt | schematic | `... detector --corner tt` |
| Detector dead zone (own row) | at most 1 LSB squared | 0.62 LSB squared (1 LSB = 1 mV peak at the tap) | tt | schematic | `... detector --corner tt` |
| Detector saturation, high and low gain (own rows) | at least 10 and 50 LSB | 10.78 and 55.01 LSB | tt | schematic | `... detector --corner tt` |
| Detector tap load (own row) | at most 15 fF | 12.42 fF enabled, 12.28 fF disabled | tt | schematic | `... detector --corner tt` |
| Stability, largest tone after a kick (LO on and off, detector enabled and disabled) | at most 1 mV | 17.8 uV (tt), 14.3 uV (ss_cold), 13.0 uV (ff_hot); 1381 mV on the detector before its fix | all three | extracted core | `... stability --corner CORNER` |
| Mixer core Gm cell transconductance (own row, core alone) | 0.47 to 0.6 mS | 0.542 (tt), 0.485 (ss_cold), 0.582 (ff_hot) mS | all three | extracted | `signoff sim signoff/mixer_core.toml gm --corner CORNER` |
| Mixer core DRC, LVS, extraction, planted LVS fault | clean, match, caught | SIGNOFF PASS, 1419 um2 | none | extracted | `make layout && signoff run signoff/mixer_core.toml` |
| Output return loss (stretch) | better than -10 dB | unmet: -7.99 dB (tt), -6.17 dB (ss_cold), -9.19 dB (ff_hot) | all three | extracted core | `bash .ci/run` (signoff run, clean clone) |
| Output IP3, tones at 6 and 7 MHz | at least +4 dBm | 11.48 dBm (tt), 8.69 dBm (ss_cold), 12.23 dBm (ff_hot) | all three | model (parameters from the path deck on the extracted core) | `... model --corner CORNER` |
| Calibration time, reset release to cal_done at 25 MHz | at most 10 us | 7.83 us (tt), 7.83 us (ss_cold), 8.07 us (ff_hot) | all three | model with the FSM in d_cosim | `... model_cal --corner CORNER` |
| Model gain against the transistors' | at most 1 dB | 0.34 dB (tt: 8.91 against 9.25 dB), 0.68 dB (ss_cold: 6.59 against 7.27 dB), 0.01 dB (ff_hot: 7.12 against 7.11 dB) | all three | model and extracted core | `... model_gain --corner CORNER` |
| Model OIP3 against the transistors' two-tone near 60 and 70 MHz (own row) | at most 2 dB | 0.82 dB (tt: 11.43 against 10.61 dBm), 0.42 dB (ss_cold: 8.62 against 9.04 dBm), 1.07 dB (ff_hot: 12.21 against 11.14 dBm) | all three | model and extracted core | `... twotone --corner CORNER` |
| Detector window in trim codes, high and low gain (printed) | plan: 10 and 50 codes | 4.22 and 21.55 (tt), 6.67 and 31.22 (ss_cold), 4.77 and 23.85 (ff_hot); gain step 14.63, 14.00, 14.76 dB; dead zone 0.095, 0.218, 0.176 codes squared | all three | detector deck and leak decks, extracted core | `... model_cal --corner CORNER` |
| FSM slack and routing | see the specification | not built: no flow yet | | | |

Every figure in the table was read from the run folders and report of the clean-clone CI of
commit 4d2b810 on 2026-12-24 (`bash .ci/run` with an empty HOME), which gave the same figures as
that of commit 07e0e0b apart from the FSM bench's 49 listed misses (48 under its earlier figures); `signoff sim` with the command
in the Run column makes the same run alone. Source says where a figure comes from: schematic (transistor netlists, with estimated wire loads
on the top-level nets), extracted (a drawn and extracted layout), extracted core (the whole circuit
with the mixer core's C extraction and every other block's schematic) or model (the Verilog-A
model). The mixer core is drawn (layout/mixer_core.py, picture in doc/mixer_core.png); signoff
extracts it, and every whole-circuit bench simulates that extraction. The detector and start-up
benches hold no mixer core. The model's parameters come from short block decks that each model
bench runs at its own corner on the extracted core, never from typed numbers. The rows still open are listed, each
with its reason, in signoff/pending, which CI prints.

## Tools

The project needs `signoff`, the sign-off tool, on the PATH. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failing item is on the pending list.
It also needs ngspice 45 with OSDI and d_cosim, OpenVAF (the Verilog-A model), Icarus Verilog 13
(the `iverilog` and `vvp` that match ngspice's libvvp), Yosys, KLayout 0.30 (the mixer core's layout and DRC), Magic and Netgen
(signoff's LVS and extraction), the IHP SG13G2 PDK under $PDK_ROOT, and Python 3.11 with numpy and
pytest (matplotlib for the plots only). `make setup` installs the Python packages; the rest come
with the machine image, and .ci/run stops with a message when one is missing.

## Use

Set-up and the main job, the whole transmitter with the FSM in d_cosim at the typical corner:

    make function

Set-up and the unit tests:

    make test

One bench at one corner while designing is `make bench BENCH=gain CORNER=ss_cold`, and the whole
sign-off is `make signoff`. CI is `bash .ci/run`. `make plots` remakes the datasheet's plots
(it installs matplotlib) from the gain and function runs at tt that those targets leave, and
`make comparator-faults` makes the function bench's recorded runs with a broken comparator.

## Run times

Wall time of each run in the clean-clone CI of commit 4d2b810 on 2026-12-24 (`bash .ci/run` with
an empty HOME, 8 cores, eight runs at a time, one ngspice thread a run), so each is also the run's
CPU minutes under the load of that run, read from the run folders' file times. Extracted core
wherever a bench holds the mixer core.

| Bench | Runs | CPU minutes |
|---|---|---|
| cal | five mismatch samples at each of tt, ss_cold, ff_hot | 5.7 to 6.3 a sample (leak decks, comparator-path deck, FSM around the model, transmit run): 90.8 |
| function | tt, ss_cold, ff_hot | 15.0, 14.7, 15.0 (leak decks, comparator-path deck, 1.2 us of the whole circuit): 44.7 |
| twotone | tt, ss_cold, ff_hot | 5.3, 5.3, 5.2 (whole circuit at 2.5 ps, and the model): 15.8 |
| model_cal | tt, ss_cold, ff_hot | 4.5, 4.4, 4.4 (leak decks, comparator-path deck, FSM around the model): 13.3 |
| gain | tt, ss_cold, ff_hot | 4.3, 4.3, 4.2: 12.8 |
| model_gain | tt, ss_cold, ff_hot | 3.0, 3.0, 2.9 (path deck, whole-circuit gain deck, model): 8.9 |
| stability | tt, ss_cold, ff_hot | 2.9, 2.9, 2.6: 8.4 |
| detector | tt | 5.9 |
| model | tt, ss_cold, ff_hot | 1.6, 1.7, 1.6 (path deck, model two-tone): 4.9 |
| current, fsm, s22, startup | | 0.7, 0.6, 0.2 and under 0.1: 1.5 |
| planted faults (startup, degeneration, FSM) | | 191 s of wall time in all |

The sign-off runs add up to 207 CPU minutes against the plan's 360, and `bash .ci/run` took
32 min 20 s of wall time (212 CPU minutes of user and system time, `/usr/bin/time -v`) against the
plan's 60 minutes and the specification's aim of 30, which stays open in signoff/pending
(ci_time). The spec check took 28 min 52 s: the three function runs and the first five
cal samples start together, the cal samples follow five at a time, and the detector bench ends
last. In a cal sample at ss_cold the comparator-path deck takes about 4 of its 6.2 minutes. The
clean-clone CI of commit 07e0e0b, with the same benches but for the FSM bench's detector figures,
took 33 min 49 s and 223 CPU minutes.
An earlier clean-clone CI, with the whole-circuit decks under gear at reltol 1e-4 and XSPICE's
trtol of 1, took 630 CPU minutes and 97 minutes of wall time; Design failures, "CI over its time"
and "Steps rejected under gear and under XSPICE's trtol", give the causes and the cuts.
`signoff sim signoff/upmix.toml BENCH --corner CORNER` runs one of these by itself.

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
selective, and a rated baseband tone looks to it like about 126 LSB of leakage, beyond the range of
both detector gains, so every trial would be undone and the codes would stay at 32.

## Files

| Folder | Content |
|---|---|
| spice/ | one block a file: mixer_core, iq_mixer, trim_dac, preamp, balun, bias, detector, inductor, tx_top |
| rtl/ | cal_fsm.sv |
| model/ | upmix_tx.va, the Verilog-A model of the transmitter (gain, compression, leakage against the trim codes, detector), compiled with OpenVAF |
| benches/ | ngspice decks and their Python post-processing, the command benches (cal, function, model, model_gain, model_cal, twotone, fsm), the comparator-path deck that cal, function and model_cal run (comparator_path.py), and benches/fsm/ for the FSM search in d_cosim around the model, the resume wrapper and the Icarus reset test |
| upmix/ | measurements: waveform reading, coherent tone power, gain, P1dB, carrier suppression, sideband rejection, equivalent offset, two-tone fit, return loss, leakage fit |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests, cases/ (inputs written here), faults/ (planted bugs) |
| doc/ | datasheet, design review, failure notes |
