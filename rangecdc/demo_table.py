# ----------------------------------------------------------------------------
# demo_table.py  code table of a convert run for make demo
# ----------------------------------------------------------------------------
"""Prints the codes of one convert run: python3 -m rangecdc.demo_table FOLDER

FOLDER holds cases.txt (label, first electrode, electrode, Cr and record of
each case, as rangecdc.run_cases writes it) and command.log (the figures it printed).
"""
import argparse
import re
import sys

from rangecdc.codes import CodeError, ideal_code


class TableError(ValueError):
    pass


def read_cases(text):
    cases = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 5:
            raise TableError(f"cases.txt: unreadable line: {line!r}")
        try:
            cases.append((words[0], float(words[1]) * 1e12, float(words[2]) * 1e12,
                          float(words[3]) * 1e12))
        except ValueError:
            raise TableError(f"cases.txt: unreadable value: {line!r}") from None
    if not cases:
        raise TableError("cases.txt: no case")
    return cases


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"command.log: unreadable value: {line!r}") from None
    return figures


def rows(cases, figures):
    """One row per case: Cs, Cr, both codes, equation (5) and the worse
    error, the first code judged against the case's first electrode."""
    logged = {re.fullmatch(r"code_(\w+)_[12]", key).group(1)
              for key in figures if re.fullmatch(r"code_(\w+)_[12]", key)}
    listed = {label for label, _, _, _ in cases}
    if logged != listed:
        raise TableError(f"cases {sorted(listed)} and codes {sorted(logged)} differ")
    table = []
    for label, first, cs, cr in cases:
        try:
            codes = [int(figures[f"code_{label}_{number}"]) for number in (1, 2)]
        except KeyError as missing:
            raise TableError(f"command.log: no {missing}") from None
        ideal = ideal_code(cs, cr)
        error = max(abs(codes[0] - ideal_code(first, cr)), abs(codes[1] - ideal))
        table.append((cs, cr, codes[0], codes[1], ideal, error))
    return table


def format_table(table):
    lines = [f"{'Cs (pF)':>8} {'Cr (pF)':>8} {'code 1':>7} {'code 2':>7} "
             f"{'eq. (5)':>8} {'error (LSB)':>12}"]
    for cs, cr, first, second, ideal, error in table:
        lines.append(f"{cs:8.2f} {cr:8.4f} {first:7d} {second:7d} {ideal:8.2f} {error:12.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        with open(f"{args.folder}/cases.txt") as handle:
            cases = read_cases(handle.read())
        with open(f"{args.folder}/command.log") as handle:
            figures = read_figures(handle.read())
        print(format_table(rows(cases, figures)))
    except (TableError, CodeError, OSError) as error:
        print(f"demo_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
