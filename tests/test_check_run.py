"""mebus check fails, and says why, when it cannot run."""

import json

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
    assert "--library needs --corner" in capsys.readouterr().err
