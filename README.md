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
| Carrier suppression after calibration, 5 mismatch samples | at least 35 dBc | 42.19 to 48.61 dBc | tt | schematic | `... cal --corner tt` |
| Carrier suppression after calibration, 5 mismatch samples | at least 35 dBc | 42.84 to 57.07 dBc | ss_cold | schematic | `... cal --corner ss_cold` |
| Carrier suppression after calibration, 5 mismatch samples | at least 35 dBc | 41.67 to 49.13 dBc | ff_hot | schematic | `... cal --corner ff_hot` |
| Carrier suppression before trim (codes 32, 32) | printed | 20.38 to 29.08 dBc | tt | schematic | `... cal --corner tt` |
| Equivalent offset before and after trim | printed | 4.43 to 12.06 mV before, 0.47 to 0.98 mV after | tt | schematic | `... cal --corner tt` |
| Sideband rejection, 5 mismatch samples | at least 28 dB | 44.11 to 63.95 dB (tt), 41.29 to 50.65 dB (ss_cold), 44.54 to 58.11 dB (ff_hot) | all three | schematic | `... cal --corner CORNER` |
| Supply current, detector disabled | at most 26 mA | 21.94 mA | tt | schematic | `... current --corner tt` |
| Bias start-up after a 100 us ramp, over forced start | 0.9 to 1.1 | 1.000 at -20 C and at 85 C | tt | schematic | `... startup --corner tt` |
| Whole circuit with the FSM in d_cosim, carrier suppression | at least 35 dBc | 28.64 dBc, unmet (final Q code 49 against the model's 45) | tt | schematic | `... function --corner tt` |
| Whole circuit with the FSM in d_cosim, carrier suppression | at least 35 dBc | 35.76 dBc (Q code 2 LSB off) | ss_cold | schematic | `... function --corner ss_cold` |
| Whole circuit with the FSM in d_cosim, carrier suppression | at least 35 dBc | 33.44 dBc, unmet (Q code 2 LSB off) | ff_hot | schematic | `bash .ci/run` (signoff run, clean clone) |
| Final code error against the model's code | at most 1 LSB | 4 LSB (tt), 2 LSB (ss_cold, ff_hot), unmet | all three | schematic | `... function --corner CORNER` |
| FSM self-checking bench | 0 failures | 0 failures (4538 cases) | none | logic | `... fsm` |
| FSM reset test in Icarus | 0 failures | 0 failures | none | logic | `... fsm` |
| Detector gain step (own row) | 12 to 16 dB | 14.18 dB | tt | schematic | `... detector --corner tt` |
| Detector dead zone (own row) | at most 1 LSB squared | 0.62 LSB squared (1 LSB = 1 mV peak at the tap) | tt | schematic | `... detector --corner tt` |
| Detector saturation, high and low gain (own rows) | at least 10 and 50 LSB | 10.85 and 52.37 LSB | tt | schematic | `... detector --corner tt` |
| Detector tap load (own row) | at most 15 fF | 12.43 fF enabled, 12.28 fF disabled | tt | schematic | `... detector --corner tt` |
| Output return loss (stretch) | better than -10 dB | -7.9 dB, unmet | tt | schematic | `... s22 --corner tt` |
| OIP3, calibration time, model against transistors | see the specification | not built: no Verilog-A model yet | | | |
| FSM slack and routing | see the specification | not built: no flow yet | | | |

Source says where a figure comes from: schematic (transistor netlists with estimated wire loads),
extracted (a drawn and extracted layout) or model (the Verilog-A model). No block is drawn yet, so
no figure is extracted, and no Verilog-A model exists yet. The rows still open are listed, each with
its reason, in signoff/pending, which CI prints.

## Tools

The project needs `signoff`, the sign-off tool, on the PATH. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failing item is on the pending list.
It also needs ngspice 45 with OSDI and d_cosim, Icarus Verilog 13 (the `iverilog` and `vvp` that
match ngspice's libvvp), Yosys, the IHP SG13G2 PDK under $PDK_ROOT, and Python 3.11 with numpy and
pytest. `make setup` installs the Python packages; the rest come with the machine image, and
.ci/run stops with a message when one is missing.

## Use

Set-up and the main job, the whole transmitter with the FSM in d_cosim at the typical corner:

    make function

Set-up and the unit tests:

    make test

One bench at one corner while designing is `make bench BENCH=gain CORNER=ss_cold`, and the whole
sign-off is `make signoff`. CI is `bash .ci/run`.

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
