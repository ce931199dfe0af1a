import itertools
import math
import sys
from dataclasses import dataclass, fields, replace

import numpy
from scipy import linalg

from pll.bandtable import ABOVE, BANDS, BELOW

F_REF = 40e6
DIVIDES = range(14, 19)
LOCK_WINDOW = 40
LOCK_PP_S = 20e-12
LOCK_MEAN_S = 100e-12
DROPOUT_V = 0.25
CLOSE_PHASES_S = (-10e-9, 0.0, 10e-9)
ZERO_ALLOWED = ("icp_up", "icp_dn", "reset_width_s")
PULSE_OFFSETS_S = (1e-9, 3e-9, 6e-9)
PULSE_QUIET = 3
PULSE_TRAIN = 6
PULSE_SKIP = 3
PULSE_TABLES = ("pulse_offsets_s", "pulse_rp_late_ohm", "pulse_rp_early_ohm")
AREA_TABLES = ("vcp_area_widths_s", "vcp_area_late_vs", "vcp_area_early_vs")


@dataclass(frozen=True)
class LoopParameters:
    """Loop figures at one corner.

    opamp_gain and its two poles describe the whole forward path from V_CP to V_REG (op-amp, pass
    device and ring load), inverting, because that path is what closes around Z_f.

    pulse_rp_late_ohm and pulse_rp_early_ohm hold the proportional resistance that the blocks bench
    measures on trains of pump pulses with FB late or early by each of pulse_offsets_s (see
    pulse_resistances). They are left empty where only the small-signal figures are known.

    vcp_area_late_vs and vcp_area_early_vs hold the area of V_CP - V_REF (V s) that one comparison
    leaves with FB late or early by each of vcp_area_widths_s, and vcp_area_release_vs the area that
    the fall of CAL leaves, which the loop bench's area run measures (blocks.area_figures). The linear
    forward path leaves none, so V_REG carries them on top of the linear filter. The pulse tables and
    the area tables describe the same departure, so at most one kind is given.
    """

    f_ref: float
    icp_up: float
    icp_dn: float
    r1: float
    c1: float
    r2: float
    c2: float
    opamp_gain: float
    opamp_pole1_hz: float
    opamp_pole2_hz: float
    reset_width_s: float
    tau_preset_s: float
    vdd: float
    v_ref: float
    v_low: float
    v_mid: float
    v_high: float
    v_reg_max: float
    pulse_offsets_s: tuple = ()
    pulse_rp_late_ohm: tuple = ()
    pulse_rp_early_ohm: tuple = ()
    vcp_area_widths_s: tuple = ()
    vcp_area_late_vs: tuple = ()
    vcp_area_early_vs: tuple = ()
    vcp_area_release_vs: float = 0.0

    def __post_init__(self):
        tables = [getattr(self, name) for name in PULSE_TABLES]
        if not all(isinstance(table, tuple) and len(table) == len(tables[0]) for table in tables):
            raise ValueError("the pulse offsets and both proportional resistances must be tuples of one length")
        for name, table in zip(PULSE_TABLES, tables):
            if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in table):
                raise ValueError(f"{name} = {table!r} holds a value that is not a positive number")
        if list(tables[0]) != sorted(set(tables[0])):
            raise ValueError("the pulse offsets do not rise")
        self._check_areas()
        for field in fields(self):
            if field.name in PULSE_TABLES + AREA_TABLES + ("vcp_area_release_vs",):
                continue
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name} = {value!r} is not a finite number")
            if value < 0 or (value == 0 and field.name not in ZERO_ALLOWED):
                raise ValueError(f"{field.name} = {value!r} is not positive")
        if self.reset_width_s > 0.1 / self.f_ref:
            raise ValueError(f"reset width {self.reset_width_s} s is outside 0 to a tenth of the period")
        if self.opamp_gain <= 1:
            raise ValueError(f"forward gain {self.opamp_gain} does not exceed one")
        if self.opamp_pole2_hz <= self.opamp_pole1_hz:
            raise ValueError("the second pole is not above the first")
        if not 0 < self.v_low < self.v_mid < self.v_high <= self.v_reg_max < self.vdd:
            raise ValueError("V_LOW, V_MID, V_HIGH and the dropout ceiling are not in order below VDD")
        if not 0 < self.v_ref < self.vdd:
            raise ValueError(f"V_REF {self.v_ref} V is not inside the supply")

    def _check_areas(self):
        tables = [getattr(self, name) for name in AREA_TABLES]
        if not all(isinstance(table, tuple) and len(table) == len(tables[0]) for table in tables):
            raise ValueError("the area widths and both areas must be tuples of one length")
        for name, table in zip(AREA_TABLES, tables):
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in table):
                raise ValueError(f"{name} = {table!r} holds a value that is not a finite number")
        widths, late, early = tables
        if not all(value > 0 for value in widths) or list(widths) != sorted(set(widths)):
            raise ValueError(f"the area widths {widths!r} are not positive and rising")
        if widths and widths[-1] >= 1 / self.f_ref:
            raise ValueError(f"an area width of {widths[-1]} s reaches a reference period")

        release = self.vcp_area_release_vs
        if not isinstance(release, (int, float)) or not math.isfinite(release):
            raise ValueError(f"vcp_area_release_vs = {release!r} is not a finite number")

        # no pulse can shift V_CP by more than the supply for a whole period
        if any(abs(area) >= self.vdd / self.f_ref for area in late + early + (release,)):
            raise ValueError("an area of V_CP - V_REF exceeds VDD times the reference period")
        if (widths or release) and self.pulse_offsets_s:
            raise ValueError("the pulse tables and the area tables describe the same departure; give one")

    @property
    def period(self):
        return 1 / self.f_ref

    @property
    def icp_lock(self):
        """Small-signal pump current about lock: the weaker of the two, since the static error puts
        the reset-width pulse of the stronger one on the other side."""
        return min(self.icp_up, self.icp_dn)

    @classmethod
    def nominal(cls, table):
        """The design's typical pump, filter and regulator values around a band table's presets."""
        return cls(f_ref=F_REF, icp_up=40e-6, icp_dn=40e-6, r1=2.0e3, c1=4e-12, r2=2.0e3, c2=200e-12,
                   opamp_gain=1229.0, opamp_pole1_hz=84e3, opamp_pole2_hz=60e6, reset_width_s=242e-12,
                   tau_preset_s=table.tau_preset_s, vdd=table.vdd, v_ref=table.vdd / 2, v_low=table.v_low,
                   v_mid=table.v_mid, v_high=table.v_high, v_reg_max=table.vdd - DROPOUT_V)


