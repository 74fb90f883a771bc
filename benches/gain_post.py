"""Post-processing of the gain bench: gain, sidebands, compression and headroom."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from upmix.linearity import NoCompression, margins_at_output, output_p1db  # noqa: E402
from upmix.transmit import RATED_AVAILABLE_DBM, BOTH_CHANNELS_DB, measure_transmit  # noqa: E402
from upmix.benchlog import printed_value, read_log  # noqa: E402
from upmix.waveform import read_wrdata  # noqa: E402

SWEEP_SCALES = ["0.25", "1", "2", "3", "4", "5"]
SWEEP_TONE = 50e6
HEADROOM_OUTPUT_DBM = -4.0



def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    log_text = read_log(run)

    rated = read_wrdata(run / "rated.txt")
    spectrum = measure_transmit(rated.time, rated["v(rf_out)"], 15e-9, 115e-9)
    gain = spectrum.conversion_gain_db()
    print(f"gain_db = {gain:.3f}")
    print(f"gain_both_db = {gain - BOTH_CHANNELS_DB:.3f}")
    print(f"usb_dbm = {spectrum.upper.power_dbm:.3f}")
    print(f"image_dbm = {spectrum.image.power_dbm:.3f}")
    print(f"usb_over_image_db = {spectrum.sideband_rejection_db:.3f}")
    print(f"rated_cs_dbc = {spectrum.carrier_suppression_dbc:.3f}")

    inputs, outputs, sweeps = [], [], []
    for scale in SWEEP_SCALES:
        wave = read_wrdata(run / f"sweep{scale}")
        tone = measure_transmit(wave.time, wave["v(rf_out)"], 10e-9, 30e-9, baseband_frequency=SWEEP_TONE)
        inputs.append(RATED_AVAILABLE_DBM + 20 * math.log10(float(scale)))
        outputs.append(tone.upper.power_dbm)
        sweeps.append(wave)
    # the gain the rated drive has lost against the lowest; a third-order curve loses a
    # sixteenth of that at the lowest drive, the P1dB's reference
    print(f"rated_drop_db = {(outputs[0] - inputs[0]) - (outputs[1] - inputs[1]):.3f}")
    try:
        point = output_p1db(inputs, outputs)
        print(f"op1db_dbm = {point.output_dbm:.3f}")
        print(f"ip1db_dbm = {point.input_dbm:.3f}")
        print("op1db_beyond_sweep = 0")
    except NoCompression:
        # When the sweep ends less than 1 dB compressed, the compression point lies above the
        # largest output reached, which is then the figure, as a lower bound.
        print(f"op1db_dbm = {max(outputs):.3f}")
        print("op1db_beyond_sweep = 1")

    # headroom at the input that gives -4 dBm out, each margin from the worst instant of its point
    vdsat = {name: abs(printed_value(log_text, f"{name}_vdsat_v")) for name in ("m1", "m3", "switch", "sink")}
    margins = {"m1": [], "m3": [], "switch": [], "sink": []}
    for wave in sweeps:
        window = wave.time >= 10e-9
        source, fold, vdd = wave["v(xdut.xmix.si_p)"][window], wave["v(xdut.fi_p)"][window], wave["v(vdd)"][window]
        margins["m1"].append((source - fold).min() - vdsat["m1"])
        margins["m3"].append((vdd - source).min() - vdsat["m3"])
        margins["switch"].append((wave["v(xdut.mix_p)"][window] - fold).min() - vdsat["switch"])
        margins["sink"].append(fold.min() - vdsat["sink"])
    scale, at_level = margins_at_output(SWEEP_SCALES, outputs, margins, HEADROOM_OUTPUT_DBM)
    print(f"headroom_scale = {scale:.3f}")
    for name, value in at_level.items():
        print(f"{name}_margin_v = {value:.3f}")
    peak = max(wave["v(xdut.drv_p)"][wave.time >= 10e-9].max() for wave in sweeps)
    print(f"drain_peak_v = {peak:.3f}")


if __name__ == "__main__":
    main()
