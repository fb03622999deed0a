import os
import re
from pathlib import Path

import pytest

from mebus.char.flow import cell_info, kit_grid
from mebus.kits import KitError, get_kit, sky130a
from mebus.kits.ihp_sg13g2 import Kit
from mebus.liberty.header import read_cell, read_header
from mebus.model import Corner

REPO = Path(__file__).resolve().parents[1]
EBUFN = "sg13g2_ebufn_2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FF = 1e-15
PS = 1e-12


def kit() -> Kit:
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return Kit(REPO)


def corner(name: str, vdd: float, temp: float) -> Corner:
    return Corner("ihp-sg13g2", name, "tt", vdd, temp)


def subckt_block(text: str, cell: str) -> list[str]:
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    end = next(i for i in range(start, len(lines)) if lines[i].split()[:1] == [".ends"])
    return lines[start:end + 1]


@pytest.fixture(scope="module")
def shipped_spiceinit() -> str:
    return kit().spiceinit().read_text()


def fake_pdk(tmp_path, monkeypatch, spiceinit: str | None, osdi: list[str]) -> Kit:
    ngspice = tmp_path / "ihp-sg13g2/libs.tech/ngspice"
    (ngspice / "osdi").mkdir(parents=True)
    if spiceinit is not None:
        (ngspice / ".spiceinit").write_text(spiceinit)
    for name in osdi:
        (ngspice / "osdi" / name).write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return Kit(REPO)


# Kit and corner names

def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_kit_by_name():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    ihp = get_kit("ihp-sg13g2")
    assert isinstance(ihp, Kit)
    assert [(c.name, c.process, c.vdd, c.temp) for c in ihp.corners.values()] == [
        ("tt", "tt", 1.2, 25.0), ("sleep", "tt", 0.9, -40.0), ("sense", "tt", 1.2, 125.0)]


def test_unknown_corner_raises():
    with pytest.raises(KitError, match="nokit"):
        kit().corner("nokit")


def test_kit_median_limit_per_kit():
    assert Kit.kit_median_limit == 25.0
    assert sky130a.Kit.kit_median_limit == 10.0


# .spiceinit and OSDI files

def test_environment_names_the_pdk(tmp_path, monkeypatch, shipped_spiceinit):
    fake = fake_pdk(tmp_path, monkeypatch, shipped_spiceinit, OSDI)
    assert fake.environment() == {"PDK_ROOT": str(tmp_path), "PDK": "ihp-sg13g2"}


def test_osdi_files_follow_the_spiceinit(tmp_path, monkeypatch, shipped_spiceinit):
    fake = fake_pdk(tmp_path, monkeypatch, shipped_spiceinit, OSDI)
    folder = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi"
    assert fake.osdi_files() == [folder / name for name in OSDI]


def test_missing_spiceinit_raises(tmp_path, monkeypatch):
    fake = fake_pdk(tmp_path, monkeypatch, None, OSDI)
    path = tmp_path / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    with pytest.raises(KitError, match=re.escape(str(path))):
        fake.spiceinit()
    with pytest.raises(KitError, match=re.escape(str(path))):
        fake.osdi_files()


@pytest.mark.parametrize("absent", ["psp103.osdi", "mosvar.osdi"])
def test_missing_osdi_file_raises(tmp_path, monkeypatch, shipped_spiceinit, absent):
    fake = fake_pdk(tmp_path, monkeypatch, shipped_spiceinit, [name for name in OSDI if name != absent])
    path = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi" / absent
    with pytest.raises(KitError, match=re.escape(str(path))):
        fake.osdi_files()


def test_spiceinit_without_osdi_raises(tmp_path, monkeypatch):
    text = "* no device models\n*osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'\n"
    fake = fake_pdk(tmp_path, monkeypatch, text, OSDI)
    with pytest.raises(KitError, match="loads no OSDI file"):
        fake.osdi_files()


def test_unknown_variable_in_osdi_line_raises(tmp_path, monkeypatch):
    fake = fake_pdk(tmp_path, monkeypatch, "osdi '$NOKIT_ROOT/psp103.osdi'\n", OSDI)
    with pytest.raises(KitError, match=re.escape("$NOKIT_ROOT/psp103.osdi")):
        fake.osdi_files()


# Model files

def test_model_files_for_hashing():
    ihp = kit()
    tt = ihp.corner("tt")
    files = ihp.model_files(tt, [])
    assert [path.name for path in files] == ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib"] + OSDI
    assert all(path.is_file() for path in files)
    assert ihp.model_lines(tt, []) == [f'.lib "{ihp.model_library()}" mos_tt']


# Netlists

def test_unknown_cell_raises(tmp_path):
    ihp = kit()
    with pytest.raises(KitError, match="sg13g2_nokit_2"):
        ihp.copy_cells(["sg13g2_nokit_2"], tmp_path / "copies")
    assert list((tmp_path / "copies").iterdir()) == []

    ihp.root = tmp_path
    with pytest.raises(KitError, match="sg13g2_nokit_2"):
        ihp.netlist("sg13g2_nokit_2")


def test_fresh_copy_equals_the_kit_subckt(tmp_path):
    ihp = kit()
    expected = subckt_block(ihp.spice().read_text(), EBUFN)
    copy = ihp.fresh([EBUFN], tmp_path / "fresh")[EBUFN]
    lines = copy.read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1:] == expected


