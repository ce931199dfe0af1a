import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy

BANDS = 8
LEVELS = ("v_low", "v_mid", "v_high")
ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BELOW = 0.9
ABOVE = 1.05


@dataclass(frozen=True)
class BandTable:
    corner: str
    vdd: float
    v_low: float
    v_mid: float
    v_high: float
    f_hz: numpy.ndarray
    tau_preset_s: float

    def __post_init__(self):
        f_hz = numpy.array(self.f_hz, dtype=float)
        object.__setattr__(self, "f_hz", f_hz)
        if f_hz.shape != (BANDS, 3):
            raise ValueError(f"band table holds shape {f_hz.shape}, not ({BANDS}, 3)")
        if not numpy.all(numpy.isfinite(f_hz)) or numpy.any(f_hz <= 0):
            raise ValueError("band table holds a frequency that is not positive and finite")
        if not 0 < self.v_low < self.v_mid < self.v_high < self.vdd:
            raise ValueError(f"preset levels {self.v_low}, {self.v_mid}, {self.v_high} are not in order below {self.vdd}")
        if numpy.any(numpy.diff(f_hz, axis=1) <= 0):
            raise ValueError("a band's frequency does not rise with V_REG")
        if numpy.any(numpy.diff(f_hz[:, 1]) >= 0):
            raise ValueError("bands at V_MID do not slow from band 0 to band 7")
        if not (math.isfinite(self.tau_preset_s) and 0 < self.tau_preset_s < 1e-3):
            raise ValueError(f"preset time constant {self.tau_preset_s} s is not plausible")

    @property
    def levels(self):
        return numpy.array([self.v_low, self.v_mid, self.v_high])

    def _check(self, band, v_reg):
        if band not in range(BANDS):
            raise ValueError(f"band {band} is not 0 to {BANDS - 1}")
        v_reg = float(v_reg)
        if not (BELOW * self.v_low <= v_reg <= ABOVE * self.v_high):
            raise ValueError(f"V_REG {v_reg:.4f} V is outside the table's reach "
                             f"({BELOW * self.v_low:.4f} to {ABOVE * self.v_high:.4f} V)")
        return v_reg

    def _coefficients(self, band):
        return numpy.polyfit(self.levels, self.f_hz[band], 2)

    def frequency(self, band, v_reg):
        """The parabola through the band's three points, in Hz."""
        v_reg = self._check(band, v_reg)
        return float(numpy.polyval(self._coefficients(band), v_reg))

    def gain(self, band, v_reg):
        """K_VCO in Hz/V, the slope of the same parabola."""
        v_reg = self._check(band, v_reg)
        return float(numpy.polyval(numpy.polyder(self._coefficients(band)), v_reg))

    def voltage(self, band, frequency):
        """V_REG at which the band runs at the given frequency, or None beyond the table's reach."""
        low, high = BELOW * self.v_low, ABOVE * self.v_high
        a, b, c = self._coefficients(band)
        if not (self.frequency(band, low) <= frequency <= self.frequency(band, high)):
            return None
        roots = numpy.roots([a, b, c - frequency]) if abs(a) > 0 else numpy.array([(frequency - c) / b])
        roots = [root.real for root in numpy.atleast_1d(roots)
                 if abs(root.imag) < 1e-12 and low - 1e-9 <= root.real <= high + 1e-9]
        if not roots:
            return None
        return float(min(roots, key=lambda root: abs(root - self.v_mid)))

    def scaled(self, factor):
        if not (math.isfinite(factor) and factor > 0):
            raise ValueError(f"scale factor {factor} is not positive")
        return replace(self, f_hz=self.f_hz * factor)


def path(corner):
    if not re.fullmatch(r"[a-z0-9_]+", corner):
        raise ValueError(f"corner name {corner!r} is not a plain name")
    return CASES / f"band_table_{corner}.csv"


def read(file):
    """The band table of a committed CSV file."""
    file = Path(file)
    try:
        lines = file.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read band table {file}: {error}") from None
    if not lines or not lines[0].startswith("# generated"):
        raise ValueError(f"{file} does not begin with its generator line")

    values, rows = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        try:
            if fields[0] == "band":
                if fields[1:] != ["f_low_hz", "f_mid_hz", "f_high_hz"]:
                    raise ValueError("band header is not band,f_low_hz,f_mid_hz,f_high_hz")
            elif fields[0].isdigit():
                if len(fields) != 4:
                    raise ValueError("a band row needs four fields")
                rows[int(fields[0])] = [float(field) for field in fields[1:]]
            elif len(fields) == 2:
                values[fields[0]] = fields[1] if fields[0] == "corner" else float(fields[1])
            else:
                raise ValueError("unknown row")
        except ValueError as error:
            raise ValueError(f"{file} line {number}: {error}: {line!r}") from None

    missing = [name for name in ("corner", "vdd", *LEVELS, "tau_preset_s") if name not in values]
    if missing:
        raise ValueError(f"{file} lacks {', '.join(missing)}")
    if sorted(rows) != list(range(BANDS)):
        raise ValueError(f"{file} holds bands {sorted(rows)}, not 0 to {BANDS - 1}")
    return BandTable(corner=values["corner"], vdd=values["vdd"], v_low=values["v_low"], v_mid=values["v_mid"],
                     v_high=values["v_high"], f_hz=numpy.array([rows[band] for band in range(BANDS)]),
                     tau_preset_s=values["tau_preset_s"])


def write(table, file, origin):
    lines = [f"# generated by {origin}", f"corner,{table.corner}", f"vdd,{table.vdd:.6g}"]
    lines += [f"{name},{getattr(table, name):.6g}" for name in LEVELS]
    lines += [f"tau_preset_s,{table.tau_preset_s:.6g}", "band,f_low_hz,f_mid_hz,f_high_hz"]
    lines += [f"{band}," + ",".join(f"{value:.6g}" for value in table.f_hz[band]) for band in range(BANDS)]
    Path(file).write_text("\n".join(lines) + "\n")
