"""Sequencer bench (a signoff command): the wake sequencer's RTL through d_cosim around the Verilog-A model.

Characterises the model at the corner, runs model/decks/seq_bench.sp on the EN schedule below, and counts the
failed checks of each wake and each sleep: the clamp's release edge and READY's edge after EN, the outputs'
levels while counting, awake and asleep, and the product while READY is high.
"""
import os
import shutil
import sys
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasurementError, grid_error, read_wrdata

MAX_READY_EDGE = 16          # the specification: at most 16 cycles after enable
MEETS_EDGE = 1e-9            # an EN edge this near a CLK edge may gain one edge
SETTLE = 3e-9                # logic settling after an EN edge, before levels are judged
OUT_TOL = 0.01               # product within 1% FS while READY is high; difference within 1% FS asleep

# EN schedule (rise, fall) in s: a rise 5 ns before a CLK edge, 0.5 ns before one, 15 ns before one with a
# 2 ns drop mid-count, and one on an edge; each held past READY, then asleep.
WAKES = ((305e-9, 700e-9), (909.5e-9, 1260e-9), (1315e-9, 1400e-9), (1402e-9, 1800e-9), (1950e-9, 2330e-9))
STOP = 2500e-9
COLUMNS = ("time", "clock", "enable", "ready_out", "sleep_out", "pwr_out", "fastc_out", "fast_out", "clamp_out", "out")


def en_pwl(wakes, level, edge=0.5e-9):
    """PWL points of EN for the schedule: 0 V, then each (rise, fall) with its edges."""
    points = [(0.0, 0.0)]
    for rise, fall in wakes:
        points += [(rise, 0.0), (rise + edge, level), (fall, level), (fall + edge, 0.0)]
    times = [t for t, _ in points]
    if any(b <= a for a, b in zip(times[1:], times[2:])):
        raise MeasurementError("EN schedule: edges overlap or are out of order")
    return " ".join(f"{t * 1e9:.4f}n {v:.4f}" for t, v in points)


def crossings(t, v, level, rising=True):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = v >= level
    where = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return t[where] + (level - v[where]) * (t[where + 1] - t[where]) / (v[where + 1] - v[where])


def check_run(data, vlogic, fs_on, release_edge, ready_edge, wakes=WAKES):
    """Failed checks of a run (list of strings); data holds COLUMNS."""
    for name in COLUMNS:
        if name not in data:
            raise MeasurementError(f"sequencer bench: no column {name}")
    t = np.asarray(data["time"], dtype=float)
    if t.size < 100 or np.any(np.diff(t) < 0):
        raise MeasurementError("sequencer bench: time is short or goes back")
    keep = np.append(np.diff(t) > 0, True)  # at a repeated time point (an event step), the last sample
    t = t[keep]
    data = {name: np.asarray(data[name], dtype=float)[keep] for name in COLUMNS}
    if not np.isfinite(fs_on) or fs_on == 0:
        raise MeasurementError(f"sequencer bench: on-state full scale is {fs_on}")
    half = vlogic / 2

    def level(name, when):
        return np.interp(when, t, data[name]) > half

    def value(name, when):
        return np.interp(when, t, data[name])

    clock_rises = crossings(t, data["clock"], half)
    en_rises = crossings(t, data["enable"], half)
    en_falls = crossings(t, data["enable"], half, rising=False)
    if en_rises.size != len(wakes) or en_falls.size != len(wakes):
        raise MeasurementError(f"sequencer bench: EN rose {en_rises.size} and fell {en_falls.size} times, "
                               f"the schedule has {len(wakes)} wakes")
    failures = []
    releases = crossings(t, data["clamp_out"], half, rising=False)
    readies = crossings(t, data["ready_out"], half)
    for k, (rise, fall) in enumerate(zip(en_rises, en_falls)):
        where = f"wake {k + 1} (EN at {rise * 1e9:.2f} ns)"
        edges = clock_rises[(clock_rises > rise) & (clock_rises < fall)]
        released = releases[(releases > rise) & (releases < fall)]
        ready = readies[(readies > rise) & (readies < fall)]
        full = edges.size >= ready_edge + 1
        if not full:  # EN dropped mid-count: nothing may happen
            if released.size or ready.size:
                failures.append(f"{where}: released or READY within {edges.size} edges")
            continue
        if released.size != 1 or ready.size != 1:
            failures.append(f"{where}: clamp released {released.size} and READY rose {ready.size} times")
            continue
        release_at = int(np.sum(edges <= released[0]))
        ready_at = int(np.sum(edges <= ready[0]))
        meets = np.min(np.abs(clock_rises - rise)) < MEETS_EDGE
        if not (release_at == release_edge or (meets and release_at == release_edge + 1)):
            failures.append(f"{where}: clamp released on edge {release_at}, expected {release_edge}")
        if ready_at - release_at != ready_edge - release_edge or ready_at > MAX_READY_EDGE:
            failures.append(f"{where}: READY on edge {ready_at}, release on edge {release_at}")
        counting = np.linspace(rise + SETTLE, released[0] - SETTLE, 20)
        if not (np.all(~level("sleep_out", counting)) and np.all(level("clamp_out", counting))
                and np.all(~level("ready_out", counting))):
            failures.append(f"{where}: outputs while counting not SLEEP low, CLAMP high, READY low")
        if not level("fastc_out", rise + SETTLE):
            failures.append(f"{where}: the bias block's fast copy (FASTC) not on at the wake's start")
        if not level("fast_out", rise + SETTLE):
            failures.append(f"{where}: the cells' slices (FAST) not on at the wake's start")
        awake = t[(t > ready[0]) & (t < fall)]
        if (awake.size == 0 or np.any(level("fast_out", awake)) or np.any(level("fastc_out", awake))
                or np.any(level("clamp_out", awake)) or np.any(~level("pwr_out", awake))):
            failures.append(f"{where}: FAST, FASTC or CLAMP high, or PWR low, while READY is up")
        error = np.max(np.abs(value("out", awake) - fs_on)) / abs(fs_on) if awake.size else np.inf
        if error > OUT_TOL:
            failures.append(f"{where}: output {error * 100:.2f}% FS off the on-state product while READY is up")
    asleep_windows = [(0.0, en_rises[0])] + list(zip(en_falls, list(en_rises[1:]) + [t[-1]]))
    for start, end in asleep_windows:
        where = f"asleep {start * 1e9:.1f}..{end * 1e9:.1f} ns"
        if end - start <= 2 * SETTLE:
            continue
        asleep = t[(t > start + SETTLE) & (t < end)]
        if not (np.all(level("sleep_out", asleep)) and np.all(~level("fast_out", asleep))
                and np.all(~level("fastc_out", asleep)) and np.all(~level("pwr_out", asleep))
                and np.all(level("clamp_out", asleep)) and np.all(~level("ready_out", asleep))):
            failures.append(f"{where}: outputs not SLEEP high, PWR, FASTC and FAST low, CLAMP high, READY low")
        if np.max(np.abs(value("out", asleep))) > OUT_TOL * abs(fs_on):
            failures.append(f"{where}: output difference above 1% FS")
    return failures


