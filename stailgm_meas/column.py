"""The column's measurements: per-tap linearity, the dot product's vectors and fits, cross-talk and the Y step.

python3 -m stailgm_meas.column vectors PATH [--random N] writes the dot product's deck include.
"""

import argparse
import random
import sys
from pathlib import Path

import numpy as np

from . import config
from .measure import MeasurementError, _vectors, band_exit_ns, line_deviation_pct, value_at


# Per-tap linearity: all eight X swept together at Y = +FS.

def column_linearity(x, bus, taps, x_fs=config.X_FS):
    """Each tap's deviation from its own line as % of its own full scale (the tap at X = +x_fs), worst of the
    taps, and the bus's against the column's full scale (the bus at X = +x_fs)."""
    if len(taps) < 1:
        raise MeasurementError("no taps")
    devs, scales = [], []
    for i, tap in enumerate(taps, 1):
        try:
            value_at(x, tap, -x_fs)
            fs = value_at(x, tap, x_fs)
            if fs <= 0:
                raise MeasurementError(f"full scale {fs:.4g} is not positive: the output is inverted")
            devs.append(line_deviation_pct(x, tap, fs))
        except MeasurementError as err:
            raise MeasurementError(f"tap {i}: {err}") from None
        scales.append(fs)
    col_fs = value_at(x, bus, x_fs)
    if col_fs <= 0:
        raise MeasurementError(f"column full scale {col_fs:.4g} is not positive: the output is inverted")
    worst = int(np.argmax(devs))
    return {"dev_pct_fs": devs[worst], "worst_tap": worst + 1, "devs": devs,
            "bus_dev_pct_col_fs": line_deviation_pct(x, bus, col_fs), "col_fs": col_fs,
            "fs_min": min(scales), "fs_max": max(scales)}


# The dot product's vectors: random (fixed seed) and structured (design review C15).

