# ----------------------------------------------------------------------------
# rawwriter.py  small ASCII raw files for the measurement tests
# ----------------------------------------------------------------------------
def write_raw(path, waves, points=None):
    """Writes waves (time first) as an ngspice ASCII raw file.

    points overrides the point count in the header, for truncated files.
    """
    names = list(waves)
    count = len(waves["time"])
    lines = ["Title: measurement test", "Date: none",
             "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}",
             f"No. Points: {count if points is None else points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(count):
        lines.append(f" {point}\t{waves[names[0]][point]:.9e}")
        lines += [f"\t{waves[name][point]:.9e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
