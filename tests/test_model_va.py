# The compiled Verilog-A model on a card of known law: six tails, each pair a third of its cell's F at its own
# tail, the drains cross-coupled, the mirror line, rin, the clip at a pair's tail, sleep and clamp.
import subprocess
from pathlib import Path

import numpy as np
import pytest

from stailgm_meas import model
from stailgm_meas.measure import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "stailgm_model.osdi"
KNOTS = model.STEER_KNOTS
# tails linear in Y (the knots' linear interpolation is then exact), each its own, so a swap shows
TAILS = {"ta1": (12e-6, -45e-6), "ta2": (11e-6, -40e-6), "ta3": (10e-6, -35e-6),
         "tb1": (12.5e-6, 47e-6), "tb2": (10.5e-6, 42e-6), "tb3": (9.5e-6, 37e-6)}
# cell laws of about the macro's size (F near 14 uA at 20 uA a pair): A square-law g1 and g3 in sqrt(it), B with
# it^1, it^1.5 and x^5 terms too
LAW_A = [[0.016, 0, 0, 0, 0], [-0.02, 0, 0, 0, 0], [0, 0, 0, 0, 0]]
LAW_B = [[0.015, 0.67, 0, 0, 0], [-0.02, 0, 200.0, 0, 0], [0.1, 0, 0, 0, 0]]
RIN, MGAIN, MOUT0 = 91e3, 1.02, 3e-8
X_POINTS = (-0.2, -0.1, 0.05, 0.2)
Y_POINTS = (-0.2, -0.075, 0.0, 0.125, 0.2)


def card(tails=TAILS):
    steer = {name: [base + slope * y for y in KNOTS] for name, (base, slope) in tails.items()}
    return model.model_card(RIN, steer, LAW_A, LAW_B, MGAIN, MOUT0)


def expected_out(x, y, tails=TAILS):
    """I(OUTP) - I(OUTN): each pair F/3 of its cell at its tail, clipped to its tail; A's XP side on DN."""
    difference = 0.0
    for name, (base, slope) in tails.items():
        tail = max(base + slope * y, 0.0)
        law, sign = (LAW_A, -1) if name.startswith("ta") else (LAW_B, 1)
        difference += sign * np.clip(model.cell_current(law, tail, x) / 3, -tail, tail)
    return MGAIN * difference


def run_model(tmp_path, card_text, sleep=0.0, clamp=0.0):
    """The compiled model with X and Y from sources, its outputs into 0 V meters; every X, Y point."""
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing (make model)")
    (tmp_path / "card.spice").write_text(card_text)
    deck = f"""stailgm model known-answer deck
.include card.spice
Vx xp 0 0
Vy yp 0 0
Vsleep sleep 0 {sleep}
Vclamp clamp 0 {clamp}
Vmp outp 0 0
Vmn outn 0 0
Nmodel xp 0 yp 0 outp outn sleep 0 clamp stailgm_card
* the outputs' difference is a small part of each: at the default 1e-3 the sweep stops up to 4% off it
.options reltol=1e-7
.control
pre_osdi {OSDI}
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vx -0.2 0.2 0.05 Vy -0.2 0.2 0.025
let x = v(xp)
let y = v(yp)
let out = i(vmp) - i(vmn)
let common = i(vmp) + i(vmn)
let ix = -i(vx)
wrdata va.txt x y out common ix
.endc
.end
"""
    (tmp_path / "va.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "va.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    errors = [line for line in (run.stdout + run.stderr).splitlines() if line.lstrip().lower().startswith("error")]
    assert run.returncode == 0 and not errors, errors or run.stderr[-2000:]
    data = read_wrdata(tmp_path / "va.txt", ("x", "y", "out", "common", "ix"))
    return {(round(x, 4), round(y, 4)): (out, common, ix)
            for x, y, out, common, ix in zip(data["x"], data["y"], data["out"], data["common"], data["ix"])}


def test_pairs_take_a_third_of_their_cells_law_at_their_own_tails(tmp_path):
    points = run_model(tmp_path, card())
    for x in X_POINTS:
        for y in Y_POINTS:
            out, common, ix = points[(x, y)]
            assert out == pytest.approx(expected_out(x, y), rel=1e-6, abs=1e-12), (x, y)
            # the drains' common current: every tail, halved a drain, through the mirror line
            tails = sum(max(base + slope * y, 0.0) for base, slope in TAILS.values())
            assert common == pytest.approx(MGAIN * tails + 2 * MOUT0, rel=1e-6)
            assert ix == pytest.approx(x / RIN, rel=1e-6, abs=1e-15)
    # at full scale cell B's pairs carry the product (half a cell's law a pair would read 1.5 times this)
    assert points[(0.2, 0.2)][0] > 8e-6


def test_each_tail_table_is_its_own_pairs(tmp_path):
    # ta3 and tb3 swapped in the card move the product; the model follows the card, not a fixed order
    swapped = dict(TAILS, ta3=TAILS["tb3"], tb3=TAILS["ta3"])
    points = run_model(tmp_path, card(swapped))
    out = points[(0.2, 0.125)][0]
    assert out == pytest.approx(expected_out(0.2, 0.125, swapped), rel=1e-6)
    assert abs(out - expected_out(0.2, 0.125)) > 0.05 * abs(out)


def test_a_pair_clips_at_its_tail(tmp_path):
    # tb2 steered to 0.1 uA at Y = -200 mV: its third of F at X = 200 mV (0.3 uA) clips to its tail
    tails = dict(TAILS, tb2=(4.7e-6, 23e-6))
    points = run_model(tmp_path, card(tails))
    base, slope = tails["tb2"]
    tail = base + slope * -0.2
    assert model.cell_current(LAW_B, tail, 0.2) / 3 > 2.5 * tail
    assert points[(0.2, -0.2)][0] == pytest.approx(expected_out(0.2, -0.2, tails), rel=1e-6)


@pytest.mark.parametrize("sleep, clamp", [(1.8, 0.0), (0.0, 1.8)])
def test_asleep_or_clamped_the_difference_is_gone(tmp_path, sleep, clamp):
    points = run_model(tmp_path, card(), sleep=sleep, clamp=clamp)
    awake = abs(expected_out(0.2, 0.2))
    for x in X_POINTS:
        assert abs(points[(x, 0.2)][0]) < 1e-6 * awake