def dot_vectors(seed=config.COLUMN_DOT_SEED, random_count=config.COLUMN_DOT_RANDOM, cells=config.COLUMN_CELLS,
                fs=config.X_FS, levels=config.GRID_LEVELS):
    """(labels, x, y): x and y are (vectors, cells) arrays in V, rounded to 1 uV. The random set draws X then
    Y of each vector uniform in -fs..+fs from Python's Mersenne Twister, whose random() sequence for a seed is
    fixed across Python versions; then every cell at each grid point, each cell alone at (+-fs, +-fs), and sign
    patterns at +-fs."""
    draw = random.Random(seed)
    labels, xs, ys = [], [], []

    def add(label, x, y):
        labels.append(label)
        xs.append(np.round(np.asarray(x, dtype=float), 6))
        ys.append(np.round(np.asarray(y, dtype=float), 6))

    for n in range(random_count):
        x = [fs * (2 * draw.random() - 1) for _ in range(cells)]
        y = [fs * (2 * draw.random() - 1) for _ in range(cells)]
        add(f"random{n + 1}", x, y)
    ones = np.ones(cells)
    for gx in levels:
        for gy in levels:
            add(f"grid_x{gx * 1e3:+.0f}_y{gy * 1e3:+.0f}", gx * ones, gy * ones)
    for i in range(cells):
        for sx in (fs, -fs):
            for sy in (fs, -fs):
                x, y = np.zeros(cells), np.zeros(cells)
                x[i], y[i] = sx, sy
                add(f"single{i + 1}_x{sx * 1e3:+.0f}_y{sy * 1e3:+.0f}", x, y)
    alternate = np.array([1.0 if i % 2 == 0 else -1.0 for i in range(cells)])
    halves = np.array([1.0 if i < cells // 2 else -1.0 for i in range(cells)])
    for name, sx, sy in (("y_alternate", ones, alternate), ("x_alternate", alternate, ones),
                         ("both_alternate", alternate, alternate), ("y_halves", ones, halves)):
        add(f"signs_{name}", fs * sx, fs * sy)
        add(f"signs_{name}_inverted", fs * sx, -fs * sy)
    return labels, np.array(xs), np.array(ys)


def write_dot_include(path, labels, x, y, hold=config.COLUMN_DOT_HOLD, edge=config.COLUMN_DOT_EDGE,
                      start=config.COLUMN_DOT_START, start_y=config.COLUMN_DOT_START_Y):
    """The deck's include: each cell's X and Y drivers (Vx{i}d, Vy{i}d) as a staircase, X at 0 and Y at start_y
    until `start`, then vector n held from start + n hold to start + (n + 1) hold after an edge of `edge`;
    .csparam dot_stop, the record's end, for the transient."""
    count, cells = x.shape
    lines = [f"* the column_dot vectors, {count} of them, written by stailgm_meas.column: index, label",
             *(f"* {n} {label}" for n, label in enumerate(labels)),
             f".csparam dot_stop={start + count * hold:.9g}"]
    for name, values, first in (("x", x, 0.0), ("y", y, start_y)):
        for i in range(cells):
            before = np.concatenate([[first], values[:, i]])
            points = [f"0 {first:.6f}"]
            for n in range(count):
                t = start + n * hold
                points.append(f"{t:.9g} {before[n]:.6f} {t + edge:.9g} {values[n, i]:.6f}")
            lines.append(f"V{name}{i + 1}d {name}{i + 1}d 0 pwl(")
            for chunk in range(0, len(points), 4):
                tail = ")" if chunk + 4 >= len(points) else ""
                lines.append("+ " + " ".join(points[chunk:chunk + 4]) + tail)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def dot_reads(t, columns, count, hold=config.COLUMN_DOT_HOLD, early=config.COLUMN_DOT_EARLY,
              start=config.COLUMN_DOT_START):
    """Each column of a staircase record read at the end of every hold (start + (n + 1) hold) and `early` into
    it (start + n hold + early): two dicts of arrays of `count` values."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or np.any(np.diff(t) < 0):
        raise MeasurementError("time is not an increasing vector")
    ends = start + hold * np.arange(1, count + 1)
    if t[0] > 0 or t[-1] < ends[-1] * (1 - 1e-9):
        raise MeasurementError(f"record spans {t[0]:.4g}..{t[-1]:.4g} s, {count} vectors of {hold:g} s need "
                               f"0..{ends[-1]:.4g} s")
    starts = ends - hold + early
    at_end, at_early = {}, {}
    for name, values in columns.items():
        (values,) = _vectors(values, min_points=2)
        if values.size != t.size:
            raise MeasurementError(f"column {name}: {values.size} values against {t.size} times")
        at_end[name] = np.interp(ends, t, values)
        at_early[name] = np.interp(starts, t, values)
    return at_end, at_early


def check_vectors(x, y, expected_x, expected_y, tol=config.LEVEL_TOL):
    """The inputs a run applied against the generator's, vector by vector."""
    if x.shape != expected_x.shape or y.shape != expected_y.shape:
        raise MeasurementError(f"the data's x is {x.shape} and y {y.shape} (vectors, cells), the generator has "
                               f"{expected_x.shape} and {expected_y.shape}")
    for name, got, want in (("x", x, expected_x), ("y", y, expected_y)):
        off = np.argwhere(np.abs(got - want) > tol)
        if off.size:
            n, i = off[0]
            raise MeasurementError(f"vector {n}: {name}{i + 1} = {got[n, i]:.6g} V, the generator's is "
                                   f"{want[n, i]:.6g} V (an include from another seed or count)")


def _full_scale_row(x, y, fs, tol):
    rows = np.nonzero(np.all(np.abs(x - fs) <= tol, axis=1) & np.all(np.abs(y - fs) <= tol, axis=1))[0]
    if rows.size != 1:
        raise MeasurementError(f"the full-scale vector (every cell at X = Y = {fs * 1e3:g} mV) found "
                               f"{rows.size} times, expected once")
    return rows[0]


def dot_fit(x, y, out, fs=config.X_FS, tol=config.LEVEL_TOL, expected_fs=None,
            min_product=config.COLUMN_DOT_MIN_PRODUCT):
    """out ~ k sum_i(X_i Y_i) + c by least squares; worst |out - fit| as % of the column's full scale, the fitted
    product k sum_i(X_i Y_i) at the vector with every cell at X = Y = +fs (the offset is in the fit, not in the
    scale). A bus with no product is refused: k not positive, or the full scale under min_product of the
    expected one, expected_fs (the sum of the cells' own) where the caller has it, else half the bus's span."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    (out,) = _vectors(out, min_points=3)
    if x.shape != y.shape or x.ndim != 2 or x.shape[0] != out.size:
        raise MeasurementError(f"inputs {x.shape} and {y.shape} do not match {out.size} outputs")
    top = _full_scale_row(x, y, fs, tol)
    bus_fs = float(out[top])
    if bus_fs <= 0:
        raise MeasurementError(f"column full scale {bus_fs:.4g} is not positive: the output is inverted")
    dot = np.sum(x * y, axis=1)
    if np.ptp(dot) == 0:
        raise MeasurementError("sum(X_i Y_i) does not vary: no gain to fit")
    basis = np.column_stack([dot / fs ** 2, np.ones_like(dot)])
    coef, *_ = np.linalg.lstsq(basis, out, rcond=None)
    gain_k = float(coef[0]) / fs ** 2
    col_fs = gain_k * float(dot[top])
    if gain_k <= 0:
        raise MeasurementError(f"fitted gain {gain_k:.4g} is not positive: no product on the bus, or inverted")
    # a dot product's bus spans about -col_fs..+col_fs: the structured set holds every cell at X = +fs, Y = -fs
    reference = float(np.ptp(out)) / 2 if expected_fs is None else float(expected_fs)
    if not reference > 0 or col_fs < min_product * reference:
        raise MeasurementError(f"no product: the fitted full scale {col_fs:.4g} is under {min_product:g} of the "
                               f"expected {reference:.4g}")
    residual = out - basis @ coef
    worst = int(np.argmax(np.abs(residual)))
    return {"error_pct_col_fs": float(abs(residual[worst]) / col_fs * 100), "worst_vector": worst,
            "col_fs": col_fs, "bus_fs": bus_fs, "gain_k": gain_k, "offset": float(coef[1])}


def cell_fits(x, y, taps, fs=config.X_FS, tol=config.LEVEL_TOL):
    """Each tap fitted by k_i X_i Y_i + a_i X_i + b_i Y_i + c_i over every vector: the gains, and the X and Y
    feedthrough at full-scale input (a_i fs, b_i fs) as % of the cell's full scale (its tap at the vector with
    every cell at X = Y = +fs), and each cell's fitted product there, k_i X_i Y_i (product_fs)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if x.shape != y.shape or x.ndim != 2 or taps.shape != (x.shape[1], x.shape[0]):
        raise MeasurementError(f"inputs {x.shape} and {y.shape} do not match taps {taps.shape}")
    if not np.isfinite(taps).all():
        raise MeasurementError("non-finite value in the data")
    top = _full_scale_row(x, y, fs, tol)
    gains, xfeed, yfeed, products = [], [], [], []
    for i in range(x.shape[1]):
        xi, yi, tap = x[:, i], y[:, i], taps[i]
        basis = np.column_stack([xi * yi / fs ** 2, xi / fs, yi / fs, np.ones_like(xi)])
        if np.linalg.matrix_rank(basis) < 4:
            raise MeasurementError(f"cell {i + 1}: its X, Y and X Y do not vary independently over the vectors")
        coef, *_ = np.linalg.lstsq(basis, tap, rcond=None)
        cell_fs = float(tap[top])
        if cell_fs <= 0:
            raise MeasurementError(f"cell {i + 1}: full scale {cell_fs:.4g} is not positive: inverted")
        gains.append(float(coef[0]) / fs ** 2)
        products.append(gains[-1] * float(xi[top] * yi[top]))
        xfeed.append(float(coef[1]) / cell_fs * 100)
        yfeed.append(float(coef[2]) / cell_fs * 100)
    if min(gains) <= 0:
        raise MeasurementError(f"a cell's gain is not positive: {gains}")
    return {"gains": gains, "gain_spread_pct": (max(gains) / min(gains) - 1) * 100,
            "xfeed_pct": xfeed, "yfeed_pct": yfeed, "product_fs": products,
            "xfeed_worst_pct": max(abs(v) for v in xfeed), "yfeed_worst_pct": max(abs(v) for v in yfeed)}


def full_scale_ratio(col_fs, cell_products):
    """The column's full scale over the sum of its cells' (each a fitted product at the full-scale vector): the
    bus against its own taps, 1 when the bus carries every cell's product and nothing scales it."""
    cells_fs = float(np.sum(cell_products))
    if not cells_fs > 0:
        raise MeasurementError(f"the cells' full scales sum to {cells_fs:.4g}: no product on the taps")
    return float(col_fs) / cells_fs


# Cross-talk: a victim's tap after an aggressor's steps.

def _zero_crossing(t, v, what):
    """Time of v's one rising crossing of zero."""
    rising = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    if rising.size != 1:
        raise MeasurementError(f"{what} rises through 0 {rising.size} times, expected once")
    i = rising[0]
    return float(t[i] + (0 - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def step_deviation_pct(t, tap, t_from, t_to, settled=config.CROSSTALK_SETTLED,
                       settled_tol=config.CROSSTALK_SETTLED_TOL):
    """Largest |tap - settled| over t_from..t_to, settled the mean over the window's last `settled` seconds,
    as % of that settled value (the victim at X = Y = +FS: its full scale). Fails if the window's end has not
    settled or holds too few samples."""
    end = (t >= t_to - settled) & (t <= t_to)
    window = (t >= t_from) & (t <= t_to)
    if t_to - t_from <= 2 * settled or end.sum() < 3:
        raise MeasurementError(f"window {t_from:.4g}..{t_to:.4g} s too short for a {settled:.3g} s settled span")
    final = float(np.mean(tap[end]))
    if final <= 0:
        raise MeasurementError(f"victim's settled output {final:.4g} is not positive: not at full scale")
    spread = float(np.ptp(tap[end]) / final * 100)
    if spread > settled_tol:
        raise MeasurementError(f"victim moves {spread:.3g}% FS over the last {settled * 1e9:g} ns of the window "
                               f"ending {t_to:.4g} s: not settled")
    return float(np.max(np.abs(tap[window] - final)) / final * 100)


def crosstalk(t, xa, ya, victim_tap, lead=config.CROSSTALK_LEAD):
    """The victim's deviation after the aggressor's X step and after its Y step (each its driver's one rise
    through zero, X first), each until the next step or the record's end."""
    t, xa, ya, victim_tap = _vectors(t, xa, ya, victim_tap, min_points=10)
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    t_x = _zero_crossing(t, xa, "the aggressor's X")
    t_y = _zero_crossing(t, ya, "the aggressor's Y")
    if t_y <= t_x:
        raise MeasurementError(f"the Y step at {t_y:.4g} s is not after the X step at {t_x:.4g} s")
    x_pct = step_deviation_pct(t, victim_tap, t_x - lead, t_y - lead)
    y_pct = step_deviation_pct(t, victim_tap, t_y - lead, t[-1])
    return {"crosstalk_pct_fs": max(x_pct, y_pct), "x_step_pct_fs": x_pct, "y_step_pct_fs": y_pct}


# The Y step: every Y reversed from -FS to +FS at X = +FS, each output read against its settled +FS.

def _settled_value(t, v, what, settled=config.CROSSTALK_SETTLED, settled_tol=config.CROSSTALK_SETTLED_TOL):
    """Mean of v over the record's last `settled` seconds; fails if that span moves more than settled_tol % of it
    or the value is not positive (the outputs end at +FS)."""
    end = t >= t[-1] - settled
    if end.sum() < 3:
        raise MeasurementError(f"{what}: under 3 samples in the record's last {settled * 1e9:g} ns")
    final = float(np.mean(v[end]))
    if final <= 0:
        raise MeasurementError(f"{what} ends at {final:.4g}, not positive: not at +FS after the step")
    spread = float(np.ptp(v[end]) / final * 100)
    if spread > settled_tol:
        raise MeasurementError(f"{what} moves {spread:.3g}% of its final value over the record's last "
                               f"{settled * 1e9:g} ns: not settled")
    return final


def step_errors(t, y, out, reads=config.YSTEP_READS, what="output", settled=config.CROSSTALK_SETTLED):
    """|out - settled| / settled in % at each read time after Y's one rise through zero, and the settled value.
    The output must start near minus its settled value (a full reversal)."""
    t, y, out = _vectors(t, y, out, min_points=10)
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    t_step = _zero_crossing(t, y, "the Y drive")
    final = _settled_value(t, out, what, settled)
    if t_step + max(reads) > t[-1] - settled:
        raise MeasurementError(f"the last read at {(t_step + max(reads)) * 1e9:.4g} ns falls in the settled span "
                               f"or after the record's end {t[-1] * 1e9:.4g} ns")
    before = float(np.interp(t_step - config.YSTEP_BEFORE, t, out))
    if before / final > -config.YSTEP_MIN_REVERSAL:
        raise MeasurementError(f"{what} is {before:.4g} before the step and {final:.4g} after: not a reversal "
                               f"from -FS to +FS")
    errors = [float(abs(np.interp(t_step + read, t, out) - final) / final * 100) for read in reads]
    return errors, final, t_step


def ystep(t, y, bus, taps, reads=config.YSTEP_READS):
    """The buses' error at each read against the column's settled full scale, the worst tap's against its own,
    and the buses' settling time into a 1% band."""
    if not taps:
        raise MeasurementError("no taps")
    bus_errors, col_fs, t_step = step_errors(t, y, bus, reads, "the buses")
    tap_errors = []
    for i, tap in enumerate(taps, 1):
        tap_errors.append(step_errors(t, y, tap, reads, f"tap {i}")[0])
    worst = [max(range(len(taps)), key=lambda i: tap_errors[i][k]) for k in range(len(reads))]
    return {"bus_errors": bus_errors, "col_fs": col_fs,
            "tap_errors": [tap_errors[worst[k]][k] for k in range(len(reads))],
            "worst_taps": [i + 1 for i in worst],
            "settle_ns": band_exit_ns(t, bus, t_step, col_fs)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m stailgm_meas.column")
    commands = parser.add_subparsers(dest="command", required=True)
    vectors = commands.add_parser("vectors", help="write the dot product's deck include")
    vectors.add_argument("path")
    vectors.add_argument("--random", type=int, default=config.COLUMN_DOT_RANDOM)
    args = parser.parse_args(argv)
    labels, x, y = dot_vectors(random_count=args.random)
    write_dot_include(args.path, labels, x, y)
    return 0


if __name__ == "__main__":
    sys.exit(main())
