import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from mebus.liberty.header import Header, LibertyError, Unit, read_header
from mebus.liberty.merge import merge_libraries
from mebus.liberty.writer import render_cell, render_library, write_cells
from mebus.model import Cell, Corner, DisableLoad, InternalPower, Leakage, Pin, Table, Timing, save_cell

REPO = Path(__file__).resolve().parents[1]
KIT_LIBERTY = {
    "sky130A": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ihp-sg13g2": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
}

SLEW = [10e-12, 100e-12, 1e-9]
LOAD = [0.5e-15, 5e-15, 50e-15]
RISE_CAP = 2.1e-15
FALL_CAP = 2.6e-15


def header(time=("ns", 1e-9), capacitance=("pf", 1e-12)) -> Header:
    return Header(
        path="hand-built", library_name="hand_built",
        time_unit=Unit(1, time[0], time[1]),
        voltage_unit=Unit(1, "V", 1.0),
        current_unit=Unit(1, "mA", 1e-3),
        leakage_power_unit=Unit(1, "nW", 1e-9),
        pulling_resistance_unit=Unit(1, "kohm", 1e3),
        capacitive_load_unit=Unit(1, capacitance[0], capacitance[1]),
        energy_scale=capacitance[1],
        input_threshold_pct_rise=50, input_threshold_pct_fall=50,
        output_threshold_pct_rise=50, output_threshold_pct_fall=50,
        slew_lower_threshold_pct_rise=20, slew_lower_threshold_pct_fall=20,
        slew_upper_threshold_pct_rise=80, slew_upper_threshold_pct_fall=80,
        slew_derate_from_library=1.0, default_max_transition=1.5e-9,
        nom_process=1.0, nom_voltage=1.8, nom_temperature=25.0,
    )


def kit_header(kit: str) -> Header:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / KIT_LIBERTY[kit]
    if not path.is_file():
        pytest.fail(f"kit Liberty file missing: $PDK_ROOT/{KIT_LIBERTY[kit]}")
    return read_header(path)


def table(base: float, scale: float = 1e-12, slew=SLEW, load=LOAD) -> Table:
    values = [[(base + 10 * i + j) * scale for j in range(len(load))] for i in range(len(slew))]
    return Table(list(slew), list(load), values)


def ebufn(name: str = "mebus_ebufn", slew=SLEW, load=LOAD) -> Cell:
    def delay(base):
        return table(base, slew=slew, load=load)

    def energy(base):
        return table(base, 1e-15, slew=slew, load=load)

    disable_fall = delay(30)
    disable_fall.values[-1][0] = -5e-12
    disable_rise = delay(35)
    disable_rise.values[-1][0] = -7e-12
    combinational = Timing("A", "combinational", "positive_unate",
                           cell_rise=delay(90), cell_fall=delay(95),
                           rise_transition=delay(50), fall_transition=delay(25))
    combinational.cell_rise.values[0][0] = 1e-10
    z = Pin("Z", "output", 2.3e-15, RISE_CAP, FALL_CAP, function="A", three_state="TE_B",
            max_capacitance=80e-15, max_transition=1.5e-9,
            timing=[
                combinational,
                Timing("TE_B", "three_state_enable", "negative_unate", when="A",
                       cell_rise=delay(60), rise_transition=delay(52),
                       early={"cell_rise": delay(48), "rise_transition": delay(41)}),
                Timing("TE_B", "three_state_enable", "negative_unate", when="!A",
                       cell_fall=delay(70), fall_transition=delay(22),
                       early={"cell_fall": delay(57), "fall_transition": delay(18)}),
                Timing("TE_B", "three_state_disable", "positive_unate", when="A", cell_fall=disable_fall),
                Timing("TE_B", "three_state_disable", "positive_unate", when="!A", cell_rise=disable_rise),
            ],
            internal_power=[InternalPower("A", rise_power=energy(6), fall_power=energy(4)),
                            InternalPower("TE_B", when="A", rise_power=energy(19), fall_power=energy(-3))])
    return Cell(
        name=name, area=10.0096,
        pg_pins=[{"name": "VPWR", "pg_type": "primary_power", "voltage_name": "VPWR"},
                 {"name": "VGND", "pg_type": "primary_ground", "voltage_name": "VGND"},
                 {"name": "VPB", "pg_type": "nwell", "voltage_name": "VPB"},
                 {"name": "VNB", "pg_type": "pwell", "voltage_name": "VNB"}],
        pins=[Pin("A", "input", 2.5e-15, 2.6e-15, 2.4e-15, max_transition=1.5e-9,
                  internal_power=[InternalPower(None, rise_power=table(3, 1e-15, slew=slew, load=[0.0]),
                                                fall_power=table(8, 1e-15, slew=slew, load=[0.0]))]),
              Pin("TE_B", "input", 3.1e-15, 3.3e-15, 2.9e-15, max_transition=1.5e-9),
              z],
        leakage=[Leakage("!A&TE_B", 2.5e-12), Leakage("A&TE_B", 4.3e-12),
                 Leakage("!A&!TE_B", 2.7e-12), Leakage("A&!TE_B", 2.8e-12)],
        disable=DisableLoad(resistance_high=41e3, resistance_low=52e3, on_resistance_high=4.1e3,
                            on_resistance_low=5.2e3, ratio=10.0, criterion=0.1),
    )


