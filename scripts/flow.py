#!/usr/bin/env python3
# =============================================================================
# flow.py  logic through ORFS, routed and timed
# =============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
CHECKS = WORK / "signoff"
DESIGN = "mikro_toss_logic"
VARIANT = "base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# Liberty and extraction rules of each timing run
CORNERS = {
    "slow":    ("ss_100C_1v60", "max"),
    "fast":    ("ff_n40C_1v95", "min"),
    "typical": ("tt_025C_1v80", "nom"),
}

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------

def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def route_violations(metrics, drc):
    """Violations left by the detailed router, from its metrics and its DRC report."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("route metrics hold no detailedroute__route__drc_errors") from None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"route metrics: '{count}' is no violation count")
    if count == 0 and re.search(r"violation", drc, re.IGNORECASE):
        raise FlowError("the DRC report lists violations that the route metrics do not count")
    return count


def worst_slack(report):
    """The lower of the worst setup and the worst hold slack, in ns."""
    if re.search(r"unconstrained endpoints", report):
        raise FlowError("the timing report has unconstrained endpoints")
    slacks = []
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the timing report holds {len(found)} 'worst slack {side}' lines, not one")
        if not re.fullmatch(NUMBER, found[0]):
            raise FlowError(f"worst slack {side}: '{found[0]}' is not a number")
        slacks.append(finite(found[0], f"worst slack {side}"))
    return min(slacks)


def total_power_uw(report):
    """Total power of a report_power table, in uW."""
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$",
                       report, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the power report holds {len(found)} total lines, not one")
    internal, switching, leakage, total = (finite(value, "total power") for value in found[0])
    if total < 0 or not math.isclose(total, internal + switching + leakage, rel_tol=1e-3):
        raise FlowError(f"total power {total} W does not add up")
    return total * 1e6


def read(path):
    if not path.is_file():
        raise FlowError(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------

def run(command, log, environment=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=WORK, stdout=output, stderr=subprocess.STDOUT,
                                env=environment, check=False)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{Path(command[0]).name} failed ({result.returncode}); end of {log.relative_to(ROOT)}:\n"
                        + "\n".join(tail))


def openroad(script, corner, report, pdk):
    liberty, rules = CORNERS[corner]
    environment = os.environ | {
        "FLOW_LIBERTY": str(pdk / LIBERTY.format(liberty)),
        "FLOW_RULES":   str(pdk / RULES.format(rules)),
        "FLOW_ODB":     str(WORK / "results" / "sky130hd" / DESIGN / VARIANT / "6_final.odb"),
        "FLOW_SDC":     str(ROOT / "flow" / "constraint.sdc"),
        "FLOW_SPEF":    str(CHECKS / f"{corner}.spef"),
        "FLOW_REPORT":  str(report),
    }
    for key in ("FLOW_LIBERTY", "FLOW_RULES", "FLOW_ODB"):
        if not Path(environment[key]).is_file():
            raise FlowError(f"{environment[key]} is missing")
    report.unlink(missing_ok=True)
    log = CHECKS / f"{report.stem}.log"
    run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(ROOT / "flow" / script)], log, environment)

    # A name in the SDC that matches nothing is only a warning to the timer
    warnings = re.findall(r"^\[WARNING STA-\d+\].*$", read(log), re.MULTILINE)
    if warnings:
        raise FlowError(f"the timer warned in {log.relative_to(ROOT)}:\n" + "\n".join(warnings[:10]))
    return read(report)


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

def main():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    missing += [tool for tool in ("make", "yosys", "openroad", "klayout") if not shutil.which(tool)]
    if missing:
        raise FlowError(f"not found: {', '.join(missing)}")
    pdk = Path(os.environ["PDK_ROOT"])

    # Fresh work area, so that no stage is taken over from an earlier run
    shutil.rmtree(WORK, ignore_errors=True)
    CHECKS.mkdir(parents=True)

    run(["make", "--no-print-directory", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
         f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", "finish"],
        WORK / "make.log")

    # Detailed route
    logs = WORK / "logs" / "sky130hd" / DESIGN / VARIANT
    reports = WORK / "reports" / "sky130hd" / DESIGN / VARIANT
    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))

    # Library corners, one a session
    slow = worst_slack(openroad("timing.tcl", "slow", CHECKS / "slow.rpt", pdk))
    fast = worst_slack(openroad("timing.tcl", "fast", CHECKS / "fast.rpt", pdk))
    power = total_power_uw(openroad("power.tcl", "typical", CHECKS / "power.rpt", pdk))

    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    print(f"logic_power_uw = {power:.2f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
