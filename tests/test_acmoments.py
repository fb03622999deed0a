"""The AC moment check: the fit, one ngspice run against hand values, the bounds."""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from mebus.check import acmoments
from mebus.check.acmoments import Fit, compare, fit, judge, measure_admittance, net_deck, sweep, worst
from mebus.check.heldout import CheckError
from mebus.spice.raw import RawError
from mebus.spice.runner import run_one
from mebus.wire.moments import Moments
from mebus.wire.tree import WireError

R = 1e3
C = 100e-15
LUMPED = (C, -R * C * C, R * R * C ** 3)
LINE = (C, -R * C * C / 3, 2 * R * R * C ** 3 / 15)

RC_SPICE = """* one resistor, one capacitor
.subckt rc drv rcv
R1 drv rcv 1k
C1 rcv 0 100f
.ends rc
"""

RC_SPEF = """*SPEF "IEEE 1481-1998"
*DESIGN "rc"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET line 100
*CONN
*I u_drv0:Z O
*I u_rx1:A I
*CAP
1 u_rx1:A 100
*RES
1 u_drv0:Z u_rx1:A 1000
*END
"""


def grid(time_constant):
    low, high = sweep(time_constant)
    return np.logspace(math.log10(low), math.log10(high), 50)


def exact_fit(values, terms=acmoments.TERMS):
    return Fit(0.0, *values, terms)


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    root = tmp_path_factory.mktemp("acmoments")
    spice = root / "rc.sp"
    spice.write_text(RC_SPICE)
    deck, measure = net_deck("rc", "line", spice, "rc", ["rcv"], R * C)
    result = run_one(deck, measure, root=root, keep_raw=True)
    return result, measure, Path(result["_deck_path"]).parent


# fit of a known admittance

@pytest.mark.parametrize("shape, expected, time_constant", [("lumped", LUMPED, R * C), ("line", LINE, R * C / 2)])
def test_fit_recovers_known_moments(shape, expected, time_constant):
    frequencies = grid(time_constant)
    s = 2j * math.pi * frequencies
    if shape == "lumped":
        admittance = s * C / (1 + s * R * C)
    else:
        admittance = np.sqrt(s * C / R) * np.tanh(np.sqrt(s * R * C))
    found = fit(frequencies, admittance, time_constant, acmoments.TERMS)
    for value, hand in zip((found.y1, found.y2, found.y3), expected):
        assert value == pytest.approx(hand, rel=1e-6)
    assert abs(found.y0) * time_constant / C < 1e-9


def test_dc_path_to_ground_fails():
    frequencies = grid(R * C)
    s = 2j * math.pi * frequencies
    found = fit(frequencies, s * C / (1 + s * R * C) + 1e-6, R * C, acmoments.TERMS)
    assert found.y0 == pytest.approx(1e-6, rel=1e-6)
    row = judge(Moments(*LUMPED), found, found, R * C)
    assert not row["passed"] and "DC path" in row["reasons"][0]


# one ngspice run against the hand values

def test_ngspice_rc_matches_hand_values(rc_run):
    result, _, _ = rc_run
    frequencies = np.array(result["frequency_hz"])
    admittance = np.array(result["real"]) + 1j * np.array(result["imag"])
    assert np.all(admittance.imag > 0)
    found = fit(frequencies, admittance, R * C, acmoments.TERMS)
    for value, hand in zip((found.y1, found.y2, found.y3), LUMPED):
        assert value == pytest.approx(hand, rel=1e-4)
    assert judge(Moments(*LUMPED), found, fit(frequencies, admittance, R * C, acmoments.TERMS + 1),
                 R * C)["passed"]


@pytest.mark.parametrize("content", [None, b"", b"Title: rc\nPlotname: AC Analysis\nnonsense\n", "truncated"])
def test_missing_empty_or_garbled_raw_fails(rc_run, tmp_path, content):
    _, measure, run_dir = rc_run
    if content == "truncated":
        raw = (run_dir / "deck.raw").read_bytes()
        (tmp_path / "deck.raw").write_bytes(raw[:-40])
    elif content is not None:
        (tmp_path / "deck.raw").write_bytes(content)
    with pytest.raises((RawError, ValueError)):
        measure(tmp_path)


