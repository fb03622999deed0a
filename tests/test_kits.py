import os
from pathlib import Path

import pytest

from mebus.kits import KitError, get_kit, include_closure, read_corners
from mebus.kits.sky130a import Kit
from mebus.model import Corner

REPO = Path(__file__).resolve().parents[1]
EBUFN = "sky130_fd_sc_hd__ebufn_1"


def kit() -> Kit:
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return Kit(REPO)


def corner(name: str, vdd: float, temp: float) -> Corner:
    return Corner("sky130A", name, "tt", vdd, temp)


# Kit names and corners

def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_missing_limits_file_raises(tmp_path):
    with pytest.raises(KitError, match="missing"):
        read_corners(tmp_path / "nokit.limits.toml", "nokit")


def test_limits_without_corner_raises(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('kind = "models"\nkit = "nokit"\n')
    with pytest.raises(KitError, match=r"no \[\[corner\]\]"):
        read_corners(limits, "nokit")


def test_limits_corners_read(tmp_path):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text('[[corner]]\nname = "sleep"\nprocess = "tt"\nvdd = 1.2\ntemp = -40\n')
    assert read_corners(limits, "nokit") == {"sleep": Corner("nokit", "sleep", "tt", 1.2, -40.0)}


# Model include closure

def model_tree(root: Path) -> Path:
    (root / "corners").mkdir()
    (root / "devices").mkdir()
    top = root / "models.lib"
    top.write_text(
        "* top\n"
        ".lib tt\n"
        ".include \"corners/tt.spice\"\n"
        ".lib \"shared.lib\" common\n"
        ".endl tt\n"
        "\n"
        ".lib ff\n"
        ".include \"corners/ff_missing.spice\"\n"
        ".endl ff\n"
    )
    (root / "corners/tt.spice").write_text("* tt\n.inc ../devices/nfet.spice\n")
    (root / "devices/nfet.spice").write_text("* nfet\n.param vth0=0.4\n")
    (root / "shared.lib").write_text(
        ".lib common\n.include \"common.spice\"\n.include common.spice\n.endl common\n"
        ".lib unused\n.include \"unused_missing.spice\"\n.endl unused\n"
    )
    (root / "common.spice").write_text("* common\n")
    return top


def test_include_closure_follows_section_and_nested_includes(tmp_path):
    top = model_tree(tmp_path)
    closure = include_closure(top, "tt")
    names = [path.relative_to(tmp_path.resolve()).as_posix() for path in closure]
    assert names == ["models.lib", "corners/tt.spice", "devices/nfet.spice", "shared.lib", "common.spice"]


def test_include_closure_missing_file_raises(tmp_path):
    top = model_tree(tmp_path)
    with pytest.raises(KitError, match="ff_missing.spice"):
        include_closure(top, "ff")


def test_include_closure_missing_nested_file_raises(tmp_path):
    top = model_tree(tmp_path)
    (tmp_path / "devices/nfet.spice").unlink()
    with pytest.raises(KitError, match="nfet.spice"):
        include_closure(top, "tt")


# Shipped Liberty choice

def test_nearest_liberty_tt():
    sky130 = kit()
    assert sky130.nearest_liberty(sky130.corner("tt")).name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_nearest_liberty_sleep():
    sky130 = kit()
    sleep = sky130.corner("sleep")
    assert (sleep.vdd, sleep.temp) == (1.2, -40.0)
    assert sky130.nearest_liberty(sleep).name == "sky130_fd_sc_hd__ss_n40C_1v28.lib"


def fake_liberty_kit(tmp_path, monkeypatch, names: list[str]) -> Kit:
    folder = tmp_path / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).write_text("/* empty stand-in */\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return Kit(REPO)


# 1.28 V and 1.12 V both lie 0.08 V from 1.2 V; the float sums differ in the last bits.
@pytest.mark.parametrize("names", [
    ["sky130_fd_sc_hd__ss_n40C_1v28.lib", "sky130_fd_sc_hd__ss_n40C_1v12.lib"],
    ["sky130_fd_sc_hd__ss_n40C_1v12.lib", "sky130_fd_sc_hd__ss_n40C_1v28.lib"],
])
def test_nearest_liberty_tie_by_name(tmp_path, monkeypatch, names):
    fake = fake_liberty_kit(tmp_path, monkeypatch, names)
    assert fake.nearest_liberty(corner("sleep", 1.2, -40.0)).name == "sky130_fd_sc_hd__ss_n40C_1v12.lib"


@pytest.mark.parametrize("names", [
    ["sky130_fd_sc_hd__ss_n40C_1v28.lib", "sky130_fd_sc_hd__tt_n40C_1v28.lib"],
    ["sky130_fd_sc_hd__tt_n40C_1v28.lib", "sky130_fd_sc_hd__ss_n40C_1v28.lib"],
])
def test_nearest_liberty_tie_prefers_typical(tmp_path, monkeypatch, names):
    fake = fake_liberty_kit(tmp_path, monkeypatch, names)
    assert fake.nearest_liberty(corner("sleep", 1.2, -40.0)).name == "sky130_fd_sc_hd__tt_n40C_1v28.lib"


def test_nearest_liberty_none_shipped_raises(tmp_path, monkeypatch):
    fake = fake_liberty_kit(tmp_path, monkeypatch, ["sky130_fd_sc_hd__tt_025C.lib"])
    with pytest.raises(KitError, match="no shipped Liberty"):
        fake.nearest_liberty(corner("tt", 1.8, 25.0))


# LEF

def test_ebufn_pins_and_area():
    sky130 = kit()
    assert sky130.signal_pins(EBUFN) == {"A": "input", "TE_B": "input", "Z": "output"}
    assert sky130.area(EBUFN) == pytest.approx(3.68 * 2.72, rel=1e-12)


def test_unknown_macro_raises():
    with pytest.raises(KitError, match="sky130_fd_sc_hd__nokit_1"):
        kit().area("sky130_fd_sc_hd__nokit_1")


def test_netlist_without_the_cell_fails(tmp_path):
    kit = get_kit("sky130A")
    netlist = tmp_path / "garbled.spice"
    netlist.write_text("* extracted\n.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z\n.ends\n")
    with pytest.raises(KitError, match="sky130_fd_sc_hd__ebufn_1"):
        kit.ports(netlist, "sky130_fd_sc_hd__ebufn_1")


def test_cell_info_rejects_a_netlist_with_two_outputs(tmp_path, monkeypatch):
    from mebus.char.flow import CharError, cell_info
    kit = get_kit("sky130A")
    netlist = tmp_path / "two.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__ebufn_1 A TE_B VGND VNB VPB VPWR Z Y\n.ends\n")
    monkeypatch.setattr(kit, "signal_pins", lambda cell: {"A": "input", "TE_B": "input", "Z": "output", "Y": "output"})
    with pytest.raises(CharError, match="one output"):
        cell_info(kit, "sky130_fd_sc_hd__ebufn_1", netlist)
