"""Model OIP3 bench: path deck for the parameters, then the model's upper-sideband two-tone."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.path import RATED_LEG_V, measure_path, print_path  # noqa: E402
from benches.txrun import ROOT, Corner, compile_model, model_card, run_deck  # noqa: E402
from upmix.linearity import TONE_HIGH, TONE_LOW, fit_two_tone, measure_two_tone  # noqa: E402
from upmix.spectrum import dbm_from_watts  # noqa: E402
from upmix.transmit import LO_FREQUENCY, available_power_w  # noqa: E402
from upmix.waveform import read_wrdata  # noqa: E402

# per-tone scales of the rated 63 mV a leg, each 3 dB apart, where the model's third-order
# products still rise 3 dB per dB
TWO_TONE_SCALES = (0.125, 0.177, 0.25)
TWO_TONE_WINDOW = (0.0, 1e-6)
MODEL_STEP = 2.5e-12
# the tones' turn-on ramp in twotone_drive.inc
RAMP = 2e-9


def model_instance(name, card):
    """The model into 50 ohm, its code and detector pins grounded."""
    grounded = " ".join(["0"] * 16)
    return f"{name} bbi_p bbi_n bbq_p bbq_n {grounded} rf_out live held cmp {card}\nrload rf_out 0 50\n"


def model_parameters(path_parameters):
    return {**path_parameters, "rf": 1, "flo": LO_FREQUENCY,
            "l0_re": 0.0, "l0_im": 0.0, "ai_re": 0.0, "ai_im": 0.0, "aq_re": 0.0, "aq_im": 0.0}


def tone_input_dbm(level):
    """Available power of one tone of peak level a leg on one channel, from 50 ohm a leg."""
    return dbm_from_watts(available_power_w(2 * level))


def model_two_tone(corner, path_parameters, low=TONE_LOW, high=TONE_HIGH, scales=TWO_TONE_SCALES,
                   window=TWO_TONE_WINDOW, stem="model_two_tone"):
    """The model alone with an upper-sideband two-tone; returns each level's available power a
    tone (dBm, one channel) and its spectrum at rf_out. The window must hold whole periods of
    both tones and of the LO."""
    compile_model(corner.folder)
    # the transistor two-tone's drive; its LO pins are left open, since the model makes its own LO.
    # The tones' 2 ns ramp ends at time zero: the model has no operating point to settle.
    drive = dict(atone=RATED_LEG_V * scales[0], f1=low, f2=high, tbb=-RAMP, alo=0, flo=LO_FREQUENCY)
    body = (model_card("txmodel", model_parameters(path_parameters))
            + ".param " + " ".join(f"{key}={value:.9g}" for key, value in drive.items()) + "\n"
            + f".include {ROOT}/benches/twotone_drive.inc\n"
            + model_instance("nmodel", "txmodel"))
    control = ["save v(rf_out)", "set wr_singlescale", "set wr_vecnames"]
    for index, scale in enumerate(scales):
        control += [f"alterparam atone={RATED_LEG_V * scale:.6g}", "reset",
                    f"tran {MODEL_STEP:.3g} {window[1]:.6g} 0 {MODEL_STEP:.3g}",
                    f"wrdata {stem}_{index} v(rf_out)"]
    run_deck(corner, stem, body, "\n".join(control))

    inputs, spectra = [], []
    for index, scale in enumerate(scales):
        wave = read_wrdata(corner.folder / f"{stem}_{index}")
        spectra.append(measure_two_tone(wave.time, wave["v(rf_out)"], *window, low=low, high=high,
                                        interpolation="cubic"))
        inputs.append(tone_input_dbm(RATED_LEG_V * scale))
    return inputs, spectra


def main():
    corner = Corner.from_environment()
    levels, fit = measure_path(corner)
    print_path(levels, fit)

    inputs, spectra = model_two_tone(corner, fit.parameters)
    for value, spectrum in zip(inputs, spectra):
        print(f"two-tone {value:.2f} dBm a tone: tones {spectrum.low_tone.power_dbm:.3f} and "
              f"{spectrum.high_tone.power_dbm:.3f} dBm, products {spectrum.low_im3.power_dbm:.3f} and "
              f"{spectrum.high_im3.power_dbm:.3f} dBm")
    intercept = fit_two_tone(inputs, spectra)
    print(f"tone_slope = {intercept.fundamental_slope:.4f}")
    print(f"im3_slope = {intercept.im3_slope:.4f}")
    print(f"iip3_dbm = {intercept.iip3_dbm:.3f}")
    print(f"oip3_dbm = {intercept.oip3_dbm:.3f}")


if __name__ == "__main__":
    main()
