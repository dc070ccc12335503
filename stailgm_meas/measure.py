"""Measurements on ngspice wrdata tables: linearity, grid error, plane fit, THD, wake-up time, phase margin.

Every function raises MeasurementError on input it cannot measure; none returns a stand-in value.
"""

import math
from pathlib import Path

import numpy as np

from . import config


class MeasurementError(Exception):
    """Input that gives no trustworthy figure."""


def read_wrdata(path, columns, complex_columns=()):
    """Read a wrdata table (wr_vecnames, wr_singlescale) into {name: array}.

    A name in columns must appear once in the header; a name in complex_columns must appear twice
    side by side (real, imaginary), as wrdata writes a complex vector.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasurementError(f"{path}: cannot read: {err.strerror or err}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    _, header = lines[0]
    if all(_is_number(field) for field in header):
        raise MeasurementError(f"{path}: first line is not a header of column names (set wr_vecnames)")
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header only, no data rows")

    width = len(header)
    table = np.empty((len(rows), width))
    for i, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {width} (ragged or truncated row)")
        try:
            table[i] = np.array(fields, dtype=float)
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasurementError(f"{path}:{number}: '{bad}' is not a number") from None
    bad_rows, bad_cols = np.nonzero(~np.isfinite(table))
    if bad_rows.size:
        number, fields = rows[bad_rows[0]]
        raise MeasurementError(f"{path}:{number}: '{fields[bad_cols[0]]}' is not a finite number")

    data = {}
    for name in columns:
        where = [j for j, column in enumerate(header) if column == name]
        if len(where) != 1:
            raise MeasurementError(f"{path}: column '{name}' found {len(where)} times, expected once; "
                                   f"header: {' '.join(header)}")
        data[name] = table[:, where[0]].copy()
    for name in complex_columns:
        where = [j for j, column in enumerate(header) if column == name]
        if len(where) != 2 or where[1] != where[0] + 1:
            raise MeasurementError(f"{path}: complex column '{name}' needs two adjacent columns (real, "
                                   f"imaginary), found {len(where)}; header: {' '.join(header)}")
        data[name] = table[:, where[0]] + 1j * table[:, where[1]]
    return data


def write_wrdata(path, columns):
    """Write {name: array} in wrdata's layout (a complex array as two columns), for command benches and tests."""
    names, fields = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        parts = (values.real, values.imag) if np.iscomplexobj(values) else (values,)
        for part in parts:
            names.append(name)
            fields.append(np.asarray(part, dtype=float))
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in np.column_stack(fields)]
    Path(path).write_text("\n".join(lines) + "\n")


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _vectors(*arrays, min_points=2):
    """Equal-length 1-D float copies of the arrays."""
    out = [np.array(a, dtype=float) for a in arrays]
    n = out[0].shape
    if any(a.ndim != 1 or a.shape != n for a in out):
        raise MeasurementError(f"vectors of unequal length or shape: {[a.shape for a in out]}")
    if n[0] < min_points:
        raise MeasurementError(f"{n[0]} points, need at least {min_points}")
    if not all(np.isfinite(a).all() for a in out):
        raise MeasurementError("non-finite value in the data")
    return out


def value_at(x, y, x0, what="x", tol=config.LEVEL_TOL):
    """y at the one sample where x == x0 (within tol)."""
    x, y = _vectors(x, y, min_points=1)
    hits = np.nonzero(np.abs(x - x0) <= tol)[0]
    if hits.size != 1:
        raise MeasurementError(f"{what} = {x0:g} found {hits.size} times in the data, expected once")
    return float(y[hits[0]])


# Linearity: deviation from the best-fit line.

def line_deviation_pct(x, y, fs, min_points=config.LINEARITY_MIN_POINTS):
    """max |y - (a + b x)| over the least-squares line, as % of |fs|."""
    x, y = _vectors(x, y, min_points=min_points)
    if not math.isfinite(fs) or fs == 0:
        raise MeasurementError(f"full scale is {fs}: no deviation in % FS")
    if np.ptp(x) == 0:
        raise MeasurementError("x does not vary: no line to fit")
    xc = x - x.mean()  # centred for conditioning
    basis = np.column_stack([np.ones_like(xc), xc])
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(np.max(np.abs(y - basis @ coef)) / abs(fs) * 100)


def linearity(x, out, x_fs=config.X_FS):
    """Row linearity: the sweep must reach both -x_fs and +x_fs; FS is out at x = +x_fs."""
    value_at(x, out, -x_fs)
    fs = value_at(x, out, x_fs)
    return {"dev_pct_fs": line_deviation_pct(x, out, fs), "fs": fs}


# Multiplication: grid error against out = k X Y.

