import io
import re

import pytest

from mebus.progress import Progress
from mebus.spice import runner


class Terminal(io.StringIO):
    def isatty(self):
        return True


class Recorder(Progress):
    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.finished = []

    def advance(self, index, result=None):
        self.finished.append(index)
        super().advance(index, result)


def fake_run(deck, measure, root, keep_raw):
    return {"deck": deck, "_cached": deck % 3 == 0}


def finish(progress, cached=()):
    with progress:
        for index in range(progress.total):
            progress.advance(index, {"_cached": index in cached})


# one line on a log

@pytest.mark.parametrize("first, second", [("ebufn_1", "einvp_2"), ("einvp_2", "ebufn_1")])
def test_log_gets_one_line_per_phase(first, second):
    stream = io.StringIO()
    cells = [first] * 3 + [second] * 2
    finish(Progress("char sky130A sleep", "refine2", cells, stream), cached={0, 4})
    lines = stream.getvalue().splitlines()
    assert len(lines) == 1
    assert re.fullmatch(rf"char sky130A sleep: refine2 5/5 decks \(2 cached\) in \d+\.\d s; "
                        rf"{first} 3, {second} 2", lines[0])


def test_shared_deck_counts_in_total_only():
    stream = io.StringIO()
    finish(Progress("char sky130A sleep", "dc", [None, "ebufn_1"], stream))
    assert stream.getvalue().startswith("char sky130A sleep: dc 2/2 decks (0 cached) in ")
    assert stream.getvalue().endswith("; ebufn_1 1\n")


def test_terminal_gets_a_bar_and_no_line():
    stream = Terminal()
    finish(Progress("check sky130A sleep", "heldout", ["ebufn_1", "einvp_2"], stream))
    text = stream.getvalue()
    assert "2/2" in text and "deck" in text and "check sky130A sleep: heldout" in text
    assert "decks (" not in text


def test_failed_phase_writes_its_line_and_raises():
    stream = io.StringIO()
    with pytest.raises(RuntimeError, match="ngspice"):
        with Progress("char sky130A sleep", "grid", ["ebufn_1", "ebufn_1", "einvp_2"], stream) as progress:
            progress.advance(0)
            raise RuntimeError("ngspice exited with 1")
    lines = stream.getvalue().splitlines()
    assert len(lines) == 1
    assert re.fullmatch(r"char sky130A sleep: grid 1/3 decks \(0 cached\) failed after \d+\.\d s; "
                        r"ebufn_1 1, einvp_2 0", lines[0])


def test_failed_phase_closes_its_bar():
    stream = Terminal()
    with pytest.raises(RuntimeError):
        with Progress("char sky130A sleep", "grid", ["ebufn_1"], stream) as progress:
            raise RuntimeError("ngspice exited with 1")
    assert progress.bar.disable and "failed" in stream.getvalue()


# run_many

@pytest.mark.parametrize("workers", [1, 2])
def test_run_many_advances_per_deck_in_job_order(monkeypatch, workers):
    monkeypatch.setattr(runner, "run_one", fake_run)
    stream = io.StringIO()
    cells = ["ebufn_1"] * 4 + ["einvp_2"] * 2
    progress = Recorder("check sky130A sleep", "heldout", cells, stream)
    results = runner.run_many([(number, None) for number in range(6)], workers, progress=progress)
    assert [result["deck"] for result in results] == list(range(6))
    assert sorted(progress.finished) == list(range(6))
    assert stream.getvalue().startswith("check sky130A sleep: heldout 6/6 decks (2 cached) in ")
    assert stream.getvalue().endswith("; ebufn_1 4, einvp_2 2\n")


def test_run_many_refuses_a_wrong_cell_count(monkeypatch):
    monkeypatch.setattr(runner, "run_one", fake_run)
    with pytest.raises(ValueError, match="1 cells named for 2 decks"):
        runner.run_many([(0, None), (1, None)], 1, progress=Progress("check nets", "ac-moments", ["a"]))
