"""model_cal bench: the calibration time of the FSM around the model, and the detector's window in trim codes.

The leak runs give the model's leakage at this corner (whole circuit, the function bench's baseband
offsets, quiet baseband), the detector block deck gives its gain step, dead zone and saturation,
and the real cal_fsm then searches around the model in ngspice d_cosim from reset release.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import detector_post  # noqa: E402
from benches.cal import LEAKAGE_CODES, bench_parameters, leakage_parameters, measure_leakage  # noqa: E402
from benches.fsm.model_search import find_codes  # noqa: E402
from benches.function import OFFSET_I, OFFSET_Q  # noqa: E402
from benches.txrun import ROOT, Corner, RunError, run_deck, transmitter  # noqa: E402

DETECTOR_DECK = ROOT / "benches" / "detector.sp"
# blocks that the sign-off netlist brings, with the corner's models and supply
DROPPED = (".lib ", ".param vdd=", ".include spice/bias.sp", ".include spice/preamp.sp",
           ".include spice/balun.sp", ".include spice/detector.sp")


def detector_deck():
    """The detector block deck split into its circuit and its control block, without its own
    models, cells and supply, which the corner's header and netlist give."""
    lines = DETECTOR_DECK.read_text().splitlines()[1:]
    kept = [line.replace(".include spice/", f".include {ROOT}/spice/") for line in lines
            if not line.lower().startswith(DROPPED)]
    text = "\n".join(kept)
    try:
        body, rest = text.split("\n.control\n", 1)
        control, _ = rest.split("\n.endc", 1)
    except ValueError:
        raise RunError(f"{DETECTOR_DECK} has no .control block") from None
    return body + "\n", control


def detector_figures(corner):
    body, control = detector_deck()
    run_deck(corner, "detector", body, control)
    try:
        numbers = detector_post.read_numbers(corner.folder / "detector.log")
        return detector_post.figures(numbers, corner.vdd)
    except detector_post.BenchError as error:
        raise RunError(f"detector deck: {error}") from None


def main():
    corner = Corner.from_environment()
    netlist = transmitter(bench_parameters(off_i=OFFSET_I, off_q=OFFSET_Q))
    phasors, _, dac_i, dac_q = measure_leakage(corner, netlist, LEAKAGE_CODES, "leak")
    leakage = leakage_parameters(phasors, dac_i, dac_q)

    # the block bench counts 1 mV peak at the tap as its LSB, which is the model's unit
    figures = detector_figures(corner)
    detector = {"gain_step": 10 ** (figures["gain_step_db"] / 10), "dead_zone": figures["dead_zone_lsb2"],
                "offset": 0.0, "sat_low": figures["sat_low_lsb"], "sat_high": figures["sat_high_lsb"]}

    code_i, code_q, cal_time_us = find_codes({**leakage, **detector}, corner.folder / "search")
    print(f"cal_time_us = {cal_time_us:.3f}")
    print(f"code_i = {code_i}")
    print(f"code_q = {code_q}")

    # window in codes, at the axis whose carrier per code makes it narrowest
    per_code = {axis: abs(complex(leakage[f"a{axis}_re"], leakage[f"a{axis}_im"])) for axis in ("i", "q")}
    if not all(math.isfinite(value) and value > 0 for value in per_code.values()):
        raise RunError(f"carrier per code {per_code} mV is not a positive number")
    for axis, value in per_code.items():
        print(f"tap_mv_per_code_{axis} = {value:.4f}")
    print(f"gain_step_db = {figures['gain_step_db']:.3f}")
    print(f"dead_zone_codes2 = {max(detector['dead_zone'] / value**2 for value in per_code.values()):.4f}")
    print(f"sat_high_codes = {min(detector['sat_high'] / value for value in per_code.values()):.3f}")
    print(f"sat_low_codes = {min(detector['sat_low'] / value for value in per_code.values()):.3f}")


if __name__ == "__main__":
    main()
