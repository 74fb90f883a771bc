"""Calibration search of the real cal_fsm in ngspice d_cosim around the Verilog-A model."""

import math
import subprocess
import sys
from dataclasses import dataclass
from numbers import Integral, Real
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from benches.txrun import RunError, compile_model, model_card  # noqa: E402
from upmix.waveform import MeasurementError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "benches" / "fsm" / "cal_search.sv", ROOT / "rtl" / "cal_fsm.sv"]
# The Icarus shim of d_cosim carries at most 32 bits a port, so a run of several searches gets a
# top of its own with one 18-bit output port a copy. Runs of 24 copies and more crashed ngspice
# (an allocation of -2 GB), while 16 ran cleanly.
MAX_COPIES = 16

VHIGH = 1.2
PERIOD = 40e-9
RESET_FALL = 5e-9
RESET_RISE = 20e-9
EDGE = 0.5e-9
RELEASE = RESET_RISE + EDGE / 2
# The calibration time limit, 10 us. A kept trial takes 6 cycles and an undone one 4, so the
# longest search is about 236 cycles (9.4 us) with the synchronizer and the wait.
CYCLE_LIMIT = 250
HOLD_CYCLES = 8
STOP = RELEASE + (CYCLE_LIMIT + HOLD_CYCLES) * PERIOD
MAX_STEP = 10e-9

LEAKAGE_KEYS = ("l0_re", "l0_im", "ai_re", "ai_im", "aq_re", "aq_im")
DETECTOR_KEYS = ("gain_step", "sat_low", "sat_high", "dead_zone", "offset")
BIT_ERROR_KEYS = tuple(f"e{axis}{bit}_{part}" for axis in "iq" for bit in range(6) for part in ("re", "im"))
REQUIRED = LEAKAGE_KEYS + DETECTOR_KEYS
OPTIONAL = BIT_ERROR_KEYS + ("blind",)
# no parameter of the model reaches a thousand in its own units, so a larger one is a unit slip
LIMIT = 1e4

OUTPUTS = ["ci5", "ci4", "ci3", "ci2", "ci1", "ci0", "cq5", "cq4", "cq3", "cq2", "cq1", "cq0",
           "en", "gain", "track", "swap", "strobe", "done"]
# model pins in its port order, after the four baseband pins
MODEL_PINS = ["ci0", "ci1", "ci2", "ci3", "ci4", "ci5", "cq0", "cq1", "cq2", "cq3", "cq4", "cq5",
              "en", "gain", "track", "swap", "rf", "live", "held", "cmp"]
SAVED = ["ci0", "ci1", "ci2", "ci3", "ci4", "ci5", "cq0", "cq1", "cq2", "cq3", "cq4", "cq5", "en", "done"]


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Search:
    code_i: int
    code_q: int
    cal_time_us: float
    problem: str = ""


