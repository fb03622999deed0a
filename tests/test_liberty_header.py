import os
from pathlib import Path

import pytest

from mebus.liberty.header import LibertyError, read_cell, read_header

SKY130_TT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
SG13G2_TYP = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_file(relative: str) -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        pytest.fail(f"kit Liberty file missing: $PDK_ROOT/{relative}")
    return path


@pytest.fixture(scope="module")
def sky130():
    return kit_file(SKY130_TT)


@pytest.fixture(scope="module")
def ebufn_1(sky130):
    return read_cell(sky130, "sky130_fd_sc_hd__ebufn_1")


# sky130 header

def test_sky130_units(sky130):
    header = read_header(sky130)
    assert header.library_name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.time_unit.text == "1ns"
    assert header.time_unit.scale == pytest.approx(1e-9)
    assert header.capacitive_load_unit.symbol == "pf"
    assert header.capacitive_load_unit.scale == pytest.approx(1e-12)
    assert header.leakage_power_unit.scale == pytest.approx(1e-9)
    assert header.voltage_unit.scale == pytest.approx(1.0)
    assert header.current_unit.scale == pytest.approx(1e-3)
    assert header.pulling_resistance_unit.scale == pytest.approx(1e3)
    assert header.default_max_transition == pytest.approx(1.5e-9)
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.8, 25.0)


def test_sky130_thresholds(sky130):
    header = read_header(sky130)
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80
    assert header.slew_derate_from_library == 1.0


def test_energy_scale_matches_signoff_figure(sky130, ebufn_1):
    # signoff gives 12.96 fJ for pin A rise_power plus fall_power at 10 ps
    header = read_header(sky130)
    assert header.energy_scale == pytest.approx(1e-12)
    power = ebufn_1.pins["A"].internal_power[0]
    assert power.rise_power.index_1_si[0] == pytest.approx(10e-12)
    total = power.rise_power.values_si[0][0] + power.fall_power.values_si[0][0]
    assert total == pytest.approx(12.96e-15, abs=0.01e-15)


# sky130 cell

def test_ebufn_1_output_pin(ebufn_1):
    z = ebufn_1.pins["Z"]
    assert ebufn_1.area == pytest.approx(10.0096)
    assert z.direction == "output"
    assert z.capacitance == pytest.approx(2.26e-15)
    assert z.function == "(A)"
    assert z.three_state == "(TE_B)"
    assert z.max_capacitance == pytest.approx(0.075999e-12)


def test_ebufn_1_tables(ebufn_1):
    arcs = {(arc.related_pin, arc.timing_type): arc for arc in ebufn_1.pins["Z"].timing}
    assert set(arcs) == {("A", "combinational"), ("TE_B", "three_state_enable"), ("TE_B", "three_state_disable")}
    assert arcs[("TE_B", "three_state_enable")].timing_sense == "negative_unate"

    rise = arcs[("A", "combinational")].cell_rise
    assert rise.index_2[0] == pytest.approx(0.0027599)
    assert rise.index_2_si[0] == pytest.approx(2.7599e-15)
    assert rise.index_1_si[-1] == pytest.approx(1.5e-9)
    assert len(rise.values) == 7 and all(len(row) == 7 for row in rise.values)
    assert rise.values[0][1] == pytest.approx(0.1010643)
    assert rise.values[1][0] == pytest.approx(0.0956039)
    assert rise.values_si[6][6] == pytest.approx(1.3240560e-9)

    disable = arcs[("TE_B", "three_state_disable")]
    assert disable.cell_fall.values_si[6][0] == pytest.approx(-58.5692e-12)
    assert disable.rise_transition.template == "scalar"
    assert disable.rise_transition.values == [[0.0]]

    power = ebufn_1.pins["Z"].internal_power
    assert {(group.related_pin, group.when) for group in power} == {("A", None), ("TE_B", "A"), ("TE_B", "!A")}
    assert power[0].rise_power.index_2_si[0] == pytest.approx(0.5e-15)


def test_unknown_cell_names_cell_and_file(sky130):
    with pytest.raises(KeyError) as caught:
        read_cell(sky130, "nokit_ebufn_1")
    assert "nokit_ebufn_1" in str(caught.value)
    assert str(sky130) in str(caught.value)


# IHP SG13G2