SLEEP = Corner("sky130A", "sleep", "tt", 1.2, -40.0)


def parsed_cell(text: str):
    return parse_liberty(text).get_groups("cell")[0]


def z_timing(text: str):
    z = parsed_cell(text).get_group("pin", "Z")
    return {(str(arc["timing_type"]), arc["when"].value if arc["when"] else None): arc
            for arc in z.get_groups("timing")}


def floats(group, key: str) -> list[float]:
    return [float(x) for x in group.get_array(key).flatten()]


# Tools

def run_sta(path: Path, library: str, cells: list[str], tmp_path: Path) -> None:
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    script = tmp_path / f"read_{path.stem}.tcl"
    lines = [f"read_liberty {{{path}}}"]
    for cell in cells:
        lines.append(f'if {{[llength [get_lib_cells -quiet {library}/{cell}]] != 1}} {{ error "no cell {cell}" }}')
    lines.append('puts "liberty read complete"')
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "liberty read complete" in log, log
    assert not re.search(r"^\s*(Warning|Error)", log, re.M), log


def run_yosys(path: Path, cells: int) -> None:
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "ERROR" not in log, log
    assert f"Imported {cells} cell types from liberty file." in log, log


@pytest.mark.parametrize("rendering, bound", [("total", "late"), ("external", "late"), ("total", "early")])
@pytest.mark.parametrize("kit", ["hand-built", "sky130A", "ihp-sg13g2"])
def test_sta_and_yosys_read_library(tmp_path, rendering, bound, kit):
    units = header() if kit == "hand-built" else kit_header(kit)
    path = tmp_path / f"{rendering}.{bound}.lib"
    path.write_text(render_library([ebufn()], units, SLEEP, "mebus_test", rendering, bound))
    run_sta(path, "mebus_test", ["mebus_ebufn"], tmp_path)
    run_yosys(path, 1)


# Units

def test_unit_conversion_ns_pf():
    text = render_cell(ebufn(), header())
    cell = parsed_cell("library (x) {\n" + text + "}\n")
    assert re.search(r'pin \("A"\) \{\n\s+direction : input;\n\s+capacitance : 0\.0025;', text)
    rise = next(arc for arc in cell.get_group("pin", "Z").get_groups("timing")
                if str(arc["timing_type"]) == "combinational").get_group("cell_rise")
    assert rise["values"][0].value.split(",")[0] == "0.1"
    assert floats(rise, "index_1") == [0.01, 0.1, 1.0]


def test_unit_conversion_ps_ff():
    text = render_cell(ebufn(), header(time=("ps", 1e-12), capacitance=("ff", 1e-15)))
    assert re.search(r'pin \("A"\) \{\n\s+direction : input;\n\s+capacitance : 2\.5;', text)
    assert 'values ("100, ' in text
    assert 'index_1 ("10, 100, 1000");' in text


