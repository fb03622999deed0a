"""The command line: defaults, refusals before anything is written, kits from cell names, char's report."""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from mebus import ROOT, cli
from mebus.char.flow import CharError, merge_summary
from mebus.kits import KitError, checked_cells, kit_of_cells
from mebus.model import Cell

LIBERTY = """library (x) {
  cell (%s) { area : 1; pin (A) { direction : input; capacitance : 0.001; } }
}
"""


def tree_files(path: Path) -> list[Path]:
    return sorted(path.rglob("*")) if path.exists() else []


# Cores

def test_jobs_default_to_the_cores_this_process_may_use(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {6, 7})
    assert cli.default_jobs() == 2


@pytest.mark.parametrize("text", ["0", "-2", "two"])
def test_jobs_must_be_a_positive_whole_number(text, capsys):
    with pytest.raises(SystemExit):
        cli.main(["char", "--kit", "sky130A", "--corner", "tt", "--cells", "x", "--jobs", text])


def make_jobs(*words: str) -> list[str]:
    out = subprocess.run(["make", "-n", "-B", *words, "build/lib/sky130A/tt/sky130_fd_sc_hd__ebufn_1.json"],
                         cwd=ROOT, capture_output=True, text=True, check=True).stdout
    return re.findall(r"--jobs (\d+)", out)


@pytest.mark.parametrize("flags, jobs", [((), "2"), (("-j3",), "2"), (("-j2",), "3"), (("-j",), "1")])
def test_make_gives_the_cores_to_the_corners_that_run_at_once(flags, jobs):
    # JOBS=2 with one corner at a time is the case that left a core idle; -j alone runs all six
    total = "6" if flags else "2"
    assert make_jobs(*flags, f"JOBS={total}") == [jobs]


# Refusals before anything is written

