"""Behavioural model of one dashcolumn conversion, built from block runs."""

import math
from dataclasses import dataclass, replace

import numpy as np

COUNT_S = 250e-9
COUNTS = 256
FULL_CODE = 255
SWING_V = 0.2
SLOT_COUNTS = 264
# a reset ends at count 7 of its slot, one count before that slot's ramp start
RESET_TO_RAMP_COUNTS = 1
LEADS = range(1, 128)
ELECTRON_C = 1.602176634e-19
BOLTZMANN_J_PER_K = 1.380649e-23


class ModelError(ValueError):
    pass


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} is missing or not finite")
    return values


@dataclass
class Ramp:
    """The ramp as simulated, V_r(t) = V_0 - S*t + e(t), with t from the ramp start."""

    time_s: np.ndarray
    level_v: np.ndarray

    def __post_init__(self):
        self.time_s = _finite("ramp time", self.time_s)
        self.level_v = _finite("ramp level", self.level_v)
        if self.time_s.shape != self.level_v.shape or self.time_s.size < 3:
            raise ModelError("the ramp needs matching time and level samples, three at least")
        if self.time_s[0] != 0 or np.any(np.diff(self.time_s) <= 0):
            raise ModelError("ramp time must start at 0 and rise")
        # straight line over the whole ramp, by least squares
        slope, offset = np.polyfit(self.time_s, self.level_v, 1)
        if slope >= 0:
            raise ModelError("the ramp does not fall")
        self.slope_v_per_s = -slope
        self.start_v = float(self.level_v[0])
        self.line_v = offset + slope * self.time_s
        self.error_v = self.level_v - self.line_v

    def crossing_s(self, level_v):
        """First time at which the ramp has fallen to level_v, or None past its end.

        The running minimum stands in for the ramp, so that a small rise right at
        the release cannot give two crossings.
        """
        falling = np.minimum.accumulate(self.level_v)
        if level_v >= falling[0]:
            return 0.0
        if level_v < falling[-1]:
            return None
        index = int(np.argmax(falling <= level_v))
        upper, lower = falling[index - 1], falling[index]
        share = (upper - level_v) / (upper - lower)
        return float(self.time_s[index - 1] + share * (self.time_s[index] - self.time_s[index - 1]))


@dataclass
class Transfer:
    """DC switching level of the ramp against the photodiode voltage."""

    pd_v: np.ndarray
    switching_v: np.ndarray

    def __post_init__(self):
        self.pd_v = _finite("transfer pd", self.pd_v)
        self.switching_v = _finite("switching level", self.switching_v)
        if self.pd_v.shape != self.switching_v.shape or self.pd_v.size < 2:
            raise ModelError("the transfer needs matching pd and switching levels")
        if np.any(np.diff(self.pd_v) <= 0):
            raise ModelError("transfer pd steps must rise")
        if np.any(np.diff(self.switching_v) >= 0):
            raise ModelError("the switching level must fall as pd rises")

    def level_v(self, pd_v):
        if not self.pd_v[0] <= pd_v <= self.pd_v[-1]:
            raise ModelError(f"pd {pd_v:.4f} V lies outside the transfer "
                             f"({self.pd_v[0]:.4f} to {self.pd_v[-1]:.4f} V)")
        return float(np.interp(pd_v, self.pd_v, self.switching_v))


@dataclass
class Delay:
    """Delay from the ramp crossing to the sensed edge, against the crossing count."""

    count: np.ndarray
    delay_s: np.ndarray

    def __post_init__(self):
        self.count = _finite("delay count", self.count)
        self.delay_s = _finite("delay", self.delay_s)
        if self.count.shape != self.delay_s.shape or self.count.size < 2:
            raise ModelError("the delay needs two points at least")
        order = np.argsort(self.count)
        self.count, self.delay_s = self.count[order], self.delay_s[order]
        if np.any(np.diff(self.count) <= 0):
            raise ModelError("two delay points share one crossing count")

    def at(self, count):
        """Linear between the points, held at the end values beyond them."""
        return float(np.interp(count, self.count, self.delay_s))


@dataclass
class Kick:
    """Rise of the photodiode from the ramp start to its crossing that the light
    does not explain, against the crossing count. Most of it is the comparator's
    own output kicking the photodiode through M4 as it starts to rise."""

    count: np.ndarray
    rise_v: np.ndarray

    def __post_init__(self):
        self.count = _finite("kick count", self.count)
        self.rise_v = _finite("kick", self.rise_v)
        if self.count.shape != self.rise_v.shape or self.count.size < 2:
            raise ModelError("the kick needs two points at least")
        order = np.argsort(self.count)
        self.count, self.rise_v = self.count[order], self.rise_v[order]
        if np.any(np.diff(self.count) <= 0):
            raise ModelError("two kick points share one crossing count")

    def at(self, count):
        """Linear between the points, held at the end values beyond them."""
        return np.interp(count, self.count, self.rise_v)