def test_library_header_and_corner():
    text = render_library([ebufn()], header(), SLEEP, "mebus_test")
    assert text.startswith("/* Generated by mebus for sky130A corner sleep")
    assert "Do not edit" in text.splitlines()[0]
    library = parse_liberty(text)
    assert library["time_unit"].value == "1ns"
    assert library["capacitive_load_unit"] == [1, "pf"]
    assert library["nom_voltage"] == 1.2
    assert library["nom_temperature"] == -40
    conditions = library.get_group("operating_conditions")
    assert (conditions["voltage"], conditions["temperature"]) == (1.2, -40)
    voltages = {str(v[0]): v[1] for v in library.get_attributes("voltage_map")}
    assert voltages == {"VPWR": 1.2, "VGND": 0, "VPB": 1.2, "VNB": 0}
    assert library["slew_lower_threshold_pct_rise"] == 20
    assert library.get_groups("cell")[0]["cell_leakage_power"] == pytest.approx(3.075e-3)


# Load index

def test_total_rendering_adds_pin_capacitance_per_edge():
    arcs = z_timing(render_cell(ebufn(), header()).join(["library (x) {\n", "}\n"]))
    rise_index = [(load + RISE_CAP) * 1e12 for load in LOAD]
    fall_index = [(load + FALL_CAP) * 1e12 for load in LOAD]
    combinational = arcs[("combinational", None)]
    for name, expected in (("cell_rise", rise_index), ("rise_transition", rise_index),
                           ("cell_fall", fall_index), ("fall_transition", fall_index)):
        assert floats(combinational.get_group(name), "index_2") == pytest.approx(expected), name
    assert floats(arcs[("three_state_disable", "A")].get_group("cell_fall"), "index_2") == pytest.approx(fall_index)
    assert floats(arcs[("three_state_disable", "!A")].get_group("cell_rise"), "index_2") == pytest.approx(rise_index)

    z = parsed_cell(render_cell(ebufn(), header()).join(["library (x) {\n", "}\n"])).get_group("pin", "Z")
    power = z.get_groups("internal_power")[0]
    assert floats(power.get_group("rise_power"), "index_2") == pytest.approx(rise_index)
    assert floats(power.get_group("fall_power"), "index_2") == pytest.approx(fall_index)
    assert z["max_capacitance"] == pytest.approx(0.08)


def test_external_rendering_keeps_index():
    text = render_cell(ebufn(), header(), "external").join(["library (x) {\n", "}\n"])
    external = [load * 1e12 for load in LOAD]
    for arc in z_timing(text).values():
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            for group in arc.get_groups(name):
                if group.args[0] != "scalar":
                    assert floats(group, "index_2") == pytest.approx(external)
    z = parsed_cell(text).get_group("pin", "Z")
    assert z["max_capacitance"] == pytest.approx(0.08 - 0.0026)


def test_values_follow_slew_rows_and_load_columns():
    arcs = z_timing(render_cell(ebufn(), header()).join(["library (x) {\n", "}\n"]))
    fall = arcs[("combinational", None)].get_group("cell_fall").get_array("values")
    assert fall[0][1] == pytest.approx(0.096)
    assert fall[1][0] == pytest.approx(0.105)


# Disable arcs

def test_disable_definition_recorded():
    text = render_library([ebufn()], header(), SLEEP, "mebus_test")
    library = parse_liberty(text)
    assert {(d.attribute_name, d.group_name, d.attribute_type) for d in library.defines} == {
        ("mebus_disable_resistance_ratio", "library", "float"),
        ("mebus_disable_criterion", "library", "float"),
        ("mebus_disable_pull_resistance", "timing", "float"),
    } | ENABLE_DEFINES
    assert library["mebus_disable_resistance_ratio"] == 10
    assert library["mebus_disable_criterion"] == 0.1
    assert "of 10 times the cell's own on-resistance" in text
    assert "last crosses the level 10% of VDD away" in text

    arcs = z_timing(text)
    was_high = arcs[("three_state_disable", "A")]
    was_low = arcs[("three_state_disable", "!A")]
    assert was_high["mebus_disable_pull_resistance"] == 41
    assert was_low["mebus_disable_pull_resistance"] == 52
    assert float(was_high.get_group("cell_fall").get_array("values")[2][0]) == -0.005
    assert float(was_low.get_group("cell_rise").get_array("values")[2][0]) == -0.007
    assert not was_high.get_groups("cell_rise") and not was_low.get_groups("cell_fall")
    assert was_high.get_group("fall_transition").args == ["scalar"]
    assert not was_high.get_groups("rise_transition")
    assert arcs[("three_state_enable", "A")]["timing_sense"] == "negative_unate"
    assert was_high["timing_sense"] == "positive_unate"


