"""Verilog-A model of stailgm from block simulations at one corner: the model bench (a signoff command).

Runs the blocks' decks (model/decks) at the corner signoff sets, fits each block's law, writes the model card,
runs the compiled model on the 5 x 5 grid and the transistor macro at full scale, and prints the figures.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import config
from .measure import MeasurementError, band_exit_ns, grid_error, read_wrdata, rising_crossing

STEER_KNOTS = np.linspace(-0.2, 0.2, 17)  # the model's Y knots for the tail currents (V)
# each ELTP coefficient against the pair's tail current; it^3 (from 2.5) fits the law at ff hot to 1.65 nA against
# 19.1 (0.036% of the macro's full scale against 0.417%: records of the CI run of 9687e71)
TAIL_POWERS = (0.5, 1.0, 1.5, 2.0, 2.5, 3.0)
X_POWERS = (1, 3, 5)      # odd terms of a cell's differential current against X
MIN_TAIL = 0.5e-6         # a cell's level counts for the law from this tail current up
MIN_LEVELS = 6
# Law residual at any level, share of the macro's full-scale drain current. The fits' real error with the
# three-stage core (full scale 8-12 uA): 0.03-0.23% FS at the five corners with the levels below.
ELTP_FIT_TOL = 0.005
MIRROR_MIN_POINTS = 5     # mirror sweep points within the drains' range, for its line
# ELTP block: sink gate levels (V), 25 mV apart. The top one gives a pair tail of 28-54 uA, 1.5-2.7 times the
# most the steering gives (17-25 uA). Levels from 0.45 V with one at 0.75 V (up to 72 uA) stretched the law to
# 0.57% FS of residual at sf cold and 0.65% at ff hot.
VG_LEVELS = (0.5, 0.525, 0.55, 0.575, 0.6, 0.625, 0.65, 0.675, 0.7)
NGSPICE_TIMEOUT = 900     # s for one block deck
FRAGMENT_INCLUDE = ".include @ROOT@/model/decks/"  # a shared part of the block decks
CELLS = (("a", 1), ("b", 0))              # ELTP block: a cell and its deck flag (cell_a)
PAIRS = 3                                 # pairs a cell, each on its own tail, each seeing X/3 of the string
CELL_TAILS = {cell: tuple(f"it{cell}{k}" for k in range(1, PAIRS + 1)) for cell, _ in CELLS}
TAILS = CELL_TAILS["a"] + CELL_TAILS["b"]  # tail meters of the steering and ELTP blocks
ELTP_COLUMNS = ("x", "ixp", "idp", "idn") + TAILS


# Fits: each returns coefficients and fails on input that can't carry the fit.

def fit_powers(x, y, powers):
    """Least-squares c of y = sum c_k x^p_k; returns (c, largest residual)."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1:
        raise MeasurementError(f"fit: x and y of shapes {x.shape} and {y.shape}")
    if x.size < len(powers):
        raise MeasurementError(f"fit: {x.size} points for {len(powers)} coefficients")
    if not (np.isfinite(x).all() and np.isfinite(y).all()):
        raise MeasurementError("fit: non-finite data")
    # fitted on x over its largest magnitude, so that powers of a tail current (1e-6 ** 3) keep the basis'
    # columns comparable; the coefficients are then taken back to x's own scale
    scale = float(np.max(np.abs(x)))
    if not scale > 0:
        raise MeasurementError("fit: every x is zero")
    basis = np.column_stack([np.power(x / scale, p) for p in powers])
    scaled, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < len(powers):
        raise MeasurementError(f"fit: rank {rank} for {len(powers)} coefficients (points do not spread)")
    coefficients = np.array([c / scale ** p for c, p in zip(scaled, powers)])
    return coefficients, float(np.max(np.abs(basis @ scaled - y)))


def fit_line(x, y):
    """Slope and intercept of y against x."""
    (intercept, slope), _ = fit_powers(x, y, (0, 1))
    return float(slope), float(intercept)


