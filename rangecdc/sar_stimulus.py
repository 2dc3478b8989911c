# ----------------------------------------------------------------------------
# sar_stimulus.py  levels and decisions for the SAR logic testbench
# ----------------------------------------------------------------------------
"""Writes the stimulus of logic/tb_sar_logic.sv: python3 -m rangecdc.sar_stimulus FILE

The file holds a header line "conversions N", then N lines of level (LSB),
decisions (comp in the order of the bit cycles, bit 7 first) and expected
code, and a last line "end".
"""
import argparse
import sys

from rangecdc import model
from rangecdc.codes import FULL_SCALE, ideal_code

# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------
# codes either side of whose rounding threshold a level is placed
THRESHOLD_CODES = (1, 2, 64, 127, 128, 129, 160, 192, 255)
THRESHOLD_OFFSET = 0.01
CLIPPED = (-255.9, -3.0, -0.51, 255.5, 255.9, 300.0)
ELECTRODES_PF = (1.5, 5.0, 20.0)
CR_PF = 1.0


class StimulusError(ValueError):
    pass


def levels():
    """Centre of every code, then levels either side of some rounding
    thresholds, clipped levels and the three specified electrodes."""
    values = [float(code) for code in range(FULL_SCALE)]
    for code in THRESHOLD_CODES:
        threshold = code - model.HALF_LSB
        values += [threshold - THRESHOLD_OFFSET, threshold,
                   threshold + THRESHOLD_OFFSET]
    values += list(CLIPPED)
    values += [ideal_code(cs, CR_PF) for cs in ELECTRODES_PF]
    return values


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------
def lines(values):
    text = [f"conversions {len(values)}"]
    seen = set()
    for level in values:
        decisions = model.sar_decisions(level)
        code = model.sar_code(level)
        seen.add(code)
        bits = "".join(str(decision) for decision in decisions)
        text.append(f"{level:.4f} {bits} {code}")
    missing = sorted(set(range(FULL_SCALE)) - seen)
    if missing:
        raise StimulusError(f"no level gives codes {missing}")
    text.append("end")
    return text


def write(path, values=None):
    with open(path, "w") as handle:
        handle.write("\n".join(lines(levels() if values is None else values))
                     + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    args = parser.parse_args(argv)
    try:
        write(args.file)
    except (StimulusError, model.ModelError, OSError) as error:
        print(f"sar_stimulus: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
