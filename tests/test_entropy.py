# =============================================================================
# test_entropy.py  min-entropy estimates
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from entropy import BitsError, jitter_bound, most_common_value, read_bits  # noqa: E402


def test_balanced_million_bits():
    bits = np.tile([0, 1], 500_000)
    assert most_common_value(bits) == pytest.approx(-math.log2(0.5 + 2.576 * 0.5 / math.sqrt(999_999)), abs=1e-9)
    assert most_common_value(bits) == pytest.approx(0.99629, abs=1e-5)


def test_bias_either_way_counts_alike():
    ones = np.concatenate([np.ones(510_000), np.zeros(490_000)])
    assert most_common_value(ones) == pytest.approx(most_common_value(1 - ones))
    assert most_common_value(ones) == pytest.approx(-math.log2(0.51 + 2.576 * math.sqrt(0.51 * 0.49 / 999_999)), abs=1e-9)


def test_constant_stream_has_no_entropy():
    assert most_common_value(np.ones(1000)) == 0.0


def test_jitter_bound_known_values():
    # 50 ps over 400 periods of a 4 ns ring: Q = 0.0625
    assert jitter_bound(0.5, 50e-12, 400, 4e-9) == pytest.approx(-math.log2(0.5 + 2 / math.pi * math.exp(-1.2337)), abs=1e-4)
    assert jitter_bound(0.5, 50e-12, 400, 4e-9) == pytest.approx(0.5450, abs=1e-3)
    # twice the jitter: Q = 0.25
    assert jitter_bound(0.5, 100e-12, 400, 4e-9) == pytest.approx(0.9869, abs=1e-3)


def test_jitter_bound_bias_sign():
    assert jitter_bound(0.497, 1e-9, 400, 4e-9) == pytest.approx(jitter_bound(0.503, 1e-9, 400, 4e-9))
    assert jitter_bound(0.503, 1e-9, 400, 4e-9) == pytest.approx(-math.log2(0.503), abs=1e-6)


def test_no_jitter_no_entropy():
    assert jitter_bound(0.5, 0.0, 400, 4e-9) == 0.0


def test_bad_inputs_fail(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    (tmp_path / "garbled.txt").write_text("0101x01\n")
    with pytest.raises(BitsError):
        read_bits(tmp_path / "empty.txt")
    with pytest.raises(BitsError):
        read_bits(tmp_path / "garbled.txt")
    with pytest.raises(FileNotFoundError):
        read_bits(tmp_path / "missing.txt")
    with pytest.raises(ValueError):
        jitter_bound(0.5, 50e-12, 400, -4e-9)


def test_read_bits(tmp_path):
    (tmp_path / "bits.txt").write_text("0110\n")
    assert list(read_bits(tmp_path / "bits.txt")) == [0, 1, 1, 0]
