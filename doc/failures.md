# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from
schematic runs at tt unless the entry says otherwise.

## Preamplifier oscillated near 7.4 GHz

The first transient of the whole chain showed a 7.4 GHz tone of 0.35 V at the output with no
baseband drive. Both common-source stages had tuned loads at the drain and a tuned network at
the gate, and Cgd closed the loop (a tuned-input, tuned-output oscillator). A cascode device on
each stage, gate at vdd, removed the feedback path. That output tone went away, but a
common-mode oscillation near 8.3 GHz, which the balun hides from the output, stayed unseen until
the whole-circuit runs (see "Preamplifier oscillating in common mode at 8.3 GHz").

## LO gates started far off their bias

With LO_I = cos the LO sources sit at their peak at t = 0, so the operating point charged the
LO coupling capacitors to plus and minus 0.32 V. With 0.5 pF and 10 kohm this decayed over 5 ns,
and for the first transients one switch of each pair was always on, so conversion was 20 dB
low. The coupling is now 0.25 pF with 2.9 kohm (0.75 ns), which settles within the first few
nanoseconds of every bench.

## Tanks resonated near 8 to 10 GHz

The first inductor values left the mixer load, stage 1 and stage 2 resonating at 8.4, 8.5 and
8 GHz, because the parasitic capacitance was well below the estimate. An AC run of each tank
sized the cap_cmim that now tunes it to 5.25 GHz.

## Gm stage compressed at the rated input

At the first sizing (M1 40/0.3, beta1/beta2 = 12, tails 44/0.5) the gain was -4.5 dB and the
Gm stage was already 0.4 dB compressed at the rated input and 2 dB at twice it, so the output
P1dB was -7.3 dBm. Two causes: the PMOS tails had a Vdsat of 0.32 V with 0.35 V across them,
and a wide, low-Vov input pair let the triode devices M2 saturate at about 80 uA. A DC sweep of
the differential current over 13 sizings picked M1 25/0.3 and M2 4.6/0.3 (beta1/beta2 = 5.4,
a = 2.36), whose gm stays within 0.1 dB up to 0.5 V peak differential, with tails of 264/1.
The output P1dB moved to +1.2 dBm at tt.

## Subtracting mirror of the trim DAC ran high

The full-scale reference is the difference of the two replica currents. The mirror that
subtracts them sees about 0.2 V more Vds on its diode than on its output, and with the
difference only 6 % of the replica current this made the reference 28 % to 46 % high. The
replica input was raised to 128 mV (a quarter of the difference is then the signal), and the
reference diode ratio was set to 96 units for a 1 mV LSB at tt. The error still moves with
corner, until the rework in "Trim LSB spreads with corner".

## Offsets under mismatch far beyond the budget

The first mismatch runs of the cal bench at tt gave 13 to 33 mV of equivalent offset against
the 6 mV (1 sigma) budget. The fold sinks (0.95 mA, 38/0.5) and the PMOS tails (44/0.5) carry
far more current than the 0.6 to 0.8 mS Gm stage turns into a millivolt, so their mismatch
dominates. The sinks are now 60/2 and the tails 264/1, each sized for about 3 mV (1 sigma).

## Start-up was never exercised

The first slow-ramp runs passed with the start-up circuit removed, because the PMOS gate line
started at 0 V with the supply and pulled the core on by itself. Filter capacitors from the
PMOS gate line to vdd and from the NMOS gate line to vss now hold the core off through the
ramp, as they would in silicon, and with the start-up sense device on the wrong net the core
stays off at -20 C.

## A delayed sine is not silent before its delay

ngspice's SIN source holds VO + VA sin(phase) before its delay, so a cosine tone meant to start
after calibration put 63 mV of DC on the I channel during the search. The bench baseband is a
behavioural source that ramps the tone on over 2 ns from its start time.

## Numerical carrier error

A 16 ns carrier run compared against reltol 1e-6 with a 2 ps step showed the carrier phasor at
the tap 10 % off with gear and reltol 1e-3, 4 % with gear and 1e-4, and 1 % with trap and 1e-5.
The error is mostly a rotation, which moves no null. The benches keep gear with reltol 1e-4,
which SG13G2 needs to avoid timestep failures.

The function bench runs at reltol 1e-3 to halve its time. The output carrier after trim does not
survive that well. The cal bench's transmit deck of tt sample 1, run again at 1e-3, read 43.59 dBc
against 47.40 dBc at 1e-4 (same codes 27 and 38, same transistors), so the function bench's cs_dbc
near 45 dBc is good to about 4 dB and its codes are the result to trust. The cal bench stays at
1e-4, although 1e-3 would have saved about 70 CPU minutes of each CI run.

Since then the whole-circuit RF decks integrate trapezoidally at reltol 1e-3 with a 5 ps step
ceiling, and the function bench at a 10 ps ceiling, which read the same deck at 47.05 and 46.60
dBc against 47.06 dBc at gear 2.5 ps ("Steps rejected under gear and under XSPICE's trtol").

## FSM slot is longer than planned when a trial is kept

The strobe comes from one negedge register and is high and low for a whole cycle each. With the
55 ns settling before the first strobe and a track pulse with its guard, a kept trial needs 6
cycles; an undone one stays at 4. A full search takes 196 to 236 cycles (7.8 to 9.4 us), still
within the 10 us limit.

## Icarus quirks met by the FSM benches

Icarus returns 1 from $isunknown on any concatenation, so the reset test uses an XOR reduction
compared with x. It reads a garbled %d plusarg as a number with only a warning, so the replay
reads plusargs as text and checks the digits itself. A missing vvp image makes ngspice's d_cosim
hang, so the benches compile first and check the image exists.

## Trim DAC moved the carrier through its capacitance

After the first cal runs the FSM's codes made the carrier worse, not better. A sweep of the I
code at tt with a quiet baseband showed the carrier step per code varying from 2 to 13 mV at
the tap, with a jump of 9 LSB worth between codes 31 and 32, while the DC offset at the fold
nodes moved linearly. Each unit's drain node carries tens of fF, and the steering switches moved
that capacitance between fold_p and fold_n with the code. On nodes that carry the quad's LO
ripple this is an LO imbalance, so it leaked carrier that no DC trim can null. The DAC now feeds
the fold nodes through 2.9 kohm with 0.49 pF to ground at its side. After the change the step
is 1.83 mV per code at the tap within 6 % over codes 31 to 48, and the carrier at code 32 fell
from about 5 mV equivalent to 0.07 mV at the tap.

## Output P1dB at ss_cold, four attempts

The row asks at least -4 dBm at every corner. Attempt 1 (M1 40/0.3, beta1/beta2 = 12, tails
44/0.5): -7.3 dBm at tt, with the Gm stage compressed first. Attempt 2 (beta1/beta2 = 5.4, tails
264/1): +1.2 dBm at tt and -4.47 dBm at ss_cold, where the mixer output is 1.3 dB compressed at
four times the rated input and the PMOS tails are 0.13 V short of saturation. Attempt 3 (stage 2
from 5.9 to 6.7 mA a side at tt, 4.4 mA at ss_cold): -4.17 dBm at ss_cold, still set by the Gm
stage. The folded Gm stage needs about 0.2 + 0.77 + 0.25 + 0.16 V at 1.08 V (input common mode,
M1 Vsg at the Vov that gives the flat gm, the source's swing at the -4 dBm input and the tail's
Vdsat). Attempt 4 met the row: the tails redrawn from 264/1 to 528/0.5 um, the same area, for a
Vdsat of 0.15 V at tt against 0.21 V; stage 2 biased from a threshold-referenced current instead
of the constant-gm core, so it runs 6.5 to 7.5 mA a side over the corners; and the mixer load
resistor 25 % longer. On the extracted core the output P1dB is +2.52, +0.04 and above +2.92 dBm
at tt, ss_cold and ff_hot (`signoff sim signoff/upmix.toml gain --corner CORNER`). At the -4 dBm
input the tails are still 0.062 V short of saturation at ss_cold and M1 0.082 V short at ff_hot,
so the stage's headroom stays open in signoff/pending.

## Trim LSB spreads with corner

