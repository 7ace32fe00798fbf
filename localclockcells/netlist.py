"""CDL of a cell at any parameter set, rendered from the hand-written default netlist."""

import re
from pathlib import Path

from .params import CELLS, CellParams, parse, rppd_length

DEVICE = re.compile(r"^(M\S+)(\s.*)$", re.IGNORECASE)
RESISTOR = re.compile(r"^(X\S+)\s.*\brppd\b", re.IGNORECASE)


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def render(cell, set_name="default", name=None, given=None):
    """The cell's CDL at parameter set `set_name` (or explicit strings `given`), subcircuit renamed to `name`."""
    params = CellParams.of(cell)
    values = params.check(given if given is not None else params.set(set_name))
    text = (CELLS / cell / f"{cell}.cdl").read_text()
    widths = {}
    for role in ("w_n", "w_p"):
        for device in params.devices.get(role, []):
            widths[device] = (values[role], values["ng"])
    for device, base in params.devices.get("drive", {}).items():
        widths[device] = (parse("w_n", base) * values["drive"], values["drive"])
    # fixed sizes: a finger width, or [finger width, fingers]
    for device, size in params.devices.get("fixed", {}).items():
        finger, fingers = (size, 1) if isinstance(size, str) else size
        if not isinstance(fingers, int) or fingers < 1:
            raise ValueError(f"{cell}: fixed size of {device} needs a whole number of fingers, not {fingers!r}")
        widths[device] = (parse("w_n", finger) * fingers, fingers)
    # tail devices: [finger width, fingers] for each unit of itail
    for device, (finger, fingers) in params.devices.get("itail", {}).items():
        units = round(values["itail"] / parse("itail", params.unit["itail"]))
        widths[device] = (parse("w_n", finger) * fingers * units, fingers * units)
    loads = set(params.devices.get("rload", []))

    lines = []
    seen = set()
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match and match.group(1) in widths:
            width, fingers = widths[match.group(1)]
            seen.add(match.group(1))
            line = re.sub(r"\bw=\S+", f"w={_um(width)}", line)
            if "l" in values:
                line = re.sub(r"\bl=\S+", f"l={_um(values['l'])}", line)
            line = re.sub(r"\bng=\S+", f"ng={fingers}", line)
        elif match:
            raise ValueError(f"{cell}: device {match.group(1)} takes no parameter in params.toml")
        resistor = RESISTOR.match(line)
        if resistor and resistor.group(1) in loads:
            seen.add(resistor.group(1))
            found = re.search(r"\bw=(\S+)", line)
            if found is None:
                raise ValueError(f"{cell}: resistor {resistor.group(1)} has no w=")
            width = parse("w_n", found.group(1))
            line = re.sub(r"\bl=\S+", f"l={_um(rppd_length(values['rload'], width))}", line)
        elif resistor:
            raise ValueError(f"{cell}: resistor {resistor.group(1)} takes no parameter in params.toml")
        if name and line.upper().startswith((".SUBCKT", ".ENDS")):
            line = line.replace(cell, name)
        lines.append(line)
    missing = (set(widths) | loads) - seen
    if missing:
        raise ValueError(f"{cell}: params.toml names devices not in the CDL: {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="render a cell's CDL at a parameter set")
    parser.add_argument("cell")
    parser.add_argument("--set", default="default")
    parser.add_argument("--name")
    parser.add_argument("-o", "--output", type=Path)
    args = parser.parse_args(argv)
    text = render(args.cell, args.set, args.name)
    if args.output:
        args.output.parent.mkdir(parents=True, exist_ok=True)
        args.output.write_text(text)
    else:
        print(text, end="")


if __name__ == "__main__":
    main()
