"""model_cal bench: the calibration time of the FSM around the model, and the detector's window in trim codes.

The leak runs give the model's leakage at this corner (whole circuit, the function bench's baseband
offsets, quiet baseband), the comparator-path deck (benches/comparator_path.py) gives the detector's
gain step, dead zone and saturation, and the real cal_fsm then searches around the model in ngspice
d_cosim from reset release.
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.cal import LEAKAGE_CODES, bench_parameters, leakage_parameters, measure_leakage  # noqa: E402
from benches.comparator_path import carrier_per_code, detector_figures  # noqa: E402
from benches.fsm.model_search import find_codes  # noqa: E402
from benches.function import OFFSET_I, OFFSET_Q  # noqa: E402
from benches.txrun import Corner, transmitter  # noqa: E402


def main():
    corner = Corner.from_environment()
    netlist = transmitter(bench_parameters(off_i=OFFSET_I, off_q=OFFSET_Q))
    phasors, _, dac_i, dac_q, _ = measure_leakage(corner, netlist, LEAKAGE_CODES, "leak")
    leakage = leakage_parameters(phasors, dac_i, dac_q)
    per_code = carrier_per_code(leakage)
    narrow = min(per_code.values())

    figures = detector_figures(corner, narrow)
    threshold = figures.pop("threshold_mv")
    code_i, code_q, cal_time_us = find_codes({**leakage, **figures}, corner.folder / "search")
    print(f"cal_time_us = {cal_time_us:.3f}")
    print(f"code_i = {code_i}")
    print(f"code_q = {code_q}")

    # the detector's window in codes, at the axis with the smaller carrier per code
    for axis, value in per_code.items():
        print(f"tap_mv_per_code_{axis} = {value:.4f}")
    print(f"threshold_mv = {threshold:.4f}")
    print(f"gain_step_db = {10 * math.log10(figures['gain_step']):.3f}")
    print(f"dead_zone_codes2 = {figures['dead_zone'] / narrow**2:.4f}")
    print(f"sat_high_codes = {figures['sat_high'] / narrow:.3f}")
    print(f"sat_low_codes = {figures['sat_low'] / narrow:.3f}")


if __name__ == "__main__":
    main()
