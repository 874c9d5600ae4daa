# =============================================================================
# test_flow.py  flow report parsing on known and broken reports
# =============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from flow import FlowError, route_violations, total_power_uw, worst_slack  # noqa: E402

TIMING = """\
Warning: There are 2 input ports missing set_input_delay.
  en
  rst_n
Startpoint: calibrator.code[7]$_DFFE_PN1P_
            0.370   slack (MET)
worst slack max 0.543
worst slack min 0.176
"""

POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           3.092219e-05 9.383732e-08 4.983392e-10 3.101653e-05  50.1%
Combinational        3.748530e-07 9.908607e-07 4.529606e-10 1.366167e-06   2.2%
Clock                1.851183e-05 1.098829e-05 6.515850e-11 2.950018e-05  47.7%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                4.980888e-05 1.207299e-05 1.016460e-09 6.188289e-05 100.0%
                            80.5%        19.5%         0.0%
"""

DRC = """\
violation type: Short
    srcs: net12 net40
    bbox = ( 21.3, 10.2 ) - ( 21.5, 10.4 ) on Layer met1
"""


def metrics(count):
    return json.dumps({"detailedroute__route__drc_errors__iter:0": 71, "detailedroute__route__drc_errors": count})


# -----------------------------------------------------------------------------
# Known reports
# -----------------------------------------------------------------------------

def test_clean_route():
    assert route_violations(metrics(0), "") == 0


def test_route_with_violations():
    assert route_violations(metrics(1), DRC) == 1


def test_lower_of_setup_and_hold():
    assert worst_slack(TIMING) == pytest.approx(0.176)


def test_negative_slack():
    assert worst_slack(TIMING.replace("min 0.176", "min -0.052")) == pytest.approx(-0.052)


def test_total_power():
    assert total_power_uw(POWER) == pytest.approx(61.88289)


# -----------------------------------------------------------------------------
# Broken and missing reports
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["", "{", json.dumps({"detailedroute__route__drc_errors__iter:0": 3}),
                                  metrics("none"), metrics(-1), metrics(2.5), metrics(None)])
def test_route_metrics_unread(text):
    with pytest.raises(FlowError):
        route_violations(text, "")


def test_route_report_disagrees():
    with pytest.raises(FlowError):
        route_violations(metrics(0), DRC)


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("worst slack min 0.176\n", ""),
    TIMING.replace("worst slack max 0.543\n", ""),
    TIMING.replace("0.176", "INF"),
    TIMING.replace("0.543", "nan"),
    TIMING.replace("0.543", "0.5x3"),
    TIMING + "worst slack max 0.600\n",
    TIMING + "Warning: There are 3 unconstrained endpoints.\n",
])
def test_timing_unread(text):
    with pytest.raises(FlowError):
        worst_slack(text)


@pytest.mark.parametrize("text", [
    "",
    POWER.replace("Total ", "Sum   "),
    POWER.replace("6.188289e-05", "n/a"),
    POWER.replace("6.188289e-05", "7.188289e-05"),
    POWER + POWER,
    "\n".join(POWER.splitlines()[:-3]),
])
def test_power_unread(text):
    with pytest.raises(FlowError):
        total_power_uw(text)
