#!/usr/bin/env python3
# =============================================================================
# ripple.py  held and recalibrated duty under a supply square wave
# =============================================================================

# The held code (mode 1) and a calibration under the wave (mode 3) are two
# ngspice runs started together, so the bench takes the time of one.

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_ripple import combine, measure_held, measure_recalibrated  # noqa: E402
from waveform import read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ripple.sp"
MODES = {"held": 1, "recalibrated": 3}
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def inline(path, root):
    """A deck with its .include files written in place and $ROOT resolved."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines += inline((path.parent / match.group(1)).resolve(), root)
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def deck(mode, header, netlist):
    body = inline(DECK, ROOT)
    body = [re.sub(r"^\.param mode=\d+", f".param mode={mode}", line) for line in body[1:]]
    return "\n".join([f"* ripple.sp at mode {mode}", f".include {header}", f".include {netlist}"] + body) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    runs = {}
    for name, mode in MODES.items():
        run_folder = folder / name
        run_folder.mkdir(exist_ok=True)
        (run_folder / "ripple.sp").write_text(deck(mode, header, netlist))
        (run_folder / ".spiceinit").write_text(SPICEINIT)
        log = open(run_folder / "ngspice.log", "w")
        runs[name] = subprocess.Popen(["ngspice", "-b", "ripple.sp"], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT)
    failed = [name for name, process in runs.items() if process.wait() != 0]
    if failed:
        sys.exit(f"ngspice failed in the {', '.join(failed)} run; see its ngspice.log")

    held = measure_held(read_raw(folder / "held" / "ripple.raw"), vdd)
    recalibrated = measure_recalibrated(read_raw(folder / "recalibrated" / "ripple.raw"), vdd, held["duty_quiet_pct"])
    for name, value in combine(held, recalibrated).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