def crossing_count(ramp, transfer, pd_v):
    """n_x: counts from the ramp start until V_r(t) = V_sw(pd), None past the ramp end."""
    when = ramp.crossing_s(transfer.level_v(pd_v))
    return None if when is None else when / COUNT_S


def lit_crossing_count(ramp, transfer, pd_start_v, rate_v_per_count, kick=None):
    """n_x of a photodiode that stands at pd_start_v at the ramp start and keeps
    rising by rate_v_per_count, or None past the ramp end.

    With a kick, a pixel that crosses at count n has also risen by kick.at(n)
    by then, so the crossing is the first count at which the ramp meets the
    switching level of that photodiode. A photodiode that rises past the top of
    the transfer before its crossing is taken to never cross. That holds only
    while the last switching level of the transfer lies below the whole ramp,
    and otherwise the model stops.
    """
    if not math.isfinite(rate_v_per_count) or rate_v_per_count < 0:
        raise ModelError("the light must be a rate of zero or more")
    if pd_start_v < transfer.pd_v[0]:
        raise ModelError(f"pd {pd_start_v:.4f} V lies below the transfer ({transfer.pd_v[0]:.4f} V)")
    counts = ramp.time_s / COUNT_S
    pd = pd_start_v + rate_v_per_count * counts
    if kick is not None:
        pd = pd + kick.at(counts)
    falling = np.minimum.accumulate(ramp.level_v)
    inside = pd <= transfer.pd_v[-1]
    gap = np.where(inside, falling - np.interp(pd, transfer.pd_v, transfer.switching_v), np.inf)
    if gap[0] <= 0:
        return 0.0
    below = np.nonzero(gap <= 0)[0]
    if below.size == 0:
        if not np.all(inside) and transfer.switching_v[-1] >= falling[-1]:
            raise ModelError(f"a lit photodiode leaves the transfer above {transfer.pd_v[-1]:.4f} V "
                             "while the ramp can still reach it")
        return None
    index = below[0]
    if not math.isfinite(gap[index - 1]):
        return float(counts[index])
    share = gap[index - 1] / (gap[index - 1] - gap[index])
    return float(counts[index - 1] + share * (counts[index] - counts[index - 1]))


def exposure_counts(lead):
    """Counts from a reset's end to the ramp start of its row, lead slots later."""
    if isinstance(lead, bool) or not isinstance(lead, (int, np.integer)) or lead not in LEADS:
        raise ModelError(f"the lead must be a whole number of rows from 1 to 127, not {lead!r}")
    return int(lead) * SLOT_COUNTS + RESET_TO_RAMP_COUNTS


