#!/usr/bin/env python3
# =============================================================================
# ripple.py  held and recalibrated duty under a supply square wave
# =============================================================================

# The held code (mode 1) and a calibration under the wave (mode 3) are two
# ngspice runs started together, so the bench takes the time of one.

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import ROOT, assemble, inline, run_all  # noqa: E402,F401
from measure_ripple import combine, measure_held, measure_recalibrated  # noqa: E402
from waveform import read_raw  # noqa: E402

DECK = ROOT / "benches" / "ripple.sp"
MODES = {"held": 1, "recalibrated": 3}


def deck(mode, header, netlist):
    return assemble(DECK, header, netlist, f"* ripple.sp at mode {mode}", {"mode": mode})


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        run_all({name: deck(mode, header, netlist) for name, mode in MODES.items()}, folder)
    except RuntimeError as error:
        sys.exit(str(error))

    held = measure_held(read_raw(folder / "held" / "ripple.raw"), vdd)
    recalibrated = measure_recalibrated(read_raw(folder / "recalibrated" / "ripple.raw"), vdd, held["duty_quiet_pct"])
    for name, value in combine(held, recalibrated).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
