# =============================================================================
# test_measure_top.py  whole-circuit figures from a synthetic run
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure_top import measure  # noqa: E402
from signals import square, step  # noqa: E402
from waveform import WaveformError  # noqa: E402

VDD = 1.8
SLOW = 50e-9
FIRST_EDGE = 310e-9
RELEASE = 300e-9
DONE = FIRST_EDGE + 32 * SLOW + 0.5e-9


def run(duty=0.496, code=75, fault=False, current=100e-6, win_hold=4e-9, fire_h=38e-9, fire_l=40e-9, from_enable=False,
        done=DONE, cycles_after=5.5):
    # five slow cycles after CAL_DONE, as the bench's sequencer runs
    time = np.arange(0, DONE + cycles_after * SLOW, 5e-12)
    fast = square(time, 4e-9, duty, VDD, edge=40e-12, delay=1.0e-9)
    slow = square(time, SLOW, 0.5, VDD, edge=60e-12, delay=FIRST_EDGE)
    edges = FIRST_EDGE + SLOW * np.arange(0, int(time[-1] / SLOW))
    bit = np.zeros_like(time)
    for edge in edges:
        bit[time > edge + 200e-12] = VDD * (np.interp(edge, time, fast) > VDD / 2)
    win_l = np.zeros_like(time)
    request_h = np.full_like(time, VDD)
    request_l = np.full_like(time, VDD)
    for edge in edges:
        win_l[(time > edge + 42e-9) & (time < edge + SLOW + win_hold)] = VDD
        request_h[(time > edge + fire_h) & (time < edge + SLOW + 5e-9)] = 0
        request_l[(time > edge + fire_l) & (time < edge + SLOW + 5e-9)] = 0
    waves = {
        "time": time, "v(vdd)": np.full_like(time, VDD), "i(vsup)": np.full_like(time, -current),
        "v(clk_slow)": slow, "v(xana.fast)": fast, "v(xana.fast_raw)": fast, "v(bit)": bit,
        "v(win_h)": np.zeros_like(time), "v(win_l)": win_l,
        "v(xana.xmon.req_h)": request_h, "v(xana.xmon.req_l)": request_l,
        "v(cal_done)": step(time, done, VDD), "v(cal_fault)": step(time, 0.5e-6, VDD) * fault,
        "v(rst_n_mon)": step(time, 1e-9 if from_enable else RELEASE, VDD),
        "v(en)": step(time, RELEASE if from_enable else 1e-9, VDD),
    }
    for bit_index in range(8):
        waves[f"v(code{bit_index})"] = np.full_like(time, VDD * ((code >> bit_index) & 1))
    return waves


@pytest.fixture(scope="module")
def good():
    return measure(run(), VDD)


def test_known_figures(good):
    assert good["works"] == 1
    assert good["cal_cycles"] == 33
    assert good["final_code"] == 75
    assert good["duty_error_pct"] == pytest.approx(0.4, abs=0.01)
    assert good["power_uw"] == pytest.approx(180, rel=1e-3)
    assert good["capture_margin_ns"] == pytest.approx(3.0, abs=0.05)
    assert good["fire_margin_pct"] == pytest.approx(20, abs=0.2)
    assert good["fast_mhz"] == pytest.approx(250, rel=1e-3)
    assert good["slow_mhz"] == pytest.approx(20, rel=1e-3)
    assert good["edge_ps"] == pytest.approx(32, abs=2)
    assert good["sampler_misses"] == 0


def test_release_by_enable():
    figures = measure(run(from_enable=True), VDD)
    assert figures["cal_cycles"] == 33
    assert figures["works"] == 1


def test_release_missing_fails():
    waves = run()
    waves["v(rst_n_mon)"] = np.zeros_like(waves["time"])
    waves["v(en)"] = np.zeros_like(waves["time"])
    with pytest.raises(WaveformError):
        measure(waves, VDD)


def test_duty_error_has_no_sign():
    assert measure(run(duty=0.504), VDD)["duty_error_pct"] == pytest.approx(0.4, abs=0.01)
    assert measure(run(duty=0.49), VDD)["duty_error_pct"] == pytest.approx(1.0, abs=0.01)


def test_later_firing_lowers_margin():
    assert measure(run(fire_l=45e-9), VDD)["fire_margin_pct"] == pytest.approx(10, abs=0.2)


def test_margin_follows_the_later_chain():
    assert measure(run(fire_h=45e-9, fire_l=38e-9), VDD)["fire_margin_pct"] == pytest.approx(10, abs=0.2)
    assert measure(run(fire_h=38e-9, fire_l=44e-9), VDD)["fire_margin_pct"] == pytest.approx(12, abs=0.2)


