Design review of the plan
=========================

The plan was reviewed before any design work by reviewers who had only the specification and the
plan. Each finding below is a failing case they showed, with its fix and the run that covers it.
Status says what has been run on this design so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - With I = cos, Q = sin, LO_Q = sin and both cells summed with one polarity, the output is the
       lower sideband, so gain, rejection and suppression read about 30 dB wrong.
     - serious
     - The Q cell's outputs are crossed onto the shared load (mixer_core), and the convention is
       stated once in the datasheet.
     - gain bench prints both sidebands; the measurement test with I and Q swapped must flip the
       sign of the rejection
     - met: the upper sideband is 80.9, 61.4 and 64.7 dB above the image at tt, ss_cold and
       ff_hot (gain bench, extracted core)
   * - 2
     - A stacked NMOS Gilbert cell leaves M1 or M3 out of saturation at ss_cold well below the
       -4 dBm output.
     - serious
     - Folded Gm stage: PMOS triode-degenerated pair, PMOS tails, NMOS fold sinks, baseband common
       mode 0.20 V, LO at -3 dBm.
     - gain bench prints Vds - Vdsat of M1, M3 and the switches at the input that gives -4 dBm
     - P1dB met: +2.54, +0.24 and +3.53 dBm at tt, ss_cold and ff_hot on the extracted core
       (clean-clone CI of commit b8376e3), with the tails redrawn 528/0.5 um, the fold sinks 240/2 um
       and the mixer load resistor 2/19 um. Headroom open: at the -4 dBm input the tails are
       0.032 V short of saturation at ss_cold and M1 0.008 V short at ff_hot, and at ss_hot the
       tails are short even at rest; six recorded attempts and the headroom sum at 1.08 V leave
       the tails short at the low-supply corners (Design failures, "Gm stage headroom, a wider
       input pair" and "Output P1dB at ss_hot under a linear reference"; signoff/pending)
   * - 3
     - A constant-gm bias gives stage 2 about 0.6 times its typical current at ss_cold, so P1dB
       falls below the limit.
     - serious
     - Budget every current at its lowest corner; stage 2 at least 4 mA a side at ss_cold from a
       bias that spreads at most 25 %.
     - gain bench prints the stage 2 current; op1db_dbm at ss_cold
     - met at ss_cold: stage 2's reference is half threshold-referenced and half from the
       constant-gm core (the crossings fix of row 25), and it runs 6.99, 5.47 and 9.43 mA a side
       at tt, ss_cold and ff_hot (gain bench, clean-clone CI of commit b8376e3), -22 % and +35 %
       from tt; the high side is beyond the plan's 25 % and costs current at ff_hot only
   * - 4
     - A DAC fed from the constant-gm core gives an equivalent LSB proportional to Vov1, so one LSB
       off at ff_hot misses 35 dBc and the range shrinks at ss_cold.
     - serious
     - DAC full scale mirrored from a replica Gm cell driven from an rppd divider of vdd.
     - cal bench prints the LSB on each axis at every corner; offset_after_mv at ff_hot
     - fixed: after the subtracting mirror and the replica were reworked (Design failures, "Trim
       LSB spreads with corner" and "Trim range short at the low-supply corners") the cal bench
       prints 1.21 to 1.33 mV at ss_cold, 1.20 to 1.29 mV at tt and 1.38 to 1.49 mV at ff_hot,
       and at least 45.1 dBc after trim at ff_hot (extracted core, clean-clone CI of commit
       b8376e3)
   * - 5
     - With a 20 dB gain step and an uncancelled comparator offset the low-gain pass resolves too
       little and pass 2 starts where both levels saturate.
     - serious
     - Two-direction search at every step, swapped double strobe, 14 dB gain step, high gain
       monotonic to 10 LSB and low gain to 50 LSB.
     - detector block bench; fsm bench swept over plus or minus 30 LSB
     - built; fsm bench in CI (0 failures); detector block bench at tt, driven through the
       preamplifier and tx_top's control inverters, meets its gain step, dead zone and both
       saturation rows (README); other corners not run
   * - 6
     - A trial clamped to the present code compares a level with itself, and with ties read as
       lower the codes run to a rail; a blind detector drove the codes to 63 and 63.
     - serious
     - A clamped trial is skipped, a tie is undone, a blind detector leaves the codes at 32.
     - fsm bench with nulls at 0, 1, 62, 63 and beyond, ties each way, and a blind detector
     - built; fsm bench in CI
   * - 7
     - The function bench started with no held sample, so a dead, stuck or swapped comparator
       still passed.
     - serious
     - The transistor run starts from the model's codes with Q moved 2 LSB away, tracks, then runs
       steps 2 and 1 in both directions.
     - function bench; runs with the comparator stuck at each level and with swapped inputs
     - met: the function bench ends 0, 1 and 0 LSB from the model's code at tt, ss_cold and
       ff_hot once the detector's oscillation was removed; the recorded runs with the comparator
       broken are in the datasheet
   * - 8
     - The one-direction halving search cannot reach some codes (a null at code 3 ends 1 LSB off).
     - minor
     - Fixed by the two-direction search of finding 5.
     - fsm bench with an exhaustive sweep of target codes and an ideal comparator
     - built; fsm bench in CI
   * - 9
     - The cal bench took its codes from the FSM around an ideal detector, so findings 5 to 7 could
       not show in CI.
     - serious
     - The model's detector carries the dead zone, gain step and saturation of the same sample.
     - cal bench
     - open: the cal bench runs the FSM around the Verilog-A model's detector, but with the
       detector block bench's figures at tt, not the sample's own (cal_detector in signoff/pending)
   * - 10
     - At ff_hot the compression sweep swings the stage 2 drains far above vdd.
     - minor
     - The gain bench prints the peak drain voltage, and the datasheet states it.
     - gain bench at ff_hot
     - printed: 1.834 V peak at ff_hot (1.754 at tt, 1.485 at ss_cold) over the compression
       sweep up to five times the rated input, against a 1.32 V supply (gain bench, extracted
       core, clean-clone CI of commit dc674f7); the kit's voltage rating has not been read
       against it
   * - 11
     - The baseband may carry its rated signal during calibration. The detector is not selective,
       sees a sideband of about 126 LSB, saturates in both gains, every trial is undone and the
       codes stay at 32, leaving about 23 dBc.
     - serious
     - From reset release to cal_done the LO and the baseband source must be on, with the source
       at its normal common mode and DC offset but no signal. The ports table and the datasheet
       say so.
     - the function bench holds the baseband quiet until cal_done; the detector bench's
       saturation figures show a 126 LSB sideband is beyond both gains
     - fixed in the documents

Review of the first landing
---------------------------

The first whole circuit was then read at a design review, with the function run's detector
nodes saved and the leak deck swept over five Q codes. Its findings continue the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - In the whole circuit the detector's stage 2 drains oscillate in common mode near 6 GHz for
       the whole function run, so `live` and the held sample sit near vdd and the comparator
       decides on its offset. The cascode gates of both tuned stages hang on a minimum inverter,
       the tanks' common mode is untuned, and the square law adds both sides.
     - critical
     - Every line both sides share is decoupled with cap_cmim, each tank's tuning capacitor is
       split with a resistor to vss, and the block bench drives the detector through the
       preamplifier and tx_top's inverters.
     - stability bench; function bench at every corner; detector bench prints its common-mode
       rejection
     - fixed in the circuit (Design failures, "Detector oscillating in common mode near 6 GHz");
       function met at every corner; stability met at every corner; the square law still adds
       both sides (8.96 dB common-mode rejection at tt, detector bench in the clean-clone CI of
       commit 07e0e0b)
   * - 13
     - A stability figure that leaves out 100 MHz around each LO harmonic cannot see an
       oscillation near 5.25 GHz.
     - serious
     - The stability bench also runs with the LO off and counts every tone above 100 MHz.
     - stability bench
     - met: spur_mv 2.2, 2.1 and 4.6 uV at tt, ss_cold and ff_hot (schematic), against 1381 mV
       on the detector before its fix
   * - 14
     - One trim code gives about 2 mV at the tap at tt and 1.1 to 2.8 mV over the corners, so a
       detector sized in tap millivolts at tt cannot hold its window at both extreme corners.
     - serious
     - The window counts in codes at the extreme corners, from a lower comparator offset and a
       flatter preamplifier gain.
     - detector bench at every corner, from its own leak points
     - open
   * - 15
     - The plan's CPU budget is five times low for the whole circuit.
     - serious
     - Measured rates in the plan, a CPU table per bench in the README, block benches through the
       next stage's copy, faults aimed at short decks.
     - README's table; CI wall time
     - met: in the clean-clone CI of commit 07e0e0b the sign-off runs add up to 220 CPU minutes
       against 360 and .ci/run took 33 min 49 s against 60; the function bench takes about 16
       minutes a corner there (README, "Run times")
   * - 16
     - A model gain fitted to the whole-circuit gain deck agrees with it by construction.
     - serious
     - The model's gain is assembled from block decks and compared with the extracted core.
     - model bench; degeneration fault
     - met: the model's gain, assembled from the path deck, lies 0.34, 0.68 and 0.01 dB from
       the whole-circuit gain deck's at tt, ss_cold and ff_hot (model_gain bench, model and
       extracted core, clean-clone CI of commit 07e0e0b)
   * - 17
     - The detector bench's comparator offset and level limit are tt numbers typed into its
       post-processing.
     - serious
     - The bench finds its threshold, level limit and carrier per code at its own corner.
     - detector bench at every corner
     - open
   * - 18
     - The preamplifier's stage 2 bias comes from one 0.8/0.13 um diode mirrored 1:125, so
       mismatch moves the gain of the cal bench's samples from 1.9 to 4.9 dB at ss_cold.
     - critical
     - A reference device of the stage's own length, at a ratio near 1:10, beside it.
     - gain bench; the cal bench's gain of each sample; crossings
     - fixed in the circuit: a 12/0.13 um reference at 1:8.3 from a threshold-referenced 0.95 mA;
       the cal bench's samples give 8.74 to 9.83, 6.42 to 8.11 and 6.59 to 7.54 dB at tt,
       ss_cold and ff_hot (extracted core, clean-clone CI of commit 07e0e0b), all over 3 dB;
       the spread came from the bias block's small core and mirrors (Design failures, "Gain
       spread under mismatch"); with the core at 4 um and its resistor at 4/40 um, and the longer
       mixer load resistor, the cal bench's samples give 12.53 to 13.20, 10.57 to 11.34 and 11.54
       to 12.10 dB at tt, ss_cold and ff_hot (plus or minus 0.33, 0.39 and 0.28 dB; clean-clone
       CI of commit b8376e3)
   * - 19
     - The detector follower's load is biased from the NMOS line, so at ss_cold it starves, the
       held sample is taken about 50 mV high and a trial 4 codes off is kept.
     - critical
     - Bias the follower from a PMOS mirror of the bias block's current.
     - detector bench prints the held sample's error at the end of a track; function at ss_cold
     - fixed: 59 uA at ss_cold; function at ss_cold ends 1 LSB from the model's code
   * - 20
     - The FSM drops det_swap at the decision edge while strobe B is still high (swap 120 to
       160 ns, strobe 140 to 180 ns of a trial slot), so the comparator's input and output pairs
       are exchanged under a latched decision that the FSM reads on the same edge.
     - minor
     - The swap stays high for one more cycle and falls at 200 ns, while the strobe is low. The
       model detector of the fsm bench counts a swap change under a high strobe as a timing error.
     - fsm bench (the earlier FSM fails all 4538 cases on that check)
     - fixed
   * - 21
     - Gear integration, the method every bench uses, damps a lossless 5 GHz tank by 62 % in
       20 ns, so a whole-circuit run under gear can show a marginal oscillation as a decaying ring.
     - serious
     - The stability bench integrates with trap at reltol 1e-3.
     - stability bench
     - met at every corner with no timestep failure
   * - 22
     - Each side of a Gm pair needs its own NWell (bulk on source), and the schematic's five
       fingers cannot be split between two diagonal wells.
     - minor
     - Each input device is drawn as ten 2.5 um fingers over four wells (p n over n p) around the
       halves of its degeneration device, each quad as ABCDDCBA with dummies at both ends, and the
       Q quad's output tracks crossed over to balance the wiring.
     - drc, lvs and the planted lvs fault of the mixer core; its gm_cell row
     - met: gm 0.542, 0.485 and 0.582 mS at tt, ss_cold and ff_hot (extracted, degeneration
       5.3 um wide; Design failures, "Gm cell short of its transconductance at ss_cold")

Review of the drawn core's landing
----------------------------------

The landing with the drawn mixer core was read again as at a design review: its netlists, the
layout script, the crossings table, a clean clone's CI, the README's first commands on a fresh
clone, and a two-tone run of the whole circuit at tt. Rows 23 to 33 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 23
     - On a fresh clone `make function` and every `make bench` stop at once, because nothing draws
       the mixer core before a whole-circuit bench needs its extraction.
     - serious
     - The drawing is a file target made from layout/mixer_core.py, and every target that
       simulates depends on it. .ci/run calls `make test`, the README's test command.
     - `make function` and `make test` on a fresh clone
     - fixed
   * - 24
     - A clean clone's sign-off took 54 to 102 minutes, because signoff starts runs in the order the
       rows are listed and the three function runs (45 to 55 minutes each) started 17 to 40
       minutes in.
     - serious
     - The locked limits list the function rows first. The cal bench's reset-code transmit run is
       replaced by the reset-code leak run's own carrier, which cut a sample from 9.5 to 5.1 CPU
       minutes.
     - CI wall time in the README
     - fixed: the function runs start first, and the whole-circuit decks integrate with trap at
       reltol 1e-3 (Design failures, "Steps rejected under gear and under XSPICE's trtol"); the
       clean-clone CI of commit 07e0e0b took 33 min 49 s and 223 CPU minutes, its sign-off runs
       220 (README, "Run times")
   * - 25
     - At fast transistors with wcs passives the gain is 2.1 dB and the OP1dB -4.6 dBm, because
       stage 2's reference falls as rppd rises while the tanks' loads rise with it.
     - critical
     - A bias whose gm tracks the loads' rppd, tanks that keep their gain with cap_cmim 10 % off.
     - `make crossings`, gain bench at the three corners
     - gain met: the causes separated (about 2 dB each from rppd wcs and cap_cmim wcs at ff, 1.32
       V, 85 C), the preamplifier's reference half from the constant-gm core and stage 1's tank
       centred near 5.3 GHz; the fold sinks widened and the mixer load resistor lengthened for
       the output P1dB at ss_hot. The gain is 8.25 to 15.73 dB and the output P1dB -3.25 to +3.39
       dBm at the five crossings (the signal-path benches of `make crossings` on the circuit of
       commit a026cd4, extracted core), met at every one; at ss_hot 0.75 dB above the row, short of
       the 1 dB aimed at (Design failures, "Gain and P1dB at the crossings" and "Output P1dB at
       ss_hot under a linear reference"; signoff/pending)
   * - 26
     - The detector's rows run at tt only, with the comparator's offset and level limit typed in.
     - serious
     - Rows at all three corners in codes, with threshold and level limit found at the corner.
     - model_cal at every corner; detector bench in the crossings
     - open: model_cal prints the window in codes at every corner, and the cal and function
       benches run the comparator-path deck at their own corner and seed, all with the typed tt
       offset and level limit
   * - 27
     - The model's OIP3 comes from a fit of block decks that nothing compares with an
       intermodulation run of the transistors.
     - serious
     - A short whole-circuit two-tone bench near 60 and 70 MHz at each corner, and a row of the
       project's own holding the model's OIP3 within 2 dB of it.
     - twotone bench
     - met: 0.82, 0.42 and 1.07 dB at tt, ss_cold and ff_hot (twotone bench in the clean-clone
       CI of commit 07e0e0b, model and extracted core); the 2.16 dB first read at ss_cold came
       from gear at 10 ps in the path deck (Design failures, "Model IM3 above the transistors'
       at ss_cold")
   * - 28
     - The detector's window is to be counted in trim codes, but the detector bench holds no leak
       path, so the carrier per code would be a typed tt number again.
     - serious
     - model_cal holds both the leak decks and the detector deck at the same corner and prints the
       window in codes.
     - model_cal at every corner
     - built; the window misses: 4.22 and 21.55 codes at tt, 6.67 and 31.22 at ss_cold, 4.77 and
       23.85 at ff_hot, against 10 and 50 (model_cal at the three corners in the clean-clone CI
       of commit 07e0e0b, extracted core)
   * - 29
     - The fsm bench's behavioural detector saturates at 10 and 50 codes with a 7 dB step, while
       the circuit saturates at about 5.5 and 26.7 codes with a 14.2 dB step, so nulls far out on
       both axes that pass in the bench leave the circuit's codes at 32.
     - serious
     - The fsm bench runs the FSM around the model's detector, with the circuit's figures in
       codes, and keeps the cases the window does not reach as listed misses.
     - fsm bench
     - fixed in the bench: 0 failures and 49 listed misses over 245 cases, with model_cal's tt
       figures in codes under the trapezoidal setting (`signoff sim signoff/upmix.toml fsm`)
   * - 30
     - With OIP3, calibration time and gain agreement on one model bench, a fault aimed at OIP3
       reruns the whole-circuit and calibration decks at three corners.
     - serious
     - Three benches: model (path deck and the model's two-tone), model_gain, model_cal.
     - CI run-time table
     - fixed
   * - 31
     - The core is simulated from its extraction, so a degeneration slip patched into the
       schematic alone changes nothing simulated.
     - serious
     - The slip patches layout/mixer_core.py and spice/mixer_core.sp alike and its fault entry
       rebuilds the drawing.
     - the degeneration fault
     - fixed: the slip, M2 drawn 2.5 um long, reads 3.57, 3.08 and 3.97 dBm at tt, ss_cold and
       ff_hot against the +4 dBm row (the fault's model runs in the clean-clone CI of commit
       b8376e3, extracted core; Design failures, "Degeneration fault against a tanh model" and
       "Output P1dB at ss_hot under a linear reference")
   * - 32
     - The trim DAC's replica copies the Gm cell by hand and no row holds the trim range, which is
       26.2 mV at the lowest ss_cold sample against 28 mV.
     - serious
     - A short DAC-plus-Gm deck printing lsb_mv and range_mv with a row of the project's own.
     - that deck at three corners and five crossings
     - met: the trim_range bench and row (at least 28 mV, five samples at each CI corner), 35.31
       mV lowest at the CI corners (clean-clone CI of commit b8376e3) and 28.52 mV lowest at the
       crossings (ss_hot; `signoff sim crossings/upmix.toml trim_range` on the circuit of commit
       a026cd4); the
       replica reworked to follow the main cell and 78 reference units (Design failures, "Trim
       range short at the low-supply corners" and "Fold sinks out of saturation at ss_hot");
       figures in the datasheet
   * - 33
     - At the benches' 10 ps step the third-order products of a two-tone read a constant -40 dBc
       whatever the level, an integration floor, and a 5.3 GHz tone reads 0.6 dB low.
     - serious
     - The two-tone bench runs at 2.5 ps or less, and decks whose figures are compared run at the
       same step.
     - twotone bench; model_gain
     - fixed: every whole-circuit RF deck, the twotone bench's and model_gain's among them, is
       trapezoidal at reltol 1e-3 with a 5 ps ceiling, which read the transmit deck within 0.1 dB
       of gear and trap at 2.5 ps and the transistors' OIP3 at tt within 0.03 dB of gear at 2.5 ps
       (Design failures, "Steps rejected under gear and under XSPICE's trtol"); model_gain runs
       the model and the whole circuit at that step (0.34, 0.68 and 0.01 dB apart at tt, ss_cold
       and ff_hot in the clean-clone CI of commit 07e0e0b)
   * - 34
     - Codes held while the supply or temperature moves after calibration take the carrier off its
       null.
     - moderate
     - Recalibrate with a reset pulse after either moves.
     - not simulated; stated in the datasheet
     - documented
   * - 35
     - At ss_hot the P1dB reference took in compressed points: -5.22 dBm read -3.97 dBm.
     - serious
     - Reference at a quarter of rated drive; load resistor 2.5 times longer.
     - gain bench; crossings row
     - met: -3.25 dBm (crossings, extracted core)
   * - 36
     - At the rated -12 dBm output carrier suppression fell to 31.75 dBc at ff_cold: the trim LSB
       peaked where the gain did.
     - serious
     - Replica drive not from vdd; leak runs settled, major carry measured.
     - cal bench; crossings row
     - met: 39.29 dBc at ff_cold (extracted core)
