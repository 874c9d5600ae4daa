# =============================================================================
# entropy.py  min-entropy estimates of the decimated bits
# =============================================================================

import math
from pathlib import Path

import numpy as np

Z_99 = 2.576  # upper bound at 99% confidence


class BitsError(Exception):
    pass


def read_bits(path):
    """A bit stream written as one line of 0 and 1 characters."""
    text = Path(path).read_text().strip()
    if not text:
        raise BitsError(f"{path}: no bits")
    if set(text) - {"0", "1"}:
        raise BitsError(f"{path}: characters other than 0 and 1")
    return np.frombuffer(text.encode(), dtype=np.uint8) - ord("0")


def most_common_value(bits):
    """Most-common-value estimate of NIST SP 800-90B, section 6.3.1, in bits per bit."""
    count = len(bits)
    if count < 2:
        raise BitsError("the estimate needs at least two bits")
    ones = int(np.sum(bits))
    p_hat = max(ones, count - ones) / count
    p_upper = min(1.0, p_hat + Z_99 * math.sqrt(p_hat * (1 - p_hat) / (count - 1)))
    return -math.log2(p_upper)


def jitter_bound(p_one, jitter_s, ratio, fast_period_s):
    """Min-entropy bound of a sampled square wave whose phase carries ratio periods of
    thermal jitter: the first harmonic left after the jitter's Gaussian smoothing
    adds to the bias, (2/pi) exp(-2 pi^2 Q) with Q = ratio jitter^2 / T^2."""
    if jitter_s < 0 or ratio < 1 or fast_period_s <= 0 or not 0 <= p_one <= 1:
        raise ValueError("jitter, ratio and period must be positive and p_one a probability")
    q = ratio * jitter_s ** 2 / fast_period_s ** 2
    p_max = min(1.0, 0.5 + abs(p_one - 0.5) + 2 / math.pi * math.exp(-2 * math.pi ** 2 * q))
    return -math.log2(p_max)
