"""The net check: OpenSTA's net report, its parser and the comparisons."""

import json
import os
from pathlib import Path

import pytest

from mebus.check import nets
from mebus.check.heldout import CheckError
from mebus.wire.moments import elmore
from mebus.wire.spef import parse_spef

FF = 1e-15
KIT_LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# Net line: driver pin, 100 ohm, node of 10 fF, 1000 ohm, node of 20 fF, 10 ohm, load pin.
# Net bus: two tri-state drivers and a receiver around one node of 5 fF.
SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "tiny"
*DATE ""
*VENDOR "Mebus"
*PROGRAM "tests/test_nets.py"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET line 30
*CONN
*I u_drv:Z O *D sky130_fd_sc_hd__ebufn_1
*I u_rx:A I *D sky130_fd_sc_hd__buf_1
*CAP
1 line:1 10
2 line:2 20
*RES
1 u_drv:Z line:1 100
2 line:1 line:2 1000
3 line:2 u_rx:A 10
*END

*D_NET bus 5
*CONN
*I u_tx0:Z O *D sky130_fd_sc_hd__ebufn_1
*I u_tx1:Z O *D sky130_fd_sc_hd__ebufn_1
*I u_rx1:A I *D sky130_fd_sc_hd__buf_1
*CAP
1 bus:1 5
*RES
1 u_tx0:Z bus:1 50
2 bus:1 u_tx1:Z 20
3 bus:1 u_rx1:A 30
*END
"""

VERILOG = """module tiny (a, te_b, a0, te0_b, a1, te1_b, y, y1);
  input a, te_b, a0, te0_b, a1, te1_b;
  output y, y1;
  wire line;
  wire bus;
  sky130_fd_sc_hd__ebufn_1 u_drv (.A(a), .TE_B(te_b), .Z(line));
  sky130_fd_sc_hd__buf_1 u_rx (.A(line), .X(y));
  sky130_fd_sc_hd__ebufn_1 u_tx0 (.A(a0), .TE_B(te0_b), .Z(bus));
  sky130_fd_sc_hd__ebufn_1 u_tx1 (.A(a1), .TE_B(te1_b), .Z(bus));
  sky130_fd_sc_hd__buf_1 u_rx1 (.A(bus), .X(y1));
endmodule
"""

# OpenSTA 3.1.0 on the case above with the sky130A tt Liberty, report_net lines trimmed
SAMPLE = """Net line
 Wire capacitance: 0.03000000
 Number of drivers: 1
 Number of loads: 1

NETCHECK net line u_drv/Z
NETCHECK wire line 2.9999999474e-14
NETCHECK pin line u_drv/Z tristate 1 0 2.2600000000e-15 2.2600000000e-15 2.2599999468e-15
NETCHECK pin line u_rx/A input 0 1 2.1910000000e-15 2.0150000000e-15 2.1910000076e-15
NETCHECK elmore line u_drv/Z u_rx/A rise 2.5432008929e-11
NETCHECK elmore line u_drv/Z u_rx/A fall 2.5236649576e-11
NETCHECK pi line u_drv/Z rise 9.8322102210e-15 9.8354974365e+02 2.4618788995e-14
NETCHECK pi line u_drv/Z fall 9.8267485525e-15 9.8239941406e+02 2.4448250770e-14
Net bus
 Wire capacitance: 0.00500000
 Number of drivers: 2
 Number of loads: 1

