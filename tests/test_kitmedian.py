"""Kit comparison at equal external load."""

import math
import re

import pytest

from mebus.char.measure import MeasureError
from mebus.check.heldout import CheckError
from mebus.check.kitmedian import check, compare_pin, percent
from mebus.liberty.header import KitPin, KitTable, KitTiming, LibertyError

FF = 1e-15
PS = 1e-12
SLEWS = [10 * PS, 50 * PS, 200 * PS]
EXTERNAL = [1 * FF, 5 * FF, 20 * FF]


def delay(slew: float, external: float) -> float:
    """A plane in slew and external load whose corners all differ."""
    return 20 * PS + 0.3 * slew + 4e3 * external


def table(pin_cap: float, scale: float = 1.0) -> KitTable:
    index_2 = [load + pin_cap for load in EXTERNAL]
    values = [[scale * delay(s, l) for l in EXTERNAL] for s in SLEWS]
    return KitTable(template="t", variables=[], index_1=SLEWS, index_2=index_2, index_1_si=SLEWS,
                    index_2_si=index_2, values=values, values_si=values)


def pin(pin_cap: float, scale: float = 1.0, rise_cap: float | None = None) -> KitPin:
    arc = KitTiming(related_pin="A", timing_type="combinational", timing_sense="positive_unate", when=None,
                    cell_rise=table(rise_cap if rise_cap is not None else pin_cap, scale),
                    cell_fall=table(pin_cap, scale))
    return KitPin(name="Z", direction="output", capacitance=pin_cap, rise_capacitance=rise_cap,
                  fall_capacitance=None, max_transition=None, max_capacitance=None, function="A",
                  three_state="TE_B", timing=[arc])


def test_equal_external_load_cancels_the_pin_capacitance():
    entries = compare_pin(pin(4 * FF), pin(2 * FF))
    assert max(e["external_pct"] for e in entries) == pytest.approx(0, abs=1e-9)
    assert max(e["index_pct"] for e in entries) > 5


def test_rise_and_fall_use_their_own_capacitance():
    ours = pin(3 * FF, rise_cap=4 * FF)
    entries = compare_pin(ours, pin(2 * FF))
    assert max(e["external_pct"] for e in entries) == pytest.approx(0, abs=1e-9)
    swapped = pin(3 * FF, rise_cap=4 * FF)
    swapped.rise_capacitance, swapped.fall_capacitance = 3 * FF, 4 * FF
    assert max(e["external_pct"] for e in compare_pin(swapped, pin(2 * FF))) > 1


@pytest.mark.parametrize("scale, over", [(1.099, False), (1.101, True)])
def test_a_ten_percent_offset_sits_on_the_limit(scale, over):
    entries = compare_pin(pin(4 * FF, scale), pin(2 * FF))
    assert (min(e["external_pct"] for e in entries) > 10) == over


def enable_arc(timing_type: str, pin_cap: float, scale: float = 1.0, names=("cell_rise", "cell_fall")) -> KitTiming:
    arc = KitTiming(related_pin="TE_B", timing_type=timing_type, timing_sense="negative_unate", when=None)
    for name in names:
        setattr(arc, name, table(pin_cap, scale))
    return arc


def renamed(kit: KitPin):
    kit.timing[0].timing_type = "three_state_enable"


def without_fall(kit: KitPin):
    kit.timing[0].cell_fall = None


@pytest.mark.parametrize("damage, listed", [
    (renamed, ["A/combinational/cell_fall", "A/combinational/cell_rise"]),
    (without_fall, ["A/combinational/cell_fall"]),
], ids=["renamed", "without fall"])
def test_missing_kit_table_fails(damage, listed):
    kit = pin(2 * FF)
    damage(kit)
    with pytest.raises(CheckError, match="cell_fall"):
        compare_pin(pin(4 * FF), kit)

    missing = []
    entries = compare_pin(pin(4 * FF), kit, missing)
    assert missing == listed
    compared = {"A/combinational/cell_fall", "A/combinational/cell_rise"} - set(listed)
    assert {entry["table"] for entry in entries} == compared
    assert len(entries) == 9 * len(compared)


def test_enable_arcs_with_the_edge_in_the_type_are_compared():
    ours = pin(4 * FF)
    ours.timing.append(enable_arc("three_state_enable", 4 * FF, 1.05))
    kit = pin(2 * FF)
    kit.timing += [enable_arc("three_state_enable_rise", 2 * FF, names=["cell_rise"]),
                   enable_arc("three_state_enable_fall", 2 * FF, names=["cell_fall"])]
    entries = compare_pin(ours, kit)
    enable = [entry for entry in entries if entry["table"].startswith("TE_B/")]
    assert {entry["table"] for entry in enable} == {"TE_B/three_state_enable/cell_rise",
                                                   "TE_B/three_state_enable/cell_fall"}
    assert len(enable) == 18
    assert [entry["external_pct"] for entry in enable] == pytest.approx([5.0] * 18)