def test_sweep_other_than_the_deck_fails(rc_run, tmp_path):
    _, measure, run_dir = rc_run
    shutil.copyfile(run_dir / "deck.raw", tmp_path / "deck.raw")
    low, high = measure.args
    with pytest.raises(ValueError, match="sweep"):
        measure_admittance(low * 2, high, tmp_path)


# bounds

@pytest.mark.parametrize("name, bound", [("y1", 1e-3), ("y2", 1e-3), ("y3", 1e-2)])
@pytest.mark.parametrize("sign", [1, -1])
def test_bound_edges(name, bound, sign):
    index = ("y1", "y2", "y3").index(name)
    for factor, passes in ((0.99, True), (1.01, False)):
        values = list(LUMPED)
        values[index] *= 1 + sign * factor * bound
        row = judge(Moments(*values), exact_fit(LUMPED), exact_fit(LUMPED, acmoments.TERMS + 1), R * C)
        assert row[name]["passed"] is passes and row["passed"] is passes


def test_flipped_y2_fails():
    y1, y2, y3 = LUMPED
    row = judge(Moments(y1, -y2, y3), exact_fit(LUMPED), exact_fit(LUMPED), R * C)
    assert not row["passed"]
    assert row["y2"]["error_pct"] == pytest.approx(-200)


def test_undecided_fit_fails():
    y1, y2, y3 = LUMPED
    for change, passes in ((0.0009, True), (0.0011, False)):
        fine = Fit(0.0, y1, y2, y3 * (1 + change), acmoments.TERMS + 1)
        assert judge(Moments(*LUMPED), exact_fit(LUMPED), fine, R * C)["passed"] is passes


def test_compare_needs_a_figure():
    with pytest.raises(CheckError):
        compare(1.0, 0.0, 1e-3)


@pytest.mark.parametrize("first, second", [(0.05, -0.07), (-0.07, 0.05)])
def test_worst_by_absolute_error(first, second):
    def row(error):
        return {name: {"error_pct": error} for name in ("y1", "y2", "y3")}
    picked = worst({"a/n": row(first), "b/n": row(second)})
    assert picked["y2"] == {"net": "a/n" if abs(first) > abs(second) else "b/n", "error_pct": -0.07}


# the whole check on a one-net case

def write_case(root, net="line"):
    cases = root / "tests" / "cases"
    cases.mkdir(parents=True, exist_ok=True)
    (cases / "rc.sp").write_text(RC_SPICE)
    (cases / "rc.spef").write_text(RC_SPEF)
    manifest = {"cases": [{"name": "rc", "spef": "tests/cases/rc.spef", "spice": "tests/cases/rc.sp", "nets": [
        {"net": net, "subckt": "rc", "driver": {"pin": "u_drv0/Z", "spice": "drv"},
         "sinks": [{"pin": "u_rx1/A", "spice": "rcv"}], "hand": {"elmore": {"u_rx1/A": R * C}}}]}]}
    (cases / "cases.json").write_text(json.dumps(manifest))
    return cases / "cases.json"


@pytest.fixture
def local_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(acmoments, "run_many",
                        lambda jobs, workers, progress=None: [run_one(deck, measure, root=tmp_path) for deck, measure in jobs])


def test_check_passes_a_plain_net(tmp_path, local_runs, capsys):
    report = acmoments.check(write_case(tmp_path), 1)
    assert report["passed"] and list(report["nets"]) == ["rc/line"]
    acmoments.print_report(report)
    assert capsys.readouterr().out.splitlines()[-1] == "ac-moments: pass (1 nets)"


def test_check_fails_on_missing_input(tmp_path, local_runs):
    with pytest.raises(WireError, match="no net"):
        acmoments.check(write_case(tmp_path, net="gone"), 1)
    with pytest.raises(CheckError):
        acmoments.check(tmp_path / "nothing.json", 1)
