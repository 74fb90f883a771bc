"""Output return loss from the port voltage and current that the s22 deck prints."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from upmix.ports import s22_db  # noqa: E402
from upmix.benchlog import printed_value, read_log  # noqa: E402


def main():
    log_text = read_log(os.environ.get("SIGNOFF_DIR", "."))
    voltage = complex(printed_value(log_text, "port_v_re"), printed_value(log_text, "port_v_im"))
    current = complex(printed_value(log_text, "port_i_re"), printed_value(log_text, "port_i_im"))
    print(f"s22_db = {s22_db(voltage, current):.3f}")


if __name__ == "__main__":
    main()
