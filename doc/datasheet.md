# ensign-upmix datasheet

ensign-upmix is a 5.25 GHz direct-conversion transmitter front end for a 5 GHz WLAN radio, in the
sg13_lv MOS of IHP SG13G2 at 1.2 V. It upconverts I and Q baseband at 10 MHz to the upper
sideband of the LO and drives 50 ohm single ended. After reset release a calibration FSM trims the
baseband DC offset of each Gilbert cell with a 6-bit DAC until an on-chip detector sees the least
carrier, then disables the detector and holds the codes. The Gm stages are linearised by
triode-region MOS degeneration (a = 1 + beta1/(4 beta2)).

At the typical corner it gives 12.8 dB of conversion gain, +2.5 dBm output P1dB and 39.7 to 62.4
dBc of carrier suppression at the rated -12 dBm output after calibration under mismatch, from
24.0 mA at 1.2 V with the detector off. The calibration ends 8.0 us after reset release.

Every figure here names its run and its source. "Extracted core" is the whole circuit with the
mixer core's C extraction and every other block's schematic (transistors with the kit's junction
areas, and estimated wire loads on the top-level nets). "Schematic" is a block without the mixer
core. "Model" is the Verilog-A model (model/upmix_tx.va), whose parameters each model bench fits
from short block decks on the extracted core at its own corner. The figures of the cal, function,
model_cal, stability and detector benches come from `signoff sim signoff/upmix.toml BENCH --corner
...` on the circuit of commit 728d851, and unless a figure says otherwise every other one from the
clean-clone CI of commit 66783bf on 2026-12-26 (`bash .ci/run` with an empty HOME), whose circuit
differs only by the detector's track switch, three fingers a side in 728d851 against one. `signoff
sim signoff/upmix.toml BENCH --corner CORNER` makes the same run alone.

## Block diagram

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

| Block | File | Typical current |
|---|---|---|
| I/Q mixer with the drawn mixer core | spice/iq_mixer.sp, spice/mixer_core.sp, layout/mixer_core.py | 4.5 mA |
| Trim DACs, two | spice/trim_dac.sp | 0.5 mA |
| Preamplifier, two stages | spice/preamp.sp | 2 and 7 mA a side |
| Balun | spice/balun.sp | none |
| Bias | spice/bias.sp | 1.0 mA |
| Detector, calibration only | spice/detector.sp | 4 mA |
| Top level with input buffers | spice/tx_top.sp | 0.1 mA |
| Calibration FSM | rtl/cal_fsm.sv | logic |

## Ports

The analog part is the subcircuit tx_top. Its digital inputs are buffered by inverters on chip.

| Port | Direction | Level |
|---|---|---|
| bbi_p, bbi_n, bbq_p, bbq_n | in | DC coupled to PMOS gates, common mode 0.20 V, rated 126 mV peak differential per channel at 10 MHz (-17 dBm available from 50 ohm a leg) |
| loi_p, loi_n, loq_p, loq_n | in | 5.25 GHz, -3 dBm available per pair from 50 ohm a leg (0.32 V peak EMF a side), AC coupled on chip |
| rf_out | out | single ended into 50 ohm, through the balun |
| code_i0 to code_i5, code_q0 to code_q5 | in | trim codes, offset binary, 0 to vdd |
| det_en, det_gain, det_track, det_swap, cmp_clk | in | detector enable, high gain, track (1) or hold (0), comparator inputs swapped, comparator strobe, 0 to vdd |
| cmp_lower | out | 1 when the present carrier is lower than the held sample, 0 to vdd |
| vdd, vss | supply | 1.08 to 1.32 V |

The FSM (module cal_fsm) drives the codes and the detector controls of tx_top and reads cmp_lower.

| Port | Direction | Function |
|---|---|---|
| clk | in | 25 MHz, 0 to vdd, 0.5 ns edges |
| rst_n | in | asynchronous reset, active low; the calibration starts at its release |
| cmp_lower | in | comparator decision, read at the rising clock edge 20 ns after each strobe |
| code_i[5:0], code_q[5:0] | out | trim codes, 32 at reset |
| det_en, det_gain, det_track, det_swap, cmp_clk | out | detector controls; cmp_clk comes from a falling-edge register |
| cal_done | out | high once the codes hold |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.08 to 1.32 V, 1.2 V typical |
| Temperature | -20 to 85 C |
| LO | 5.25 GHz quadrature, -3 dBm available per pair |
| Baseband | 10 MHz, common mode 0.20 V, rated -17 dBm available per channel |
| Clock | 25 MHz |
| Load | 50 ohm at rf_out |

Sign-off runs three corners: tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C, passives wcs) and ff_hot
(1.32 V, 85 C, passives bcs), and five fixed-seed mismatch samples at each where matching matters.
Five crossings of the ranges run outside CI (below).

## Electrical characteristics

Conversion gain is the upper sideband power in 50 ohm over the available power of one baseband
channel; the figure over both channels is 3 dB lower. Carrier suppression and sideband rejection
are read from one spectrum with the upper sideband at the rated -12 dBm output. The bench sets the
baseband for it from the gain of the same sample and corner, which a leak run with 10 mV more DC
on I gives, prints the sideband it reached and fails beyond 0.5 dB from -12 dBm. The output P1dB is the output at which the gain of
a 50 MHz tone has fallen 1 dB below its gain at a quarter of the rated input. The equivalent
offset is the differential baseband DC voltage that gives the measured carrier. A figure
"printed" has no limit.

| Row | Limit | tt | ss_cold | ff_hot | Source | Run |
|---|---|---|---|---|---|---|
| Conversion gain | at least 3 dB | 12.85 dB | 10.98 dB | 11.84 dB | extracted core | gain |
| Conversion gain, each of 5 mismatch samples | at least 3 dB | 12.78 to 13.06 dB | 10.85 to 11.26 dB | 11.74 to 11.95 dB | extracted core | cal |
| Output P1dB | at least -4 dBm | +2.54 dBm | +0.25 dBm | +3.53 dBm | extracted core | gain |
| Upper sideband over image, no mismatch | printed | 64.6 dB | 63.7 dB | 66.4 dB | extracted core | gain |
| Sideband rejection, 5 samples | at least 28 dB | 50.06 to 73.88 dB | 49.13 to 62.48 dB | 50.15 to 61.84 dB | extracted core | cal |
| Carrier suppression after calibration at the rated output, 5 samples | at least 35 dBc | 39.70 to 62.43 dBc | 37.97 to 53.66 dBc | 38.08 to 50.05 dBc | extracted core | cal |
| Carrier suppression after calibration, stretch | at least 45 dBc | unmet, lowest 39.70 dBc | unmet, lowest 37.97 dBc | unmet, lowest 38.08 dBc | extracted core | cal |
| Carrier suppression before trim (codes 32, 32), rated output | printed | 15.15 to 19.82 dBc | 16.67 to 23.90 dBc | 13.58 to 19.56 dBc | extracted core | cal |
| Equivalent offset before trim | printed | 5.24 to 9.04 mV | 3.94 to 8.91 mV | 6.12 to 12.32 mV | extracted core | cal |
| Equivalent offset after trim | printed | 0.04 to 0.52 mV | 0.13 to 0.77 mV | 0.18 to 0.73 mV | extracted core | cal |
| Trim LSB, I and Q | printed | 0.94 to 0.99 mV | 0.93 to 1.02 mV | 1.10 to 1.17 mV | extracted core | cal |
| Trim range of the I DAC, 5 samples | at least 28 mV | 29.80 to 29.91 mV | 29.03 to 29.57 mV | 35.76 to 36.20 mV | extracted core | trim_range |
| Whole circuit with the FSM in d_cosim, carrier suppression | at least 35 dBc | 42.19 dBc | 43.10 dBc | 44.08 dBc | extracted core | function |
| Final code against the model's code | at most 1 LSB | 0 LSB | 0 LSB | 0 LSB | extracted core and model | function |
| Calibration time from reset release at 25 MHz | at most 10 us | 7.99 us | 8.07 us | 7.75 us | model with the FSM | model_cal |
| Output IP3, tones at 6 and 7 MHz | at least +4 dBm | 12.67 dBm | 10.17 dBm | 13.52 dBm | model | model |
| Model gain against the transistors' | at most 1 dB | 0.19 dB | 0.65 dB | 0.18 dB | model and extracted core | model_gain |
| Model OIP3 against the transistors' two-tone near 60 and 70 MHz | at most 2 dB | 0.16 dB | 0.10 dB | 0.19 dB | model and extracted core | twotone |
| Transistors' OIP3 near 60 and 70 MHz | printed | 12.40 dBm | 10.11 dBm | 13.63 dBm | extracted core | twotone |
| Supply current, detector disabled | at most 26 mA | 23.98 mA | | | extracted core | current |
| Output return loss at 5.25 GHz, stretch | better than -10 dB | unmet, -7.62 dB | unmet, -5.88 dB | unmet, -9.00 dB | extracted core | s22 |
| Bias start-up after a 100 us ramp, over forced start, -20 and 85 C | 0.9 to 1.1 | 1.000 | 1.000 | 1.000 | schematic | startup |
| Stability, largest tone after a kick | at most 1 mV | 41.2 uV | 36.0 uV | 20.3 uV | extracted core | stability |
| Detector gain step | 12 to 16 dB | 14.63 dB | | | schematic | detector |
| Detector dead zone, 1 LSB = 1 mV peak at the tap | at most 1 LSB squared | 0.65 | | | schematic | detector |
| Detector saturation, high and low gain | at least 10 and 50 LSB | 10.63 and 54.26 LSB | | | schematic | detector |
| Detector load on each stage 2 drain, enabled and disabled | at most 15 fF | 12.42 and 12.28 fF | | | schematic | detector |
| Detector window in trim codes, high and low gain | printed (plan: 10 and 50) | 3.07 and 15.66 | 3.79 and 17.73 | 3.23 and 16.16 | detector and leak decks, extracted core | model_cal |
| Mixer core Gm cell transconductance | 0.47 to 0.6 mS | 0.537 mS | 0.486 mS | 0.595 mS | extracted | gm (signoff/mixer_core.toml) |
| Mixer core DRC, LVS and extraction | clean and matched | passed, 1419 um2 | | | extracted | signoff run signoff/mixer_core.toml |
| FSM self-checking bench around the model | 0 failures | 0 of 245 cases, 49 listed misses | | | logic and model | fsm |
| FSM reset test in Icarus | 0 failures | 0 | | | logic | fsm |
| FSM worst setup slack, slow and fast, 5 % derate | at least 0 ns | 9.895 ns | | | routed FSM | flow |
| FSM worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.128 ns | | | routed FSM | flow |
| FSM routing, antenna and DRC violations | 0 | 0 | | | routed FSM | flow |

The logic and flow rows run once, with no analog corner; the flow times its own slow and fast cell
corners. The fsm bench's 49 listed misses are nulls beyond the detector's window (tests/cases/
fsm_misses.txt), each with its reason. The current and detector rows run at tt only, as the
specification sets them.

## Calibration

From reset release until cal_done the LO and the baseband source must be on, with the source at
its normal common mode and DC offset but no signal.

After reset release the FSM enables the detector and waits 16 cycles. It then searches the I code,
the Q code, I again and Q again, in the detector's low gain on the first pass and its high gain on
the second. Each axis pass first tracks the carrier at the present code into the detector's held
sample. For steps of 16, 8, 4, 2 and 1 it then tries the code one step in the present direction
and, when that is not lower, one step the other way. A trial is kept only when both comparator
strobes, the second with the comparator's inputs swapped, say lower than the held sample, so the
comparator's offset, a tie or a saturated pair of levels always undoes a trial. A kept trial
becomes the held sample and sets the direction. A trial whose clamped code equals the present code
is skipped. An undone trial takes 4 cycles and a kept one 6, and at most 40 trials and 4 track
slots follow the start. The detector is then disabled, cal_done rises and the codes hold.
The codes are found at the supply and temperature of the calibration and are not corrected
afterwards. A later change of either moves the carrier off its null and can take the carrier
suppression below 35 dBc, so the calibration is repeated (a reset pulse) after the supply or the
temperature has moved.
The model with the FSM in d_cosim ends 7.99, 8.07 and 7.75 us after reset release at tt, ss_cold
and ff_hot, against the 10 us limit.

Each trim DAC steers 63 binary units between the two fold nodes of its cell, plus one fixed unit
to the negative side, so code 32 is balanced and one code moves the equivalent offset by about
0.96 mV at tt. Its full scale comes from a replica Gm cell at a fifth of the main cell, with the
main cell's device lengths and finger widths. The replica is driven by 213 mV at tt, tapped from a
node that holds an NMOS Vgs plus the bias current over 2 kohm, so the LSB follows the Gm stage
but not vdd: 0.93 to 1.20 mV over the three corners and five crossings (trim_range bench). The
carrier suppression at the rated output goes as the gain times the LSB, so the LSB must not rise
where the gain is highest, at 1.32 V and -20 C. The DAC reaches the fold nodes through 2.9 kohm
with 0.49 pF to ground on its side, because its own code-dependent capacitance on the fold nodes
otherwise leaks LO.

The detector taps the stage 2 drains through 19 fF, amplifies the carrier in two tuned stages with
a 14 dB gain step, squares it, and compares the present level with a held sample in a StrongARM
latch. Each RF stage's cascode gates sit on a line of their own, filtered from det_en by 2 kohm
and 2 pF, and each tank's tuning capacitor is split with 500 ohm from its middle to vss, so the
common mode of the two stages has no high-Q loop to oscillate in. The follower that charges the
hold capacitor settles the held node within 0.5 mV in the 35 ns track pulse.

The function bench runs the last calibration steps on the whole circuit with the FSM in d_cosim,
from the model's codes with Q moved 2 LSB away. At tt the trial at Q code 55 is undone, 51 is
kept, and 50 and 52 are undone, so the codes end at the model's 19 and 51.

![Last calibration steps at tt: code_q, and the detector's square-law output (live) and held sample with each strobe's decision](calibration.png)

The cal bench measures each mismatch sample's leakage on the transistors, runs the real FSM around
the model that carries it, and then transmits at the codes found. The spectrum below is the sample
with the least carrier suppression at tt.

![Output spectrum after calibration at tt, lowest of five mismatch samples: 44.7 dBc of carrier and 74.2 dBc of image](spectrum.png)

## Signal path

The baseband drives a folded Gm stage in each Gilbert cell. The PMOS input pair M1 (25/0.3 um, ten
fingers) is degenerated by two series PMOS triode devices M2 (5.3/0.3 um) whose gates sit on the
inputs, so the differential current stays linear while one side's degeneration device leaves
triode. beta1/beta2 is 4.7 (a = 2.18). PMOS tails of 0.53 mA at tt (528/0.5 um) feed the pair
from vdd, and NMOS sinks of 0.85 mA (240/2 um) at the fold nodes leave 0.32 mA a side for the NMOS
switching quad. The Q cell's quad is crossed onto the shared LC load, so that with LO_I = cos, LO_Q = sin,
I = cos and Q = sin the output is the upper sideband.

The mixer load (2.5 nH, Q = 10, tuned by cap_cmim and loaded by a 2/19 um rppd) feeds two cascoded
class A common-source stages, each with a tuned inductor load. The load resistor is long so that
the tank carries more of the gain after the Gm stage, which then needs less swing for a given
output. Both stages mirror a reference of their own
length that the bias block takes half from a threshold-referenced loop and half from its constant-gm
core, so stage 2 runs 6.99, 5.47 and 9.43 mA a side at tt, ss_cold and ff_hot. The cascodes keep the
two tuned stages stable. A lumped lattice balun (3.03 nH, 0.30 pF) turns the 200 ohm differential
drain load into 50 ohm.

![Output power and conversion gain against input at the three corners, 50 MHz tone](compression.png)

At the input that gives -4 dBm out the gain bench prints Vds - Vdsat of M1, a tail, a switch and a
fold sink: +0.140, +0.033, +0.545 and +0.191 V at tt, +0.270, -0.032, +0.561 and +0.123 V at
ss_cold, and -0.008, +0.055, +0.517 and +0.220 V at ff_hot. The P1dB row is met at every corner. The
negative margins are open (gm_headroom). Over the compression sweep, up to five times the rated
input, the inductor loads swing the stage 2 drains up to 1.927, 1.598 and 2.120 V peak at tt,
ss_cold and ff_hot (gain bench, drain_peak_v). The kit's voltage rating has not been read against
these figures.

## Model

model/upmix_tx.va carries, in continuous time, each channel's Gm stage and mixer load as an odd
polynomial of the baseband, the preamplifier as another on the RF waveform, the balun as a ratio,
the carrier leakage as a phasor per channel with its slope per trim code and each DAC bit's
error, and the detector with its gain step, dead zone and both saturation levels. Each bench that
runs it fits these from the path deck (the signal path with its code buffers and wire loads, five
drive levels at 50 MHz), five leak runs of the whole circuit (the reset codes, a step of 8 and the major carry to 31 on
each axis) and the comparator-path deck, at its
own corner. The clocking and the decisions are the real FSM in d_cosim.

![Conversion gain at the rated input, model against the transistors at the three corners](model_gain.png)

## Calibration FSM through the SG13G2 flow

`python3 flow/run.py` (the flow bench, `signoff sim signoff/upmix.toml flow`) takes rtl/cal_fsm.sv
through the stock OpenROAD flow scripts on the ihp-sg13g2 platform, with Yosys's read_slang, and
then times and checks the routed block. The flow repairs the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) cell corners together with 0.1 ns of hold margin, builds the clock tree with
leaves of at most 8, and repairs timing again with the tree in place. flow/cal_fsm.sdc gives the
25 MHz clock with 0.5 ns edges and 20 % of the period to each port outside the block. cmp_lower's
budget counts from the falling edge, because the comparator strobes on cmp_clk, which rises from
that edge. rst_n keeps a bound of half a period to the reset synchroniser and no hold check.

flow/sta.tcl times the routed block at each corner with a 5 % derate, early and late, on cell and
net delays, with recovery and removal counted. Both corners read the flow's one extraction
(OpenRCX with the platform's rules), so the wires are not taken at their own slow and fast RC. The detailed router's
and the antenna checker's last counts and the kit's full KLayout DRC deck (run_drc.py, density
rules apart) give the violations. A missing report or a line it cannot read stops the script with
exit 1.

| Figure | Value | Run |
|---|---|---|
| Cells after synthesis | 608, 45 of them registers | flow |
| Die and core | 150 by 150 um and 110 by 110 um, 8005 um2 of cells (69 % utilisation) | flow |
| Setup slack, slow and fast | 9.895 and 11.109 ns | flow |
| Hold slack, slow and fast | 0.387 and 0.128 ns | flow |
| Router, antenna and kit DRC violations | 0, 0 and 0 | flow |
| Slew, capacitance and fanout violations | 0 | flow |
| Density rules failed by the block alone | 7 | flow |

The kit's global density rules (Activ 35 to 55 %, GatPoly at least 15 %, Metal1 to Metal5 35 to
60 %) are judged on the filled chip, and a 150 um block of standard cells does not meet them by
itself: it reads 18.6 % Activ, 9.0 % GatPoly and 8 to 23 % metal with the platform's metal fill.
The script prints the count and does not gate on it. The flow's own `make lvs` fails as installed
and is not used.

## Stability

The stability bench kicks every tuned stage of the whole circuit with 300 uA for 0.1 ns and looks
at the last 45 ns of a 60 ns run for tones at the preamplifier's and the detector's stage 2 drains,
common mode and differential, with the LO on and off and the detector enabled and disabled. It
integrates with trap, because gear damps a marginal oscillation (Design failures, "Gear damping
hides a marginal oscillation"). The largest tone is 36.8 uV at tt, 35.8 uV at ss_cold and 20.5 uV
at ff_hot, each with the LO on and the detector enabled (extracted core). On the detector before
its fix the same bench read 1381 mV, a 6.04 GHz common-mode tone at the detector's stage 2 drains.

## Mixer core layout

The mixer core is drawn by layout/mixer_core.py from the kit's PCells. Each switching quad is
placed ABCDDCBA in units of 4 um with two fingers, with shorted dummies and substrate ties at both
ends. Each Gm pair sits in four NWells (p n over n p), each well holding input fingers on either
side of one half of its degeneration device, because every input device has its bulk on its own
source. The Q quad's output tracks cross over between the two cells to balance the wiring. The
core measures 1419 um2 and passes the kit's DRC, signoff's LVS and extraction, and a patch that
draws one quad unit on the wrong side is caught by LVS (`make layout && signoff run
signoff/mixer_core.toml`). The extraction adds about 20 fF differential at the core's outputs, and
the mixer load's capacitor is sized for the extracted core.

![Mixer core as drawn](mixer_core.png)

## Crossings of the ranges

`make crossings` runs the shortest bench of each block once at five crossings of the ranges,
outside CI (configuration crossings/upmix.toml, extracted core): ss_hot (ss, 1.08 V, 85 C),
ff_cold (ff, 1.32 V, -20 C), ff_low (ff, 1.08 V, 85 C), ss_passive_bcs (ss, 1.08 V, -20 C, res
and cap bcs) and ff_passive_wcs (ff, 1.32 V, 85 C, res and cap wcs). The rows are judged as at
the three corners, and the configuration adds a row of its own, the output P1dB at ss_hot, where
the Gm stage has least headroom, and one of carrier suppression under mismatch at ff_cold, where
the gain is highest. The gain, P1dB, stage 2, headroom, start-up and stability rows below are
from `signoff sim crossings/upmix.toml gain startup stability --corner ...` on the circuit of
commit a026cd4, whose trim DAC was still driven from a divider of vdd. The supply current and
trim rows are from `signoff sim crossings/upmix.toml trim_range current --corner ...` and the
carrier suppression from `signoff sim crossings/upmix.toml cal --corner ss_passive_bcs,ff_cold`,
both on commit 66783bf (five mismatch samples a crossing for trim_range and cal). The detector
bench, which `make crossings` also runs, was not run in either.

| Figure (limit) | ss_hot | ff_cold | ff_low | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|---|
| Gain (at least 3 dB) | 10.33 | 15.73 | 11.63 | 14.48 | 8.25 |
| Output P1dB (at least -4 dBm) | -3.25 | +3.39 | +0.90 | +1.32 | -0.90 |
| Stage 2 current, mA a side | 6.68 | 6.75 | 7.14 | 6.81 | 7.14 |
| Vds - Vdsat at the -4 dBm input, M1, tail, sink, V | +0.263, -0.106, -0.004 | -0.003, +0.247, +0.371 | +0.101, -0.071, +0.084 | +0.356, -0.045, +0.072 | -0.099, +0.094, +0.286 |
| Supply current (at most 26 mA) | 22.97 | 23.04 | 25.13 | 22.77 | 24.97 |
| Bias start-up ratio (0.9 to 1.1), -20 and 85 C | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| Stability (at most 1 mV), uV | 5.4 | 38.3 | 10.2 | 26.2 | 13.0 |
| Trim range, five samples (at least 28 mV) | 30.46 to 31.21 | 29.90 to 30.32 | 28.90 to 29.64 | 33.68 to 34.41 | 36.51 to 37.07 |
| Trim LSB, five samples, mV | 0.98 to 1.01 | 0.96 to 0.98 | 0.93 to 0.96 | 1.09 to 1.11 | 1.18 to 1.20 |
| Carrier suppression after calibration at the rated output, five samples (at least 35 dBc) | not run | 39.29 to 47.42 | not run | 38.68 to 43.51 | not run |

Every row is met at every crossing. The output P1dB at ss_hot is 0.75 dB above its row, short of
the design aim of 1 dB. There the tails are out of saturation even with no signal, because M1
needs 0.78 V of Vsg at 85 C on slow transistors, and in triode they add to the cell's gm (0.95 mS
at ss_hot in the mixer core's gm deck run there on the schematic core, against 0.486 to 0.595 mS
at the three corners on the extracted core). That extra gm fades as the swing brings a tail back
to saturation, so the stage compresses early, and the P1dB there rests on the mixer load keeping
the stage's swing small
(Design failures, "Output P1dB at ss_hot under a linear reference"). By the headroom sum the tails
cannot reach saturation at 1.08 V with the input common mode of the ports table. The trim range
holds at every crossing with 78 reference units, 0.90 mV above its row at ff_low (Design failures,
"Carrier suppression at the rated output"). Carrier suppression at the rated output goes as the
gain times the LSB, which is 2.12 mV at ff_cold and 2.08 mV at ss_passive_bcs (voltage gain from
the gain row, LSB from the trim row) and at most 1.29 mV at ss_hot, ff_low and ff_passive_wcs,
so the cal bench was run at the first two only. The earlier
run of the detector bench at the crossings, under gear at reltol 1e-4 and with its tt level
limit, gave no figure at ss_hot and ff_low and missed its saturation rows at ff_cold,
ss_passive_bcs and ff_passive_wcs; it was not repeated here, and its rework in trim codes is open
(Design failures, "Gain and P1dB at the crossings"; signoff/pending).

## Recorded runs

The function bench was run once at tt with the comparator broken in three ways, each a patch in
tests/faults applied to a copy of the tree by `make comparator-faults`. Each must end more than
1 LSB from the model's code (Q code 49), where the normal run then ended 0 LSB off at 43.34 dBc.
These runs were made when the function bench integrated with gear at reltol 1e-3 and XSPICE's
trtol of 1, and were not made again under its present setting.

| Patch | Final Q code | code_error_lsb | cs_dbc | Verdict |
|---|---|---|---|---|
| comparator_stuck_low | 51 | 2 | 33.54 | caught |
| comparator_stuck_high | 54 | 5 | 26.72 | caught |
| comparator_swapped | 54 | 5 | 26.72 | caught |

`make flow-missing-report` copies a finished flow folder (build/flow), removes the router's report
5_route_drc.rpt from the copy and reads the copy with `python3 flow/run.py --read`. Run on the
flow of `python3 flow/run.py`, the script printed "flow: missing report .../5_route_drc.rpt",
printed no figure and exited 1. The unit tests remove each report the script reads in turn.

## Open items

The open items and their reasons are in signoff/pending, which CI prints. In short: the carrier
suppression stretch row is unmet at the rated output at every corner, as is the output return
loss stretch; the detector's window is 3.1 to 3.8 codes in high gain and 15.7 to 17.7 codes in low gain
against the plan's 10 and 50, its comparator's offset and level limit are typed from tt runs, and
its square law adds both sides; the Gm stage's tails are out of saturation at ss_hot even with no
signal, and the tails or M1 lack headroom at the -4 dBm input at some corners and crossings, so
the output P1dB at ss_hot is 0.75 dB above its row against the 1 dB aimed at; stage 2's current
spreads +35 % from tt at ff_hot against the plan's 25 %; CI takes longer than the specification's
aim of 30 minutes and, with other runs beside it, than the plan's 60; and the 2.4 GHz path is not
built.
