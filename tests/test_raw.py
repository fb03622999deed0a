import math
import shutil
import subprocess

import numpy as np
import pytest

from mebus.spice.raw import RawError, read_raw

TRAN_DECK = """\
rc step into 1 pF
v1 in 0 pwl(0 0 1p 1)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
set appendwrite
tran 1p 5n 0 2p
write tran1.raw v(out) v(in) i(v1)
write tran2.raw v(out) v(in) i(v1)
alter r1 2k
tran 1p 5n 0 2p
write tran2.raw v(out) v(in) i(v1)
.endc
.end
"""

OP_DECK = """\
divider operating point
v1 in 0 dc 1.8
r1 in out 1k
r2 out 0 2k
.control
set filetype=binary
set appendwrite
op
write op1.raw v(out) i(v1)
write op2.raw v(out) i(v1)
alter v1 dc = 0.9
op
write op2.raw v(out) i(v1)
.endc
.end
"""

AC_DECK = """\
capacitor admittance
v1 in 0 dc 0 ac 1
c1 in 0 1p
.control
set filetype=binary
set appendwrite
ac dec 5 1meg 1g
write ac1.raw v(in) i(v1)
write ac2.raw v(in) i(v1)
alter c1 2p
ac dec 5 1meg 1g
write ac2.raw v(in) i(v1)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_dir(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    folder = tmp_path_factory.mktemp("raw")
    for name, deck in (("tran", TRAN_DECK), ("op", OP_DECK), ("ac", AC_DECK)):
        (folder / f"{name}.cir").write_text(deck)
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.cir"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=120,
        )
        assert result.returncode == 0, result.stdout + result.stderr
        for count in (1, 2):
            assert (folder / f"{name}{count}.raw").is_file(), result.stdout + result.stderr
    return folder


# real files

def test_transient_step(raw_dir):
    (plot,) = read_raw(raw_dir / "tran1.raw")
    assert plot.plotname == "Transient Analysis"
    assert plot.flags == "real"
    assert plot.names == ["time", "v(out)", "v(in)", "i(v1)"]
    assert all(plot[name].dtype == np.float64 for name in plot.names)

    # step at 0.5 ps, RC = 1 ns
    time = plot["time"]
    at_rc = 1e-9 + 0.5e-12
    v_rc = np.interp(at_rc, time, plot["v(out)"])
    assert v_rc == pytest.approx(1 - math.exp(-1), rel=0.01)
    current = np.interp(at_rc, time, plot["i(v1)"])
    assert current == pytest.approx(-math.exp(-1) / 1e3, rel=0.01)


def test_transient_two_plots(raw_dir):
    plots = read_raw(raw_dir / "tran2.raw")
    assert [plot.plotname for plot in plots] == ["Transient Analysis"] * 2
    for plot, rc in zip(plots, (1e-9, 2e-9)):
        v_rc = np.interp(rc + 0.5e-12, plot["time"], plot["v(out)"])
        assert v_rc == pytest.approx(1 - math.exp(-1), rel=0.01)
        assert plot["time"][-1] == pytest.approx(5e-9)


def test_operating_point(raw_dir):
    (plot,) = read_raw(raw_dir / "op1.raw")
    assert plot.plotname == "Operating Point"
    assert plot.flags == "real"
    assert plot["v(out)"].shape == (1,)
    assert plot["v(out)"][0] == pytest.approx(1.2, rel=1e-9)
    assert plot["i(v1)"][0] == pytest.approx(-0.6e-3, rel=1e-9)

    first, second = read_raw(raw_dir / "op2.raw")
    assert first["v(out)"][0] == pytest.approx(1.2, rel=1e-9)
    assert second["v(out)"][0] == pytest.approx(0.6, rel=1e-9)
    assert second["i(v1)"][0] == pytest.approx(-0.3e-3, rel=1e-9)


def test_ac_capacitor_admittance(raw_dir):
    (plot,) = read_raw(raw_dir / "ac1.raw")
    assert plot.plotname == "AC Analysis"
    assert plot.flags == "complex"
    assert plot["i(v1)"].dtype == np.complex128
    assert len(plot["frequency"]) == 16

    plots = read_raw(raw_dir / "ac2.raw")
    assert len(plots) == 2
    for plot, capacitance in zip(plots, (1e-12, 2e-12)):
        frequency = plot["frequency"].real
        assert frequency[0] == pytest.approx(1e6)
        assert frequency[-1] == pytest.approx(1e9)
        assert np.allclose(plot["v(in)"], 1.0)

        # source current flows into the + node, so it is -jwC
        expected = -1j * 2 * math.pi * frequency * capacitance
        assert np.allclose(plot["i(v1)"], expected, rtol=1e-6, atol=0)


def test_missing_vector_names_file_and_vectors(raw_dir):
    (plot,) = read_raw(raw_dir / "op1.raw")
    with pytest.raises(KeyError) as caught:
        plot["v(nowhere)"]
    message = str(caught.value)
    assert "op1.raw" in message
    assert "v(out)" in message and "i(v1)" in message


def test_option_and_dimensions_lines(raw_dir, tmp_path):
    content = (raw_dir / "op1.raw").read_bytes()
    extended = tmp_path / "options.raw"
    extended.write_bytes(
        content.replace(b"Variables:\n", b"Option: gmin=1e-18\nDimensions: 1\nVariables:\n", 1)
    )
    (plot,) = read_raw(extended)
    assert plot["v(out)"][0] == pytest.approx(1.2, rel=1e-9)


# broken files

def test_truncated_data(raw_dir, tmp_path):
    content = (raw_dir / "tran2.raw").read_bytes()
    broken = tmp_path / "short.raw"
    broken.write_bytes(content[:-8])
    with pytest.raises(RawError, match="short.raw"):
        read_raw(broken)


def test_truncated_header(raw_dir, tmp_path):
    content = (raw_dir / "ac1.raw").read_bytes()
    broken = tmp_path / "header.raw"
    broken.write_bytes(content[: content.index(b"Variables:")])
    with pytest.raises(RawError, match="header.raw"):
        read_raw(broken)


def test_garbled_point_count(raw_dir, tmp_path):
    content = (raw_dir / "op1.raw").read_bytes()
    broken = tmp_path / "garbled.raw"
    broken.write_bytes(content.replace(b"No. Points: 1\n", b"No. Points: one\n"))
    with pytest.raises(RawError, match="garbled.raw"):
        read_raw(broken)


def test_garbled_flags(raw_dir, tmp_path):
    content = (raw_dir / "op1.raw").read_bytes()
    broken = tmp_path / "flags.raw"
    broken.write_bytes(content.replace(b"Flags: real\n", b"Flags: reel\n"))
    with pytest.raises(RawError, match="flags.raw"):
        read_raw(broken)


def test_variable_count_mismatch(raw_dir, tmp_path):
    content = (raw_dir / "op1.raw").read_bytes()
    broken = tmp_path / "count.raw"
    broken.write_bytes(content.replace(b"No. Variables: 3\n", b"No. Variables: 4\n"))
    with pytest.raises(RawError, match="count.raw"):
        read_raw(broken)


@pytest.mark.parametrize("change", [1, -1])
def test_point_count_off_by_one(raw_dir, tmp_path, change):
    content = (raw_dir / "ac1.raw").read_bytes()
    broken = tmp_path / "points.raw"
    broken.write_bytes(
        content.replace(b"No. Points: 16\n", f"No. Points: {16 + change}\n".encode())
    )
    with pytest.raises(RawError, match="points.raw"):
        read_raw(broken)


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError, match="empty.raw"):
        read_raw(empty)


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="absent.raw"):
        read_raw(tmp_path / "absent.raw")


def test_ascii_file_is_refused(tmp_path):
    text = tmp_path / "ascii.raw"
    text.write_bytes(
        b"Title: x\nDate: now\nPlotname: Operating Point\nFlags: real\n"
        b"No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n"
        b"Values:\n 0\t1.0\n"
    )
    with pytest.raises(RawError, match="ascii.raw"):
        read_raw(text)
