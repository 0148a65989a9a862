"""Restore rs_int=0 on the p+/n-well photodiodes of an extracted netlist.

Magic's extraction drops the instance parameter that the pixel netlist sets.
With the kit's default of 600e-12 ohm, ngspice makes an internal node behind a
1e11 S conductance and the transient stalls, so the copy that the benches
simulate gets the parameter back. No device or capacitance changes.
"""

import pathlib
import sys

DIODE = "sky130_fd_pr__diode_pd2nw_05v5"


def junction_fix(text):
    if ".subckt" not in text.lower():
        raise ValueError("the netlist holds no subcircuit")
    lines = []
    for line in text.splitlines():
        if DIODE in line and "rs_int" not in line and not line.lstrip().startswith("*"):
            line += " rs_int=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: photodiode.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    try:
        text = pathlib.Path(argv[1]).read_text()
        pathlib.Path(argv[2]).write_text(junction_fix(text))
    except (OSError, ValueError) as error:
        print(f"photodiode: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