FIGURES = {
    "icp_up": ("icp_up_ua", 1e-6), "icp_dn": ("icp_dn_ua", 1e-6),
    "r1": ("filter_r1_ohm", 1.0), "c1": ("filter_c1_f", 1.0), "r2": ("filter_r2_ohm", 1.0), "c2": ("filter_c2_f", 1.0),
    "opamp_pole1_hz": ("regulator_pole1_hz", 1.0), "opamp_pole2_hz": ("regulator_pole2_hz", 1.0),
    "reset_width_s": ("pfd_reset_ps", 1e-12), "tau_preset_s": ("tau_preset_us", 1e-6),
    "vdd": ("vdd_v", 1.0), "v_ref": ("vref_v", 1.0), "v_low": ("vreg_low_v", 1.0), "v_mid": ("vreg_mid_v", 1.0),
    "v_high": ("vreg_high_v", 1.0), "v_reg_max": ("vreg_max_v", 1.0),
}


def parameters_from_blocks(figures, pulse=True):
    """LoopParameters from the blocks bench's printed figures at one corner; without pulse, the
    small-signal figures alone, as the loop bench measures them."""
    values = {"f_ref": F_REF}
    missing = [name for name, _ in FIGURES.values() if name not in figures]
    if "regulator_gain_db" not in figures:
        missing.append("regulator_gain_db")
    if missing:
        raise ValueError(f"blocks figures lack {', '.join(missing)}")
    for field, (name, scale) in FIGURES.items():
        values[field] = float(figures[name]) * scale
    values["opamp_gain"] = 10 ** (float(figures["regulator_gain_db"]) / 20)
    if not pulse:
        return LoopParameters(**values)
    values["pulse_offsets_s"] = PULSE_OFFSETS_S
    for side in ("late", "early"):
        names = [pulse_name("pulse_rp_ohm", side, offset) for offset in PULSE_OFFSETS_S]
        absent = [name for name in names if name not in figures]
        if absent:
            raise ValueError(f"blocks figures lack {', '.join(absent)}")
        values[f"pulse_rp_{side}_ohm"] = tuple(float(figures[name]) for name in names)
    return LoopParameters(**values)


def small_signal(parameters):
    """The same parameters without the pulse or area figures, so that the model runs on its linear filter
    alone."""
    return replace(parameters, vcp_area_release_vs=0.0, **{name: () for name in PULSE_TABLES + AREA_TABLES})


def pulse_name(prefix, side, offset):
    return f"{prefix}_{side}_{offset * 1e9:.0f}ns"


# pulse trains

def pulse_sequence(offsets=PULSE_OFFSETS_S):
    """FB minus REF of each reference period of the pulse bench: PULSE_QUIET periods in phase, then
    PULSE_TRAIN periods at the offset, for each offset late and then early."""
    sequence = []
    for offset in offsets:
        for sign in (1, -1):
            sequence += [0.0] * PULSE_QUIET + [sign * offset] * PULSE_TRAIN
    return sequence


def _trains(means, offsets, period):
    """(offset, V_REG step per pulse, proportional share) of each train of the sequence, from a line
    through the windows of the train after its first PULSE_SKIP."""
    means = numpy.asarray(means, dtype=float)
    offsets = numpy.asarray(offsets, dtype=float)
    if len(means) != len(offsets) or len(means) < PULSE_QUIET + PULSE_TRAIN or not numpy.all(numpy.isfinite(means)):
        raise ValueError("pulse train means are missing or garbled")
    starts = [index for index in range(1, len(offsets)) if offsets[index] != 0 and offsets[index - 1] == 0]
    if not starts:
        raise ValueError("the pulse sequence holds no train")
    cycles = numpy.arange(PULSE_SKIP, PULSE_TRAIN)
    for start in starts:
        offset = offsets[start]
        train = offsets[start:start + PULSE_TRAIN]
        if len(train) < PULSE_TRAIN or numpy.any(train != offset):
            raise ValueError(f"the train at period {start} is not {PULSE_TRAIN} periods at one offset")
        step, intercept = numpy.polyfit(cycles, means[start + PULSE_SKIP:start + PULSE_TRAIN], 1)
        if not step * offset > 0:
            raise ValueError(f"V_REG steps {step * 1e3:+.3f} mV a pulse with FB {offset * 1e9:+.1f} ns late; "
                             "a late FB must raise it")
        share = (intercept - means[start - 1]) / step - 0.5 + offset / (2 * period)
        yield float(offset), float(step), float(share)


def pulse_steps(means, offsets, period=1 / F_REF):
    """V_REG step per pulse of each train."""
    return {offset: step for offset, step, _ in _trains(means, offsets, period)}


def pulse_resistances(means, offsets, capacitance, period=1 / F_REF):
    """Proportional resistance of each train from the mean V_REG of each reference period.

    A window of one period centred on each REF edge holds one charge pulse Q, centred offset / 2
    after the edge. Once the train is steady, the window means rise by s = Q / C a pulse (C = C1 + C2)
    and sit Q R_p / T above the charge's own staircase, which starts at the last window before the
    train (V0) and averages V0 + s (k + 1/2 - offset / 2T) over window k. A line m_k = a + s k through
    the windows after the first PULSE_SKIP gives

        R_p = T / C ((a - V0) / s - 1/2 + offset / 2T)

    For the bare filter and an ideal regulator R_p approaches R2 C2^2 / C^2 + R1 C1^2 / C^2, within 1 %
    for the design's values and short by what the train has not yet built up for a slower filter.
    """
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise ValueError(f"filter capacitance {capacitance!r} is not positive")
    found = {}
    for offset, _, share in _trains(means, offsets, period):
        resistance = share * period / capacitance
        if not resistance > 0:
            raise ValueError(f"the train at {offset * 1e9:+.1f} ns gives a proportional resistance of "
                             f"{resistance:.4g} ohm")
        found[offset] = float(resistance)
    return found


