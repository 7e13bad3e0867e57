"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes every finger of a drawn device as its own instance, so the output
stage alone comes out as some 150 MOS instances, and the simulator spends most
of its time evaluating them. Fingers with the same model, length and nets (drain
and source in either order) are one device electrically: we write them as one
instance with the widths, junction areas and perimeters summed and ng set to the
finger count, which the kit's model takes as the same fingers side by side.
Instances with all four terminals on one net carry no current and load no other
net, and are dropped. Capacitors and everything else pass through unchanged,
and a net that only capacitors reach is tied to ground through 1 TOhm. A net
inside a drawn subcell (instance/net) is written instance_net.

Magic gives each net's diffusion area to one of the devices on it and zero to
the others. The kit's model computes areas of its own where `as` is zero, which
would count that diffusion twice, so a merged device whose areas sum to zero gets
`as` at a negligible 1e-24 m2, which the model takes as given.

The sums are exact for the currents and the junction capacitances. Mismatch is
drawn once for the merged device, with the kit's sigma for its whole area, where
the separate fingers each drew their own: the same statistics, other seeds.

With a schematic as the third argument the subcircuit's ports are put in the
schematic's order.

    python3 layout/merge.py IN.spice OUT.spice [SCHEMATIC.sp]
"""
import re
import sys

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
GIVEN_ZERO = "1e-24"


class NetlistError(ValueError):
    pass


def value(text: str) -> float:
    m = NUMBER.match(text.strip())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)


def mos_fields(line: str):
    """(name, [d, g, s, b], model, {param: text}) of a MOS instance, or None."""
    parts = line.split()
    if len(parts) < 6 or not parts[0][0] in "xX":
        return None
    model = parts[5].lower()
    if model not in MOS_MODELS:
        return None
    params = {}
    for item in parts[6:]:
        if "=" not in item:
            raise NetlistError(f"unparsed parameter {item!r} in: {line.strip()}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"no {key} in: {line.strip()}")
    if "m" in params and value(params["m"]) != 1:
        raise NetlistError(f"a multiplier is not merged: {line.strip()}")
    return parts[0], parts[1:5], model, params


def joined(lines: list[str]) -> list[str]:
    """The lines with SPICE's continuation lines (+ ...) joined to the line before."""
    out = []
    for line in lines:
        if line.lstrip().startswith("+"):
            if not out or out[-1].lstrip().startswith("*") or not out[-1].strip():
                raise NetlistError("a continuation line follows no statement: " + line.strip())
            out[-1] = out[-1].rstrip("\n") + " " + line.lstrip()[1:].strip() + "\n"
        else:
            out.append(line)
    return out


def merge(lines: list[str]) -> list[str]:
    """The netlist's lines with parallel MOS fingers merged (see the module's text)."""
    out, groups, order = [], {}, []
    in_subckt = False
    for line in joined(lines):
        low = line.strip().lower()
        if low.startswith(".subckt"):
            in_subckt = True
            start = len(out)
        if low.startswith(".ends"):
            if not in_subckt:
                raise NetlistError(".ends without .subckt")
            out.extend(_write(groups, order))
            out.extend(_tie_floating(out[start:]))
            groups, order, in_subckt = {}, [], False
            out.append(line)
            continue
        fields = mos_fields(line) if in_subckt else None
        if fields is None:
            out.append(line)
            continue
        name, (d, g, s, b), model, params = fields
        if d == g == s == b:
            continue
        swapped = s < d
        key = (model, value(params["l"]), g, b) + ((s, d) if swapped else (d, s))
        if swapped:
            params["as"], params["ad"] = params.get("ad", "0"), params.get("as", "0")
            params["ps"], params["pd"] = params.get("pd", "0"), params.get("ps", "0")
        nf = value(params.get("ng", "1"))
        if key not in groups:
            groups[key] = {"name": name, "params": dict(params),
                           "sums": {k: 0.0 for k in SUMMED}, "ng": 0.0}
            order.append(key)
        group = groups[key]
        for k in SUMMED:
            group["sums"][k] += value(params.get(k, "0"))
        group["ng"] += nf
    if in_subckt:
        raise NetlistError("no .ends")
    return _plain_names(out)


