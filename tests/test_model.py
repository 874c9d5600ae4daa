# =============================================================================
# test_model.py  model parameters from block-run logs
# =============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from model import GRID_CODES, ModelError, figures, flicker_h, flips, grid, parameters, slow_jitter_ps  # noqa: E402


def logs(**changes):
    """Block-run logs of the shape the decks print, with lines replaced."""
    text = {
        "osc": "fast_mhz = 250.1\nslow_mhz = 20.0\n",
        "grid": "".join(f"grid {code} {40 + code * 20 / 255:.4f}\n" for code in GRID_CODES)
                + "period_ns = 4.0\nring_duty_pct = 47.2\n",
        "balance": "".join(f"phase {k}: flip {50 + (k - 3.5) * 0.01:.4f} %, leads 1, 2 and 3 ps\n" for k in range(8))
                   + "window_ns = 19.802\nslow_period_ns = 50.0\nfire_ns = 36.5\nerror_pct = 0.045\n",
        "sampler": "aperture_asym_ps = -1.5\nclk_to_q_ps = 210\n",
        "noise": "white_n = 2e-14\nwhite_p = 1e-14\nflicker_n = 4e-9\nflicker_p = 6e-9\n",
    }
    for name, (old, new) in changes.items():
        assert old in text[name]
        text[name] = text[name].replace(old, new)
    return text


def test_figures_reads_name_value_lines():
    assert figures("a = 1.5\nb = -2e-3\nnoise line\nc = x\n") == {"a": 1.5, "b": -2e-3}


def test_parameters_from_known_logs():
    values = parameters(logs())
    assert values["fast_period_ns"] == 4.0
    assert values["balance_pct"] == pytest.approx(50.0)
    assert values["window_periods"] == 5
    assert values["asymmetry_ps"] == -1.5
    assert values["clk_to_q_ns"] == pytest.approx(0.21)
    assert values["slow_period_ns"] == pytest.approx(50.0)
    assert values["duty_255"] == pytest.approx(60.0)
    assert values["jitter_ps"] == pytest.approx(1e12 * math.sqrt(50e-9 * 3e-14 / 4))
    assert values["flicker_h"] == pytest.approx(5e-10)


def test_jitter_grows_as_the_root_of_the_noise():
    assert slow_jitter_ps(50.0, 2e-14, 2e-14) == pytest.approx(math.sqrt(2) * slow_jitter_ps(50.0, 1e-14, 1e-14))
    assert slow_jitter_ps(50.0, 1e-14, 1e-14) == pytest.approx(15.811, abs=1e-3)
    assert flicker_h(1e-9, 3e-9) == pytest.approx(2e-10)


def test_balance_is_the_mean_flip_in_either_order():
    forward = logs()
    backward = dict(forward, balance="".join(reversed(forward["balance"].splitlines(keepends=True))))
    assert parameters(backward)["balance_pct"] == pytest.approx(parameters(forward)["balance_pct"])
    shifted = logs(balance=("phase 0: flip 49.9650", "phase 0: flip 50.7650"))
    assert parameters(shifted)["balance_pct"] == pytest.approx(50.1)


def test_failed_marks_fail():
    with pytest.raises(ModelError):
        parameters(logs(balance=("error_pct = 0.045", "error_pct = 99")))
    with pytest.raises(ModelError):
        parameters(logs(sampler=("aperture_asym_ps = -1.5", "aperture_asym_ps = 9999")))
    with pytest.raises(ModelError):
        grid(logs(grid=("grid 16 ", "grid 16 99 "))["grid"].replace("99 41.2549", "99"))


def test_missing_lines_fail():
    with pytest.raises(ModelError):
        parameters(logs(noise=("white_p = 1e-14\n", "")))
    with pytest.raises(ModelError):
        grid(logs(grid=("grid 128 ", "code 128 "))["grid"])
    with pytest.raises(ModelError):
        flips("phase 0: flip 50.1 %\n")


def test_window_must_be_whole_periods():
    with pytest.raises(ModelError):
        parameters(logs(balance=("window_ns = 19.802", "window_ns = 21.8")))
