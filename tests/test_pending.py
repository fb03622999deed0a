import ast
import json
from pathlib import Path

import pytest

from mebus.check import pending

TABLE_ROW = ("sky130a:arcs:sky130_fd_sc_hd__ebufn_1/tt/delay/TE_B->Z/rise  "
             "tool: signoff applies the index as external load; stand-in: heldout")
REFERENCE_ROW = ("sky130a:reference:tt/extracted  "
                 "tool: signoff compares at equal index, not equal external load; stand-in: kit-median")


def write_pending(tmp_path, *rows):
    path = tmp_path / "pending"
    path.write_text("# open items\n\n" + "\n".join(rows) + "\n")
    return path


def write_result(tmp_path, corner, passed, kit="sky130A", check="heldout"):
    folder = tmp_path / "check" / kit / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{check}.json").write_text(json.dumps({"check": check, "passed": passed}))


CONFIGS = ("sky130a", "sky130a_sample")


def write_configs(tmp_path, *names):
    folder = tmp_path / "signoff"
    folder.mkdir(exist_ok=True)
    for name in names or CONFIGS:
        (folder / f"{name}.toml").write_text(f'name = "{name}-$rendering"\n')
    (folder / "sky130a.limits.toml").write_text('kind = "models"\n')
    return folder


def run(tmp_path, path, config="sky130a", results="check"):
    folder = write_configs(tmp_path)
    return pending.main([str(path), "--config", str(folder / f"{config}.toml"),
                         "--results", str(tmp_path / results)])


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
    row = ("sky130a:arcs:sky130_fd_sc_hd__einvp_2/*/delay/A->Z/rise  "
           "tool: signoff applies the index as external load; stand-in: heldout")
    write_result(tmp_path, "tt", True)
    write_result(tmp_path, "sleep", True)
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    write_result(tmp_path, "sense", True)
    assert run(tmp_path, write_pending(tmp_path, row)) == 0


def test_reference_row_at_tt_needs_tt_only(tmp_path, capsys):
    write_result(tmp_path, "tt", True, check="kit-median")
    assert run(tmp_path, write_pending(tmp_path, REFERENCE_ROW)) == 0
    assert "stand-in passed: sky130A/tt/kit-median" in capsys.readouterr().out


def test_reference_row_without_corner_needs_every_corner(tmp_path):
    write_result(tmp_path, "tt", True, check="kit-median")
    row = "sky130a:reference  tool: signoff compares at equal index; stand-in: kit-median"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1


def test_config_variant_takes_kit_results(tmp_path):
    write_result(tmp_path, "tt", True)
    row = TABLE_ROW.replace("sky130a:", "sky130a-total:", 1)
    assert run(tmp_path, write_pending(tmp_path, row)) == 0


def test_row_of_no_configuration_fails(tmp_path, capsys):
    write_result(tmp_path, "tt", True)
    row = TABLE_ROW.replace("sky130a:", "nokit:", 1)
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "'nokit' names no signoff configuration" in capsys.readouterr().out


def test_configuration_name_is_case_sensitive(tmp_path, capsys):
    write_result(tmp_path, "tt", True)
    row = TABLE_ROW.replace("sky130a:", "SKY130A:", 1)
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "'SKY130A' names no signoff configuration" in capsys.readouterr().out


def test_result_without_passed_fails(tmp_path, capsys):
    folder = tmp_path / "check" / "sky130A" / "tt"
    folder.mkdir(parents=True)
    (folder / "heldout.json").write_text(json.dumps({"check": "heldout"}))
    assert run(tmp_path, write_pending(tmp_path, TABLE_ROW)) == 1
    assert "no boolean 'passed'" in capsys.readouterr().out


def test_unreadable_result_file_fails(tmp_path, capsys):
    folder = tmp_path / "check" / "sky130A" / "tt"
    folder.mkdir(parents=True)
    (folder / "heldout.json").write_bytes(b'{"check": "heldout", "passed": true, "note": "\xff"}')
    assert run(tmp_path, write_pending(tmp_path, TABLE_ROW)) == 1
    assert "cannot be read" in capsys.readouterr().out