def steer_table(y, tails, knots=STEER_KNOTS, tol=config.LEVEL_TOL):
    """Each tail current at the model's Y knots (dict name -> values), from a sweep on those knots."""
    y = np.asarray(y, dtype=float)
    if y.shape != knots.shape or np.any(np.abs(y - knots) > tol):
        raise MeasurementError(f"steering block: Y sweep is not the model's {knots.size} knots "
                               f"{knots[0]:g}..{knots[-1]:g} V")
    table = {}
    for name, current in tails.items():
        current = np.asarray(current, dtype=float)
        if current.shape != y.shape or not np.isfinite(current).all():
            raise MeasurementError(f"steering block: tail {name} has {current.size} finite points, "
                                   f"need {y.size}")
        if np.max(current) <= 0:
            raise MeasurementError(f"steering block: tail {name} carries no current")
        table[name] = [float(c) for c in current]
    return table


def cell_law(levels, full_scale, min_tail=MIN_TAIL, min_levels=MIN_LEVELS, tol=ELTP_FIT_TOL):
    """A cell's law from its levels, each (tail current, x, differential current): coefficients
    c[k][j] of g_k = sum_j c[k][j] it^TAIL_POWERS[j], for F = sum_k g_k x^X_POWERS[k]. The law must hold at
    every level to tol of full_scale, the macro's full-scale drain current."""
    if not (math.isfinite(full_scale) and full_scale > 0):
        raise MeasurementError(f"ELTP block: full scale {full_scale}: no scale for the law's residual")
    used = [(tail, np.asarray(x, dtype=float), np.asarray(f, dtype=float))
            for tail, x, f in levels if tail >= min_tail]
    if len(used) < min_levels:
        raise MeasurementError(f"ELTP block: {len(used)} tail levels at or above {min_tail * 1e6:g} uA, "
                               f"need {min_levels}")
    tails = np.array([tail for tail, _, _ in used])
    if np.unique(np.round(tails / max(tails) * 1e6)).size < len(used):
        raise MeasurementError("ELTP block: two levels with the same tail current")
    per_level = np.array([fit_powers(x, f, X_POWERS)[0] for _, x, f in used])
    law = [[float(c) for c in fit_powers(tails, per_level[:, k], TAIL_POWERS)[0]] for k in range(len(X_POWERS))]
    for tail, x, f in used:
        error = np.max(np.abs(cell_current(law, tail, x) - f))
        if error > tol * full_scale:
            raise MeasurementError(f"ELTP block: law off by {error / full_scale * 100:.2f}% of full scale at "
                                   f"{tail * 1e6:.3g} uA (at most {tol * 100:g}%)")
    return law


def cell_current(law, tail, x):
    """A cell's differential current F(x) at tail current it per pair, from its law (no clipping)."""
    x = np.asarray(x, dtype=float)
    gains = [sum(c * tail ** p for c, p in zip(row, TAIL_POWERS)) for row in law]
    return sum(g * x ** p for g, p in zip(gains, X_POWERS))


