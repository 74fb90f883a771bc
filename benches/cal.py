"""Calibration bench: leakage of this sample, the FSM's search around the model, transmit at the found codes
with the baseband set for the rated -12 dBm output.

The leakage phasors come from whole-circuit transistor runs at three code pairs, and each DAC bit's
own current from the operating point of the same run, so the DACs' mismatch is carried. They set
the leakage of the Verilog-A model, and the real cal_fsm searches around that model in ngspice
d_cosim (benches/fsm/model_search.py). The detector's dead zone, gain step and saturation come
from the comparator-path deck (benches/comparator_path.py), run in the sample's folder under the
same corner and mismatch seed.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.comparator_path import sample_detector  # noqa: E402
from benches.fsm.model_search import find_codes  # noqa: E402
from benches.txrun import RF_OPTIONS, RF_STEP, Corner, RunError, run_deck, transmitter  # noqa: E402
from upmix.benchlog import printed_value  # noqa: E402
from upmix.spectrum import measure_tones  # noqa: E402
from upmix.spectrum import dbm_from_watts  # noqa: E402
from upmix.transmit import (  # noqa: E402
    LO_FREQUENCY,
    RATED_OUTPUT_DBM,
    available_power_w,
    emf_peak_for_output,
    equivalent_offset_mv,
    measure_transmit,
    voltage_gain,
)
from upmix.waveform import read_wrdata  # noqa: E402

LEAKAGE_CODES = [(32, 32), (40, 32), (32, 40), (31, 32), (32, 31)]
# The carrier settles for tens of ns after the LO starts, fast at first and then with a tail: on
# ss_cold sample 2 at its found codes (quiet baseband, extracted core) a window from 6 ns read
# 0.63 mV off the settled carrier at rf_out, 0.4 LSB, and one from 16 ns 0.075 mV. The error is
# common to every code pair, so it moved the model's null and the codes found.
LEAKAGE_WINDOW = (16e-9, 16e-9 + 30 / LO_FREQUENCY)
TRANSMIT_WINDOW = (15e-9, 115e-9)
# The gain that sets the baseband for the rated output comes from a leak run at the reset codes
# with 10 mV more DC on I. The Gm stage is DC coupled and flat to well past 10 MHz, so this gain
# is the tone's, and the transmit run then lands within a few tenths of a dB of the rated output
# (its upper sideband is printed, and more than OUTPUT_TOLERANCE_DB off fails the run).
GAIN_PROBE_V = 10e-3
OUTPUT_TOLERANCE_DB = 0.5


def bench_parameters(**changes):
    parameters = dict(abb=0, fb=10e6, tbb=0, off_i=0, off_q=0, alo=0.32, flo=LO_FREQUENCY,
                      code_i=32, code_q=32, det_en=1, det_gain=1, det_track=0, det_swap=0)
    parameters.update(changes)
    return parameters


def bit_currents(log_text, dac):
    """Unit currents of one DAC, LSB first, and its fixed unit, in uA."""
    units = [printed_value(log_text, f"{dac}_u{bit}_ua") for bit in range(6)]
    return units, printed_value(log_text, f"{dac}_fixed_ua")


def steering(units, fixed, code):
    """Differential current a DAC sinks from fold_p over fold_n at a code."""
    return sum((1 if code >> bit & 1 else -1) * unit for bit, unit in enumerate(units)) - fixed


def measure_leakage(corner, netlist, codes, stem, probe_from=None, step=RF_STEP, options=RF_OPTIONS):
    """Carrier phasors at the detector tap (mV peak, drv_p - drv_n) and at rf_out (V peak) with a
    quiet baseband, and the DACs' unit currents at the operating point. With probe_from, the I
    offset of the netlist, one more run at the reset codes with GAIN_PROBE_V more on I gives the
    voltage gain to rf_out, otherwise the gain is None. A bench whose tone run integrates at
    another step gives it here, so that the gain is read as that run will see it."""
    control = ["op"]
    for dac in ("i", "q"):
        for bit in range(6):
            control += [f"let unit = 1e6*@n.xdut.xdac{dac}.xu{bit}.nsg13_lv_nmos[ids]",
                        f'echo "dac{dac}_u{bit}_ua = $&unit"']
        control += [f"let unit = 1e6*@n.xdut.xdac{dac}.xuf.nsg13_lv_nmos[ids]", f'echo "dac{dac}_fixed_ua = $&unit"']
    control += ["save v(xdut.drv_p) v(xdut.drv_n) v(rf_out)", "set wr_singlescale", "set wr_vecnames"]
    for code_i, code_q in codes:
        control += [f"alterparam code_i={code_i}", f"alterparam code_q={code_q}", "reset",
                    f"tran {step} {LEAKAGE_WINDOW[1] * 1e9 + 0.1:.3f}n 0 {step}",
                    f"wrdata {stem}_{code_i}_{code_q} v(xdut.drv_p) v(xdut.drv_n) v(rf_out)"]
    if probe_from is not None:
        control += [f"alterparam off_i={probe_from + GAIN_PROBE_V}", "alterparam code_i=32", "alterparam code_q=32",
                    "reset", f"tran {step} {LEAKAGE_WINDOW[1] * 1e9 + 0.1:.3f}n 0 {step}",
                    f"wrdata {stem}_probe v(rf_out)"]
    log_text = run_deck(corner, stem, netlist, "\n".join(control), options=options)
    phasors, outputs = [], []
    for code_i, code_q in codes:
        wave = read_wrdata(corner.folder / f"{stem}_{code_i}_{code_q}")
        tap = wave.differential("v(xdut.drv_p)", "v(xdut.drv_n)")
        phasors.append(1e3 * measure_tones(wave.time, tap, [LO_FREQUENCY], *LEAKAGE_WINDOW)[0].phasor)
        outputs.append(measure_tones(wave.time, wave["v(rf_out)"], [LO_FREQUENCY], *LEAKAGE_WINDOW)[0])
    gain = None
    if probe_from is not None:
        if codes[0] != (32, 32):
            raise RunError(f"the gain probe needs the reset codes first, not {codes[0]}")
        wave = read_wrdata(corner.folder / f"{stem}_probe")
        probe = measure_tones(wave.time, wave["v(rf_out)"], [LO_FREQUENCY], *LEAKAGE_WINDOW)[0]
        gain = voltage_gain(outputs[0].phasor, probe.phasor, GAIN_PROBE_V)
    return phasors, outputs, bit_currents(log_text, "daci"), bit_currents(log_text, "dacq"), gain


def rated_drive(gain):
    """Peak baseband a leg (abb) for the rated output at a voltage gain."""
    abb = emf_peak_for_output(gain) / 2
    print(f"voltage_gain = {gain:.4f}")
    print(f"abb_rated_mv = {1e3 * abb:.3f}")
    return abb


def check_output(spectrum):
    print(f"usb_dbm = {spectrum.upper.power_dbm:.3f}")
    if abs(spectrum.upper.power_dbm - RATED_OUTPUT_DBM) > OUTPUT_TOLERANCE_DB:
        raise RunError(f"upper sideband {spectrum.upper.power_dbm:.2f} dBm, more than {OUTPUT_TOLERANCE_DB} dB "
                       f"from the rated {RATED_OUTPUT_DBM} dBm")


def leakage_parameters(phasors, dac_i, dac_q):
    """The model's leakage, L = L(32, 32) + a_i (code_i - 32) + a_q (code_q - 32) + bit errors, in mV
    peak at the tap. The phasors are those of LEAKAGE_CODES: the reset pair, one step of 8 and the
    major carry down to 31 on each axis. Each slope is referred to the DAC's own steered current,
    and bits 0 to 4 each carry their unit current's error against its binary share of the mean
    unit. Bit 5's error is what the major carry leaves: on ss_passive_bcs sample 3 the steps to
    codes 31 read 1.5 and 3.2 mV off the unit currents' prediction while the steps to 33 read
    within 0.06 mV, and that one error put the model's null 0.7 LSB away from the transistors'."""
    reset, step_i, step_q, carry_i, carry_q = phasors
    slope_i = (step_i - reset) / (steering(*dac_i, 40) - steering(*dac_i, 32))
    slope_q = (step_q - reset) / (steering(*dac_q, 40) - steering(*dac_q, 32))
    unit_i = sum(dac_i[0]) / 63
    unit_q = sum(dac_q[0]) / 63
    a_i, a_q = 2 * unit_i * slope_i, 2 * unit_q * slope_q
    parameters = {"l0_re": reset.real, "l0_im": reset.imag, "ai_re": a_i.real, "ai_im": a_i.imag,
                  "aq_re": a_q.real, "aq_im": a_q.imag}
    errors_i = [2 * slope_i * (dac_i[0][bit] - 2**bit * unit_i) for bit in range(5)]
    errors_q = [2 * slope_q * (dac_q[0][bit] - 2**bit * unit_q) for bit in range(5)]
    # at code 31 bits 0 to 4 are set and bit 5 is clear: L(31) = L(32) - a + sum(e0..e4) - e5
    errors_i.append(reset - a_i + sum(errors_i) - carry_i)
    errors_q.append(reset - a_q + sum(errors_q) - carry_q)
    for bit in range(6):
        parameters.update({f"ei{bit}_re": errors_i[bit].real, f"ei{bit}_im": errors_i[bit].imag,
                           f"eq{bit}_re": errors_q[bit].real, f"eq{bit}_im": errors_q[bit].imag})
    return parameters


def transmit(corner, netlist, code_i, code_q, abb, stem):
    control = ["save v(rf_out) v(xdut.drv_p) v(xdut.drv_n)", "set wr_singlescale", "set wr_vecnames",
               f"alterparam abb={abb:.6g}", "alterparam det_en=0",
               f"alterparam code_i={code_i}", f"alterparam code_q={code_q}", "reset",
               f"tran {RF_STEP} {TRANSMIT_WINDOW[1] * 1e9:.0f}n 0 {RF_STEP}",
               f"wrdata {stem} v(rf_out) v(xdut.drv_p) v(xdut.drv_n)"]
    run_deck(corner, stem, netlist, "\n".join(control), options=RF_OPTIONS)
    wave = read_wrdata(corner.folder / stem)
    spectrum = measure_transmit(wave.time, wave["v(rf_out)"], *TRANSMIT_WINDOW)
    tap = measure_transmit(wave.time, wave.differential("v(xdut.drv_p)", "v(xdut.drv_n)"), *TRANSMIT_WINDOW)
    return spectrum, tap


def main():
    corner = Corner.from_environment()
    netlist = transmitter(bench_parameters())
    phasors, outputs, dac_i, dac_q, gain = measure_leakage(corner, netlist, LEAKAGE_CODES, "leak", probe_from=0)
    abb = rated_drive(gain)
    leakage = leakage_parameters(phasors, dac_i, dac_q)
    detector = sample_detector(corner, leakage)
    code_i, code_q, cal_time_us = find_codes({**leakage, **detector}, corner.folder / "search")
    print(f"code_i = {code_i}")
    print(f"code_q = {code_q}")
    print(f"search_cal_time_us = {cal_time_us:.3f}")

    after, tap = transmit(corner, netlist, code_i, code_q, abb, "transmit")
    check_output(after)
    # equivalent LSB at the baseband input: one code's carrier step over the sideband of the drive
    emf_mv = 2e3 * abb
    for axis in ("i", "q"):
        step = abs(complex(leakage[f"a{axis}_re"], leakage[f"a{axis}_im"]))
        print(f"lsb_{axis}_mv = {emf_mv * step / (1e3 * tap.upper.amplitude):.4f}")

    # Before trim is the carrier of the leak run at the reset codes, with a quiet baseband,
    # against the upper sideband of the transmit run at the found codes. A second transmit run
    # at the reset codes would cost about 4 CPU minutes a sample. On the nominal sample at tt the
    # quiet carrier read 0.17 dB below the carrier of a transmit run at the same codes with
    # -17 dBm available a channel.
    carrier_before = outputs[0]
    print(f"cs_before_dbc = {after.upper.power_dbm - carrier_before.power_dbm:.3f}")
    print(f"cs_after_dbc = {after.carrier_suppression_dbc:.3f}")
    print(f"sbr_db = {after.sideband_rejection_db:.3f}")
    print(f"offset_before_mv = {equivalent_offset_mv(carrier_before.amplitude, after.upper.amplitude, emf_mv):.4f}")
    print(f"offset_after_mv = {equivalent_offset_mv(after.carrier.amplitude, after.upper.amplitude, emf_mv):.4f}")
    print(f"gain_min_db = {after.conversion_gain_db(dbm_from_watts(available_power_w(2 * abb))):.3f}")


if __name__ == "__main__":
    main()
