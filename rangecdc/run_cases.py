# ----------------------------------------------------------------------------
# run_cases.py  runs one deck per case and measures the records
# ----------------------------------------------------------------------------
"""Command bench for the whole-converter decks.

ngspice keeps the state of a d_cosim instance across `reset`, so each case
of a deck runs in its own ngspice process and folder. Every case deck gets
the corner's header and cell netlists from signoff, then its own parameters.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from rangecdc import convert_post, hold_post

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
PARALLEL_RUNS = 3
FULL_SCALE = 256
CARRY_OFFSET = 0.3
ERROR_LINE = re.compile(r"^\s*Error\b|fatal|aborted|timestep too small",
                        re.IGNORECASE | re.MULTILINE)


class RunError(RuntimeError):
    pass


def signoff_environment():
    """Run folder, corner header and cell netlists that signoff provides."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise RunError(f"{error} is not set; run under signoff") from error


def parse_case(words):
    label, *assignments = words
    if not re.fullmatch(r"[A-Za-z0-9]+", label):
        raise RunError(f"case label {label!r} must be letters and digits")
    params = {}
    for assignment in assignments:
        name, _, value = assignment.partition("=")
        if not name or not value:
            raise RunError(f"case {label}: bad parameter {assignment!r}")
        params[name] = value
    return label, params


def case_deck(template, root, header, netlist, params):
    """The deck with the corner and cells after its title, and the case
    parameters last. ngspice keeps the last value of a parameter, so a case
    overrides a default that the deck sets itself."""
    body = template.replace("$ROOT", root)
    lines = body.rstrip("\n").splitlines()
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise RunError("the case deck must end with .end")
    title, rest, end = lines[0], lines[1:-1], lines[-1]
    setup = [f'.include "{header}"', f'.include "{netlist}"']
    values = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([title] + setup + rest + values + [end]) + "\n"


def corner_cr(folder, header, netlist):
    """Cr of sc_interface's MIM capacitor at the corner, in farad."""
    deck = "\n".join([
        "* reference capacitor of sc_interface at this corner",
        f'.include "{header}"', f'.include "{netlist}"',
        "xsc" + " 0" * 20 + " sc_interface",
        ".control", "op", "let crv = @c.xsc.xcr.c1[capacitance]",
        'echo "$&crv" > case.txt', ".endc", ".end"]) + "\n"
    fields = run_case(os.path.join(folder, "cr"), deck)
    try:
        value = float(fields[0])
    except (IndexError, ValueError) as error:
        raise RunError(f"Cr probe wrote {fields!r}") from error
    if not 0.5e-12 < value < 2e-12:
        raise RunError(f"Cr probe read {value:g} F")
    return value


def carry_cases(codes, cr, offset=CARRY_OFFSET, extra=None):
    """Two electrodes for each code, whose equation (5) values sit offset
    below and above the rounding threshold at code - 0.5."""
    cases = []
    for code in codes:
        for side, sign in (("lo", -1), ("hi", 1)):
            value = code - 0.5 + sign * offset
            if not 0 < value < FULL_SCALE:
                raise RunError(f"carry code {code} is out of range")
            cs = cr * (FULL_SCALE + value) / (FULL_SCALE - value)
            params = {"cs": f"{cs:.6e}"}
            params.update(extra or {})
            cases.append((f"c{code}{side}", params))
    return cases


def run_case(folder, deck):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "case.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, "case.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "case.log")) as log:
        text = log.read()
    if result.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {result.returncode}")
    match = ERROR_LINE.search(text)
    if match:
        line = text[match.start():text.find("\n", match.start())]
        raise RunError(f"{folder}: ngspice reported {line.strip()!r}")
    case_file = os.path.join(folder, "case.txt")
    if not os.path.isfile(case_file):
        raise RunError(f"{folder}: the deck wrote no case.txt")
    with open(case_file) as handle:
        return handle.read().split()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--case", nargs="+", action="append", default=[],
                        metavar="LABEL [NAME=VALUE ...]")
    parser.add_argument("--carries", nargs="+", type=int, metavar="CODE",
                        help="add electrodes either side of each code's carry, "
                             "from the corner's own Cr")
    parser.add_argument("--carry-param", nargs="+", default=[],
                        metavar="NAME=VALUE", help="parameters of the carry cases")
    parser.add_argument("--measure", choices=("convert", "hold"), required=True)
    parser.add_argument("--shift", nargs=2, metavar=("LOW", "HIGH"))
    parser.add_argument("--settle", action="store_true",
                        help="also measure the DAC settling error")
    args = parser.parse_args(argv)

    try:
        folder, header, netlist = signoff_environment()
        root = os.path.abspath(os.getcwd())
        with open(args.deck) as handle:
            template = handle.read()
        cases = [parse_case(words) for words in args.case]
        if args.carries:
            extra = parse_case(["carry"] + args.carry_param)[1]
            cases += carry_cases(args.carries,
                                 corner_cr(folder, header, netlist), extra=extra)
        if not cases:
            raise RunError("no cases")

        def one(case):
            label, params = case
            deck = case_deck(template, root, header, netlist, params)
            return label, run_case(os.path.join(folder, label), deck)

        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            results = list(pool.map(one, cases))

        lines = []
        for label, fields in results:
            if args.measure == "convert":
                if len(fields) != 2:
                    raise RunError(f"{label}: case.txt needs Cs and Cr")
                lines.append(f"{label} {fields[0]} {fields[1]} {label}/case.raw")
            else:
                lines.append(f"{label} {label}/case.raw")
        with open(os.path.join(folder, "cases.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except (RunError, OSError) as error:
        print(f"run_cases: {error}", file=sys.stderr)
        return 1

    post = ["--folder", folder, "cases.txt"]
    if args.measure == "convert":
        if args.shift:
            post += ["--shift"] + args.shift
        if args.settle:
            post += ["--settle"]
        return convert_post.main(post)
    return hold_post.main(post)


if __name__ == "__main__":
    sys.exit(main())
