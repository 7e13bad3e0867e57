"""The loop bench's two Tian probes, and both of them read and judged in one pass."""
from __future__ import annotations

import argparse
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from .loop import LoopError, conditional_margins, is_verdict, margins, read_tian
from .raw import RawError


class Probe(NamedTuple):
    v_file: str      # voltage-injection run
    i_file: str      # current-injection run
    node: str        # the fed-back side of the break
    source: str      # the series source of the probe

    def read(self, folder):
        """(freq, T) from the probe's two runs in folder."""
        folder = Path(folder)
        return read_tian(folder / self.v_file, folder / self.i_file,
                         self.node, self.source)

    def at_load(self, load: str) -> "Probe":
        """The same probe in the datasheet's loop_cl bench, which writes
        loop_cl<load>_out_v.raw and so on for each load."""
        return self._replace(
            v_file=self.v_file.replace("loop_", f"loop_cl{load}_", 1),
            i_file=self.i_file.replace("loop_", f"loop_cl{load}_", 1))


# out to fb: the follower's feedback wire, with the Cm1 loop left closed
OUT_PROBE = Probe("loop_out_v.raw", "loop_out_i.raw", "fb", "vtpo")
# v1 to M5's gate (v1g): this break opens the Cm1 loop too
IN_PROBE = Probe("loop_in_v.raw", "loop_in_i.raw", "v1g", "vtpi")


def describe(exc: BaseException) -> str:
    return f"{type(exc).__name__}: {exc}"


@dataclass
class Judged:
    loops: dict = field(default_factory=dict)    # tag: (freq, T) as read
    passed: dict = field(default_factory=dict)   # tag: what its rule returned
    failed: dict = field(default_factory=dict)   # tag: the exception raised

    @property
    def verdicts(self) -> dict:
        """Probes whose loop was measured and fails the stability rules."""
        return {t: e for t, e in self.failed.items() if is_verdict(e)}

    @property
    def errors(self) -> dict:
        """Probes whose loop could not be measured (a missing or garbled
        file, a sweep too coarse). One of these leaves the whole reading
        unmeasured, even when the other probe's loop is a verdict."""
        return {t: e for t, e in self.failed.items() if not is_verdict(e)}


def judge_probes(folder, rules: dict) -> Judged:
    """Reads each probe of rules ({tag: (probe, rule)}) in folder and applies
    its rule (margins, conditional_margins ...) to the probe's (freq, T).
    Every probe is judged, whatever the others gave."""
    out = Judged()
    for tag, (probe, rule) in rules.items():
        try:
            out.loops[tag] = probe.read(folder)
            out.passed[tag] = rule(*out.loops[tag])
        except (RawError, LoopError) as exc:
            out.failed[tag] = exc
    return out


# The rules for the in probe that the loop posts take by --inner: the ordinary margins,
# or the heavy-load mode's conditional margin.
INNER_RULES = {"nested": margins, "conditional": conditional_margins}


def inner_rule(description: str, argv=None) -> str:
    """The in probe's rule named by a loop post script's --inner option."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--inner", choices=tuple(INNER_RULES), default="nested",
                        help="rule for the in probe: the ordinary margins (default) or "
                             "the conditional margin of the heavy-load mode")
    return parser.parse_args(argv).inner
