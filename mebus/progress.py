"""Progress of one phase of decks, a bar on a terminal and one line otherwise."""

from __future__ import annotations

import sys
import time
from typing import TextIO

from tqdm import tqdm


class Progress:
    """One phase of decks, `cells` naming the cell of each deck in job order.

    A deck shared by several cells has None there and counts only in the total.
    A phase without decks shows nothing.
    """

    def __init__(self, title: str, phase: str, cells: list[str | None], stream: TextIO | None = None):
        self.title = title
        self.phase = phase
        self.cells = list(cells)
        self.total = len(self.cells)
        self.stream = stream if stream is not None else sys.stderr
        self.done = 0
        self.cached = 0
        self.by_cell = {cell: 0 for cell in self.cells if cell is not None}
        self.bar = None
        self.started = 0.0

    def __enter__(self) -> Progress:
        self.started = time.monotonic()
        if self.total and self.stream.isatty():
            self.bar = tqdm(total=self.total, desc=f"{self.title}: {self.phase}", unit="deck",
                            file=self.stream, leave=True)
        return self

    def advance(self, index: int, result: dict | None = None) -> None:
        """Deck `index` of the job list has finished."""
        self.done += 1
        if result is not None and result.get("_cached"):
            self.cached += 1
        cell = self.cells[index]
        if cell is not None:
            self.by_cell[cell] += 1
        if self.bar is not None:
            if cell is not None:
                self.bar.set_postfix_str(cell, refresh=False)
            self.bar.update(1)

    def line(self, failed: bool = False) -> str:
        seconds = time.monotonic() - self.started
        ending = f"failed after {seconds:.1f} s" if failed else f"in {seconds:.1f} s"
        text = f"{self.title}: {self.phase} {self.done}/{self.total} decks ({self.cached} cached) {ending}"
        if self.by_cell:
            text += "; " + ", ".join(f"{cell} {count}" for cell, count in self.by_cell.items())
        return text

    def __exit__(self, kind, error, traceback) -> bool:
        if self.bar is not None:
            if error is not None:
                self.bar.set_postfix_str("failed", refresh=False)
            self.bar.close()
        elif self.total:
            self.stream.write(self.line(failed=error is not None) + "\n")
            self.stream.flush()
        return False
