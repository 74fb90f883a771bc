"""Two-tone bench: third-order intercept of the whole transmitter on its transistors, and of the model
with its parameters from the path deck at the same corner, at the same tones and levels."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.model_oip3 import model_two_tone, tone_input_dbm  # noqa: E402
from benches.path import RATED_LEG_V, measure_path, print_path  # noqa: E402
from benches.txrun import RF_OPTIONS, RF_STEP, Corner, RunError, run_deck, transmitter  # noqa: E402
from upmix.modelfit import FitError  # noqa: E402
from upmix.linearity import fit_two_tone, measure_two_tone  # noqa: E402
from upmix.transmit import LO_FREQUENCY  # noqa: E402
from upmix.waveform import MeasurementError, read_wrdata  # noqa: E402

TONE_LOW = 60e6
TONE_HIGH = 70e6

# peak of each tone a leg; at 0.0315 the pair peaks at the rated 63 mV a leg
TONE_LEVELS = (0.025, 0.05)

# 100 ns holds 6 and 7 periods of the tones, 5 and 8 of the products and 525 of the LO. The
# gain drifts after the tones start, with a time constant of about 8 ns at ss_cold, and the
# drift leaks into the product bins 10 MHz away, so the window opens at 60 ns.
WINDOW = (60e-9, 160e-9)

# Gear at 10 ps put the products on a -40 dBc floor of the integration that follows the two-tone
# envelope. The transistor run takes the whole-circuit decks' setting (benches/txrun.py),
# trapezoidal at 5 ps, which read the intercept at tt within 0.03 dB of gear at 2.5 ps; gear at
# 1.25 ps had moved it less than 0.1 dB from 2.5 ps.
MAX_STEP = RF_STEP


def transistor_two_tone(corner):
    parameters = dict(atone=0, f1=TONE_LOW, f2=TONE_HIGH, tbb=0, alo=0.32, flo=LO_FREQUENCY,
                      code_i=32, code_q=32, det_en=0, det_gain=0, det_track=0, det_swap=0)
    netlist = transmitter(parameters, drive="twotone_drive.inc")
    control = ["save v(rf_out)", "set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(TONE_LEVELS):
        (corner.folder / f"twotone_{index}").unlink(missing_ok=True)
        control += [f"alterparam atone={level}", "reset",
                    f"tran {MAX_STEP} {WINDOW[1] * 1e9:.0f}n 0 {MAX_STEP}",
                    f"wrdata twotone_{index} v(rf_out)", "rusage time"]
    run_deck(corner, "twotone", netlist, "\n".join(control), options=RF_OPTIONS)
    return two_tone_fit(corner.folder, "twotone")


def two_tone_fit(folder, stem):
    """Fit of the runs that a two-tone deck left in folder, one file a level."""
    inputs, spectra = [], []
    for index, level in enumerate(TONE_LEVELS):
        wave = read_wrdata(Path(folder) / f"{stem}_{index}")
        spectrum = measure_two_tone(wave.time, wave["v(rf_out)"], *WINDOW, low=TONE_LOW, high=TONE_HIGH,
                                    interpolation="cubic")
        inputs.append(tone_input_dbm(level))
        spectra.append(spectrum)
        print(f"input_{index}_dbm = {inputs[-1]:.3f}")
        print(f"tone_low_{index}_dbm = {spectrum.low_tone.power_dbm:.3f}")
        print(f"tone_high_{index}_dbm = {spectrum.high_tone.power_dbm:.3f}")
        print(f"im3_low_{index}_dbc = {spectrum.low_im3.power_dbm - spectrum.low_tone.power_dbm:.3f}")
        print(f"im3_high_{index}_dbc = {spectrum.high_im3.power_dbm - spectrum.high_tone.power_dbm:.3f}")

    # the slopes must be those of the small-signal region, 1 and 3, or there is no figure
    return fit_two_tone(inputs, spectra, slope_tolerance=(0.15, 0.3))


# the model is memoryless, so its window needs no settling
MODEL_WINDOW = (0.0, 100e-9)


def model_intercept(corner):
    levels, path = measure_path(corner)
    print_path(levels, path)
    inputs, spectra = model_two_tone(corner, path.parameters, low=TONE_LOW, high=TONE_HIGH,
                                     scales=tuple(level / RATED_LEG_V for level in TONE_LEVELS),
                                     window=MODEL_WINDOW, stem="model_two_tone")
    return fit_two_tone(inputs, spectra, slope_tolerance=(0.15, 0.3))


def main():
    corner = Corner.from_environment()
    try:
        fit = transistor_two_tone(corner)
        model = model_intercept(corner)
    except (RunError, MeasurementError, FitError) as error:
        print(f"twotone: {error}", file=sys.stderr)
        return 1
    print(f"oip3_transistor_dbm = {fit.oip3_dbm:.3f}")
    print(f"iip3_transistor_dbm = {fit.iip3_dbm:.3f}")
    print(f"im3_slope = {fit.im3_slope:.3f}")
    print(f"tone_slope = {fit.fundamental_slope:.3f}")
    print(f"oip3_model_dbm = {model.oip3_dbm:.3f}")
    print(f"model_im3_slope = {model.im3_slope:.3f}")
    print(f"oip3_error_db = {abs(model.oip3_dbm - fit.oip3_dbm):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
