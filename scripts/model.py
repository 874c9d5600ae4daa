#!/usr/bin/env python3
# =============================================================================
# model.py  block simulations, model parameters and model run
# =============================================================================

# The blocks are simulated side by side at the bench's corner, the model is
# run with the real calibrator on their figures, and at tt the whole circuit
# calibrates once more on transistors for the comparison.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from decks import ROOT, assemble, run_all  # noqa: E402
from entropy import BitsError, jitter_bound, most_common_value, read_bits  # noqa: E402
from measure_top import measure  # noqa: E402
from waveform import WaveformError, read_raw  # noqa: E402

BLOCKS = {
    "osc":     "osc.sp",
    "grid":    "corrector_grid.sp",
    "balance": "balance.sp",
    "sampler": "sampler.sp",
    "noise":   "slow_noise.sp",
}
WHOLE_CIRCUIT = "top.sp"
COMPARED_CORNER = "tt"

GRID_CODES = list(range(0, 256, 16)) + [255]
BALANCE_PHASES = 8
BALANCE_RATIO = 12.625    # slow over fast period in the balance bench
HOLD_NS = 3.0             # the window gate's reset after the slow edge, at the earliest
RATIO = 400               # slow edges a random bit
STREAM_BITS = 1_000_000
SEED = 1
FAILED = 99.0             # the mark a deck prints for a figure it could not take

