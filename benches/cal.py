"""Calibration bench: leakage of this sample, the FSM's search around it, transmit before and after.

The leakage phasors come from whole-circuit transistor runs at three code pairs, and each DAC bit's
own current from the operating point of the same run, so the DACs' mismatch is carried. The search
runs the real cal_fsm in Icarus around the behavioural detector fed with these (benches/fsm/replay.py).
The detector's dead zone, gain step and saturation are the detector block bench's figures at tt, not
this sample's own, until the Verilog-A model carries them.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.fsm.replay import find_codes  # noqa: E402
from benches.txrun import Corner, run_deck, transmitter  # noqa: E402
from upmix.benchlog import printed_value  # noqa: E402
from upmix.spectrum import measure_tones  # noqa: E402
from upmix.transmit import LO_FREQUENCY, measure_transmit  # noqa: E402
from upmix.waveform import read_wrdata  # noqa: E402

# detector block bench at tt as first built, fed from 50 ohm sources; its LSB is 1 mV peak at the
# tap. Driven through the preamplifier, the bench now reads within 10 % of these.
DETECTOR_TAP = {"gain_step": 10 ** (14.18 / 10), "dead_zone": 0.62, "offset": 0.0, "sat_low": 52.4, "sat_high": 10.85}

LEAKAGE_CODES = [(32, 32), (40, 32), (32, 40)]
LEAKAGE_WINDOW = (6e-9, 6e-9 + 30 / LO_FREQUENCY)
TRANSMIT_WINDOW = (15e-9, 115e-9)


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


def measure_leakage(corner, netlist, codes, stem):
    """Carrier phasors at the detector tap (mV peak, drv_p - drv_n) with a quiet baseband, and the
    DACs' unit currents at the operating point."""
    control = ["op"]
    for dac in ("i", "q"):
        for bit in range(6):
            control += [f"let unit = 1e6*@n.xdut.xdac{dac}.xu{bit}.nsg13_lv_nmos[ids]",
                        f'echo "dac{dac}_u{bit}_ua = $&unit"']
        control += [f"let unit = 1e6*@n.xdut.xdac{dac}.xuf.nsg13_lv_nmos[ids]", f'echo "dac{dac}_fixed_ua = $&unit"']
    control += ["save v(xdut.drv_p) v(xdut.drv_n)", "set wr_singlescale", "set wr_vecnames"]
    for code_i, code_q in codes:
        control += [f"alterparam code_i={code_i}", f"alterparam code_q={code_q}", "reset",
                    f"tran 10p {LEAKAGE_WINDOW[1] * 1e9 + 0.1:.3f}n 0 10p",
                    f"wrdata {stem}_{code_i}_{code_q} v(xdut.drv_p) v(xdut.drv_n)"]
    log_text = run_deck(corner, stem, netlist, "\n".join(control))
    phasors = []
    for code_i, code_q in codes:
        wave = read_wrdata(corner.folder / f"{stem}_{code_i}_{code_q}")
        tap = wave.differential("v(xdut.drv_p)", "v(xdut.drv_n)")
        phasors.append(1e3 * measure_tones(wave.time, tap, [LO_FREQUENCY], *LEAKAGE_WINDOW)[0].phasor)
    return phasors, bit_currents(log_text, "daci"), bit_currents(log_text, "dacq")


def search(corner, phasors, dac_i, dac_q):
    """The FSM's codes for L = L(32, 32) + K_i (D_i(code_i) - D_i(32)) + K_q (D_q(code_q) - D_q(32)),
    with D the DAC's steered current from its own unit currents. The phasors are those of
    LEAKAGE_CODES: the reset pair and one step of 8 on each axis."""
    reset, step_i, step_q = phasors
    slope_i = (step_i - reset) / (steering(*dac_i, 40) - steering(*dac_i, 32))
    slope_q = (step_q - reset) / (steering(*dac_q, 40) - steering(*dac_q, 32))
    unit_i = sum(dac_i[0]) / 63
    unit_q = sum(dac_q[0]) / 63
    a_i, a_q = 2 * unit_i * slope_i, 2 * unit_q * slope_q
    errors = ([2 * slope_i * (current - 2**bit * unit_i) for bit, current in enumerate(dac_i[0])],
              [2 * slope_q * (current - 2**bit * unit_q) for bit, current in enumerate(dac_q[0])])
    code_i, code_q, cal_time_us = find_codes(reset, a_i, a_q, DETECTOR_TAP, work=corner.folder, bit_errors=errors)
    return (a_i, a_q), code_i, code_q, cal_time_us


def transmit(corner, netlist, code_pairs, stem):
    control = ["save v(rf_out) v(xdut.drv_p) v(xdut.drv_n)", "set wr_singlescale", "set wr_vecnames",
               "alterparam abb=0.063", "alterparam det_en=0"]
    for code_i, code_q in code_pairs:
        control += [f"alterparam code_i={code_i}", f"alterparam code_q={code_q}", "reset",
                    f"tran 10p {TRANSMIT_WINDOW[1] * 1e9:.0f}n 0 10p",
                    f"wrdata {stem}_{code_i}_{code_q} v(rf_out) v(xdut.drv_p) v(xdut.drv_n)"]
    run_deck(corner, stem, netlist, "\n".join(control))
    spectra, taps = [], []
    for code_i, code_q in code_pairs:
        wave = read_wrdata(corner.folder / f"{stem}_{code_i}_{code_q}")
        spectra.append(measure_transmit(wave.time, wave["v(rf_out)"], *TRANSMIT_WINDOW))
        tap = wave.differential("v(xdut.drv_p)", "v(xdut.drv_n)")
        taps.append(measure_transmit(wave.time, tap, *TRANSMIT_WINDOW))
    return spectra, taps


def main():
    corner = Corner.from_environment()
    netlist = transmitter(bench_parameters())
    phasors, dac_i, dac_q = measure_leakage(corner, netlist, LEAKAGE_CODES, "leak")
    (a_i, a_q), code_i, code_q, cal_time_us = search(corner, phasors, dac_i, dac_q)
    print(f"code_i = {code_i}")
    print(f"code_q = {code_q}")
    print(f"replay_cal_time_us = {cal_time_us:.3f}")

    (before, after), (tap_before, _) = transmit(corner, netlist, [(32, 32), (code_i, code_q)], "transmit")
    # equivalent LSB at the baseband input: one code's carrier step over the rated sideband
    print(f"lsb_i_mv = {126 * abs(a_i) / (1e3 * tap_before.upper.amplitude):.4f}")
    print(f"lsb_q_mv = {126 * abs(a_q) / (1e3 * tap_before.upper.amplitude):.4f}")
    print(f"cs_before_dbc = {before.carrier_suppression_dbc:.3f}")
    print(f"cs_after_dbc = {after.carrier_suppression_dbc:.3f}")
    print(f"sbr_db = {after.sideband_rejection_db:.3f}")
    print(f"offset_before_mv = {before.equivalent_offset_mv:.4f}")
    print(f"offset_after_mv = {after.equivalent_offset_mv:.4f}")

    # conversion gain of this sample from the same two transmit runs
    print(f"gain_before_db = {before.conversion_gain_db():.3f}")
    print(f"gain_after_db = {after.conversion_gain_db():.3f}")
    print(f"gain_min_db = {min(before.conversion_gain_db(), after.conversion_gain_db()):.3f}")


if __name__ == "__main__":
    main()
