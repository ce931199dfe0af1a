import csv
import re
import sys
from pathlib import Path

import numpy

from pll import measure, rawfile

F_REF = 40e6


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _thinned(t, y, points=4000):
    step = max(1, len(t) // points)
    return t[::step], y[::step]


def phase_error_track(ref_edges, fb_edges):
    """FB minus the nearest REF edge for each REF edge, wrapped into half a reference period."""
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise ValueError("too few REF or FB edges to follow the phase error")
    period = float(numpy.median(numpy.diff(ref_edges)))
    after = numpy.searchsorted(fb_edges, ref_edges).clip(1, len(fb_edges) - 1)
    before = after - 1
    nearest = numpy.where(ref_edges - fb_edges[before] <= fb_edges[after] - ref_edges, before, after)
    error = fb_edges[nearest] - ref_edges
    return (error + period / 2) % period - period / 2


def lock(raw, out, vdd=1.8, close=0.0):
    """V_REG, V_CP with V_REF, and the phase error at the PFD against time, from a loop run."""
    vectors = rawfile.read(raw)
    t = vectors["time"]
    ref_edges = measure.crossings(t, vectors["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(t, vectors["v(fb)"], vdd / 2)
    error = phase_error_track(ref_edges, fb_edges)

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(3, 1, sharex=True, figsize=(6, 6), dpi=90)
    axes[0].plot(*[v * s for v, s in zip(_thinned(t, vectors["v(xcore.vreg)"]), (1e6, 1))], lw=0.8)
    axes[0].set_ylabel("V_REG (V)")
    axes[1].plot(*[v * s for v, s in zip(_thinned(t, vectors["v(xcore.vcp)"]), (1e6, 1e3))], lw=0.6,
                 label="V_CP")
    axes[1].plot(*[v * s for v, s in zip(_thinned(t, vectors["v(xcore.vref)"]), (1e6, 1e3))], lw=0.8,
                 label="V_REF")
    axes[1].set_ylabel("mV")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(ref_edges * 1e6, error * 1e12, ".", ms=2)
    axes[2].set_ylabel("FB - REF (ps)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, lw=0.3)
        if close:
            axis.axvline(close * 1e6, color="gray", lw=0.6, ls="--")
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def tuning(sweep, out):
    """Frequency against V_REG, one line a band; sweep maps band to (V_REG values, f in MHz)."""
    if not sweep:
        raise ValueError("the tuning sweep is empty")
    pyplot = _pyplot()
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=90)
    for band in sorted(sweep):
        vreg, f_mhz = (numpy.asarray(values, dtype=float) for values in sweep[band])
        if len(vreg) != len(f_mhz) or len(vreg) < 2:
            raise ValueError(f"band {band} needs at least two V_REG and frequency pairs")
        order = numpy.argsort(vreg)
        axis.plot(vreg[order], f_mhz[order], marker=".", lw=0.8, label=f"band {band}")
    axis.axhspan(560, 720, color="gray", alpha=0.15)
    axis.set_xlabel("V_REG (V)")
    axis.set_ylabel("f (MHz)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    pyplot.close(figure)


def read_sweep(path):
    """A tuning sweep from a CSV file with the columns band, vreg_v and f_mhz."""
    sweep = {}
    with open(path, newline="") as handle:
        rows = csv.DictReader(handle)
        missing = {"band", "vreg_v", "f_mhz"} - set(rows.fieldnames or ())
        if missing:
            raise ValueError(f"{path} lacks the columns {', '.join(sorted(missing))}")
        for row in rows:
            vreg, f_mhz = sweep.setdefault(int(row["band"]), ([], []))
            vreg.append(float(row["vreg_v"]))
            f_mhz.append(float(row["f_mhz"]))
    return sweep


def read_ring_log(path):
    """A tuning sweep from the ring bench's log: its band table and the three preset V_REG levels."""
    text = Path(path).read_text()
    levels = []
    for name in ("vreg_low_v", "vreg_mid_v", "vreg_high_v"):
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            raise ValueError(f"{path} has {len(found)} lines of {name}, not one")
        levels.append(float(found[0]))
    rows = re.findall(r"(?m)^band_(\d+) (\S+) (\S+) (\S+)(?: \S+)?$", text)
    if sorted(int(row[0]) for row in rows) != list(range(8)):
        raise ValueError(f"{path} does not hold one table row for each of bands 0 to 7")
    sweep = {}
    for band, low, mid, high in rows:
        f_mhz = [float(low), float(mid), float(high)]
        if not all(numpy.isfinite(f_mhz)) or min(f_mhz) <= 0:
            raise ValueError(f"{path}: band {band} has a frequency that is not a positive number")
        sweep[int(band)] = (levels, f_mhz)
    return sweep


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "lock":
        lock(Path(arguments[1]), Path(arguments[2]))
    elif len(arguments) == 3 and arguments[0] == "tuning":
        tuning(read_sweep(arguments[1]), Path(arguments[2]))
    elif len(arguments) == 3 and arguments[0] == "ring-log":
        tuning(read_ring_log(arguments[1]), Path(arguments[2]))
    else:
        print("usage: python3 -m pll.plots lock RAWFILE PNG | tuning SWEEP_CSV PNG | ring-log RUNLOG PNG",
              file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