def test_missing_results_folder_fails(tmp_path, capsys):
    row = "mebus:unbuilt:timed-paths  whole timed paths not built yet"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "no results folder" in capsys.readouterr().out


def test_missing_results_folder_fails_without_accuracy_rows(tmp_path, capsys):
    assert run(tmp_path, write_pending(tmp_path, "mebus:wire:moments  not built yet")) == 1
    assert "no results folder" in capsys.readouterr().out


# rows judged by their own configuration's run

SAMPLE_ROW = TABLE_ROW.replace("sky130a:", "sky130a_sample:", 1)


def test_full_row_is_not_judged_by_sample_run(tmp_path, capsys):
    (tmp_path / "sample" / "check").mkdir(parents=True)
    path = write_pending(tmp_path, TABLE_ROW)
    assert run(tmp_path, path, config="sky130a_sample", results="sample/check") == 0
    out = capsys.readouterr().out
    assert "not judged  sky130a:arcs:" in out
    assert "a row of sky130a, judged by the gate after that configuration's own run" in out
    assert "1 rows of other configurations not judged in this run" in out


@pytest.mark.parametrize("corner, passed, says", [("tt", False, "says the check failed"),
                                                  ("sleep", True, "no result for sky130a_sample at tt")])
def test_sample_row_without_passing_stand_in_in_sample_results_fails(tmp_path, capsys, corner, passed, says):
    write_result(tmp_path, "tt", True)
    write_result(tmp_path / "sample", corner, passed)
    path = write_pending(tmp_path, SAMPLE_ROW)
    assert run(tmp_path, path, config="sky130a_sample", results="sample/check") == 1
    out = capsys.readouterr().out
    assert "FAIL  sky130a_sample:arcs:" in out
    assert says in out


def test_sample_row_with_passing_stand_in_passes(tmp_path, capsys):
    write_result(tmp_path / "sample", "tt", True)
    path = write_pending(tmp_path, SAMPLE_ROW)
    assert run(tmp_path, path, config="sky130a_sample", results="sample/check") == 0
    assert "stand-in passed: sky130A/tt/heldout" in capsys.readouterr().out


@pytest.mark.parametrize("config, judged, other", [("sky130a", "sky130a", "sky130a_sample"),
                                                    ("sky130a_sample", "sky130a_sample", "sky130a")])
def test_each_run_judges_its_own_rows(tmp_path, capsys, config, judged, other):
    write_result(tmp_path, "tt", False)
    rows = [TABLE_ROW.replace("sky130a:", f"{name}{variant}:", 1)
            for name in (judged, other) for variant in ("", "-total", "-external")]
    assert run(tmp_path, write_pending(tmp_path, *rows), config=config) == 1
    out = capsys.readouterr().out
    for variant in ("", "-total", "-external"):
        assert f"FAIL  {judged}{variant}:arcs:" in out
        assert f"not judged  {other}{variant}:arcs:" in out
    assert "3 of 3 accuracy rows cannot stand on the list; 3 rows of other configurations" in out


def test_own_rows_are_judged_in_every_run_on_its_results(tmp_path):
    write_result(tmp_path, "sleep", True)
    write_result(tmp_path / "sample", "sleep", True, check="timed-paths")
    path = write_pending(tmp_path, UNBUILT_ROW)
    assert run(tmp_path, path, config="sky130a") == 0
    assert run(tmp_path, path, config="sky130a_sample", results="sample/check") == 1


def test_missing_configuration_fails(tmp_path, capsys):
    (tmp_path / "check").mkdir()
    path = write_pending(tmp_path, "mebus:wire:moments  not built yet")
    assert pending.main([str(path), "--config", str(tmp_path / "nokit.toml"),
                         "--results", str(tmp_path / "check")]) == 1
    assert "no such configuration" in capsys.readouterr().out


def test_garbled_configuration_fails(tmp_path, capsys):
    (tmp_path / "check").mkdir()
    config = tmp_path / "sky130a.toml"
    config.write_text('name = "sky130a-$rendering\n')
    path = write_pending(tmp_path, "mebus:wire:moments  not built yet")
    assert pending.main([str(path), "--config", str(config), "--results", str(tmp_path / "check")]) == 1
    assert "cannot be read" in capsys.readouterr().out


