"""Expected pixels of a 128 x 128 array that clip at code 0 in the dark or at 255 at full scale."""

import copy
import math
import re

import numpy as np

from column_model import COUNT_S, FULL_CODE, SWING_V, ModelError
from measure import MeasureError, read_table, single_crossings

ARRAY_PIXELS = 128 * 128
CLIP_SAMPLES = 30
CLIP_HALF_V = 0.08
SWEEP_S = 1e-3
SWEEP_POINTS = 200
IREF_A = 50e-9
KINDS = ("dark", "full")
SINK = "@m.xramp{}.xms.msky130_fd_pr__nfet_01v8_lvt[id]"
CLIP_ITERATIONS = 5
UNITS = re.compile(r"^(x\S*\s.*\bsky130_fd_pr__[np]fet_\w+\b.*?\bm=(\d+)\b.*)$", re.IGNORECASE)


def drawn_units(text):
    """The netlist with every kit MOS written as m=N units given mult=N as well.

    Copies made with m share one mismatch draw, which gives the bias block's
    mirrors (ix from fifteen units, nramp from ten) the spread of a single unit.
    mult=N scales the kit's draw by 1/sqrt(N), as N separately drawn units
    would average it, and changes nothing else in the kit's devices.
    """
    lines = []
    for line in text.splitlines():
        match = UNITS.match(line)
        if match and int(match.group(2)) > 1 and not re.search(r"\bmult=", line, re.IGNORECASE):
            line = f"{line} mult={match.group(2)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def nominal_margins(model):
    """Dark and top margins of the model's nominal column, in ramp volts.

    The dark margin is the ramp distance from the ramp start down to the dark
    pixel's switching level, with pd at the dark crossing, so that the reset
    injection and the select kick are in it. The top margin runs from the
    switching level of the full-scale pixel, 200 mV above that, down to the
    ramp level at which an edge first reads 255, the count n where n + d(n)/T
    reaches 255. clip_span is the ramp distance from the start to that level.
    """
    ramp, transfer = model.ramp, model.transfer
    dark = ramp.start_v - transfer.level_v(model.dark_pd_v)
    count = float(FULL_CODE)
    for _ in range(CLIP_ITERATIONS):
        count = FULL_CODE - model.delay.at(count) / COUNT_S
    if not 0 < count * COUNT_S < ramp.time_s[-1]:
        raise ModelError(f"the clip count {count:.1f} lies outside the ramp")
    clip_level = float(np.interp(count * COUNT_S, ramp.time_s, ramp.level_v))
    top = transfer.level_v(model.dark_pd_v + SWING_V) - clip_level
    return {"dark": dark, "top": top, "clip_span": ramp.start_v - clip_level, "clip_count": count}


def clip_deck(setting, offsets_v, centers_v, samples=CLIP_SAMPLES):
    """Separately drawn columns, each a bias block, a ramp block, and a dark and a
    full-scale pixel with their own limiters.

    Every pixel's ramp line is its own column's held x plus a step, and its
    photodiode its own vrst plus an offset, so the step at which cmp falls
    through half the supply is the switching level against x, with the spread
    of x, vrst and the pixel in it. Mismatch is on in this deck alone and draws
    from the fixed seed of signoff's corner header. The ramp sink's current is
    read at its device (XMS), because the VDDL current of the ramp block also
    carries the hold inverter's leakage, half the sink's at ff_hot.

    The step is swept by a slow transient, not a DC sweep. Each DC point of this
    deck costs a whole operating point (some 80 Newton iterations), and two DC
    sweeps took minutes where the transient takes seconds. At 0.16 mV/us the
    switching levels agree with a DC bisection of the same deck within 0.1 mV.
    """
    netlist = setting.folder / "clip_cells.spice"
    netlist.write_text(drawn_units(read_netlist(setting.netlist)))
    drawn = copy.copy(setting)
    drawn.netlist = str(netlist)

    body = ["vvdda vdda vss {vdd}", "vvddl vddl vss {vddl}", "vvss vss 0 0",
            "xdsleep sleep vss vddl drive_low", "xdidle idle vss vddl drive_low",
            "xdhold hold vss vddl drive_high", "rbl vdda bl 1k",
            f"vstep step vss pwl(0 {-CLIP_HALF_V:g} {SWEEP_S:g} {CLIP_HALF_V:g})",
            ".param MC_MM_SWITCH=1"]
    for kind in KINDS:
        body += [f"v{kind}step {kind}step step {centers_v[kind]:.6f}",
                 f"v{kind}offset {kind}offset vss {offsets_v[kind]:.6f}"]
    # IREF is common to the whole column, so each sample takes an ideal 50 nA
    # rather than a bench mirror of its own, whose mismatch is not the column's
    for sample in range(samples):
        body += [f"iiref{sample} vdda iref{sample} {IREF_A:g}",
                 f"xbias{sample} vdda vddc{sample} vddl vss iref{sample} sleep bp{sample} bn{sample} "
                 f"nramp{sample} ix{sample} vrst{sample} bias",
                 f"xramp{sample} vddc{sample} vddl vss held{sample} hold nramp{sample} ix{sample} ramp"]
        for kind in KINDS:
            name = f"{kind}{sample}"
            body += [f"eramp{name} ramp{name} {kind}step held{sample} vss 1",
                     f"epd{name} pd{name} {kind}offset vrst{sample} vss 1",
                     f"xpixel{name} bl ramp{name} idle idle vrst{sample} vdc{name} vsc{name} pd{name} "
                     f"vddc{sample} vss pixel",
                     f"xlimiter{name} vddc{sample} vss vdc{name} vsc{name} bl bp{sample} bn{sample} "
                     f"vddc{sample} limiter"]
    probes = " ".join(sample_columns(samples))
    body.append(f".save v(step) {probes}")
    control = ["set wr_singlescale", "set wr_vecnames",
               f"tran {SWEEP_S / 1000:g} {SWEEP_S:g} 0 {SWEEP_S / SWEEP_POINTS:g}",
               f"wrdata clip.dat v(step) {probes}"]
    return drawn.deck("clip.sp", "model bench, clip margins of separately drawn columns",
                      ("benches/column_drive.inc",), "\n".join(body), "\n".join(control))