def test_damaged_kept_copy_stays_out_of_fresh(tmp_path):
    ihp = kit()
    ihp.root = tmp_path
    expected = subckt_block(ihp.spice().read_text(), EBUFN)

    kept = ihp.netlist(EBUFN)
    assert subckt_block(kept.read_text(), EBUFN) == expected
    kept.write_text(kept.read_text().replace("w=1.48u", "w=9.99u"))
    assert ihp.netlist(EBUFN) == kept
    assert "w=9.99u" in kept.read_text()

    into = tmp_path / "fresh"
    into.mkdir()
    (into / "stale.spice").write_text("* left from an earlier check\n")
    copies = ihp.fresh([EBUFN], into)
    assert sorted(path.name for path in into.iterdir()) == [f"{EBUFN}.spice"]
    assert subckt_block(copies[EBUFN].read_text(), EBUFN) == expected


def test_ebufn_ports_and_cell_info(tmp_path):
    ihp = kit()
    netlist = ihp.fresh([EBUFN], tmp_path / "fresh")[EBUFN]
    assert ihp.ports(netlist, EBUFN) == ["Z", "A", "TE_B", "VDD", "VSS"]
    info = cell_info(ihp, EBUFN, netlist)
    assert (info.inputs, info.output) == (["A", "TE_B"], "Z")
    assert info.supplies == {"VDD": "vdd", "VSS": "gnd"}


# LEF

def test_ebufn_pins_and_area():
    ihp = kit()
    assert ihp.signal_pins(EBUFN) == {"A": "input", "TE_B": "input", "Z": "output"}
    assert ihp.area(EBUFN) == pytest.approx(4.8 * 3.78, rel=1e-12)


def test_unknown_macro_raises():
    with pytest.raises(KitError, match="sg13g2_nokit_2"):
        kit().area("sg13g2_nokit_2")


# Shipped Liberty choice

@pytest.mark.parametrize("name, expected", [
    ("tt", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    ("sleep", "sg13g2_stdcell_fast_1p32V_m40C.lib"),
    ("sense", "sg13g2_stdcell_slow_1p08V_125C.lib"),
])
def test_nearest_liberty(name, expected):
    ihp = kit()
    assert ihp.nearest_liberty(ihp.corner(name)).name == expected


def fake_liberty_kit(tmp_path, monkeypatch, names: list[str]) -> Kit:
    folder = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    folder.mkdir(parents=True)
    for name in names:
        (folder / name).write_text("/* empty stand-in */\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return Kit(REPO)


# The fast and slow files sort ahead of typ by name. 1.08 V and 1.32 V both lie
# 0.12 V from 1.2 V, but the float sums differ in the last bits.
@pytest.mark.parametrize("names, expected", [
    (["sg13g2_stdcell_fast_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"], "sg13g2_stdcell_typ_1p20V_25C.lib"),
    (["sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_fast_1p20V_25C.lib"], "sg13g2_stdcell_typ_1p20V_25C.lib"),
    (["sg13g2_stdcell_slow_1p08V_25C.lib", "sg13g2_stdcell_typ_1p32V_25C.lib"], "sg13g2_stdcell_typ_1p32V_25C.lib"),
    (["sg13g2_stdcell_typ_1p32V_25C.lib", "sg13g2_stdcell_slow_1p08V_25C.lib"], "sg13g2_stdcell_typ_1p32V_25C.lib"),
])
def test_nearest_liberty_tie_prefers_typical(tmp_path, monkeypatch, names, expected):
    fake = fake_liberty_kit(tmp_path, monkeypatch, names)
    assert fake.nearest_liberty(corner("tt", 1.2, 25.0)).name == expected


def test_nearest_liberty_none_shipped_raises(tmp_path, monkeypatch):
    fake = fake_liberty_kit(tmp_path, monkeypatch, ["sg13g2_stdcell_typ_1p20V_25C_old.lib"])
    with pytest.raises(KitError, match="no shipped Liberty"):
        fake.nearest_liberty(corner("tt", 1.2, 25.0))


# Kit numbers of sg13g2_ebufn_2 at tt

@pytest.fixture(scope="module")
def typical():
    ihp = kit()
    path = ihp.nearest_liberty(ihp.corner("tt"))
    assert path.name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    return path


def test_typical_units_and_thresholds(typical):
    header = read_header(typical)
    assert (header.time_unit.text, header.time_unit.scale) == ("1ns", pytest.approx(1e-9))
    assert header.capacitive_load_unit.symbol == "pf"
    assert header.capacitive_load_unit.scale == pytest.approx(1e-12)
    assert header.input_threshold_pct_rise == header.input_threshold_pct_fall == 50
    assert header.output_threshold_pct_rise == header.output_threshold_pct_fall == 50
    assert header.slew_lower_threshold_pct_rise == header.slew_lower_threshold_pct_fall == 20
    assert header.slew_upper_threshold_pct_rise == header.slew_upper_threshold_pct_fall == 80


def test_ebufn_external_load_grid(typical):
    cell = read_cell(typical, EBUFN)
    z = cell.pins["Z"]
    assert z.rise_capacitance == pytest.approx(4.4993 * FF)
    assert z.fall_capacitance == pytest.approx(7.40361 * FF)

    data = next(arc for arc in z.timing if arc.related_pin == "A")
    # first index is 1 fF external plus the pin capacitance of the edge
    assert data.cell_rise.index_2_si[0] == pytest.approx(5.4993 * FF)
    assert data.cell_fall.index_2_si[0] == pytest.approx(8.40361 * FF)

    # 0.604499 - 0.0044993 and 0.607404 - 0.00740361 pF both snap to 600 fF
    slews, loads = kit_grid(cell, "Z")
    assert slews == pytest.approx([value * PS for value in (18.6, 96.6, 174, 329.4, 640.8, 1263, 2507.4)])
    assert loads == pytest.approx([value * FF for value in (1.0, 46.8, 78, 129.6, 216, 360, 600)], rel=1e-9)
