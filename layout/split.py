"""The extracted core with M5's gate brought out: jindamp_core_split.

The loop bench breaks the loop at the second stage's input, which opens the Cm1
loop as well as the outer one. In the drawn core that point lies inside the
extracted netlist, so we make a copy of the netlist in which every gate on v1
moves to a new port v1g, and v1 itself becomes a port. Only M5 and its cascode
have their gates on v1; a gate on v1 with no terminal inside stage 2's instance
is refused, since it would mean the copy breaks something else. The wiring's
capacitance stays on v1, on the driving side of the break.

    python3 layout/split.py CORE.spice STAGE2_INSTANCE OUT.spice
"""
import sys

from merge import MOS_MODELS

CORE = "jindamp_core"
SPLIT = "jindamp_core_split"


class SplitError(ValueError):
    pass


def split(lines: list[str], stage2: str) -> list[str]:
    out, moved, in_core = [], 0, False
    for line in lines:
        parts = line.split()
        if not parts:
            out.append(line)
            continue
        if parts[0].lower() == ".subckt" and len(parts) > 1 and parts[1] == CORE:
            if "v1" in parts[2:] or "v1g" in parts[2:]:
                raise SplitError("the core already has a port v1 or v1g")
            in_core = True
            out.append(" ".join([".subckt", SPLIT] + parts[2:] + ["v1", "v1g"]) + "\n")
            continue
        if parts[0].lower() == ".ends" and in_core:
            in_core = False
            out.append(f".ends {SPLIT}\n")
            continue
        if parts[0].lower().startswith("+"):
            raise SplitError("continuation lines are not read: " + line.strip())
        if in_core and parts[0][0] in "xX" and len(parts) > 5 and parts[5].lower() in MOS_MODELS:
            d, g, s = parts[1:4]
            if g == "v1":
                if not any(n.startswith(stage2 + "_") for n in (d, s)):
                    raise SplitError(f"a gate on v1 outside {stage2}: {line.strip()}")
                parts[2] = "v1g"
                moved += 1
                out.append(" ".join(parts) + "\n")
                continue
        out.append(line)
    if in_core:
        raise SplitError(f"no .ends for {CORE}")
    if moved == 0:
        raise SplitError(f"no subcircuit {CORE} with a gate on v1")
    return out


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            lines = split(f.readlines(), argv[2])
    except (OSError, SplitError) as err:
        print(f"split.py: {argv[1]}: {err}", file=sys.stderr)
        return 1
    with open(argv[3], "w") as f:
        f.writelines(lines)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
