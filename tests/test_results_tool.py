"""tools/results.py: missing and garbled inputs, the disable comparison, the held-back section and its picks."""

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


# Check results shaped as a sky130A run writes them

CELL = "sky130_fd_sc_hd__einvp_2"
SIGNOFF_EARLY = "PASS  liberty      9 of 9 items passed, 4 s\nSIGNOFF PASS sky130a-early: 1 passed\n"


def worst(kind="comb_rise", key="slew", rendering="both", source="rows", ratio=0.30) -> dict:
    return {"cell": CELL, "kind": kind, "key": key, "rendering": rendering, "source": source, "ratio": ratio,
            "percent": 1.51, "error_ps": 8.12, "slew_ps": 2105.4, "load_fF": 4.32}


def starts(dc, driven, late_ratio, early_ratio) -> dict:
    return {"dc": dc * PS, "driven": driven * PS, "late": max(dc, driven) * PS, "late_ratio": late_ratio,
            "early": min(dc, driven) * PS, "early_ratio": early_ratio}


def enable_point(kind="en_rise", source="rows", ratios=(0.01, 0.02, 0.03, 0.04)) -> dict:
    """Delay late and early ratios, then slew late and early ratios."""
    item = {"cell": CELL, "kind": kind, "slew": 4524.3 * PS, "load": 0.882 * FF, "source": source,
            "delay": starts(2263.84, 2217.16, *ratios[:2]), "slew_out": starts(226.68, 228.93, *ratios[2:])}
    if source == "prefix":
        item["v_out_at_edge"] = 0.00044
    return item


def release_point(kind="en_rise", delay_slower=False, slew_slower=False) -> dict:
    return {"cell": CELL, "kind": kind, "slew": 4524.3 * PS, "load": 0.882 * FF, "ahead": 0.3e-9,
            "delay": {"at_ramp": 2217.16 * PS, "early_release": 2215.32 * PS, "slower": delay_slower},
            "slew_out": {"at_ramp": 228.93 * PS, "early_release": 240.0 * PS, "slower": slew_slower},
            "slower": delay_slower or slew_slower}


def per_arc_item(ratio: float, percent: float) -> dict:
    return {"ratio": ratio, "percent": percent, "error_ps": percent * 2, "slew_ps": 49.2, "load_fF": 0.88,
            "source": "rows"}


def heldout(**changes) -> dict:
    report = {
        "check": "heldout", "kit": "sky130A", "corner": "tt", "passed": True,
        "bound": "5% or 2 ps, whichever is larger, worst case", "points": 2016, "points_outside": 0,
        "worst": worst(),
        "renderings": {"late": worst(), "early": worst("en_fall", "delay", "early", "prefix", 0.25)},
        "per_arc": {f"{CELL}/comb_rise/delay": per_arc_item(0.17, 0.85),
                    f"{CELL}/en_rise/delay/late": per_arc_item(0.04, -0.21),
                    f"{CELL}/en_rise/delay/early": per_arc_item(0.05, -0.23)},
        "histogram": [],
        "max_capacitance": [{"cell": CELL, "load": 58.76 * FF, "slew": 5e-9,
                             "transitions": {"comb_rise": 4.87e-9, "en_fall": 0.93e-9},
                             "max_transition": 5e-9, "reached": False}],
        "max_capacitance_misses": [],
        "enable": [enable_point(), enable_point("en_fall", ratios=(0.18, 0.16, 0.02, 0.01)),
                   enable_point("en_fall", "prefix", (0.03, 0.037, 0.017, 0.014))],
        "early_release": [release_point(), release_point("en_fall")],
        "early_release_misses": [],
        "left_out": {},
    }
    report.update(changes)
    return report


def early_release(**changes) -> dict:
    report = {"passed": True, "points": 2, "misses": [], "unlisted": [], "stale": [], "not_run": [],
              "check": "early-release", "kit": "sky130A", "corner": "tt"}
    report.update(changes)
    return report