def grid_error(x, y, out, levels=config.GRID_LEVELS, tol=config.LEVEL_TOL):
    """Least-squares gain k of out ~ k X Y (no offset) over a complete grid, and the worst error in % FS."""
    x, y, out = _vectors(x, y, out, min_points=1)
    levels = np.asarray(levels, dtype=float)
    ix = _level_index(x, levels, tol, "x")
    iy = _level_index(y, levels, tol, "y")
    count = np.zeros((levels.size, levels.size), dtype=int)
    np.add.at(count, (ix, iy), 1)
    twice = [(float(levels[i]), float(levels[j])) for i, j in zip(*np.nonzero(count > 1))]
    if twice:
        raise MeasurementError(f"grid points (x, y) given more than once: {twice}")
    missing = [(float(levels[i]), float(levels[j])) for i, j in zip(*np.nonzero(count == 0))]
    if missing:
        raise MeasurementError(f"grid incomplete, missing (x, y): {missing}")

    xy = x * y
    gain = float(np.sum(out * xy) / np.sum(xy * xy))
    fs = float(out[(ix == levels.size - 1) & (iy == levels.size - 1)][0])
    if fs == 0:
        raise MeasurementError("full scale (out at the top grid corner) is zero")
    error = float(np.max(np.abs(out - gain * xy)) / abs(fs) * 100)
    return {"error_pct_fs": error, "fs": fs, "gain_k": gain}


def _level_index(values, levels, tol, what):
    match = np.abs(values[:, None] - levels[None, :]) <= tol
    off = np.nonzero(~match.any(axis=1))[0]
    if off.size:
        raise MeasurementError(f"{what} = {values[off[0]]:g} is not a grid level {levels.tolist()}")
    return match.argmax(axis=1)


# The product over the X-Y plane: X swept at each of a set of Y levels, fitted by k X Y + a X + b Y + c.

def _level_slopes(x, y, out, levels, x_span, min_points, tol):
    """Each Y level's least-squares slope of out against X; each level must hold X from -x_span to +x_span,
    each X once, at min_points or more. Returns the level index of every point and the slopes."""
    iy = _level_index(y, levels, tol, "y")
    slopes = np.empty(levels.size)
    for j, level in enumerate(levels):
        at = iy == j
        where = f"y = {level * 1e3:g} mV"
        if not at.any():
            raise MeasurementError(f"{where}: level missing")
        xs = np.sort(x[at])
        if np.any(np.diff(xs) <= tol):
            twice = xs[1:][np.diff(xs) <= tol][0]
            raise MeasurementError(f"{where}: x = {twice * 1e3:g} mV given more than once (a level swept twice)")
        if xs.size < min_points:
            raise MeasurementError(f"{where}: {xs.size} x points, need at least {min_points}")
        if xs[0] > -x_span + tol or xs[-1] < x_span - tol:
            raise MeasurementError(f"{where}: x spans {xs[0] * 1e3:g}..{xs[-1] * 1e3:g} mV, not "
                                   f"{-x_span * 1e3:g}..{x_span * 1e3:g}")
        xc = x[at] - x[at].mean()
        slopes[j] = float(np.sum(xc * out[at]) / np.sum(xc * xc))
    return iy, slopes


def _slope_law_pct(levels, slopes):
    """Worst deviation of the levels' slopes from their least-squares line in Y, as % of the top level's slope."""
    if slopes[-1] == 0:
        raise MeasurementError("the X slope at the top Y level is zero")
    law = np.column_stack([levels, np.ones_like(levels)])
    line, *_ = np.linalg.lstsq(law, slopes, rcond=None)
    return float(np.max(np.abs(slopes - law @ line)) / abs(slopes[-1]) * 100)


def plane_fit(x, y, out, levels=config.PLANE_Y_LEVELS, x_fs=config.X_FS, min_points=config.PLANE_MIN_X_POINTS,
              tol=config.LEVEL_TOL, min_product=config.PLANE_MIN_PRODUCT):
    """Worst |out - (k X Y + a X + b Y + c)| over every point, the coefficients by least squares, as % of the
    fitted product at full scale, k X_FS Y_FS (offset and feedthrough are in the fit, not in the scale), and
    the Y law: each level's X slope against the least-squares line through them, worst as % of the slope at the
    top level; residual_pct is each point's error. Each level must hold X from -x_fs to +x_fs, each X once.
    A fit whose product at full scale is under min_product of the output's span is refused: no product."""
    x, y, out = _vectors(x, y, out, min_points=1)
    levels = np.asarray(levels, dtype=float)
    iy, slopes = _level_slopes(x, y, out, levels, x_fs, min_points, tol)
    top = (iy == levels.size - 1) & (np.abs(x - x_fs) <= tol)
    fs = float(out[top][0])
    # centred and scaled columns for conditioning; the fit is the same plane
    basis = np.column_stack([x * y / x_fs ** 2, x / x_fs, y / x_fs, np.ones_like(x)])
    coef, *_ = np.linalg.lstsq(basis, out, rcond=None)
    product = float(coef[0])  # k X_FS Y_FS: the fitted product at X = Y = +FS
    span = float(np.max(out) - np.min(out))
    if span == 0 or abs(product) < min_product * span:
        raise MeasurementError(f"no product: the fitted k X_FS Y_FS is {product:.4g}, under {min_product:g} of "
                               f"the output's span {span:.4g}")
    residual = (out - basis @ coef) / abs(product) * 100
    return {"plane_pct_fs": float(np.max(np.abs(residual))), "fs": fs, "product_fs": product,
            "gain_k": product / x_fs ** 2, "y_law_pct": _slope_law_pct(levels, slopes),
            "residual_pct": residual}


