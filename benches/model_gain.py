"""Model gain bench: the model's conversion gain at the rated input against the transistors'."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.model_oip3 import model_instance, model_parameters  # noqa: E402
from benches.path import RATED_LEG_V, measure_path, print_path  # noqa: E402
from benches.txrun import RF_OPTIONS, RF_STEP, ROOT, Corner, compile_model, model_card, run_deck, transmitter  # noqa: E402
from upmix.transmit import BASEBAND_FREQUENCY, LO_FREQUENCY, measure_transmit  # noqa: E402
from upmix.waveform import read_wrdata  # noqa: E402

RATED_WINDOW = (15e-9, 115e-9)
# Both decks run at the whole-circuit decks' integration setting (benches/txrun.py): gear at
# 10 ps damped the sideband by about 0.5 dB, and only decks at one step are compared.
STEP = RF_STEP

DRIVE = {"abb": RATED_LEG_V, "fb": BASEBAND_FREQUENCY, "tbb": 0, "off_i": 0, "off_q": 0, "alo": 0.32, "flo": LO_FREQUENCY}


def rated_control(stem):
    return "\n".join(["save v(rf_out)", "set wr_singlescale", "set wr_vecnames",
                      f"tran {STEP} {RATED_WINDOW[1] * 1e9:.0f}n 0 {STEP}", f"wrdata {stem} v(rf_out)"])


def rated_gain(corner, stem):
    wave = read_wrdata(corner.folder / stem)
    return measure_transmit(wave.time, wave["v(rf_out)"], *RATED_WINDOW).conversion_gain_db()


def model_rated(corner, path_parameters, stem="model_rated"):
    compile_model(corner.folder)
    body = (model_card("txmodel", model_parameters(path_parameters))
            + f".include {ROOT}/benches/tx_drive.inc\n"
            + ".param " + " ".join(f"{key}={value}" for key, value in DRIVE.items()) + "\n"
            + model_instance("nmodel", "txmodel"))
    run_deck(corner, stem, body, rated_control(stem), options=RF_OPTIONS)
    return rated_gain(corner, stem)


def transistor_rated(corner, stem="transistor_rated"):
    parameters = dict(DRIVE, code_i=32, code_q=32, det_en=0, det_gain=0, det_track=0, det_swap=0)
    run_deck(corner, stem, transmitter(parameters), rated_control(stem), options=RF_OPTIONS)
    return rated_gain(corner, stem)


def main():
    corner = Corner.from_environment()
    levels, fit = measure_path(corner)
    print_path(levels, fit)

    model_db = model_rated(corner, fit.parameters)
    transistor_db = transistor_rated(corner)
    print(f"model_gain_db = {model_db:.3f}")
    print(f"transistor_gain_db = {transistor_db:.3f}")
    print(f"gain_error_db = {abs(model_db - transistor_db):.3f}")


if __name__ == "__main__":
    main()
