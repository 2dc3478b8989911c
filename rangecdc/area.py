# ----------------------------------------------------------------------------
# area.py  device-area estimate of the schematic blocks
# ----------------------------------------------------------------------------
"""Sums the device areas of netlisted blocks: python3 -m rangecdc.area NETLIST...

A transistor counts its gate, W L, and its source and drain junctions, as + ad,
as the schematic gives them. A MIM capacitor counts its plate, W L. A metal
resistor counts nothing, because it lies in the routing. This is an estimate
of the active area and not a layout: spacing, wells, guard rings and routing
are left out.
"""
import argparse
import re
import sys

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$")
RESISTOR = re.compile(r"sky130_fd_pr__res_generic_m\d$")


class AreaError(ValueError):
    pass


def logical_lines(text):
    """Netlist lines with their continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(words, names, line):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    try:
        return [float(values[name]) for name in names]
    except KeyError as missing:
        raise AreaError(f"no {missing} in: {line}") from None
    except ValueError:
        raise AreaError(f"unreadable value in: {line}") from None


def device_area(line):
    """Area of one instance line in um2, or None for a line that is no device."""
    words = line.split()
    if words[0][0].upper() not in "XCRM":
        return None
    models = [word for word in words if word.startswith("sky130_fd_pr__")]
    if not models:
        return None
    model = models[0]
    if TRANSISTOR.match(model):
        width, length, drain, source = parameters(words, ("w", "l", "ad", "as"), line)
        return width * length + drain + source
    if CAPACITOR.match(model):
        width, length = parameters(words, ("w", "l"), line)
        return width * length
    if RESISTOR.match(model):
        return 0.0
    raise AreaError(f"unknown device {model} in: {line}")


def netlist_area(text):
    """Device area of every subcircuit in a netlist, in um2."""
    areas = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1]
            areas[current] = 0.0
        elif word == ".ends":
            current = None
        elif current is not None:
            area = device_area(line)
            if area is not None:
                areas[current] += area
    if not areas:
        raise AreaError("no subcircuit found")
    if current is not None:
        raise AreaError(f"subcircuit {current} has no .ends")
    return areas


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in args.netlists:
            with open(path) as handle:
                for cell, area in netlist_area(handle.read()).items():
                    print(f"{cell}_device_area_um2 = {area:.0f}")
    except (AreaError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
