"""One line a sign-off step: its name, its figure, PASS or FAIL."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class StepResult:
    step: str      # e.g. "drc.magic.tapped"
    ok: bool
    figure: str    # the measured number(s), e.g. "count total 0"
    detail: str = ""

    def line(self) -> str:
        return f"{self.step:<28} {'PASS' if self.ok else 'FAIL'}  {self.figure}"
