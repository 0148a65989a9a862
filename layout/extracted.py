"""The copy of an extracted netlist that the benches simulate.

Two changes, neither of which moves a device size or a capacitance:

- Magic's extraction drops the rs_int=0 that the pixel netlist sets on the p+/n-well
  photodiode. With the kit's default of 600e-12 ohm, ngspice makes an internal node
  behind a 1e11 S conductance and the transient stalls, so the parameter goes back.
- The limiter's unit arrays come out as some 460 separate transistors, which made the
  column transient ten times slower. MOS devices with the same terminals, model and
  size are merged into one instance with m, with their junction areas averaged.
"""

import pathlib
import re
import sys

DIODE = "sky130_fd_pr__diode_pd2nw_05v5"
PARAMETER = re.compile(r"(\w+)=(\S+)")


def junction_fix(line):
    if DIODE in line and "rs_int" not in line:
        return line + " rs_int=0"
    return line


def mos_key(line):
    """Terminals (drain and source in either order), model, W and L of a MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or "fet" not in words[5]:
        return None
    drain, gate, source, body, model = words[1:6]
    values = dict(PARAMETER.findall(" ".join(words[6:])))
    if "m" in values or "w" not in values or "l" not in values:
        return None
    return (tuple(sorted((drain, source))), gate, body, model, values["w"], values["l"])


SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def merged(name, key, lines):
    (drain, source), gate, body, model, width, length = key
    sums = {}
    for line in lines:
        swapped = line.split()[1] != drain
        for parameter, value in PARAMETER.findall(line):
            if parameter in SWAPPED:
                parameter = SWAPPED[parameter] if swapped else parameter
                sums[parameter] = sums.get(parameter, 0.0) + float(value)
    junctions = " ".join(f"{parameter}={sums[parameter] / len(lines):.6g}"
                         for parameter in ("ad", "pd", "as", "ps") if parameter in sums)
    return f"{name} {drain} {gate} {source} {body} {model} {junctions} w={width} l={length} m={len(lines)}"


def simulation_copy(text):
    if ".subckt" not in text.lower():
        raise ValueError("the netlist holds no subcircuit")
    out, groups, order = [], {}, []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            out.append(line)
            continue
        key = mos_key(line)
        if key is None:
            out.append(junction_fix(line))
            continue
        if key not in groups:
            groups[key] = []
            order.append((key, len(out)))
            out.append(None)
        groups[key].append(line)
    for key, position in order:
        lines = groups[key]
        name = lines[0].split()[0]
        out[position] = lines[0] if len(lines) == 1 else merged(name, key, lines)
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: extracted.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    try:
        text = pathlib.Path(argv[1]).read_text()
        pathlib.Path(argv[2]).write_text(simulation_copy(text))
    except (OSError, ValueError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
