import json

import pytest

from mebus.check import pending

TABLE_ROW = ("sky130a:arcs:sky130_fd_sc_hd__ebufn_1/tt/delay/TE_B->Z/rise  "
             "tool: signoff applies the index as external load; stand-in: heldout")


def write_pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n\n" + "\n".join(rows) + "\n")
    return path


def write_result(tmp_path, corner, passed, kit="sky130A", check="heldout"):
    folder = tmp_path / "check" / kit / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{check}.json").write_text(json.dumps({"check": check, "passed": passed}))


def run(tmp_path, path):
    return pending.main([str(path), "--results", str(tmp_path / "check")])


# stand-in results

def test_tool_row_with_passing_stand_in_passes(tmp_path, capsys):
    write_result(tmp_path, "tt", True)
    assert run(tmp_path, write_pending(tmp_path, TABLE_ROW)) == 0
    out = capsys.readouterr().out
    assert "pass  sky130a:arcs:" in out
    assert "stand-in: heldout" in out


def test_stand_in_that_failed_fails(tmp_path, capsys):
    write_result(tmp_path, "tt", False)
    assert run(tmp_path, write_pending(tmp_path, TABLE_ROW)) == 1
    assert "says the check failed" in capsys.readouterr().out


def test_missing_stand_in_file_fails(tmp_path, capsys):
    write_result(tmp_path, "sleep", True)
    assert run(tmp_path, write_pending(tmp_path, TABLE_ROW)) == 1
    assert "no result for sky130a at tt" in capsys.readouterr().out


def test_passed_must_be_boolean(tmp_path):
    write_result(tmp_path, "tt", "true")
    assert run(tmp_path, write_pending(tmp_path, TABLE_ROW)) == 1


def test_result_of_another_check_fails(tmp_path):
    folder = tmp_path / "check" / "sky130A" / "tt"
    folder.mkdir(parents=True)
    (folder / "heldout.json").write_text(json.dumps({"check": "cpin_ac", "passed": True}))
    assert run(tmp_path, write_pending(tmp_path, TABLE_ROW)) == 1


def test_garbled_result_file_fails(tmp_path):
    folder = tmp_path / "check" / "sky130A" / "tt"
    folder.mkdir(parents=True)
    (folder / "heldout.json").write_text('{"check": "heldout", "passed": tr')
    assert run(tmp_path, write_pending(tmp_path, TABLE_ROW)) == 1


def test_other_kit_result_does_not_count(tmp_path):
    write_result(tmp_path, "tt", True, kit="ihp-sg13g2")
    assert run(tmp_path, write_pending(tmp_path, TABLE_ROW)) == 1


def test_star_corner_needs_every_corner(tmp_path):
    row = "mebus:heldout:sky130_fd_sc_hd__einvp_2/*  tool: direct runs still open; stand-in: heldout"
    write_result(tmp_path, "tt", True)
    write_result(tmp_path, "sleep", True)
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    write_result(tmp_path, "sense", True)
    assert run(tmp_path, write_pending(tmp_path, row)) == 0


def test_every_named_stand_in_must_pass(tmp_path):
    row = TABLE_ROW + " and stand-in: cpin_ac"
    write_result(tmp_path, "tt", True)
    write_result(tmp_path, "tt", False, check="cpin_ac")
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    write_result(tmp_path, "tt", True, check="cpin_ac")
    assert run(tmp_path, write_pending(tmp_path, row)) == 0


# reasons

def test_accuracy_row_without_tool_fails(tmp_path, capsys):
    write_result(tmp_path, "tt", True)
    row = "sky130a:reference:tt  median still above bound; stand-in: heldout"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "'tool:'" in capsys.readouterr().out


def test_tool_row_without_stand_in_fails(tmp_path):
    write_result(tmp_path, "tt", True)
    row = "sky130a:arcs:sky130_fd_sc_hd__ebufn_1/tt/slew/A->Z/fall  tool: signoff reads the index as external load"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1


def test_non_accuracy_row_passes(tmp_path, capsys):
    assert run(tmp_path, write_pending(tmp_path, "mebus:wire:moments  not built yet")) == 0
    out = capsys.readouterr().out
    assert "mebus:wire:moments  not built yet" in out
    assert "pending gate PASS: 0 accuracy rows" in out


# garbled or missing list

@pytest.mark.parametrize("row", [
    "mebus:wire:moments",
    "mebus:wire:moments  not built",
    "moments  not built yet",
    ":wire:moments  not built yet",
])
def test_garbled_row_fails(tmp_path, capsys, row):
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "line 3" in capsys.readouterr().out


def test_repeated_key_fails(tmp_path):
    row = "mebus:wire:moments  not built yet"
    assert run(tmp_path, write_pending(tmp_path, row, row)) == 1


def test_missing_pending_file_fails(tmp_path, capsys):
    assert run(tmp_path, tmp_path / "pending") == 1
    assert "no such file" in capsys.readouterr().out
    with pytest.raises(pending.PendingError):
        pending.read_rows(tmp_path / "pending")


# which rows cover an accuracy check

@pytest.mark.parametrize("key, covered", [
    ("sky130a:arcs:sky130_fd_sc_hd__ebufn_1/sleep/delay/TE_B->Z/rise", True),
    ("sky130a:arcs:sky130_fd_sc_hd__ebufn_1/sleep/slew/A->Z/fall", True),
    ("sky130a:arcs:*", True),
    ("sky130a:arcs", True),
    ("sky130a:arcs:sky130_fd_sc_hd__ebufn_1/*", True),
    ("sky130a:arcs:sky130_fd_sc_hd__ebufn_1/tt/d*", True),
    ("sky130a:arcs:*/tt/sl*/A->Z/rise", True),
    ("sky130a:arcs:sky130_fd_sc_hd__ebufn_1/tt/capacitance/Z", False),
    ("sky130a:arcs:sky130_fd_sc_hd__ebufn_1/tt/capacitance/*", False),
    # a star spans slashes in signoff's keys, so this one reaches delay items too
    ("sky130a:arcs:*/tt/capacitance/*", True),
    ("sky130a:arcs:sky130_fd_sc_hd__ebufn_1/tt/e*", False),
    ("sky130a:reference:tt", True),
    ("sky130a:liberty:sky130_fd_sc_hd__ebufn_1/sleep/present", False),
    ("mebus:heldout:sleep", True),
    ("mebus:paths:bus3", True),
    ("mebus:stage:*", True),
    ("mebus:kit-median:tt", True),
    ("mebus:ac-moments:bus3/bus0", True),
    ("mebus:net-check:*", True),
    ("mebus:wire:moments", False),
    ("mebus:study:thesis", False),
])
def test_accuracy_rows(key, covered):
    name, check, item = (key.split(":", 2) + [""])[:3]
    row = pending.Row(1, key, name, check, item, "not built yet")
    assert (pending.accuracy_check(row) is not None) == covered


def test_corner_of_item():
    row = pending.Row(1, "k", "sky130a", "arcs", "sky130_fd_sc_hd__ebufn_1/sense/delay/A->Z/rise", "r")
    assert pending.corners_of(row) == ("sense",)
    row = pending.Row(1, "k", "sky130a", "arcs", "sky130_fd_sc_hd__ebufn_1/*/delay/A->Z/rise", "r")
    assert pending.corners_of(row) == ("tt", "sleep", "sense")


def test_unreadable_pending_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"mebus:wire:moments  not \xff built yet\n")
    assert run(tmp_path, path) == 1