@dataclass
class ColumnModel:
    ramp: Ramp
    transfer: Transfer
    delay: Delay
    dark_pd_v: float
    switching_sigma_v: float
    noise_v: float
    pd_farads: float
    temperature_c: float
    kick: Kick
    dark_start_v: float

    def fraction(self, pd_v, rate_v_per_count=0.0):
        """c = n_x + d(n_x)/T of a photodiode that stands at pd_v at the ramp
        start and rises by rate_v_per_count from there, with the kick on top,
        or None if the ramp never crosses.

        The kick comes from the comparator itself, so it belongs to the
        transfer and pd_v is the level that the exposure leaves. A pixel whose
        switching level lies above the ramp start has switched in the hold, and
        its bitline is already low when the count starts: c = 0.
        """
        return self._edge(lit_crossing_count(self.ramp, self.transfer, pd_v, rate_v_per_count,
                                             self.kick))

    def _edge(self, crossing):
        if crossing is None:
            return None
        if crossing == 0:
            return 0.0
        return crossing + self.delay.at(crossing) / COUNT_S

    def code(self, pd_v, rate_v_per_count=0.0):
        """The counter's code: floor(c), 0 below the ramp start and full scale past its end."""
        return counter_code(self.fraction(pd_v, rate_v_per_count))

    def light_fraction(self, lead, light_v):
        """c of a pixel under constant light, read lead slots after its reset.

        The light is the swing that it gives the photodiode by the ramp start,
        above the dark level there, and the photodiode keeps rising at that rate
        through the conversion, with the kick on top.
        """
        if not math.isfinite(light_v) or light_v < 0:
            raise ModelError(f"light {light_v!r} V is not a swing of zero or more")
        return self.fraction(self.dark_start_v + light_v, light_v / exposure_counts(lead))

    def light_code(self, lead, light_v):
        return counter_code(self.light_fraction(lead, light_v))

    def light_swing(self, lead, points=201):
        """Light from dark to full scale (200 mV by the ramp start), and c at
        each step, held at full scale where the column reads full scale."""
        light = np.linspace(0, SWING_V, points)
        fractions = [self.light_fraction(lead, level) for level in light]
        return light, np.array([FULL_CODE if value is None else min(value, FULL_CODE)
                                for value in fractions])

    def with_dark_start(self, level_v):
        """The same column with another dark level at the ramp start."""
        return replace(self, dark_start_v=level_v)

    def light_inl(self, lead):
        """INL against light in LSB, the code at full-scale light, and whether
        any light in range reads full scale."""
        light, fractions = self.light_swing(lead)
        result = nonlinearity(light, fractions)
        result["full_code"] = counter_code(fractions[-1])
        result["clipped"] = bool(np.any(fractions >= FULL_CODE))
        return result

    def swing(self, points=201):
        """pd at the ramp start across the 200 mV swing from the dark level
        there, and c at each step with no light during the ramp.

        c is held at full scale where the column reads full scale, so that a
        ramp that ends inside the swing shows as nonlinearity.
        """
        pd = self.dark_start_v + np.linspace(0, SWING_V, points)
        fractions = [self.fraction(level) for level in pd]
        return pd, np.array([FULL_CODE if value is None else min(value, FULL_CODE)
                             for value in fractions])

    def lsb_v(self):
        """Photodiode volts a code across the swing."""
        pd, fractions = self.swing()
        span = fractions[-1] - fractions[0]
        if span <= 0:
            raise ModelError("the code does not rise across the swing")
        return SWING_V / span

    def inl(self):
        pd, fractions = self.swing()
        return nonlinearity(pd, fractions)

    def fpn_lsb(self):
        """Pixel-to-pixel spread of the code from the switching-point spread."""
        return self.switching_sigma_v / self.lsb_v()

    def noise_lsb(self):
        """Comparator temporal noise in codes, an estimate from .noise for a dark pixel."""
        return self.noise_v / self.lsb_v()

    def saturation_noise_v(self):
        """Temporal noise at full swing referred to the photodiode, by source.

        The comparator's term is its estimate for a dark pixel, the only level
        at which the benches run .noise.
        """
        kelvin = self.temperature_c + 273.15
        return {
            "shot": math.sqrt(ELECTRON_C * SWING_V / self.pd_farads),
            "reset": math.sqrt(BOLTZMANN_J_PER_K * kelvin / self.pd_farads),
            "comparator": self.noise_v,
            "quantisation": self.lsb_v() / math.sqrt(12),
        }

    def snr_db(self, with_fpn=False):
        """Saturation SNR: the 200 mV swing over the rms sum of the noise at full swing."""
        terms = list(self.saturation_noise_v().values())
        if with_fpn:
            terms.append(self.switching_sigma_v)
        return 20 * math.log10(SWING_V / math.sqrt(sum(term ** 2 for term in terms)))


def nonlinearity(pd_v, codes):
    """End-point and best-fit INL (codes) of codes against pd."""
    pd_v = _finite("pd", pd_v)
    codes = _finite("codes", codes)
    if pd_v.shape != codes.shape or pd_v.size < 3:
        raise ModelError("INL needs three matching points at least")
    line = codes[0] + (codes[-1] - codes[0]) * (pd_v - pd_v[0]) / (pd_v[-1] - pd_v[0])
    slope, offset = np.polyfit(pd_v, codes, 1)
    return {"endpoint": float(np.max(np.abs(codes - line))),
            "bestfit": float(np.max(np.abs(codes - (offset + slope * pd_v))))}


def counter_code(fraction):
    """floor(c), 0 below the ramp start, and full scale for no edge or one past 256 counts."""
    if fraction is None or fraction >= COUNTS:
        return FULL_CODE
    return min(max(math.floor(fraction), 0), FULL_CODE)


def lead_window(inl_by_lead, limit_lsb=2.0):
    """Shortest lead whose INL against light is within limit_lsb with no light
    clipping, and the longest lead up to which every lead from there holds it,
    or (None, None).

    inl_by_lead maps each lead from 1 to 127 to its light_inl result. Short
    leads bow the code one way through the conversion and the kick bows it the
    other way, so the leads that hold it can end before 127.
    """
    missing = [lead for lead in LEADS if lead not in inl_by_lead]
    if missing:
        raise ModelError(f"no INL against light for lead {missing[0]}")
    holds = []
    for lead in LEADS:
        value = inl_by_lead[lead]["endpoint"]
        if value is None or not math.isfinite(value):
            raise ModelError(f"the INL against light at lead {lead} is missing")
        holds.append(value <= limit_lsb and not inl_by_lead[lead]["clipped"])
    if not any(holds):
        return None, None
    first = LEADS[holds.index(True)]
    last = first
    while last < LEADS[-1] and holds[last]:
        last += 1
    return first, last


def largest_error(model_codes, transistor_codes):
    """Largest |model - transistor| over paired codes."""
    if not model_codes or len(model_codes) != len(transistor_codes):
        raise ModelError("model and transistor codes must pair up")
    pairs = list(zip(model_codes, transistor_codes))
    if any(value is None or not math.isfinite(value) for pair in pairs for value in pair):
        raise ModelError("a code is missing")
    return max(abs(model - transistor) for model, transistor in pairs)