def test_two_kit_enable_tables_of_one_edge_fail():
    kit = pin(2 * FF)
    kit.timing += [enable_arc("three_state_enable", 2 * FF), enable_arc("three_state_enable_rise", 2 * FF)]
    with pytest.raises(CheckError, match="two three_state_enable cell_rise"):
        compare_pin(pin(4 * FF), kit)


def test_zero_reference_fails():
    with pytest.raises(CheckError):
        percent(1.0, 0.0)


def test_a_non_finite_entry_fails():
    with pytest.raises(CheckError):
        percent(math.nan, 1.0)
    with pytest.raises(CheckError):
        percent(1.0, math.inf)


# check() on Liberty files

NS_SLEWS = [0.01, 0.05, 0.2]
PF_EXTERNAL = [0.001, 0.005, 0.02]
KIT_PF = 0.002
OUR_PF = {"rise": 0.004, "fall": 0.0035}
EDGES = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
HEADER = """library ("{name}") {{
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;
  lu_table_template (delay) {{
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
  }}
"""


def plane(slew: float, load: float) -> float:
    """delay() in file units (ns, pF)."""
    return 0.02 + 0.3 * slew + 4.0 * load


def numbers(values) -> str:
    return '"' + ", ".join(f"{value:.9g}" for value in values) + '"'


def cell_text(name: str, caps: dict[str, float], scales: dict[str, float], external: list[float]) -> str:
    """One cell whose tables are the plane times a scale per table."""
    lines = [f'  cell ("{name}") {{', "    area : 1 ;", '    pin ("Z") {', "      direction : output ;",
             f"      capacitance : {caps['rise']} ;", f"      rise_capacitance : {caps['rise']} ;",
             f"      fall_capacitance : {caps['fall']} ;", "      timing () {", '        related_pin : "A" ;',
             "        timing_type : combinational ;"]
    for table, edge in EDGES.items():
        rows = ", ".join(numbers(scales[table] * plane(slew, load) for load in external) for slew in NS_SLEWS)
        lines += [f"        {table} (delay) {{", f"          index_1 ({numbers(NS_SLEWS)}) ;",
                  f"          index_2 ({numbers(load + caps[edge] for load in external)}) ;",
                  f"          values ({rows}) ;", "        }"]
    return "\n".join(lines + ["      }", "    }", "  }", ""])


def write_library(path, cells: dict[str, str]):
    path.write_text(HEADER.format(name=path.stem) + "".join(cells.values()) + "}\n")
    return path


def kit_library(tmp_path, names, external=PF_EXTERNAL):
    caps = {"rise": KIT_PF, "fall": KIT_PF}
    return write_library(tmp_path / "kit.lib", {name: cell_text(name, caps, dict.fromkeys(EDGES, 1.0), external)
                                                for name in names})


def our_library(tmp_path, cells: dict[str, tuple[dict[str, float], list[float]]]):
    return write_library(tmp_path / "ours.lib", {name: cell_text(name, OUR_PF, scales, external)
                                                 for name, (scales, external) in cells.items()})


def offsets(low: float, middle: float, high: float) -> dict[str, float]:
    """Half the entries at `middle`, a quarter each side, so the median is `middle` and the mean is not."""
    return {"cell_rise": 1 + low / 100, "cell_fall": 1 + middle / 100,
            "rise_transition": 1 + middle / 100, "fall_transition": 1 + high / 100}


@pytest.mark.parametrize("spread, passed", [((5.0, 9.9, 20.0), True), ((0.5, 10.1, 12.0), False)])
def test_the_pooled_median_sits_on_the_limit(tmp_path, spread, passed):
    ours = our_library(tmp_path, {"a": (offsets(*spread), PF_EXTERNAL)})
    report = check(ours, kit_library(tmp_path, ["a"]), ["a"], "Z")
    assert report["median_external_pct"] == pytest.approx(spread[1], abs=1e-6)
    assert report["passed"] is passed
    assert report["entries"] == report["cells"]["a"]["entries"] == 36


# a has 48 entries and b 36, so the pooled median is a's own
@pytest.mark.parametrize("a_pct, b_pct, passed", [(25.1, 24.9, False), (24.9, 25.1, True)])
def test_the_ihp_limit_in_both_orders(tmp_path, a_pct, b_pct, passed):
    a = (offsets(0.5, a_pct, 60.0), [0.001, 0.003, 0.008, 0.02])
    b = (offsets(0.5, b_pct, 60.0), PF_EXTERNAL)
    ours = our_library(tmp_path, {"a": a, "b": b})
    kit = kit_library(tmp_path, ["a", "b"], [0.001, 0.003, 0.005, 0.008, 0.02])
    forward = check(ours, kit, ["a", "b"], "Z", 25.0)
    backward = check(ours, kit, ["b", "a"], "Z", 25.0)
    for report in (forward, backward):
        assert report["median_external_pct"] == pytest.approx(a_pct, abs=1e-6)
        assert report["cells"]["b"]["median_external_pct"] == pytest.approx(b_pct, abs=1e-6)
        assert (report["passed"], report["limit_pct"]) == (passed, 25.0)
    assert forward == backward
    assert check(ours, kit, ["a", "b"], "Z")["passed"] is False


