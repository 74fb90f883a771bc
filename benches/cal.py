"""Calibration bench: leakage of this sample, the FSM's search around the model, transmit at the found codes.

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
from benches.txrun import RF_OPTIONS, RF_STEP, Corner, run_deck, transmitter  # noqa: E402
from upmix.benchlog import printed_value  # noqa: E402
from upmix.spectrum import measure_tones  # noqa: E402
from upmix.transmit import LO_FREQUENCY, equivalent_offset_mv, measure_transmit  # noqa: E402
from upmix.waveform import read_wrdata  # noqa: E402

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
    """Carrier phasors at the detector tap (mV peak, drv_p - drv_n) and at rf_out (V peak) with a
    quiet baseband, and the DACs' unit currents at the operating point."""
    control = ["op"]
    for dac in ("i", "q"):
        for bit in range(6):
            control += [f"let unit = 1e6*@n.xdut.xdac{dac}.xu{bit}.nsg13_lv_nmos[ids]",
                        f'echo "dac{dac}_u{bit}_ua = $&unit"']
        control += [f"let unit = 1e6*@n.xdut.xdac{dac}.xuf.nsg13_lv_nmos[ids]", f'echo "dac{dac}_fixed_ua = $&unit"']
    control += ["save v(xdut.drv_p) v(xdut.drv_n) v(rf_out)", "set wr_singlescale", "set wr_vecnames"]
    for code_i, code_q in codes:
        control += [f"alterparam code_i={code_i}", f"alterparam code_q={code_q}", "reset",
                    f"tran {RF_STEP} {LEAKAGE_WINDOW[1] * 1e9 + 0.1:.3f}n 0 {RF_STEP}",
                    f"wrdata {stem}_{code_i}_{code_q} v(xdut.drv_p) v(xdut.drv_n) v(rf_out)"]
    log_text = run_deck(corner, stem, netlist, "\n".join(control), options=RF_OPTIONS)
    phasors, outputs = [], []
    for code_i, code_q in codes:
        wave = read_wrdata(corner.folder / f"{stem}_{code_i}_{code_q}")
        tap = wave.differential("v(xdut.drv_p)", "v(xdut.drv_n)")
        phasors.append(1e3 * measure_tones(wave.time, tap, [LO_FREQUENCY], *LEAKAGE_WINDOW)[0].phasor)
        outputs.append(measure_tones(wave.time, wave["v(rf_out)"], [LO_FREQUENCY], *LEAKAGE_WINDOW)[0])
    return phasors, outputs, bit_currents(log_text, "daci"), bit_currents(log_text, "dacq")


def leakage_parameters(phasors, dac_i, dac_q):
    """The model's leakage, L = L(32, 32) + a_i (code_i - 32) + a_q (code_q - 32) + bit errors, in mV
    peak at the tap. The phasors are those of LEAKAGE_CODES, the reset pair and one step of 8 on
    each axis; each slope is referred to the DAC's own steered current, and each bit's error is
    its own unit current against its binary share of the mean unit."""
    reset, step_i, step_q = phasors
    slope_i = (step_i - reset) / (steering(*dac_i, 40) - steering(*dac_i, 32))
    slope_q = (step_q - reset) / (steering(*dac_q, 40) - steering(*dac_q, 32))
    unit_i = sum(dac_i[0]) / 63
    unit_q = sum(dac_q[0]) / 63
    a_i, a_q = 2 * unit_i * slope_i, 2 * unit_q * slope_q
    parameters = {"l0_re": reset.real, "l0_im": reset.imag, "ai_re": a_i.real, "ai_im": a_i.imag,
                  "aq_re": a_q.real, "aq_im": a_q.imag}
    for bit in range(6):
        error_i = 2 * slope_i * (dac_i[0][bit] - 2**bit * unit_i)
        error_q = 2 * slope_q * (dac_q[0][bit] - 2**bit * unit_q)
        parameters.update({f"ei{bit}_re": error_i.real, f"ei{bit}_im": error_i.imag,
                           f"eq{bit}_re": error_q.real, f"eq{bit}_im": error_q.imag})
    return parameters


def transmit(corner, netlist, code_i, code_q, stem):
    control = ["save v(rf_out) v(xdut.drv_p) v(xdut.drv_n)", "set wr_singlescale", "set wr_vecnames",
               "alterparam abb=0.063", "alterparam det_en=0",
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
    phasors, outputs, dac_i, dac_q = measure_leakage(corner, netlist, LEAKAGE_CODES, "leak")
    leakage = leakage_parameters(phasors, dac_i, dac_q)
    detector = sample_detector(corner, leakage)
    code_i, code_q, cal_time_us = find_codes({**leakage, **detector}, corner.folder / "search")
    print(f"code_i = {code_i}")
    print(f"code_q = {code_q}")
    print(f"search_cal_time_us = {cal_time_us:.3f}")

    after, tap = transmit(corner, netlist, code_i, code_q, "transmit")
    # equivalent LSB at the baseband input: one code's carrier step over the rated sideband
    for axis in ("i", "q"):
        step = abs(complex(leakage[f"a{axis}_re"], leakage[f"a{axis}_im"]))
        print(f"lsb_{axis}_mv = {126 * step / (1e3 * tap.upper.amplitude):.4f}")

    # Before trim is the carrier of the leak run at the reset codes, with a quiet baseband,
    # against the rated sideband of the transmit run at the found codes. A second transmit run
    # at the reset codes would cost about 4 CPU minutes a sample. On the nominal sample at tt the
    # quiet carrier read 0.17 dB below the carrier of a rated transmit run at the same codes.
    carrier_before = outputs[0]
    print(f"cs_before_dbc = {after.upper.power_dbm - carrier_before.power_dbm:.3f}")
    print(f"cs_after_dbc = {after.carrier_suppression_dbc:.3f}")
    print(f"sbr_db = {after.sideband_rejection_db:.3f}")
    print(f"offset_before_mv = {equivalent_offset_mv(carrier_before.amplitude, after.upper.amplitude):.4f}")
    print(f"offset_after_mv = {after.equivalent_offset_mv:.4f}")
    print(f"gain_min_db = {after.conversion_gain_db():.3f}")


if __name__ == "__main__":
    main()