def linear_pulse_means(parameters, offsets):
    """Mean V_REG over each period of the pulse sequence from the linear Filter, windows centred on the
    REF edges as in the bench, from rest at V_MID."""
    p = parameters
    loop_filter = Filter(p)
    period = p.period
    segments = []
    for index, offset in enumerate(offsets):
        edge = index * period
        both = p.icp_up - p.icp_dn
        if offset > 0:
            segments += [(edge, -p.icp_dn), (edge + offset, both), (edge + offset + p.reset_width_s, 0.0)]
        elif offset < 0:
            segments += [(edge + offset, p.icp_up), (edge, both), (edge + p.reset_width_s, 0.0)]
        else:
            segments += [(edge, both), (edge + p.reset_width_s, 0.0)]
    x = loop_filter.equilibrium(p.v_mid)
    time, current, means = -period / 2, 0.0, []
    changes = iter(segments + [(math.inf, 0.0)])
    change = next(changes)
    for index in range(len(offsets)):
        stop = (index + 0.5) * period
        area = 0.0
        while change[0] < stop:
            x, part = loop_filter.step(x, current, change[0] - time)
            area += part
            time, current = change
            change = next(changes)
        x, part = loop_filter.step(x, current, stop - time)
        area += part
        time = stop
        means.append(area / period)
    return means


def pulse_excess(parameters):
    """(offsets, excess late, excess early): the measured proportional resistance less the linear
    Filter's on the same trains, with no excess at zero offset; None without pulse figures."""
    p = parameters
    if not p.pulse_offsets_s:
        return None
    sequence = pulse_sequence(p.pulse_offsets_s)
    linear = pulse_resistances(linear_pulse_means(p, sequence), sequence, p.c1 + p.c2, p.period)
    offsets = (0.0,) + tuple(p.pulse_offsets_s)
    late = (0.0,) + tuple(r - linear[o] for o, r in zip(p.pulse_offsets_s, p.pulse_rp_late_ohm))
    early = (0.0,) + tuple(r - linear[-o] for o, r in zip(p.pulse_offsets_s, p.pulse_rp_early_ohm))
    return numpy.array(offsets), numpy.array(late), numpy.array(early)


# lock point

WINDOW_CYCLES = 64
SEARCH_TARGET = 64
CLOSE_COUNTS = (63, 65)
SEARCH_STEP = 16
COUNT_LIMIT = 255


def search(count):
    """pll_ctrl's band search on window counts: count(band, window) is the count of window 0 to 3.

    Three binary steps keep the slowest band that counts at least 64; the fourth window counts that
    band again and keeps the next slower band, counted below 64 in an earlier step, only when it is
    strictly nearer 64. Returns (band, how) with how "close", "reach" (an end band beyond 63 to 65)
    or "fault" (the kept band more than 16 counts off).
    """
    band, how, _ = counted_search(count)
    return band, how


def counted_search(count):
    """search, with the kept band's own count at V_MID as the third item: the fourth window's count,
    or the slower band's count from its earlier step where that band is kept."""
    code, slow, band = 0, None, 4
    for window, bit in enumerate((2, 1, 0)):
        measured = min(count(band, window), COUNT_LIMIT)
        found = band if measured >= SEARCH_TARGET else code
        if measured < SEARCH_TARGET:
            slow = measured
        code, band = found, found | bit

    measured = min(count(band, 3), COUNT_LIMIT)
    low, high = CLOSE_COUNTS
    if band == 0 and measured < low or band == BANDS - 1 and measured > high:
        return band, "reach", measured
    kept, distance, kept_count = band, abs(measured - SEARCH_TARGET), measured
    if slow is not None and band != BANDS - 1 and SEARCH_TARGET - slow < distance:
        kept, distance, kept_count = band + 1, SEARCH_TARGET - slow, slow
    return kept, "close" if distance <= SEARCH_STEP else "fault", kept_count


# pump trim

TRIM_BASE = 16
TRIM_CODES = 32
TRIM_UNIT = 32

# K_VCO / f at V_MID of band 3 over that of each band, in eighths of a trim step, the mean of the blocks
# bench at tt, ss_hot and ff_cold (the three corners agree within 1.6 %)
TRIM_WEIGHTS = (284, 270, 260, 256, 254, 253, 253, 252)


def trim(band, count):
    """pll_ctrl's pump trim T, with I_CP = 40 uA T / 32, for the kept band and its count at V_MID in a
    64-cycle window: round(8 W / count) in whole numbers, held to 16 to 47. The loop's gain follows
    I_CP (K_VCO / f) at the lock point, and (K_VCO / f) there is the band's own at V_MID times count / 64."""
    if band not in range(BANDS):
        raise ValueError(f"band {band} is not 0 to {BANDS - 1}")
    if not isinstance(count, (int, numpy.integer)) or not 0 < count <= COUNT_LIMIT:
        raise ValueError(f"count {count!r} is not a whole number from 1 to {COUNT_LIMIT}")
    value = (16 * TRIM_WEIGHTS[band] + int(count)) // (2 * int(count))
    return min(max(value, TRIM_BASE), TRIM_BASE + TRIM_CODES - 1)


def manual_trim(band):
    """The trim of a MANUAL start, which has no count: the band's weight taken at 64 counts."""
    return trim(band, SEARCH_TARGET)


def trim_code(value):
    """The five trim bits (T0 first) that give T."""
    if value not in range(TRIM_BASE, TRIM_BASE + TRIM_CODES):
        raise ValueError(f"trim {value!r} is not {TRIM_BASE} to {TRIM_BASE + TRIM_CODES - 1}")
    return tuple((value - TRIM_BASE) >> bit & 1 for bit in range(5))


def window_counts(frequencies, target_hz):
    """FB edges in a 64-cycle window for each band's frequency at V_MID, not rounded."""
    return WINDOW_CYCLES * numpy.asarray(frequencies, dtype=float) / target_hz


def search_outcomes(frequencies, target_hz):
    """Every (band, how) of search, for the bands' frequencies at V_MID, with each window counting the
    floor or the ceiling of its band's count, as FB's phase at that window decides, and the share of
    the phases that give it when every window sees a phase of its own. A whole count falls one way only."""
    outcomes = {}
    for (band, how, _), share in counted_outcomes(frequencies, target_hz).items():
        outcomes[(band, how)] = outcomes.get((band, how), 0.0) + share
    return outcomes


def trim_outcomes(frequencies, target_hz):
    """Every (band, T) that pll_ctrl can set after a search that closes or reaches, with its share of
    the FB phases as in search_outcomes."""
    outcomes = {}
    for (band, how, count), share in counted_outcomes(frequencies, target_hz).items():
        if how != "fault":
            key = (band, trim(band, count))
            outcomes[key] = outcomes.get(key, 0.0) + share
    return outcomes


