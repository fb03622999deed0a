import re
from pathlib import Path

import pytest

from mebus import cli
from mebus.wire import report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUS3 = CASES / "bus3.spef"
IHP_BUS3 = CASES / "ihp_bus3.spef"
DRIVER = "sky130_fd_sc_hd__ebufn_8"
EINVP = "sky130_fd_sc_hd__einvp_2"
EBUFN = "sky130_fd_sc_hd__ebufn_1"

HEADER = """library ("tiny") {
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
"""


def write_liberty(path: Path, cells: dict[str, dict[str, float]]) -> Path:
    """Bare cells with one capacitance (pF) per pin."""
    text = HEADER
    for cell, pins in cells.items():
        text += f'  cell ("{cell}") {{\n    area : 1;\n'
        for pin, capacitance in pins.items():
            text += f'    pin ("{pin}") {{\n      capacitance : {capacitance};\n    }}\n'
        text += "  }\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + "}\n")
    return path


def net(*words) -> list[str]:
    return ["net", *map(str, words)]


@pytest.fixture
def build(tmp_path, monkeypatch):
    """An empty build/lib in tmp_path; get_kit reads only the limits file here, so any folder does as PDK_ROOT."""
    folder = tmp_path / "lib"
    folder.mkdir()
    monkeypatch.setattr(report, "BUILD", folder)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return folder


def loads_line(out: str) -> float:
    return float(re.search(r"sink pin loads: (\S+) fF", out).group(1))


def cells_read(out: str) -> dict[str, str]:
    line = next(line for line in out.splitlines() if line.startswith("cells read: "))
    return dict(item.split(" -> ") for item in line.removeprefix("cells read: ").split(", "))


# slew

@pytest.mark.parametrize("words, reason", [
    (["--slew", "100"], "has no unit"),
    (["--slew", "100s"], "ps or ns"),
    (["--slew", "-fast"], "cannot read slew"),
    (["--slew", "-100ps"], "not positive"),
    (["--slew=-100ps"], "not positive"),
    (["--slew", "-0.1ns"], "not positive"),
])
def test_a_slew_without_unit_or_below_zero_is_refused(words, reason, capsys):
    assert cli.main(net(BUS3, "--net", "bus0", "--driver", DRIVER, *words)) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("mebus net: ") and reason in captured.err


# help

def test_every_net_option_has_help_with_its_default(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["net", "--help"])
    assert stop.value.code == 0
    text = capsys.readouterr().out
    options = text.split("options:")[1]
    helps = {}
    for block in re.split(r"\n  (?=-)", options.strip("\n")):
        words = block.split()
        helps[words[0]] = " ".join(words[1:])
    for option in ("--net", "--from", "--driver", "--slew", "--corner", "--library", "--kit"):
        assert "(default:" in helps[option], option
    assert "sky130A" in helps["--kit"] and "ihp-sg13g2" in helps["--kit"]
    assert all(corner in helps["--corner"] for corner in ("tt", "sleep", "sense"))
    assert "signoff/*.limits.toml" in helps["--corner"]
    assert "ps or ns" in helps["--slew"] and "not timed yet" in helps["--slew"]


# libraries

def test_corner_reads_each_cells_own_file_without_the_merged_library(build, capsys):
    folder = build / "sky130A" / "tt"
    einvp = write_liberty(folder / f"{EINVP}.lib", {EINVP: {"Z": 0.004}})
    ebufn = write_liberty(folder / f"{EBUFN}.lib", {EBUFN: {"A": 0.002}})
    assert cli.main(net(BUS3, "--net", "bus0", "--driver", DRIVER, "--corner", "tt")) == 0
    out = capsys.readouterr().out
    assert cells_read(out) == {EINVP: str(einvp), EBUFN: str(ebufn)}
    assert loads_line(out) == pytest.approx(3 * 4.0 + 3 * 2.0)


def test_corner_reads_the_merged_library_first(build, capsys):
    folder = build / "sky130A" / "tt"
    write_liberty(folder / f"{EINVP}.lib", {EINVP: {"Z": 0.004}})
    write_liberty(folder / f"{EBUFN}.lib", {EBUFN: {"A": 0.002}})
    merged = write_liberty(folder / "mebus_sky130A_tt.lib", {EINVP: {"Z": 0.005}, EBUFN: {"A": 0.003}})
    assert cli.main(net(BUS3, "--net", "bus0", "--driver", DRIVER, "--corner", "tt")) == 0
    out = capsys.readouterr().out
    assert cells_read(out) == {EINVP: str(merged), EBUFN: str(merged)}
    assert loads_line(out) == pytest.approx(3 * 5.0 + 3 * 3.0)


def test_a_cell_missing_from_the_merged_library_comes_from_its_own_file(build, capsys):
    folder = build / "sky130A" / "tt"
    merged = write_liberty(folder / "mebus_sky130A_tt.lib", {EINVP: {"Z": 0.005}})
    ebufn = write_liberty(folder / f"{EBUFN}.lib", {EBUFN: {"A": 0.002}})
    assert cli.main(net(BUS3, "--net", "bus0", "--driver", DRIVER, "--corner", "tt")) == 0
    assert cells_read(capsys.readouterr().out) == {EINVP: str(merged), EBUFN: str(ebufn)}