def steer_law(x, y, out, levels=config.PLANE_Y_LEVELS, x_span=config.STEER_X_SPAN,
              min_points=config.STEER_MIN_X_POINTS, tol=config.LEVEL_TOL):
    """The Y law that the Y side sets: each level's slope of out against X over |X| <= x_span (least squares),
    worst deviation of the slopes from their least-squares line in Y, as % of the slope at the top level."""
    x, y, out = _vectors(x, y, out, min_points=1)
    levels = np.asarray(levels, dtype=float)
    _, slopes = _level_slopes(x, y, out, levels, x_span, min_points, tol)
    return {"steer_law_pct": _slope_law_pct(levels, slopes), "slope_top": float(slopes[-1]), "slopes": slopes}


# THD from a transient.

def thd_dbc(t, y, f0, periods, harmonics=config.THD_HARMONICS, min_periods=config.THD_MIN_PERIODS,
            points_per_period=config.THD_POINTS_PER_PERIOD,
            max_step_per_period=config.THD_MAX_STEP_PER_PERIOD, min_captured=config.THD_MIN_CAPTURED,
            min_fundamental=config.THD_MIN_FUNDAMENTAL):
    """THD over the last `periods` whole periods of f0: 10 log10(sum_{k>=2} |H_k|^2 / |H_1|^2)."""
    t, y = _vectors(t, y)
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasurementError(f"f0 = {f0}: must be a positive frequency")
    if int(periods) != periods or periods < min_periods:
        raise MeasurementError(f"periods = {periods}: need a whole number of at least {min_periods}")
    if harmonics < 2:
        raise MeasurementError(f"harmonics = {harmonics}: need at least the 2nd")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    last = np.append(np.diff(t) > 0, True)  # of repeated time points keep the last
    t, y = t[last], y[last]
    periods = int(periods)
    period = 1.0 / f0
    span = t[-1] - t[0]
    if span < periods * period * (1 - 1e-9):
        raise MeasurementError(f"record holds {span / period:.3f} periods of {f0:g} Hz, need {periods}")

    t_begin = t[-1] - periods * period
    first = max(int(np.searchsorted(t, t_begin, side="right")) - 1, 0)
    step = np.max(np.diff(t[first:]))
    if step > max_step_per_period * period:
        raise MeasurementError(f"time step up to {step:.3g} s in the window, at most "
                               f"{max_step_per_period * period:.3g} s (raise the transient's resolution)")

    if np.ptp(y[first:]) == 0:
        raise MeasurementError("flat output: no signal")

    # Uniform grid over whole periods, end point excluded: each k f0 falls on a DFT bin, no window needed.
    n = periods * points_per_period
    index = np.arange(n)
    samples = _hermite(t_begin + index * (period / points_per_period), t, y)
    spectrum = np.array([2.0 / n * np.sum(samples * np.exp(-2j * np.pi * k * index / points_per_period))
                         for k in range(1, harmonics + 1)])
    power = np.abs(spectrum) ** 2
    ac_power = np.mean((samples - samples.mean()) ** 2)
    captured = power.sum() / 2 / ac_power
    if power[0] / 2 < min_fundamental * ac_power:
        raise MeasurementError(f"the fundamental at {f0:g} Hz carries {power[0] / 2 / ac_power * 100:.1f}% of "
                               f"the signal's AC power: wrong f0 or no signal")
    if captured < min_captured:
        raise MeasurementError(f"harmonics 1..{harmonics} of {f0:g} Hz carry {captured * 100:.1f}% of the "
                               f"signal's AC power: wrong f0, drift or no steady state")
    distortion = power[1:].sum()
    if distortion == 0:
        raise MeasurementError("harmonic content is exactly zero: not a simulated waveform")
    return float(10 * math.log10(distortion / power[0]))


