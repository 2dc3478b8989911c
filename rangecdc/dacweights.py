# ----------------------------------------------------------------------------
# dacweights.py  DNL and INL from the DAC bit currents
# ----------------------------------------------------------------------------
"""Reads the bit currents that the dacweights bench prints in run.log."""
import argparse
import math
import os
import re
import sys

from rangecdc.codes import BITS, CodeError, FULL_SCALE, worst

LINE = re.compile(r"^\s*i_(b[0-7]|bh)_pa\s*=\s*(\S+)\s*$")


def read_currents(text):
    """Bit currents in pA, keyed b7..b0 and bh; every one must be present once."""
    currents = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in currents:
            raise CodeError(f"{name} is printed twice")
        try:
            current = float(value)
        except ValueError as error:
            raise CodeError(f"{name}: {value!r} is not a number") from error
        if not math.isfinite(current) or current <= 0:
            raise CodeError(f"{name}: current {current} pA is not positive")
        currents[name] = current
    names = [f"b{bit}" for bit in range(BITS)] + ["bh"]
    missing = [name for name in names if name not in currents]
    if missing:
        raise CodeError(f"no current for {', '.join(missing)}")
    return currents


def transfer(weights):
    """Output of every code, weights listed from b0 up."""
    if len(weights) != BITS:
        raise CodeError(f"expected {BITS} weights, got {len(weights)}")
    return [sum(w for bit, w in enumerate(weights) if code >> bit & 1)
            for code in range(FULL_SCALE)]


def linearity(weights):
    """DNL and INL of every code in LSB against the end-point line, weights from b0 up.

    The LSB is the full-scale output over 255, so DNL is that of codes 1 to
    255 and INL is zero at codes 0 and 255.
    """
    output = transfer(weights)
    lsb = output[-1] / (FULL_SCALE - 1)
    if not lsb > 0:
        raise CodeError("full-scale output is not positive")
    dnl = [(output[code] - output[code - 1]) / lsb - 1 for code in range(1, FULL_SCALE)]
    inl = [output[code] / lsb - code for code in range(FULL_SCALE)]
    errors = [w / lsb - 2 ** bit for bit, w in enumerate(weights)]
    return dnl, inl, errors, lsb


def measure(text):
    currents = read_currents(text)
    weights = [currents[f"b{bit}"] for bit in range(BITS)]
    dnl, inl, errors, lsb = linearity(weights)
    dnl_worst, dnl_at = worst(dnl)
    inl_worst, inl_at = worst(inl)
    lines = [f"dnl_lsb = {dnl_worst:.4f}",
             f"dnl_code = {dnl_at + 1}",
             f"inl_lsb = {inl_worst:.4f}",
             f"inl_code = {inl_at}",
             f"lsb_pa = {lsb:.4f}",
             f"weight_bh_lsb = {currents['bh'] / lsb:.4f}"]
    lines += [f"weight_error_b{bit}_lsb = {errors[bit]:.4f}"
              for bit in reversed(range(BITS))]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", nargs="?", default="run.log")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        with open(os.path.join(args.folder, args.log)) as handle:
            lines = measure(handle.read())
    except (CodeError, OSError) as error:
        print(f"dacweights: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
