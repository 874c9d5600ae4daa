# =============================================================================
# test_crossings.py  rows read from a signoff table
# =============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from crossings import folder, result, runs, table_rows  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_rows_keep_worst_and_state():
    text = HEADER + "| startup | at most 1000 | 152 | ns | ss | 117 | 152 | met |\n"
    text += "| bias_current | at most 40 | 41.5 | uA | ff | 10 | 41.5 | missed |\n"
    assert table_rows(text) == ["startup 152 met", "bias_current 41.5 missed"]


def test_missing_or_garbled_table_is_flagged():
    assert table_rows("") == ["no table"]
    assert table_rows("Row, Limit\nstartup, 1000\n") == ["no table"]
    assert table_rows(HEADER + "| startup | 152 |\n")[0].startswith("unread line")


def test_every_block_bench_meets_every_crossing():
    block = [run for run in runs() if run[0] == "bias"]
    assert len(block) == 5 * 2 * 2
    assert {(run[2]["vdd"], run[2]["temp"]) for run in block} == {(1.62, -40), (1.62, 125), (1.98, -40), (1.98, 125)}


def test_run_folder_is_read_or_marked(tmp_path):
    run = ("bias", "ss", {"vdd": 1.62, "temp": -40})
    assert result(run, tmp_path)[3:5] == ("not run", ["not run"])

    out = folder(run, tmp_path)
    out.mkdir(parents=True)
    (out / "started").write_text("2026-12-23 08:40 UTC\n")
    (out / "sim.txt").write_text("bias ss: idd_ua = 9.8, vbn_v = 0.61\nexit 0\n")
    (out / "spec").mkdir()
    (out / "spec" / "table.md").write_text(HEADER + "| bias_current | at most 40 | 9.8 | uA | ss | 9.8 | 9.8 | met |\n")
    bench, corner, at, figures, rows, started = result(run, tmp_path)
    assert figures == "idd_ua = 9.8, vbn_v = 0.61"
    assert rows == ["bias_current 9.8 met"]
    assert started == "2026-12-23 08:40 UTC"

    (out / "sim.txt").write_text("Traceback (most recent call last)\nexit 1\n")
    assert result(run, tmp_path)[3] == "no figures (exit 1)"
