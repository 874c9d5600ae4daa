#!/usr/bin/env python3
# =============================================================================
# plot_datasheet.py  datasheet curves from a signoff run's folders
# =============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_top import code_at  # noqa: E402
from model import ModelError, figures, flips, grid  # noqa: E402
from waveform import crossings, read_raw, vector  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
SIZE = (5.0, 3.2)


class PlotError(Exception):
    pass


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def corner_of(folder):
    """The corner of a run folder named as signoff names them (tt, tt_mode_0.0, tt_sample_3, ...)."""
    match = re.match(r"(tt|ss|ff|sf|fs)(?:_|$)", folder.name)
    return match.group(1) if match else None


def is_sample(folder):
    return "sample" in folder.name


def read(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    return path.read_text()


def model_folders(spec):
    folders = {corner_of(folder): folder for folder in sorted((spec / "model").glob("*")) if corner_of(folder)}
    missing = [corner for corner in CORNERS if corner not in folders]
    if missing:
        raise PlotError(f"no model run at {', '.join(missing)} under {spec / 'model'}")
    return folders


def trace(text):
    """Code after each slow edge of the model's calibration."""
    rows = re.findall(r"^trace (\d+) (\d+) ", text, re.MULTILINE)
    if not rows:
        raise PlotError("the model printed no calibration trace")
    return [int(cycle) for cycle, _ in rows], [int(code) for _, code in rows]


def transistor_trace(raw, vdd):
    """Code after each slow edge from the whole-circuit run, counted from the release."""
    time = vector(raw, "time")
    release = float(crossings(time, vector(raw, "rst_n_mon"), vdd / 2, 1)[0])
    done = crossings(time, vector(raw, "cal_done"), vdd / 2, 1)
    edges = crossings(time, vector(raw, "clk_slow"), vdd / 2, 1)
    edges = edges[(edges > release) & (edges <= done[0] + 1e-9)]
    return list(range(1, len(edges) + 1)), [code_at(raw, time, edge + 5e-9, vdd) for edge in edges]


# -----------------------------------------------------------------------------
# Curves
# -----------------------------------------------------------------------------

def corrector_transfer(folders, axes):
    for corner, folder in folders.items():
        duties = grid(read(folder / "grid" / "ngspice.log"))
        codes = sorted(duties)
        axes.plot(codes, [duties[code] for code in codes], "o-", markersize=2.5, color=COLOURS[corner], label=corner)
    for level in (44, 56):
        axes.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("duty (%)")
    axes.legend(fontsize=7, ncol=5)


def balance_points(spec, axes):
    runs = [folder for folder in sorted((spec / "balance").glob("*")) if corner_of(folder)]
    if not runs:
        raise PlotError(f"no balance runs under {spec / 'balance'}")
    for folder in runs:
        points = np.array(flips(read(folder / "run.log"))) - 50
        if is_sample(folder):
            axes.plot(range(len(points)), points, ".", color="lightgrey", markersize=3)
        else:
            axes.plot(range(len(points)), points, "o-", color=COLOURS[corner_of(folder)], markersize=3,
                      label=corner_of(folder))
    for level in (-0.35, 0.35):
        axes.axhline(level, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("start phase (eighths of a fast period)")
    axes.set_ylabel("flip point - 50 (%)")
    axes.legend(fontsize=7, ncol=5)


def calibration_trace(folders, vdd, axes):
    folder = folders["tt"]
    cycles, codes = trace(read(folder / "model" / "model.log"))
    axes.step(cycles, codes, where="post", color="tab:blue", label="model")
    if not (folder / "top" / "top.raw").is_file():
        raise PlotError(f"missing {folder / 'top' / 'top.raw'}")
    cycles, codes = transistor_trace(read_raw(folder / "top" / "top.raw"), vdd)
    axes.step(cycles, codes, where="post", color="black", linestyle="--", label="transistors")
    axes.set_xlabel("slow cycles after reset release")
    axes.set_ylabel("code")
    axes.legend(fontsize=7)


def model_against_transistors(folders, spec, axes):
    model, transistors = [], []
    for corner in CORNERS:
        model.append(figures(read(folders[corner] / "command.log")).get("model_duty_pct", np.nan))
        tops = [folder for folder in sorted((spec / "top").glob(f"{corner}*"))
                if folder.name == corner or folder.name.startswith(f"{corner}_mode_0")]
        if not tops:
            raise PlotError(f"no top run at {corner} under {spec / 'top'}")
        transistors.append(figures(read(tops[0] / "post.log")).get("duty_pct", np.nan))
    if np.isnan(model).any() or np.isnan(transistors).any():
        raise PlotError("a model or top run printed no calibrated duty")
    positions = np.arange(len(CORNERS))
    axes.bar(positions - 0.2, np.array(model) - 50, 0.4, color="tab:blue", label="model")
    axes.bar(positions + 0.2, np.array(transistors) - 50, 0.4, color="grey", label="transistors")
    axes.set_xticks(positions, CORNERS)
    axes.set_ylabel("calibrated duty - 50 (%)")
    axes.axhline(0, color="black", linewidth=0.6)
    axes.legend(fontsize=7)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves from a signoff run.")
    parser.add_argument("spec", type=Path, help="the run's spec folder, holding model/, balance/ and top/")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the tt runs")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folders = model_folders(args.spec)
    args.out.mkdir(parents=True, exist_ok=True)
    drawings = {
        "corrector_transfer": lambda axes: corrector_transfer(folders, axes),
        "balance_points": lambda axes: balance_points(args.spec, axes),
        "calibration_trace": lambda axes: calibration_trace(folders, args.vdd, axes),
        "model_transistors": lambda axes: model_against_transistors(folders, args.spec, axes),
    }
    for name, draw in drawings.items():
        figure, axes = plt.subplots(figsize=SIZE, dpi=110)
        draw(axes)
        axes.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(args.out / f"{name}.png")
        plt.close(figure)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, ModelError) as error:
        sys.exit(f"plot_datasheet: {error}")