def sta_arc(bound: str, ratio: float) -> dict:
    return {"cell": CELL, "arc": "TE to Z rise", "when": "!A", "bound": bound,
            "analysis": "max" if bound == "late" else "min", "slew": 1.507e-9, "load": 21.69 * FF,
            "opensta": 2.1889e-9, "table": 2.1889e-9, "error_ps": -8.7e-5, "error_pct": -4e-6,
            "bound_ps": 2.19, "ratio": ratio, "passed": ratio <= 1}


def sta_pair(**changes) -> dict:
    arcs = [sta_arc("late", 4e-5), sta_arc("early", 2e-5)]
    report = {"arcs": arcs, "worst": arcs[0], "passed": True, "cells": [CELL], "slew": 1.507e-9,
              "load": 17.96 * FF, "bound_pct": 0.1, "bound_ps": 0.01, "check": "sta-pair", "kit": "sky130A",
              "corner": "tt"}
    report.update(changes)
    return report


def write_corners(build: Path, **replace) -> None:
    """Every check result of sky130A at every corner; replace maps a file name to its content or None."""
    for corner in results.CORNERS:
        folder = build / "check" / "sky130A" / corner
        folder.mkdir(parents=True, exist_ok=True)
        files = {"heldout.json": heldout(corner=corner), "early-release.json": early_release(corner=corner),
                 "sta-pair.json": sta_pair(corner=corner),
                 "cpin_ac.json": {"check": "cpin_ac", "passed": True, "cells": {CELL: {
                     "charge_fF": 2.0, "ac_fF": 2.1, "error_pct": -4.8, "mid_rail_fF": 1.9}}}}
        if corner == "tt":
            files["kit-median.json"] = {"check": "kit-median", "passed": True}
        files.update(replace)
        for name, content in files.items():
            if content is not None:
                (folder / name).write_text(json.dumps(content))


def write_logs(build: Path, early: str | None = SIGNOFF_EARLY) -> None:
    (build / "signoff.sky130a.log").write_text("PASS  liberty  5 of 5\nSIGNOFF PASS sky130a: 5 passed\n")
    (build / "signoff.sky130a.external.log").write_text("PASS  arcs  12 of 12 items passed, 40 s\n")
    if early is not None:
        (build / "signoff.sky130a.early.log").write_text(early)
    (build / "pending.log").write_text("== pending gate, signoff/sky130a.toml\npending gate PASS: 7 rows\n")


# Missing and garbled inputs

def test_missing_heldout_fails_with_its_path(tmp_path):
    corner = tmp_path / "check" / "sky130A" / "tt"
    corner.mkdir(parents=True)
    (corner / "cpin_ac.json").write_text(json.dumps({"check": "cpin_ac", "passed": True, "cells": {}}))
    with pytest.raises(SystemExit, match=str(corner / "heldout.json")):
        results.held_back(tmp_path, "sky130A")


@pytest.mark.parametrize("name", ["early-release.json", "cpin_ac.json"])
def test_held_back_without_a_corner_file_fails_with_its_path(tmp_path, name):
    write_corners(tmp_path, **{name: None})
    with pytest.raises(SystemExit, match=str(tmp_path / "check/sky130A/tt" / name)):
        results.held_back(tmp_path, "sky130A")


@pytest.mark.parametrize("name", ["sta-pair.json", "early-release.json"])
def test_verdicts_without_a_corner_file_fail_with_its_path(tmp_path, name):
    write_corners(tmp_path, **{name: None})
    write_logs(tmp_path)
    with pytest.raises(SystemExit, match=str(tmp_path / "check/sky130A/tt" / name)):
        results.verdict_rows(tmp_path, "sky130A")


def test_verdicts_without_the_early_signoff_log_fail_with_its_path(tmp_path):
    write_corners(tmp_path)
    write_logs(tmp_path, early=None)
    with pytest.raises(SystemExit, match=str(tmp_path / "signoff.sky130a.early.log")):
        results.verdict_rows(tmp_path, "sky130A")


