# Model bench: the block-law fits with known answers, the card, and inputs that must fail.
import numpy as np
import pytest

from stailgm_meas import model
from stailgm_meas.measure import MeasurementError, write_wrdata

Y = np.linspace(-0.2, 0.2, 17)
X = np.linspace(-0.2, 0.2, 17)


def test_fit_powers_recovers_an_odd_polynomial():
    coefficients, residual = model.fit_powers(X, 2e-4 * X - 3e-3 * X ** 3, (1, 3, 5))
    assert coefficients == pytest.approx([2e-4, -3e-3, 0], abs=1e-12)
    assert residual < 1e-15


@pytest.mark.parametrize("x, y, message", [
    (np.ones(5), np.arange(5.0), "rank"),
    (np.arange(2.0), np.arange(2.0), "2 points"),
    (np.arange(5.0), np.array([0, 1, np.nan, 3, 4]), "non-finite"),
    (np.arange(5.0), np.arange(4.0), "shapes"),
])
def test_fit_powers_refuses_bad_input(x, y, message):
    with pytest.raises(MeasurementError, match=message):
        model.fit_powers(x, y, (0, 1, 2))


def test_fit_line_slope_and_intercept_not_swapped():
    slope, intercept = model.fit_line(np.array([10e-6, 50e-6, 90e-6]), np.array([11e-6, 51.4e-6, 91.8e-6]))
    assert slope == pytest.approx(1.01)
    assert intercept == pytest.approx(0.9e-6)


def test_level_at_interpolates_either_order_and_refuses_outside():
    current, level = np.array([10e-6, 30e-6, 50e-6]), np.array([1.10, 1.16, 1.20])
    assert model.level_at(current, level, 40e-6) == pytest.approx(1.18)
    assert model.level_at(current[::-1], level[::-1], 40e-6) == pytest.approx(1.18)
    with pytest.raises(MeasurementError, match="outside"):
        model.level_at(current, level, 60e-6)


def test_steer_table_keeps_each_tail_at_the_knots():
    tails = {"ta1": 17e-6 - 75e-6 * Y, "tb1": np.maximum(31.5e-6 - (17e-6 + 145e-6 * Y), 0.0)}
    table = model.steer_table(Y, tails)
    assert table["ta1"][0] == pytest.approx(32e-6) and table["ta1"][-1] == pytest.approx(2e-6)
    assert table["tb1"][-1] == 0.0 and table["tb1"][0] == pytest.approx(43.5e-6)


def test_steer_table_refuses_another_sweep_or_a_dead_tail():
    with pytest.raises(MeasurementError, match="knots"):
        model.steer_table(np.linspace(-0.2, 0.2, 9), {"ta1": np.ones(9) * 1e-5})
    with pytest.raises(MeasurementError, match="knots"):
        model.steer_table(Y[::-1], {"ta1": np.ones(17) * 1e-5})
    with pytest.raises(MeasurementError, match="no current"):
        model.steer_table(Y, {"ta1": np.zeros_like(Y)})
    with pytest.raises(MeasurementError, match="finite points"):
        model.steer_table(Y, {"ta1": np.full_like(Y, np.nan)})


FULL_SCALE = 40e-6  # the macro's full-scale drain current, the scale of the law's residual


def synthetic_cell(scale=1.0):
    """Levels of a cell with g1 = 5e-2 sqrt(it) and g3 = -2 sqrt(it) (square-law pair), tails 1..100 uA."""
    law = [[5e-2 * scale, 0, 0, 0, 0, 0], [-2.0 * scale, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0]]
    tails = [1e-6, 3e-6, 9e-6, 20e-6, 40e-6, 67e-6, 100e-6]
    return law, [(tail, X, model.cell_current(law, tail, X)) for tail in tails]


def test_cell_law_recovers_a_known_law_and_its_scale():
    law, levels = synthetic_cell()
    fitted = model.cell_law(levels, FULL_SCALE)
    assert fitted[0][0] == pytest.approx(5e-2, rel=1e-6)
    assert fitted[1][0] == pytest.approx(-2.0, rel=1e-6)
    doubled = model.cell_law(synthetic_cell(scale=2.0)[1], FULL_SCALE)
    assert doubled[0][0] == pytest.approx(2 * fitted[0][0], rel=1e-6)
    assert model.cell_current(fitted, 40e-6, 0.2) == pytest.approx(model.cell_current(law, 40e-6, 0.2), rel=1e-9)