def _plain_names(lines: list[str]) -> list[str]:
    """Nets inside a drawn subcell come out as instance/net; ngspice reads "/" in an
    expression as a division, so they become instance_net (as signoff writes them)."""
    seen, out = {}, []
    for line in lines:
        parts = line.split()
        if not parts or parts[0].startswith("*") or not any("/" in p for p in parts[1:]):
            out.append(line)
            continue
        for i, part in enumerate(parts[1:], start=1):
            if "=" in part or "/" not in part:
                continue
            plain = part.replace("/", "_")
            if seen.setdefault(plain, part) != part:
                raise NetlistError(f"two nets would both be named {plain}: {seen[plain]} and {part}")
            parts[i] = plain
        out.append(" ".join(parts) + "\n")
    names = {p for line in lines for p in line.split()[1:] if "=" not in p and "/" not in p}
    clash = names & set(seen)
    if clash:
        raise NetlistError(f"a net is already named {sorted(clash)[0]}")
    return out


def _tie_floating(lines: list[str]) -> list[str]:
    """A 1 TOhm tie to ground for each net that only capacitors reach (the body
    of a poly resistor, which Magic extracts as a net of its own), so that the
    operating point has a solution."""
    wired, capacitor_nets = {"0"}, []
    for line in lines:
        parts = line.split()
        if not parts or parts[0].startswith("*"):
            continue
        if parts[0].lower() == ".subckt":
            wired.update(parts[2:])
        elif parts[0][0] in "cC":
            if len(parts) < 4:
                raise NetlistError("unparsed capacitor: " + line.strip())
            capacitor_nets += parts[1:3]
        else:
            wired.update(p for p in parts[1:] if "=" not in p)
    floating = sorted(set(capacitor_nets) - wired)
    return [f"Rfloat{i} {net} 0 1e12\n" for i, net in enumerate(floating)]


def _write(groups: dict, order: list) -> list[str]:
    lines = []
    for key in order:
        model, _, g, b, d, s = key
        group = groups[key]
        params = dict(group["params"])
        for k in SUMMED:
            params[k] = f"{group['sums'][k]:.6g}"
        if group["sums"]["as"] == 0:
            params["as"] = GIVEN_ZERO
        params["ng"] = f"{group['ng']:.0f}"
        text = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{group['name']} {d} {g} {s} {b} {model} {text}\n")
    return lines


def schematic_ports(lines: list[str], cell: str) -> list[str]:
    """The port order of subcircuit cell in a schematic's lines."""
    for line in joined(lines):
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise NetlistError(f"no subcircuit {cell} in the schematic")


def reorder_ports(lines: list[str], order: list[str]) -> list[str]:
    """The extracted subcircuit's ports put in the schematic's order: Magic writes
    them in the order in which it read the labels, which need not be it, and makes
    a port of every label, inner nets named for probes too; those stay nets."""
    out = []
    for line in lines:
        parts = line.split()
        if len(parts) > 1 and parts[0].lower() == ".subckt":
            missing = [p for p in order if p not in parts[2:]]
            if missing or len(set(order)) != len(order):
                raise NetlistError(f"ports {' '.join(parts[2:])} lack the schematic's {' '.join(missing)}")
            line = " ".join(parts[:2] + order) + "\n"
        out.append(line)
    return out


def main(argv: list[str]) -> int:
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        lines = f.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"merge.py: no subcircuit in {argv[1]}", file=sys.stderr)
        return 1
    try:
        merged = merge(lines)
        if len(argv) == 4:
            cell = next(line.split()[1] for line in merged if line.lower().startswith(".subckt"))
            with open(argv[3]) as f:
                merged = reorder_ports(merged, schematic_ports(f.readlines(), cell))
    except (NetlistError, OSError) as err:
        print(f"merge.py: {argv[1]}: {err}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as f:
        f.writelines(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
