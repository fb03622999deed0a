import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest
from test_liberty_writer import LOAD, SLEEP, SLEW, ebufn, header

from mebus.check import run, stapair
from mebus.check.heldout import CheckError
from mebus.kits import get_kit
from mebus.liberty.merge import merge_libraries
from mebus.liberty.writer import render_library
from mebus.model import Table

CELLS = ("mebus_ebufn", "mebus_einvp")


def steep(base: float, per_slew: float, per_load: float, scale: float = 1.0) -> Table:
    """A table that moves by whole picoseconds with slew and load, so a wrong look-up point shows."""
    return Table(list(SLEW), list(LOAD), [[scale * (base + per_slew * slew + per_load * load) for load in LOAD]
                                          for slew in SLEW])


def toy_cell(name: str):
    cell = ebufn(name)
    for arc in cell.pin("Z").timing:
        if arc.timing_type != "three_state_enable":
            continue
        edge = "rise" if arc.cell_rise is not None else "fall"
        delay = (30e-12, 0.4, 5e3) if edge == "rise" else (40e-12, 0.3, 4e3)
        slew = (10e-12, 0.1, 6e3)
        setattr(arc, f"cell_{edge}", steep(*delay))
        setattr(arc, f"{edge}_transition", steep(*slew))
        arc.early = {f"cell_{edge}": steep(*delay, scale=0.75), f"{edge}_transition": steep(*slew, scale=0.8)}
    return cell


@pytest.fixture
def pair(tmp_path) -> tuple[Path, Path]:
    paths = {}
    for bound, suffix in (("late", ".lib"), ("early", ".early.lib")):
        singles = []
        for name in CELLS:
            single = tmp_path / "cells" / f"{name}{suffix}"
            single.parent.mkdir(exist_ok=True)
            single.write_text(render_library([toy_cell(name)], header(), SLEEP, "mebus_toykit_tt", "total", bound))
            singles.append(single)
        paths[bound] = tmp_path / f"mebus_toykit_tt{suffix}"
        paths[bound].write_text(merge_libraries(singles, paths[bound].stem))
    return paths["late"], paths["early"]


@pytest.fixture
def good_log(pair, tmp_path) -> str:
    stapair.check(pair[0], tmp_path / "first")
    return (tmp_path / "first" / "sta-pair.sta.log").read_text()


def fake_sta(tmp_path: Path, text: str, status: int = 0) -> str:
    log = tmp_path / "fake.log"
    log.write_text(text)
    program = tmp_path / "fake_sta"
    program.write_text(f"#!/bin/sh\ncat '{log}'\nexit {status}\n")
    program.chmod(0o755)
    return str(program)