def _hermite(t_new, t, y):
    """Cubic Hermite resampling with 3-point slopes: at T/50 steps the 9th harmonic loses 0.04 dB
    (linear interpolation: 0.5 dB)."""
    if t.size < 3:
        raise MeasurementError(f"{t.size} time points: too few to resample")
    h = np.diff(t)
    secant = np.diff(y) / h
    slope = np.empty_like(y)
    slope[1:-1] = (h[1:] * secant[:-1] + h[:-1] * secant[1:]) / (h[:-1] + h[1:])
    slope[0], slope[-1] = secant[0], secant[-1]
    i = np.clip(np.searchsorted(t, t_new, side="right") - 1, 0, t.size - 2)
    s = (t_new - t[i]) / h[i]
    return ((1 + 2 * s) * (1 - s) ** 2 * y[i] + s * (1 - s) ** 2 * h[i] * slope[i]
            + s * s * (3 - 2 * s) * y[i + 1] + s * s * (s - 1) * h[i] * slope[i + 1])


# Wake-up: last exit from a band about the on-state output; the output's error once READY is up.

def rising_crossing(t, v):
    """Time of the first rising crossing of half of v's final level (an enable's 50% point)."""
    t, v = _vectors(t, v)
    final = v[-1]
    if final <= 0 or final < 0.5 * v.max():
        raise MeasurementError(f"enable ends at {final:g} (peak {v.max():g}): it does not end high")
    half = final / 2
    rising = np.nonzero((v[:-1] < half) & (v[1:] >= half))[0]
    if rising.size == 0:
        raise MeasurementError("enable never rises through half of its final level")
    i = rising[0]
    return float(t[i] + (half - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def band_exit_ns(t, y, t_start, final, band=config.WAKE_BAND, min_hold=config.WAKE_MIN_HOLD):
    """Time from t_start to the last exit of y from |y - final| <= band |final|, in ns.

    final is the settled value, known apart from the record (an operating point), so a record that drifts
    slowly at its end is measured against where it is going, not where it stopped. 0 if y stays in the
    band after t_start. Fails unless y ends in the band and holds there for min_hold of the record after
    t_start.
    """
    t, y = _vectors(t, y)
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    if not t[0] <= t_start < t[-1]:
        raise MeasurementError(f"start {t_start:g} s is outside the record {t[0]:g}..{t[-1]:g} s")
    if not math.isfinite(final) or final == 0:
        raise MeasurementError(f"final value is {final}: no band")
    tol = band * abs(final)
    if abs(y[-1] - final) > tol:
        raise MeasurementError(f"output ends at {y[-1]:.4g}, outside the {band * 100:g}% band about "
                               f"{final:.4g}: not settled within the record")
    outside = np.nonzero(np.abs(y - final) > tol)[0]
    if outside.size == 0:
        return 0.0
    i = outside[-1]  # the last sample is inside, so i + 1 exists and is inside
    edge = final + tol if y[i] > final else final - tol
    t_exit = t[i] + (edge - y[i]) * (t[i + 1] - t[i]) / (y[i + 1] - y[i])
    if t[-1] - max(t_exit, t_start) < min_hold * (t[-1] - t_start):
        raise MeasurementError(f"output leaves the {band * 100:g}% band at {t_exit:.4g} s, too near the "
                               f"record's end {t[-1]:.4g} s: not settled")
    return max(t_exit - t_start, 0.0) * 1e9


def _check_woke(out, fs_on, fs_tol):
    if not math.isfinite(fs_on) or fs_on == 0:
        raise MeasurementError(f"on-state full scale is {fs_on}")
    if abs(out[-1] - fs_on) > fs_tol * abs(fs_on):
        raise MeasurementError(f"final output {out[-1]:.4g} is not within {fs_tol * 100:g}% of the on-state "
                               f"full scale {fs_on:.4g}: the macro did not wake")


def wake_ns(t, en, out, fs_on, band=config.WAKE_BAND, fs_tol=config.WAKE_FS_TOL):
    """Wake-up time of one record, from EN's 50% rise to the last exit from the band about fs_on."""
    t, en, out = _vectors(t, en, out)
    _check_woke(out, fs_on, fs_tol)
    return band_exit_ns(t, out, rising_crossing(t, en), fs_on, band=band)


def ready_error_pct(t, ready, out, fs_on, fs_tol=config.WAKE_FS_TOL):
    """Largest |out - fs_on| from READY's 50% rise to the record's end, as % of |fs_on|."""
    t, ready, out = _vectors(t, ready, out)
    _check_woke(out, fs_on, fs_tol)
    t_ready = rising_crossing(t, ready)
    after = t > t_ready
    at_ready = np.interp(t_ready, t, out)
    return float(max(abs(at_ready - fs_on), np.abs(out[after] - fs_on).max(initial=0.0)) / abs(fs_on) * 100)


def ready_delay_ns(t, en, ready):
    """EN's 50% rise to READY's 50% rise, in ns."""
    t, en, ready = _vectors(t, en, ready)
    t_en, t_ready = rising_crossing(t, en), rising_crossing(t, ready)
    if t_ready < t_en:
        raise MeasurementError(f"READY rises at {t_ready:.4g} s, before EN at {t_en:.4g} s")
    return (t_ready - t_en) * 1e9


def clamped_peak_pct(t, en, ready, out, fs_on, before_ready=config.CLAMP_BEFORE_READY):
    """Largest |out| from EN's 50% rise to before_ready (s) ahead of READY's 50% rise, as % of |fs_on|: the
    output while the clamp is shut (the sequencer opens it two clock edges, 40 ns, before READY)."""
    t, en, ready, out = _vectors(t, en, ready, out)
    if not math.isfinite(fs_on) or fs_on == 0:
        raise MeasurementError(f"on-state full scale is {fs_on}")
    t_en, t_ready = rising_crossing(t, en), rising_crossing(t, ready)
    shut = (t >= t_en) & (t <= t_ready - before_ready)
    if not shut.any():
        raise MeasurementError(f"no samples between EN at {t_en:.4g} s and {before_ready * 1e9:g} ns before "
                               f"READY at {t_ready:.4g} s")
    return float(np.abs(out[shut]).max() / abs(fs_on) * 100)


def worst_wake(records, fs_on, **options):
    """Worst of records, a sequence of (label, t, en, ready, out): the largest wake-up time, READY delay,
    output error once READY is up and output while clamped, as a dict."""
    if not records:
        raise MeasurementError("no wake-up records")
    worst = {"t_wake_ns": -math.inf, "ready_delay_ns": -math.inf, "ready_error_pct": -math.inf,
             "clamped_peak_pct": -math.inf}
    for label, t, en, ready, out in records:
        try:
            figures = {"t_wake_ns": wake_ns(t, en, out, fs_on, **options),
                       "ready_delay_ns": ready_delay_ns(t, en, ready),
                       "ready_error_pct": ready_error_pct(t, ready, out, fs_on),
                       "clamped_peak_pct": clamped_peak_pct(t, en, ready, out, fs_on)}
        except MeasurementError as err:
            raise MeasurementError(f"{label}: {err}") from None
        worst = {name: max(worst[name], value) for name, value in figures.items()}
    return worst


# The sequencer over a wake: CLK edges from EN to READY, and the supply monitor's output after EN.

def rising_times(t, v, level):
    """Every rising crossing of level by v (interpolated), in order."""
    t, v = _vectors(t, v)
    up = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[up] + (level - v[up]) * (t[up + 1] - t[up]) / (v[up + 1] - v[up])


def clk_rises(t, en, clk, ready):
    """CLK's rising crossings of half its top level after EN's 50% rise, up to and including READY's 50% rise:
    the clock cycles a tile waits from enable to ready."""
    t, en, clk, ready = _vectors(t, en, clk, ready)
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    top = float(clk.max())
    if top <= 0 or float(clk.min()) > 0.5 * top:
        raise MeasurementError(f"CLK spans {clk.min():g}..{top:g}: it does not toggle")
    t_en, t_ready = rising_crossing(t, en), rising_crossing(t, ready)
    if t_ready <= t_en:
        raise MeasurementError(f"READY rises at {t_ready:.4g} s, not after EN at {t_en:.4g} s")
    rises = rising_times(t, clk, top / 2)
    count = int(np.count_nonzero((rises > t_en) & (rises <= t_ready)))
    if count == 0:
        raise MeasurementError(f"no CLK rise between EN at {t_en:.4g} s and READY at {t_ready:.4g} s")
    return count


def lowest_after_enable_pct(t, en, v):
    """Lowest v from EN's 50% rise to the record's end, as % of EN's final level (the logic supply: EN is driven
    to it and draws no DC current). Fails if EN falls again after its rise."""
    t, en, v = _vectors(t, en, v)
    t_en = rising_crossing(t, en)
    level = float(en[-1])
    after = t >= t_en
    if np.any(en[after] < level / 2):
        raise MeasurementError(f"EN falls under half its level after its rise at {t_en:.4g} s: one wake expected")
    lowest = min(float(np.interp(t_en, t, v)), float(v[after].min()))
    return lowest / level * 100


# The supply over a wake: inrush, charge and the current while a line is high.

def _charge(t, i):
    """Cumulative charge of i over t by the trapezoid rule, starting at 0."""
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])


