"""mebus check fails, and says why, when it cannot run."""

import json

import pytest

from mebus.check import run
from mebus.kits import get_kit


def test_a_missing_library_fails_every_check(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    assert run.run_checks(get_kit("sky130A"), "tt", 1) == 1
    out_dir = tmp_path / "build" / "check" / "sky130A" / "tt"
    for name in ("heldout", "cpin_ac", "kit-median"):
        report = json.loads((out_dir / f"{name}.json").read_text())
        assert report["passed"] is False and report["error"], name
    assert "heldout sky130A tt: FAIL" in capsys.readouterr().out


def test_a_library_with_no_cell_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n}\n')
    try:
        run.library_cells(path)
    except run.heldout.CheckError as error:
        assert "no cell" in str(error)
    else:
        raise AssertionError("an empty library passed")


def test_results_go_to_the_given_folder(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    library = tmp_path / "build" / "sample" / "lib" / "sky130A" / "tt" / "mebus_sky130A_tt.lib"
    results = tmp_path / "build" / "sample" / "check"
    assert run.run_checks(get_kit("sky130A"), "tt", 1, library, results) == 1
    report = json.loads((results / "sky130A" / "tt" / "heldout.json").read_text())
    assert report["passed"] is False and report["error"]
    assert not (tmp_path / "build" / "check").exists()


def test_library_without_corner_is_refused(capsys):
    from mebus import cli
    assert cli.main(["check", "--nets", "--library", "some.lib"]) == 2
    assert "--library and --kit need --corner" in capsys.readouterr().err


# Enable edges slower after an early release

def release_item(cell: str, kind: str, slower: bool) -> dict:
    return {"cell": cell, "kind": kind, "slower": slower}


@pytest.mark.parametrize("order", [1, -1])
def test_an_early_release_miss_must_be_listed(order):
    from mebus.check.run import early_release_listing
    items = [release_item("toy_ebufn", "en_rise", False), release_item("toy_ebufn", "en_fall", True)][::order]
    assert early_release_listing(items, {("toy_ebufn", "en_fall")})["passed"] is True
    unlisted = early_release_listing(items, set())
    assert unlisted["passed"] is False and unlisted["unlisted"] == [("toy_ebufn", "en_fall")]
    stale = early_release_listing(items, {("toy_ebufn", "en_fall"), ("toy_ebufn", "en_rise")})
    assert stale["passed"] is False and stale["stale"] == [("toy_ebufn", "en_rise")]


def test_no_early_release_run_fails():
    from mebus.check.heldout import CheckError
    from mebus.check.run import early_release_listing
    with pytest.raises(CheckError, match="no early release"):
        early_release_listing([], set())


def test_early_release_rows_of_one_corner(tmp_path):
    from mebus.check.pending import PendingError, early_release_rows
    pending = tmp_path / "pending"
    pending.write_text("mebus:early-release:sky130A/sleep/sky130_fd_sc_hd__einvp_2/en_fall  slower by 2 ps there\n"
                       "mebus:early-release:sky130A/tt/sky130_fd_sc_hd__einvp_2/en_rise  slower by 2 ps there\n")
    assert early_release_rows(pending, "sky130A", "sleep") == {("sky130_fd_sc_hd__einvp_2", "en_fall")}
    assert early_release_rows(pending, "nokit", "sleep") == set()
    pending.write_text("mebus:early-release:sky130A/sleep/sky130_fd_sc_hd__einvp_2/dis_high  slower by 2 ps there\n")
    with pytest.raises(PendingError, match="en_rise or en_fall"):
        early_release_rows(pending, "sky130A", "sleep")
    pending.write_text("mebus:early-release:sky130A/night/sky130_fd_sc_hd__einvp_2/en_rise  slower by 2 ps there\n")
    with pytest.raises(PendingError, match="not a corner"):
        early_release_rows(pending, "sky130A", "sleep")
