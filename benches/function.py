"""Function bench: the last calibration steps on the whole transmitter with the FSM in d_cosim.

The leakage of this corner is measured on the transistors with the bench's baseband offsets
(+9 mV on I, -14 mV on Q) and a quiet baseband, the comparator-path deck at this corner gives the
detector's figures (benches/comparator_path.py), and the FSM's search in d_cosim around the
Verilog-A model carrying both gives the reference codes (benches/fsm/model_search.py). The
transistor run then
starts the FSM from those codes with Q moved 2 LSB away, through the bench-only wrapper
benches/fsm/cal_resume.sv: a track slot, steps 2 and 1 in both directions, cal_done. The baseband
tone starts once the search has ended, at the level that gives the rated -12 dBm output at the gain
of a leak run with more DC on I, and carrier suppression is read from the last 100 ns.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.cal import (  # noqa: E402
    LEAKAGE_CODES,
    bench_parameters,
    check_output,
    leakage_parameters,
    measure_leakage,
    rated_drive,
)
from benches.comparator_path import sample_detector  # noqa: E402
from benches.fsm.model_search import find_codes  # noqa: E402
from benches.txrun import ROOT, Corner, RunError, run_deck, transmitter  # noqa: E402
from upmix.transmit import measure_transmit  # noqa: E402
from upmix.waveform import read_wrdata, rising_edges  # noqa: E402

OFFSET_I = 9e-3
OFFSET_Q = -14e-3
# The whole-circuit run is trapezoidal at reltol 1e-3 with a maximum step of 10 ps, twice the
# other whole-circuit decks' 5 ps (benches/txrun.py), which would take its 1.3 us past the
# time CI has. On the cal bench's transmit deck (tt, sample 1) this setting read carrier
# suppression 46.60 dBc, sideband rejection 53.97 dB and the upper sideband -7.42 dBm, against
# 47.06, 51.50 and -7.21 at gear 2.5 ps: cs_dbc is good to about 0.5 dB here, and the codes are
# the bench's main result.
COSIM_OPTIONS = "method=trap reltol=1e-3"
COSIM_STEP = "10p"
# With any XSPICE device in the circuit ngspice lowers trtol from its default of 7 to 1 for the
# whole circuit ("Reducing trtol to 1 for xspice 'A' devices"), a time-step control seven times
# tighter than that of the decks without the FSM, under which a third of the steps were rejected
# and the run took 2.5 times as long. xtrtol keeps the default.
TRTOL = 7
RESET_RELEASE = 20e-9
# the wrapper loads the start codes at the falling clock edge of 30 ns, and they hold through
# the last wait cycles and the track slot until the first trial, near 290 ns
RESUME_CHECK = 60e-9
# the tone waits for the longest resume, an undone trial and then a kept one at both steps,
# which raised cal_done at 1.16 us at ss_cold; with 1.085 us a run with right decisions failed
TONE_START = 1.2e-6
WINDOW = (TONE_START + 15e-9, TONE_START + 115e-9)

CODE_NODES = [f"code_i{bit}" for bit in range(5, -1, -1)] + [f"code_q{bit}" for bit in range(5, -1, -1)]
# the FSM's digital code nets; each needs a name of its own, apart from the analog pins ci0 to cq5:
# a digital net named like an analog node held every code line at half of vdd
DIGITAL_CODES = [f"{axis}{bit}_d" for axis in ("ci", "cq") for bit in range(5, -1, -1)]
CONTROL_NODES = ["det_en", "det_gain", "det_track", "det_swap", "cmp_clk", "cal_done"]
DETECTOR_NODES = ["xdut.xdet.live", "xdut.xdet.held"]
# the FSM reads cmp_lower at the rising clock edge 20 ns after each strobe
READ_DELAY = 19e-9

COSIM = f"""
* 25 MHz clock, and a reset pulse from 5 ns to the release, from 50 ohm with 0.5 ns edges. The
* reset must fall after time zero: a reset held from the start gives Icarus no falling edge.
vclk sclk 0 pulse(0 {{vdd}} 10n 0.5n 0.5n 19.5n 40n)
rclk sclk clk 50
vrst srst 0 pwl(0 {{vdd}} 5n {{vdd}} 5.5n 0 {RESET_RELEASE * 1e9:.1f}n 0 {RESET_RELEASE * 1e9 + 0.5:.1f}n {{vdd}})
rrst srst rst_n 50

* calibration FSM in Icarus, bench-only resume wrapper. The input bridge has one threshold: with
* two, an edge passes through unknown, Icarus counts 0 to x and x to 1 as two rising edges, and the
* FSM ran two states a clock period.
afsm_in [clk rst_n cmp_lower] [clk_d rst_n_d lower_d] fsm_in_bridge
.model fsm_in_bridge adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}}
afsm [clk_d rst_n_d lower_d]
+ [{" ".join(DIGITAL_CODES)} en_d gain_d track_d swap_d strobe_d done_d]
+ fsm_cosim
.model fsm_cosim d_cosim simulation="ivlng" sim_args=["cal_resume"]
afsm_out [{" ".join(DIGITAL_CODES)} en_d gain_d track_d swap_d strobe_d done_d]
+ [{" ".join(CODE_NODES)}
+ {" ".join(CONTROL_NODES)}]
+ fsm_out_bridge
.model fsm_out_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise=0.5n t_fall=0.5n

