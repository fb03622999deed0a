"""The driven history's state as the start of a table row, on real cells at sleep."""

import pytest

from mebus.char import dc
from mebus.char.flow import DISABLE_CRITERION, DISABLE_RATIO, cell_info, thresholds_of
from mebus.char.tran import DRIVEN, ENABLE, Row, Setup, history_deck, pack, state_deck, state_key, tran_deck
from mebus.kits import get_kit
from mebus.liberty.header import read_header
from mebus.spice.runner import run_many, run_one

PS = 1e-12
FF = 1e-15
# The same step cap as the held-out check's table decks; the prefix decks run at tstop/2000.
STEPS = 800
# Short and long input slews at a small and a large load, where the two starts differ most
# in delay (short slews) and in slew (long slews, small loads).
POINTS = {
    ("sky130A", "sky130_fd_sc_hd__einvp_2"): ([17.5 * PS, 4500 * PS], [0.882 * FF, 60 * FF]),
    ("ihp-sg13g2", "sg13g2_ebufn_2"): ([19.2 * PS, 2323.9 * PS], [2.803 * FF, 60 * FF]),
}


def both_ways(kit_name: str, cell: str, root):
    kit = get_kit(kit_name)
    corner = kit.corner("sleep")
    info = cell_info(kit, cell, kit.fresh([cell], root / "netlists")[cell])
    rows = run_one(*dc.dc_deck(kit, corner, [info]), root=root)[cell]
    logic, _, _ = dc.derive_logic(info, rows)
    r_high, r_low = dc.on_resistance(info, logic, rows, corner.vdd)
    thresholds = thresholds_of(read_header(kit.nearest_liberty(corner)))
    setup = Setup(info, logic, r_high, r_low, DISABLE_RATIO, DISABLE_CRITERION, thresholds)
    slews, loads = POINTS[(kit_name, cell)]

    state_jobs = [state_deck(kit, corner, setup, [(kind, load) for load in loads], f"kits-state-{kind}")
                  for kind in ENABLE]
    states = {state_key(item["kind"], item["load"]): item
              for result in run_many(state_jobs, 2, root=root) for item in result["states"]}
    jobs = [tran_deck(kit, corner, setup, group, f"kits-rows.{number}", steps=STEPS, states=states)
            for number, group in enumerate(pack([Row(slew, loads, kinds=DRIVEN) for slew in slews], 4))]
    prefix = [(kind, slew, load) for kind in ENABLE for slew in slews for load in loads]
    jobs += [history_deck(kit, corner, setup, prefix[start:start + 2], f"kits-prefix.{start // 2}")
             for start in range(0, len(prefix), 2)]
    found = {}
    for result in run_many(jobs, 2, root=root):
        for row in result.get("rows", []):
            for entry in row["results"]:
                if entry["kind"] in ENABLE:
                    found.setdefault((entry["kind"], entry["slew"], entry["load"]), {})[f"row {entry['start']}"] = entry
        for entry in result.get("history", []):
            found.setdefault((entry["kind"], entry["slew"], entry["load"]), {})[f"prefix {entry['start']}"] = entry
    return found


@pytest.mark.parametrize("kit_name, cell", list(POINTS))
def test_state_start_gives_the_prefix_table_within_half_a_picosecond(kit_name, cell, tmp_path):
    found = both_ways(kit_name, cell, tmp_path)
    assert len(found) == 2 * 2 * 2
    worst = 0.0
    for point, starts in found.items():
        assert set(starts) == {"row dc", "row driven", "prefix dc", "prefix driven"}, point
        for start in ("dc", "driven"):
            for key in ("delay", "slew_out"):
                difference = abs(starts[f"row {start}"][key] - starts[f"prefix {start}"][key])
                worst = max(worst, difference)
                assert difference <= 0.5 * PS, (point, start, key, difference)
    print(f"{kit_name} {cell}: largest difference {worst / PS:.3f} ps")