def edit_arc(text: str, cell: str, edge: str, index: int, factor: float) -> str:
    """Scale one figure of the arc lines of a cell and output edge (11 min delay, 12 max delay)."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:3] == ["ENABLEPAIR", "arc", cell] and words[6] == edge:
            words[index] = f"{float(words[index]) * factor:.10e}"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


# Good pair

def test_good_pair_passes(pair, tmp_path):
    report = stapair.check(pair[0], tmp_path / "out")
    assert report["passed"], report["worst"]
    assert len(report["arcs"]) == 8
    assert {(row["cell"], row["bound"], row["analysis"]) for row in report["arcs"]} == {
        (name, bound, analysis) for name in CELLS for bound, analysis in (("late", "max"), ("early", "min"))}
    assert report["worst"]["ratio"] < 0.01
    assert report["libraries"] == ["mebus_toykit_tt", "mebus_toykit_tt.early"]
    assert (tmp_path / "out" / "sta-pair" / "enable_pair.v").is_file()

    # the early delays are the smaller ones, by the toy's own factor
    for name in CELLS:
        rows = {(row["arc"], row["bound"]): row["table"] for row in report["arcs"] if row["cell"] == name}
        for arc in ("TE_B to Z rise", "TE_B to Z fall"):
            assert rows[(arc, "early")] == pytest.approx(0.75 * rows[(arc, "late")])


def test_relative_paths_from_another_folder_pass(pair, tmp_path, monkeypatch):
    # make gives the libraries relative to the repository, and OpenSTA runs elsewhere
    monkeypatch.chdir(tmp_path)
    report = stapair.check(Path(pair[0].name), Path("relative"))
    assert report["passed"], report["worst"]


def test_guarded_run_writes_the_report(pair, tmp_path, capsys):
    out = tmp_path / "results"
    kit = SimpleNamespace(name="toykit")
    report = run.guarded("sta-pair", kit, "tt", out, lambda: stapair.check(pair[0], out), stapair.print_report)
    saved = json.loads((out / "sta-pair.json").read_text())
    assert saved["check"] == "sta-pair" and saved["passed"] is True and report["passed"] is True
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("sta-pair")]
    assert len(lines) == 1 and lines[0].startswith("sta-pair toykit tt: 8 enable delays") and lines[0].endswith("pass")


# Wrong or missing files

def test_pair_given_the_wrong_way_round_fails(pair, tmp_path):
    late, early = pair
    with pytest.raises(CheckError, match="early.* rendering"):
        stapair.check(early, tmp_path / "out", early=late)


def test_late_library_read_twice_fails(pair, tmp_path):
    late, _ = pair
    copy = tmp_path / "copy.early.lib"
    shutil.copy(late, copy)
    with pytest.raises(CheckError, match="given as the early library but is the 'late' rendering"):
        stapair.check(late, tmp_path / "out", early=copy)


def test_min_and_max_swapped_in_the_script_fail(pair, tmp_path):
    script = tmp_path / "swapped.tcl"
    text = stapair.SCRIPT.read_text()
    assert text.count("$late_path -max") == 1 and text.count("$early_path -min") == 1
    script.write_text(text.replace("$late_path -max", "$late_path -min").replace("$early_path -min",
                                                                                  "$early_path -max"))
    report = stapair.check(pair[0], tmp_path / "out", script=script)
    assert not report["passed"]
    assert not any(row["passed"] for row in report["arcs"])


@pytest.mark.parametrize("which", ["late", "early"])
def test_missing_library_fails(pair, tmp_path, which):
    late, early = pair
    (late if which == "late" else early).unlink()
    with pytest.raises(CheckError, match=f"the {which} library .* is missing"):
        stapair.check(late, tmp_path / "out")


def test_early_path_is_beside_the_late_one():
    assert stapair.early_path(Path("a/mebus_sky130A_tt.lib")) == Path("a/mebus_sky130A_tt.early.lib")
    for name in ("a/mebus_sky130A_tt.early.lib", "a/mebus_sky130A_tt.json"):
        with pytest.raises(CheckError):
            stapair.early_path(Path(name))


def test_missing_tool_fails(pair, tmp_path):
    with pytest.raises(CheckError, match="not on PATH"):
        stapair.check(pair[0], tmp_path / "out", program="nokit-sta")


def test_run_checks_fails_without_a_library(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", tmp_path)
    assert run.run_checks(get_kit("sky130A"), "tt", 1) == 1
    report = json.loads((tmp_path / "build" / "check" / "sky130A" / "tt" / "sta-pair.json").read_text())
    assert report["check"] == "sta-pair" and report["passed"] is False and "missing" in report["error"]


# OpenSTA log

def test_warning_line_fails(pair, good_log, tmp_path):
    program = fake_sta(tmp_path, good_log.replace("ENABLEPAIR end", "Warning: cell type changed\nENABLEPAIR end"))
    with pytest.raises(CheckError, match="1 error or warning lines"):
        stapair.check(pair[0], tmp_path / "out", program=program)


def test_unparsable_line_fails(pair, good_log, tmp_path):
    program = fake_sta(tmp_path, good_log.replace("ENABLEPAIR end", "ENABLEPAIR arc mebus_ebufn TE_B Z fall\n"
                                                                    "ENABLEPAIR end"))
    with pytest.raises(CheckError, match="cannot parse"):
        stapair.check(pair[0], tmp_path / "out", program=program)


def test_crash_fails(pair, good_log, tmp_path):
    program = fake_sta(tmp_path, good_log, status=139)
    with pytest.raises(CheckError, match="exited with 139"):
        stapair.check(pair[0], tmp_path / "out", program=program)


def test_log_without_end_line_fails(pair, good_log, tmp_path):
    program = fake_sta(tmp_path, good_log.split("ENABLEPAIR end")[0])
    with pytest.raises(CheckError, match="no end line"):
        stapair.check(pair[0], tmp_path / "out", program=program)


def test_cell_without_enable_arc_fails(pair, good_log, tmp_path):
    lines = [line for line in good_log.splitlines() if not line.startswith("ENABLEPAIR arc mebus_einvp")]
    text = "\n".join(line if not line.startswith("ENABLEPAIR end") else "ENABLEPAIR end 2" for line in lines)
    program = fake_sta(tmp_path, text + "\n")
    with pytest.raises(CheckError, match="no enable arc of mebus_einvp"):
        stapair.check(pair[0], tmp_path / "out", program=program)


def test_slew_other_than_given_fails(pair, good_log, tmp_path):
    program = fake_sta(tmp_path, edit_arc(good_log, "mebus_ebufn", "rise", 8, 1.01))
    with pytest.raises(CheckError, match="max slew"):
        stapair.check(pair[0], tmp_path / "out", program=program)


@pytest.mark.parametrize("text, message", [
    ("ENABLEPAIR cell mebus_ebufn u_mebus_ebufn\n", "before the library line"),
    ("ENABLEPAIR library a b\nENABLEPAIR end 1\n", "counts 1 arcs, not 0"),
    ("ENABLEPAIR library a b\nENABLEPAIR end 0\nENABLEPAIR end 0\n", "follows the end line"),
    ("ENABLEPAIR library a b\nENABLEPAIR cell x u_x\nENABLEPAIR cell x u_x\n", "cannot parse"),
    ("ENABLEPAIR library a b\nENABLEPAIR cell x u_x\n"
     "ENABLEPAIR arc x TE_B Z fall rise 1e-11 1e-11 1e-15 1e-15 nan 2e-11 A\n", "not finite"),
    ("ENABLEPAIR library a b\nENABLEPAIR arc y TE_B Z fall rise 1e-11 1e-11 1e-15 1e-15 1e-11 2e-11 A\n",
     "no cell line"),
    ("ENABLEPAIR library a b\nENABLEPAIR cell x u_x\n"
     "ENABLEPAIR arc x TE_B Z fall up 1e-11 1e-11 1e-15 1e-15 1e-11 2e-11 A\n", "cannot parse"),
    ("xENABLEPAIR library a b\n", "cannot parse"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(CheckError, match=message):
        stapair.parse_log(text)


# Bound and worst

@pytest.mark.parametrize("ours, inside, outside", [
    (100e-12, 100.0999e-12, 100.1001e-12),      # 0.1% binds
    (5e-12, 5.0099e-12, 5.0101e-12),            # 0.01 ps binds
])
def test_bound_just_inside_and_just_past(ours, inside, outside):
    for sign in (1, -1):
        assert stapair.compare(ours + sign * (inside - ours), ours)["passed"]
        assert not stapair.compare(ours + sign * (outside - ours), ours)["passed"]


def test_delay_past_the_bound_fails_that_arc(pair, good_log, tmp_path):
    program = fake_sta(tmp_path, edit_arc(good_log, "mebus_einvp", "fall", 11, 1.0012))
    report = stapair.check(pair[0], tmp_path / "out", program=program)
    assert not report["passed"]
    failed = [(row["cell"], row["arc"], row["bound"]) for row in report["arcs"] if not row["passed"]]
    assert failed == [("mebus_einvp", "TE_B to Z fall", "early")]


@pytest.mark.parametrize("larger", CELLS)
def test_worst_is_the_larger_miss_in_either_order(pair, good_log, tmp_path, larger):
    smaller = next(name for name in CELLS if name != larger)
    text = edit_arc(good_log, larger, "rise", 12, 1.0008)
    text = edit_arc(text, smaller, "rise", 12, 1.0005)
    report = stapair.check(pair[0], tmp_path / "out", program=fake_sta(tmp_path, text))
    assert report["passed"]
    assert (report["worst"]["cell"], report["worst"]["arc"], report["worst"]["bound"]) == (
        larger, "TE_B to Z rise", "late")
    assert report["worst"]["ratio"] == pytest.approx(0.8, abs=0.01)