def test_cell_law_refuses_too_few_or_repeated_levels():
    _, levels = synthetic_cell()
    with pytest.raises(MeasurementError, match="tail levels"):
        model.cell_law(levels[:3], FULL_SCALE)
    with pytest.raises(MeasurementError, match="same tail current"):
        model.cell_law(levels[:5] + [levels[4], levels[4]], FULL_SCALE)
    for full_scale in (0.0, -FULL_SCALE, np.nan):
        with pytest.raises(MeasurementError, match="no scale"):
            model.cell_law(levels, full_scale)


def test_cell_law_leaves_out_levels_under_min_tail():
    # a weak level off the law by half counts against the law from MIN_TAIL up, not under it
    law, levels = synthetic_cell()
    under, over = 0.8 * model.MIN_TAIL, 1.2 * model.MIN_TAIL
    fitted = model.cell_law([(under, X, 1.5 * model.cell_current(law, under, X))] + levels, FULL_SCALE)
    assert fitted[0][0] == pytest.approx(5e-2, rel=1e-6)
    assert fitted[1][0] == pytest.approx(-2.0, rel=1e-6)
    with pytest.raises(MeasurementError, match="law off"):
        model.cell_law([(over, X, 1.5 * model.cell_current(law, over, X))] + levels, FULL_SCALE)


def test_cell_law_fails_where_the_law_cannot_hold():
    _, levels = synthetic_cell()
    tail, x, current = levels[3]
    levels[3] = (tail, x, current * 1.5)  # one level off its neighbours by half
    with pytest.raises(MeasurementError, match="law off"):
        model.cell_law(levels, FULL_SCALE)


def test_model_card_names_every_parameter():
    law, _ = synthetic_cell()
    steer = {name: [1e-6 * k for k in range(17)] for name in ("ta1", "ta2", "ta3", "tb1", "tb2", "tb3")}
    card = model.model_card(88e3, steer, law, law, 1.008, -1.3e-7, {"tau_fast": 9e-9})
    assert card.startswith(".model stailgm_card stailgm_model\n")
    names = [line.split("=")[0][2:] for line in card.splitlines()[1:]]
    assert len(names) == 3 + 1 + 6 * 17 + 2 * 18 and len(set(names)) == len(names)
    assert "+ rin=8.800000000e+04" in card and "+ tb3_16=1.600000000e-05" in card and "+ b5_6=" in card
    assert "+ ta3_0=0.000000000e+00" in card
    assert "+ tau_fast=9.000000000e-09" in card