def usual_trim(frequencies, target_hz, band):
    """Of the trims that the search can set in band, the one over the largest share of FB phases."""
    shares = {value: share for (kept, value), share in trim_outcomes(frequencies, target_hz).items() if kept == band}
    if not shares:
        raise ValueError(f"the band search never keeps band {band} at {target_hz / 1e6:.0f} MHz")
    return max(sorted(shares), key=lambda value: shares[value])


def counted_outcomes(frequencies, target_hz):
    """Every (band, how, kept count) of counted_search, with its share, as in search_outcomes."""
    counts = window_counts(frequencies, target_hz)
    if counts.shape != (BANDS,) or not numpy.all(numpy.isfinite(counts)) or numpy.any(counts <= 0):
        raise ValueError(f"band frequencies {list(frequencies)} are not {BANDS} positive numbers")
    outcomes = {}
    for ceilings in itertools.product((0, 1), repeat=4):
        share = 1.0

        def count(band, window):
            nonlocal share
            below = math.floor(counts[band])
            fraction = counts[band] - below
            share *= fraction if ceilings[window] else 1 - fraction
            return below + ceilings[window]

        outcome = counted_search(count)
        if share > 0:
            outcomes[outcome] = outcomes.get(outcome, 0.0) + float(share)
    return outcomes


def kept_bands(frequencies, target_hz):
    """The bands pll_ctrl can keep for the bands' frequencies at V_MID, the usual one first: that kept
    over the largest share of FB phases, then the rest in order."""
    outcomes = search_outcomes(frequencies, target_hz)
    faults = [band for band, how in outcomes if how == "fault"]
    if faults:
        raise ValueError(f"the band search can end in FAULT at {target_hz / 1e6:.0f} MHz, band {faults[0]} "
                         f"being more than {SEARCH_STEP} counts off")
    shares = {}
    for (band, _), share in outcomes.items():
        shares[band] = shares.get(band, 0.0) + share
    usual = max(sorted(shares), key=lambda band: shares[band])
    return (usual, *sorted(band for band in shares if band != usual))


def select_band(table, target_hz):
    """kept_bands of the band table."""
    return kept_bands(table.f_hz[:, 1], target_hz)


def lock_point(parameters, table, n, band=None):
    """Band, V_REG and K_VCO where the band makes n times the reference; without band, the usual band
    of select_band."""
    if n not in DIVIDES:
        raise ValueError(f"N = {n} is not 14 to 18")
    target = n * parameters.f_ref
    if band is None:
        band = select_band(table, target)[0]
    v_reg = table.voltage(band, target)
    if v_reg is None or v_reg > parameters.v_reg_max:
        raise ValueError(f"band {band} does not reach {target / 1e6:.0f} MHz below the dropout ceiling "
                         f"within the table at corner {table.corner}")
    return band, v_reg, table.gain(band, v_reg)


def lock_points(parameters, table, n):
    """lock_point in every band that pll_ctrl can keep at n, the usual band first."""
    if n not in DIVIDES:
        raise ValueError(f"N = {n} is not 14 to 18")
    return [lock_point(parameters, table, n, band) for band in select_band(table, n * parameters.f_ref)]


# continuous-time design check

def filter_impedance(s, r1, c1, r2, c2):
    zero_branch = r2 + 1 / (s * c2)
    ripple_branch = r1 + 1 / (s * c1)
    return zero_branch * ripple_branch / (zero_branch + ripple_branch)


def forward_gain(s, parameters):
    return parameters.opamp_gain / ((1 + s / (2 * math.pi * parameters.opamp_pole1_hz))
                                    * (1 + s / (2 * math.pi * parameters.opamp_pole2_hz)))


