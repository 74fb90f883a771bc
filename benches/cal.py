"""Calibration bench: leakage of this sample, the FSM's search around it, transmit before and after.

The leakage phasors come from whole-circuit transistor runs at three code pairs. The search runs the
real cal_fsm in Icarus around the behavioural detector fed with those phasors (benches/fsm/replay.py).
The detector's dead zone, gain step and saturation are the detector block bench's figures at tt, not
this sample's own, until the Verilog-A model carries them.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.fsm.replay import find_codes  # noqa: E402
from benches.txrun import Corner, run_deck, transmitter  # noqa: E402
from upmix.calibration import fit_leakage  # noqa: E402
from upmix.spectrum import measure_tones  # noqa: E402
from upmix.transmit import LO_FREQUENCY, measure_transmit  # noqa: E402
from upmix.waveform import read_wrdata  # noqa: E402

# detector block bench at tt, in LSB of leakage (benches/detector.sp)
DETECTOR_LSB = {"gain_step_db": 14.0, "dead_zone_lsb2": 0.5, "offset_lsb2": 0.0, "sat_low_lsb": 50.0, "sat_high_lsb": 10.0}

LEAKAGE_CODES = [(32, 32), (40, 32), (32, 40)]
LEAKAGE_WINDOW = (6e-9, 6e-9 + 30 / LO_FREQUENCY)
TRANSMIT_WINDOW = (15e-9, 115e-9)


def bench_parameters(**changes):
    parameters = dict(abb=0, fb=10e6, tbb=0, off_i=0, off_q=0, alo=0.32, flo=LO_FREQUENCY,
                      code_i=32, code_q=32, det_en=1, det_gain=1, det_track=0, det_swap=0)
    parameters.update(changes)
    return parameters


def measure_leakage(corner, netlist, codes, stem):
    """Carrier phasors at the detector tap (mV peak, drv_p - drv_n) with a quiet baseband."""
    control = ["save v(xdut.drv_p) v(xdut.drv_n)", "set wr_singlescale", "set wr_vecnames"]
    for code_i, code_q in codes:
        control += [f"alterparam code_i={code_i}", f"alterparam code_q={code_q}", "reset",
                    f"tran 10p {LEAKAGE_WINDOW[1] * 1e9 + 0.1:.3f}n 0 10p",
                    f"wrdata {stem}_{code_i}_{code_q} v(xdut.drv_p) v(xdut.drv_n)"]
    run_deck(corner, stem, netlist, "\n".join(control))
    phasors = []
    for code_i, code_q in codes:
        wave = read_wrdata(corner.folder / f"{stem}_{code_i}_{code_q}")
        tap = wave.differential("v(xdut.drv_p)", "v(xdut.drv_n)")
        phasors.append(1e3 * measure_tones(wave.time, tap, [LO_FREQUENCY], *LEAKAGE_WINDOW)[0].phasor)
    return phasors


def detector_in_mv(lsb_mv):
    return {
        "gain_step": 10 ** (DETECTOR_LSB["gain_step_db"] / 10),
        "dead_zone": DETECTOR_LSB["dead_zone_lsb2"] * lsb_mv**2,
        "offset": DETECTOR_LSB["offset_lsb2"] * lsb_mv**2,
        "sat_low": DETECTOR_LSB["sat_low_lsb"] * lsb_mv,
        "sat_high": DETECTOR_LSB["sat_high_lsb"] * lsb_mv,
    }


def search(corner, phasors, codes):
    fit = fit_leakage([c[0] for c in codes], [c[1] for c in codes], phasors)
    lsb_mv = (abs(fit.slope_i) + abs(fit.slope_q)) / 2
    code_i, code_q, cal_time_us = find_codes(fit.offset, fit.slope_i, fit.slope_q, detector_in_mv(lsb_mv),
                                             work=corner.folder)
    return fit, code_i, code_q, cal_time_us


def transmit(corner, netlist, code_pairs, stem):
    control = ["save v(rf_out)", "set wr_singlescale", "set wr_vecnames", "alterparam abb=0.063", "alterparam det_en=0"]
    for code_i, code_q in code_pairs:
        control += [f"alterparam code_i={code_i}", f"alterparam code_q={code_q}", "reset",
                    f"tran 10p {TRANSMIT_WINDOW[1] * 1e9:.0f}n 0 10p",
                    f"wrdata {stem}_{code_i}_{code_q} v(rf_out)"]
    run_deck(corner, stem, netlist, "\n".join(control))
    spectra = []
    for code_i, code_q in code_pairs:
        wave = read_wrdata(corner.folder / f"{stem}_{code_i}_{code_q}")
        spectra.append(measure_transmit(wave.time, wave["v(rf_out)"], *TRANSMIT_WINDOW))
    return spectra


def main():
    corner = Corner.from_environment()
    netlist = transmitter(bench_parameters())
    phasors = measure_leakage(corner, netlist, LEAKAGE_CODES, "leak")
    fit, code_i, code_q, cal_time_us = search(corner, phasors, LEAKAGE_CODES)
    print(f"lsb_i_mv = {abs(fit.slope_i):.4f}")
    print(f"lsb_q_mv = {abs(fit.slope_q):.4f}")
    print(f"null_i = {fit.null_codes[0]:.3f}")
    print(f"null_q = {fit.null_codes[1]:.3f}")
    print(f"code_i = {code_i}")
    print(f"code_q = {code_q}")
    print(f"replay_cal_time_us = {cal_time_us:.3f}")

    before, after = transmit(corner, netlist, [(32, 32), (code_i, code_q)], "transmit")
    print(f"cs_before_dbc = {before.carrier_suppression_dbc:.3f}")
    print(f"cs_after_dbc = {after.carrier_suppression_dbc:.3f}")
    print(f"sbr_db = {after.sideband_rejection_db:.3f}")
    print(f"offset_before_mv = {before.equivalent_offset_mv:.4f}")
    print(f"offset_after_mv = {after.equivalent_offset_mv:.4f}")


if __name__ == "__main__":
    main()
