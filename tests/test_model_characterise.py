# Model characterisation on a synthetic block of known law: every card parameter, the drains' operating point
# handed to the ELTP deck, the law's residual guard, and block records that are missing or garbled.
import numpy as np
import pytest

from stailgm_meas import model
from stailgm_meas.measure import MeasurementError, write_wrdata

Y = model.STEER_KNOTS
X = 0.978 * np.linspace(-0.2, 0.2, 17)   # X at the core: the pin-level sweep less the 1 kOhm sources' drop
RIN = 88.9e3
# Steering block at X = +FS: each of the six tails' knots (all different, so a swap shows) and the drains
TAIL_KNOTS = {"ita1": 11.8e-6 - 47e-6 * Y, "ita2": 11.7e-6 - 46e-6 * Y, "ita3": 11.6e-6 - 45e-6 * Y,
              "itb1": 11.9e-6 + 48e-6 * Y, "itb2": 11.5e-6 + 44e-6 * Y, "itb3": 11.4e-6 + 43e-6 * Y}
COMMON = 32.5e-6 + 2e-6 * (Y / 0.2) ** 2    # drains' common current: 34.5 uA at Y = +FS, 32.5 uA at Y = 0
DIFFERENCE = 16.5e-6 * Y / 0.2              # I(DP) - I(DN): 16.5 uA at full scale
# Mirror: a line within the drains' range 26.25..42.75 uA (34.5 -+ 8.25 uA at Y = +-FS), bent outside it
MIRROR_GAIN, MIRROR_OFFSET = 1.0029, -4.3e-8
LOW, HIGH = 26.25e-6, 42.75e-6
# ELTP block: each cell's law (rows g1, g3, g5; columns it^0.5 .. it^3), a tail per VG level, and the
# split between a cell's three pair tails (their mean is the cell's tail; no one pair's tail is)
LAW_A = [[4e-3, 8.0, 0, 0, 0, 0], [-0.12, 70.0, 0, 0, 0, 0], [0.6, 0, 0, 0, 0, 0]]
LAW_B = [[3e-3, 12.0, 0, 0, 0, 0], [-0.2, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0]]
LEVEL_TAILS = (0.3e-6, 1.05e-6, 3.2e-6, 8.9e-6, 20.5e-6, 39e-6, 57e-6, 65e-6, 74e-6)
PAIR_SPLIT = (1.3, 0.9, 0.8)
DECK_FLAGS = (("a", 1), ("b", 0))  # eltp.sp: cell_a = 1 runs cell A, 0 cell B


def steer_data():
    columns = {"y": Y, **TAIL_KNOTS}
    columns["idp"] = COMMON + DIFFERENCE / 2
    columns["idn"] = COMMON - DIFFERENCE / 2
    return columns


def mirror_data():
    iin = np.linspace(0.3e-6, 155e-6, 91)
    bend = 2e3 * (np.maximum(iin - HIGH, 0) ** 2 + np.maximum(LOW - iin, 0) ** 2)
    return {"iin": iin, "iout": MIRROR_GAIN * iin + MIRROR_OFFSET + bend}


def eltp_data(cell, tail, extra=None):
    """One level: the cell's three pair tails at PAIR_SPLIT of tail, the other cell off; F into the drains
    with cell B's sign reversed (its XP-side devices on DP); extra (x -> A) added to I(DN) - I(DP)."""
    law, pairs = (LAW_A, ("ita1", "ita2", "ita3")) if cell == "a" else (LAW_B, ("itb1", "itb2", "itb3"))
    sign = 1 if cell == "a" else -1
    difference = sign * model.cell_current(law, tail, X) + (extra(X) if extra else 0)
    columns = {"x": X, "ixp": X / RIN + 1e-9}
    columns["idp"] = 1.5 * tail - difference / 2
    columns["idn"] = 1.5 * tail + difference / 2
    for name in model.TAILS:
        columns[name] = np.full_like(X, 1e-12)
    for name, share in zip(pairs, PAIR_SPLIT):
        columns[name] = np.full_like(X, share * tail)
    return columns