def level_at(x, y, x0):
    """y at x0 by linear interpolation over a monotonic x; fails outside the data."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if not x[0] <= x0 <= x[-1]:
        raise MeasurementError(f"{x0:g} is outside the data {x[0]:g}..{x[-1]:g}")
    return float(np.interp(x0, x, y))


def model_card(rin, steer, cell_a, cell_b, mirror_gain, mirror_offset, wake=None):
    """The .model card of the compiled stailgm_model, as text; wake adds vlogic_th, tau_fast, tau_slow, fast_level."""
    values = {"rin": rin, "mgain": mirror_gain, "mout0": mirror_offset}
    values.update(wake or {})
    for name, coefficients in steer.items():
        values.update({f"{name}_{k}": c for k, c in enumerate(coefficients)})
    for cell, law in (("a", cell_a), ("b", cell_b)):
        for k, row in zip(X_POWERS, law):
            for j, c in enumerate(row, 1):
                values[f"{cell}{k}_{j}"] = c
    lines = [".model stailgm_card stailgm_model"]
    lines += [f"+ {name}={value:.9e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


# Running the block decks.

def run_deck(name, folder, root, substitutions):
    """Write model/decks/NAME.sp into folder with its shared parts inlined and its @KEYS@ filled, run ngspice
    there; fail on any error."""
    decks = root / "model" / "decks"
    try:
        text = (decks / f"{name}.sp").read_text()
        # shared parts of the block decks are inlined, so their @KEYS@ are filled too
        lines = [(decks / line.split("/")[-1]).read_text() if line.startswith(FRAGMENT_INCLUDE) else line + "\n"
                 for line in text.splitlines()]
    except OSError as err:
        raise MeasurementError(f"{name}.sp: cannot read: {err.strerror or err}") from None
    text = "".join(lines)
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        line = next(line for line in text.splitlines() if "@" in line)
        raise MeasurementError(f"{name}.sp: unfilled key in: {line}")
    (folder / f"{name}.sp").write_text(text)
    run_ngspice(folder, name)


def run_ngspice(folder, name, timeout=NGSPICE_TIMEOUT):
    """Run folder/NAME.sp in ngspice, keep its log as NAME.log and return it; fail on any error."""
    try:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}.sp: ngspice ran over {timeout} s") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if run.returncode != 0 or errors:
        raise MeasurementError(f"{name}.sp: ngspice exit {run.returncode}: {errors[:3]}")
    return log


def settle_tau(t, wake, current, on_current, band=0.01):
    """First-order time constant with the same 1% settling time as a waking bias current: t_1% / ln(1 / band)."""
    settle_ns = band_exit_ns(t, current, rising_crossing(t, wake), on_current, band=band)
    if settle_ns <= 0:
        raise MeasurementError("bias block: the current is already settled at the wake: no wake in the record")
    return settle_ns * 1e-9 / math.log(1 / band)


def wake_law(folder, root):
    """Bias settling with the fast-settle path held on and held off: the time constants, and the share of the
    on-state bias that the fast paths hold (they are released before READY, so their level is not the diodes')."""
    run_deck("bias_wake", folder, root, {"DIR": folder, "ROOT": root})
    on_current = float(read_wrdata(folder / "bias_on.txt", ("i_on",))["i_on"][0])
    if on_current < 1e-6:
        raise MeasurementError(f"bias block: {on_current * 1e6:.3g} uA awake: the bias is not running")
    law = {}
    for flag, name in ((1, "tau_fast"), (0, "tau_slow")):
        data = read_wrdata(folder / f"bias_wake_{flag}.txt", ("time", "wake", "isink"))
        try:
            if flag:
                law["fast_level"] = fast_level(data["isink"], on_current)
                final = law["fast_level"] * on_current
            else:
                final = on_current
            law[name] = settle_tau(data["time"], data["wake"], data["isink"], final)
        except MeasurementError as err:
            raise MeasurementError(f"bias block, FAST {'on' if flag else 'off'}: {err}") from None
    return law


def fast_level(current, on_current, lowest=0.5, highest=1.5):
    """The record's end over the on-state current: the share of the bias the fast paths hold; refused outside
    lowest..highest (a fast path that does not run, or runs away)."""
    current = np.asarray(current, dtype=float)
    if current.size == 0 or not np.isfinite(current[-1]):
        raise MeasurementError("no current at the record's end")
    share = float(current[-1] / on_current)
    if not lowest <= share <= highest:
        raise MeasurementError(f"the fast paths hold {share * 100:.1f}% of the on-state current")
    return share


def tail_laws(steer):
    """The tail tables (dict ta1 .. tb3 -> values at the knots) from the steering block's sweep."""
    if min(level_at(steer["y"], steer[t], 0.0) for t in TAILS) < 1e-6:
        raise MeasurementError("steering block: a tail carries under 1 uA at Y = 0: the bias is not running")
    return steer_table(steer["y"], {name[1:]: steer[name] for name in TAILS})


def drain_point(steer, knots=STEER_KNOTS, tol=config.LEVEL_TOL):
    """The macro's drains at X = +FS from the steering block (the core into the real mirrors): their common
    current and the full-scale difference |I(DP) - I(DN)| at Y = +FS, and the range of drain current over Y
    (X = -FS swaps the drains, smaller X stays within), where the mirrors work."""
    idp, idn = (np.asarray(steer[name], dtype=float) for name in ("idp", "idn"))
    y = np.asarray(steer["y"], dtype=float)
    if not (idp.shape == idn.shape == y.shape and np.isfinite(idp).all() and np.isfinite(idn).all()):
        raise MeasurementError("steering block: drain currents of another length than Y, or not finite")
    top = np.nonzero(np.abs(y - knots[-1]) <= tol)[0]
    if top.size != 1:
        raise MeasurementError(f"steering block: Y = {knots[-1]:g} V found {top.size} times, expected once")
    common = float(idp[top[0]] + idn[top[0]]) / 2
    full_scale = float(abs(idp[top[0]] - idn[top[0]]))
    low, high = float(min(idp.min(), idn.min())), float(max(idp.max(), idn.max()))
    if low <= 0 or full_scale < 0.01 * common:
        raise MeasurementError(f"steering block: drains {low * 1e6:.3g}..{high * 1e6:.3g} uA, "
                               f"{full_scale * 1e6:.3g} uA apart at full scale: the core is not running")
    return {"common": common, "full_scale": full_scale, "low": low, "high": high}


def mirror_law(mirror, low, high, min_points=MIRROR_MIN_POINTS):
    """Gain and offset of the mirror's line I(OUT) = m I(IN) + I0, fitted over input currents low..high."""
    iin, iout = np.asarray(mirror["iin"], dtype=float), np.asarray(mirror["iout"], dtype=float)
    if np.max(iout) < 5e-6:
        raise MeasurementError("mirror block: the output never reaches 5 uA: the bias is not running")
    if not iin.min() <= low < high <= iin.max():
        raise MeasurementError(f"mirror block: the drains' range {low * 1e6:.3g}..{high * 1e6:.3g} uA is not "
                               f"within the sweep {iin.min() * 1e6:.3g}..{iin.max() * 1e6:.3g} uA")
    span = (iin >= low) & (iin <= high)
    if span.sum() < min_points:
        raise MeasurementError(f"mirror block: {span.sum()} points with the input in "
                               f"{low * 1e6:g}..{high * 1e6:g} uA, need {min_points}")
    return fit_line(iin[span], iout[span])


def cell_levels(records, cell):
    """(tail, x, F) of each level of cell a or b, from the ELTP block's records (one dict of ELTP_COLUMNS a
    level): the tail is the mean of the cell's three pair tails, F = I(DN) - I(DP) for cell A and the reverse
    for cell B (its XP-side devices on DP)."""
    sign = 1 if cell == "a" else -1
    return [(float(np.mean([np.mean(data[name]) for name in CELL_TAILS[cell]])),
             np.asarray(data["x"], dtype=float),
             sign * (np.asarray(data["idn"], dtype=float) - np.asarray(data["idp"], dtype=float)))
            for data in records[cell]]


def eltp_laws(records, full_scale):
    """Both cells' laws and the averaging network's input resistance from the ELTP block's records,
    {cell: [data of each level]}; rin from cell A's first level."""
    cells = {cell: cell_law(cell_levels(records, cell), full_scale) for cell, _ in CELLS}
    first = records["a"][0]
    slope, _ = fit_line(first["x"], first["ixp"])
    if not slope > 0:
        raise MeasurementError("ELTP block: X draws no current through the averaging network")
    return cells, 1 / slope


def read_eltp(folder):
    """The ELTP block's records, {cell: [data of each VG_LEVELS level]}."""
    return {cell: [read_wrdata(folder / f"eltp_{flag}_{vg:g}.txt", ELTP_COLUMNS) for vg in VG_LEVELS]
            for cell, flag in CELLS}


def characterise(folder, root, wake=None):
    """Block laws at this corner: the model card text."""
    subs = {"DIR": folder, "ROOT": root, "VG_LEVELS": " ".join(f"{v:g}" for v in VG_LEVELS)}
    # 1. steering block, loaded by the core at X = +FS and the core by the mirrors: the tail tables, and the
    # macro's drain currents
    run_deck("steer", folder, root, subs)
    steer = read_wrdata(folder / "steer.txt", ("y",) + TAILS + ("idp", "idn"))
    laws = tail_laws(steer)
    drains = drain_point(steer)
    # 2. mirror block: its line over the drain currents the macro gives it
    run_deck("mirror", folder, root, subs)
    gain, offset = mirror_law(read_wrdata(folder / "mirror.txt", ("iin", "iout")), drains["low"], drains["high"])
    # 3. ELTP block, its drains into the mirrors at the macro's drain current: each cell's law and the input
    # resistance
    run_deck("eltp", folder, root, dict(subs, ICM=f"{drains['common']:.6e}"))
    cells, rin = eltp_laws(read_eltp(folder), drains["full_scale"])
    return model_card(rin, laws, cells["a"], cells["b"], gain, offset, wake)


def kit_cell_names(root):
    """The kit cells that the macro's netlists instance, each once (config.KIT_CELL_LISTS)."""
    names = {}
    for listed in config.KIT_CELL_LISTS:
        path = root / listed
        if not path.exists():
            raise MeasurementError(f"{path} is missing (make model)")
        names.update(dict.fromkeys(path.read_text().split()))
    return list(names)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path.cwd()
    osdi = root / "build" / "model" / "stailgm_model.osdi"
    try:
        for needed in (folder / "header.spice", folder / "cells.spice", osdi):
            if not needed.exists():
                raise MeasurementError(f"{needed} is missing")
        kit_cells = [root / "build" / "extracted" / f"{cell}.spice" for cell in kit_cell_names(root)]
        missing = [str(path) for path in kit_cells if not path.exists()]
        if missing:
            raise MeasurementError(f"extracted kit cells missing (make model): {missing}")
        (folder / ".spiceinit").write_text("set ng_nomodcheck\nset ngbehavior=hsa\nset num_threads=1\n")
        card = characterise(folder, root)
        (folder / "model_card.spice").write_text(card)
        run_deck("model_grid", folder, root, {"DIR": folder, "ROOT": root, "OSDI": osdi})
        grid = read_wrdata(folder / "model_grid.txt", ("x", "y", "out"))
        result = grid_error(grid["x"], grid["y"], grid["out"])
        (folder / "kit_cells.spice").write_text("".join(f".include {path}\n" for path in kit_cells))
        run_deck("macro_fs", folder, root, {"DIR": folder, "ROOT": root, "KIT_CELLS": folder / "kit_cells.spice"})
        fs_tran = float(read_wrdata(folder / "macro_fs.txt", ("fs_tran",))["fs_tran"][0])
        if fs_tran == 0:
            raise MeasurementError("transistor macro: full scale is zero")
    except MeasurementError as err:
        print(f"stailgm_meas.model: error: {err}", file=sys.stderr)
        return 1
    figures = {"fs_error_pct": (result["fs"] - fs_tran) / fs_tran * 100,
               "error_pct_fs": result["error_pct_fs"],
               "fs_model_ua": result["fs"] * 1e6,
               "fs_tran_ua": fs_tran * 1e6}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