def test_configuration_named_apart_from_its_file_fails(tmp_path, capsys):
    (tmp_path / "check").mkdir()
    config = tmp_path / "sky130a.toml"
    config.write_text('name = "sky130a_sample-$rendering"\n')
    path = write_pending(tmp_path, "mebus:wire:moments  not built yet")
    assert pending.main([str(path), "--config", str(config), "--results", str(tmp_path / "check")]) == 1
    assert "does not start with 'sky130a-'" in capsys.readouterr().out


@pytest.mark.parametrize("configs", [["sky130a", "sky130a_sample", "sky130a-fast"],
                                     ["sky130a-fast", "sky130a_sample", "sky130a"]])
def test_row_goes_to_the_longest_matching_configuration(configs):
    assert pending.config_of("sky130a", configs) == "sky130a"
    assert pending.config_of("sky130a-total", configs) == "sky130a"
    assert pending.config_of("sky130a_sample-external", configs) == "sky130a_sample"
    assert pending.config_of("sky130a-fast-total", configs) == "sky130a-fast"
    assert pending.config_of("sky130a_", configs) is None
    assert pending.config_of("sky130", configs) is None


def test_limits_files_are_no_configurations(tmp_path):
    assert pending.configurations(write_configs(tmp_path)) == ["sky130a", "sky130a_sample"]


# stand-ins fixed per kind

def test_reference_row_on_another_passing_check_fails(tmp_path, capsys):
    write_result(tmp_path, "tt", False, check="kit-median")
    write_result(tmp_path, "tt", True, check="cpin_ac")
    row = REFERENCE_ROW.replace("stand-in: kit-median", "stand-in: cpin_ac")
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "the stand-in for signoff's reference check is kit-median, never cpin_ac" in capsys.readouterr().out


def test_reference_row_fails_with_its_stand_in(tmp_path, capsys):
    write_result(tmp_path, "tt", False, check="kit-median")
    assert run(tmp_path, write_pending(tmp_path, REFERENCE_ROW)) == 1
    assert "says the check failed" in capsys.readouterr().out


def test_table_row_on_kit_median_fails(tmp_path):
    write_result(tmp_path, "tt", True, check="kit-median")
    write_result(tmp_path, "tt", True)
    row = TABLE_ROW.replace("stand-in: heldout", "stand-in: kit-median")
    assert run(tmp_path, write_pending(tmp_path, row)) == 1


@pytest.mark.parametrize("stand_ins", ["stand-in: heldout and stand-in: cpin_ac",
                                       "stand-in: cpin_ac and stand-in: heldout"])
def test_extra_stand_in_fails_in_either_order(tmp_path, stand_ins):
    write_result(tmp_path, "tt", True)
    write_result(tmp_path, "tt", True, check="cpin_ac")
    row = TABLE_ROW.replace("stand-in: heldout", stand_ins)
    assert run(tmp_path, write_pending(tmp_path, row)) == 1


def test_check_star_over_both_kinds_fails(tmp_path):
    for corner in pending.CORNERS:
        write_result(tmp_path, corner, True)
        write_result(tmp_path, corner, True, check="kit-median")
    row = "sky130a:*:*  tool: signoff and the kit differ; stand-in: heldout"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1


def test_signoff_row_of_no_kit_fails(tmp_path, capsys):
    for corner in pending.CORNERS:
        write_result(tmp_path, corner, True, check="kit-median")
    row = "mebus:reference  tool: signoff compares at equal index; stand-in: kit-median"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "names no signoff configuration" in capsys.readouterr().out


# no star in NAME

STAR_ROW = "sky130*:arcs:*/delay/*  tool: signoff applies the index as external load; stand-in: heldout"


def test_star_in_name_fails_with_other_kit_results(tmp_path, capsys):
    for corner in pending.CORNERS:
        write_result(tmp_path, corner, True, kit="ihp-sg13g2")
    assert run(tmp_path, write_pending(tmp_path, STAR_ROW)) == 1
    assert "'*' in its NAME" in capsys.readouterr().out


