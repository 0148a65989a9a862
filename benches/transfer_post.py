"""Nonlinearity of the slice's DC transfer, in LSB of the corner's own ramp."""

import os
import re
import sys

import numpy as np

from measure import MeasureError

LINE = re.compile(r"^\s*(trip_(\d+)|lsb_mv)\s*=\s*(\S+)\s*$")


def read_log(path):
    """Trip levels by photodiode step (mV) and the ramp's LSB (mV)."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    trips, lsb = {}, None
    for line in lines:
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(3))
        except ValueError as error:
            raise MeasureError(f"unparsed value in {line.strip()!r}") from error
        if match.group(2) is None:
            lsb = value
        else:
            trips[int(match.group(2))] = value
    if lsb is None or lsb <= 0:
        raise MeasureError("no positive lsb_mv in the log")
    if len(trips) < 9:
        raise MeasureError(f"only {len(trips)} trip levels in the log, nine or more needed")
    steps = sorted(trips)
    return np.array(steps, dtype=float), np.array([trips[s] for s in steps]), lsb


def nonlinearity(pd_mv, trip_v, lsb_mv):
    """End-point and best-fit nonlinearity (LSB) and the span (codes)."""
    codes = 1e3 * (trip_v[0] - trip_v) / lsb_mv
    if np.any(np.diff(codes) <= 0):
        raise MeasureError("trip levels do not fall monotonically with pd")
    line = codes[0] + (codes[-1] - codes[0]) * (pd_mv - pd_mv[0]) / (pd_mv[-1] - pd_mv[0])
    slope, offset = np.polyfit(pd_mv, codes, 1)
    fit = offset + slope * pd_mv
    return {
        "span_codes": float(codes[-1] - codes[0]),
        "endpoint_lsb": float(np.max(np.abs(codes - line))),
        "bestfit_lsb": float(np.max(np.abs(codes - fit))),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        pd_mv, trip_v, lsb_mv = read_log(os.path.join(folder, "run.log"))
        result = nonlinearity(pd_mv, trip_v, lsb_mv)
    except MeasureError as error:
        print(f"transfer_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