def test_early_signoff_log_without_a_liberty_line_fails(tmp_path):
    write_corners(tmp_path)
    write_logs(tmp_path, early="PASS  arcs  3 of 3 items passed, 1 s\nSIGNOFF PASS sky130a-early\n")
    with pytest.raises(SystemExit, match=r"signoff\.sky130a\.early\.log holds no liberty verdict"):
        results.verdict_rows(tmp_path, "sky130A")


def test_early_signoff_verdict_is_the_last_liberty_line(tmp_path):
    log = tmp_path / "early.log"
    log.write_text("FAIL  liberty  1 of 2 items passed, 3 s\n  fail read: no\nOPEN  liberty  2 of 2, 3 s\n"
                   "SIGNOFF OPEN sky130a-early\n")
    assert results.early_liberty(log) == "OPEN liberty 2 of 2, 3 s"


def test_verdicts_give_sta_pair_and_the_early_signoff(tmp_path):
    write_corners(tmp_path, **{"sta-pair.json": sta_pair(passed=False, worst=sta_arc("early", 1.3))})
    write_logs(tmp_path)
    rows = results.verdict_rows(tmp_path, "sky130A")
    assert ("| make check | sta-pair at sleep | FAIL, worst 1.3 of the bound (0.1% or 0.01 ps) at einvp_2 "
            "TE to Z rise, early |") in rows
    assert "| make check | early-release at sense | pass |" in rows
    assert "| make signoff-early | liberty on the early rendering | PASS liberty 9 of 9 items passed, 4 s |" in rows


def test_sta_pair_that_did_not_run_gives_its_reason(tmp_path):
    write_corners(tmp_path, **{"sta-pair.json": {"check": "sta-pair", "passed": False,
                                                 "error": "OpenSTA (sta) is not on PATH"}})
    write_logs(tmp_path)
    rows = results.verdict_rows(tmp_path, "sky130A")
    assert "| make check | sta-pair at tt | FAIL: OpenSTA (sta) is not on PATH |" in rows


def test_sta_pair_without_its_worst_fails(tmp_path):
    report = sta_pair()
    del report["worst"]
    write_corners(tmp_path, **{"sta-pair.json": report})
    write_logs(tmp_path)
    with pytest.raises(SystemExit, match=r"sta-pair\.json has no 'worst'"):
        results.verdict_rows(tmp_path, "sky130A")


def test_heldout_of_the_old_shape_fails(tmp_path):
    report = heldout()
    del report["renderings"]
    write_corners(tmp_path, **{"heldout.json": report})
    with pytest.raises(SystemExit, match=r"heldout\.json has no 'renderings'"):
        results.held_back(tmp_path, "sky130A")


def test_prefix_point_without_its_output_voltage_fails(tmp_path):
    point = enable_point(source="prefix")
    del point["v_out_at_edge"]
    write_corners(tmp_path, **{"heldout.json": heldout(enable=[point])})
    with pytest.raises(SystemExit, match=r"heldout\.json has no 'v_out_at_edge'"):
        results.held_back(tmp_path, "sky130A")


def test_enable_point_without_an_early_ratio_fails(tmp_path):
    point = enable_point()
    del point["slew_out"]["early_ratio"]
    write_corners(tmp_path, **{"heldout.json": heldout(enable=[point])})
    with pytest.raises(SystemExit, match=r"heldout\.json has no 'early_ratio'"):
        results.held_back(tmp_path, "sky130A")


def test_garbled_enable_ratio_fails(tmp_path):
    point = enable_point(source="prefix")
    point["delay"]["late_ratio"] = "0.3"
    write_corners(tmp_path, **{"heldout.json": heldout(enable=[point])})
    with pytest.raises(SystemExit, match=r"delay\.late_ratio is '0\.3', not a number"):
        results.held_back(tmp_path, "sky130A")


