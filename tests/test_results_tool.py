"""tools/results.py: missing and garbled inputs, the disable comparison and the picks it makes."""

import importlib.util
import json
import sys
from pathlib import Path

import pytest

from mebus.liberty.header import KitCell, KitPin, KitTable, KitTiming

TOOL = Path(__file__).resolve().parents[1] / "tools" / "results.py"
SPEC = importlib.util.spec_from_file_location("results_tool", TOOL)
results = importlib.util.module_from_spec(SPEC)
# dataclasses look the module up while it loads
sys.modules[SPEC.name] = results
SPEC.loader.exec_module(results)

PS = 1e-12
FF = 1e-15


def table(slews_ps: list[float], first_load_ps: list[float]) -> KitTable:
    slews = [slew * PS for slew in slews_ps]
    loads = [1 * FF, 10 * FF]
    values = [[value * PS, 99 * PS] for value in first_load_ps]
    return KitTable("delay", ["input_net_transition", "total_output_net_capacitance"],
                    slews, loads, slews, loads, values, values)


def cell(*arcs: KitTiming) -> KitCell:
    z = KitPin("Z", "output", 2 * FF, None, None, 1.5e-9, 100 * FF, "!A", "TE_B", timing=list(arcs))
    return KitCell("toy_einvn", 10.0, {"Z": z})


def profile(kit: str = "sky130A") -> dict:
    return {"kit": kit, "cell": "sky130_fd_sc_hd__ebufn_1", "corner": "tt", "revision": "abc1234",
            "make_cpu_s": 300.0, "total": {"ngspice_cpu_s": 200.0, "transients": 900, "model_loads": 250}}


# Missing and garbled inputs

def test_missing_heldout_fails_with_its_path(tmp_path):
    corner = tmp_path / "check" / "sky130A" / "tt"
    corner.mkdir(parents=True)
    (corner / "cpin_ac.json").write_text(json.dumps({"check": "cpin_ac", "passed": True, "cells": {}}))
    with pytest.raises(SystemExit, match=str(corner / "heldout.json")):
        results.held_back(tmp_path, "sky130A")


def test_missing_key_fails_with_its_path(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"passed": True, "nested": {}}))
    with pytest.raises(SystemExit, match=f"{path} has no 'worst'"):
        results.load(path)["nested"]["worst"]


def test_profiles_read_every_file(tmp_path):
    (tmp_path / "a.json").write_text(json.dumps(profile()))
    (tmp_path / "b.json").write_text(json.dumps(profile("ihp-sg13g2")))
    found = results.read_profiles(tmp_path)
    assert [item["kit"] for item in found] == ["sky130A", "ihp-sg13g2"]
    assert found[0]["make_cpu_s"] == 300.0 and found[0]["ngspice_cpu_s"] == 200.0


def test_garbled_profile_fails_with_its_path(tmp_path):
    (tmp_path / "a.json").write_text(json.dumps(profile()))
    (tmp_path / "b.json").write_text('{"kit": "sky130A", ')
    with pytest.raises(SystemExit, match=str(tmp_path / "b.json")):
        results.read_profiles(tmp_path)


def test_profile_without_its_cpu_fails(tmp_path):
    data = profile()
    del data["total"]["ngspice_cpu_s"]
    (tmp_path / "a.json").write_text(json.dumps(data))
    with pytest.raises(SystemExit, match="ngspice_cpu_s"):
        results.read_profiles(tmp_path)


def test_profile_of_an_unknown_kit_fails(tmp_path):
    (tmp_path / "a.json").write_text(json.dumps(profile("nokit")))
    with pytest.raises(SystemExit, match="nokit"):
        results.read_profiles(tmp_path)


def test_empty_profile_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="holds no profile"):
        results.read_profiles(tmp_path)


# Disable tables

def test_disable_comparison_counts_a_kit_slew_off_our_index():
    ours = {"cell_rise": table([10, 20, 40], [1, 2, 4]), "cell_fall": table([10, 20, 40], [3, 3, 3])}
    theirs = {"cell_rise": table([10, 30, 40], [5, 6, 7])}
    comparison = results.compare_disable(ours, theirs)
    assert [(name, round(slew / PS), round(our / PS), round(kit / PS))
            for name, slew, our, kit in comparison.rows] == [("cell_rise", 10, 1, 5), ("cell_rise", 40, 4, 7)]
    assert (comparison.kit_slews, comparison.unmatched) == (3, 1)
    assert comparison.ours_only == ["cell_fall"] and comparison.kit_only == []


def test_disable_tables_take_the_edge_in_the_type():
    arc = KitTiming("TE_B", "three_state_disable_rise", None, None, cell_rise=table([10], [1]))
    enable = KitTiming("TE_B", "three_state_enable_rise", None, None, cell_rise=table([10], [2]))
    assert list(results.disable_tables(cell(arc, enable))) == ["cell_rise"]


def test_two_disable_tables_of_one_edge_fail():
    rise = KitTiming("TE_B", "three_state_disable_rise", None, None, cell_rise=table([10], [1]))
    fall = KitTiming("TE_B", "three_state_disable_fall", None, None, cell_rise=table([10], [2]))
    with pytest.raises(SystemExit, match="two disable cell_rise tables"):
        results.disable_tables(cell(rise, fall))


# Picks

def test_signoff_figure_takes_the_one_kit_median_key():
    figures = {"other": 1.0, "kit_median_error_tt_plain_pct": 4.5}
    assert results.signoff_figure(figures, Path("r.json")) == ("plain", 4.5)


def test_signoff_figure_fails_without_a_kit_median_key():
    with pytest.raises(SystemExit, match=r"r\.json gives no kit_median_error_tt_\*_pct"):
        results.signoff_figure({"kit_median_error_sleep_plain_pct": 4.5}, Path("r.json"))


def test_signoff_figure_fails_on_two_kit_median_keys():
    with pytest.raises(SystemExit, match="2 kit median figures"):
        results.signoff_figure({"kit_median_error_tt_plain_pct": 4.5,
                                "kit_median_error_tt_extracted_pct": 9.0}, Path("r.json"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_type_takes_the_larger_ratio_in_either_order(order):
    items = [("c/comb_rise/delay", {"ratio": 0.2, "percent": 1.0}),
             ("c/comb_fall/delay", {"ratio": 0.7, "percent": -3.5})][::order]
    worst = results.worst_per_type(dict(items))
    assert worst == {("combinational", "delay"): {"ratio": 0.7, "percent": -3.5}}


def test_pending_verdict_is_the_last_line_of_its_own_run(tmp_path):
    log = tmp_path / "pending.log"
    log.write_text("== pending gate, signoff/sky130a.toml\n== signoff/pending\npending gate PASS: 7 rows\n"
                   "== pending gate, signoff/ihp_sg13g2.toml\npending gate FAIL: 1 of 3\n\n")
    assert results.pending_verdict(log, "signoff/sky130a.toml") == "pending gate PASS: 7 rows"
    assert results.pending_verdict(log, "signoff/ihp_sg13g2.toml") == "pending gate FAIL: 1 of 3"
    with pytest.raises(SystemExit, match="no gate run of signoff/nokit.toml"):
        results.pending_verdict(log, "signoff/nokit.toml")