def window_mean_peak(t, i, t_from, window=config.INRUSH_WINDOW):
    """Largest mean of i over any window of the given length that starts at or after t_from, with the window
    inside the record. The mean over [t0, t0 + window] is (Q(t0 + window) - Q(t0)) / window from the cumulative
    charge Q; t0 takes every sample time and every time a window ends on a sample."""
    t, i = _vectors(t, i)
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    if not window > 0:
        raise MeasurementError(f"window {window} s: must be positive")
    if t_from < t[0] or t_from + window > t[-1]:
        raise MeasurementError(f"a {window * 1e9:g} ns window from {t_from:g} s does not fit the record "
                               f"{t[0]:g}..{t[-1]:g} s")
    q = _charge(t, i)
    starts = np.concatenate([t, t - window, [t_from]])
    starts = starts[(starts >= t_from) & (starts + window <= t[-1])]
    means = (np.interp(starts + window, t, q) - np.interp(starts, t, q)) / window
    return float(means.max())


def charge_between(t, i, t_from, t_to):
    """Charge of i from t_from to t_to (trapezoid rule, the ends interpolated)."""
    t, i = _vectors(t, i)
    if not t[0] <= t_from < t_to <= t[-1]:
        raise MeasurementError(f"{t_from:g}..{t_to:g} s is not inside the record {t[0]:g}..{t[-1]:g} s")
    q = _charge(t, i)
    return float(np.interp(t_to, t, q) - np.interp(t_from, t, q))