def test_star_in_name_fails_with_own_kit_results(tmp_path):
    for corner in pending.CORNERS:
        write_result(tmp_path, corner, True)
    assert run(tmp_path, write_pending(tmp_path, STAR_ROW)) == 1


def test_star_in_name_of_gate_row_fails(tmp_path):
    (tmp_path / "check").mkdir()
    assert run(tmp_path, write_pending(tmp_path, "*:unbuilt:timed-paths  not built yet")) == 1


# own gates

UNBUILT_ROW = "mebus:unbuilt:timed-paths  whole timed paths not built yet"


def test_unbuilt_gate_with_results_fails(tmp_path, capsys):
    write_result(tmp_path, "sleep", True, check="timed-paths")
    assert run(tmp_path, write_pending(tmp_path, UNBUILT_ROW)) == 1
    assert "gate timed-paths exists and writes results" in capsys.readouterr().out


def test_unbuilt_gate_without_results_passes(tmp_path, capsys):
    write_result(tmp_path, "sleep", True)
    assert run(tmp_path, write_pending(tmp_path, UNBUILT_ROW)) == 0
    out = capsys.readouterr().out
    assert "not built: no timed-paths results" in out
    assert "1 for gates not built yet" in out


def test_failed_gate_results_also_count(tmp_path):
    write_result(tmp_path, "sleep", False, check="stage-check")
    row = "mebus:unbuilt:stage-check  stages not built yet"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1


def test_net_results_count_for_every_kit(tmp_path, capsys):
    folder = tmp_path / "check" / "nets"
    folder.mkdir(parents=True)
    (folder / "stage-two-pole.json").write_text(json.dumps({"check": "stage-two-pole", "passed": True}))
    row = "sky130a:unbuilt:stage-two-pole  not built for this kit"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "gate stage-two-pole exists and writes results (nets/stage-two-pole.json)" in capsys.readouterr().out


def test_gate_results_of_another_kit_do_not_count(tmp_path):
    write_configs(tmp_path, "ihp_sg13g2")
    write_result(tmp_path, "tt", True, kit="sky130A", check="timed-paths")
    row = "ihp_sg13g2:unbuilt:timed-paths  timed paths not built for this kit"
    assert run(tmp_path, write_pending(tmp_path, row), config="ihp_sg13g2") == 0
    write_result(tmp_path, "tt", True, kit="ihp-sg13g2", check="timed-paths")
    assert run(tmp_path, write_pending(tmp_path, row), config="ihp_sg13g2") == 1


# built checks

def built_check_names():
    """The check names mebus/check/run.py writes results under."""
    tree = ast.parse((Path(pending.__file__).parent / "run.py").read_text())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Call) and getattr(node.func, "id", None) == "guarded":
            names.add(node.args[0].value)
        if isinstance(node, ast.FunctionDef) and node.name == "run_net_checks":
            loops = [item for item in ast.walk(node) if isinstance(item, ast.For)]
            names.update(item.elts[0].value for item in loops[0].iter.elts)
    return names


def test_built_checks_are_those_mebus_check_runs():
    names = built_check_names()
    assert {"heldout", "cpin_ac", "ac-moments", "net-check"} <= names
    assert set(pending.BUILT) == names


@pytest.mark.parametrize("row", [
    "mebus:unbuilt:ac-moments  moment check not built yet",
    "mebus:unbuilt:net-check  net check not built yet",
    "mebus:unbuilt:cpin-ac  input capacitance check not built yet",
    "mebus:unbuilt:kit_median  kit comparison not built yet",
    "mebus:unbuilt:early-release  early release not built yet",
    "mebus:unbuilt:sta-pair  library pair check not built yet",
    "sky130a:unbuilt:heldout  held-out check not built for this kit",
    "mebus:unbuilt:Heldout  held-out check not built yet",
])
def test_unbuilt_row_of_built_check_fails_whatever_the_results(tmp_path, capsys, row):
    write_result(tmp_path, "tt", True)
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    key = row.split()[0]
    out = capsys.readouterr().out
    assert f"FAIL  {key}  covers" in out
    assert f"{key} lists" in out
    assert "pending gate FAIL: 1 of 1" in out


