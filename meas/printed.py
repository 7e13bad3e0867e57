"""The figures that one bench run printed ("name = number" in its logs), read back from a signoff run folder."""
import re
from pathlib import Path

LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")


class PrintedError(Exception):
    """A run folder or a figure is missing, or a printed value is unreadable."""


def read_printed(folder) -> dict:
    """Every 'name = number' line of the run's logs (lower-case names, as the benches
    print their figures); the last value printed under a name wins. A folder without
    any log, or a figure line whose value is not a number, raises PrintedError."""
    folder = Path(folder)
    logs = [folder / n for n in LOGS if (folder / n).is_file()]
    if not logs:
        raise PrintedError(f"{folder}: no run.log, post.log or command.log")
    out = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            m = LINE.match(line.strip())
            if not m:
                continue
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                raise PrintedError(f"{log}: unreadable value in {line.strip()!r}") from None
    return out


def figure(spec_dir, bench: str, corner: str, name: str) -> float:
    """One printed figure of BENCH at CORNER (a folder spec/BENCH/CORNER of the run)."""
    figs = read_printed(Path(spec_dir) / bench / corner)
    if name not in figs:
        raise PrintedError(f"{bench} at {corner}: {name} was not printed")
    return figs[name]