def mean_while_high(t, i, line, level):
    """Time-weighted mean of i while line > level, over every stretch where it is; fails if it never is."""
    t, i, line = _vectors(t, i, line)
    high = line > level
    if not high.any():
        raise MeasurementError(f"the line never rises above {level:g}")
    dt = np.diff(t)
    both = high[1:] & high[:-1]  # whole steps inside a high stretch
    span = float(np.sum(dt[both]))
    if span <= 0:
        raise MeasurementError("the line is high for no whole time step")
    return float(np.sum(dt[both] * (i[1:][both] + i[:-1][both]) / 2) / span)


def supply_figures(t, en, ready, ivdd, fast, vlogic_level):
    """The supply over one wake: its largest 1 ns mean from EN's rise (mA), the charge from EN's rise to READY's
    (pC) and the mean current while FAST is high (uA)."""
    t_en, t_ready = rising_crossing(t, en), rising_crossing(t, ready)
    if t_ready <= t_en:
        raise MeasurementError(f"READY rises at {t_ready:.4g} s, not after EN at {t_en:.4g} s")
    return {"inrush_ma": window_mean_peak(t, ivdd, t_en) * 1e3,
            "wake_charge_pc": charge_between(t, ivdd, t_en, t_ready) * 1e12,
            "fast_current_ua": mean_while_high(t, ivdd, fast, vlogic_level) * 1e6}


def wake_windows(t, en, min_awake=config.REWAKE_MIN_AWAKE):
    """(rise, fall) times at half of EN's top level of every EN-high stretch of a record; a stretch still high at
    the record's end falls at its end. Only stretches of at least min_awake, and the EN drops before them, count:
    returns (full wakes, all stretches)."""
    t, en = _vectors(t, en)
    top = float(en.max())
    if top <= 0:
        raise MeasurementError("EN never rises")
    half = top / 2
    above = en >= half
    edges = np.nonzero(above[1:] != above[:-1])[0]
    crossings = [float(t[k] + (half - en[k]) * (t[k + 1] - t[k]) / (en[k + 1] - en[k])) for k in edges]
    if above[0]:
        raise MeasurementError("EN is high at the record's start: the first wake has no sleep before it")
    rises, falls = crossings[0::2], crossings[1::2]
    if len(falls) < len(rises):
        falls.append(float(t[-1]))
    stretches = list(zip(rises, falls))
    return [w for w in stretches if w[1] - w[0] >= min_awake], stretches


def rewake_figures(t, en, ready, out, fs_on, min_awake=config.REWAKE_MIN_AWAKE):
    """Each full wake after the first of a record, from the middle of the sleep before it to 2 ns before EN
    falls: (sleep before it in ns, wake-up in ns, READY's error in % FS). The sleep is from the last EN fall
    before the wake's rise, so an EN drop mid-wake counts as the sleep it is."""
    t, en, ready, out = _vectors(t, en, ready, out)
    full, stretches = wake_windows(t, en, min_awake)
    if len(full) < 2:
        raise MeasurementError(f"{len(full)} full wakes in the record: a re-wake needs a first wake and another")
    figures = []
    for rise, fall in full[1:]:
        before = [f for _, f in stretches if f < rise]
        sleep_from = before[-1]
        keep = (t >= (sleep_from + rise) / 2) & (t <= fall - 2e-9)
        label = f"wake after {(rise - sleep_from) * 1e9:.0f} ns asleep"
        try:
            figures.append(((rise - sleep_from) * 1e9, wake_ns(t[keep], en[keep], out[keep], fs_on),
                            ready_error_pct(t[keep], ready[keep], out[keep], fs_on)))
        except MeasurementError as err:
            raise MeasurementError(f"{label}: {err}") from None
    return figures