def test_enable_point_of_an_unknown_source_fails(tmp_path):
    write_corners(tmp_path, **{"heldout.json": heldout(enable=[enable_point(source="history")])})
    with pytest.raises(SystemExit, match="source 'history', not one of rows, prefix"):
        results.held_back(tmp_path, "sky130A")


def test_early_release_point_without_its_lead_fails(tmp_path):
    point = release_point()
    del point["ahead"]
    write_corners(tmp_path, **{"heldout.json": heldout(early_release=[point])})
    with pytest.raises(SystemExit, match=r"heldout\.json has no 'ahead'"):
        results.held_back(tmp_path, "sky130A")


def test_early_release_result_without_its_listing_fails(tmp_path):
    report = early_release()
    del report["unlisted"]
    write_corners(tmp_path, **{"early-release.json": report})
    with pytest.raises(SystemExit, match=r"early-release\.json has no 'unlisted'"):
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
    assert worst == {("combinational", "delay", "both"): {"ratio": 0.7, "percent": -3.5}}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_per_type_keeps_the_renderings_of_enable_tables_apart(order):
    items = [("c/en_rise/slew/late", {"ratio": 0.2}), ("c/en_fall/slew/late", {"ratio": 0.6}),
             ("c/en_rise/slew/early", {"ratio": 0.4}), ("c/en_fall/slew/early", {"ratio": 0.1})][::order]
    worst = results.worst_per_type(dict(items))
    assert worst == {("three_state_enable", "slew", "late"): {"ratio": 0.6},
                     ("three_state_enable", "slew", "early"): {"ratio": 0.4}}


@pytest.mark.parametrize("key", ["c/en_rise/delay", "c/comb_rise/delay/late", "c/en_rise/delay/typical",
                                 "c/xx_rise/delay", "c"])
def test_per_arc_key_of_the_wrong_shape_fails(key):
    with pytest.raises(SystemExit, match="per_arc key"):
        results.arc_key(key)


@pytest.mark.parametrize("order", [1, -1])
def test_enable_point_gives_the_worse_table_in_either_order(order):
    ratios = (0.01, 0.02, 0.03, 0.04)[::order]
    ratio, which = results.worse_table(enable_point(ratios=ratios), Path("h.json"))
    assert (ratio, which) == ((0.04, "early slew") if order == 1 else (0.04, "late delay"))


@pytest.mark.parametrize("order", [1, -1])
def test_table_deck_row_takes_each_rendering_worst_in_either_order(order):
    points = [enable_point(ratios=(0.30, 0.10, 0.05, 0.02)), enable_point(ratios=(0.05, 0.02, 0.10, 0.40))]
    report = results.Fields(Path("h.json"), heldout(enable=points[::order]))
    rows, deck = results.enable_rows("tt", report)
    assert rows == [] and deck == "| tt | 2 | 0.30 | 0.40 |"


def test_enable_rows_without_a_table_deck_point_say_so():
    report = results.Fields(Path("h.json"), heldout(enable=[enable_point(source="prefix")]))
    rows, deck = results.enable_rows("sleep", report)
    assert len(rows) == 1 and deck == "| sleep | none | | |"


# Held-back section

