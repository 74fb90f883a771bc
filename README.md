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
 bias: constant-gm core with rppd, wide-swing cascode mirrors, start-up; feeds every block as currents
```

## Results

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| Conversion gain | at least 3 dB | 6.86 dB (both channels 3.85 dB) | tt | schematic | `signoff sim signoff/upmix.toml gain --corner tt` |
| Conversion gain | at least 3 dB | 3.68 dB | ss_cold | schematic | `... gain --corner ss_cold` |
| Conversion gain | at least 3 dB | 8.10 dB | ff_hot | schematic | `... gain --corner ff_hot` |
| Output P1dB | at least -4 dBm | +1.95 dBm | tt | schematic | `... gain --corner tt` |
| Output P1dB | at least -4 dBm | -4.05 dBm, unmet | ss_cold | schematic | `... gain --corner ss_cold` |
| Output P1dB | at least -4 dBm | above +4.0 dBm (less than 1 dB compressed at the largest input) | ff_hot | schematic | `... gain --corner ff_hot` |
| Upper sideband over image | at least 28 dB | 61.3 dB | tt | schematic | `... gain --corner tt` |
| Carrier suppression after calibration, 5 mismatch samples | at least 35 dBc | 45.45 to 51.09 dBc | tt | schematic | `... cal --corner tt` |
| Carrier suppression after calibration, 5 mismatch samples | at least 35 dBc | 42.79 to 49.68 dBc | ss_cold | schematic | `... cal --corner ss_cold` |
| Carrier suppression after calibration, 5 mismatch samples | at least 35 dBc | 41.09 to 66.62 dBc | ff_hot | schematic | `... cal --corner ff_hot` |
| Carrier suppression after calibration (stretch), 5 mismatch samples | at least 45 dBc | 45.45 dBc lowest at tt; unmet at ss_cold (42.79) and ff_hot (41.09) | all three | schematic | `... cal --corner CORNER` |
| Carrier suppression before trim (codes 32, 32) | printed | 21.60 to 29.69 dBc | tt | schematic | `... cal --corner tt` |
| Equivalent offset before and after trim | printed | 4.13 to 10.48 mV before, 0.35 to 0.67 mV after | tt | schematic | `... cal --corner tt` |
| Sideband rejection, 5 mismatch samples | at least 28 dB | 43.69 to 54.52 dB (tt), 41.71 to 51.91 dB (ss_cold), 42.40 to 51.82 dB (ff_hot) | all three | schematic | `... cal --corner CORNER` |
| Supply current, detector disabled | at most 26 mA | 21.99 mA | tt | schematic | `... current --corner tt` |
| Bias start-up after a 100 us ramp, over forced start | 0.9 to 1.1 | 1.000 at -20 C and at 85 C | tt | schematic | `... startup --corner tt` |
| Whole circuit with the FSM in d_cosim, carrier suppression | at least 35 dBc | 47.82 dBc (final codes 24 and 45, the model's) | tt | schematic | `bash .ci/run` (signoff run, clean clone) |
| Whole circuit with the FSM in d_cosim, carrier suppression | at least 35 dBc | 40.05 dBc (Q code 49 against the model's 50) | ss_cold | schematic | `bash .ci/run` |
| Whole circuit with the FSM in d_cosim, carrier suppression | at least 35 dBc | 60.70 dBc (final codes 25 and 42, the model's) | ff_hot | schematic | `bash .ci/run` |
| Final code error against the model's code | at most 1 LSB | 0 LSB (tt), 1 LSB (ss_cold), 0 LSB (ff_hot) | all three | schematic | `bash .ci/run` |
| FSM self-checking bench | 0 failures | 0 failures (4538 cases) | none | logic | `... fsm` |
| FSM reset test in Icarus | 0 failures | 0 failures | none | logic | `... fsm` |
| Detector gain step (own row) | 12 to 16 dB | 14.28 dB | tt | schematic | `... detector --corner tt` |
| Detector dead zone (own row) | at most 1 LSB squared | 0.68 LSB squared (1 LSB = 1 mV peak at the tap) | tt | schematic | `... detector --corner tt` |
| Detector saturation, high and low gain (own rows) | at least 10 and 50 LSB | 11.45 and 56.06 LSB | tt | schematic | `... detector --corner tt` |
| Detector tap load (own row) | at most 15 fF | 12.42 fF enabled, 12.28 fF disabled | tt | schematic | `... detector --corner tt` |
| Detector common-mode rejection, held error at the end of a track (printed) | none | 8.7 dB; 0.13 mV from above, -0.47 mV from below | tt | schematic | `... detector --corner tt` |
| Stability, largest tone after a kick (LO on and off, detector enabled and disabled) | at most 1 mV | 2.2 uV (tt), 2.1 uV (ss_cold), 4.6 uV (ff_hot); 1381 mV on the detector before its fix | all three | schematic | `... stability --corner CORNER` |
| Mixer core Gm cell transconductance (own row, core alone) | 0.47 to 0.6 mS | 0.519 (tt), 0.527 (ss_cold), 0.572 (ff_hot) mS | all three | extracted | `signoff sim signoff/mixer_core.toml gm --corner CORNER` |
| Mixer core DRC, LVS, extraction, planted LVS fault | clean, match, caught | SIGNOFF PASS, 1419 um2 | none | extracted | `make layout && signoff run signoff/mixer_core.toml` |
| Output return loss (stretch) | better than -10 dB | -7.9 dB, unmet | tt | schematic | `... s22 --corner tt` |
| OIP3, calibration time, model against transistors | see the specification | not built: no Verilog-A model yet | | | |
| FSM slack and routing | see the specification | not built: no flow yet | | | |

Source says where a figure comes from: schematic (transistor netlists with estimated wire loads),
extracted (a drawn and extracted layout) or model (the Verilog-A model). The mixer core is drawn
(layout/mixer_core.py, picture in doc/mixer_core.png) and its own rows run on its extraction, but
the whole-circuit benches still simulate its schematic: the gain bench probes devices inside the
core, which extraction renumbers. No Verilog-A model exists yet. The rows still open are listed, each with
its reason, in signoff/pending, which CI prints.

## Tools

The project needs `signoff`, the sign-off tool, on the PATH. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failing item is on the pending list.
It also needs ngspice 45 with OSDI and d_cosim, Icarus Verilog 13 (the `iverilog` and `vvp` that
match ngspice's libvvp), Yosys, KLayout 0.30 (the mixer core's layout and DRC), Magic and Netgen
(signoff's LVS and extraction), the IHP SG13G2 PDK under $PDK_ROOT, and Python 3.11 with numpy and
pytest (matplotlib for the plots only). `make setup` installs the Python packages; the rest come with the machine image, and
.ci/run stops with a message when one is missing.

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

Wall time of one run of each bench on the 8-core machine, one ngspice thread a run, with up to
eight other runs sharing it.

| Bench | Corner | Wall time |
|---|---|---|
| function | tt, ss_cold, ff_hot | 71, 66 and 71 min (1.2 us of the whole circuit at reltol 1e-3) |
| detector | tt | 21 min |
| stability | tt, ss_cold, ff_hot | 5.6, 6.0 and 5.8 min (four 60 ns runs of the whole circuit) |
| mixer_core.toml (layout, DRC, LVS, pex, gm, LVS fault) | all three | under 2 min in all |
| cal | tt, ss_cold | 13 min each (five mismatch samples in parallel) |
| gain | tt | 13 min |
| current | tt | 1.3 min |
| fsm | none | under 1 min |
| startup, s22 | tt | a few seconds |

The function bench sets the length of CI, because its three corners run in parallel with
everything else. The whole `bash .ci/run` on a clean clone with an empty HOME spent 91 min 28 s in
its sign-off run, well over the 45 minutes aimed at, and the function runs were the last to end.
That run came before the stability bench and the mixer core's configuration, which add about 20
CPU minutes. The function bench's time step is about half as long while the detector is enabled
(2.7 to 3.9 ps against 6 ps after cal_done), so most of its 62 CPU minutes go to the search.
Running the cal bench's transmit decks at reltol 1e-3 would save about 70 CPU minutes, but moved a
trimmed carrier from 47.4 to 43.6 dBc (Design failures, "Numerical carrier error"), so it stays at 1e-4.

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
| benches/ | ngspice decks and their Python post-processing, the cal and function command benches, and benches/fsm/ for the FSM's Icarus benches, replay and d_cosim wrapper |
| upmix/ | measurements: waveform reading, coherent tone power, gain, P1dB, carrier suppression, sideband rejection, equivalent offset, two-tone fit, return loss, leakage fit |
| signoff/ | the sign-off configuration, the copy of the locked limits and the pending list |
| tests/ | unit tests, cases/ (inputs written here), faults/ (planted bugs) |
| doc/ | datasheet, design review, failure notes |