def rewake_sequences(t, en, clk, ready, vdd_ok, min_awake=config.REWAKE_MIN_AWAKE):
    """Each full wake of a record, the first too, from the middle of the sleep before it (the record's start for the
    first) to 2 ns before EN falls: (CLK rises from EN to READY, VDD_OK's lowest level after EN in % of EN's)."""
    t, en, clk, ready, vdd_ok = _vectors(t, en, clk, ready, vdd_ok)
    full, stretches = wake_windows(t, en, min_awake)
    if not full:
        raise MeasurementError("no full wake in the record")
    figures = []
    for rise, fall in full:
        before = [f for _, f in stretches if f < rise]
        start = (before[-1] + rise) / 2 if before else t[0]
        keep = (t >= start) & (t <= fall - 2e-9)
        try:
            figures.append((clk_rises(t[keep], en[keep], clk[keep], ready[keep]),
                            lowest_after_enable_pct(t[keep], en[keep], vdd_ok[keep])))
        except MeasurementError as err:
            raise MeasurementError(f"wake at {rise:.4g} s: {err}") from None
    return figures


# Stability: phase margin of a broken loop.

def _loop_vectors(f, gain):
    f = np.array(f, dtype=float)
    gain = np.array(gain, dtype=complex)
    if f.ndim != 1 or f.shape != gain.shape or f.size < 2:
        raise MeasurementError("frequency and loop gain must be equal-length vectors of 2 or more points")
    if not (np.isfinite(f).all() and np.isfinite(gain).all()):
        raise MeasurementError("non-finite value in the data")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasurementError("frequency must be positive and increasing")
    return f, gain


def crossover(f, gain, max_dc_phase_deg=config.PM_MAX_DC_PHASE_DEG):
    """(unity-gain frequency, phase margin in degrees) of a return ratio T(f), T > 0 at DC."""
    f, gain = _loop_vectors(f, gain)
    mag = np.abs(gain)
    if mag[0] <= 1:
        raise MeasurementError(f"|T| = {mag[0]:.4g} at the lowest frequency {f[0]:g} Hz: no crossover to find")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > max_dc_phase_deg:
        raise MeasurementError(f"T's phase is {phase[0]:.1f} deg at {f[0]:g} Hz, not near 0: positive "
                               f"feedback or the return ratio's sign is reversed")
    below = np.nonzero(mag < 1)[0]
    if below.size == 0:
        raise MeasurementError(f"|T| stays above 1 up to {f[-1]:g} Hz: no crossover within the data")
    i = below[0] - 1
    log_mag = np.log(np.maximum(mag[i:i + 2], 1e-300))
    frac = -log_mag[0] / (log_mag[1] - log_mag[0])  # |T| = 1, linear in log f
    f_cross = math.exp(math.log(f[i]) + frac * (math.log(f[i + 1]) - math.log(f[i])))
    margin = 180.0 + phase[i] + frac * (phase[i + 1] - phase[i])
    return f_cross, float(margin)


def positive_loop_margin(f, gain, max_dc_phase_deg=config.PM_MAX_DC_PHASE_DEG):
    """A positive-feedback loop's return ratio T(f), in crossover's sign convention (T near -|T| at DC): |T| at
    the lowest frequency, the largest |T| and its frequency, and the gain margin 1/max|T| in dB (the small-gain
    bound). Its operating point is stable while |T| < 1 at every frequency; a loop that reaches 1 has a unity
    crossing, which crossover reads."""
    f, gain = _loop_vectors(f, gain)
    mag = np.abs(gain)
    dc_phase = math.degrees(math.atan2(gain[0].imag, gain[0].real))
    if abs(abs(dc_phase) - 180.0) > max_dc_phase_deg:
        raise MeasurementError(f"T's phase is {dc_phase:.1f} deg at {f[0]:g} Hz, not near 180: not a "
                               f"positive-feedback loop, or the return ratio's sign is reversed")
    peak = int(np.argmax(mag))
    if mag[peak] >= 1:
        raise MeasurementError(f"|T| reaches {mag[peak]:.4g} at {f[peak]:g} Hz: the loop has a unity crossing, "
                               f"read its phase margin")
    return {"dc_gain": float(mag[0]), "peak_gain": float(mag[peak]), "f_peak": float(f[peak]),
            "gain_margin_db": float(-20 * math.log10(mag[peak]))}


