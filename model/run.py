"""Runs one model deck in ngspice and reads the "name = value" lines that it echoes."""
import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class SimError(RuntimeError):
    """A simulation failed or did not print what the model needs."""


def parse_figures(text: str) -> dict:
    """Every 'name = number' line; a value that is not a number fails."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if not m:
            continue
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError as exc:
            raise SimError(f"unreadable value in line {line!r}") from exc
    return out


def ngspice(deck: str, folder: Path, name: str, need=(), timeout: int = 1800) -> dict:
    """Write folder/name.sp, run it in batch mode there, and return its figures.

    need: names that must be printed; a missing one, an ngspice error or a
    non-zero exit raises SimError.
    """
    folder.mkdir(parents=True, exist_ok=True)
    sp = folder / f"{name}.sp"
    sp.write_text(deck)
    res = subprocess.run(["ngspice", "-b", sp.name], cwd=folder, capture_output=True,
                         text=True, timeout=timeout)
    log = res.stdout + res.stderr
    (folder / f"{name}.log").write_text(log)
    if res.returncode != 0:
        raise SimError(f"{name}: ngspice exited {res.returncode} (see {name}.log)")
    for line in log.splitlines():
        if line.startswith("Error") or "Simulation interrupted" in line \
                or "no simulations run" in line:
            raise SimError(f"{name}: {line.strip()}")
    figs = parse_figures(res.stdout)
    missing = [n for n in need if n not in figs]
    if missing:
        raise SimError(f"{name}: not printed: {', '.join(missing[:5])}")
    return figs