def test_disable_arc_with_transition_raises():
    cell = ebufn()
    cell.pins[2].timing[3].fall_transition = table(1)
    with pytest.raises(ValueError, match="transition"):
        render_cell(cell, header())


def test_disable_arc_with_both_edges_raises():
    cell = ebufn()
    cell.pins[2].timing[3].cell_rise = table(1)
    with pytest.raises(ValueError, match="exactly one"):
        render_cell(cell, header())


def test_disable_arc_without_load_raises():
    cell = replace(ebufn(), disable=None)
    with pytest.raises(ValueError, match="disable load"):
        render_cell(cell, header())


def test_cells_with_different_disable_loads_raise():
    other = ebufn("mebus_other")
    other.disable = replace(other.disable, criterion=0.2)
    with pytest.raises(ValueError, match="disagree"):
        render_library([ebufn(), other], header(), SLEEP, "mebus_test")


# Late and early renderings

ENABLE_DEFINES = {(name, group, "string") for name in ("mebus_rendering", "mebus_enable_start", "mebus_enable_release")
                  for group in ("library", "timing")}
BOUND_VALUES = {"late": {"mebus_rendering": "late", "mebus_enable_start": "larger", "mebus_enable_release": "ramp_start"},
                "early": {"mebus_rendering": "early", "mebus_enable_start": "smaller",
                          "mebus_enable_release": "ramp_start"}}


def enable_arcs(cell: Cell) -> list[Timing]:
    return [arc for arc in cell.pin("Z").timing if arc.timing_type == "three_state_enable"]


def test_early_rendering_swaps_exactly_the_enable_tables():
    late = render_library([ebufn()], header(), SLEEP, "mebus_test", "total", "late")
    early = render_library([ebufn()], header(), SLEEP, "mebus_test", "total", "early")

    # The late rendering of a cell that carries the early tables as its late ones, relabelled,
    # must be the early rendering line for line.
    moved = ebufn()
    for arc in enable_arcs(moved):
        for name, table in arc.early.items():
            setattr(arc, name, table)
    expected = render_library([moved], header(), SLEEP, "mebus_test", "total", "late")
    for old, new in (('"late"', '"early"'), ('"larger"', '"smaller"'), ("/* late: larger", "/* early: smaller"),
                     ("This is the late rendering", "This is the early rendering"),
                     ("take the larger delay and the larger", "take the smaller delay and the smaller")):
        assert old in expected
        expected = expected.replace(old, new)
    assert early == expected

    late_arcs, early_arcs = z_timing(late), z_timing(early)
    assert late_arcs.keys() == early_arcs.keys()
    for key, arc in late_arcs.items():
        if key[0] == "three_state_enable":
            source = next(item for item in enable_arcs(ebufn()) if item.when == key[1])
            for name, table in source.early.items():
                assert floats(early_arcs[key].get_group(name), "values") == pytest.approx(
                    [value * 1e9 for row in table.values for value in row])
                assert floats(arc.get_group(name), "values") != floats(early_arcs[key].get_group(name), "values")
        else:
            assert str(arc) == str(early_arcs[key])
    for name in ("A", "TE_B"):
        assert str(parsed_cell(late).get_group("pin", name)) == str(parsed_cell(early).get_group("pin", name))