def test_calibration_never_done_in_a_short_run_fails():
    # the run ends 38 slow cycles after the release, before the limit of 40
    with pytest.raises(WaveformError):
        measure(run(done=1.0), VDD)


def test_calibration_never_done_counts_every_cycle():
    # as after the sequencer's time-out: the run goes on 65 slow cycles, past 40, without CAL_DONE
    figures = measure(run(done=1.0, fault=True, cycles_after=32.5), VDD)
    assert figures["cal_cycles"] == 65
    assert figures["cal_fault"] == 1
    assert figures["works"] == 0
    assert "duty_error_pct" not in figures


def test_fault_is_its_own_figure(good):
    assert good["cal_fault"] == 0
    assert measure(run(fault=True), VDD)["cal_fault"] == 1


def test_firing_counts_from_the_first_voted_window():
    waves = run()
    time = waves["time"]
    early = time < FIRST_EDGE + 6.5 * SLOW
    waves["v(xana.xmon.req_l)"][early] = VDD
    assert measure(waves, VDD)["fire_margin_pct"] == pytest.approx(20, abs=0.2)
    late = (time > FIRST_EDGE + 7.5 * SLOW) & (time < FIRST_EDGE + 8 * SLOW + 5e-9)
    waves["v(xana.xmon.req_l)"][late] = VDD
    assert measure(waves, VDD)["fire_margin_pct"] == -100


def test_duty_is_taken_over_the_four_cycles_of_the_power_window():
    # 49.6% for three slow cycles after the first slow edge after CAL_DONE,
    # 51.6% in the fourth: the mean of the four counts the fourth as well
    waves = run()
    time = waves["time"]
    first = FIRST_EDGE + SLOW * np.ceil((DONE - FIRST_EDGE) / SLOW)
    late = square(time, 4e-9, 0.516, VDD, edge=40e-12, delay=1.0e-9)
    fourth = (time > first + 3 * SLOW) & (time < first + 4 * SLOW)
    waves["v(xana.fast)"] = np.where(fourth, late, waves["v(xana.fast)"])
    figures = measure(waves, VDD)
    assert figures["duty_pct"] == pytest.approx(49.6 + 2.0 / 4, abs=0.1)


def test_firing_stops_at_cal_done():
    # the held monitor fires no chain after CAL_DONE, and that is no miss
    waves = run()
    time = waves["time"]
    waves["v(xana.xmon.req_l)"][time > DONE] = VDD
    assert measure(waves, VDD)["fire_margin_pct"] == pytest.approx(20, abs=0.2)
    # the cycle that ends at the slow edge setting CAL_DONE still counts
    last = (time > DONE - 1.5 * SLOW) & (time < DONE)
    waves["v(xana.xmon.req_l)"][last] = VDD
    assert measure(waves, VDD)["fire_margin_pct"] == -100


def test_failures_clear_works():
    assert measure(run(fault=True), VDD)["works"] == 0
    assert measure(run(code=255), VDD)["works"] == 0
    assert measure(run(code=0), VDD)["works"] == 0


def test_sampler_miss_clears_works():
    waves = run()
    time = waves["time"]
    inside = (time > DONE + 3 * SLOW) & (time < DONE + 4 * SLOW)
    waves["v(bit)"][inside] = VDD - waves["v(bit)"][inside]
    figures = measure(waves, VDD)
    assert figures["sampler_misses"] >= 1
    assert figures["works"] == 0


def test_too_few_cycles_for_the_power_window_fail():
    waves = run()
    kept = waves["time"] < DONE + 4.2 * SLOW
    with pytest.raises(WaveformError):
        measure({name: wave[kept] for name, wave in waves.items()}, VDD)


def test_missing_vector_fails():
    waves = run()
    del waves["v(xana.xmon.req_l)"]
    with pytest.raises(WaveformError):
        measure(waves, VDD)


def test_edges_inside_the_aperture_are_not_checked():
    waves = run()
    time = waves["time"]
    edges = FIRST_EDGE + SLOW * np.arange(0, int(time[-1] / SLOW))
    late = edges[edges > DONE][2]
    inside = (time > late - 100e-12) & (time < late + 150e-12)
    waves["v(xana.fast)"][inside] = VDD - waves["v(xana.fast)"][inside]
    figures = measure(waves, VDD)
    assert figures["sampler_misses"] == 0
    assert figures["works"] == 1