def worst_phase_margin(loops, **options):
    """Smallest phase margin over loops, a sequence of (label, f, T)."""
    if not loops:
        raise MeasurementError("no loop-gain records")
    margins = []
    for label, f, gain in loops:
        try:
            margins.append(crossover(f, gain, **options)[1])
        except MeasurementError as err:
            raise MeasurementError(f"{label}: {err}") from None
    return min(margins)


# Scale factor over temperature.

def temperature_coefficient(temp, value, t_ref=config.FS_TEMP_REF_C, min_points=config.FS_TEMP_MIN_POINTS):
    """value over temperature as %/C of its value at t_ref: the least-squares slope, and the steepest slope
    between neighbouring temperatures (signed)."""
    temp, value = _vectors(temp, value, min_points=min_points)
    order = np.argsort(temp)
    temp, value = temp[order], value[order]
    if np.any(np.diff(temp) <= 0):
        raise MeasurementError(f"a temperature appears twice: {temp.tolist()}")
    ref = value_at(temp, value, t_ref, what="temperature")
    if ref <= 0:
        raise MeasurementError(f"the value at {t_ref:g} C is {ref:.4g}: no coefficient in % of it")
    slope = np.polyfit(temp, value, 1)[0]
    local = np.diff(value) / np.diff(temp)
    steepest = local[int(np.argmax(np.abs(local)))]
    return {"coefficient_pct": float(slope / ref * 100), "steepest_pct": float(steepest / ref * 100),
            "at_ref": ref}


def calibration_interval(coefficient_pct, bound_pct=config.CALIBRATION_BOUND_PCT):
    """Degrees of drift that keep a scale of this coefficient (%/C) within bound_pct of its calibrated value."""
    if not math.isfinite(coefficient_pct) or coefficient_pct == 0:
        raise MeasurementError(f"coefficient {coefficient_pct}: no interval to give")
    return bound_pct / abs(coefficient_pct)


# Junctions of a whole record: every node of a transient, from ngspice's binary raw file.

def read_raw(path):
    """An ngspice binary raw file (one real plot) as {name: (type, array)}; names as ngspice writes them."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as err:
        raise MeasurementError(f"{path}: cannot read: {err.strerror or err}") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise MeasurementError(f"{path}: no binary section (ascii raw, or not a raw file)")
    lines = head.decode("latin-1").splitlines()
    fields = {}
    names = []
    for k, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split()[1:3] for entry in lines[k + 1:] if entry.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasurementError(f"{path}: a complex plot, expected a real one")
    try:
        n_vars, n_points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count in the header") from None
    if len(names) != n_vars or any(len(entry) != 2 for entry in names):
        raise MeasurementError(f"{path}: {len(names)} variables listed, the header says {n_vars}")
    if len(body) < 8 * n_vars * n_points:
        raise MeasurementError(f"{path}: {len(body)} bytes of data, {n_points} points need {8 * n_vars * n_points}")
    values = np.frombuffer(body, dtype="<f8", count=n_vars * n_points).reshape(n_points, n_vars)
    # node voltages are written v(node): keyed by the node's name
    return {(name[2:-1] if kind == "voltage" and name.startswith("v(") and name.endswith(")") else name):
            (kind, values[:, k]) for k, (name, kind) in enumerate(names)}


def junction_forward(vectors, prefix, vdd, vdd_logic, logic_prefixes, well_pairs):
    """Largest forward bias (V) over a record, and the node that sets it: any node under prefix below VSS (0 V,
    an n+ in the substrate) or over vdd (a p+ in a VDD well); a node under one of logic_prefixes over vdd_logic
    (the logic's wells); each (node, well) of well_pairs, node over well. Nodes as read_raw names them."""
    def node(name):
        if name not in vectors:
            raise MeasurementError(f"node {name} is not in the record")
        kind, values = vectors[name]
        if kind != "voltage":
            raise MeasurementError(f"{name} is a {kind}, not a node voltage")
        return values
    high, logic = node(vdd), node(vdd_logic)
    nodes = [name for name, (kind, _) in vectors.items()
             if kind == "voltage" and name.startswith(prefix) and "#" not in name]
    if not nodes:
        raise MeasurementError(f"no node under {prefix} in the record")
    worst = (-math.inf, "")
    for name in nodes:
        values = node(name)
        worst = max(worst, (float(np.max(-values)), f"{name} under VSS"), (float(np.max(values - high)),
                                                                            f"{name} over {vdd}"))
        if any(name.startswith(p) for p in logic_prefixes):
            worst = max(worst, (float(np.max(values - logic)), f"{name} over {vdd_logic}"))
    for name, well in well_pairs:
        worst = max(worst, (float(np.max(node(name) - node(well))), f"{name} over {well}"))
    return worst
