# =============================================================================
# test_plot_datasheet.py  datasheet curves from synthetic run folders
# =============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import GRID_CODES  # noqa: E402
from plot_datasheet import CORNERS, PlotError, corner_of, main, trace, transistor_trace  # noqa: E402
from signals import square, step, write_binary_raw  # noqa: E402

VDD = 1.8
SLOW = 50e-9


def raw_waves(codes):
    """Reset release at 100 ns, slow edges every 50 ns from 110 ns, the code set 2 ns after each edge."""
    time = np.arange(0, 110e-9 + (len(codes) + 2) * SLOW, 20e-12)
    waves = {"time": time, "rst_n_mon": step(time, 100e-9, VDD), "clk_slow": square(time, SLOW, 0.5, VDD, delay=110e-9)}
    waves["cal_done"] = step(time, 110e-9 + (len(codes) - 1) * SLOW + 3e-9, VDD)
    for bit in range(8):
        wave = np.zeros_like(time)
        for index, code in enumerate(codes):
            wave[time > 112e-9 + index * SLOW] = VDD * ((code >> bit) & 1)
        waves[f"v(code{bit})"] = wave
    return waves


# signoff run names the top bench's folders by corner alone, signoff sim adds the mode
def spec_tree(root, codes=(128, 64, 96, 80, 72)):
    for corner in CORNERS:
        model = root / "model" / corner
        (model / "grid").mkdir(parents=True)
        (model / "model").mkdir()
        (model / "grid" / "ngspice.log").write_text("".join(f"grid {code} {40 + code * 20 / 255:.3f}\n" for code in GRID_CODES))
        (model / "command.log").write_text("model_duty_pct = 49.95\n")
        (model / "model" / "model.log").write_text("".join(f"trace {cycle} {code} 0\n" for cycle, code in enumerate(codes, 1)))
        balance = root / "balance" / corner
        balance.mkdir(parents=True)
        (balance / "run.log").write_text("".join(f"phase {k}: flip {50 + 0.01 * k} %, leads 1, 2 and 3 ps\n" for k in range(8)))
        top = root / "top" / (corner if corner in ("tt", "ff") else f"{corner}_mode_0.0")
        top.mkdir(parents=True)
        (top / "post.log").write_text("duty_pct = 49.9\n")
    (root / "model" / "tt" / "top").mkdir()
    write_binary_raw(root / "model" / "tt" / "top" / "top.raw", raw_waves(list(codes)))


def test_corner_names():
    assert [corner_of(Path(name)) for name in ("tt", "ss_mode_0.0", "tt_sample_3", "flow")] == ["tt", "ss", "tt", None]


def test_model_trace():
    assert trace("trace 1 128 310.0\ntrace 2 64 360.0\n") == ([1, 2], [128, 64])
    with pytest.raises(PlotError):
        trace("final_code = 72\n")


def test_transistor_trace_reads_the_code_after_each_edge():
    codes = [128, 192, 160, 176, 168]
    cycles, read = transistor_trace(raw_waves(codes), VDD)
    assert cycles == [1, 2, 3, 4, 5]
    assert read == codes


def test_curves_are_drawn(tmp_path):
    spec_tree(tmp_path / "spec")
    main([str(tmp_path / "spec"), str(tmp_path / "out")])
    for name in ("corrector_transfer", "balance_points", "calibration_trace", "model_transistors"):
        assert (tmp_path / "out" / f"{name}.png").stat().st_size > 1000


def test_missing_corner_fails(tmp_path):
    spec_tree(tmp_path / "spec")
    shutil.rmtree(tmp_path / "spec" / "model" / "fs")
    with pytest.raises(PlotError):
        main([str(tmp_path / "spec"), str(tmp_path / "out")])


def test_missing_whole_circuit_run_fails(tmp_path):
    spec_tree(tmp_path / "spec")
    (tmp_path / "spec" / "model" / "tt" / "top" / "top.raw").unlink()
    with pytest.raises(PlotError):
        main([str(tmp_path / "spec"), str(tmp_path / "out")])