SOURCES = ["rtl/reset_sync.sv", "rtl/calibrator.sv", "rtl/decimator.sv", "rtl/mikro_toss_logic.sv",
           "model/mikro_toss_model.sv", "benches/model_bench.sv"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck output
# -----------------------------------------------------------------------------

def figures(text):
    """Every "name = number" line of a log."""
    return {name: float(value) for name, value in re.findall(rf"^(\w+) = ({NUMBER})\s*$", text, re.MULTILINE)}


def figure(values, name, bench, low, high):
    """A figure that must lie inside (low, high); the decks print a failing mark outside it."""
    if name not in values:
        raise ModelError(f"the {bench} run printed no {name}")
    if not low < values[name] < high:
        raise ModelError(f"the {bench} run could not measure {name} ({values[name]:g})")
    return values[name]


def grid(text):
    duties = {int(code): float(duty) for code, duty in re.findall(rf"^grid (\d+) ({NUMBER})\s*$", text, re.MULTILINE)}
    missing = [code for code in GRID_CODES if code not in duties]
    if missing:
        raise ModelError(f"the corrector grid has no duty at codes {missing}")
    failed = [code for code in GRID_CODES if duties[code] >= FAILED]
    if failed:
        raise ModelError(f"the corrector grid could not measure codes {failed}")
    return duties


def flips(text):
    values = [float(flip) for flip in re.findall(rf"^phase \d+: flip ({NUMBER}) %", text, re.MULTILINE)]
    if len(values) != BALANCE_PHASES:
        raise ModelError(f"the balance run gave {len(values)} flip points, {BALANCE_PHASES} expected")
    return values


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

def slow_jitter_ps(slow_period_ns, white_n, white_p):
    """Thermal period jitter of the starved ring. Each of the ten edges of a period
    integrates its starver's white current noise S over its share T/10 of the
    period, so the variance is T (S_n/I_n^2 + S_p/I_p^2) / 4."""
    return 1e12 * math.sqrt(slow_period_ns * 1e-9 * (white_n + white_p) / 4)


def flicker_h(flicker_n, flicker_p):
    """Flicker of the period, S_y(f) = h/f: the period averages the slow current
    changes of its ten starvers, so h = (K_n/I_n^2 + K_p/I_p^2) / 20."""
    return (flicker_n + flicker_p) / 20


def parameters(logs):
    """The model's parameters from the block runs' logs."""
    osc, balance, sampler, noise = (figures(logs[name]) for name in ("osc", "balance", "sampler", "noise"))
    grid_figures = figures(logs["grid"])
    slow_period_ns = 1e3 / figure(osc, "slow_mhz", "osc", 1, 100)
    figure(balance, "error_pct", "balance", -1, FAILED)
    window_ns = figure(balance, "window_ns", "balance", 1, 100)
    bench_period_ns = figure(balance, "slow_period_ns", "balance", 10, 200) / BALANCE_RATIO
    periods = window_ns / bench_period_ns
    if abs(periods - round(periods)) > 0.1:
        raise ModelError(f"the balance window is {periods:.3f} fast periods, not a whole number")
    values = {
        "fast_period_ns": figure(grid_figures, "period_ns", "grid", 1, 20),
        "balance_pct":    sum(flips(logs["balance"])) / BALANCE_PHASES,
        "window_periods": round(periods),
        "window_ns":      window_ns,
        "fire_ns":        figure(balance, "fire_ns", "balance", 1, 200),
        "hold_ns":        HOLD_NS,
        "asymmetry_ps":   figure(sampler, "aperture_asym_ps", "sampler", -1000, 1000),
        "clk_to_q_ns":    figure(sampler, "clk_to_q_ps", "sampler", 0, 5000) * 1e-3,
        "slow_period_ns": slow_period_ns,
        "jitter_ps":      slow_jitter_ps(slow_period_ns, *(figure(noise, name, "noise", 0, 1e-6) for name in ("white_n", "white_p"))),
        "flicker_h":      flicker_h(*(figure(noise, name, "noise", 0, 1) for name in ("flicker_n", "flicker_p"))),
        "seed":           SEED,
    }
    values.update({f"duty_{code}": duty for code, duty in grid(logs["grid"]).items()})
    return values


# -----------------------------------------------------------------------------
# Model run
# -----------------------------------------------------------------------------

def run_model(folder, values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.txt").write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))
    subprocess.run(["iverilog", "-g2012", "-o", "model.vvp"] + [str(ROOT / source) for source in SOURCES],
                   cwd=folder, check=True)
    result = subprocess.run(["vvp", "-n", "model.vvp", "+params=parameters.txt", "+bits=bits.txt",
                             f"+count={STREAM_BITS}"], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"the model run failed; see {folder / 'model.log'}")
    model = figures(result.stdout)
    for name in ("cal_done", "cal_fault", "cal_cycles", "final_code", "duty_pct", "p_one_pct", "stream_bits"):
        if name not in model:
            raise ModelError(f"the model run printed no {name}")
    return model


def results(model, values, bits):
    works = model["cal_done"] == 1 and model["cal_fault"] == 0
    p_one = model["p_one_pct"] / 100
    mcv = most_common_value(bits)
    bound = jitter_bound(p_one, values["jitter_ps"] * 1e-12, RATIO, values["fast_period_ns"] * 1e-9)
    return {
        "model_works":           int(works),
        "model_code":            int(model["final_code"]),
        "model_cal_cycles":      int(model["cal_cycles"]),
        "model_duty_pct":        model["duty_pct"],
        "model_p_one_pct":       model["p_one_pct"],
        "p_one_error_pct":       abs(model["p_one_pct"] - 50) if works else FAILED,
        "balance_pct":           values["balance_pct"],
        "asymmetry_ps":          values["asymmetry_ps"],
        "jitter_ps":             values["jitter_ps"],
        "accumulated_jitter_ps": values["jitter_ps"] * math.sqrt(RATIO),
        "min_entropy_mcv":       mcv,
        "min_entropy_jitter":    bound,
        "min_entropy":           min(mcv, bound),
    }


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    decks = {name: assemble(ROOT / "benches" / deck, header, netlist, f"* {deck} for the model at {corner}")
             for name, deck in BLOCKS.items()}
    if corner == COMPARED_CORNER:
        decks["top"] = assemble(ROOT / "benches" / WHOLE_CIRCUIT, header, netlist, f"* {WHOLE_CIRCUIT} at {corner}")
    try:
        logs = run_all(decks, folder)
        values = parameters(logs)
        model = run_model(folder / "model", values)
        bits = read_bits(folder / "model" / "bits.txt")
        if len(bits) != STREAM_BITS:
            raise ModelError(f"{len(bits)} bits written, {STREAM_BITS} expected")
        printed = results(model, values, bits)
        if corner == COMPARED_CORNER:
            transistors = measure(read_raw(folder / "top" / "top.raw"), vdd)
            if not transistors["works"]:
                raise ModelError("the whole circuit did not calibrate on transistors")
            printed["transistor_code"] = transistors["final_code"]
            printed["transistor_duty_pct"] = transistors["duty_pct"]
            printed["duty_diff_pct"] = abs(model["duty_pct"] - transistors["duty_pct"]) if printed["model_works"] else FAILED
    except (ModelError, BitsError, WaveformError, RuntimeError, subprocess.CalledProcessError) as error:
        sys.exit(f"model: {error}")
    for name, value in printed.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
