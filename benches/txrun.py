"""Whole-transmitter ngspice runs for the command benches (cal, function)."""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

OSDI_MODELS = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MODEL_SOURCE = ROOT / "model" / "upmix_tx.va"
MODEL_IMAGE = "upmix_tx.osdi"


# Integration of the whole-circuit RF transients: trapezoidal, reltol 1e-3 and a maximum step of
# 5 ps, under which the step is held by its maximum and almost no step is rejected. On the
# transmit deck of the cal bench (tt, sample 1, extracted core) it read carrier suppression,
# sideband rejection and the upper sideband at 47.05 dBc, 51.48 dB and -7.19 dBm in 245 s, against
# 47.06, 51.50 and -7.21 with gear at 2.5 ps (reltol 1e-3 or 1e-4 alike) in 485 s, and 46.92, 52.71
# and -7.67 with the earlier gear at 10 ps and reltol 1e-4 in 405 s, a third of whose steps were
# rejected. On the two-tone deck at tt the transistors' OIP3 read 10.61 dBm against 10.59 at gear
# 2.5 ps, in half the time.
RF_OPTIONS = "method=trap reltol=1e-3"
RF_STEP = "5p"


class RunError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    seed: str
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                temp=float(os.environ["SIGNOFF_TEMP"]),
                seed=os.environ.get("SIGNOFF_SEED", ""),
                folder=Path(os.environ["SIGNOFF_DIR"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            )
        except KeyError as missing:
            raise RunError(f"not started by signoff: {missing} is unset") from None


def transmitter(parameters, dut_codes=True, drive="tx_drive.inc"):
    """Netlist of tx_top with the bench drive. Every run of one sample shares it, so the
    mismatch draws line up; only .param values and the control block differ."""
    lines = [
        f".include {ROOT}/spice/tx_top.sp",
        f".include {ROOT}/spice/iq_mixer.sp",
        f".include {ROOT}/benches/{drive}",
    ]
    if dut_codes:
        lines.append(f".include {ROOT}/benches/tx_codes.inc")
    lines.append(".param " + " ".join(f"{key}={value}" for key, value in parameters.items()))
    lines += [
        "vdd vdd 0 {vdd}",
        "xdut bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n rf_out",
        "+ ci0 ci1 ci2 ci3 ci4 ci5 cq0 cq1 cq2 cq3 cq4 cq5",
        "+ den dgn dtr dsw dck cmp_lower vdd 0 tx_top",
        "xlow cmp_lower low_n vdd 0 buf_inv",
        "rload rf_out 0 50",
    ]
    return "\n".join(lines) + "\n"


def compile_model(folder):
    """Compiles the Verilog-A model into the run folder, where run_deck loads it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / MODEL_IMAGE
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(image)], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RunError(f"openvaf failed on {MODEL_SOURCE}: {result.stdout}{result.stderr}")
    return image


def model_card(name, parameters):
    """A .model line of upmix_tx with the given parameters, continued every few values."""
    items = [f"{key}={value:.9g}" if isinstance(value, float) else f"{key}={value}" for key, value in parameters.items()]
    lines = [f".model {name} upmix_tx"]
    for start in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[start:start + 6]))
    return "\n".join(lines) + "\n"


def run_deck(corner, name, body, control, options=None):
    """Writes NAME.sp in the run folder and runs it; returns the log text. options, if given,
    is an .option line that follows the header's own."""
    folder = corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {pdk / model}" for model in OSDI_MODELS]
    # the model, where compile_model has put it in this folder
    if (folder / MODEL_IMAGE).is_file():
        init.append(f"osdi {folder / MODEL_IMAGE}")
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")

    deck = folder / f"{name}.sp"
    deck.write_text(
        f"* {name} at {corner.name}\n"
        f".include {corner.header}\n"
        + (f".option {options}\n" if options else "")
        + f".include {corner.netlist}\n"
        + body
        + ".control\n" + control.strip() + "\n.endc\n.end\n"
    )
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise RunError(f"ngspice stopped with {result.returncode} on {deck}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered:
            raise RunError(f"{deck}: {line.strip()}")
    return text
