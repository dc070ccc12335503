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
TAIL_POWERS = (0.5, 1.0, 1.5, 2.0, 2.5)  # each ELTP coefficient against the pair's tail current
X_POWERS = (1, 3, 5)      # odd terms of a cell's differential current against X
MIN_TAIL = 0.5e-6         # a cell's level counts for the law from this tail current up
MIN_LEVELS = 6
ELTP_FIT_TOL = 0.02       # fit residual, share of the largest full-scale cell current
MIRROR_RANGE = (5e-6, 90e-6)  # input currents for the mirror's line
VG_LEVELS = (0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9)  # ELTP block: sink gate levels (V)
NGSPICE_TIMEOUT = 900     # s for one block deck
FRAGMENT_INCLUDE = ".include @ROOT@/model/decks/"  # a shared part of the block decks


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
    basis = np.column_stack([np.power(x, p) for p in powers])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < len(powers):
        raise MeasurementError(f"fit: rank {rank} for {len(powers)} coefficients (points do not spread)")
    return coefficients, float(np.max(np.abs(basis @ coefficients - y)))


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


def cell_law(levels, min_tail=MIN_TAIL, min_levels=MIN_LEVELS, tol=ELTP_FIT_TOL):
    """A cell's law from its levels, each (tail current, x, differential current): coefficients
    c[k][j] of g_k = sum_j c[k][j] it^TAIL_POWERS[j], for F = sum_k g_k x^X_POWERS[k]."""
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
    scale = max(np.max(np.abs(f)) for _, _, f in used)
    for tail, x, f in used:
        error = np.max(np.abs(cell_current(law, tail, x) - f))
        if error > tol * scale:
            raise MeasurementError(f"ELTP block: law off by {error / scale * 100:.2f}% of full scale at "
                                   f"{tail * 1e6:.3g} uA")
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
    """The .model card of the compiled stailgm_model, as text; wake adds vlogic_th, tau_fast, tau_slow."""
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
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                             timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{name}.sp: ngspice ran over {NGSPICE_TIMEOUT} s") from None
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if run.returncode != 0 or errors:
        raise MeasurementError(f"{name}.sp: ngspice exit {run.returncode}: {errors[:3]}")


def settle_tau(t, wake, current, on_current, band=0.01):
    """First-order time constant with the same 1% settling time as a waking bias current: t_1% / ln(1 / band)."""
    settle_ns = band_exit_ns(t, current, rising_crossing(t, wake), on_current, band=band)
    if settle_ns <= 0:
        raise MeasurementError("bias block: the current is already settled at the wake: no wake in the record")
    return settle_ns * 1e-9 / math.log(1 / band)


def wake_law(folder, root):
    """Bias settling time constants with the fast-settle path held on and held off."""
    run_deck("bias_wake", folder, root, {"DIR": folder, "ROOT": root})
    on_current = float(read_wrdata(folder / "bias_on.txt", ("i_on",))["i_on"][0])
    if on_current < 1e-6:
        raise MeasurementError(f"bias block: {on_current * 1e6:.3g} uA awake: the bias is not running")
    taus = {}
    for flag, name in ((1, "tau_fast"), (0, "tau_slow")):
        data = read_wrdata(folder / f"bias_wake_{flag}.txt", ("time", "wake", "isink"))
        try:
            taus[name] = settle_tau(data["time"], data["wake"], data["isink"], on_current)
        except MeasurementError as err:
            raise MeasurementError(f"bias block, FAST {'on' if flag else 'off'}: {err}") from None
    return taus


def characterise(folder, root, wake=None):
    """Block laws at this corner: the model card text."""
    subs = {"DIR": folder, "ROOT": root, "VG_LEVELS": " ".join(f"{v:g}" for v in VG_LEVELS)}
    tails = ("ita1", "ita2", "itb1", "itb2")

    # 1. mirror block: its law, and its input level against current
    run_deck("mirror", folder, root, subs)
    mirror = read_wrdata(folder / "mirror.txt", ("iin", "iout", "vin"))
    if np.max(mirror["iout"]) < 5e-6:
        raise MeasurementError("mirror block: the output never reaches 5 uA: the bias is not running")
    span = (mirror["iin"] >= MIRROR_RANGE[0]) & (mirror["iin"] <= MIRROR_RANGE[1])
    if span.sum() < 5:
        raise MeasurementError(f"mirror block: {span.sum()} points with the input in "
                               f"{MIRROR_RANGE[0] * 1e6:g}..{MIRROR_RANGE[1] * 1e6:g} uA")
    gain, offset = fit_line(mirror["iin"][span], mirror["iout"][span])
    # 2. steering block, loaded by the core at X = +FS and the core by the mirrors: the tail tables
    run_deck("steer", folder, root, subs)
    steer = read_wrdata(folder / "steer.txt", ("y",) + tails)
    if min(level_at(steer["y"], steer[t], 0.0) for t in tails) < 1e-6:
        raise MeasurementError("steering block: a tail carries under 1 uA at Y = 0: the bias is not running")
    laws = steer_table(steer["y"], {name[1:]: steer[name] for name in tails})
    # 3. ELTP block with its drains held at the mirror input level of the drains' current at Y = 0: each
    # cell's law and the input resistance
    drain_current = sum(level_at(steer["y"], steer[t], 0.0) for t in tails) / 2
    drain_level = level_at(mirror["iin"], mirror["vin"], drain_current)
    run_deck("eltp", folder, root, dict(subs, VDRAIN=f"{drain_level:.6f}"))
    cells = {}
    rin = None
    for cell, flag, sign in (("a", 1, 1), ("b", 0, -1)):
        levels = []
        for vg in VG_LEVELS:
            data = read_wrdata(folder / f"eltp_{flag}_{vg:g}.txt",
                               ("x", "ixp", "idp", "idn", "ita1", "ita2", "itb1", "itb2"))
            pair = ("ita1", "ita2") if cell == "a" else ("itb1", "itb2")
            tail = float(np.mean(data[pair[0]] + data[pair[1]]) / 2)
            levels.append((tail, data["x"], sign * (data["idn"] - data["idp"])))
            if cell == "a" and rin is None:
                slope, _ = fit_line(data["x"], data["ixp"])
                rin = 1 / slope if slope > 0 else math.inf
        cells[cell] = cell_law(levels)
    if not math.isfinite(rin):
        raise MeasurementError("ELTP block: X draws no current through the averaging network")
    card = model_card(rin, laws, cells["a"], cells["b"], gain, offset, wake)
    return card


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path.cwd()
    osdi = root / "build" / "model" / "stailgm_model.osdi"
    try:
        for needed in (folder / "header.spice", folder / "cells.spice", osdi, root / "build/seq/cells.txt"):
            if not needed.exists():
                raise MeasurementError(f"{needed} is missing")
        kit_cells = [root / "build" / "extracted" / f"{cell}.spice"
                     for cell in (root / "build/seq/cells.txt").read_text().split()]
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
