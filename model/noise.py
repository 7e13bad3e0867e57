"""Input noise density from each device's contribution in the follower's .noise."""
import math
import re

LINE = re.compile(r"^(onoise|inoise)_(\S+) = (\S+)$")


class NoiseError(ValueError):
    """The .noise listing is missing or cannot be read."""


def read(text: str):
    """The device totals (V/rtHz at out, one value each) and the listing's
    onoise_spectrum and inoise_spectrum. A device's parts (flicker, thermal, ...) are
    the names that extend another name with '_'; they are left out of the totals."""
    names, spectrum = {}, {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if not m:
            continue
        kind, name, value = m.groups()
        try:
            v = float(value)
        except ValueError as exc:
            raise NoiseError(f"unreadable line {line!r}") from exc
        if name == "spectrum":
            spectrum[kind] = v
        elif kind == "onoise":
            names.setdefault(name, v)
    if "onoise" not in spectrum or "inoise" not in spectrum or not names:
        raise NoiseError("no onoise_spectrum, inoise_spectrum or device lines")
    ordered = sorted(names)
    parts = set()
    for i, n in enumerate(ordered):
        for m2 in ordered[i + 1:]:
            if not m2.startswith(n):
                break
            if m2.startswith(n + "_"):
                parts.add(m2)
    devices = {n: v for n, v in names.items() if n not in parts}
    return devices, spectrum["onoise"], spectrum["inoise"]


def block_of(device: str) -> str:
    """The block a device sits in (n.xdut.xs1.x62.nsg13_lv_nmos -> xs1); top-level
    elements (the load, the bias resistor) are 'bench'."""
    parts = device.split(".")
    return parts[2] if len(parts) > 3 and parts[1] == "xdut" else "bench"


def input_referred(devices: dict, onoise: float, inoise: float):
    """vn_in = sqrt(sum of the devices' squares) / |gain|, with |gain| = onoise / inoise;
    also each block's share of vn_in squared. The sum must give onoise back within 1%."""
    total = math.sqrt(sum(v * v for v in devices.values()))
    if not (onoise > 0 and inoise > 0):
        raise NoiseError("zero or negative noise spectrum")
    if abs(total / onoise - 1.0) > 0.01:
        raise NoiseError(f"device contributions sum to {total:.4g}, onoise is {onoise:.4g}")
    gain = onoise / inoise
    shares = {}
    for n, v in devices.items():
        shares[block_of(n)] = shares.get(block_of(n), 0.0) + v * v / (total * total)
    return total / gain, shares
