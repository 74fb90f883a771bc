"""Numbers that a deck prints as 'name = value' lines in its log."""

import re
from pathlib import Path

from upmix.waveform import MeasurementError


def printed_value(log_text: str, name: str) -> float:
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log_text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{name} printed {len(found)} times in the log")
    try:
        return float(found[0])
    except ValueError as error:
        raise MeasurementError(f"{name} = {found[0]!r} is no number") from error


def read_log(folder) -> str:
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasurementError(f"no log at {path}")
    return path.read_text()