NETCHECK net bus u_tx0/Z
NETCHECK wire bus 4.9999999123e-15
NETCHECK pin bus u_rx1/A input 0 1 2.1910000000e-15 2.0150000000e-15 2.1910000076e-15
NETCHECK pin bus u_tx0/Z tristate 1 0 2.2600000000e-15 2.2600000000e-15 2.2599999468e-15
NETCHECK pin bus u_tx1/Z tristate 1 0 2.2600000000e-15 2.2600000000e-15 2.2599999468e-15
NETCHECK elmore bus u_tx0/Z u_rx1/A rise 5.3828003253e-13
NETCHECK elmore bus u_tx0/Z u_rx1/A fall 5.2419998680e-13
NETCHECK pi bus u_tx0/Z rise 2.2907586777e-15 5.3101039886e+01 9.4202413475e-15
NETCHECK pi bus u_tx0/Z fall 2.2875293646e-15 5.2917057037e+01 9.2474703432e-15
NETCHECK end 2
"""

NETS = [("line", "u_drv/Z"), ("bus", "u_tx0/Z")]


def line_elmore(c_pin: float) -> float:
    """Driver pin, 100 ohm, 10 fF, 1000 ohm, 20 fF, 10 ohm, load pin."""
    return 100 * (10 * FF + 20 * FF + c_pin) + 1000 * (20 * FF + c_pin) + 10 * c_pin


def manifest_nets() -> list[dict]:
    line = {"net": "line", "driver": {"pin": "u_drv/Z", "cell": "sky130_fd_sc_hd__ebufn_1"},
            "sinks": [{"pin": "u_rx/A", "cell": "sky130_fd_sc_hd__buf_1"}],
            "hand": {"total_capacitance": 30 * FF,
                     "elmore": {"u_rx/A": 100 * 30 * FF + 1000 * 20 * FF},
                     "shared_resistance": {"u_rx/A": {"u_rx/A": 1110.0}}}}
    bus = {"net": "bus", "driver": {"pin": "u_tx0/Z", "cell": "sky130_fd_sc_hd__ebufn_1"},
           "sinks": [{"pin": "u_tx1/Z", "cell": "sky130_fd_sc_hd__ebufn_1"},
                     {"pin": "u_rx1/A", "cell": "sky130_fd_sc_hd__buf_1"}],
           "hand": {"total_capacitance": 5 * FF,
                    "elmore": {"u_tx1/Z": 50 * 5 * FF, "u_rx1/A": 50 * 5 * FF},
                    "shared_resistance": {"u_tx1/Z": {"u_tx1/Z": 70.0, "u_rx1/A": 50.0},
                                          "u_rx1/A": {"u_tx1/Z": 50.0, "u_rx1/A": 80.0}}}}
    return [line, bus]


def write_case(root: Path, liberty: str = KIT_LIBERTY) -> Path:
    (root / "tiny.spef").write_text(SPEF)
    (root / "tiny.v").write_text(VERILOG)
    case = {"name": "tiny", "kit": "sky130A", "spef": "tiny.spef", "verilog": "tiny.v", "top": "tiny",
            "liberty": liberty, "nets": manifest_nets()}
    path = root / "cases.json"
    path.write_text(json.dumps({"generated_by": "tests/test_nets.py", "cases": [case]}))
    return path


def fake_sta(root: Path, text: str) -> str:
    (root / "sample.log").write_text(text)
    program = root / "fake-sta"
    program.write_text(f"#!/bin/sh\ncat '{root / 'sample.log'}'\n")
    program.chmod(0o755)
    return str(program)


def kit_root() -> None:
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


# parser

def test_the_sample_parses():
    found = nets.parse_log(SAMPLE, NETS)
    line, bus = found["line"], found["bus"]
    assert line.wire == pytest.approx(30 * FF, rel=1e-6)
    assert (line.pins["u_rx/A"].rise, line.pins["u_rx/A"].fall) == pytest.approx((2.191 * FF, 2.015 * FF))
    assert line.elmore[("u_rx/A", "rise")] == pytest.approx(2.5432008929e-11)
    assert line.pi["fall"] == pytest.approx((9.8267485525e-15, 982.39941406, 2.4448250770e-14))
    assert bus.pins["u_tx1/Z"].driver and not bus.pins["u_tx1/Z"].load
    assert set(bus.elmore) == {("u_rx1/A", "rise"), ("u_rx1/A", "fall")}


GARBLED = [
    ("NETCHECK wire line 2.9999999474e-14", "NETCHECK wire line 2.99999x"),
    ("NETCHECK wire line 2.9999999474e-14", "NETCHECK wire line"),
    ("NETCHECK wire line 2.9999999474e-14\n", ""),
    ("NETCHECK elmore line u_drv/Z u_rx/A fall 2.5236649576e-11\n", ""),
    ("NETCHECK elmore line u_drv/Z u_rx/A fall 2.5236649576e-11", "NETCHECK elmore line u_drv/Z u_rx/A fall 0.0"),
    ("NETCHECK elmore line u_drv/Z u_rx/A fall", "NETCHECK elmore line u_drv/Z u_rx/A edge"),
    ("NETCHECK pi bus u_tx0/Z fall 2.2875293646e-15 5.2917057037e+01 9.2474703432e-15",
     "NETCHECK pi bus u_tx0/Z fall none"),
    ("NETCHECK pin line u_rx/A input 0 1", "NETCHECK pin line u_rx/A input 0 2"),
    ("NETCHECK net bus u_tx0/Z", "NETCHECK net bus u_tx1/Z"),
    ("NETCHECK end 2\n", ""),
    ("NETCHECK end 2", "NETCHECK end 1"),
    ("NETCHECK end 2", "NETCHECK end 2\nNETCHECK wire bus 1e-15"),
    ("Net bus\n", "xNETCHECK net bus\n"),
    ("NETCHECK wire bus 4.9999999123e-15",
     "NETCHECK wire bus 4.9999999123e-15\nNETCHECK wire bus 4.9999999123e-15"),
]


@pytest.mark.parametrize("old, new", GARBLED)
def test_a_garbled_or_missing_line_fails(old, new):
    assert old in SAMPLE
    with pytest.raises(CheckError):
        nets.parse_log(SAMPLE.replace(old, new, 1), NETS)


def test_a_net_not_in_the_log_fails():
    with pytest.raises(CheckError, match="end line counts|no lines"):
        nets.parse_log(SAMPLE, NETS + [("other", "u_x/Z")])


def test_warnings_and_errors_in_the_log_are_found():
    assert nets.log_problems(SAMPLE) == []
    assert nets.log_problems(SAMPLE + "Warning: tiny.spef line 3, pin u_x/Z not found.\n")
    assert nets.log_problems("Error: net_report.tcl, 12 no pin u_x/Z\n" + SAMPLE)


# comparisons

@pytest.mark.parametrize("ours, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_the_bound_holds_in_both_signs(ours, passed):
    assert nets.BOUND_PCT == 1
    assert nets.compare(ours, 1.0)["passed"] is passed


def test_a_reference_that_is_not_positive_fails():
    for reference in (0.0, -1.0, float("nan")):
        with pytest.raises(CheckError):
            nets.compare(1.0, reference)


def test_the_worst_row_is_picked_in_either_order():
    small, large = {"error_pct": 0.4, "net": "a"}, {"error_pct": -0.7, "net": "b"}
    assert nets.worst([small, large]) is large
    assert nets.worst([large, small]) is large
    assert nets.worst([]) is None


def test_hand_elmore_of_the_line_against_the_formula():
    c_pin = 2.191 * FF
    formula = line_elmore(c_pin)
    hand = manifest_nets()[0]["hand"]
    assert nets.hand_elmore(hand, "u_rx/A", {"u_rx/A": c_pin}) == pytest.approx(formula, rel=1e-12)

    tree = parse_spef(SPEF).tree("line", driver="u_drv/Z")
    loaded = tree.add_pin_capacitance({"u_drv/Z": 2.26 * FF, "u_rx/A": c_pin})
    assert elmore(loaded)[tree.sink("u_rx/A").name] == pytest.approx(formula, rel=1e-12)
    assert formula == pytest.approx(25.432e-12, rel=1e-12)


def test_pins_that_do_not_match_the_manifest_fail():
    found = nets.parse_log(SAMPLE, NETS)
    line, bus = manifest_nets()
    nets.check_pins("tiny/line", line, found["line"])
    nets.check_pins("tiny/bus", bus, found["bus"])
    bus["sinks"] = bus["sinks"][1:]
    with pytest.raises(CheckError, match="OpenSTA has pins"):
        nets.check_pins("tiny/bus", bus, found["bus"])
    found["line"].pins["u_rx/A"].fall = 2.3 * FF
    with pytest.raises(CheckError, match="Liberty text"):
        nets.check_pins("tiny/line", line, found["line"])


def test_a_fall_figure_opensta_did_not_use_fails():
    found = nets.parse_log(SAMPLE, NETS)
    found["line"].pins["u_rx/A"].fall = 2.1 * FF
    with pytest.raises(CheckError, match="pi model"):
        nets.check_pins("tiny/line", manifest_nets()[0], found["line"])


# whole check

def test_the_sample_passes_through_a_stand_in_sta(tmp_path, capsys):
    cases = write_case(tmp_path, liberty=str(tmp_path / "cases.json"))
    report = nets.check(cases, root=tmp_path, log_dir=tmp_path / "logs", program=fake_sta(tmp_path, SAMPLE))
    nets.print_report(report)
    assert report["passed"], report
    assert (tmp_path / "logs" / "tiny.sta.log").read_text() == SAMPLE
    assert capsys.readouterr().out.splitlines()[-1] == "net-check: pass (2 nets)"
    assert report["nets"]["tiny/bus"]["elmore"]["u_tx1/Z rise"]["opensta"] is None


def test_a_warning_in_the_log_fails_the_case(tmp_path, capsys):
    cases = write_case(tmp_path, liberty=str(tmp_path / "cases.json"))
    text = SAMPLE + "Warning: tiny.spef line 20, capacitance on unknown node.\n"
    report = nets.check(cases, root=tmp_path, log_dir=tmp_path / "logs", program=fake_sta(tmp_path, text))
    nets.print_report(report)
    assert not report["passed"]
    assert all("Warning" in item["error"] for item in report["nets"].values())
    assert capsys.readouterr().out.splitlines()[-1] == "net-check: FAIL (2 of 2 nets)"


def test_a_manifest_without_a_hand_figure_fails(tmp_path):
    cases = write_case(tmp_path, liberty=str(tmp_path / "cases.json"))
    manifest = json.loads(cases.read_text())
    del manifest["cases"][0]["nets"][1]["hand"]["shared_resistance"]["u_rx1/A"]["u_tx1/Z"]
    cases.write_text(json.dumps(manifest))
    report = nets.check(cases, root=tmp_path, log_dir=tmp_path / "logs", program=fake_sta(tmp_path, SAMPLE))
    assert not report["passed"] and "shared resistances" in report["nets"]["tiny/bus"]["error"]
    assert report["nets"]["tiny/line"]["passed"]


def test_a_missing_sta_fails(tmp_path):
    cases = write_case(tmp_path, liberty=str(tmp_path / "cases.json"))
    report = nets.check(cases, root=tmp_path, log_dir=tmp_path / "logs", program="nokit-sta")
    assert not report["passed"] and "not on PATH" in report["nets"]["tiny/line"]["error"]


def test_an_unset_pdk_root_fails(tmp_path, monkeypatch):
    cases = write_case(tmp_path)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    report = nets.check(cases, root=tmp_path, log_dir=tmp_path / "logs", program=fake_sta(tmp_path, SAMPLE))
    assert not report["passed"] and "PDK_ROOT is not set" in report["nets"]["tiny/line"]["error"]


def test_an_empty_manifest_fails(tmp_path, capsys):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps({"cases": []}))
    report = nets.check(path, root=tmp_path, log_dir=tmp_path / "logs")
    nets.print_report(report)
    assert not report["passed"]
    assert capsys.readouterr().out.splitlines()[-1] == "net-check: FAIL (0 of 0 nets)"


def test_opensta_on_the_tiny_case(tmp_path):
    kit_root()
    cases = write_case(tmp_path)
    report = nets.check(cases, root=tmp_path, log_dir=tmp_path / "logs")
    assert report["passed"], report
    line = report["nets"]["tiny/line"]
    c_pin = line["pins"]["u_rx/A"]["rise"]
    assert c_pin == pytest.approx(2.191 * FF)
    assert line["elmore"]["u_rx/A rise"]["opensta"] == pytest.approx(line_elmore(c_pin), rel=1e-6)
    assert line["capacitance"]["opensta"] == pytest.approx(30 * FF, rel=1e-6)

    # the other driver's pin is no load to OpenSTA, but its capacitance is in the delay
    bus = report["nets"]["tiny/bus"]
    assert not bus["pins"]["u_tx1/Z"]["load"] and bus["pins"]["u_rx1/A"]["load"]
    c_z, c_a = bus["pins"]["u_tx1/Z"]["rise"], bus["pins"]["u_rx1/A"]["rise"]
    assert bus["elmore"]["u_rx1/A rise"]["opensta"] == pytest.approx(50 * (5 * FF + c_z + c_a) + 30 * c_a, rel=1e-6)
