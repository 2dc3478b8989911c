# ----------------------------------------------------------------------------
# ngspice.py  one ngspice run in a folder of its own
# ----------------------------------------------------------------------------
"""Runs a deck with the corner's header and cell netlists from signoff.

The deck writes its results into case.txt; a run that exits non-zero,
reports an error or writes no case.txt fails.
"""
import os
import re
import subprocess

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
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