The cal bench printed an equivalent LSB of 0.60 to 0.74 mV at ss_cold, 1.04 to 1.19 mV at tt and
2.22 to 2.43 mV at ff_hot (5 mismatch samples each). An operating point of the DAC beside the main
Gm cell showed why: the subtracting mirror (6/2 against a 48/2 reference diode) held its diode at
0.64 V and its output at 0.29 V at tt (0.76 and 0.27 V at ff_hot), half in triode, so the
reference ran 46 % above the replica's difference at tt and 122 % above at ff_hot; the unequal
drains also unbalanced the replica pair itself. The replica's 0.92 um degeneration device and
0.5 um tails did not follow the main cell's 4.6 um and 1 um devices either. The fix: the mirror
and the reference diode at one current density (128/2 against 50/2), so their drains sit within
40 mV; 256 mV of replica drive, so the difference is 0.4 of the smaller current and a mirror error
is multiplied by 2.5, not 6; the replica's tails and degeneration at the main cell's lengths and
finger widths; 100 reference units for 1.1 mV at tt. The operating point now gives 0.83, 1.08 and
1.28 mV at ss_cold, tt and ff_hot, of which 0.9 to 1.1 is the intended scaling with vdd. The cal
bench at tt prints 1.13 to 1.23 mV.

## Function bench runs past its time-out

The first whole-circuit run with the FSM in d_cosim needed more than the bench's 60 minutes at
tt: with the detector in, the circuit has about 260 MOS and gear with reltol 1e-4 took steps of
1.6 ps on average, 2.4 s of CPU per simulated ns with the machine shared. The resumed run now
takes reltol 1e-3 for its own deck, which halves the steps. Over its first 80 ns the carrier at
the detector tap read 2 % lower and 4 degrees rotated against reltol 1e-4, which moves no
decision and costs about 0.2 dB of suppression. The cal bench keeps reltol 1e-4.

## FSM unknown at tt because reset started at time zero

In the first runs at tt and ss_cold every code bit of the FSM came out unknown (0.5 of vdd from
the bridge), while ff_hot ran. The bench held rst_n low from time zero, so Icarus never saw a
falling edge and the asynchronous reset never fired; only the registers that the bench-only
wrapper loads became known, and the rest stayed unknown. The bench now holds rst_n high for 5 ns,
pulls it low and releases it at 20 ns.

## Detector saturated by a 2 LSB start at ff_hot

At ff_hot the resumed search started 2 LSB from the model's code and undid every trial, ending
2 LSB off at 29.6 dBc. That run had three faults of the bench and one of the circuit, found
later and noted below: the FSM resumed before the reset pulse, its code lines stood at half of
vdd, it was clocked twice a period, and the preamplifier oscillated at 8.3 GHz. The reading that
the detector's range was too small for the tap's LSB came from that run and is withdrawn. What
stands: one LSB is about 1.8 mV peak at the tap at tt, against the 1 mV the detector was sized
for, because the preamplifier gives more gain than planned.

## FSM resumed before the reset pulse

With the reset pulse moved after time zero, the whole-circuit run at ss_cold ended with code bits
at half of vdd (unknown from the bridge) and no cal_done; the runs at tt and ff_hot were stopped.
The resume wrapper took over at the first falling clock edge with rst_n high, and the clock's
step from unknown to 0 at time zero counts as one: the start codes went in at time zero, the
reset pulse cleared them, and the FSM began its full search from code 32, which cannot end within
1.2 us. A deck of the FSM and its bridges alone, with the old wrapper, held code 32 past 200 ns.
The wrapper now resumes only after it has seen rst_n fall, the same deck shows the start codes
from 30 ns, and the function bench fails unless the codes at 60 ns are the start codes.

## Code lines at half of vdd in the whole-circuit run

Once the resume worked, a 150 ns run at ss_cold still showed every code line that should be high
at 0.54 V, half of vdd, while the detector controls reached vdd. The FSM's digital code nets
carried the names of the analog pins they drive through 50 ohm (ci0 to cq5), and ngspice tied
the two; the detector controls had digital names of their own (en_d and so on) and were whole.
The digital code nets are now named ci0_d to cq5_d. Every earlier whole-circuit run, the ff_hot
run of the note on the detector below among them, had its codes at half of vdd, so the buffers in
tx_top read them by their own threshold at each corner.

## FSM clocked twice a period in d_cosim

The first whole-circuit run at tt after the two fixes above ended 5 LSB off at 28.6 dBc, with
cal_done at 0.37 us and neither a comparator strobe nor a swap in the whole run. The bench's input
bridge had two thresholds (0.4 and 0.6 of vdd), so every clock edge passed through unknown, and
Icarus counts 0 to x and x to 1 as two rising edges: the FSM ran two states a clock period, its
one-cycle strobe and swap lasted a fraction of a nanosecond, and each trial was kept on a stale
comparator output. A deck of the FSM and its bridges alone showed the same timeline, and the
same FSM in plain Icarus did not. The bridge now has one threshold at half of vdd, and the deck
alone gives the FSM's own slot timing (track from 52 to 132 ns, strobes at 232 and 312 ns).

## Preamplifier oscillating in common mode at 8.3 GHz

With the bench's timing mended, the run at tt still kept a trial that raised the carrier at the
output from 1.26 to 3.02 mV. The detector's square-law node sat at vdd in the whole-circuit run
while the block bench put it at 77 mV for the same tap carrier. Saving the tap showed a tone near
8.3 GHz, 7 to 13 mV in common mode and 2 to 3 mV differential, with the detector both enabled and
disabled; with the detector taken out it rose to 17 mV and stayed for the whole 80 ns run at a
fixed frequency, so it was an oscillation of the preamplifier and mixer load, not ringing. The
tuning capacitors of both preamplifier stages sat across the pair, so the common mode was tuned
only by the parasitics and kept the inductors' Q. Each is now split into two of twice the value
with 118 and 59 ohm from the middle to vss: the carrier at the tap stayed at 2.92 mV and the 8.3
GHz tone fell to 0.3 mV, the residue of the start. The detector's square law adds the two sides,
so it answers common mode as strongly as the carrier; it stays so for now, and a common-mode
tone at the tap would blind it again.

## First trial kept in the wrong direction at tt

