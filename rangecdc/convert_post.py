# ----------------------------------------------------------------------------
# convert_post.py  codes and errors of the whole-converter benches
# ----------------------------------------------------------------------------
"""Reads the case list that a converter deck writes into its run folder.

Each line of the list is: label, Cs in farad, Cr in farad, raw file name.
The raw file holds time, v(code7) .. v(code0) and v(valid).
"""
import argparse
import os
import sys

from rangecdc import comp_levels
from rangecdc.codes import CodeError, decode, error_lsb, ideal_code, worst
from rangecdc.rawfile import RawFileError, read_raw

CONVERSIONS = 2


def read_cases(path):
    cases = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 4:
                raise CodeError(f"{path}:{number}: expected 4 fields")
            label, cs, cr, raw = fields
            try:
                cases.append((label, float(cs), float(cr), raw))
            except ValueError as error:
                raise CodeError(f"{path}:{number}: bad number") from error
    if not cases:
        raise CodeError(f"{path}: no cases")
    return cases


def case_codes(folder, raw, vdd):
    waves = read_raw(os.path.join(folder, raw))
    try:
        bits = [waves[f"v(code{bit})"] for bit in range(7, -1, -1)]
        valid = waves["v(valid)"]
        time = waves["time"]
    except KeyError as error:
        raise CodeError(f"{raw}: missing vector {error}") from error
    return [code for _, code in decode(time, bits, valid, vdd)]


def measure(folder, cases_file, vdd):
    """Lines of figures for every case, and the codes by label."""
    lines = []
    errors = []
    codes_by_label = {}
    undecided = []
    for label, cs, cr, raw in read_cases(os.path.join(folder, cases_file)):
        codes = case_codes(folder, raw, vdd)
        undecided.append(comp_levels.record_undecided(
            os.path.join(folder, raw), vdd, CONVERSIONS))
        if len(codes) < CONVERSIONS:
            raise CodeError(f"{label}: {len(codes)} conversions, "
                            f"expected {CONVERSIONS}")
        codes = codes[:CONVERSIONS]
        codes_by_label[label] = codes
        lines.append(f"cr_pf_{label} = {cr * 1e12:.4f}")
        lines.append(f"ideal_{label} = {ideal_code(cs, cr):.3f}")
        for number, code in enumerate(codes, 1):
            lines.append(f"code_{label}_{number} = {code}")
        for number, code in enumerate(codes, 1):
            error = error_lsb(code, cs, cr)
            errors.append(error)
            lines.append(f"error_lsb_{label}_{number} = {error:.3f}")
    lines.append(f"error_lsb = {worst(errors)[0]:.3f}")
    if None not in undecided:
        lines.append(f"comp_undecided = {sum(undecided)}")
    return lines, codes_by_label


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cases", nargs="?", default="convert.cases")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float,
                        default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    parser.add_argument("--shift", nargs=2, metavar=("LOW", "HIGH"),
                        help="also print code_shift_lsb between two labels")
    args = parser.parse_args(argv)
    try:
        lines, codes = measure(args.folder, args.cases, args.vdd)
        if args.shift:
            low, high = args.shift
            if low not in codes or high not in codes:
                raise CodeError(f"labels {low} and {high} are not both present")
            shifts = [a - b for a, b in zip(codes[high], codes[low])]
            lines.append(f"code_shift_lsb = {worst(shifts)[0]:g}")
    except (CodeError, RawFileError, OSError) as error:
        print(f"convert_post: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