def test_a_cell_in_no_file_names_the_files_tried_and_the_commands(build, capsys):
    folder = build / "sky130A" / "tt"
    write_liberty(folder / f"{EINVP}.lib", {EINVP: {"Z": 0.004}})
    assert cli.main(net(BUS3, "--net", "bus0", "--driver", DRIVER, "--corner", "tt")) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    err = captured.err
    assert err.startswith("mebus net: ") and f"cell {EBUFN}" in err
    assert f"{folder / 'mebus_sky130A_tt.lib'} (missing)" in err and f"{folder / (EBUFN + '.lib')} (missing)" in err
    assert f"mebus char --kit sky130A --corner tt --cells {EBUFN}" in err and "mebus liberty" in err


def test_a_garbled_cell_file_fails_and_is_not_passed_over(build, capsys):
    folder = build / "sky130A" / "tt"
    write_liberty(folder / f"{EINVP}.lib", {EINVP: {"Z": 0.004}})
    (folder / f"{EBUFN}.lib").write_text(HEADER + f'  cell ("{EBUFN}") {{\n    area : 1;\n')
    assert cli.main(net(BUS3, "--net", "bus0", "--driver", DRIVER, "--corner", "tt")) == 2
    err = capsys.readouterr().err
    assert err.startswith("mebus net: ") and f"{EBUFN}.lib" in err and "unbalanced braces" in err


def test_library_option_reads_one_file_without_corner_or_kit(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    library = write_liberty(tmp_path / "mine.lib", {EINVP: {"Z": 0.004}, EBUFN: {"A": 0.002}})
    assert cli.main(net(BUS3, "--net", "bus0", "--driver", DRIVER, "--library", library)) == 0
    out = capsys.readouterr().out
    assert cells_read(out) == {EINVP: str(library), EBUFN: str(library)}
    assert loads_line(out) == pytest.approx(18.0)


def test_library_option_fails_on_a_missing_file_or_cell(tmp_path, capsys):
    assert cli.main(net(BUS3, "--net", "bus0", "--driver", DRIVER, "--library", tmp_path / "none.lib")) == 2
    assert f"mebus net: {tmp_path / 'none.lib'} is missing" in capsys.readouterr().err

    library = write_liberty(tmp_path / "mine.lib", {EINVP: {"Z": 0.004}})
    assert cli.main(net(BUS3, "--net", "bus0", "--driver", DRIVER, "--library", library)) == 2
    err = capsys.readouterr().err
    assert f"cell {EBUFN}" in err and f"{library} (no cell {EBUFN})" in err


# kit

def test_kit_follows_from_the_cell_names(build, capsys):
    folder = build / "ihp-sg13g2" / "tt"
    write_liberty(folder / "sg13g2_einvn_2.lib", {"sg13g2_einvn_2": {"Z": 0.003}})
    write_liberty(folder / "sg13g2_ebufn_2.lib", {"sg13g2_ebufn_2": {"A": 0.002}})
    assert cli.main(net(IHP_BUS3, "--net", "bus0", "--driver", "sg13g2_ebufn_2", "--corner", "tt")) == 0
    out = capsys.readouterr().out
    assert set(cells_read(out).values()) == {str(folder / "sg13g2_einvn_2.lib"), str(folder / "sg13g2_ebufn_2.lib")}


def test_an_explicit_kit_wins(build, capsys):
    write_liberty(build / "ihp-sg13g2" / "tt" / "sg13g2_einvn_2.lib", {"sg13g2_einvn_2": {"Z": 0.003}})
    assert cli.main(net(IHP_BUS3, "--net", "bus0", "--driver", "sg13g2_ebufn_2", "--corner", "tt",
                        "--kit", "sky130A")) == 2
    assert f"{build / 'sky130A' / 'tt' / 'sg13g2_einvn_2.lib'} (missing)" in capsys.readouterr().err


def test_mixed_or_unknown_cells_ask_for_kit(build, tmp_path, capsys):
    assert cli.main(net(IHP_BUS3, "--net", "bus0", "--driver", DRIVER, "--corner", "tt")) == 2
    err = capsys.readouterr().err
    assert err.startswith("mebus: ") and "--kit" in err and "sky130A" in err and "ihp-sg13g2" in err

    unknown = tmp_path / "nokit.spef"
    unknown.write_text(BUS3.read_text().replace("sky130_fd_sc_hd__", "nokit_"))
    assert cli.main(net(unknown, "--net", "bus0", "--driver", "nokit_ebufn_8", "--corner", "tt")) == 2
    err = capsys.readouterr().err
    assert err.startswith("mebus: ") and "nokit_" in err and "--kit" in err


def test_an_unknown_corner_is_refused_before_anything_else(build, tmp_path, capsys):
    assert cli.main(net(IHP_BUS3, "--driver", "sg13g2_ebufn_2", "--corner", "ff")) == 2
    assert "mebus: ihp-sg13g2 has no corner 'ff'" in capsys.readouterr().err

    assert cli.main(net(tmp_path / "none.spef", "--kit", "sky130A", "--corner", "ff", "--slew", "fast")) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("mebus: sky130A has no corner 'ff'")
