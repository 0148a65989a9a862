"""Self-checking testbench and reset test of the conversion logic, in Icarus Verilog."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOLS = ("iverilog", "vvp")
TIMEOUT_S = 600

# testbench, its top module and the count it prints
BENCHES = (
    ("tb/logic_tb.sv", "logic_tb", "failures"),
    ("tb/reset_tb.sv", "reset_tb", "reset_unknowns"),
)

RUN_ERRORS = re.compile(r"^(error|fatal|vvp error|.*\berror:)", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def figure(text, name):
    """The count that a testbench printed once as 'name = N'."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise BenchError(f"no '{name} = N' line in the output")
    if len(lines) > 1:
        raise BenchError(f"'{name}' is printed {len(lines)} times")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"garbled line: {lines[0].strip()!r}")
    return int(match.group(1))


def report_lines(text, name):
    """What the testbench printed besides its count and the simulator's closing line."""
    return [line for line in text.splitlines()
            if line.strip() and not re.match(rf"\s*{name}\s*=", line) and "$finish" not in line]


def missing_tools(which=shutil.which):
    return [tool for tool in TOOLS if which(tool) is None]


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s") from error
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} stopped with code {result.returncode} (see {log})")
    bad = [line for line in output.splitlines() if RUN_ERRORS.match(line.strip())]
    if bad:
        raise BenchError(f"{log}: {bad[0].strip()}")
    return result.stdout


def simulate(folder, source, top, name):
    """Compile one testbench with the RTL, run it, and read its count."""
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    if not sources:
        raise BenchError("no RTL in rtl/")
    image = f"{top}.vvp"
    run(["iverilog", "-g2012", "-s", top, "-o", image, *sources, str(ROOT / source)],
        folder, f"{top}_compile.log")
    output = run(["vvp", "-n", image], folder, f"{top}.log")
    return figure(output, name), report_lines(output, name)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set, so the bench was not started by signoff")
        missing = missing_tools()
        if missing:
            raise BenchError(f"{', '.join(missing)} not found on PATH")
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        figures = {}
        for source, top, name in BENCHES:
            figures[name], lines = simulate(folder, source, top, name)
            print("\n".join(lines))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
