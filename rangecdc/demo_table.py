# ----------------------------------------------------------------------------
# demo_table.py  code table of a convert run for make demo
# ----------------------------------------------------------------------------
"""Prints the codes and the unmet rows of one convert run:
python3 -m rangecdc.demo_table RUN [--bench convert] [--corner tt]

RUN is the folder of a `signoff sim` run. Its spec/BENCH/CORNER holds
cases.txt (label, first electrode, electrode, Cr and record of each case,
as rangecdc.run_cases writes it) and command.log (the figures it printed),
and spec/table.md holds each row's status. The command exits 1 only when a conversion did not run.
"""
import argparse
import os
import re
import sys

from rangecdc.codes import CodeError, ideal_code


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
def read_cases(text):
    cases = []
    for line in text.splitlines():
        words = line.split()
        if len(words) != 5:
            raise TableError(f"cases.txt: unreadable line: {line!r}")
        try:
            cases.append((words[0], float(words[1]) * 1e12, float(words[2]) * 1e12,
                          float(words[3]) * 1e12, words[4]))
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


def case_codes(figures, label):
    """Codes code_LABEL_1, code_LABEL_2, ... numbered from 1 without a gap."""
    numbers = sorted(int(match.group(1)) for key in figures
                     if (match := re.fullmatch(rf"code_{label}_(\d+)", key)))
    if not numbers:
        raise TableError(f"command.log: no code of case {label}")
    if numbers != list(range(1, len(numbers) + 1)):
        raise TableError(f"command.log: codes of case {label} are numbered {numbers}")
    codes = []
    for number in numbers:
        value = figures[f"code_{label}_{number}"]
        if value != int(value) or not 0 <= value <= 255:
            raise TableError(f"command.log: code_{label}_{number} = {value:g} is no code")
        codes.append(int(value))
    return codes


def rows(cases, figures):
    """One row per case: label, Cs, Cr, its codes, equation (5) and the worst
    error, the first code judged against the case's first electrode."""
    logged = {match.group(1) for key in figures
              if (match := re.fullmatch(r"code_(\w+?)_\d+", key))}
    listed = {label for label, _, _, _, _ in cases}
    if logged != listed:
        raise TableError(f"cases {sorted(listed)} and codes {sorted(logged)} differ")
    table = []
    for label, first, cs, cr, _ in cases:
        codes = case_codes(figures, label)
        ideal = ideal_code(cs, cr)
        error = max([abs(codes[0] - ideal_code(first, cr))]
                    + [abs(code - ideal) for code in codes[1:]])
        table.append((label, cs, cr, codes, ideal, error))
    counts = {len(codes) for _, _, _, codes, _, _ in table}
    if len(counts) != 1:
        raise TableError("command.log: the cases have different numbers of codes")
    return table


def format_table(table):
    width = max(5, 4 * len(table[0][3]) - 1)
    lines = [f"{'case':<6} {'Cs (pF)':>8} {'Cr (pF)':>8} {'codes':>{width}} "
             f"{'eq. (5)':>8} {'error (LSB)':>12}"]
    for label, cs, cr, codes, ideal, error in table:
        text = " ".join(f"{code:3d}" for code in codes)
        lines.append(f"{label:<6} {cs:8.2f} {cr:8.4f} {text:>{width}} {ideal:8.2f} "
                     f"{error:12.2f}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Row status
# ----------------------------------------------------------------------------
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


def read_status(text):
    """Rows of spec/table.md as dictionaries keyed by its header."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise TableError("table.md: no rows")

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise TableError(f"table.md: unreadable line: {line!r}")
        return [cell.strip() for cell in line[1:-1].split("|")]

    header = cells(lines[0])
    if header != HEADER:
        raise TableError(f"table.md: unexpected header {header}")
    if set("".join(cells(lines[1]))) - set("-: "):
        raise TableError("table.md: no rule under the header")
    entries = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(HEADER):
            raise TableError(f"table.md: {len(values)} cells in {line!r}")
        entry = dict(zip(HEADER, values))
        if not re.match(r"(met|missed|not measured)\b", entry["Status"]):
            raise TableError(f"table.md: unknown status {entry['Status']!r}")
        entries.append(entry)
    return entries


def unmet(entries):
    """Rows that missed their limit, and rows that gave no value."""
    missed = [entry for entry in entries if entry["Status"].startswith("missed")]
    unmeasured = [entry for entry in entries if entry["Status"].startswith("not measured")]
    return missed, unmeasured


def format_unmet(missed, corner):
    if not missed:
        return f"Every row of the bench is met at {corner}."
    lines = [f"Rows missed at {corner}:"]
    for entry in missed:
        lines.append(f"  {entry['Row']}: {entry['Worst']} {entry['Unit']} "
                     f"against {entry['Limit']}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def read(path):
    with open(path) as handle:
        return handle.read()


def check_records(folder, cases):
    for label, _, _, _, record in cases:
        path = os.path.join(folder, record)
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise TableError(f"case {label} wrote no record {record}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("--bench", default="convert")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    folder = os.path.join(args.run, "spec", args.bench, args.corner)
    try:
        cases = read_cases(read(os.path.join(folder, "cases.txt")))
        check_records(folder, cases)
        print(format_table(rows(cases, read_figures(read(os.path.join(folder, "command.log"))))))
        print()
        missed, unmeasured = unmet(read_status(read(os.path.join(args.run, "spec", "table.md"))))
        print(format_unmet(missed, args.corner))
        if unmeasured:
            names = "; ".join(entry["Row"] for entry in unmeasured)
            raise TableError(f"rows with no value, so the bench did not finish: {names}")
    except (TableError, CodeError, OSError) as error:
        print(f"demo_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