class FakeDecks:
    """Stands in for run_deck: writes each block's records as its deck would, and keeps the keys it got."""

    def __init__(self, spoil=None):
        self.spoil = spoil or (lambda name, columns: columns)
        self.keys = {}

    def __call__(self, name, folder, root, substitutions):
        self.keys[name] = dict(substitutions)
        if name == "steer":
            write_wrdata(folder / "steer.txt", self.spoil("steer", steer_data()))
        elif name == "mirror":
            write_wrdata(folder / "mirror.txt", self.spoil("mirror", mirror_data()))
        elif name == "eltp":
            for cell, flag in DECK_FLAGS:
                for vg, tail in zip(model.VG_LEVELS, LEVEL_TAILS):
                    columns = self.spoil(f"eltp_{flag}_{vg:g}", eltp_data(cell, tail))
                    if columns is not None:
                        write_wrdata(folder / f"eltp_{flag}_{vg:g}.txt", columns)
        else:
            raise AssertionError(f"unexpected deck {name}")


def card_values(card):
    lines = card.splitlines()
    assert lines[0] == ".model stailgm_card stailgm_model"
    return {name[2:]: float(value) for name, value in (line.split("=") for line in lines[1:])}


def characterise(tmp_path, monkeypatch, spoil=None):
    decks = FakeDecks(spoil)
    monkeypatch.setattr(model, "run_deck", decks)
    return card_values(model.characterise(tmp_path, tmp_path)), decks.keys


def gains(law, tail):
    return [sum(c * tail ** p for c, p in zip(row, model.TAIL_POWERS)) for row in law]


def card_law(values, cell):
    return [[values[f"{cell}{k}_{j}"] for j in range(1, len(model.TAIL_POWERS) + 1)] for k in model.X_POWERS]


def test_known_block_gives_every_parameter(tmp_path, monkeypatch):
    values, _ = characterise(tmp_path, monkeypatch)
    assert len(values) == 3 + 6 * Y.size + 2 * 18
    assert values["rin"] == pytest.approx(RIN, rel=1e-6)
    # the mirror's line over the drains' range only: over 5..90 uA the bend reads 4% more gain
    assert values["mgain"] == pytest.approx(MIRROR_GAIN, rel=1e-7)
    assert values["mout0"] == pytest.approx(MIRROR_OFFSET, rel=1e-4)
    for name, knots in TAIL_KNOTS.items():
        assert [values[f"{name[1:]}_{k}"] for k in range(Y.size)] == pytest.approx(knots, rel=1e-8)
    # each cell's g1 x, g3 x^3, g5 x^5 at the sweep's end, at tails across the macro's range, against its
    # own law (A and B differ), to 1 ppm of the cell's current there
    top = X[-1]
    for cell, law in (("a", LAW_A), ("b", LAW_B)):
        for tail in (2e-6, 16e-6, 33e-6):
            fitted, known = gains(card_law(values, cell), tail), gains(law, tail)
            terms = [g * top ** p for g, p in zip(fitted, model.X_POWERS)]
            expected = [g * top ** p for g, p in zip(known, model.X_POWERS)]
            assert terms == pytest.approx(expected, rel=1e-6, abs=1e-6 * abs(sum(expected)))


def test_eltp_deck_gets_the_macros_drain_current_at_full_scale(tmp_path, monkeypatch):
    # half of I(DP) + I(DN) at X = Y = +200 mV: 34.5 uA, not the 32.5 uA at Y = 0 nor the unhalved 69 uA
    _, keys = characterise(tmp_path, monkeypatch)
    assert float(keys["eltp"]["ICM"]) == pytest.approx(34.5e-6, rel=1e-6)
    assert keys["eltp"]["VG_LEVELS"] == " ".join(f"{v:g}" for v in model.VG_LEVELS)


def test_drain_point_in_either_drain_order():
    # the drains' range and full scale do not depend on which drain carries the larger current
    steer = steer_data()
    swapped = dict(steer, idp=steer["idn"], idn=steer["idp"])
    for data in (steer, swapped):
        drains = model.drain_point(data)
        assert drains["common"] == pytest.approx(34.5e-6, rel=1e-12)
        assert drains["full_scale"] == pytest.approx(16.5e-6, rel=1e-12)
        assert drains["low"] == pytest.approx(LOW, rel=1e-12)
        assert drains["high"] == pytest.approx(HIGH, rel=1e-12)