def sample_columns(samples):
    columns = [f"v(xpixel{kind}{sample}.cmp)" for kind in KINDS for sample in range(samples)]
    for sample in range(samples):
        columns += [f"v(held{sample})", f"v(vrst{sample})", SINK.format(sample)]
    return columns


def read_netlist(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read the netlist {path}: {error}") from error


def read_samples(table, half, samples=CLIP_SAMPLES):
    """Dark and full-scale switching steps of each sample, against the centre of
    the sweep, and its x, vrst and sink current at the end of the sweep, where
    its pixels draw least through the header."""
    if samples < CLIP_SAMPLES:
        raise MeasureError(f"{samples} clip samples, fewer than {CLIP_SAMPLES}")
    missing = [name for name in ["v(step)"] + sample_columns(samples) if name not in table]
    if missing:
        raise MeasureError(f"the clip run lacks {missing[0]}")
    step = table["v(step)"]
    if np.any(np.diff(step) <= 0):
        raise MeasureError("the clip sweep does not rise")
    result = {}
    for kind in KINDS:
        result[kind] = single_crossings(step, table, [f"v(xpixel{kind}{sample}.cmp)" for sample in range(samples)],
                                        half, "fall", f"clip sample {kind}")
    for key, pattern in (("x", "v(held{})"), ("vrst", "v(vrst{})"), ("sink", SINK)):
        result[key] = np.array([table[pattern.format(sample)][-1] for sample in range(samples)])
    if np.any(result["sink"] <= 0):
        raise MeasureError("a ramp sink carries no current")
    return result


def normal_tail(mean, sigma):
    """Share of a normal distribution below zero."""
    if not (math.isfinite(mean) and math.isfinite(sigma)) or sigma <= 0:
        raise MeasureError(f"no normal tail for mean {mean} and sigma {sigma}")
    return 0.5 * math.erfc(mean / (sigma * math.sqrt(2)))


def clip_figures(nominal, samples, pixels=ARRAY_PIXELS):
    """Mean and sigma of each margin and the expected clipped pixels of the array.

    The mean is the nominal column's, the sigma that of the drawn samples. A
    sample's dark margin moves against its switching step (both taken against
    its own x), and its top margin with its full-scale step and with its ramp
    sink, which stretches the ramp distance to the clip level. The counts are
    estimates, the normal tail below zero of each margin times the pixels of
    the array, and rest on a normal fit to the samples.
    """
    count = len(samples["dark"])
    if count < CLIP_SAMPLES:
        raise MeasureError(f"{count} clip samples, fewer than {CLIP_SAMPLES}")
    sink = samples["sink"] / np.mean(samples["sink"])
    dark = -samples["dark"]
    top = samples["full"] + nominal["clip_span"] * sink
    dark_sigma = float(np.std(dark, ddof=1))
    top_sigma = float(np.std(top, ddof=1))
    return {
        "clip_samples": count,
        "dark_margin_mean_mv": 1e3 * nominal["dark"],
        "dark_margin_sigma_mv": 1e3 * dark_sigma,
        "top_margin_mean_mv": 1e3 * nominal["top"],
        "top_margin_sigma_mv": 1e3 * top_sigma,
        "x_sigma_mv": 1e3 * float(np.std(samples["x"], ddof=1)),
        "vrst_sigma_mv": 1e3 * float(np.std(samples["vrst"], ddof=1)),
        "ramp_span_sigma_mv": 1e3 * nominal["clip_span"] * float(np.std(sink, ddof=1)),
        "expected_dark_zeros": pixels * normal_tail(nominal["dark"], dark_sigma),
        "expected_full_clips": pixels * normal_tail(nominal["top"], top_sigma),
    }


def run(setting, model, vrst_v, x_v, samples=CLIP_SAMPLES):
    """The clip deck about the model's nominal levels, and its figures."""
    nominal = nominal_margins(model)
    levels = {"dark": model.dark_pd_v, "full": model.dark_pd_v + SWING_V}
    offsets = {kind: level - vrst_v for kind, level in levels.items()}
    centers = {kind: model.transfer.level_v(level) - x_v for kind, level in levels.items()}
    setting.run(clip_deck(setting, offsets, centers, samples))
    table = read_table(setting.folder / "clip.dat", ["v(step)"] + sample_columns(samples))
    return clip_figures(nominal, read_samples(table, setting.vdd / 2, samples))