def drop_table(path, name: str):
    text, count = re.subn(rf"\n {{8}}{name} \(delay\) \{{.*?\n {{8}}\}}", "", path.read_text(), flags=re.S)
    assert count == 1
    path.write_text(text)
    return path


@pytest.mark.parametrize("name", ["cell_rise", "cell_fall"])
def test_a_kit_without_the_combinational_delay_fails(tmp_path, name):
    ours = our_library(tmp_path, {"a": (dict.fromkeys(EDGES, 1.0), PF_EXTERNAL)})
    kit = drop_table(kit_library(tmp_path, ["a"]), name)
    with pytest.raises(CheckError, match="combinational delay table of a"):
        check(ours, kit, ["a"], "Z")


def test_a_kit_without_a_transition_lists_it(tmp_path):
    ours = our_library(tmp_path, {"a": (dict.fromkeys(EDGES, 1.02), PF_EXTERNAL)})
    kit = drop_table(kit_library(tmp_path, ["a"]), "rise_transition")
    report = check(ours, kit, ["a"], "Z")
    assert report["not_in_kit"] == {"a": ["A/combinational/rise_transition"]}
    assert report["entries"] == 27
    assert report["median_external_pct"] == pytest.approx(2.0)


def test_per_cell_medians_do_not_depend_on_the_order(tmp_path):
    # b has more entries than a, so the pooled median is b's own
    a = (dict.fromkeys(EDGES, 1.02), PF_EXTERNAL)
    b = (dict.fromkeys(EDGES, 1.08), [0.001, 0.003, 0.008, 0.02])
    ours = our_library(tmp_path, {"a": a, "b": b})
    kit = kit_library(tmp_path, ["a", "b"], [0.001, 0.003, 0.005, 0.008, 0.02])
    forward = check(ours, kit, ["a", "b"], "Z")
    backward = check(ours, kit, ["b", "a"], "Z")
    for report in (forward, backward):
        assert report["median_external_pct"] == pytest.approx(8.0)
        assert report["cells"]["a"]["median_external_pct"] == pytest.approx(2.0)
        assert report["cells"]["b"]["median_external_pct"] == pytest.approx(8.0)
        assert (report["cells"]["a"]["entries"], report["cells"]["b"]["entries"]) == (36, 48)
    assert forward == backward


def test_a_missing_kit_library_fails(tmp_path):
    ours = our_library(tmp_path, {"a": (dict.fromkeys(EDGES, 1.0), PF_EXTERNAL)})
    with pytest.raises(LibertyError):
        check(ours, tmp_path / "nokit.lib", ["a"], "Z")


@pytest.mark.parametrize("damage, error", [
    (lambda text: text.replace("values (", "values (0.1, ", 1), LibertyError),
    (lambda text: text.rsplit("}", 1)[0], LibertyError),
    (lambda text: text.replace('cell ("a")', 'cell ("other")'), KeyError),
    (lambda text: re.sub(r'values \("[^,]+', 'values ("nan', text, count=1), MeasureError),
], ids=["value count", "unbalanced", "no such cell", "not a number"])
def test_a_garbled_kit_library_fails(tmp_path, damage, error):
    ours = our_library(tmp_path, {"a": (dict.fromkeys(EDGES, 1.0), PF_EXTERNAL)})
    kit = kit_library(tmp_path, ["a"])
    kit.write_text(damage(kit.read_text()))
    with pytest.raises(error):
        check(ours, kit, ["a"], "Z")


def test_a_number_missing_from_our_table_fails(tmp_path):
    ours = our_library(tmp_path, {"a": (dict.fromkeys(EDGES, 1.0), PF_EXTERNAL)})
    ours.write_text(re.sub(r'values \("[^,]+', 'values ("nan', ours.read_text(), count=1))
    with pytest.raises(CheckError):
        check(ours, kit_library(tmp_path, ["a"]), ["a"], "Z")


def test_a_cell_listed_twice_fails(tmp_path):
    ours = our_library(tmp_path, {"a": (dict.fromkeys(EDGES, 1.0), PF_EXTERNAL)})
    with pytest.raises(CheckError):
        check(ours, kit_library(tmp_path, ["a"]), ["a", "a"], "Z")


def test_mebus_check_prints_every_cell_median(tmp_path, capsys):
    from mebus.check.run import print_kit_median

    ours = our_library(tmp_path, {"a": (dict.fromkeys(EDGES, 1.02), PF_EXTERNAL)})
    report = check(ours, kit_library(tmp_path, ["a"]), ["a"], "Z")
    report.update(kit="sky130A", corner="tt")
    print_kit_median(report)
    assert "a: median 2.00% at equal external load" in capsys.readouterr().out
