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
import sys
from concurrent.futures import ThreadPoolExecutor

from rangecdc import blocks, convert_post, hold_post, model
from rangecdc.ngspice import RunError, case_deck, run_case, signoff_environment

PARALLEL_RUNS = 3
FULL_SCALE = 256
CARRY_OFFSET = 0.3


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


def carry_cases(codes, cr, offset=CARRY_OFFSET, extra=None, first=None):
    """Two electrodes for each code, whose equation (5) values sit offset
    below and above the rounding threshold at code - 0.5. With first as
    (below, above), the case below converts the electrode `below` first and
    the case above the electrode `above`, and then steps to its own."""
    cases = []
    for code in codes:
        for index, (side, sign) in enumerate((("lo", -1), ("hi", 1))):
            value = code - 0.5 + sign * offset
            if not 0 < value < FULL_SCALE:
                raise RunError(f"carry code {code} is out of range")
            cs = cr * (FULL_SCALE + value) / (FULL_SCALE - value)
            params = {"cs": f"{cs:.6e}"}
            if first:
                params["cs0"] = first[index]
            params.update(extra or {})
            cases.append((f"c{code}{side}", params))
    return cases


def model_lines(parameters, cases, codes):
    """Model code of every case and the largest distance of a transistor
    code from it. The first conversion of a case is judged against the
    model's code of the first electrode."""
    lines = []
    deltas = []
    for label, first, cs in cases:
        if label not in codes:
            raise RunError(f"{label}: no transistor codes")
        predicted = int(model.convert(cs, parameters)[0])
        if first != cs:
            before = int(model.convert(first, parameters)[0])
            lines.append(f"model_code_first_{label} = {before}")
        else:
            before = predicted
        lines.append(f"model_code_{label} = {predicted}")
        deltas += [abs(code - (before if number == 0 else predicted))
                   for number, code in enumerate(codes[label])]
    if not deltas:
        raise RunError("no codes to compare with the model")
    lines.append(f"code_delta = {max(deltas)}")
    return lines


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
    parser.add_argument("--carry-from", nargs=2, metavar=("BELOW", "ABOVE"),
                        help="electrodes that the cases below and above each "
                             "carry convert first")
    parser.add_argument("--measure", choices=("convert", "hold"), required=True)
    parser.add_argument("--shift", nargs=2, metavar=("LOW", "HIGH"))
    parser.add_argument("--settle", action="store_true",
                        help="also measure the DAC settling error")
    parser.add_argument("--conversions", type=int, default=convert_post.CONVERSIONS,
                        help="conversions of each case, all of them judged")
    parser.add_argument("--model", action="store_true",
                        help="also simulate the model's blocks and print each "
                             "case's model code and code_delta")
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
                                 corner_cr(folder, header, netlist), extra=extra,
                                 first=args.carry_from)
        if not cases:
            raise RunError("no cases")
        if args.conversions != convert_post.CONVERSIONS:
            for _, params in cases:
                params["conversions"] = str(args.conversions)

        def one(case):
            label, params = case
            deck = case_deck(template, root, header, netlist, params)
            return label, run_case(os.path.join(folder, label), deck)

        # the model's blocks run beside the cases, in a worker of their own
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS + args.model) as pool:
            blocks_run = pool.submit(blocks.simulate, folder, header, netlist,
                                     root) if args.model else None
            results = list(pool.map(one, cases))
            parameters = blocks_run.result()[0] if args.model else None

        lines = []
        for label, fields in results:
            if args.measure == "convert":
                if len(fields) != 3:
                    raise RunError(f"{label}: case.txt needs both electrodes and Cr")
                lines.append(f"{label} {' '.join(fields)} {label}/case.raw")
            else:
                lines.append(f"{label} {label}/case.raw")
        with open(os.path.join(folder, "cases.txt"), "w") as handle:
            handle.write("\n".join(lines) + "\n")
    except (RunError, model.ModelError, OSError) as error:
        print(f"run_cases: {error}", file=sys.stderr)
        return 1

    if args.measure == "hold":
        return hold_post.main(["--folder", folder, "cases.txt"])
    try:
        vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        lines, codes = convert_post.report(folder, "cases.txt", vdd, args.settle,
                                           args.shift, args.conversions)
        if args.model:
            electrodes = [(label, first, cs) for label, first, cs, _, _
                          in convert_post.read_cases(os.path.join(folder, "cases.txt"))]
            lines += model_lines(parameters, electrodes, codes)
    except (convert_post.CodeError, convert_post.RawFileError, RunError,
            model.ModelError, OSError) as error:
        print(f"run_cases: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