def open_loop(frequency, icp, kvco, ratio, r1, c1, r2, c2, sample=1 / F_REF):
    """T(j 2 pi f) of the pump, Z_f and oscillator, with half a reference period of sampling delay."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    return icp * kvco * filter_impedance(s, r1, c1, r2, c2) / (ratio * s) * numpy.exp(-s * sample / 2)


def open_loop_gain(frequency, parameters, kvco_hz_per_v, n):
    """T(j 2 pi f) = (I_CP / 2 pi)(2 pi K_VCO / s) Z_f A / (1 + A) / N, times exp(-s T / 2)."""
    if not (math.isfinite(kvco_hz_per_v) and kvco_hz_per_v > 0):
        raise ValueError(f"K_VCO {kvco_hz_per_v} Hz/V is not positive")
    if not n > 0:
        raise ValueError(f"N = {n} is not positive")
    p = parameters
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    gain = forward_gain(s, p)
    impedance = filter_impedance(s, p.r1, p.c1, p.r2, p.c2) * gain / (1 + gain)
    return p.icp_lock * kvco_hz_per_v * impedance / (n * s) * numpy.exp(-s * p.period / 2)


def _crossing(frequency, values, level):
    """First frequency where values fall through level, interpolated on a log axis."""
    below = numpy.flatnonzero(values < level)
    if len(below) == 0 or below[0] == 0:
        raise ValueError(f"the response does not fall through {level:.4g} inside the sweep")
    index = below[0]
    share = (values[index - 1] - level) / (values[index - 1] - values[index])
    return float(10 ** (numpy.log10(frequency[index - 1]) + share * numpy.log10(frequency[index] / frequency[index - 1])))


def loop_figures(gain, frequency):
    """Unity-gain frequency, phase margin, closed-loop -3 dB bandwidth and peaking of T(j 2 pi f)."""
    magnitude = numpy.abs(gain)
    unity = _crossing(frequency, magnitude, 1.0)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    closed = numpy.abs(gain / (1 + gain))
    return {"unity_mhz": unity / 1e6,
            "phase_margin_deg": float(180 + numpy.interp(math.log10(unity), numpy.log10(frequency), phase)),
            "bandwidth_mhz": _crossing(frequency, closed, 1 / math.sqrt(2)) / 1e6,
            "peaking_db": float(20 * math.log10(closed.max()))}


SWEEP = numpy.logspace(3, 8.5, 22001)


def margins(icp, kvco, ratio, r1, c1, r2, c2):
    """Design figures of the bare pump, filter and oscillator, with the sampling delay."""
    return loop_figures(open_loop(SWEEP, icp, kvco, ratio, r1, c1, r2, c2), SWEEP)


def loop_margins(parameters, kvco_hz_per_v, n):
    """Design figures of the full continuous model at one lock point."""
    return loop_figures(open_loop_gain(SWEEP, parameters, kvco_hz_per_v, n), SWEEP)


# state-space model of pump, filter and regulator

class Filter:
    """Pump current into V_CP, Z_f to V_REG and the forward path from V_CP to V_REG, as
    x' = A x + g i + h with x = (u1, u2, y1, y2): the C1 and C2 voltages and the two poles' states.

    V_CP - V_REG = d is algebraic, d = (i + u1 / R1 + u2 / R2) / (1 / R1 + 1 / R2). V_REG = V_MID - A0 y2
    and y follows V_CP - V_REF through the two poles, so V_CP sits at V_REF when V_REG sits at V_MID.
    With i constant over a segment, x(t) and the integral of V_REG come from A's eigenvalues exactly.
    """

    def __init__(self, parameters):
        p = self.parameters = parameters
        conductance = 1 / p.r1 + 1 / p.r2
        d_state = numpy.array([1 / (p.r1 * conductance), 1 / (p.r2 * conductance), 0.0, 0.0])
        d_current = 1 / conductance
        self.v_reg_row = numpy.array([0.0, 0.0, 0.0, -p.opamp_gain])
        self.d_state, self.d_current = d_state, d_current
        w1, w2 = 2 * math.pi * p.opamp_pole1_hz, 2 * math.pi * p.opamp_pole2_hz

        a = numpy.zeros((4, 4))
        a[0] = d_state / (p.r1 * p.c1)
        a[0, 0] -= 1 / (p.r1 * p.c1)
        a[1] = d_state / (p.r2 * p.c2)
        a[1, 1] -= 1 / (p.r2 * p.c2)
        a[2] = w1 * (self.v_reg_row + d_state)
        a[2, 2] -= w1
        a[3, 2], a[3, 3] = w2, -w2
        g = numpy.array([d_current / (p.r1 * p.c1), d_current / (p.r2 * p.c2), w1 * d_current, 0.0])
        h = numpy.array([0.0, 0.0, w1 * (p.v_mid - p.v_ref), 0.0])
        self.a, self.g, self.h = a, g, h

        self.eigenvalues, self.vectors = linalg.eig(a)
        self.inverse = linalg.inv(self.vectors)
        self.v_reg_modes = self.v_reg_row @ self.vectors

    def v_reg(self, x):
        return float(self.v_reg_row @ x) + self.parameters.v_mid

    def v_cp(self, x, current=0.0):
        return self.v_reg(x) + float(self.d_state @ x + self.d_current * current)

    def step(self, x, current, t):
        """State after t seconds of constant pump current, and the integral of V_REG over them."""
        z = self.eigenvalues * t
        small = numpy.abs(z) < 1e-4
        safe = numpy.where(small, 1.0, z)
        growth = numpy.exp(z)
        first = numpy.where(small, t * (1 + z / 2 + z * z / 6), (growth - 1) / safe * t)
        second = numpy.where(small, t * t * (0.5 + z / 6 + z * z / 24), (growth - 1 - z) / (safe * safe) * t * t)
        start = self.inverse @ x
        drive = self.inverse @ (self.g * current + self.h)
        modes = growth * start + first * drive
        integral = first * start + second * drive
        return (self.vectors @ modes).real, float((self.v_reg_modes @ integral).real) + self.parameters.v_mid * t

    def equilibrium(self, v_reg):
        """No pump current and V_REG held at v_reg: both capacitors at V_CP - V_REG."""
        p = self.parameters
        y = (p.v_mid - v_reg) / p.opamp_gain
        return numpy.array([p.v_ref + y - v_reg, p.v_ref + y - v_reg, y, y])

    def held(self, x, v_reg):
        """The op-amp states moved so that V_REG reads v_reg, as at a rail."""
        y = (self.parameters.v_mid - v_reg) / self.parameters.opamp_gain
        x = x.copy()
        x[2] = x[3] = y
        return x


class SampledLoop:
    """The loop advanced one reference period at a time, exact for piecewise-constant pump current.

    Between events (REF edge, FB edge, end of the PFD reset) the pump current is constant. The VCO
    runs at f(V_REG) of the selected band, linearised about V_REG at each segment start, and its
    cycles are counted to N for each FB edge.
    """

    def __init__(self, parameters, table, v_reg=0.0):
        self.parameters = parameters
        self.table = table
        self.filter = Filter(parameters)
        self.v_reg = max(float(v_reg), 0.0)
        self.x = self.filter.equilibrium(self.v_reg)
        self.cycles = 0.0
        self.up = self.dn = False
        self.reset_end = None
        self.up_since = self.dn_since = None
        self.time = 0.0
        self.errors = []
        self.cal = True
        self._curves = [numpy.polyfit(table.levels, table.f_hz[band], 2) for band in range(BANDS)]
        self._reach = (BELOW * table.v_low, ABOVE * table.v_high)
        self._excess = pulse_excess(parameters)
        self._areas = None
        if parameters.vcp_area_widths_s:
            self._areas = tuple(numpy.array((0.0,) + getattr(parameters, name)) for name in AREA_TABLES)
        self._release = 0.0
        self.band = None

    def _frequency(self, band, v_reg):
        """Ring frequency and gain; the ring is not counted below the table's reach."""
        low, high = self._reach
        if v_reg < low:
            return 0.0, 0.0
        a, b, c = self._curves[band]
        if v_reg >= high:
            return a * high * high + b * high + c, 0.0
        return a * v_reg * v_reg + b * v_reg + c, 2 * a * v_reg + b

    def v_cp(self):
        return self.parameters.v_ref if self.cal else self.filter.v_cp(self.x, self._pump_current())

    def _clamp(self):
        """The dropout ceiling and ground bound V_REG; the op-amp states are held at the bound."""
        v_reg = self.filter.v_reg(self.x)
        bounded = min(max(v_reg, 0.0), self.parameters.v_reg_max)
        if bounded != v_reg:
            self.x = self.filter.held(self.x, bounded)
        self.v_reg = bounded

    def release(self):
        """CAL falls: the filter holds V_REG with V_CP at V_REF, and the release's area waits for the
        next comparison."""
        self.x = self.filter.equilibrium(self.v_reg)
        self.cal = False
        self._release = self.parameters.vcp_area_release_vs

    def _pump_current(self):
        p = self.parameters

        # UP and DN are crossed at the pump: the PFD's UP sinks from V_CP and raises V_REG
        return (p.icp_up if self.dn else 0.0) - (p.icp_dn if self.up else 0.0)

    # segments

    def _advance_loop(self, tau, band, n):
        """Closed loop over tau with the present pump current; returns the FB edge time or None."""
        v_start = self.v_reg
        frequency, gain = self._frequency(band, v_start)
        current = self._pump_current()
        remaining = n - self.cycles

        def cycles_at(t):
            x, integral = self.filter.step(self.x, current, t)
            return frequency * t + gain * (integral - v_start * t), x

        counted, final = cycles_at(tau)
        if frequency <= 0 or counted < remaining:
            self.x = final
            self.cycles += max(counted, 0.0)
            self._clamp()
            return None

        t = min(max(remaining, 0.0) / frequency, tau)
        for _ in range(12):
            value, x = cycles_at(t)
            slope = frequency + gain * (self.filter.v_reg(x) - v_start)
            step = (value - remaining) / slope
            t = min(max(t - step, 0.0), tau)
            if abs(step) < 1e-17:
                break
        _, self.x = cycles_at(t)
        self.cycles = 0.0
        self._clamp()
        return t

    def _advance_preset(self, tau, band, n, target):
        """CAL: V_REG relaxes to the preset with tau_preset_s; FB edges from the integrated phase."""
        p = self.parameters
        v_start = self.v_reg
        edges = []
        steps = 4
        span = tau / steps

        def level(t):
            return target + (v_start - target) * math.exp(-t / p.tau_preset_s)

        for index in range(steps):
            t = index * span
            rates = [self._frequency(band, level(t + share * span))[0] for share in (0.0, 0.5, 1.0)]
            counted = span * (rates[0] + 4 * rates[1] + rates[2]) / 6
            left, used = counted, 0.0
            while rates[1] > 0 and self.cycles + left >= n:
                share = (n - self.cycles) / left
                used += share * (span - used)
                edges.append(t + used)
                left -= n - self.cycles
                self.cycles = 0.0
            self.cycles += left
        self.v_reg = level(tau)
        self.x = self.filter.equilibrium(self.v_reg)
        return edges

    def _advance_hold(self, tau, band, n):
        frequency = self._frequency(band, self.v_reg)[0]
        edges = []
        t = 0.0
        while frequency > 0 and self.cycles + frequency * (tau - t) >= n:
            t += (n - self.cycles) / frequency
            edges.append(t)
            self.cycles = 0.0
        if frequency > 0:
            self.cycles += frequency * (tau - t)
        return edges

    # PFD

    def _pulse_kick(self, error):
        """Ring cycles that the regulator's large-signal pulse response adds to a comparison of this
        error beyond the linear filter's: K_VCO dR_p(error) Q, with Q the charge that the error pulse
        draws from V_CP. dR_p is interpolated on |error| between the bench's offsets and held beyond
        the last, and it is zero at zero error, where the small-signal figures hold."""
        if self._excess is None or self.band is None:
            return
        offsets, late, early = self._excess
        p = self.parameters
        excess = numpy.interp(abs(error), offsets, late if error > 0 else early)
        charge = (p.icp_dn if error > 0 else p.icp_up) * error
        self.cycles += self._frequency(self.band, self.v_reg)[1] * excess * charge

    def _area_kick(self, error):
        """Ring cycles that the area of V_CP - V_REF, which one comparison of this error leaves, adds
        through V_REG: K_VCO A(error). A is interpolated on |error| between the area run's widths and held
        beyond the last. Below the first width it falls as the square of the error, as the rectified
        part of a smooth response does, to none at zero error, where the small-signal figures hold. The
        first comparison after CAL falls also takes the area that the release leaves, which builds up
        over the periods after it."""
        if self.band is None:
            return
        gain = self._frequency(self.band, self.v_reg)[1]
        self.cycles += gain * self._release
        self._release = 0.0
        if self._areas is None:
            return
        widths, late, early = self._areas
        areas = late if error > 0 else early
        width = abs(error)
        if width < widths[1]:
            area = areas[1] * (width / widths[1]) ** 2
        else:
            area = numpy.interp(width, widths, areas)
        self.cycles += gain * area

    def _reference_edge(self, now):
        if self.reset_end is not None:
            return
        if self.dn:
            self.errors.append(self.dn_since - now)
            self._pulse_kick(self.errors[-1])
            self._area_kick(self.errors[-1])
            self.up = True
            self.reset_end = now + self.parameters.reset_width_s
        elif not self.up:
            self.up = True
            self.up_since = now

    def _feedback_edge(self, now):
        if self.reset_end is not None:
            return
        if self.up:
            self.errors.append(now - self.up_since)
            self._pulse_kick(self.errors[-1])
            self._area_kick(self.errors[-1])
            self.dn = True
            self.reset_end = now + self.parameters.reset_width_s
        elif not self.dn:
            self.dn = True
            self.dn_since = now

    def _clear_pfd(self):
        self.up = self.dn = False
        self.reset_end = None

    # one period

    def reference_cycle(self, *, en, fast, cal, p0, p1, pump_en, band, n):
        """FB rising-edge times (s) inside this reference period, from its REF rising edge."""
        p = self.parameters
        if band not in range(BANDS):
            raise ValueError(f"band {band} is not 0 to {BANDS - 1}")
        if n < 1:
            raise ValueError(f"divide ratio {n} is not positive")
        period = p.period
        start = self.time
        self.time += period
        self.band = band
        edges = []

        if not en:
            self.v_reg = 0.0
            self.x = self.filter.equilibrium(0.0)
            self.cycles = 0.0
            self.cal = True
            self._clear_pfd()
            return edges

        if cal:
            target = {(0, 0): p.v_mid, (1, 0): p.v_high, (0, 1): p.v_low}.get((int(bool(p1)), int(bool(p0))))
            if target is None:
                raise ValueError("P1 P0 = 11 selects no preset")
            self.cal = True
            self._clear_pfd()
            return self._advance_preset(period, band, n, target)

        if self.cal:
            self.release()

        if not pump_en:
            self._clear_pfd()
            return self._advance_hold(period, band, n)

        # events inside the period: the REF edge at 0, FB edges, the end of a reset
        t = 0.0
        self._reference_edge(start)
        while t < period:
            stop = period
            if self.reset_end is not None:
                stop = min(stop, self.reset_end - start)
            if stop <= t:
                self._clear_pfd()
                continue
            found = self._advance_loop(stop - t, band, n)
            if found is None:
                t = stop
                if self.reset_end is not None and stop >= self.reset_end - start:
                    self._clear_pfd()
            else:
                t += found
                edges.append(t)
                self._feedback_edge(start + t)
        return edges


