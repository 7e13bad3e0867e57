"""Runs one model deck in ngspice and reads the "name = value" lines that it echoes."""
import subprocess
from pathlib import Path

from meas.printed import PrintedError
from meas.printed import parse_figures as _parse_figures


class SimError(RuntimeError):
    """A simulation failed or did not print what the model needs."""


def parse_figures(text: str) -> dict:
    """Every 'name = number' line (meas.printed.parse_figures); a value that is not
    a number fails."""
    try:
        return _parse_figures(text)
    except PrintedError as exc:
        raise SimError(str(exc)) from exc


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