def check_parameters(parameters):
    """The model parameters of one search, validated, as a new dict of floats (blind an int)."""
    if not isinstance(parameters, dict):
        raise ValueError(f"parameters must be a dict of model parameters, not {type(parameters).__name__}")
    unknown = sorted(set(parameters) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise ValueError(f"unknown model parameters {', '.join(map(str, unknown))}")
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise ValueError(f"missing model parameters {', '.join(missing)}")

    checked = {}
    for key, value in parameters.items():
        if key == "blind":
            if isinstance(value, bool) or not isinstance(value, Integral) or value not in (0, 1):
                raise ValueError(f"blind must be 0 or 1, not {value!r}")
            checked[key] = int(value)
            continue
        if isinstance(value, bool) or not isinstance(value, Real):
            raise ValueError(f"{key} must be a real number, not {value!r}")
        value = float(value)
        if not math.isfinite(value) or abs(value) > LIMIT:
            raise ValueError(f"{key} = {value} is not finite or exceeds {LIMIT:g}")
        checked[key] = value

    if math.hypot(checked["ai_re"], checked["ai_im"]) == 0 or math.hypot(checked["aq_re"], checked["aq_im"]) == 0:
        raise ValueError("the carrier per code of each axis (ai, aq) must be non-zero")
    if checked["gain_step"] <= 1:
        raise ValueError(f"gain_step = {checked['gain_step']} must exceed 1 (high over low gain, power ratio)")
    if checked["sat_low"] <= 0 or checked["sat_high"] <= 0:
        raise ValueError("sat_low and sat_high must be positive")
    if checked["dead_zone"] < 0:
        raise ValueError("dead_zone must not be negative")
    return checked


def batch_top(count):
    """Verilog of the top that runs count copies of cal_search on one clock and reset."""
    ports = ", ".join(f"output wire [17:0] search_{copy}" for copy in reversed(range(count)))
    lines = ["`timescale 1ns / 1ps", "", f"module cal_batch (input wire [{count + 1}:0] fsm_in, {ports});"]
    for copy in range(count):
        lines.append(f"  cal_search copy_{copy} (.fsm_in({{fsm_in[{count + 1}:{count}], fsm_in[{copy}]}}),"
                     f" .fsm_out(search_{copy}));")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def _net(copy, name):
    return f"s{copy}_{name}"


def deck(cases, image):
    """The ngspice deck of one run, one FSM and one model for each parameter dict in cases."""
    count = len(cases)
    lines = [
        "cal_fsm in d_cosim around the upmix_tx model",
        "",
        "* 25 MHz clock, and a reset pulse after time zero so that Icarus sees it fall",
        f"vclk clk 0 pulse(0 {VHIGH} 10n {EDGE * 1e9:g}n {EDGE * 1e9:g}n 19.5n {PERIOD * 1e9:g}n)",
        f"vrst rst_n 0 pwl(0 {VHIGH} {RESET_FALL * 1e9:g}n {VHIGH} {(RESET_FALL + EDGE) * 1e9:g}n 0"
        f" {RESET_RISE * 1e9:g}n 0 {(RESET_RISE + EDGE) * 1e9:g}n {VHIGH})",
        "aclock [clk rst_n] [clk_d rst_n_d] clock_bridge",
        f".model clock_bridge adc_bridge in_low={VHIGH / 2:g} in_high={VHIGH / 2:g}",
        "",
        "* FSM copies, the last one first in each vector",
        "afsm [clk_d rst_n_d " + " ".join(_net(copy, "lower_d") for copy in reversed(range(count))) + "]",
        "+ [" + " ".join(_net(copy, name + "_d") for copy in reversed(range(count)) for name in OUTPUTS) + "]",
        "+ fsm_cosim",
        f'.model fsm_cosim d_cosim simulation="ivlng" sim_args=["{image}"]',
        # an unknown output bit sits at half of vhigh, where the readout calls it unknown
        f".model out_bridge dac_bridge out_low=0 out_high={VHIGH:g} out_undef={VHIGH / 2:g}"
        f" t_rise={EDGE * 1e9:g}n t_fall={EDGE * 1e9:g}n",
        ".model cmp_bridge adc_bridge in_low=0 in_high=0",
        ".model latch d_dff",
    ]
    for copy, parameters in enumerate(cases):
        analog = [name for name in OUTPUTS if name != "strobe"]
        lines += [
            "",
            f"* search {copy}",
            f"abridge{copy} [" + " ".join(_net(copy, name + "_d") for name in analog) + "]",
            "+ [" + " ".join(_net(copy, name) for name in analog) + "] out_bridge",
            f"nmodel{copy} 0 0 0 0 " + " ".join(_net(copy, pin) for pin in MODEL_PINS) + f" model{copy}",
            model_card(f"model{copy}", {**parameters, "rf": 0, "vhigh": VHIGH}).rstrip(),
            f"acmp{copy} [{_net(copy, 'cmp')}] [{_net(copy, 'cmp_d')}] cmp_bridge",
            f"alatch{copy} {_net(copy, 'cmp_d')} {_net(copy, 'strobe_d')} NULL NULL {_net(copy, 'lower_d')} NULL latch",
        ]
    saved = " ".join(f"v({_net(copy, name)})" for copy in range(count) for name in SAVED)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran 1n {STOP * 1e9:.3f}n 0 {MAX_STEP * 1e9:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata search_wave {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _codes(wave, copy, axis):
    """The code of one axis at every time point, -1 where a bit is neither low nor high."""
    code = np.zeros(wave.time.size, dtype=int)
    unknown = np.zeros(wave.time.size, dtype=bool)
    for bit in range(6):
        level = wave[f"v({_net(copy, f'c{axis}{bit}')})"] / VHIGH
        unknown |= (level > 0.2) & (level < 0.8)
        code |= (level > 0.5).astype(int) << bit
    code[unknown] = -1
    return code


def read_search(wave, copy):
    """The codes, cal time and any problem of one copy in a finished run's waveform."""
    time = wave.time
    done = wave[f"v({_net(copy, 'done')})"] / VHIGH
    enable = wave[f"v({_net(copy, 'en')})"] / VHIGH
    risen = np.flatnonzero(done > 0.5)
    if risen.size == 0 or risen[0] == 0 or time[risen[0]] > RELEASE + CYCLE_LIMIT * PERIOD:
        return Search(-1, -1, math.nan, f"no cal_done within {CYCLE_LIMIT} cycles")

    first = risen[0]
    fraction = (0.5 - done[first - 1]) / (done[first] - done[first - 1])
    done_at = time[first - 1] + fraction * (time[first] - time[first - 1])
    cal_time_us = float((done_at - RELEASE) * 1e6)

    code_i, code_q = _codes(wave, copy, "i"), _codes(wave, copy, "q")
    if code_i[-1] < 0 or code_q[-1] < 0:
        return Search(-1, -1, cal_time_us, "unknown code bits at the end")

    # codes hold and the detector rests from one clock period after cal_done to the end
    settled = time >= done_at + PERIOD
    moved = settled & ((done < 0.8) | (enable > 0.2) | (code_i != code_i[-1]) | (code_q != code_q[-1]))
    if np.any(moved):
        when = time[np.flatnonzero(moved)[0]]
        return Search(int(code_i[-1]), int(code_q[-1]), cal_time_us, f"outputs moved after cal_done, at {when * 1e9:.1f} ns")
    return Search(int(code_i[-1]), int(code_q[-1]), cal_time_us)


def _run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise SearchError(f"{command[0]} did not start: {error}") from None
    text = result.stdout + result.stderr
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise SearchError(f"{command[0]} exited with {result.returncode}, see {folder / log}")
    return text


def run_searches(cases, folder):
    """Runs several independent searches in one ngspice run (one FSM copy and one model instance
    each) and returns a Search for each; a problem of one search is in its Search, and anything
    that stops the run raises SearchError."""
    if not isinstance(cases, (list, tuple)) or not 1 <= len(cases) <= MAX_COPIES:
        raise ValueError(f"cases must be a list of 1 to {MAX_COPIES} parameter dicts")
    cases = [check_parameters(parameters) for parameters in cases]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if len(cases) == 1:
        return simulate(cases, folder, "cal_search", SOURCES)
    (folder / "cal_batch.sv").write_text(batch_top(len(cases)))
    return simulate(cases, folder, "cal_batch", SOURCES + [folder / "cal_batch.sv"])


def simulate(cases, folder, top, sources):
    """One ngspice run of the wrapper top, built from sources, around one model instance for
    each checked parameter dict in cases; its ports must be those of cal_search or cal_batch."""
    # d_cosim hangs on a missing image, so it is removed, rebuilt and checked first
    folder = Path(folder).resolve()
    image = folder / top
    image.unlink(missing_ok=True)
    for source in sources:
        if not source.is_file():
            raise SearchError(f"missing source {source}")
    _run(["iverilog", "-g2012", "-s", top, "-o", top] + [str(source) for source in sources],
         folder, f"{top}.build.log")
    if not image.is_file():
        raise SearchError(f"iverilog left no image {image}")
    try:
        osdi = compile_model(folder)
    except RunError as error:
        raise SearchError(str(error)) from None

    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    (folder / "search.sp").write_text(deck(cases, top))
    wave_file = folder / "search_wave"
    wave_file.unlink(missing_ok=True)
    text = _run(["ngspice", "-b", "search.sp"], folder, "search.log")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "simulation interrupted" in lowered:
            raise SearchError(f"ngspice: {line.strip()} (see {folder / 'search.log'})")
    try:
        wave = read_wrdata(wave_file)
    except MeasurementError as error:
        raise SearchError(str(error)) from None
    if wave.time[-1] < STOP * (1 - 1e-6):
        raise SearchError(f"the run ended at {wave.time[-1] * 1e6:.3f} us, before {STOP * 1e6:.3f} us")
    return [read_search(wave, copy) for copy in range(len(cases))]


def find_codes(parameters, folder):
    """Trim codes that cal_fsm finds from reset release around the upmix_tx model (rf=0).

    parameters maps the model's parameter names to values in the model's units:
      l0_re, l0_im       carrier at the tap at codes 32 and 32, mV peak
      ai_re, ai_im       carrier step per I code, mV peak
      aq_re, aq_im       carrier step per Q code, mV peak
      ei0_re .. eq5_im   optional error of each DAC bit where it differs from code 32, mV peak
      gain_step          high over low detector gain, power ratio (14.28 dB is 26.79)
      sat_low, sat_high  leakage where each gain stops resolving, mV peak
      dead_zone, offset  comparator dead zone and offset, mV^2 of leakage referred to high gain
      blind              optional, 1 for a detector whose level ignores the codes
    folder is the run folder, made if needed.

    Returns (code_i, code_q, cal_time_us), the time counted from reset release to cal_done.
    Raises ValueError for a missing, unknown or garbled parameter, and SearchError when the run
    fails, cal_done does not rise within CYCLE_LIMIT cycles or a bit is unknown.
    """
    search = run_searches([parameters], folder)[0]
    if search.problem:
        raise SearchError(f"search in {folder}: {search.problem}")
    return search.code_i, search.code_q, search.cal_time_us