@pytest.fixture
def root(tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    return tmp_path


@pytest.mark.parametrize("argv, message", [
    (["char", "--kit", "nokit", "--corner", "sleep", "--cells", "sky130_fd_sc_hd__ebufn_1"], "unknown kit 'nokit'"),
    (["char", "--kit", "sky130A", "--corner", "fast", "--cells", "sky130_fd_sc_hd__ebufn_1"], "no corner 'fast'"),
    (["char", "--kit", "sky130A", "--corner", "sleep", "--cells", "sky130_fd_sc_hd__nokit_1"],
     "has no cell sky130_fd_sc_hd__nokit_1"),
    (["liberty", "--kit", "sky130A", "--corner", "sleep", "--cells", "sky130_fd_sc_hd__nokit_1"],
     "has no cell sky130_fd_sc_hd__nokit_1"),
    (["models", "--kit", "sky130A", "--corner", "fast", "--cells", "sky130_fd_sc_hd__ebufn_1"], "no corner 'fast'"),
])
def test_unknown_kit_corner_or_cell_is_refused_before_anything_is_written(root, argv, message, capsys):
    assert cli.main(argv) == 2
    assert message in capsys.readouterr().err
    assert tree_files(root) == []


def test_check_at_an_unknown_corner_writes_no_result(root, capsys):
    results = root / "results"
    assert cli.main(["check", "--kit", "sky130A", "--corner", "fast", "--results", str(results)]) == 2
    assert "no corner 'fast'" in capsys.readouterr().err
    assert tree_files(root) == []


def test_check_without_kit_at_an_unknown_corner_is_refused(root, capsys):
    assert cli.main(["check", "--corner", "fast", "--results", str(root / "results")]) == 2
    assert "no kit has a corner 'fast'" in capsys.readouterr().err
    assert tree_files(root) == []


# The kit from the cell names

def test_kit_follows_from_unambiguous_cell_names():
    assert kit_of_cells(["sg13g2_ebufn_2", "sg13g2_einvn_2"]) == "ihp-sg13g2"
    assert kit_of_cells(["sky130_fd_sc_hd__einvp_2"]) == "sky130A"


@pytest.mark.parametrize("cells", [["sky130_fd_sc_hd__ebufn_1", "sg13g2_ebufn_2"],
                                   ["sg13g2_ebufn_2", "sky130_fd_sc_hd__ebufn_1"], ["nokit_inv"], []])
def test_ambiguous_or_unknown_cell_names_ask_for_kit(cells):
    with pytest.raises(KitError, match="give --kit"):
        kit_of_cells(cells)


def checked(monkeypatch) -> list:
    calls = []
    monkeypatch.setattr("mebus.check.run.run_checks",
                        lambda kit, corner, jobs, library, results: calls.append((kit.name, corner, library)) or 0)
    return calls


def test_check_of_an_ihp_library_runs_for_ihp_without_kit(tmp_path, monkeypatch):
    library = tmp_path / "ihp.lib"
    library.write_text(LIBERTY % "sg13g2_einvn_2")
    calls = checked(monkeypatch)
    assert cli.main(["check", "--corner", "sleep", "--library", str(library)]) == 0
    assert calls == [("ihp-sg13g2", "sleep", library)]


def test_check_refuses_a_library_of_another_kit(tmp_path, monkeypatch, capsys):
    library = tmp_path / "ihp.lib"
    library.write_text(LIBERTY % "sg13g2_einvn_2")
    calls = checked(monkeypatch)
    assert cli.main(["check", "--kit", "sky130A", "--corner", "sleep", "--library", str(library)]) == 2
    assert "holds ihp-sg13g2 cells, not sky130A" in capsys.readouterr().err and calls == []


def cell_files(folder: Path, cell: str) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    for suffix in ("", ".external", ".early"):
        (folder / f"{cell}{suffix}.lib").write_text(LIBERTY % cell)


def test_check_without_kit_checks_every_kit_with_cells_at_the_corner(root, monkeypatch):
    cell_files(root / "build/lib/ihp-sg13g2/sleep", "sg13g2_ebufn_2")
    calls = checked(monkeypatch)
    assert cli.main(["check", "--corner", "sleep"]) == 0
    assert calls == [("ihp-sg13g2", "sleep", None)]
    cell_files(root / "build/lib/sky130A/sleep", "sky130_fd_sc_hd__ebufn_1")
    calls.clear()
    assert cli.main(["check", "--corner", "sleep"]) == 0
    assert calls == [("ihp-sg13g2", "sleep", None), ("sky130A", "sleep", None)]


def test_check_without_kit_and_without_cells_names_kit(root, monkeypatch, capsys):
    calls = checked(monkeypatch)
    assert cli.main(["check", "--corner", "sleep"]) == 2
    assert "give --kit" in capsys.readouterr().err and calls == []


def test_check_merges_the_cells_own_files_without_a_merged_library(tmp_path):
    from mebus.check.run import cell_libraries, merge_cells
    folder = tmp_path / "cells"
    cell_files(folder, "sky130_fd_sc_hd__ebufn_1")
    cell_files(folder, "sky130_fd_sc_hd__einvp_2")
    (folder / "sky130_fd_sc_hd__ebufn_8.lib").write_text(LIBERTY % "sky130_fd_sc_hd__ebufn_8")
    assert cell_libraries(folder) == ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_2"]
    library = merge_cells("sky130A", "sleep", folder, tmp_path / "merged")
    assert library == tmp_path / "merged/mebus_sky130A_sleep.lib"
    for suffix in ("", ".external", ".early"):
        text = (tmp_path / f"merged/mebus_sky130A_sleep{suffix}.lib").read_text()
        assert re.findall(r"cell \((\w+)\)", text) == ["sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_2"]


def test_check_merge_of_no_cells_fails(tmp_path):
    from mebus.check.heldout import CheckError
    from mebus.check.run import merge_cells
    with pytest.raises(CheckError, match="no cell"):
        merge_cells("sky130A", "sleep", tmp_path, tmp_path / "merged")
    assert not (tmp_path / "merged").exists()


# What char says

def probe(kind, axis, ratio, table, slew, load):
    return {"kind": kind, "axis": axis, "value": slew if "slew" in axis else load, "ratio": ratio,
            "table": table, "slew": slew, "load": load}


def fake_characterise(monkeypatch, unresolved: dict):
    def characterise(kit, corner, names, jobs, out_dir):
        return [Cell(name=name, area=1.0, pg_pins=[], pins=[], leakage=[], disable=None,
                     unresolved_probes=unresolved.get(name, [])) for name in names]
    monkeypatch.setattr("mebus.char.flow.characterise", characterise)


def test_char_prints_the_probes_that_still_missed(root, monkeypatch, capsys):
    fake_characterise(monkeypatch, {"sg13g2_ebufn_2": [
        probe("en_rise", "load", 4.37, "cell_rise (late)", 1079.5e-12, 2.8e-15),
        probe("dis_high", "disable_slew", 1.2, "cell_fall", 37e-12, None)]})
    assert cli.main(["char", "--kit", "ihp-sg13g2", "--corner", "sense",
                     "--cells", "sg13g2_ebufn_2,sg13g2_einvn_2"]) == 0
    out = capsys.readouterr().out
    assert "sg13g2_ebufn_2: 2 refinement probes still missed" in out
    assert "en_rise cell_rise (late) at 1079.5 ps, 2.800 fF: 4.37 times the tolerance" in out
    assert "dis_high cell_fall at 37.0 ps: 1.20 times the tolerance" in out
    assert "sg13g2_einvn_2: every refinement probe is within 1% or 0.5 ps" in out


def test_char_says_when_a_cell_is_outside_the_checked_list(root, monkeypatch, capsys):
    fake_characterise(monkeypatch, {})
    assert cli.main(["char", "--kit", "sky130A", "--corner", "sleep",
                     "--cells", "sky130_fd_sc_hd__ebufn_1,sky130_fd_sc_hd__ebufn_8"]) == 0
    err = capsys.readouterr().err
    assert "sky130_fd_sc_hd__ebufn_8 is not among the cells the project checks on sky130A" in err
    assert "sky130_fd_sc_hd__ebufn_1 is not" not in err


def test_checked_cells_come_from_the_makefile(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("CELLS_sky130A := a b\nCELLS_ihp-sg13g2 := c\n")
    assert checked_cells("sky130A", makefile) == ["a", "b"]
    assert checked_cells("ihp-sg13g2", makefile) == ["c"]
    makefile.write_text("CELLS_sky130A :=\n")
    with pytest.raises(KitError, match="no CELLS_sky130A"):
        checked_cells("sky130A", makefile)
    with pytest.raises(KitError, match="missing"):
        checked_cells("sky130A", tmp_path / "none")


def test_pending_rows_of_cells_outside_the_build_say_what_char_does():
    rows = [line for line in (ROOT / "signoff/pending").read_text().splitlines()
            if re.match(r"mebus:unbuilt:(sky130_fd_sc_hd__|sg13g2_)", line)]
    assert rows
    for row in rows:
        cell = row.split()[0].split(":")[2]
        assert cell not in checked_cells(kit_of_cells([cell])), row
        assert "not characterised" not in row and "mebus char" in row and "not in the full build" in row, row


# The corner's summary keeps every cell

CALL = {"decks": 10, "cached": 2, "model_loads": 8, "transients": 40, "wall_s": 12.5}


def summary_of(path, cells, decks=10):
    call = {**CALL, "cells": cells, "decks": decks}
    per_cell = {"grid": {cell: {"comb_rise": [7, 7]} for cell in cells}, "added": {cell: {} for cell in cells},
                "unresolved": {cell: 0 for cell in cells}}
    summary = merge_summary(path, "sky130A", "sleep", call, per_cell)
    path.write_text(json.dumps(summary))
    return summary


def test_summary_keeps_every_cell_of_the_corner(tmp_path):
    path = tmp_path / "char_summary.json"
    summary_of(path, ["a", "b"])
    summary = summary_of(path, ["c"], decks=5)
    assert summary["cells"] == ["a", "b", "c"] and sorted(summary["grid"]) == ["a", "b", "c"]
    assert summary["decks"] == 15 and summary["wall_s"] == 25.0 and len(summary["calls"]) == 2
    # the same cells again replace their call
    summary = summary_of(path, ["b", "a"], decks=7)
    assert summary["cells"] == ["a", "b", "c"] and summary["decks"] == 12 and len(summary["calls"]) == 2


def test_summary_of_the_old_form_becomes_one_call(tmp_path):
    path = tmp_path / "char_summary.json"
    path.write_text(json.dumps({"kit": "sky130A", "corner": "sleep", "cells": ["a"], **CALL, "grid": {"a": {}}}))
    summary = summary_of(path, ["b"], decks=5)
    assert summary["cells"] == ["a", "b"] and summary["decks"] == 15


@pytest.mark.parametrize("text", ["{", json.dumps({"kit": "sky130A"}),
                                  json.dumps({"kit": "ihp-sg13g2", "corner": "sleep", "cells": [], **CALL})])
def test_a_garbled_or_foreign_summary_fails(tmp_path, text):
    path = tmp_path / "char_summary.json"
    path.write_text(text)
    with pytest.raises(CharError):
        summary_of(path, ["b"])


# Help

def subcommands():
    parser = cli.build_parser()
    choices = next(action for action in parser._actions if action.dest == "command").choices
    return parser, choices


def test_every_option_has_help_with_its_default_and_values(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {6, 7})
    parser, commands = subcommands()
    assert "PDK_ROOT" in parser.format_help()
    for name, command in commands.items():
        for action in command._actions:
            if action.dest == "help":
                continue
            where = f"{name} {action.dest}"
            assert action.help, where
            if not action.required and action.option_strings:
                assert "default" in action.help, where
            if action.dest == "kit":
                assert "sky130A" in action.help and "ihp-sg13g2" in action.help, where
            if action.dest == "corner":
                assert "tt, sleep, sense" in action.help, where
            if action.dest == "jobs":
                assert action.default == 2 and "2 here" in action.help, where


def test_slew_help_says_the_stage_is_not_timed_yet():
    _, commands = subcommands()
    slew = next(action for action in commands["net"]._actions if action.dest == "slew")
    assert "not timed yet" in slew.help
