# =============================================================================
# test_decks.py  deck assembly of the command benches
# =============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from decks import assemble, inline  # noqa: E402
from ripple import deck  # noqa: E402


def test_includes_are_written_in_place(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "top.sp").write_text("* title\n.include sub/a.spice\nR1 a b 1k\n")
    (tmp_path / "sub" / "a.spice").write_text(".include b.spice\nsim_args=[\"$ROOT/x.vvp\"]\n")
    (tmp_path / "sub" / "b.spice").write_text("C1 a 0 1f\n")
    lines = inline(tmp_path / "top.sp", Path("/project"))
    assert lines == ["* title", "C1 a 0 1f", 'sim_args=["/project/x.vvp"]', "R1 a b 1k"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text("* title\n.include gone.spice\n")
    with pytest.raises(FileNotFoundError):
        inline(tmp_path / "top.sp", Path("/project"))


def test_deck_sets_the_mode_and_the_corner_files():
    text = deck(3, "/run/header.spice", "/run/cells.spice").splitlines()
    assert text[:3] == ["* ripple.sp at mode 3", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param mode=3" in text
    assert ".param mode=1" not in text
    assert not any("$ROOT" in line for line in text)


def test_assemble_replaces_a_parameter(tmp_path):
    (tmp_path / "a.sp").write_text("* title\n.param duty = 0.4952\n.param tslow=50n\n")
    text = assemble(tmp_path / "a.sp", "h.spice", "n.spice", "* a at 0.51", {"duty": 0.51}).splitlines()
    assert text == ["* a at 0.51", ".include h.spice", ".include n.spice", ".param duty=0.51", ".param tslow=50n"]


def test_assemble_fails_on_a_missing_parameter(tmp_path):
    (tmp_path / "a.sp").write_text("* title\n.param tslow=50n\n")
    with pytest.raises(ValueError):
        assemble(tmp_path / "a.sp", "h.spice", "n.spice", "* a", {"duty": 0.51})
