"""Decks for the command benches: written, run in ngspice, and read back."""

import os
import pathlib
import re
import subprocess

from measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
FAILURES = re.compile(r"^(error|.*\berror:|.*simulation\(s\) aborted|.*no such vector|"
                      r".*measure .* failed|.*timestep too small)", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class Setting:
    """Corner files and run folder that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vddl = float(environ["SIGNOFF_VDDL"])
        except (KeyError, ValueError) as error:
            raise MeasureError(f"the bench was not started by signoff: {error}") from error
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    def deck(self, name, title, includes, body, control):
        lines = [f"* {title}", f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / path}" for path in includes]
        lines += ["", body.strip(), "", ".control", control.strip(), ".endc", ".end", ""]
        path = self.folder / name
        path.write_text("\n".join(lines))
        return path

    def run(self, deck):
        """Run one deck to its end and return what it printed."""
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        (self.folder / (deck.stem + ".log")).write_text(output)
        if result.returncode != 0:
            raise MeasureError(f"ngspice stopped with code {result.returncode} on {deck.name}")
        bad = [line for line in output.splitlines() if FAILURES.match(line.strip())]
        if bad:
            raise MeasureError(f"{deck.name}: {bad[0].strip()}")
        return output


def echoed(output, names):
    """Figures printed as 'name = value', each of names required once at least."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    return found
