from pathlib import Path

import numpy as np
import pytest

from benches.stability_post import RUN_STOP, largest_tone, main, run_spurs, worst, Spur
from upmix.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
NAMES = ["v(xdut.drv_p)", "v(xdut.drv_n)", "v(xdut.xdet.d2_p)", "v(xdut.xdet.d2_n)", "v(xdut.xdet.live)"]


def time_axis(stop=RUN_STOP, step=5e-12, seed=3):
    # uneven steps, as a transient run gives
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.6, 1.0, int(1.7 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def tone(time, amplitude, frequency, phase=0.3):
    return amplitude * np.cos(2 * np.pi * frequency * time + phase)


def write_run(path, time, columns):
    rows = np.column_stack([time] + [columns[name] for name in NAMES])
    header = " ".join(["time"] + NAMES)
    np.savetxt(path, rows, header=header, comments="", fmt="%.12e")


def quiet_columns(time):
    columns = {name: np.full_like(time, 1.17) for name in NAMES}
    columns["v(xdut.xdet.live)"] = np.full_like(time, 0.0736)
    return columns


def test_small_tone_beside_large_lo_reads_its_amplitude():
    time = time_axis()
    values = 1.1 + tone(time, 0.4, 5.25e9) + tone(time, 2e-3, 7.9e9, 1.1) + tone(time, 0.05, 10.5e9)
    spur = largest_tone(time, values, 15e-9, RUN_STOP, lo_on=True)
    assert spur.amplitude == pytest.approx(2e-3, rel=0.02)
    assert spur.frequency == pytest.approx(7.9e9, abs=5e6)


def test_tone_off_any_bin_reads_its_amplitude():
    time = time_axis()
    for frequency in (6.0137e9, 6.0249e9, 12.3e9):
        spur = largest_tone(time, tone(time, 1e-3, frequency), 15e-9, RUN_STOP, lo_on=False)
        assert spur.amplitude == pytest.approx(1e-3, rel=0.02)


def test_guard_band_ignored_with_lo_on_and_counted_with_lo_off():
    time = time_axis()
    values = tone(time, 0.3, 5.25e9) + tone(time, 5e-3, 5.31e9) + tone(time, 0.2e-3, 8.4e9)
    with_lo = largest_tone(time, values, 15e-9, RUN_STOP, lo_on=True)
    assert with_lo.frequency == pytest.approx(8.4e9, abs=5e6)
    assert with_lo.amplitude == pytest.approx(0.2e-3, rel=0.02)

    without_lo = largest_tone(time, values, 15e-9, RUN_STOP, lo_on=False)
    assert without_lo.amplitude == pytest.approx(0.3, rel=0.02)

    guarded = tone(time, 0.3, 5.25e9) + tone(time, 5e-3, 5.31e9)
    assert largest_tone(time, guarded, 15e-9, RUN_STOP, lo_on=False).frequency == pytest.approx(5.25e9, abs=5e6)
    assert largest_tone(time, guarded, 15e-9, RUN_STOP, lo_on=True).amplitude < 1e-5


def test_common_mode_and_differential_of_each_stage(tmp_path):
    time = time_axis()
    columns = quiet_columns(time)
    # 3 mV common mode at 7.9 GHz on the preamplifier, 2 mV differential at 6.2 GHz on the detector
    columns["v(xdut.drv_p)"] = 1.17 + tone(time, 3e-3, 7.9e9)
    columns["v(xdut.drv_n)"] = 1.17 + tone(time, 3e-3, 7.9e9)
    columns["v(xdut.xdet.d2_p)"] = 1.17 + tone(time, 1e-3, 6.2e9)
    columns["v(xdut.xdet.d2_n)"] = 1.17 - tone(time, 1e-3, 6.2e9)
    write_run(tmp_path / "run", time, columns)

    spurs = {spur.where: spur for spur in run_spurs(tmp_path / "run", lo_on=True)}
    assert spurs["preamp common mode"].amplitude == pytest.approx(3e-3, rel=0.02)
    assert spurs["preamp differential"].amplitude < 1e-5
    assert spurs["detector differential"].amplitude == pytest.approx(2e-3, rel=0.02)
    assert spurs["detector differential"].frequency == pytest.approx(6.2e9, abs=5e6)
    assert spurs["detector common mode"].amplitude < 1e-5


def test_worst_in_either_order():
    small, large = Spur(6e9, 0.4e-3, "a"), Spur(8e9, 1.3e-3, "b")
    assert worst([small, large]) is large
    assert worst([large, small]) is large
    with pytest.raises(MeasurementError):
        worst([])


def test_bench_figure_and_live_from_four_runs(tmp_path, monkeypatch, capsys):
    time = time_axis()
    for name in ("lo1_det1", "lo1_det0"):
        columns = quiet_columns(time)
        columns["v(xdut.drv_p)"] = 1.17 + tone(time, 0.2, 5.25e9) + tone(time, 0.1e-3, 7.0e9)
        write_run(tmp_path / name, time, columns)
    columns = quiet_columns(time)
    columns["v(xdut.drv_n)"] = 1.17 + tone(time, 0.4e-3, 6.0e9)
    write_run(tmp_path / "lo0_det1", time, columns)
    # the largest tone sits in the last run, on one side only
    columns = quiet_columns(time)
    columns["v(xdut.xdet.d2_n)"] = 1.17 + tone(time, 1.6e-3, 5.85e9)
    write_run(tmp_path / "lo0_det0", time, columns)
    (tmp_path / "run.log").write_text("live_op_v = 0.0730\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert main() == 0
    printed = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["spur_mv"]) == pytest.approx(1.6, rel=0.02)
    assert float(figures["spur_ghz"]) == pytest.approx(5.85, abs=0.005)
    assert float(figures["spur_lo1_det1_mv"]) == pytest.approx(0.1, rel=0.05)
    assert float(figures["spur_lo0_det1_mv"]) == pytest.approx(0.4, rel=0.02)
    assert float(figures["spur_lo0_det0_mv"]) == pytest.approx(1.6, rel=0.02)
    assert float(figures["live_shift_mv"]) == pytest.approx(0.6, abs=0.01)


def test_short_run_fails(tmp_path):
    time = time_axis(stop=40e-9)
    write_run(tmp_path / "run", time, quiet_columns(time))
    with pytest.raises(MeasurementError):
        run_spurs(tmp_path / "run", lo_on=True)


def test_missing_and_garbled_inputs_fail(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        run_spurs(tmp_path / "absent", lo_on=True)
    with pytest.raises(MeasurementError):
        run_spurs(CASES / "stability_garbled.txt", lo_on=True)

    time = time_axis()
    columns = quiet_columns(time)
    del columns["v(xdut.xdet.d2_n)"]
    names = [name for name in NAMES if name in columns]
    rows = np.column_stack([time] + [columns[name] for name in names])
    np.savetxt(tmp_path / "lo1_det1", rows, header=" ".join(["time"] + names), comments="")
    with pytest.raises(MeasurementError):
        run_spurs(tmp_path / "lo1_det1", lo_on=True)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main() == 1