@pytest.mark.parametrize("rendering, bound", [("total", "late"), ("external", "late"), ("total", "early")])
def test_bound_attributes_in_header_and_enable_groups(rendering, bound):
    text = render_library([ebufn()], header(), SLEEP, "mebus_test", rendering, bound)
    library = parse_liberty(text)
    assert ENABLE_DEFINES <= {(d.attribute_name, d.group_name, d.attribute_type) for d in library.defines}
    for name, value in BOUND_VALUES[bound].items():
        assert library[name].value == value
    pick = "larger" if bound == "late" else "smaller"
    assert f"This is the {bound} rendering. Its enable tables take the {pick} delay" in text
    assert "read_liberty -max" in text and "read_liberty -min" in text
    assert "The hold is released when" in text and "break-before-make" in text
    assert ("indexed by total net capacitance" in text) == (rendering == "total")

    for (kind, when), arc in z_timing(text).items():
        if kind == "three_state_enable":
            assert {name: arc[name].value for name in BOUND_VALUES[bound]} == BOUND_VALUES[bound]
        else:
            assert all(arc[name] is None for name in BOUND_VALUES[bound]), (kind, when)
    assert text.count(f"/* {bound}: {pick} delay and slew of the DC start and the driven history, "
                      f"hold released at the ramp start */") == 2


@pytest.mark.parametrize("change", ["one table", "no early tables", "extra table"])
def test_enable_arc_without_its_early_tables_fails(change):
    cell = ebufn()
    arc = enable_arcs(cell)[0]
    if change == "one table":
        del arc.early["rise_transition"]
    elif change == "no early tables":
        arc.early = None
    else:
        arc.early["cell_fall"] = table(1)
    render_cell(cell, header(), "total", "late")
    with pytest.raises(ValueError, match="mebus_ebufn pin Z arc from TE_B .three_state_enable, when A."):
        render_cell(cell, header(), "total", "early")


def test_early_tables_on_another_arc_fail():
    cell = ebufn()
    cell.pin("Z").timing[0].early = {"cell_rise": table(1)}
    with pytest.raises(ValueError, match="only a three_state_enable arc carries early tables"):
        render_cell(cell, header())


def test_unknown_bound_raises():
    with pytest.raises(ValueError, match="bound"):
        render_cell(ebufn(), header(), "total", "nokit")


class FileKit:
    """A kit whose corner and shipped Liberty are files written here."""

    name = "toykit"

    def __init__(self, liberty: Path):
        self.liberty = liberty

    def corner(self, name):
        return replace(SLEEP, kit=self.name, name=name)

    def nearest_liberty(self, corner):
        return self.liberty


def test_write_cells_writes_three_files(tmp_path):
    kit_liberty = tmp_path / "kit.lib"
    kit_liberty.write_text(render_library([ebufn("kit_cell")], header(), SLEEP, "kit"))
    out = tmp_path / "lib"
    for name in ("mebus_ebufn", "mebus_einvp"):
        save_cell(ebufn(name), out / f"{name}.json")
    written = write_cells(FileKit(kit_liberty), "sleep", ["mebus_ebufn", "mebus_einvp"], out)
    assert sorted(path.name for path in written) == sorted(
        f"{name}{suffix}" for name in ("mebus_ebufn", "mebus_einvp") for suffix in (".lib", ".external.lib", ".early.lib"))
    for suffix, library_name, bound in ((".lib", "mebus_toykit_sleep", "late"),
                                        (".external.lib", "mebus_toykit_sleep", "late"),
                                        (".early.lib", "mebus_toykit_sleep.early", "early")):
        library = parse_liberty((out / f"mebus_ebufn{suffix}").read_text())
        assert library.args == [library_name]
        assert library["mebus_rendering"].value == bound


def test_write_cells_writes_nothing_when_an_early_table_is_missing(tmp_path):
    kit_liberty = tmp_path / "kit.lib"
    kit_liberty.write_text(render_library([ebufn("kit_cell")], header(), SLEEP, "kit"))
    out = tmp_path / "lib"
    save_cell(ebufn("mebus_ebufn"), out / "mebus_ebufn.json")
    broken = ebufn("mebus_einvp")
    enable_arcs(broken)[1].early.pop("cell_fall")
    save_cell(broken, out / "mebus_einvp.json")
    with pytest.raises(ValueError, match="mebus_einvp pin Z arc from TE_B"):
        write_cells(FileKit(kit_liberty), "sleep", ["mebus_ebufn", "mebus_einvp"], out)
    assert sorted(path.name for path in out.iterdir()) == ["mebus_ebufn.json", "mebus_einvp.json"]


