# =============================================================================
# decks.py  bench decks for command benches, and their runs
# =============================================================================

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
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


def assemble(path, header, netlist, title, params=None):
    """The deck at path behind the corner's header and cell netlist, with .param values replaced."""
    body = inline(path, ROOT)[1:]
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param {name}\s*=\s*\S+", re.IGNORECASE)
        if not any(pattern.match(line) for line in body):
            raise ValueError(f"{path.name} has no .param {name}")
        body = [pattern.sub(f".param {name}={value}", line) for line in body]
    return "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"


def run_all(decks, folder):
    """Runs each {name: deck text} in its own folder under folder, side by side; the logs by name."""
    runs = {}
    for name, text in decks.items():
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / f"{name}.sp").write_text(text)
        (run_folder / ".spiceinit").write_text(SPICEINIT)
        log = open(run_folder / "ngspice.log", "w")
        runs[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=run_folder, stdout=log, stderr=subprocess.STDOUT)
    failed = [name for name, process in runs.items() if process.wait() != 0]
    if failed:
        raise RuntimeError(f"ngspice failed in the {', '.join(failed)} run; see its ngspice.log")
    return {name: (folder / name / "ngspice.log").read_text() for name in decks}
