import functools
import subprocess
from pathlib import Path

import pytest

from mebus.spice import runner
from mebus.spice.raw import read_raw
from mebus.spice.runner import Deck, SpiceError, deck_key, measure_name, run_one

RC_DECK = """* mebus runner test: resistive divider
.include "{include}"
v1 in 0 dc 1.8
r1 in out 1k
r2 out 0 {r2}
c1 out 0 1p

.control
op
write deck.raw all
quit
.endc
.end
"""


ENV_DECK = """* mebus runner test: environment of ngspice
v1 in 0 dc 1.8
r1 in 0 1k

.control
echo probe=$MEBUS_PROBE
op
write deck.raw all
quit
.endc
.end
"""


def output_voltage(run_dir: Path, scale: float = 1.0) -> dict:
    plot = read_raw(run_dir / "deck.raw")[0]
    return {"out": scale * float(plot["v(out)"][0].real)}


def broken_measure(run_dir: Path) -> dict:
    raise ValueError("no crossing in this waveform")


def echoed(run_dir: Path) -> dict:
    for line in (run_dir / "deck.log").read_text().splitlines():
        if line.startswith("probe="):
            return {"probe": line.removeprefix("probe=")}
    raise ValueError("ngspice echoed no probe line")


def rc_deck(tmp_path: Path, r2: str = "2k") -> Deck:
    include = tmp_path / "empty.spice"
    if not include.exists():
        include.write_text("* nothing to define\n")
    return Deck("rc", RC_DECK.format(include=include, r2=r2), includes=[include])


def cache_files(root: Path) -> list[Path]:
    return sorted((root / "build" / "cache").glob("*")) if (root / "build" / "cache").exists() else []


# Cache key

def test_key_follows_included_bytes(tmp_path):
    deck = rc_deck(tmp_path)
    before = deck_key(deck, "m")
    deck.includes[0].write_text("* nothing to define, edited\n")
    assert deck_key(deck, "m") != before


def test_key_follows_measure_arguments(tmp_path):
    deck = rc_deck(tmp_path)
    first = measure_name(functools.partial(output_voltage, scale=1.0))
    second = measure_name(functools.partial(output_voltage, scale=2.0))
    assert first != second
    assert deck_key(deck, first) != deck_key(deck, second)
    assert deck_key(deck, first) == deck_key(deck, first)


def test_key_follows_measure_version(tmp_path, monkeypatch):
    deck = rc_deck(tmp_path)
    before = deck_key(deck, "m")
    monkeypatch.setattr(runner, "MEASURE_VERSION", runner.MEASURE_VERSION + "-next")
    assert deck_key(deck, "m") != before


def test_key_follows_environment(tmp_path):
    deck = rc_deck(tmp_path)
    keys = set()
    for env in ({}, {"PDK_ROOT": "a"}, {"PDK_ROOT": "b"}, {"PDK_ROOT": "a", "PDK": "b"}):
        deck.env = env
        keys.add(deck_key(deck, "m"))
    assert len(keys) == 4
    deck.env = {"PDK": "b", "PDK_ROOT": "a"}
    assert deck_key(deck, "m") in keys


def test_missing_include_raises(tmp_path):
    deck = Deck("rc", RC_DECK.format(include=tmp_path / "gone.spice", r2="2k"),
                includes=[tmp_path / "gone.spice"])
    with pytest.raises(SpiceError, match="gone.spice"):
        deck_key(deck, "m")
    with pytest.raises(SpiceError, match="gone.spice"):
        run_one(deck, output_voltage, root=tmp_path)
    assert not (tmp_path / "build").exists()


# Runs

def test_ngspice_error_raises_with_deck_path(tmp_path):
    deck = rc_deck(tmp_path)
    deck.text = deck.text.replace("r2 out 0 2k", "x2 out 0 nosuchsub")
    with pytest.raises(SpiceError) as caught:
        run_one(deck, output_voltage, root=tmp_path)
    run_dir = tmp_path / "build" / "runs" / deck_key(deck, measure_name(output_voltage))
    assert str(run_dir / "deck.sp") in str(caught.value)
    assert cache_files(tmp_path) == []


def test_failed_measure_not_cached(tmp_path):
    deck = rc_deck(tmp_path)
    with pytest.raises(SpiceError, match="no crossing") as caught:
        run_one(deck, broken_measure, root=tmp_path)
    assert "deck.sp" in str(caught.value)
    assert cache_files(tmp_path) == []


def test_good_run_cached(tmp_path, monkeypatch):
    deck = rc_deck(tmp_path)
    first = run_one(deck, output_voltage, root=tmp_path)
    assert first["_cached"] is False
    assert first["out"] == pytest.approx(1.2, rel=1e-6)
    assert len(cache_files(tmp_path)) == 1
    run_dir = tmp_path / "build" / "runs" / deck_key(deck, measure_name(output_voltage))
    assert not list(run_dir.glob("*.raw"))

    def no_ngspice(*args, **kwargs):
        raise AssertionError("ngspice ran for a cached deck")

    monkeypatch.setattr(subprocess, "run", no_ngspice)
    (run_dir / "deck.sp").unlink()
    second = run_one(deck, output_voltage, root=tmp_path)
    assert second["_cached"] is True
    assert second["out"] == first["out"]
    assert not (run_dir / "deck.sp").exists()


def test_changed_deck_runs_again(tmp_path):
    first = run_one(rc_deck(tmp_path), output_voltage, root=tmp_path)
    second = run_one(rc_deck(tmp_path, r2="1k"), output_voltage, root=tmp_path)
    assert second["_cached"] is False
    assert (first["out"], second["out"]) == (pytest.approx(1.2, rel=1e-6), pytest.approx(0.9, rel=1e-6))
    assert len(cache_files(tmp_path)) == 2


def test_deck_environment_reaches_ngspice(tmp_path, monkeypatch):
    monkeypatch.delenv("MEBUS_PROBE", raising=False)
    with pytest.raises(SpiceError, match="MEBUS_PROBE: no such variable"):
        run_one(Deck("env", ENV_DECK), echoed, root=tmp_path)
    assert run_one(Deck("env", ENV_DECK, env={"MEBUS_PROBE": "inner"}), echoed, root=tmp_path)["probe"] == "inner"

    # the deck's own value wins over the caller's
    monkeypatch.setenv("MEBUS_PROBE", "outer")
    result = run_one(Deck("env", ENV_DECK, env={"MEBUS_PROBE": "inner"}), echoed, root=tmp_path / "outer")
    assert (result["probe"], result["_cached"]) == ("inner", False)


def test_deck_environment_cannot_lift_the_thread_count(tmp_path):
    deck = Deck("env", ENV_DECK.replace("$MEBUS_PROBE", "$OMP_NUM_THREADS"), env={"OMP_NUM_THREADS": "4"})
    assert run_one(deck, echoed, root=tmp_path)["probe"] == "1"