@pytest.mark.parametrize("config", ["ihp_sg13g2", "sky130a"])
def test_ihp_heldout_unbuilt_without_ihp_results_fails(tmp_path, capsys, config):
    write_configs(tmp_path, "ihp_sg13g2")
    write_result(tmp_path, "tt", True, kit="sky130A")
    row = "ihp_sg13g2:unbuilt:heldout  held-out check not built for this kit"
    assert run(tmp_path, write_pending(tmp_path, row), config=config) == 1
    assert "ihp_sg13g2:unbuilt:heldout lists heldout as not built" in capsys.readouterr().out


def test_unbuilt_row_of_two_built_checks_names_both(tmp_path, capsys):
    (tmp_path / "check").mkdir()
    row = "mebus:unbuilt:sta-pair/net-check  not built yet here"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "lists sta-pair, net-check as not built" in capsys.readouterr().out


def test_built_gate_outside_unbuilt_without_results_fails(tmp_path, capsys):
    (tmp_path / "check").mkdir()
    row = "mebus:ac-moments:bus3  moments miss the bound"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "gate ac-moments is built" in capsys.readouterr().out


def test_rows_of_a_built_check_outside_unbuilt_are_no_accuracy_rows(tmp_path, capsys):
    (tmp_path / "check").mkdir()
    row = "mebus:early-release:sky130A/tt/cell_a/en_rise  slower with the early release"
    assert run(tmp_path, write_pending(tmp_path, row)) == 0
    assert "pending gate PASS: 0 accuracy rows" in capsys.readouterr().out


def test_gate_outside_unbuilt_fails(tmp_path, capsys):
    (tmp_path / "check").mkdir()
    row = "mebus:timed-paths:sleep  misses the bound by two percent"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1
    assert "only as mebus:unbuilt:timed-paths" in capsys.readouterr().out


def test_gate_on_itself_as_stand_in_fails(tmp_path):
    for corner in pending.CORNERS:
        write_result(tmp_path, corner, True)
    row = "mebus:heldout:sky130_fd_sc_hd__einvp_2/*  tool: direct runs still open; stand-in: heldout"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1


def test_gate_on_other_passing_check_fails(tmp_path):
    folder = tmp_path / "check" / "nets"
    folder.mkdir(parents=True)
    for name in ("net-check", "ac-moments"):
        (folder / f"{name}.json").write_text(json.dumps({"check": name, "passed": True}))
    row = "mebus:unbuilt:net-check  tool: OpenSTA differs; stand-in: ac-moments"
    assert run(tmp_path, write_pending(tmp_path, row)) == 1


def test_bare_star_in_own_key_covers_gates(tmp_path):
    write_result(tmp_path, "tt", True)
    assert run(tmp_path, write_pending(tmp_path, "mebus:unbuilt:*  everything else not built")) == 1


def test_gate_spelt_with_underscore_is_judged(tmp_path):
    write_result(tmp_path, "tt", True, check="kit-median")
    assert run(tmp_path, write_pending(tmp_path, "mebus:unbuilt:kit_median  not built yet")) == 1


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
    (tmp_path / "check").mkdir()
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
    ("sky130a:liberty:*", False),
    ("mebus:heldout:sleep", True),
    ("mebus:timed-paths:bus3", True),
    ("mebus:unbuilt:timed-paths", True),
    ("mebus:unbuilt:timed-path", False),
    ("mebus:unbuilt:timed-pathsx", False),
    ("mebus:unbuilt:timed-*", True),
    ("mebus:unbuilt:Timed_Paths", True),
    ("mebus:unbuilt:stage-check", True),
    ("mebus:unbuilt:stage-two-pole", True),
    ("mebus:unbuilt:pi-driver", True),
    ("mebus:unbuilt:stage", False),
    ("mebus:unbuilt:pi-subckt", False),
    ("mebus:stage:*", True),
    ("mebus:kit-median:tt", True),
    ("mebus:unbuilt:cpin_ac", True),
    ("mebus:unbuilt:cpin-ac", True),
    ("mebus:ac-moments:bus3/bus0", True),
    ("mebus:wire:bus3/net-check", True),
    ("mebus:net-check:*", True),
    ("sky130a:unbuilt:heldout", True),
    ("mebus:unbuilt:sta-pair", True),
    ("mebus:unbuilt:early-release", True),
    ("mebus:early-release:sky130A/tt/cell_a/en_rise", False),
    ("mebus:wire:moments", False),
    ("mebus:study:thesis", False),
])
def test_accuracy_rows(key, covered):
    name, check, item = (key.split(":", 2) + [""])[:3]
    row = pending.Row(1, key, name, check, item, "not built yet")
    assert bool(pending.covered(row)) == covered