def test_sg13g2_units_and_edge_indices():
    path = kit_file(SG13G2_TYP)
    header = read_header(path)
    assert header.leakage_power_unit.scale == pytest.approx(1e-12)
    assert header.current_unit.scale == pytest.approx(1e-6)
    assert header.nom_voltage == 1.2

    z = read_cell(path, "sg13g2_ebufn_2").pins["Z"]
    assert z.rise_capacitance == pytest.approx(4.4993e-15)
    assert z.fall_capacitance == pytest.approx(7.40361e-15)
    data = next(arc for arc in z.timing if arc.related_pin == "A")
    assert data.cell_rise.index_2_si[0] == pytest.approx(1e-15 + 4.4993e-15)
    assert data.cell_fall.index_2_si[0] == pytest.approx(1e-15 + 7.40361e-15)


# Garbled input

HEADER = """library (tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
"""

CELL = """  cell (tiny_buf) {
    area : 2.5;
    pin (Y) {
      direction : output;
      capacitance : 0.002;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
  }
}
"""


def write(tmp_path, text: str) -> Path:
    path = tmp_path / "tiny.lib"
    path.write_text(text)
    return path


def test_tiny_file_reads(tmp_path):
    path = write(tmp_path, HEADER + CELL.removesuffix("}\n") + SECOND + "}\n")
    assert read_cell(path, "tiny_inv").area == 1.25
    assert read_header(path).time_unit.scale == pytest.approx(1e-9)
    table = read_cell(path, "tiny_buf").pins["Y"].timing[0].cell_rise
    assert table.values_si == [[pytest.approx(0.1e-9), pytest.approx(0.2e-9)],
                               [pytest.approx(0.3e-9), pytest.approx(0.4e-9)]]
    assert table.index_2_si == [pytest.approx(1e-15), pytest.approx(10e-15)]


@pytest.mark.parametrize("line", ['  time_unit : "1ns";\n', "  capacitive_load_unit (1, pf);\n",
                                  '  leakage_power_unit : "1nW";\n', "  slew_derate_from_library : 1;\n"])
def test_missing_header_entry_raises(tmp_path, line):
    path = write(tmp_path, HEADER.replace(line, "") + CELL)
    with pytest.raises(LibertyError, match="tiny.lib"):
        read_header(path)


def test_unknown_unit_prefix_raises(tmp_path):
    path = write(tmp_path, HEADER.replace('"1ns"', '"1xs"') + CELL)
    with pytest.raises(LibertyError, match="time_unit"):
        read_header(path)


def test_unclosed_cell_raises(tmp_path):
    path = write(tmp_path, HEADER + CELL.replace("    area : 2.5;\n", "    area : 2.5;\n    pin (A) {\n"))
    with pytest.raises(LibertyError, match="unbalanced"):
        read_cell(path, "tiny_buf")


SECOND = """  cell (tiny_inv) {
    area : 1.25;
  }
"""


@pytest.mark.parametrize("damage", [("    area : 2.5;\n", "    area : 2.5;\n    pin (A) {\n"),
                                    ("    area : 2.5;\n", "    area : 2.5;\n    }\n")])
def test_brace_fault_before_another_cell_raises(tmp_path, damage):
    path = write(tmp_path, HEADER + CELL.replace(*damage).removesuffix("}\n") + SECOND + "}\n")
    with pytest.raises(LibertyError, match="unbalanced"):
        read_cell(path, "tiny_buf")


def test_extra_brace_in_last_cell_raises(tmp_path):
    path = write(tmp_path, HEADER + CELL.replace("    area : 2.5;\n", "    area : 2.5;\n    }\n"))
    with pytest.raises(LibertyError, match="unbalanced"):
        read_cell(path, "tiny_buf")


def test_unbalanced_header_raises(tmp_path):
    path = write(tmp_path, HEADER.replace("  nom_process : 1;\n", "  nom_process : 1;\n  }\n") + CELL)
    with pytest.raises(LibertyError, match="unbalanced"):
        read_header(path)


def test_ragged_table_raises(tmp_path):
    path = write(tmp_path, HEADER + CELL.replace('"0.3, 0.4"', '"0.3"'))
    with pytest.raises(LibertyError, match="3 values for a 2x2"):
        read_cell(path, "tiny_buf")


def test_unparsable_cell_raises(tmp_path):
    path = write(tmp_path, HEADER + CELL.replace("area : 2.5;", "area : ( 2.5;"))
    with pytest.raises(LibertyError, match="tiny.lib"):
        read_cell(path, "tiny_buf")


def test_missing_file_raises(tmp_path):
    with pytest.raises(LibertyError, match="nokit.lib"):
        read_header(tmp_path / "nokit.lib")