With the preamplifier quiet, the run at tt still started at Q code 47 (the model's 45 plus 2),
kept its first trial, 49, with both strobes saying lower, and ended 4 LSB off at 28.64 dBc; at
ss_cold every trial was undone and the codes stayed 2 LSB off (35.76 dBc). The resume had
enabled the detector only 20 ns before its first track, against sixteen cycles in the FSM's own
wait, so the wrapper now waits the last three cycles with the detector enabled (the first hold
comes 220 ns after the enable). The outcome at tt did not change. The cause was the detector
oscillating in the whole circuit, in the next note.

## Detector oscillating in common mode near 6 GHz

In the whole circuit the detector's two tuned stages oscillated in common mode for as long as it
was enabled, so `live` and the held sample both sat near vdd and the comparator decided on its
offset. A 120 ns run of tx_top at tt (codes 24 and 45, detector enabled, reltol 1e-3, a 0.1 ns
current kick into each tuned stage at 2 ns) gave, over its last 40 ns, a 5.85 GHz tone of 387 mV
in common mode at the stage 1 drains and 1.30 V at the stage 2 drains, with `live` at 1.19 V
against 73 mV at the operating point. The LO made no difference. Both stages' cascode gates hung
on det_en, which in tx_top is the output of a minimum inverter, so the two sides' common mode
closed a loop through the cascodes' Cgd. The tanks' tuning capacitors sat across each pair, so
their common mode was tuned only by parasitics. The block bench fed the tap and the controls
from ideal sources through 50 ohm and never saw it.

Each stage's cascode gates now have a line of their own, 2 kohm from det_en and 2 pF to vss, and
each tuning capacitor is split in two of twice the value with 500 ohm from the middle to vss, as
in the preamplifier. The NMOS bias line is filtered with 1 pF. The same run then showed no tone at
all after the kick with the LO off (under 1 uV at every drain), and `live` at 73.6 mV; with the LO
on, `live` read 76 mV and the stage 2 drains carried the 34.7 mV carrier. The function bench then
met its rows at every corner (README). The detector bench now drives the block through the
preamplifier, the balun and tx_top's control inverters.

The stability bench, run on the detector, tx_top and bias netlists from before the fix, reads
spur_mv = 1381 mV at tt (schematic): a 6.04 GHz common-mode tone at the detector's stage 2 drains,
the same with the LO on and off, with `live` at 1.19 V against 73 mV. On the present netlists it
reads 2.2 uV at tt, 2.1 uV at ss_cold and 4.6 uV at ff_hot. The diagnostic run above had also
shown a common-mode tone of about 1 mV near 7.9 GHz at the preamplifier's stage 2 drains with the
LO on. It did not appear in the stability bench with the reset codes, nor in a 120 ns run with
codes 24 and 45 under trap and under gear. The largest common-mode tone there is the 4th LO
harmonic (21.0 GHz, 1.24 mV), which the guard band leaves out, so the earlier reading is taken to
be an artefact of that run's own analysis. The square law still adds both sides, so the
detector's common-mode rejection is only that of its two stages: the detector bench reads 8.7 dB
at tt.

## Gear damping hides a marginal oscillation

Every bench integrates with gear, which SG13G2 needs to avoid timestep failures. Gear adds damping
of its own: a lossless 5 GHz tank lost 62 % of its swing in 20 ns at a 10 ps step and reltol 1e-4,
so under gear a stage with a small margin reads as a decaying ring. The stability bench therefore
runs trapezoidal at reltol 1e-3 with a 5 ps step, which ran at every corner without a timestep
failure. High harmonics read low under gear as well (the 21 GHz LO harmonic read 35 % lower than
under trap).

## Follower too slow at ss_cold

The follower's PMOS load had its gate on ib, the NMOS bias line, so its current was vdd less an
NMOS Vgs less a PMOS threshold: 123 uA at tt, and very little at 1.08 V and -20 C. In a function
run at ss_cold with the oscillation of the last note removed by an ideal capacitor (a diagnostic
run, not a design), `follow` was still falling when the track ended and the held sample was taken
about 50 mV high, so a trial 4 codes off was kept and the run ended 3 LSB off at 32.7 dBc. The
load is now mirrored from a PMOS diode on a sinking output of the bias block (ibp_det, 50 uA, cut
by an NMOS switch while det_en is low). Its operating point gives 93, 59 and 147 uA at tt, ss_cold
and ff_hot, all in saturation. The function run at ss_cold ends 1 LSB from the model's code at
40.0 dBc, and the detector bench reads the held node within 0.5 mV of the follower at the end of a
track from either side at tt.

## Mixer core wiring unbalanced in its first drawing

Every track stack of the first drawing put the p net nearest the devices, so the n-side strips
crossed more tracks. Magic gave out_p 24.1 fF against out_n 30.6 fF, and fi_p 35.8 fF against
fi_n 40.1 fF, which is a carrier and image source of its own. The Q quad's output tracks now cross
over between the two cells and the lower Gm row swaps its p and n tracks, which gives 27.56 and
27.51 fF at the outputs and 38.42 and 37.51 fF at the fold nodes (extracted layout).

## Extracted core voids the gain bench

With the mixer core's layout key in the whole-circuit configuration, the gain run stopped with "no
such device n.xdut.xmix.xcore.xgi.xm1p": the bench read the Vdsat of M1 and of a switch from
devices inside the core, and the extraction renumbers them. Without the probes, a diagnostic run
with the extracted core at tt gave 6.19 dB of gain and +1.46 dBm OP1dB, against 6.86 dB and +1.95
dBm on the schematic. The bench now reads both from replica devices outside the core whose
terminals copy the core's port voltages. The first replica of M1 had the schematic's five 5 um
fingers while the layout draws ten 2.5 um fingers, and its current read 3 % under the tail that
feeds the real device (extracted core, ff_hot). The schematic and the replica now have the ten
fingers, and the gain bench prints the replica's current beside the tail's: they agree to the
last printed digit at tt, ss_cold and ff_hot (`signoff sim signoff/upmix.toml gain --corner
CORNER`, extracted core).

## Extracted wiring detuned the mixer load

With the layout key in, the gain fell from 6.86 to 6.19 dB at tt and to 2.38 dB at ss_cold,
under its row. The extraction adds about 20 fF differential on the core's outputs, which the
schematic did not carry, so the shared LC load tuned low. A diagnostic AC run (a differential
1 mA AC current into the mixer load inside the gain deck at tt, not a bench) put the load's peak
at 5.21 GHz with the schematic core and 4.99 GHz with the extracted one. The load capacitor went
from 9.2 to 8.45 um a side, which puts the extracted peak at 5.25 GHz (8.3 and 8.6 um gave 5.31
and 5.195 GHz). The gain is now 8.77, 6.42 and 7.00 dB at tt, ss_cold and ff_hot on the
extracted core (`signoff sim signoff/upmix.toml gain --corner CORNER`).

## Gm cell short of its transconductance at ss_cold

With the tails redrawn from 264/1 to 528/0.5 um for headroom (see "Output P1dB at ss_cold, four attempts"), the
mixer core's own row read 0.454 mS at ss_cold, under its 0.47. The tails carry nearly the same
current (0.306 against 0.302 mA), but the old ones sat in triode at ss_cold (Vsd 0.148 V against
a Vdsat of 0.163 V) and their 0.38 mS of output conductance at the sources took part of the
degeneration's place; the new ones are saturated (0.23 mS), and the triode degeneration, whose
Vov is least at ss_cold, sets the transconductance alone. The degeneration device went from 4.6
to 5.3 um (beta1/beta2 from 5.4 to 4.7), and the replica Gm cell of the trim DAC with it. The
drawn cell reads 0.542, 0.485 and 0.582 mS at tt, ss_cold and ff_hot (`make layout && signoff
run signoff/mixer_core.toml`, extracted), inside 0.47 to 0.6.

## Mixer core Gm bench with a copied LO bias

The first Gm bench of the core alone copied iq_mixer's tails, sinks and LO divider, so any change
there left the bench measuring another circuit. It now instantiates iq_mixer itself and holds the
LO by a DC current through each I gate's bias resistor, since the coupling capacitors keep a DC
level at the LO pins from reaching the gates.

## Swap dropped under a high strobe

The FSM lowered det_swap at the edge that reads strobe B, 160 ns into a trial slot, while the
strobe stayed high until 180 ns. The detector exchanges both the comparator's input pair and its
output pair with the swap, so the latched decision was exchanged on the very edge that read it.
The swap now stays high for one more cycle and falls at 200 ns, while the strobe is low, and the
fsm bench's model detector counts a swap change under a high strobe as a timing error (the earlier
FSM fails all 4538 cases on it).

## Gain and P1dB at the crossings

The first run of the crossings outside CI (`make crossings JOBS=3`, extracted core) missed two
rows. At ff_passive_wcs (ff transistors at 1.32 V and 85 C with res and cap wcs) the gain was
2.12 dB and the output P1dB -4.64 dBm, against 7.00 dB and above +2.92 dBm at ff_hot, which
differs from it only in the passives. At ss_hot (ss, 1.08 V, 85 C) the output P1dB was -5.04 dBm,
with the tails 0.13 V and the fold sinks 0.14 V short of saturation at the -4 dBm input.

Run again under the gain deck's trapezoidal setting, ff_passive_wcs gave 2.88 dB and -4.78 dBm.
One run each separated the passives (`signoff sim` of the gain bench at ff_hot with one passive
moved, extracted core):

| ff, 1.32 V, 85 C | Gain, dB | Output P1dB, dBm | Stage 2, mA a side |
|---|---|---|---|
| res and cap bcs (ff_hot) | 7.11 | +2.77 | 7.50 |
| res wcs, cap bcs | 4.99 | -2.26 | 5.82 |
| res bcs, cap wcs | 5.12 | above +0.71 | 7.50 |
| res and cap wcs (ff_passive_wcs) | 2.88 | -4.78 | 5.82 |

Each passive costs about 2 dB. The resistors act through the bias: the preamplifier's reference
was a threshold over an rppd, so both stages lost 22 % of their current at rppd wcs, while stage 2
drives the balun's fixed 50 ohm and gains nothing from the higher rppd. The capacitors act
through stage 1's tank, the highest-Q of the four, which peaked at 5.15 GHz at tt and so sat on
its falling slope at the 5.26 to 5.30 GHz band once cap_cmim rose. A small-signal deck from the
mixer output to rf_out showed the same split at all eight corners in seconds a run, and a third
cause: over temperature, the gm of the stages at a fixed current and the Q of the coils both fall
at 85 C, so the hot crossings were the low ones (62.0 to 62.9 dB ohm at ss_hot, ff_low and
ff_passive_wcs against 71.5 at ff_cold).

