"""The figures that one bench run printed ("name = number" in its logs), read back from a signoff run folder."""
import re
from pathlib import Path

# One figure a line, as the benches and the model's decks print them: a name of
# letters, digits and '_' (no digit first, any case), '=' with or without
# spaces, and one value. A line with more after the value (ngspice's ".meas ...
# at= ...") or a name in brackets or with dots (v(out), xdut.x) is no figure.
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$")
LOGS = ("run.log", "post.log", "command.log")


class PrintedError(Exception):
    """A run folder or a figure is missing, or a printed value is unreadable."""


def parse_figures(text: str) -> dict:
    """Every figure line of text as {name: number}; the last value printed under a
    name wins. A figure line whose value is not a number raises PrintedError."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            raise PrintedError(f"unreadable value in {line.strip()!r}") from None
    return out


def read_printed(folder) -> dict:
    """Every figure line of the run's logs (parse_figures), in the order run.log,
    post.log, command.log. A folder without any log, or a figure line whose value
    is not a number, raises PrintedError."""
    folder = Path(folder)
    logs = [folder / n for n in LOGS if (folder / n).is_file()]
    if not logs:
        raise PrintedError(f"{folder}: no run.log, post.log or command.log")
    out = {}
    for log in logs:
        try:
            out.update(parse_figures(log.read_text(errors="replace")))
        except PrintedError as exc:
            raise PrintedError(f"{log}: {exc}") from None
    return out


def figure(spec_dir, bench: str, corner: str, name: str) -> float:
    """One printed figure of BENCH at CORNER (a folder spec/BENCH/CORNER of the run)."""
    figs = read_printed(Path(spec_dir) / bench / corner)
    if name not in figs:
        raise PrintedError(f"{bench} at {corner}: {name} was not printed")
    return figs[name]