def test_mirror_line_is_fitted_over_the_range_given():
    mirror = mirror_data()
    assert model.mirror_law(mirror, LOW, HIGH) == pytest.approx((MIRROR_GAIN, MIRROR_OFFSET), rel=1e-6)
    wide_gain, _ = model.mirror_law(mirror, 5e-6, 90e-6)
    assert wide_gain > 1.03 * MIRROR_GAIN
    with pytest.raises(MeasurementError, match="points with the input"):
        model.mirror_law(mirror, 30e-6, 31e-6)
    with pytest.raises(MeasurementError, match="not within the sweep"):
        model.mirror_law(mirror, LOW, 200e-6)


def test_cell_levels_take_all_three_pair_tails_and_cell_bs_sign():
    records = {cell: [eltp_data(cell, 20e-6)] for cell, _ in DECK_FLAGS}
    for cell, law in (("a", LAW_A), ("b", LAW_B)):
        ((tail, x, current),) = model.cell_levels(records, cell)
        assert tail == pytest.approx(20e-6, rel=1e-12)  # 26, 18 and 16 uA in the pairs
        assert current == pytest.approx(model.cell_current(law, 20e-6, X), rel=1e-12)
        assert current[-1] > 0


def orthogonal_bend(peak):
    """An odd x^7 term with its part along x, x^3, x^5 taken out, peak A at its largest: the per-level fit
    does not see it, so the law's residual at that level is exactly peak."""
    basis = np.column_stack([X ** p for p in model.X_POWERS])
    bend = X ** 7 - basis @ np.linalg.lstsq(basis, X ** 7, rcond=None)[0]
    bend *= peak / np.max(np.abs(bend))
    return lambda x: np.interp(x, X, bend)


@pytest.mark.parametrize("share, failing", [(0.0045, False), (0.0055, True)])
def test_law_residual_guard_at_its_share_of_full_scale(tmp_path, monkeypatch, share, failing):
    # one level of cell B (39 uA) off its law by share of the 16.5 uA full scale; guard at 0.5%
    bent = f"eltp_0_{model.VG_LEVELS[5]:g}"
    def spoil(name, columns):
        return eltp_data("b", LEVEL_TAILS[5], extra=orthogonal_bend(share * 16.5e-6)) if name == bent else columns
    if failing:
        with pytest.raises(MeasurementError, match="law off by 0.55% of full scale at 39 uA"):
            characterise(tmp_path, monkeypatch, spoil)
    else:
        characterise(tmp_path, monkeypatch, spoil)


def drop_column(column):
    return lambda columns: {name: value for name, value in columns.items() if name != column}


def scaled(column, factor):
    return lambda columns: dict(columns, **{column: columns[column] * factor})


@pytest.mark.parametrize("target, change, message", [
    ("steer", drop_column("idn"), "column 'idn' found 0 times"),
    ("steer", lambda c: dict(c, idp=c["idn"]), "the core is not running"),
    ("steer", scaled("itb3", 0.0), "a tail carries under 1 uA"),
    ("steer", drop_column("ita3"), "column 'ita3' found 0 times"),
    ("mirror", scaled("iin", 0.2), "not within the sweep"),
    ("mirror", scaled("iout", 1e-3), "the bias is not running"),
    ("eltp_0_0.6", lambda c: None, "cannot read"),
    ("eltp_1_0.5", drop_column("ixp"), "column 'ixp' found 0 times"),
    ("eltp_0_0.7", scaled("itb1", 0.0), "law off"),
    ("eltp_1_0.6", drop_column("ita3"), "column 'ita3' found 0 times"),
])
def test_missing_or_garbled_records_fail(tmp_path, monkeypatch, target, change, message):
    with pytest.raises(MeasurementError, match=message):
        characterise(tmp_path, monkeypatch, lambda name, columns: change(columns) if name == target else columns)


def test_unreadable_number_fails(tmp_path, monkeypatch):
    decks = FakeDecks()
    def garble(name, folder, root, substitutions):
        decks(name, folder, root, substitutions)
        if name == "mirror":
            text = (folder / "mirror.txt").read_text().splitlines()
            text[5] = text[5].replace("e-", "x-", 1)
            (folder / "mirror.txt").write_text("\n".join(text) + "\n")
    monkeypatch.setattr(model, "run_deck", garble)
    with pytest.raises(MeasurementError, match="mirror.txt:6: .* is not a number"):
        model.characterise(tmp_path, tmp_path)