# whole runs

def _closed_loop(parameters, table, n, band, v_reg0, phase_error0_s):
    """Reference periods of the closed loop, each as (FB edge times from the first REF edge, V_REG)."""
    if abs(phase_error0_s) >= parameters.period / 2:
        raise ValueError("the initial phase error must lie within half a reference period")
    loop = SampledLoop(parameters, table, v_reg=v_reg0)
    loop.release()
    frequency = loop._frequency(band, v_reg0)[0]
    if frequency <= 0:
        raise ValueError(f"V_REG {v_reg0} V is below the table's reach")
    period = parameters.period
    early = []

    # an FB edge ahead of REF opens DN before the first period
    if phase_error0_s < 0:
        loop.time = phase_error0_s
        loop.dn, loop.dn_since = True, phase_error0_s
        early.append(phase_error0_s)
        loop._advance_loop(-phase_error0_s, band, n)
        loop.time = 0.0
    else:
        loop.cycles = n - frequency * phase_error0_s

    index = 0
    while True:
        edges = loop.reference_cycle(en=1, fast=0, cal=0, p0=0, p1=0, pump_en=1, band=band, n=n)
        yield early + [index * period + edge for edge in edges], loop.v_reg
        early = []
        index += 1


class _Pairing:
    """FB edges paired with their nearest REF edge, as the transistor loop's lock decision pairs them."""

    def __init__(self, size, period):
        self.period = period
        self.errors = numpy.full(size, math.nan)
        self.counts = numpy.zeros(size, dtype=int)

    def add(self, edges):
        for edge in edges:
            index = int(round(edge / self.period))
            if 0 <= index < len(self.errors):
                self.counts[index] += 1
                self.errors[index] = edge - index * self.period