* FSM outputs reach tx_top through 50 ohm
""" + "\n".join(
    [f"rc{name} {name} {pin} 50" for name, pin in
     zip(CODE_NODES, [f"ci{b}" for b in range(5, -1, -1)] + [f"cq{b}" for b in range(5, -1, -1)])]
    + [f"rd{name} {name} {pin} 50" for name, pin in zip(CONTROL_NODES[:5], ["den", "dgn", "dtr", "dsw", "dck"])]
) + "\n"


def code_at(wave, prefix, vdd, time=None):
    """The code on six bit lines at a time (the end of the run by default); a bit between 0.2
    and 0.8 of vdd, an unknown from the bridge, fails the run."""
    index = -1 if time is None else int(np.searchsorted(wave.time, time))
    value = 0
    for bit in range(6):
        level = wave[f"v({prefix}{bit})"][index] / vdd
        if 0.2 < level < 0.8:
            raise RunError(f"{prefix}{bit} is at {level:.2f} of vdd, neither low nor high")
        value |= int(level > 0.5) << bit
    return value


def print_strobes(wave, vdd):
    """The detector's levels at each comparator strobe, as a table for the datasheet."""
    strobes = rising_edges(wave.time, wave["v(cmp_clk)"], vdd / 2)
    if strobes.size == 0:
        raise RunError("no comparator strobe in the run")
    print("strobe table: time_ns code_i code_q swap live_mv held_mv lower")
    for when in strobes:
        index = int(np.searchsorted(wave.time, when))
        read = int(np.searchsorted(wave.time, when + READ_DELAY))
        print(f"strobe {when * 1e9:8.1f} {code_at(wave, 'code_i', vdd, when):3d} {code_at(wave, 'code_q', vdd, when):3d}"
              f" {int(wave['v(det_swap)'][index] > vdd / 2)}"
              f" {1e3 * wave['v(xdut.xdet.live)'][index]:8.2f} {1e3 * wave['v(xdut.xdet.held)'][index]:8.2f}"
              f" {int(wave['v(cmp_lower)'][min(read, wave.time.size - 1)] > vdd / 2)}")


def main():
    corner = Corner.from_environment()
    parameters = bench_parameters(off_i=OFFSET_I, off_q=OFFSET_Q)
    # the leak runs integrate as the whole-circuit run does: at 5 ps the gain read 0.52 dB above
    # its value at 10 ps (ss_cold), and the tone landed 0.67 dB under the rated output
    phasors, _, dac_i, dac_q, gain = measure_leakage(corner, transmitter(parameters), LEAKAGE_CODES, "leak",
                                                     probe_from=OFFSET_I, step=COSIM_STEP, options=COSIM_OPTIONS)
    abb = rated_drive(gain)
    leakage = leakage_parameters(phasors, dac_i, dac_q)
    model_i, model_q, _ = find_codes({**leakage, **sample_detector(corner, leakage)}, corner.folder / "search")
    start_q = model_q + 2 if model_q + 2 <= 63 else model_q - 2
    print(f"model_code_i = {model_i}")
    print(f"model_code_q = {model_q}")
    print(f"start_code_q = {start_q}")

    (corner.folder / "fsm_start.txt").write_text(f"{model_i} {start_q}\n")
    image = corner.folder / "cal_resume"
    build = subprocess.run(["iverilog", "-g2012", "-s", "cal_resume", "-o", str(image),
                            str(ROOT / "benches/fsm/cal_resume.sv"), str(ROOT / "rtl/cal_fsm.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        raise RunError(f"iverilog failed: {build.stdout}{build.stderr}")

    body = transmitter(dict(parameters, abb=f"{abb:.6g}", tbb=TONE_START), dut_codes=False) + COSIM
    saved = " ".join(f"v({node})" for node in CODE_NODES + ["cal_done", "cmp_lower", "det_track", "det_swap", "cmp_clk"]
                     + DETECTOR_NODES)
    run_deck(corner, "function", body, f"""
set xtrtol={TRTOL}
save v(rf_out) {saved}
tran {COSIM_STEP} {WINDOW[1] * 1e9:.0f}n 0 {COSIM_STEP}
set wr_singlescale
set wr_vecnames
wrdata function_wave v(rf_out) {saved}
""", options=COSIM_OPTIONS)
    wave = read_wrdata(corner.folder / "function_wave")
    resumed = (code_at(wave, "code_i", corner.vdd, RESUME_CHECK), code_at(wave, "code_q", corner.vdd, RESUME_CHECK))
    if resumed != (model_i, start_q):
        raise RunError(f"the FSM holds codes {resumed} at {RESUME_CHECK * 1e9:.0f} ns, not the start codes "
                       f"{(model_i, start_q)}: the resume wrapper did not take over after reset")
    final_i = code_at(wave, "code_i", corner.vdd)
    final_q = code_at(wave, "code_q", corner.vdd)
    done_at = wave.time[wave["v(cal_done)"] > corner.vdd / 2]
    if done_at.size == 0 or done_at[0] > TONE_START:
        raise RunError("cal_done did not rise before the baseband tone started")
    spectrum = measure_transmit(wave.time, wave["v(rf_out)"], *WINDOW)
    print_strobes(wave, corner.vdd)

    print(f"final_code_i = {final_i}")
    print(f"final_code_q = {final_q}")
    print(f"cal_done_us = {done_at[0] * 1e6:.3f}")
    print(f"code_error_lsb = {max(abs(final_i - model_i), abs(final_q - model_q))}")
    check_output(spectrum)
    print(f"cs_dbc = {spectrum.carrier_suppression_dbc:.3f}")
    print(f"sbr_db = {spectrum.sideband_rejection_db:.3f}")


if __name__ == "__main__":
    main()
