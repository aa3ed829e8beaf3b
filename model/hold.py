"""Temperature hold: the band chosen at either temperature end, and the control voltage it needs
for the whole spread at every temperature (the specification, "Rows": hold; the architecture,
"Temperature").

Tables f(b, vc, T): for each temperature T (-40, 27, 125 C) and band b, the ring's frequency at
increasing vc, rising with vc. Between table points f is linear in vc.

At each end T_e in (-40, 125 C) the band search runs on the counts at the centre preset:
    count(b) = floor(f(b, vc_centre, T_e) * CYCLES / (N fref)),   CYCLES 1024, N 10
    b_e = chooser(count).band                       (calibration.band_search by default)
On each chosen band, at every table temperature T and each target f_t in (995, 1000 MHz):
    vc(b_e, T, f_t) = f^-1(b_e, ., T)(f_t)
    hold_vc_min_v = min over b_e, T, f_t of vc,   hold_vc_max_v = max over the same
A target outside the band's span at T lies beyond the table: vc is carried along the end
segment's slope, so it falls below the lowest vc or above the highest, and the case is listed
in `beyond`; nothing is clipped to the table.
"""
import math
import pathlib
from dataclasses import dataclass, field

import numpy as np

ENDS = (-40.0, 125.0)
TARGETS = (995e6, 1000e6)
VC_CENTRE = 0.9
CYCLES = 1024
N_RATIO = 10
FREF = 100e6
COLUMNS = ("temp_c", "band", "vc_v", "f_hz")


class HoldError(ValueError):
    """No trustworthy hold figure: a garbled table, a band the table lacks, a failed calibration."""


@dataclass
class Hold:
    vc_min_v: float
    vc_max_v: float
    at_min: tuple                                  # (band, temp_c, f_target) of the least vc
    at_max: tuple
    bands: dict                                    # end temp_c -> band chosen there
    paths: dict                                    # end temp_c -> [(band, count), ...]
    vc: dict = field(default_factory=dict)         # (band, temp_c, f_target) -> vc
    beyond: list = field(default_factory=list)     # (band, temp_c, f_target, "below" | "above")


def _curve(temp, band, vc, f):
    """VC, F as checked float arrays: same length >= 2, finite, vc and f both strictly rising."""
    where = f"table at {temp:g} C, band {band}"
    try:
        vc = np.asarray(vc, dtype=float)
        f = np.asarray(f, dtype=float)
    except (TypeError, ValueError) as error:
        raise HoldError(f"{where}: not numbers ({error})") from error
    if vc.ndim != 1 or f.ndim != 1 or vc.size != f.size or vc.size < 2:
        raise HoldError(f"{where}: need equal vc and f columns of at least two points")
    if not (np.all(np.isfinite(vc)) and np.all(np.isfinite(f))) or np.any(f <= 0):
        raise HoldError(f"{where}: NaN, infinite or non-positive entries")
    if np.any(np.diff(vc) <= 0):
        raise HoldError(f"{where}: vc does not rise")
    if np.any(np.diff(f) <= 0):
        raise HoldError(f"{where}: f does not rise with vc (Kvco <= 0)")
    return vc, f


def check_tables(tables, ends=ENDS):
    """{temp_c: {band: (vc, f)}} checked and as floats and arrays; both ends must be there."""
    if not isinstance(tables, dict) or not tables:
        raise HoldError("no tuning tables")
    out = {}
    for temp, bands in tables.items():
        if not isinstance(temp, (int, float)) or not math.isfinite(temp):
            raise HoldError(f"temperature {temp!r} is not a number")
        if not isinstance(bands, dict) or not bands:
            raise HoldError(f"no bands at {temp:g} C")
        out[float(temp)] = {}
        for band, curve in bands.items():
            if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band <= 63:
                raise HoldError(f"band {band!r} at {temp:g} C is not a code 0..63")
            if not isinstance(curve, (tuple, list)) or len(curve) != 2:
                raise HoldError(f"band {band} at {temp:g} C: expected (vc, f)")
            out[float(temp)][int(band)] = _curve(temp, band, *curve)
    missing = [end for end in ends if float(end) not in out]
    if missing:
        raise HoldError(f"no table at {', '.join(f'{end:g} C' for end in missing)}")
    return out