def pfd_errors(ref_edges, fb_edges, reset_width=0.0):
    """FB edge minus REF edge of each comparison that a tristate PFD makes of the two edge lists.

    The PFD pairs edges by count, so the error runs to a full period either way. An edge that
    arrives while its own side already waits, or inside the reset, is lost to the PFD (a cycle
    slip), and the lost edges are counted.
    """
    events = sorted([(float(t), 0) for t in ref_edges] + [(float(t), 1) for t in fb_edges])
    errors = []
    slips = 0
    waiting, since, reset_end = None, 0.0, -math.inf
    for time, side in events:
        if time < reset_end or waiting == side:
            slips += 1
        elif waiting is None:
            waiting, since = side, time
        else:
            errors.append(time - since if side == 1 else since - time)
            waiting, reset_end = None, time + reset_width
    return numpy.array(errors), slips


def simulate(parameters, table, *, n, band, v_reg0, phase_error0_s, cycles):
    """Closed loop from V_REG = v_reg0 with the first FB edge phase_error0_s after the first REF edge.

    phase_error_s holds the PFD's first `cycles` comparisons, paired by count as the PFD pairs them,
    and slips the edges that the PFD lost on the way.
    """
    if cycles < 1:
        raise ValueError("cycles must be at least one")
    period = parameters.period
    pairing = _Pairing(cycles + 1, period)
    v_reg = []
    fb_edges = []
    run = _closed_loop(parameters, table, n, band, v_reg0, phase_error0_s)

    # every slip that loses a REF edge costs one comparison, so the run goes on until it has them all
    for index in range(2 * cycles + 8):
        edges, level = next(run)
        fb_edges += edges
        if index < cycles:
            pairing.add(edges)
            v_reg.append(level)
        if index + 1 >= cycles:
            errors, slips = pfd_errors(period * numpy.arange(index + 1), fb_edges, parameters.reset_width_s)
            if len(errors) >= cycles:
                break
    errors = numpy.concatenate((errors, numpy.full(max(cycles - len(errors), 0), math.nan)))[:cycles]
    return {"phase_error_s": errors, "fb_count": pairing.counts[:cycles], "v_reg": numpy.array(v_reg),
            "slips": slips}


def _locked(errors, counts):
    return bool(numpy.all(counts == 1) and numpy.all(numpy.isfinite(errors))
                and numpy.ptp(errors) < LOCK_PP_S and abs(errors.mean()) <= LOCK_MEAN_S)


def lock_index(errors, counts, window=LOCK_WINDOW):
    """First cycle count at which the last window cycles meet the lock criterion, or None."""
    errors = numpy.asarray(errors, dtype=float)
    counts = numpy.asarray(counts)
    if len(counts) != len(errors):
        raise ValueError("errors and counts differ in length")
    for end in range(window, len(errors) + 1):
        if _locked(errors[end - window:end], counts[end - window:end]):
            return end
    return None


def settling_cycles(parameters, table, *, n, band, v_reg0, phase_error0_s, limit=4000):
    """Reference cycles until the last 40 hold within 20 ps peak to peak and 100 ps mean."""
    pairing = _Pairing(limit + 1, parameters.period)
    run = _closed_loop(parameters, table, n, band, v_reg0, phase_error0_s)
    for index in range(limit):
        edges, _ = next(run)
        pairing.add(edges)
        end = index + 1
        if end >= LOCK_WINDOW and _locked(pairing.errors[end - LOCK_WINDOW:end], pairing.counts[end - LOCK_WINDOW:end]):
            return end
    raise ValueError(f"no lock within {limit} reference cycles at N = {n}, band {band}")


def close_levels(parameters, table, n, band=None):
    """V_REG levels the loop can close from at N in the band (the usual band without one): V_MID, or
    the REACH preset where the end band's count at V_MID lies outside 63 to 65. A count within one of
    that range can fall either side with FB's phase, so both levels are returned there."""
    band, _, _ = lock_point(parameters, table, n, band)
    hows = {how for kept, how in search_outcomes(table.f_hz[:, 1], n * parameters.f_ref) if kept == band}
    if not hows:
        raise ValueError(f"the band search never keeps band {band} at N = {n}")
    reach = parameters.v_low if band == BANDS - 1 else parameters.v_high
    return [level for how, level in (("close", parameters.v_mid), ("reach", reach)) if how in hows]


def lock_time(parameters, table, n, band=None, limit=4000):
    """Seconds from the loop closing in the band (the usual band without one) to the lock criterion,
    the worst over the levels of close_levels and over FB closing 10 ns early, in phase and 10 ns late,
    since CLOSE does not align FB with REF."""
    band, _, _ = lock_point(parameters, table, n, band)
    levels = close_levels(parameters, table, n, band)

    # a table that stops short of the REACH preset cannot give this figure, and V_MID would understate it
    lowest, highest = BELOW * table.v_low, ABOVE * table.v_high
    for level in levels:
        if not lowest <= level <= highest:
            raise ValueError(f"the loop closes from {level:.3f} V at N = {n} (REACH), outside the band table's "
                             f"reach of {lowest:.3f} to {highest:.3f} V at corner {table.corner}")

    cycles = max(settling_cycles(parameters, table, n=n, band=band, v_reg0=level, phase_error0_s=phase, limit=limit)
                 for level in levels for phase in CLOSE_PHASES_S)
    return cycles * parameters.period