def test_gate_names_are_distinct_and_hold_the_stand_ins():
    assert len(set(map(pending.fold, pending.GATES))) == len(pending.GATES)
    assert set(pending.STAND_INS.values()) <= set(pending.GATES)


def test_corner_of_item():
    row = pending.Row(1, "k", "sky130a", "arcs", "sky130_fd_sc_hd__ebufn_1/sense/delay/A->Z/rise", "r")
    assert pending.corners_of(row) == ("sense",)
    row = pending.Row(1, "k", "sky130a", "arcs", "sky130_fd_sc_hd__ebufn_1/*/delay/A->Z/rise", "r")
    assert pending.corners_of(row) == ("tt", "sleep", "sense")


def test_unreadable_pending_file_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"mebus:wire:moments  not \xff built yet\n")
    assert run(tmp_path, path) == 1


# Arcs left out of the library

def test_omitted_arcs_by_corner(tmp_path):
    from mebus.check.pending import omitted_arcs
    path = tmp_path / "pending"
    path.write_text("mebus:omitted:sky130A/tt/cell_a/en_rise  slew table faster than the driven history\n"
                    "mebus:omitted:sky130A/tt/cell_a/en_fall  slew table faster than the driven history\n"
                    "mebus:omitted:sky130A/sense/cell_b/dis_low  disable table misses by far\n"
                    "mebus:unbuilt:stage  not built yet here\n")
    assert omitted_arcs(path, "sky130A", "tt") == {"cell_a": {"en_rise", "en_fall"}}
    assert omitted_arcs(path, "sky130A", "sense") == {"cell_b": {"dis_low"}}
    assert omitted_arcs(path, "sky130A", "sleep") == {}
    assert omitted_arcs(path, "nokit", "tt") == {}


def test_omitted_arcs_of_the_cells_asked_for(tmp_path):
    from mebus.check.pending import omitted_arcs
    path = tmp_path / "pending"
    path.write_text("mebus:omitted:sky130A/tt/cell_a/en_rise  slew table faster than the driven history\n"
                    "mebus:omitted:sky130A/tt/cell_b/en_fall  slew table faster than the driven history\n")
    assert omitted_arcs(path, "sky130A", "tt", ["cell_b"]) == {"cell_b": {"en_fall"}}
    assert omitted_arcs(path, "sky130A", "tt", ["cell_c"]) == {}
    assert omitted_arcs(path, "sky130A", "tt", ["cell_b", "cell_a"]) == {"cell_a": {"en_rise"}, "cell_b": {"en_fall"}}


@pytest.mark.parametrize("item", ["sky130A/tt/cell_a", "sky130A/tt/cell_a/comb_rise", "sky130A/noon/cell_a/en_rise",
                                  "sky130A/tt/*/en_rise", "sky130A//cell_a/en_rise"])
def test_omitted_row_garbled_fails(tmp_path, item):
    from mebus.check.pending import omitted_arcs
    path = tmp_path / "pending"
    path.write_text(f"mebus:omitted:{item}  a reason of three words\n")
    with pytest.raises(pending.PendingError):
        omitted_arcs(path, "sky130A", "tt")


def test_omitted_rows_need_the_file(tmp_path):
    from mebus.check.pending import omitted_arcs
    with pytest.raises(pending.PendingError, match="no such file"):
        omitted_arcs(tmp_path / "missing", "sky130A", "tt")