def test_merged_pair_reads_in_sta_without_warning(tmp_path):
    paths = {"late": [], "early": []}
    for name in ("mebus_ebufn", "mebus_einvp"):
        for bound, suffix in (("late", ".lib"), ("early", ".early.lib")):
            path = tmp_path / f"{name}{suffix}"
            path.write_text(render_library([ebufn(name)], header(), SLEEP, "mebus_test", "total", bound))
            paths[bound].append(path)
    merged = {}
    for bound, suffix in (("late", ".lib"), ("early", ".early.lib")):
        merged[bound] = tmp_path / f"mebus_sky130A_sleep{suffix}"
        result = subprocess.run([sys.executable, "-m", "mebus.liberty.merge", str(merged[bound]),
                                 *map(str, paths[bound])], cwd=REPO, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
    assert parse_liberty(merged["early"].read_text()).args == ["mebus_sky130A_sleep.early"]

    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("sta is not on PATH")
    script = tmp_path / "pair.tcl"
    script.write_text(f"read_liberty -max {{{merged['late']}}}\n"
                      f"read_liberty -min {{{merged['early']}}}\n"
                      'if {[llength [get_libs *]] != 2} { error "not two libraries" }\n'
                      'puts "pair read complete"\n')
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "pair read complete" in log, log
    assert not re.search(r"^\s*(Warning|Error)", log, re.M), log


# Garbled input

def test_ragged_table_raises():
    cell = ebufn()
    cell.pins[2].timing[0].cell_rise.values[1].pop()
    with pytest.raises(ValueError, match="do not match"):
        render_cell(cell, header())


def test_non_finite_value_raises():
    cell = ebufn()
    cell.pins[2].timing[1].cell_rise.values[2][2] = math.nan
    with pytest.raises(ValueError, match="nan"):
        render_cell(cell, header())


def test_input_pin_power_has_one_axis():
    pin = parsed_cell(render_cell(ebufn(), header()).join(["library (x) {\n", "}\n"])).get_group("pin", "A")
    rise = pin.get_group("internal_power").get_group("rise_power")
    assert rise.args == ["mebus_power_3"]
    assert "index_2" not in rise
    assert floats(rise, "values") == pytest.approx([0.003, 0.013, 0.023])


def test_unknown_rendering_raises():
    with pytest.raises(ValueError, match="rendering"):
        render_cell(ebufn(), header(), "nokit")


def test_cell_without_leakage_raises():
    with pytest.raises(ValueError, match="leakage"):
        render_cell(replace(ebufn(), leakage=[]), header())


def test_scalar_table_uses_scalar_template():
    cell = ebufn()
    cell.pins[2].timing[0].rise_transition = Table([10e-12], [1e-15], [[42e-12]])
    text = render_cell(cell, header())
    assert 'rise_transition (scalar) {\n          values ("0.042");' in text


# Merge

def write_library(tmp_path: Path, cells: list[Cell], corner: Corner = SLEEP, name: str = "one") -> Path:
    path = tmp_path / f"{name}.lib"
    path.write_text(render_library(cells, header(), corner, name))
    return path


def test_merge_two_cells(tmp_path):
    first = write_library(tmp_path, [ebufn("mebus_ebufn")], name="first")
    second = write_library(tmp_path, [ebufn("mebus_einvp", slew=SLEW[:2], load=LOAD + [90e-15])], name="second")
    out = tmp_path / "mebus_sky130A_sleep.lib"
    result = subprocess.run([sys.executable, "-m", "mebus.liberty.merge", str(out), str(first), str(second)],
                            cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr

    text = out.read_text()
    library = parse_liberty(text)
    assert library.args == ["mebus_sky130A_sleep"]
    assert [cell.args[0] for cell in library.get_groups("cell")] == ["mebus_ebufn", "mebus_einvp"]
    assert {group.args[0] for group in library.get_groups("lu_table_template")} == {"mebus_delay_3x3", "mebus_delay_2x4"}
    assert len(library.defines) == 9
    run_sta(out, "mebus_sky130A_sleep", ["mebus_ebufn", "mebus_einvp"], tmp_path)
    run_yosys(out, 2)


def test_merge_header_mismatch_fails(tmp_path):
    first = write_library(tmp_path, [ebufn("mebus_ebufn")], name="first")
    other = replace(SLEEP, vdd=1.3)
    second = write_library(tmp_path, [ebufn("mebus_einvp")], corner=other, name="second")
    with pytest.raises(LibertyError, match="header differs"):
        merge_libraries([first, second], "merged")

    out = tmp_path / "merged.lib"
    result = subprocess.run([sys.executable, "-m", "mebus.liberty.merge", str(out), str(first), str(second)],
                            cwd=REPO, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "header differs" in result.stderr
    assert not out.exists()


def test_merge_duplicate_cell_fails(tmp_path):
    first = write_library(tmp_path, [ebufn("mebus_ebufn")], name="first")
    second = write_library(tmp_path, [ebufn("mebus_ebufn")], name="second")
    with pytest.raises(LibertyError, match="also in an earlier file"):
        merge_libraries([first, second], "merged")


def test_merge_unbalanced_input_fails(tmp_path):
    first = write_library(tmp_path, [ebufn("mebus_ebufn")], name="first")
    second = tmp_path / "second.lib"
    second.write_text(write_library(tmp_path, [ebufn("mebus_einvp")], name="draft").read_text()[:-3])
    with pytest.raises(LibertyError, match="second.lib"):
        merge_libraries([first, second], "merged")


# Arcs left out

def test_left_out_arc_is_dropped_and_named():
    from mebus.liberty.writer import leave_out
    cell = ebufn()
    dropped = leave_out(cell, {"en_rise"})
    assert dropped == ["three_state_enable TE_B to Z rise (when A)"]
    cell.left_out = dropped
    text = render_cell(cell, header()).join(["library (x) {\n", "}\n"])
    arcs = z_timing(text)
    assert ("three_state_enable", "A") not in arcs
    assert ("three_state_enable", "!A") in arcs and ("three_state_disable", "A") in arcs
    assert "left out: three_state_enable TE_B to Z rise (when A)" in text


@pytest.mark.parametrize("kind", ["comb_rise", "nokind"])
def test_leaving_out_an_unknown_or_combinational_kind_fails(kind):
    from mebus.liberty.writer import leave_out
    with pytest.raises(ValueError, match="cannot leave out"):
        leave_out(ebufn(), {kind})


def test_leaving_out_an_arc_twice_fails():
    from mebus.liberty.writer import leave_out
    cell = ebufn()
    leave_out(cell, {"dis_low"})
    with pytest.raises(ValueError, match="0 three_state_disable arcs"):
        leave_out(cell, {"dis_low"})


# Limits of the committed samples

@pytest.mark.parametrize("corner", ["tt", "sleep", "sense"])
def test_committed_limits_come_from_our_own_index(corner):
    """max_transition is the largest slew of the corner's own index, never a kit figure, and
    max_capacitance lies on the load index."""
    from mebus.liberty.header import read_cell
    path = REPO / "lib" / "sky130A" / corner / f"mebus_sky130A_{corner}.lib"
    text = path.read_text()
    for name in re.findall(r'^\s*cell\s*\(\s*"([\w]+)"', text, re.MULTILINE):
        pin = read_cell(path, name).pins["Z"]
        slews = [value for arc in pin.timing for table in (arc.cell_rise, arc.cell_fall, arc.rise_transition,
                                                             arc.fall_transition)
                 if table is not None and len(table.index_1_si) > 1 for value in table.index_1_si]
        loads = [value for arc in pin.timing for table in (arc.rise_transition, arc.fall_transition)
                 if table is not None for value in table.index_2_si]
        assert pin.max_transition == pytest.approx(max(slews), rel=1e-6), name
        assert min(loads) <= pin.max_capacitance <= max(loads) * (1 + 1e-6), name