# corner figures

def _worst(values, pick):
    """The (n, band, T) key of the worst value and the value; pick is min or max."""
    key = pick(values, key=values.get)
    return key, values[key]


def trim_currents(figures):
    """{T: (I_UP, I_DN)} in amperes from the blocks bench's icp_up_ua_t{T} and icp_dn_ua_t{T}, every T."""
    currents = {}
    for value in range(TRIM_BASE, TRIM_BASE + TRIM_CODES):
        try:
            up, down = (float(figures[f"icp_{side}_ua_t{value}"]) * 1e-6 for side in ("up", "dn"))
        except KeyError as missing:
            raise ValueError(f"blocks figures lack {missing.args[0]}") from None
        if not (math.isfinite(up) and math.isfinite(down) and up > 0 and down > 0):
            raise ValueError(f"the pump gives {up * 1e6} uA up and {down * 1e6} uA down at T = {value}")
        currents[value] = (up, down)
    return currents


def trimmed(parameters, currents, value):
    """The parameters with the pump currents measured at trim T; T None keeps them."""
    if value is None:
        return parameters
    if value not in currents:
        raise ValueError(f"no pump current measured at T = {value}")
    up, down = currents[value]
    return replace(parameters, icp_up=up, icp_dn=down)


def trim_settings(parameters, table, points, currents=None):
    """(band, v_reg, K_VCO, T) at each N: every lock point of points with every trim that pll_ctrl can set
    in its band (trim_outcomes), or with T None where no currents are given."""
    settings = {}
    for n in DIVIDES:
        if currents is None:
            settings[n] = [(band, v_reg, kvco, None) for band, v_reg, kvco in points[n]]
            continue
        trims = sorted(trim_outcomes(table.f_hz[:, 1], n * parameters.f_ref))
        settings[n] = []
        for band, v_reg, kvco in points[n]:
            values = [value for kept, value in trims if kept == band]
            if not values:
                raise ValueError(f"the band search never keeps band {band} at N = {n}")
            settings[n] += [(band, v_reg, kvco, value) for value in values]
    return settings


def figures(parameters, table, kvco_at_lock=None, lock_times=True, currents=None):
    """Model figures over N = 14 to 18, each at the worst band and trim that pll_ctrl can set: worst
    margin, bandwidth spread, DR1 ends and lock time, with the N, band and trim T that gave each.

    kvco_at_lock maps N to a list of (band, v_reg, K_VCO) measured at the lock point of every band
    that the search can keep; without it the table's slope stands in. currents ({T: (I_UP, I_DN)},
    trim_currents) judges each band at every T of trim_outcomes with the pump currents measured there;
    without currents every point keeps the parameters' pump current (T None), as an untrimmed pump.
    """
    points = {n: kvco_at_lock[n] if kvco_at_lock else lock_points(parameters, table, n) for n in DIVIDES}
    settings = trim_settings(parameters, table, points, currents)
    rows = {(n, band, value): loop_margins(trimmed(parameters, currents, value), kvco, n)
            for n in DIVIDES for band, _, kvco, value in settings[n]}
    result = {}
    for prefix, unit, figure, pick in (("phase_margin", "deg", "phase_margin_deg", min),
                                       ("bandwidth_min", "mhz", "bandwidth_mhz", min),
                                       ("bandwidth_max", "mhz", "bandwidth_mhz", max)):
        (n, band, value), worst = _worst({key: row[figure] for key, row in rows.items()}, pick)
        result.update({f"{prefix}_{unit}": worst, f"{prefix}_n": n, f"{prefix}_band": band})
        if value is not None:
            result[f"{prefix}_trim"] = value

    # DR1 is judged at the pair of settings farthest from equal bandwidths
    low_keys = [key for key in rows if key[0] == 14]
    high_keys = [key for key in rows if key[0] == 18]
    spreads = {(low, high): 100 * (rows[high]["bandwidth_mhz"] / rows[low]["bandwidth_mhz"] - 1)
               for low in low_keys for high in high_keys}
    (low, high), _ = _worst({key: abs(value) for key, value in spreads.items()}, max)
    result.update({
        "bandwidth_spread_pct": spreads[(low, high)],
        "bandwidth_spread_band_n14": low[1],
        "bandwidth_spread_band_n18": high[1],
        "bandwidth_spread_low_pct": min(spreads.values()),
        "bandwidth_spread_high_pct": max(spreads.values()),
        "bandwidth_n14_mhz": rows[low]["bandwidth_mhz"],
        "bandwidth_n18_mhz": rows[high]["bandwidth_mhz"],
        "unity_min_mhz": min(row["unity_mhz"] for row in rows.values()),
        "peaking_max_db": max(row["peaking_db"] for row in rows.values()),
    })
    if currents is not None:
        result.update({"bandwidth_spread_trim_n14": low[2], "bandwidth_spread_trim_n18": high[2]})
    if lock_times:
        times = {(n, band, value): lock_time(trimmed(parameters, currents, value), table, n, band)
                 for n, band, value in rows}
        (n, band, value), worst = _worst(times, max)
        result.update({"lock_time_us": worst * 1e6, "lock_time_n": n, "lock_time_band": band})
        if value is not None:
            result["lock_time_trim"] = value
    return result, points, rows


def main(arguments):
    if arguments[:1] != ["design"] or len(arguments) > 2:
        print("usage: python3 -m pll.model design [KVCO_MHZ_PER_V]", file=sys.stderr)
        return 2
    try:
        kvco = float(arguments[1]) * 1e6 if len(arguments) == 2 else 1416e6
    except ValueError:
        print(f"K_VCO {arguments[1]!r} is not a number", file=sys.stderr)
        return 2
    values = dict(icp=40e-6, r1=2.0e3, c1=4e-12, r2=2.0e3, c2=200e-12)
    for scale in (0.8, 1.0, 1.2):
        result = margins(kvco=kvco * scale, ratio=18, **values)
        print(f"kvco = {kvco * scale / 1e6:.0f} MHz/V: " + ", ".join(f"{k} = {v:.3g}" for k, v in result.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
