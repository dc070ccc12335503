# Row steer_law: the small-X slope of the product at each Y level against a line in Y, terms of known effect.
import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.measure import MeasurementError, steer_law, write_wrdata
from stailgm_meas.post import main

LEVELS = np.array(config.PLANE_Y_LEVELS)
XS = np.linspace(-0.05, 0.05, 21)  # every 5 mV, as the bench reads
XP, YP = (v.ravel() for v in np.meshgrid(XS, LEVELS, indexing="ij"))
K = 1.9e-4  # A/V^2, about the macro's
# the best line through Y^3 over the 17 levels is 0.026875 Y; |Y^3 - 0.026875 Y| is largest at 0.2 V: 2.625e-3
Y3_RESIDUAL = 0.2 ** 3 - 0.026875 * 0.2


def test_span_and_points_are_the_benchs():
    assert config.STEER_X_SPAN == 0.05 and XS.size >= config.STEER_MIN_X_POINTS
    assert Y3_RESIDUAL == pytest.approx(2.625e-3, rel=1e-12)


def test_pure_product_reads_zero():
    result = steer_law(XP, YP, K * XP * YP)
    assert result["steer_law_pct"] == pytest.approx(0, abs=1e-9)
    assert result["slope_top"] == pytest.approx(0.2 * K, rel=1e-12)


@pytest.mark.parametrize("e", [-3 * K, 3 * K])
def test_y3_term_reads_its_closed_form(e):
    # slope k Y + e Y^3 at each level: 3 x 2.625e-3 over 0.176 (e = -3 k, compressive) or 0.224 (+3 k)
    result = steer_law(XP, YP, K * XP * YP + e * XP * YP ** 3)
    top = 0.2 * K + 0.008 * e
    assert result["slope_top"] == pytest.approx(top, rel=1e-9)
    assert result["steer_law_pct"] == pytest.approx(abs(e) * Y3_RESIDUAL / top * 100, rel=1e-9)
    assert result["steer_law_pct"] == pytest.approx({-3 * K: 4.474432, 3 * K: 3.515625}[e], rel=1e-4)


def test_x_bend_and_offsets_do_not_move_it():
    # an X^3 bend is the same at every level, and an offset or a Y term has no X slope
    out = K * XP * YP + 0.01 * XP ** 3 + 2e-6 * YP + 1e-6
    assert steer_law(XP, YP, out)["steer_law_pct"] == pytest.approx(0, abs=1e-7)


def test_feedthrough_moves_only_the_scale():
    # X feedthrough a adds to every slope: the law's shape stays, against 0.2 k + 0.008 e + a at the top
    e, a = -3 * K, 4e-6
    result = steer_law(XP, YP, K * XP * YP + e * XP * YP ** 3 + a * XP)
    assert result["steer_law_pct"] == pytest.approx(abs(e) * Y3_RESIDUAL / (0.2 * K + 0.008 * e + a) * 100,
                                                    rel=1e-9)


def test_only_the_small_x_slope_counts():
    # a bend that grows as X^2 Y: slope about X = 0 unchanged over a symmetric sweep, so zero here
    out = K * XP * YP + 2.0 * XP ** 2 * YP
    assert steer_law(XP, YP, out)["steer_law_pct"] == pytest.approx(0, abs=1e-7)


@pytest.mark.parametrize("order", ["first", "second"])
def test_worst_of_two_bent_levels_in_either_order(order):
    # two levels' slopes moved by unequal amounts of opposite sign; the larger deviation is the figure
    levels = (-0.1, 0.125) if order == "first" else (0.125, -0.1)
    shifts = {levels[0]: -3e-7, levels[1]: +1.2e-6}
    out = K * XP * YP
    for level, shift in shifts.items():
        at = np.abs(YP - level) < 1e-9
        out[at] += shift / 0.05 * XP[at]  # a slope change of shift / 50 mV
    result = steer_law(XP, YP, out)
    slopes = K * LEVELS + np.array([shifts.get(round(v, 4), 0) / 0.05 for v in LEVELS])
    fit = np.polyval(np.polyfit(LEVELS, slopes, 1), LEVELS)
    assert result["steer_law_pct"] == pytest.approx(np.max(np.abs(slopes - fit)) / slopes[-1] * 100, rel=1e-9)
    worst = np.argmax(np.abs(slopes - fit))
    assert LEVELS[worst] == pytest.approx(levels[1])


def test_short_or_thin_level_fails():
    keep = (np.abs(YP - 0.05) > 1e-9) | (XP < 0.039)
    with pytest.raises(MeasurementError, match="y = 50 mV: x spans -50..35 mV"):
        steer_law(XP[keep], YP[keep], (K * XP * YP)[keep])
    for n, ok in ((10, False), (11, True)):
        level = np.abs(YP + 0.1) < 1e-9
        x = np.concatenate([XP[~level], np.linspace(-0.05, 0.05, n)])
        y = np.concatenate([YP[~level], np.full(n, -0.1)])
        if ok:
            assert steer_law(x, y, K * x * y)["steer_law_pct"] == pytest.approx(0, abs=1e-9)
        else:
            with pytest.raises(MeasurementError, match="10 x points, need at least 11"):
                steer_law(x, y, K * x * y)


def test_missing_level_and_dead_top_fail():
    keep = np.abs(YP - 0.15) > 1e-9
    with pytest.raises(MeasurementError, match="y = 150 mV: level missing"):
        steer_law(XP[keep], YP[keep], (K * XP * YP)[keep])
    out = np.where(np.abs(YP - 0.2) < 1e-9, 0.0, K * XP * YP)
    with pytest.raises(MeasurementError, match="slope at the top Y level is zero"):
        steer_law(XP, YP, out)


def write_levels(folder, out):
    for j, level in enumerate(LEVELS):
        rows = np.nonzero(np.abs(YP - level) < 1e-9)[0][:: 1 if j % 2 == 0 else -1]
        write_wrdata(folder / f"steer_{j}.txt", {"t": np.arange(rows.size) * 2e-7, "x": XP[rows],
                                                 "y": YP[rows], "out": out[rows]})


def test_front_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    e = -3 * K
    write_levels(tmp_path, K * XP * YP + e * XP * YP ** 3)
    assert main(["steer"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["steer_law_pct", "slope_top"]
    assert float(figures["steer_law_pct"]) == pytest.approx(4.474432, rel=1e-5)
    assert float(figures["slope_top"]) == pytest.approx(0.2 * K + 0.008 * e, rel=1e-5)


def test_front_end_inverted_missing_and_garbled_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_levels(tmp_path, -K * XP * YP)
    assert main(["steer"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "inverted" in err
    write_levels(tmp_path, K * XP * YP)
    (tmp_path / "steer_16.txt").unlink()
    assert main(["steer"]) == 1
    assert "y = 200 mV: level missing" in capsys.readouterr().err
    write_levels(tmp_path, K * XP * YP)
    lines = (tmp_path / "steer_4.txt").read_text().splitlines()
    lines[3] = lines[3].replace("e-", "q-", 1)
    (tmp_path / "steer_4.txt").write_text("\n".join(lines) + "\n")
    assert main(["steer"]) == 1
    assert "steer_4.txt:4:" in capsys.readouterr().err
    for path in tmp_path.glob("steer_*.txt"):
        path.unlink()
    assert main(["steer"]) == 1
    assert "no steer_*.txt" in capsys.readouterr().err