def test_run_deck_refuses_an_unfilled_key_and_a_missing_deck(tmp_path):
    decks = tmp_path / "model" / "decks"
    decks.mkdir(parents=True)
    (decks / "probe.sp").write_text("probe\n.param vdrain=@VDRAIN@\n.end\n")
    with pytest.raises(MeasurementError, match="unfilled key"):
        model.run_deck("probe", tmp_path, tmp_path, {})
    with pytest.raises(MeasurementError, match="cannot read"):
        model.run_deck("absent", tmp_path, tmp_path, {})
    (decks / "uses_part.sp").write_text("probe\n.include @ROOT@/model/decks/missing.spice\n.end\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        model.run_deck("uses_part", tmp_path, tmp_path, {})
    (decks / "part.spice").write_text(".param vtail=@VTAIL@\n")
    (decks / "uses_part.sp").write_text("probe\n.include @ROOT@/model/decks/part.spice\n.end\n")
    with pytest.raises(MeasurementError, match="unfilled key in: .param vtail=@VTAIL@"):
        model.run_deck("uses_part", tmp_path, tmp_path, {"ROOT": tmp_path})


def test_main_fails_without_its_inputs(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    assert model.main() == 1
    assert "header.spice is missing" in capsys.readouterr().err


def test_main_prints_the_model_against_the_transistors(tmp_path, monkeypatch, capsys):
    # a model grid of K X Y with 0.1 uA at X = Y = 0 and 10.5 uA at full scale, the transistors at 10.0 uA:
    # fs_error +5%, grid error 0.1 / 10.5 = 0.952% FS
    from stailgm_meas.measure import write_wrdata
    for path in ("run/header.spice", "run/cells.spice", "build/model/stailgm_model.osdi",
                 "build/extracted/sky130_fd_sc_hd__inv_2.spice"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("*\n")
    (tmp_path / "build/seq").mkdir(parents=True)
    (tmp_path / "build/seq/cells.txt").write_text("sky130_fd_sc_hd__inv_2\n")
    (tmp_path / "build/extracted/wake_gate_cells.txt").write_text("sky130_fd_sc_hd__inv_2\n")
    levels = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    x, y = (grid.ravel() for grid in np.meshgrid(levels, levels, indexing="ij"))
    out = 10.5e-6 / 0.04 * x * y + np.where((x == 0) & (y == 0), 0.1e-6, 0.0)

    def decks(name, folder, root, substitutions):
        if name == "model_grid":
            write_wrdata(folder / "model_grid.txt", {"x": x, "y": y, "out": out})
        elif name == "macro_fs":
            write_wrdata(folder / "macro_fs.txt", {"fs_tran": np.array([10.0e-6])})
        else:
            raise AssertionError(f"unexpected deck {name}")
    monkeypatch.setattr(model, "characterise", lambda folder, root: ".model stailgm_card stailgm_model\n")
    monkeypatch.setattr(model, "run_deck", decks)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.chdir(tmp_path)
    assert model.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fs_error_pct"]) == pytest.approx(5.0, rel=1e-5)
    assert float(figures["error_pct_fs"]) == pytest.approx(0.1 / 10.5 * 100, rel=1e-5)
    assert float(figures["fs_model_ua"]) == pytest.approx(10.5, rel=1e-5)
    assert float(figures["fs_tran_ua"]) == pytest.approx(10.0, rel=1e-5)


def test_settle_tau_of_a_first_order_wake():
    # the bias wakes at 50.25 ns (50% of a 0.5 ns edge) and rises with a 20 ns time constant
    t = np.linspace(0, 2e-6, 20001)
    wake = np.clip((t - 50e-9) / 0.5e-9, 0, 1) * 1.8
    current = 40e-6 * (1 - np.exp(-np.maximum(t - 50.25e-9, 0) / 20e-9))
    assert model.settle_tau(t, wake, current, 40e-6) == pytest.approx(20e-9, rel=1e-3)
    assert model.settle_tau(t, wake, 40e-6 * (1 - np.exp(-np.maximum(t - 50.25e-9, 0) / 40e-9)),
                            40e-6) == pytest.approx(40e-9, rel=1e-3)
    with pytest.raises(MeasurementError, match="already settled"):
        model.settle_tau(t, wake, np.full_like(t, 40e-6), 40e-6)


def test_cell_law_leaves_out_levels_under_min_tail():
    # a level at 0.3 uA off its law by half (weak inversion) is not the law's: it must not move the fit
    law, levels = synthetic_cell()
    tail = 0.3e-6
    weak = (tail, X, 1.5 * model.cell_current(law, tail, X))
    fitted = model.cell_law(levels + [weak], FULL_SCALE)
    assert fitted[0][0] == pytest.approx(5e-2, rel=1e-6) and fitted[1][0] == pytest.approx(-2.0, rel=1e-6)
    with pytest.raises(MeasurementError, match="law off"):
        model.cell_law(levels + [weak], FULL_SCALE, min_tail=0.2e-6)


def test_cell_law_counts_a_level_at_min_tail():
    # six levels, the lowest at exactly MIN_TAIL: all six count, so MIN_LEVELS is met
    law, _ = synthetic_cell()
    tails = [model.MIN_TAIL, 3e-6, 9e-6, 20e-6, 40e-6, 100e-6]
    assert len(tails) == model.MIN_LEVELS
    fitted = model.cell_law([(tail, X, model.cell_current(law, tail, X)) for tail in tails], FULL_SCALE)
    assert fitted[0][0] == pytest.approx(5e-2, rel=1e-6)


def test_main_prints_the_model_against_the_transistors(tmp_path, monkeypatch, capsys):
    # the model's grid: k X Y with one point 2 nA off (0.96 of it stays: 0.96 * 2e-9 / 8e-7 = 0.24% FS);
    # the transistor macro's full scale 2% under the model's: fs_error +2%, the model over the transistors
    gain, error = 2e-5, 2e-9
    levels = (-0.2, -0.1, 0.0, 0.1, 0.2)
    x, y = (v.ravel() for v in np.meshgrid(levels, levels, indexing="ij"))
    out = gain * x * y + np.where((x == 0.1) & (y == -0.2), error, 0.0)
    fs_model = gain * 0.04
    fs_tran = fs_model / 1.02
    folder = tmp_path / "run"
    folder.mkdir()
    for needed in (folder / "header.spice", folder / "cells.spice", tmp_path / "build/model/stailgm_model.osdi",
                   tmp_path / "build/seq/cells.txt", tmp_path / "build/extracted/wake_gate_cells.txt",
                   tmp_path / "build/extracted/cell_a.spice"):
        needed.parent.mkdir(parents=True, exist_ok=True)
        needed.write_text("cell_a\n" if needed.name.endswith("cells.txt") else "* stand-in\n")
    def decks(name, where, root, substitutions):
        if name == "model_grid":
            write_wrdata(where / "model_grid.txt", {"x": x, "y": y, "out": out})
        elif name == "macro_fs":
            write_wrdata(where / "macro_fs.txt", {"fs_tran": [fs_tran]})
        else:
            raise AssertionError(f"unexpected deck {name}")
    monkeypatch.setattr(model, "characterise", lambda where, root, wake=None: ".model stailgm_card stailgm_model\n")
    monkeypatch.setattr(model, "run_deck", decks)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.chdir(tmp_path)
    assert model.main() == 0
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert list(figures) == ["fs_error_pct", "error_pct_fs", "fs_model_ua", "fs_tran_ua"]
    assert figures["fs_error_pct"] == pytest.approx(2.0, rel=1e-5)
    assert figures["error_pct_fs"] == pytest.approx(0.96 * error / fs_model * 100, rel=1e-5)
    assert figures["error_pct_fs"] == pytest.approx(0.24, rel=1e-5)
    assert figures["fs_model_ua"] == pytest.approx(0.8, rel=1e-5)
    assert figures["fs_tran_ua"] == pytest.approx(0.8 / 1.02, rel=1e-5)


def test_fast_level_is_the_end_over_the_on_current():
    # the fast paths hold 92.4% of the on-state current: the share, not its complement or its inverse
    current = np.concatenate([np.zeros(10), np.full(90, 0.924 * 40e-6)])
    assert model.fast_level(current, 40e-6) == pytest.approx(0.924, rel=1e-9)
    assert model.fast_level(np.full(5, 1.08 * 20e-6), 20e-6) == pytest.approx(1.08, rel=1e-9)
    with pytest.raises(MeasurementError, match="hold 20.0%"):
        model.fast_level(np.full(5, 8e-6), 40e-6)
    with pytest.raises(MeasurementError, match="no current"):
        model.fast_level(np.array([]), 40e-6)
    with pytest.raises(MeasurementError, match="no current"):
        model.fast_level(np.array([1e-6, np.nan]), 40e-6)


def test_fit_powers_keeps_its_rank_on_tail_currents():
    # six powers of the tails at ss cold (0.7..28 uA, eight levels): the raw basis loses a rank there; a known
    # law must come back whole
    tails = np.geomspace(0.7e-6, 28e-6, 8)
    known = np.array([0.1, 0, 0, 0, -3e4, 1e9])
    y = sum(c * tails ** p for c, p in zip(known, model.TAIL_POWERS))
    fitted, residual = model.fit_powers(tails, y, model.TAIL_POWERS)
    assert fitted[0] == pytest.approx(0.1, rel=1e-6) and fitted[5] == pytest.approx(1e9, rel=1e-6)
    assert fitted[4] == pytest.approx(-3e4, rel=1e-6)
    assert residual < 1e-9 * np.max(np.abs(y))
    with pytest.raises(MeasurementError, match="every x is zero"):
        model.fit_powers(np.zeros(8), y, model.TAIL_POWERS)
