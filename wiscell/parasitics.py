"""Scale the wiring resistors and capacitors of an extracted netlist, for the corner crossing study

Sign-off's RC corners choose the kit's resistor and capacitor device models,
and leave the wiring that Magic extracted as it is. The corner crossing study
(Corner crossings, the study document) bounds the wiring's own spread by scaling every
extracted wiring resistor (Rw...) and capacitor (Cw...) by one factor each.

    python -m wiscell.parasitics IN OUT R_FACTOR C_FACTOR
"""

import sys
from pathlib import Path


class ParasiticsError(ValueError):
    """A netlist that can't be scaled."""


def scale(text: str, r_factor: float, c_factor: float) -> str:
    """The netlist with every Rw and Cw value scaled; every other line as it was."""
    if not (r_factor > 0 and c_factor > 0):
        raise ParasiticsError(f"factors must be positive, not {r_factor} and {c_factor}")
    lines, counts = [], {"R": 0, "C": 0}
    for number, line in enumerate(text.splitlines(), 1):
        kind = line[:2]
        if kind in ("Rw", "Cw"):
            fields = line.split()
            if len(fields) != 4:
                raise ParasiticsError(f"line {number}: a wiring element needs a name, two nets and a value: {line!r}")
            try:
                value = float(fields[3])
            except ValueError:
                raise ParasiticsError(f"line {number}: {fields[3]!r} is not a value") from None
            if not value > 0:
                raise ParasiticsError(f"line {number}: {fields[3]!r} is not a positive value")
            factor = r_factor if kind == "Rw" else c_factor
            fields[3] = f"{value * factor:.6g}"
            line = " ".join(fields)
            counts[kind[0]] += 1
        lines.append(line)
    if not counts["R"] or not counts["C"]:
        raise ParasiticsError(f"{counts['R']} wiring resistors and {counts['C']} capacitors; an R+C extraction has both")
    return "\n".join(lines) + "\n"


def main(argv: list) -> int:
    if len(argv) != 4:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        if not source.is_file():
            raise ParasiticsError(f"{source}: no such netlist")
        text = scale(source.read_text(), float(argv[2]), float(argv[3]))
    except (ParasiticsError, ValueError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}: wiring resistors x {argv[2]}, capacitors x {argv[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