def read_tables(path):
    """Tables from a text file: a header naming temp_c band vc_v f_hz, then one row a point."""
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise HoldError(f"missing or empty table {path}")
    lines = [line.replace(",", " ").split() for line in path.read_text().splitlines()]
    lines = [words for words in lines if words and not words[0].startswith("#")]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise HoldError(f"{path}: the first line must name {' '.join(COLUMNS)}")
    points = {}
    for number, words in enumerate(lines[1:], start=2):
        try:
            if len(words) != 4:
                raise ValueError(f"{len(words)} fields")
            temp, band, vc, f = float(words[0]), int(words[1]), float(words[2]), float(words[3])
        except ValueError as error:
            raise HoldError(f"{path}: unparsed row {number}: {' '.join(words)} ({error})") from error
        key = (temp, band)
        if any(v == vc for v, _ in points.get(key, [])):
            raise HoldError(f"{path}: row {number} repeats {temp:g} C, band {band}, vc {vc:g}")
        points.setdefault(key, []).append((vc, f))
    if not points:
        raise HoldError(f"{path}: no rows")
    tables = {}
    for (temp, band), rows in points.items():
        rows.sort()
        tables.setdefault(temp, {})[band] = ([v for v, _ in rows], [f for _, f in rows])
    return tables


def f_at(curve, vc):
    """f(vc) on one band's table, linear between points; VC must lie within the table."""
    vcs, fs = curve
    if not vcs[0] <= vc <= vcs[-1]:
        raise HoldError(f"vc {vc:g} V lies outside the table's {vcs[0]:g}-{vcs[-1]:g} V")
    return float(np.interp(vc, vcs, fs))


def vc_for(curve, f_target):
    """vc with f(vc) = f_target, and None, 'below' or 'above' where it lies beyond the table."""
    vcs, fs = curve
    if f_target < fs[0]:
        return float(vcs[0] + (f_target - fs[0]) * (vcs[1] - vcs[0]) / (fs[1] - fs[0])), "below"
    if f_target > fs[-1]:
        return float(vcs[-1] + (f_target - fs[-1]) * (vcs[-1] - vcs[-2]) / (fs[-1] - fs[-2])), "above"
    return float(np.interp(f_target, fs, vcs)), None


def hold_vc(tables, chooser=None, ends=ENDS, targets=TARGETS, vc_centre=VC_CENTRE,
            cycles=CYCLES, n=N_RATIO, fref=FREF):
    """The hold figures (see the module's text); CHOOSER(count_at) -> .band, .cal_fail, .path."""
    if chooser is None:
        from model.calibration import band_search as chooser
    tables = check_tables(tables, ends)
    bands, paths = {}, {}
    for end in map(float, ends):
        def count_at(band, end=end):
            if band not in tables[end]:
                raise HoldError(f"the band search counts band {band} at {end:g} C, which the table lacks")
            return math.floor(f_at(tables[end][band], vc_centre) * cycles / (n * fref))
        result = chooser(count_at)
        if result.cal_fail:
            raise HoldError(f"calibration fails at {end:g} C: {getattr(result, 'reason', '')} (path {result.path})")
        bands[end], paths[end] = result.band, list(result.path)
    vcs, beyond = {}, []
    for band in sorted(set(bands.values())):
        for temp in sorted(tables):
            if band not in tables[temp]:
                raise HoldError(f"band {band}, chosen at an end, has no table at {temp:g} C")
            for f_target in targets:
                vc, side = vc_for(tables[temp][band], f_target)
                vcs[(band, temp, f_target)] = vc
                if side:
                    beyond.append((band, temp, f_target, side))
    at_min = min(vcs, key=vcs.get)
    at_max = max(vcs, key=vcs.get)
    return Hold(vcs[at_min], vcs[at_max], at_min, at_max, bands, paths, vcs, beyond)