The fix takes half of the preamplifier's reference from the constant-gm core, whose current rises
at 85 C and with low rppd, and half from the threshold-referenced loop, which keeps stage 2 near
5.5 mA a side at ss_cold for its P1dB; and stage 1's tuning capacitors go from 13.7 to 12.9 um,
so that its tank peaks near 5.3 GHz at tt and cap_cmim 10 % off either way costs about the same.
A constant-gm loop of the stages' own 0.13 um devices was tried first and dropped: far from the
square law its gm still spread 1.70 to 2.35 mS over the corners at fixed rppd, and its second
device had too little drain voltage at 1.08 V. Figures after the fix are in the datasheet's
crossings table.

## Gain spread under mismatch

The cal bench's five samples spread plus or minus 0.55, 0.85 and 0.47 dB in gain at tt, ss_cold
and ff_hot. The Gm cell's transconductance alone (`signoff sim signoff/mixer_core.toml gm
--samples 5 --corner tt`, extracted core) spread 0.505 to 0.585 mS with its tail current, 0.462
to 0.550 mA, and the preamplifier's small-signal gain only plus or minus 0.24 dB. The tails follow
the bias block, whose constant-gm core and output mirrors were 4 to 16 um2 devices: their mismatch
moved every current of the circuit together. With the core and every mirror of its two lines
drawn at twice the width and length (the same W/L, four times the area), the same samples give
0.491 to 0.515 mA and 0.529 to 0.550 mS, and the gain bench's five samples at tt give 9.20 to 9.57
dB (`signoff sim signoff/upmix.toml gain --samples 5 --corner tt`, extracted core).

At ss_cold the spread stayed at plus or minus 0.56 dB: the gain bench's five samples gave 8.47,
8.31, 8.14, 7.35 and 8.41 dB (`signoff sim signoff/upmix.toml gain --samples 5 --corner ss_cold`,
extracted core, 86 reference units in the trim DAC), sample 4 with its tail at 0.297 mA against
0.314 to 0.317 and stage 2 at 5.39 mA. The trim_range deck, which holds the bias block and one Gm
cell and runs in seconds, gave that sample's gm as 0.468 mS against 0.499 to 0.506. With the
kit's mm_ok=0 on every device of the bias block (in a copy of the tree) the five samples fell
within 0.487 to 0.500 mS; the other samples moved as well, so turning one device's mismatch off
appears to shift the draws of the devices after it, and such runs only bound a block's share.
Sizes keep the draws, so the cause was traced by growing devices instead: the core's 2 um devices
and every mirror of vp and vn at 4 um with the same W/L brought sample 4 to 0.480 mS, and the core
resistor at 4/40 um from 2/20 um to 0.483 mS against 0.500 to 0.506; in a constant-gm core I R is
about half the input device's overdrive, so its threshold and sheet errors move the current by
twice their relative size. The cascodes at four times their area moved it by 0.3 % more and were
left as they were. The gain bench's five ss_cold samples then give 7.67 to 8.50 dB (plus or minus
0.42 dB; same command, the bias block of commit 7ed675f with the trim DAC at 86 units), and the
current bench at tt 23.71 mA. The last 4 % of sample 4 was not traced.

## Trim range short at the low-supply corners

The trim_range bench's first run, on the DAC as it was, gave a range of 25.0 mV at ss_cold sample 1
and 22.0 mV at ss_hot, against 28 mV (`signoff sim signoff/upmix.toml trim_range --corner ss_cold`
and the crossings configuration, extracted core). At 1.08 V and 85 C the main cell's tails sit in
triode and its gm rises to 0.83 mS, which the replica, with a single 5.3/1.5 um degeneration
device and roomier tails, did not follow. The 2 um units and subtracting mirror added up to 16 %
of corner spread, because the fold nodes sit 0.29 to 0.64 V against the reference diode's Vgs. The
fix: five copies of the main 5.3/0.3 um degeneration device in series on each side of the
replica, replica tails 2 um long with their input pair centred on 0.2 V at 1.08 V, every NMOS of
the DAC 16 um long, and 88 reference units for 1.10 mV at tt. A replica drive of 64 mV or less
followed the triode tails better but doubled the subtracting mirror's error and was dropped. With
the larger bias mirrors of "Gain spread under mismatch" the range is 31.4 mV at the lowest of
fifteen samples (ss_cold), but 27.98 mV at ss_hot without mismatch, 0.5 mV less than before them.
86 reference units gave 28.14 to 29.09 mV at ss_hot over five samples, until the bias core grew
to four times its area (below, "Gain spread under mismatch"), which raised the main cell's gm at
ss_hot to 0.863 to 0.908 mS and left 27.91 mV. 84 units, an LSB of 1.13 to 1.16 mV at tt, give at
least 28.36 mV at ss_hot, 33.22 mV at the other four crossings and 32.97 mV at the CI corners
(`signoff sim crossings/upmix.toml trim_range` at the five crossings and `signoff sim
signoff/upmix.toml trim_range` at the three corners, five samples each, code of commit 7ed675f,
extracted core). The fold sinks widened later for the output P1dB at ss_hot raised the cell's gm
there again, and the reference went to 78 units ("Fold sinks out of saturation at ss_hot").

## Function bench's tone before the longest resume

In the clean-clone CI of commit 449f475 the function bench at ss_cold stopped with "cal_done did
not rise before the baseband tone started". Its decisions were right: from Q code 51 the trial at
53 was undone, 49 kept, 48 undone and 50 kept, since the circuit's best code there is 50 and the
model's 49. A kept trial takes 6 cycles against 4, so an undone and then a kept trial at both
steps is the longest resume, and it raised cal_done at 1.16 us, after the tone's start at
1.085 us. The tone now starts at 1.2 us and the run ends at 1.315 us, about 8 % more of the
bench's transient.

## Gm stage headroom, an attempt taken and withdrawn

A block deck of the I/Q mixer at 3.35 times the rated drive (benches/gm_headroom.sp, the gain
bench's margins from the worst instant, checked against its sweep to 1e-5 V) showed the fold
node, set by a divider of vdd through the switches' Vgs, at 0.47 to 0.50 V at the fast 1.32 V
corners, where M1 left saturation by up to 0.17 V, and at 0.20 to 0.25 V at the slow 1.08 V
ones, where the 60/2 um sinks, with a Vdsat of 0.25 to 0.47 V, fell short. The first attempt
replaced the divider by a replica stack (a copy of the sink reference under a copy of a switch,
fed from the tails' reference), widened the sinks to 595/3 um and lengthened the tails to
635/1 um, with the Gm row kept at 0.485 to 0.588 mS. M1 and the sinks then held positive margins
at all eight corners, but the tails stayed short at five. On the reworked preamplifier `make
crossings` (commit 035bc68, extracted core) gave 6.28 to 12.32 dB and -3.84 to +1.71 dBm at the
five crossings, against 6.17 dB and -4.76 dBm at ss_hot without it, since the triode sinks had
been taking part of the signal current there. The trim DAC's replica followed the longer tails
(380/3 um tails and 81 reference units, at least 28.18 mV at ss_hot and an LSB of 1.24 to 1.30
mV at tt), and function, cal at tt and the gain bench's five ss_cold samples were met (58.23,
51.57 and 40.34 dBc within 1 LSB; 44.82 to 49.03 dBc; 7.66 to 8.52 dB).

The clean-clone CI of commit 0af8b6e then failed model_im3_agreement at ss_cold. The twotone
bench's transistor two-tone read the upper third-order product at -88.5 dBc at -25 dBm in,
against -57.7 dBc for the lower one, and -48.5 and -45.6 dBc at -19 dBm in: a null of the upper
product near the lower level, so the fitted slopes were 1.00 and 7.65 and the bench refused the
sweep as outside the small-signal region. Its planted degeneration fault was not caught either:
the faulty copy's model fit at ss_cold stopped ("polynomial misses a level by 0.60 dB"), so no
OIP3 item went from pass to fail. The same CI's runs took about 2.5 times the CPU
minutes of the earlier clean-clone CIs, the comparator-path deck, which holds no part of the
mixer, among them (9 minutes against about 4); the cause was not traced. The circuit change was
withdrawn and the Gm stage is as before it, so the attempt stays recorded here and gm_headroom,
the output P1dB at ss_hot and the trim range there stay open.

## Gm stage headroom, a wider input pair

Two more attempts widened M1 to lower its Vsg, both on the schematic core unless marked, in a configuration
outside the tree (block deck of the folded Gm stage at 3.35 times the rated drive, all eight
corners; the Gm cell's own deck at the three CI corners; the gain bench at ss_hot).

| Variant | Tails short at | M1 short at | Gm cell, mS | Gain and OP1dB at ss_hot |
|---|---|---|---|---|
| as built: 25/0.3 um M1, 5.3/0.3 um M2, LO common mode from a divider, 60/2 um sinks | 6 corners, by up to 0.13 V | 5, by up to 0.17 V | 0.483 to 0.572 | 6.19 dB, -4.68 dBm |
| the first attempt's 595/3 um sinks, replica LO common mode and 635/1 um tails | 6, by up to 0.15 V | none | 0.479 to 0.577 | 7.53 dB, -3.82 dBm (extracted core) |
| and M1 three times as wide, 75/0.3 um, with M2 9.5/0.3 um | 4, by up to 0.10 V | 5, by up to 0.06 V | 0.418 to 0.589 | not run |
| and the tails twice as wide, 1056/0.5 um | 4, by up to 0.07 V | 5, by up to 0.07 V | 0.437 to 0.622 | 2.11 dB, -8.03 dBm |

The wider pair took 0.15 to 0.17 V off M1's source, but the tails gained only 0.04 to 0.12 V at
the worst instant, because at this drive each source follows its gate up by most of the 0.21 V
peak a side. With M1's drain then nearer its source, M1 itself fell short at the fast corners
unless the fold node came down, which the sinks' Vdsat does not leave room for at ff_low. The
less degenerated cell followed its tail current (0.33 to 0.85 mA over the corners) more closely,
so its gm left the Gm cell's row of 0.47 to 0.6 mS, and the conversion gain at ss_hot fell by
4 dB (its cause was not traced). By the headroom sum at ss_hot, 1.08 V less the 0.2 V input common
mode, the 0.21 V peak and the tail's 0.15 to 0.17 V Vdsat leaves M1 about 0.5 V of Vsg at 0.5 mA,
which is weak inversion for any practical width. The tails' margin at the low-supply corners is
out of reach in this Gm stage at its input common mode. gm_headroom stays open with the figures
of the gain bench.

## Fold sinks out of saturation at ss_hot

At ss_hot (ss, 1.08 V, 85 C) the output P1dB was -4.68 dBm against -4 dBm (gain bench of the
crossings on commit 7ed675f, extracted core), with the fold sinks 0.138 V and the tails 0.126 V
short of saturation at the -4 dBm input. The 60/2 um sinks ran at a Vdsat of 0.40 V there, since
slow NMOS at 85 C carry their current at a large overdrive. A larger share of the preamplifier's
reference from the bias core (three quarters against half) was tried first: stage 2 at ss_hot
moved from 6.68 to 6.73 mA and the P1dB not at all, while the supply current at ff_low and
ff_passive_wcs rose to 26.40 and 26.55 mA. Widening the sinks alone multiplied their current, as
they mirror the 3.5/2 um diode, and starved the quads (gain 1.0 to 4.7 dB at ss_passive_bcs).
Widened with their diode at the same current, they gave -4.44, -4.13, -3.96 and -3.91 dBm at two,
three, four and five times the width (gain bench at ss_hot, crossings configuration, extracted
core). At four times the width the sinks' Vdsat at ss_hot is 0.24 V and the gain there rises from
6.32 to 7.21 dB. The tails, still 0.12 V short, set the rest, so the P1dB meets its row at ss_hot
by only 0.03 dB.

The two-tone bench, whose null of an IM3 product at ss_cold stopped the earlier headroom attempt,
reads -56.1 and -55.2 dBc at ss_cold with these sinks and 0.88 dB between the model and the
transistors (`signoff sim signoff/upmix.toml twotone --corner ss_cold`). The sinks in saturation
raise the main cell's gm at ss_hot, which cut the trim range there to 27.28 mV, so the trim DAC's
reference went from 84 to 78 units, for at least 28.52 mV at ss_hot and an LSB of 1.20 to 1.23 mV
at tt (trim_range bench, five samples a corner, code of commit b6777b6).

The larger LSB costs the stretch row. In the clean-clone CI of commit b6777b6 the cal bench's
lowest sample after calibration gives 44.80, 39.43 and 44.56 dBc at tt, ss_cold and ff_hot,
against 45.19, 42.73 and 45.95 dBc with 84 units and the narrow sinks (clean-clone CI of commit
7ed675f), so the 45 dBc stretch is now unmet at every corner while the 35 dBc row holds. The
specification's P1dB row at a crossing was put ahead of the stretch.

## Output P1dB at ss_hot under a linear reference

The gain bench took the small-signal gain as the mean of its three lowest sweep points, half, one
and two times the rated drive. At ss_hot (ss, 1.08 V, 85 C) the third of them is already 1.08 dB
compressed, so the reference sat about 0.5 dB low and the 1 dB point landed 1.1 to 1.5 dB high:
-3.97 dBm was read where the stage reaches -5.0 to -5.4 dBm. The sweep now starts at a quarter of
the rated drive, and the drop is referred to that point alone (the rated drive is 0.30 dB below
it at ss_hot, so a third-order curve is about 0.02 dB down there). Between the two points around
the drop the gain ratio is interpolated against input power. Re-read this way, the circuit of
commit fdf270f gives -5.22 dBm at ss_hot, +1.25 dBm at tt and -2.91 dBm at ff_passive_wcs (gain
bench, extracted core), and the crossings configuration holds a row of the output P1dB at ss_hot.

At ss_hot the tails are out of saturation even with no signal: M1 needs 0.78 V of Vsg at 0.43 mA,
so its source sits at 0.98 V and a tail has 0.097 V against its 0.168 V Vdsat. In triode the
tails act as resistors, which adds to the cell's transconductance: the mixer core's gm deck reads
0.95 mS at ss_hot, against 0.51 mS with the tails and their diode on a supply 0.15 V above vdd
(a diagnostic deck, not a circuit). That extra gm is lost on the half of the swing where a tail
returns to saturation, so the stage compresses about 10 dB before its 1 dB point. With the tails
on the higher supply the gain bench at ss_hot gives -2.25 dBm, but only 2.57 dB of gain.

Three attempts, each with the gain bench at ss_hot (crossings configuration, schematic core unless
marked):

| Attempt | Gain at ss_hot, dB | OP1dB at ss_hot, dBm | Outcome |
|---|---|---|---|
| none (extracted core) | 7.21 | -5.22 | row missed |
| 1: M1 50/0.3 um with M2 10.6/0.3 um, the same a | 4.65 | -4.40 | missed; gm 0.50 to 0.72 mS over the eight corners, over its row at tt and ff_hot |
| 2: M1 50/0.3 um, M2 8/0.3 um, mixer load resistor twice as long | 5.83 | -1.61 | met at ss_hot, but -4.21 dBm at ss_cold and the gm cell 0.458 mS there |
| 3: mixer load resistor alone, 1.4 (extracted core), 1.6, 2, 2.5 and 3 times as long | 8.54 to 10.62 | -4.32, -3.93, -3.51, -3.14, -2.93 | taken at 2.5 times: 10.33 dB and -3.25 dBm on the extracted core |

A wider pair lowers M1's source by 0.12 V and gives the tails room at rest at every corner, but
it also takes away the tails' triode gm at ss_hot, and its lower Vov narrows the cell's linear
range where the tails carry least, at ss_cold. M1 75/0.3 um with M2 16/0.3 um gave 5.23 dB and
-7.77 dBm at ss_hot; that was not traced further. The mixer load sets how much swing the Gm stage
must carry for a given output, so a longer load resistor lowers the stage's swing at the output
P1dB without touching the core. The tank then has less loss, so the gain rises at every corner,
and the detector sees more carrier a code: model_cal counts its window at 2.42 and 12.37 codes at
tt against 3.65 and 18.62 before (`signoff sim signoff/upmix.toml model_cal --corner tt`, extracted
core).

The planted degeneration fault, M2 at a fifth of its width, then read 6.70, 5.06 and 7.95 dBm of
model OIP3 at tt, ss_cold and ff_hot, over the +4 dBm row. M2 at a tenth and at a seventh of its
width stopped the model's fit at ss_cold ("polynomial misses a level by 0.63 dB"), and a run that
gives no figure is no catch, as the clean-clone CI of commit 1a66f98 showed for the tenth; at 0.8
um the row failed at ss_cold alone, by 0.29 dB. The fault is now M2 drawn 2.5 um long against 0.3
um, the input pair's finger width typed as its length, which reads 3.57, 3.08 and 3.97 dBm at tt,
ss_cold and ff_hot (`signoff sim signoff/upmix.toml model --corner tt,ss_cold,ff_hot` in a copy
with each patch, extracted core, and the same in the fault's runs of the clean-clone CI of commit
b8376e3). The tails stay in triode at rest at ss_hot, and gm_headroom
stays open.

## Comparator fault copies without the drawn core

With the mixer core's layout key in the whole-circuit configuration, `make comparator-faults`
stopped: its copies hold only tracked files, so they had no drawing for signoff to extract, and a
first fix that ran `make layout` in each of the three copies at once failed in two of them
(make's exit status 2, with the output not kept). The script now draws the core once in the tree
and copies the drawing into each patched copy; a run of its preparation with the simulations
left out put the drawing in all three copies. The two copies it had left were simulated by hand
with `signoff sim signoff/upmix.toml function --corner tt`, and all three faults were caught
(datasheet, "Recorded runs").

## Degeneration fault against a tanh model

The model's first signal path was two tanh laws fitted to the path deck. A tanh's OIP3 is about
twice its output saturation whatever its input scale, and the triode degeneration sets mostly the
input scale, so no degeneration slip moved the model's OIP3 past +4 dBm: M2 at 26.5 um gave an
estimated 9.8 dBm at tt. M2 at 1.06 um, a fifth of its width, made the Gm stage expand (its gain
rose 3.7 dB over the levels), which no tanh carries, so the fit raised and the `model` bench
crashed, and a crash is no catch. Each stage is now an odd polynomial, a1 x + a3 x^3 + a5 x^5,
fitted by linear least squares on its describing function with either sign of a3. The healthy
design gives 12.51, 11.36 and 12.87 dBm at tt, ss_cold and ff_hot, and the 1.06 um slip 1.46 dBm
at tt and 1.99 dBm at ff_hot (`signoff sim signoff/upmix.toml model --corner C`, extracted core).

## Faulty Gm stage refused at ss_cold

With the 1.06 um slip at ss_cold the Gm stage's gain rises 3.4 dB up to 5 times rated and then
falls 0.65 dB, and the fitted quintic turned over at 0.842 V, under the 0.882 V top level. The
fit refused it, so the fault crashed the bench at that corner. A law that stops rising between
the two top levels is now clamped where it turns over, and its residuals are taken on the clamped
law: that stage then fits within 0.35 dB. A turnover below the second-highest level is still
refused. With the clamp the slip reads 1.46, -1.28 and 1.99 dBm at tt, ss_cold and ff_hot,
each under the +4 dBm row, and the healthy design 12.51, 11.36 and 12.87 dBm (`signoff sim
signoff/upmix.toml model --corner tt,ss_cold,ff_hot`, extracted core, in a copy with the fault's
patch and in the project). The healthy Gm stage at ss_cold also turns over, at 0.873 V, and is
clamped there; that is above the two-tone's levels, so its OIP3 is the same as before the clamp.
Under the trapezoidal setting of the whole-circuit decks the fault's own runs in the clean-clone
CI read 2.50, 0.54 and 2.46 dBm at tt, ss_cold and ff_hot, against 11.48, 8.69 and 12.23 dBm for
the healthy design in the same CI.

## Detector window collapsed at ff_hot in model_cal

model_cal first took the detector deck's figures as the block bench computes them, with one LSB
as 1 mV peak at the tap: a gain saturates where 1 mV^2 of change no longer moves its level by the
comparator's threshold. At ff_hot the threshold is larger than the level step between 0 and 1 mV,
so high gain read saturated at 0.27 codes, the model's trials all tied and the search left the
codes at 32 and 32. One code is 2.4 to 2.7 mV at the tap, so model_cal now takes the threshold
per code squared at the narrower axis; the window then reads 4.5 to 4.9 codes in high gain at the
three corners. At ss_cold the same post-processing stopped on its common-mode check, whose burst
carried 4.70 mV against its 5 mV schedule; model_cal does not read the common-mode figures, and
rescales the level ladders by the tap carrier the deck measured (about 6 % low at ss_cold).

## Two-tone products leaking from the settling

The transistor two-tone first read its window from 20 to 120 ns, and gave 11.21 dBm at tt with
an IM3 slope of 3.18. The gain still drifts for tens of ns after the tones start (about 8 ns time
constant at ss_cold), and the drift leaks into the product bins 10 MHz from the tones. From 40 ns
tt read 10.64 dBm; the window now opens at 60 ns, after which the products stay within 0.1 dB at
every corner. Linear resampling onto the measurement grid also made products of its own, about
-84 dBc, so the two-tone measurement resamples with four-point cubic interpolation, which leaves
them under -130 dBc.

## Several FSM searches in one d_cosim run

To keep the fsm bench to about a CPU minute, one ngspice run holds up to 16 searches, each with
its own FSM and model instance. Icarus's d_cosim shim carries at most 32 bits a port, and a single
72-bit output port hung ngspice, so a batch gets a generated top with one 18-bit port a copy.
Runs of 24 copies or more crashed ngspice (an allocation of -2 GB, or a segmentation fault), so a
batch holds 16. Searches run in batches gave the same codes and cal times, within 2 ps, as the
same searches run alone.

## Model IM3 above the transistors' at ss_cold

The twotone bench (`signoff sim signoff/upmix.toml twotone --corner tt,ss_cold,ff_hot`, model and
extracted core) reads the model's OIP3 at 12.44, 11.19 and 12.83 dBm against the transistors'
10.59, 9.03 and 11.12 dBm, 1.85, 2.16 and 1.71 dB apart, so model_im3_agreement (2 dB) misses at
ss_cold. Three laws were tried on the same path runs:

| Attempt | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| tanh per stage | 1.19 dB | 0.65 dB | 1.36 dB | model bench with the tanh law, earlier runs |
| odd quintic per stage, all five levels (the model now) | 1.85 dB | 2.16 dB | 1.71 dB | twotone bench |
| odd cubic per stage, the three lowest levels | 1.78 dB | 2.68 dB | 1.48 dB | the laws evaluated in Python on the twotone bench's path runs |

The tanh law meets the row but carries no degeneration slip (above). The cause was found with one
extra run at ss_cold: the transistor two-tone at 25 mV a tone a leg with the mixer load and the
tap saved. The products read -64.4 and -65.6 dBc at the mixer load against the model's -66.6 dBc,
but -54.9 and -55.3 dBc at the tap against -61.9 dBc: the preamplifier makes about 7 dB more
third-order product under a two-tone than its law fitted on a single constant-envelope tone gives.
A bias that follows a constant envelope, and so offsets part of the compression, but not a 10 MHz
beat would do this; that explanation was not tested by a run of its own. A memoryless law fitted
on one tone cannot carry such a difference; the model would need a state that follows the
envelope, which is not built. The row stayed in signoff/pending with these figures.

That explanation was wrong. The path deck that fits the laws ran gear at a 10 ps step, which
read the 5.3 GHz tap about 0.7 dB under the 2.5 ps two-tone, and its damping bent the fitted law: at tt its cubic and quintic terms read -53.4
and -1357 under gear and -108.1 and +210.1 under trap at 5 ps. With the path deck on the
whole-circuit decks' trapezoidal setting ("Steps rejected under gear and under XSPICE's trtol")
the twotone bench reads the model at 11.43, 8.62 and 12.21 dBm against the transistors' 10.61,
9.04 and 11.14 dBm, 0.82, 0.42 and 1.07 dB apart at tt, ss_cold and ff_hot (`signoff sim
signoff/upmix.toml twotone --corner CORNER`, model and extracted core), and the row is met.

## CI over its time

The clean-clone CI of 2026-12-24 (`bash .ci/run`, empty HOME, 8 cores) passed but took 97 min 1 s
of wall time and 644 CPU minutes, against the plan's 60 minutes and 360. Its run table was
estimated from single runs with the machine idle or lightly loaded; with eight runs at a time the
model bench at tt took 6.5 min against 4.8 min alone, and the function corners took 72 to 74 min
against the 45 of the earlier record. After the cal bench's cut (its before-trim carrier taken from
the leak run) a sample still takes 8.4 to 10.1 CPU minutes at this load. The README's run
table now gives the CI's own times, and the miss stays in signoff/pending as cpu_budget.

The larger cause was the integration, not the benches' length: under gear at reltol 1e-4, and
with XSPICE's trtol of 1 in the function bench, the whole-circuit decks rejected about one step in
three ("Steps rejected under gear and under XSPICE's trtol"). With those decks trapezoidal at
reltol 1e-3, the clean-clone CI of commit 3202b4d took 36 min 34 s and 219 CPU minutes. The cal
and function benches then gained the comparator-path deck at their own corner and seed, about 2 to
4 minutes a cal sample under load, and the clean-clone CI of commit 07e0e0b took 33 min 49 s of
wall time and 223 CPU minutes of user and system time (sign-off runs 220 by their file times),
under both bars; that of commit 4d2b810 took 32 min 20 s and 212. cpu_budget left
signoff/pending.

Those three cuts (the before-trim carrier from the leak run, the trapezoidal setting, and the
comparator-path deck stopped after the last figure the benches read) are the attempts at the
specification's aim of 30 minutes. With the FSM's flow added, the clean-clone CI of commit 454c815
took 35 min 9 s and 238 CPU minutes, 234 of them in sign-off runs. Even packed perfectly on eight
cores, 234 CPU minutes take 29.3 minutes, and the planted faults follow the spec check for another
3.2, so the aim is out of reach with the present benches. The largest share is the
comparator-path deck, about 4 of each cal sample's 6 to 7 minutes and 21 runs in all, which the
rework of the detector replaces; ci_time stays in signoff/pending.

## Steps rejected under gear and under XSPICE's trtol

Two causes made the whole-circuit runs cost more than their steps. Under gear at reltol 1e-4 and a
10 ps ceiling, the cal bench's transmit deck (tt, sample 1, extracted core; `rusage all`) took
22,509 steps and rejected 10,507 more, 405 s alone. And any XSPICE device in a circuit makes
ngspice lower trtol from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A'
devices"), so the function bench's deck, with the FSM's bridges, was held to a local error seven
times tighter than the decks without them: over its first 100 ns at tt it rejected 8,983 of 28,205
steps and took 284 s, against 10,091 steps, 19 rejected and 114 s with `set xtrtol=7`.

The transmit deck was run again at each setting; gear at 2.5 ps (reltol 1e-3 and 1e-4 read within
0.01 dB of each other) and trap at 2.5 ps are the references:

| Method, reltol, step ceiling | Carrier suppression, dBc | Sideband rejection, dB | Upper sideband, dBm | CPU s |
|---|---|---|---|---|
| gear, 1e-4, 10 ps (the earlier setting) | 46.92 | 52.71 | -7.67 | 405 |
| gear, 1e-3, 10 ps | 44.95 | 49.93 | -10.00 | 175 |
| gear, 1e-4, 5 ps | 47.17 | 51.22 | -7.52 | 348 |
| trap, 1e-4, 10 ps | 47.07 | 51.59 | -7.30 | 280 |
| trap, 1e-3, 10 ps (function bench) | 46.60 | 53.97 | -7.42 | 150 |
| trap, 1e-3, 5 ps (other whole-circuit decks) | 47.05 | 51.48 | -7.19 | 245 |
| trap, 1e-4, 2.5 ps | 47.15 | 51.55 | -7.15 | 459 |
| gear, 1e-4, 2.5 ps | 47.06 | 51.50 | -7.21 | 484 |

Trapezoidal integration at reltol 1e-3 with a 5 ps ceiling is held by its ceiling, rejects no
step, and agrees with both references to 0.1 dB at half their cost. The cal bench's leak and
transmit decks, the gain and model_gain decks, the path deck and the twotone bench now take it,
the last after its OIP3 at tt read 10.61 dBm against 10.59 at gear 2.5 ps. The function bench
takes trap at a 10 ps ceiling with `set xtrtol=7`: at 5 ps its 1.2 us would outlast the time CI
has. The detector deck takes trap at its own 5 ps ceiling; it saved no time there. Gear had been
kept for timestep failures on SG13G2, which none of these runs met at tt, nor any run of the
next clean-clone CI at the three corners.


## Carrier suppression stretch against the trim LSB

After calibration the lowest of five mismatch samples gives 44.17, 41.32 and 42.92 dBc at tt,
ss_cold and ff_hot (cal bench, extracted core, clean-clone CI of commit dc674f7), so 6 of 15
samples miss the 45 dBc stretch. Carrier suppression is 20 log(126 mV / residual) at the rated
input, so 45 dBc needs the equivalent offset after trim under 0.709 mV. With an LSB q on each
axis and every decision right, the residual can reach half an LSB on both axes, q/sqrt(2), so the
stretch needs q at most 1.0 mV at every corner and in every sample. The specification's 6-bit DAC
of about plus or minus 32 mV sets q at 1.0 mV, and the plan lets it move with vdd to 1.1 mV at
1.32 V and keeps at least 28 mV of range at 1.08 V (q at least 0.875 mV). The cal bench prints
1.02 to 1.12 mV at tt and 1.28 to 1.36 mV at ff_hot, and the worst residuals there, 0.78 and
0.90 mV, are what that quantisation allows. At ss_cold the LSB is 0.79 to 0.92 mV but one sample
ends 1.08 mV off, one code from its best, where the detector's window and dead zone in codes
decide. The stretch therefore needs an LSB held within 0.875 to 1.0 mV over supply, temperature
and process, which the trim range and the detector's window in codes of the next issues set. No
attempt at the stretch itself has been made; it stays in signoff/pending.

## Output return loss, three attempts

The stretch row asks the output return loss better than -10 dB at 5.25 GHz. It read -7.99, -6.17
and -9.19 dB at tt, ss_cold and ff_hot (s22 bench, extracted core, clean-clone CI of commit
dc674f7). Each stage 2 inductor (1.2 nH, Q = 10) is about 400 ohm in parallel a side, and with the
cascodes' output resistance and the detector tap the drains show 666, 748 and 590 ohm differential
at tt, ss_cold and ff_hot (AC decks with the balun removed). The balun, built for 200 ohm, turns
that into 21.5, 18.2 and 27.3 ohm at rf_out, and the cap_cmim corners detune the tank by about
4 %, which adds 12 to 15 ohm of reactance there. Three changes to the output network were each
run with the s22, gain, stability and current benches (`signoff sim signoff/upmix.toml BENCH
--corner tt,ss_cold,ff_hot`, extracted core):

| Attempt | s22, dB (tt, ss_cold, ff_hot) | Gain, dB | OP1dB, dBm |
|---|---|---|---|
| None | -7.99, -6.17, -9.19 | 9.25, 7.27, 7.11 | +1.72, -0.91, +2.77 |
| 1: 358 ohm rppd across the stage 2 tank | -30.75, -15.86, -18.29 | 6.03, 4.54, 3.44 | -1.18, -3.54, at least -0.52 |
| 2: 810 ohm across the tank, its capacitors 19.4 to 18.4 um | -13.86, -11.30, -12.69 | 7.84, 6.29, 5.29 | +0.51, -1.83, at least +1.31 |
| 3: balun for 400 ohm (4.3 nH, 218 fF), 1.59 kohm across the tank, its capacitors 19.6 um | -28.91, -12.05, -13.01 | 8.92, 7.16, 6.30 | +0.87, -1.20, +1.21 |

A resistor alone meets the row by throwing signal current away: attempt 1 loses 2.7 to 3.7 dB of
gain and leaves 0.44 dB of margin at ff_hot. With the balun's ratio following the tank, the
resistor only has to lower the tank's Q enough that the corner detuning stays inside -10 dB, so
attempt 3 loses 0.33, 0.11 and 0.81 dB. It keeps the current at 23.86 mA and the largest tone
after a kick at 27.4, 22.2 and 15.4 uV, and the mixer's headroom within 0.01 V of before. Its
stage 2 drains swing further, 1.914, 1.620 and 1.959 V peak over the compression sweep.

Attempt 3 was then run with the calibration. Its higher tank resistance raises the carrier at the
tap by 31 %, from 2.54 to 3.32 mV a code at tt, so model_cal counts the detector's window at 3.24
and 16.52 codes at tt against 4.22 and 21.55 before (3.89 and 19.44 at ff_hot, 4.96 and 23.30 at
ss_cold). At tt the nominal null sits about 21 codes from the reset codes, beyond the low-gain
window, so every I trial of the first pass is undone and the model's search leaves I at 32. The
function bench at tt then ended 4 LSB from the model's code at 19.69 dBc, missing both function
rows (`signoff sim signoff/upmix.toml model_cal --corner tt,ss_cold,ff_hot` and `... function
--corner tt,ss_cold,ff_hot`, extracted core; ss_cold and ff_hot ended at 48.59 and 47.35 dBc).
The detector's own rows, counted in millivolts at the tap, were unchanged (`... detector --corner
tt`). Attempt 3 was therefore not taken: the output match waits for the detector's window in
codes to widen, and the output network is as before.

## Flow script removed the bench's own log

The first run of the flow bench under `signoff sim signoff/upmix.toml flow` finished the flow and
then stopped with signoff unable to read command.log. flow/run.py cleared every *.log in its work
folder before starting, so that a stale report could not be read, and under signoff that folder
is the run folder, where signoff keeps the command's own log. The script now removes only the
logs and timing reports it writes itself, and the next run printed its figures and met the three
flow rows.

## Routed FSM against the kit's density rules

The flow's own KLayout deck gave 15 errors on the first routed block, and with the platform's
metal fill 13, every one a global density rule (Activ, GatPoly, Metal1 to Metal5 and their fill
coverage). The 150 um block reads 18.6 % Activ, 9.0 % GatPoly and 8 to 23 % metal, against
minimums of 35, 15 and 35 %, because the rules are set for a filled chip. IHP's filler script ran
its metal fill for over 20 minutes on this block and was stopped. The flow script therefore runs the
kit's full deck without the density rules for drc_violations (0), and runs the density rules alone
to print density_rules_failed (7), which gates nothing. The filled chip is where they are judged.

## Carrier suppression at the rated output

The cal and function benches read carrier suppression with -17 dBm available a channel, which
gave -4.2 dBm of upper sideband at tt and about -1.4 dBm at ff_cold (ff, 1.32 V, -20 C), 8 to 11 dB
above the rated -12 dBm output. They now set each run's baseband for the rated output, from the
gain of a leak run with 10 mV more DC on I. Read there, the circuit of commit 4648482 gave 31.75
to 42.44 dBc at ff_cold and 33.84 to 52.81 dBc at ss_cold, five samples each
(`signoff sim crossings/upmix.toml cal --corner ss_cold,ff_cold`, extracted core).

At the rated output the carrier suppression is 20 log(79.4 mV / (Gv r q)), where Gv is the
voltage gain to rf_out, q the trim LSB referred to the input and r the residual in LSB (up to half
an LSB on each axis). The trim range row holds q at 0.875 mV or more, so Gv q must be smallest where
the gain is highest, and there it was largest. The replica's drive was a divider of vdd, so the
1.32 V corners carried 10 % more LSB, and at ss_hot the main cell's triode tails raise its gm,
which set the reference count for the range there. At ff_cold q was 1.25 to 1.28 mV at 15.7 dB
of gain, so the rated output needed only 35 mV of baseband against up to 0.9 mV of residual.

The first attempt was taken. The replica's drive is now 0.67 and 0.18 of a node made of an NMOS
Vgs and the bias current over 2 kohm, 213 mV apart at tt. It does not follow vdd, and its two
terms move against each other with temperature and process. The reference diode, the subtracting
mirror and the units are twice as wide at 16 um, because at ss_hot the fold nodes sit near 0.27 V,
where units of one finger lost 8 % of their current. With 78 units the trim_range bench gives
(extracted core, five samples a corner):

| LSB, mV | tt | ss_cold | ff_hot | ss_hot | ff_cold | ff_low | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|---|---|---|---|
| divider of vdd | 1.20 to 1.23 | 1.14 to 1.16 | 1.43 to 1.47 | 0.92 to 0.94 | 1.25 to 1.28 | 1.14 to 1.16 | 1.15 to 1.20 | 1.46 to 1.49 |
| Vgs and IR drive | 0.96 to 0.97 | 0.94 to 0.96 | 1.15 to 1.17 | 0.98 to 1.01 | 0.96 to 0.98 | 0.93 to 0.96 | 1.09 to 1.11 | 1.18 to 1.20 |

The least range is 28.90 mV, at ff_low. With the bench's leakage model mended (next entry) the cal
bench gives 39.29 to 47.42 dBc at ff_cold and 38.68 to 43.51 dBc at ss_passive_bcs
(`signoff sim crossings/upmix.toml cal --corner ss_passive_bcs,ff_cold`, commit 66783bf,
extracted core), and at least 39.70, 37.97 and 38.08 dBc at tt, ss_cold and ff_hot (clean-clone
CI of commit 66783bf). A drive of the bias current over an rppd alone moved with
that current's own spread (34 to 79 uA over the corners) and gave a range of 22.7 mV, and a
cascoded subtracting mirror had too little headroom at these Vgs. A variant that flattens the
gain instead, with stage 1's and the mixer's load resistors in rsil (whose resistance rises about
3100 ppm/K) and 3 nH coils in stage 1, gave 9.0 to 12.4 dB over the eight corners (gain bench,
extracted core, in a copy of the tree). It was not taken, because the DAC met the rows alone and
the variant moves stage 1's common-mode peak to 5.85 GHz.

## Leakage model of the cal bench off the transistors

With the new DAC, ss_passive_bcs sample 3 still gave 29.24 dBc, although the FSM around the model
had found the model's best codes. Quiet runs of that sample at its codes, settled, read 3.7 mV
(0.7 LSB) of carrier at the tap apart from the model, the same at every code near the null. Two
errors of the bench added up to it. The leak runs read the carrier from 6 ns, before it settled:
on ss_cold sample 2 a window from 6 ns read 0.63 mV off the settled carrier at rf_out (0.4 LSB),
one from 16 ns 0.075 mV, and the error is common to every code pair, so it moved the null. Bit 5's
error came from the unit currents alone, and the major carry was off by more than they show: on
ss_passive_bcs sample 3 the steps to codes 31 read 1.5 and 3.2 mV off the prediction, while the
steps to 33 read within 0.06 mV. The leak window now starts at 16 ns, and two more leak runs, at
codes 31 on each axis, give bit 5's error. The same sample then gives 42.99 dBc.

The function bench sets its tone from the same gain, and its whole-circuit run integrates at
10 ps against the leak runs' 5 ps. At 10 ps the gain read 0.52 dB lower at ss_cold and 0.23 dB
higher at ff_hot, and the tone landed 0.67 dB under the rated output at ss_cold, more than the
0.5 dB the bench allows, so it gave no figure. The function bench's leak runs now integrate at
its own 10 ps.

## Held sample short of a kept trial at ss_cold

At the rated output the function bench at ss_cold read 34.995 dBc, under its 35 dBc row, with the
codes 1 LSB from the model's (Q 50 against 51; clean-clone CI of commit 66783bf, extracted core).
Its strobes show why. After the trial at Q 51 was kept, the 40 ns track slot took the held sample
from 748 mV only to 605 mV, still falling, so the trial at Q 50, whose square-law level was 50 mV
above that at 51, read lower on both strobes. At 1.08 V and -20 C the held node sits near 0.6 V,
where the NMOS half of the track switch is off and the 2 um PMOS half has little overdrive, about
20 ns with the 1 pF hold capacitor. Both halves now have three fingers (6 and 6.6 um), so the net
charge left on the hold capacitor keeps its sign. The held sample then settles at 567.5 mV, the
trials at 50 and 52 are undone, and the run ends at the model's codes at 43.10 dBc
(`signoff sim signoff/upmix.toml function --corner ss_cold` in a copy of the tree with the wider
switch). The detector bench at tt gives a dead zone of 0.65 LSB squared against 0.60 before.
The earlier clean-clone CIs ended 1 LSB off at ss_cold as well, read at -17 dBm available a
channel, where the carrier suppression still had 4.5 dB over its row.
