"""Plots of the datasheet, drawn from the logs of a whole signoff run (generated: make plots).

Every PNG names the run it comes from in its footer, given as --run.
"""

import argparse
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from spicerun import echoed  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f4e9c", "ss_cold": "#2a9d8f", "ff_hot": "#c0392b"}


class PlotError(Exception):
    pass


def figures(path):
    """name = number lines of one run's log."""
    if not path.is_file():
        raise PlotError(f"no log {path}")
    found = echoed(path.read_text(), [])
    if not found:
        raise PlotError(f"no figures in {path}")
    return found


def bench_figures(spec, bench, corner, log):
    return figures(spec / bench / corner / log)


def footer(figure, run):
    figure.text(0.01, 0.01, f"{run}", fontsize=7, color="#555555")


def save(figure, run, path):
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=110)
    plt.close(figure)


def delay_plot(spec, run, out):
    figure, axes = plt.subplots(figsize=(5.2, 3.2))
    for corner in CORNERS:
        values = bench_figures(spec, "delay", corner, "command.log")
        swings = sorted(int(name[5:-2]) for name in values if re.fullmatch(r"code_\d+mv", name))
        if not swings:
            raise PlotError(f"no codes in the delay run at {corner}")
        codes = [values[f"code_{swing}mv"] for swing in swings]
        delays = [values[f"delay_{swing}mv_ns"] for swing in swings]
        axes.plot(codes, delays, "o-", color=COLOURS[corner], label=corner)
    axes.axhline(500, color="#777777", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("code")
    axes.set_ylabel("delay (ns)")
    axes.legend(fontsize=8)
    axes.set_title("Ramp crossing to sensed bitline, extracted pixel", fontsize=9)
    save(figure, run, out / "delay.png")


def power_plot(spec, run, out):
    values = bench_figures(spec, "power", "tt", "post.log")
    rows = (("dark", 0), ("mid", 100), ("full", 200), ("over", 400))
    swings = [swing for _, swing in rows]
    power = [values[f"vdda_{name}_uw"] for name, _ in rows]
    figure, axes = plt.subplots(figsize=(5.2, 3.2))
    axes.plot(swings, power, "o-", color=COLOURS["tt"], label="VDDA, tt")
    axes.axhline(1.2, color="#777777", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("photodiode swing (mV)")
    axes.set_ylabel("analog power (uW)")
    axes.set_ylim(0, 1.4)
    axes.legend(fontsize=8)
    axes.set_title("Analog power over a conversion against light", fontsize=9)
    save(figure, run, out / "power.png")


def wake_plot(spec, run, out):
    figure, axes = plt.subplots(figsize=(5.2, 3.2))
    for corner in CORNERS:
        values = bench_figures(spec, "wake", corner, "command.log")
        reference = values["reference_code"]
        waits = sorted(float(name[8:-2].replace("p", "."))
                       for name in values if re.fullmatch(r"code_at_[\dp]+us", name))
        if not waits:
            raise PlotError(f"no wake trials at {corner}")
        errors = [values["code_at_" + f"{wait:g}".replace(".", "p") + "us"] - reference for wait in waits]
        axes.plot(waits, errors, "o-", color=COLOURS[corner], label=corner)
    axes.axhspan(-1, 1, color="#dddddd", label="1 LSB")
    axes.set_ylim(-6, 3)
    axes.set_xlabel("ramp start after release (us)")
    axes.set_ylabel("code error (LSB)")
    axes.legend(fontsize=8)
    axes.set_title("First conversion after a long sleep", fontsize=9)
    save(figure, run, out / "wake.png")


def transfer_plot(spec, run, out):
    figure, (codes_axes, inl_axes) = plt.subplots(1, 2, figsize=(8.4, 3.2))
    for corner in CORNERS:
        path = spec / "model" / corner / "model_swing.csv"
        if not path.is_file():
            raise PlotError(f"no model swing {path}")
        data = np.genfromtxt(path, delimiter=",", names=True)
        if data.size < 3:
            raise PlotError(f"too few points in {path}")
        codes_axes.plot(data["swing_mv"], data["code"], color=COLOURS[corner], label=corner)
        inl_axes.plot(data["swing_mv"], data["endpoint_error_lsb"], color=COLOURS[corner], label=corner)
    codes_axes.set_xlabel("swing at the ramp start, above dark (mV)")
    codes_axes.set_ylabel("code")
    codes_axes.legend(fontsize=8)
    codes_axes.set_title("Transfer, column model", fontsize=9)
    inl_axes.axhspan(-2, 2, color="#eeeeee", label="limit")
    inl_axes.set_xlabel("swing at the ramp start, above dark (mV)")
    inl_axes.set_ylabel("end-point INL (LSB)")
    inl_axes.legend(fontsize=8)
    inl_axes.set_title("INL, column model", fontsize=9)
    save(figure, run, out / "transfer.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", type=pathlib.Path, help="spec folder of a whole signoff run")
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--run", required=True, help="words naming the run, printed on every plot")
    arguments = parser.parse_args()
    try:
        for plot in (transfer_plot, delay_plot, power_plot, wake_plot):
            plot(arguments.spec, arguments.run, arguments.out)
    except (PlotError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