def read_params(path):
    """RELEASE_EDGE and READY_EDGE from build/seq/seq_params.txt."""
    try:
        fields = dict(item.split("=") for item in Path(path).read_text().split())
        return int(fields["RELEASE_EDGE"]), int(fields["READY_EDGE"])
    except (OSError, ValueError, KeyError) as err:
        raise MeasurementError(f"{path}: no RELEASE_EDGE and READY_EDGE ({err})") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path.cwd()
    osdi = root / "build" / "model" / "stailgm_model.osdi"
    vvp = root / "build" / "seq" / "stailgm_wake_cosim.vvp"
    try:
        for needed in (folder / "header.spice", folder / "cells.spice", osdi, vvp):
            if not needed.exists():
                raise MeasurementError(f"{needed} is missing")
        vlogic = float(os.environ.get("SIGNOFF_VDD_LOGIC", "nan"))
        if not np.isfinite(vlogic) or vlogic <= 0:
            raise MeasurementError("SIGNOFF_VDD_LOGIC is not set")
        release_edge, ready_edge = read_params(root / "build" / "seq" / "seq_params.txt")
        (folder / ".spiceinit").write_text("set ng_nomodcheck\nset ngbehavior=hsa\nset num_threads=1\n")
        wake = dict(model.wake_law(folder, root), vlogic_th=vlogic / 2)
        card = model.characterise(folder, root, wake)
        (folder / "model_card.spice").write_text(card)
        model.run_deck("model_grid", folder, root, {"DIR": folder, "ROOT": root, "OSDI": osdi})
        grid = read_wrdata(folder / "model_grid.txt", ("x", "y", "out"))
        fs_on = grid_error(grid["x"], grid["y"], grid["out"])["fs"]
        # ngspice lower-cases a .model's sim_args, so the compiled RTL goes beside the deck under a plain name
        vvp_local = folder / "stailgm_wake_cosim.vvp"
        shutil.copyfile(vvp, vvp_local)
        model.run_deck("seq_bench", folder, root, {
            "DIR": folder, "ROOT": root, "OSDI": osdi, "VVP": vvp_local.name, "VTH": f"{vlogic / 2:.4f}",
            "VLOGIC": f"{vlogic:.4f}", "EN_PWL": en_pwl(WAKES, vlogic), "TSTOP": f"{STOP * 1e9:.0f}n"})
        data = read_wrdata(folder / "seq_bench.txt", COLUMNS)
        failures = check_run(data, vlogic, fs_on, release_edge, ready_edge)
    except MeasurementError as err:
        print(f"stailgm_meas.seqbench: error: {err}", file=sys.stderr)
        return 1
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