def test_held_back_gives_each_rendering_and_the_new_tables(tmp_path):
    write_corners(tmp_path)
    lines = results.held_back(tmp_path, "sky130A")
    assert ("| tt | 2016 | +1.51% (+8.12 ps) | einvp_2 comb_rise slew, 2105 ps, 4.3 fF | 0.30 | "
            "0.30 at einvp_2 comb_rise slew, 2105 ps, 4.3 fF | "
            "0.25 at einvp_2 en_fall delay (early), 2105 ps, 4.3 fF, whole history | ") in "\n".join(lines)
    assert "| tt | three_state_enable | delay | late | -0.21% | -0.42 ps |" in lines
    assert "| tt | three_state_enable | delay | early | -0.23% | -0.46 ps |" in lines
    assert "| tt | combinational | delay | both | +0.85% | +1.70 ps |" in lines
    assert ("| sense | einvp_2 en_fall | 4524.3 | 0.882 | 2263.84 / 2217.16 / 2263.84 / 2217.16 | "
            "226.68 / 228.93 / 228.93 / 226.68 | 0.000 | 0.04 (early delay) |") in lines
    assert "| sleep | 2 | 0.18 | 0.16 |" in lines
    assert "| tt | einvp_2 en_rise | 4524.3 | 0.882 | 2217.16 / 2215.32 | 228.93 / 240.00 | no |" in lines
    assert "| sense | pass, 0 of 2 points slower |" in lines
    assert any("released 0.3 ns ahead of the ramp" in line for line in lines)
    assert lines[-1] == "| none | | | | |"


def test_held_back_gives_a_slower_release_and_its_listing(tmp_path):
    write_corners(tmp_path, **{
        "heldout.json": heldout(early_release=[release_point(slew_slower=True)]),
        "early-release.json": early_release(passed=False, points=1, misses=[[CELL, "en_rise"]],
                                            unlisted=[[CELL, "en_rise"]], stale=[[CELL, "en_fall"]])})
    lines = results.held_back(tmp_path, "sky130A")
    assert "| tt | einvp_2 en_rise | 4524.3 | 0.882 | 2217.16 / 2215.32 | 228.93 / 240.00 | yes (slew) |" in lines
    assert ("| tt | FAIL, 1 of 1 points slower (einvp_2 en_rise), not in signoff/pending: einvp_2 en_rise, "
            "listed in signoff/pending but not slower: einvp_2 en_fall |") in lines


def test_held_back_that_did_not_run_keeps_its_corner_row(tmp_path):
    write_corners(tmp_path, **{"heldout.json": {"check": "heldout", "passed": False, "error": "no netlist"},
                               "early-release.json": {"check": "early-release", "passed": False,
                                                      "error": "the held-back check did not run"}})
    lines = results.held_back(tmp_path, "sky130A")
    assert any(line.startswith("| tt | did not run: no netlist | | | | | | einvp_2 ") for line in lines)
    assert "| tt | FAIL: the held-back check did not run |" in lines
    assert "| none | | | | | | | |" in lines


def test_left_out_arcs_give_their_rendering_and_history_points(tmp_path):
    left = {f"{CELL}/en_fall": {"points": 96, "worst": worst("en_fall", "slew", "late", "prefix", 1.4),
                                "enable": [enable_point("en_fall", "prefix"), enable_point("en_fall"),
                                           enable_point("en_fall", "prefix")]},
            f"{CELL}/dis_low": {"points": 48, "worst": worst("dis_low", "delay"), "enable": []}}
    write_corners(tmp_path, **{"heldout.json": heldout(left_out=left)})
    lines = results.held_back(tmp_path, "sky130A")
    assert "| tt | einvp_2 en_fall | 96 | +1.51% (slew, late rendering) | 2 |" in lines
    assert "| tt | einvp_2 dis_low | 48 | +1.51% (delay, both renderings) | not an enable arc |" in lines


def test_pending_verdict_is_the_last_line_of_its_own_run(tmp_path):
    log = tmp_path / "pending.log"
    log.write_text("== pending gate, signoff/sky130a.toml\n== signoff/pending\npending gate PASS: 7 rows\n"
                   "== pending gate, signoff/ihp_sg13g2.toml\npending gate FAIL: 1 of 3\n\n")
    assert results.pending_verdict(log, "signoff/sky130a.toml") == "pending gate PASS: 7 rows"
    assert results.pending_verdict(log, "signoff/ihp_sg13g2.toml") == "pending gate FAIL: 1 of 3"
    with pytest.raises(SystemExit, match="no gate run of signoff/nokit.toml"):
        results.pending_verdict(log, "signoff/nokit.toml")
