"""Shifted resonance after an amp run"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from hadris import crystal, spice  # noqa: E402
from hadris.measure import MeasureError, figure  # noqa: E402


def shifted(log_text):
    """Return f_01 in Hz from the whole capacitance of xi that an amp run printed"""
    capacitance = figure(spice.figures(log_text), "c_xi_all_pf") * 1e-12
    return crystal.shifted_resonance(cl2=capacitance)


def main():
    # Find the run's log
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("shifted_resonance: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    if not log.is_file():
        print(f"shifted_resonance: no {log}", file=sys.stderr)
        return 2

    # Print f_01 and its shift from f_0
    try:
        frequency = shifted(log.read_text())
    except MeasureError as error:
        print(f"shifted_resonance: {log}: {error}", file=sys.stderr)
        return 1
    print(f"f01_mhz = {frequency / 1e6:.6f}")
    print(f"f01_shift_ppm = {(frequency / crystal.series_resonance() - 1) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
