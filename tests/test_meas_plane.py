# Rows plane*: the product over the X-Y plane against k X Y + a X + b Y + c, with terms of known effect.
import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.measure import MeasurementError, plane_fit, write_wrdata
from stailgm_meas.post import main

LEVELS = np.array(config.PLANE_Y_LEVELS)
XS = np.linspace(-0.2, 0.2, 81)  # every 5 mV, as the bench reads
XP, YP = (v.ravel() for v in np.meshgrid(XS, LEVELS, indexing="ij"))
K = 4.3e-4  # A/V^2, about the macro's: 17.2 uA at X = Y = +200 mV
# Over the 17 levels 0.025 j, j = -8..8: sum j^4 / sum j^2 = 17544 / 408 = 43, so the best k X Y of X Y^3
# is X Y (43 * 0.025^2) = 0.026875 X Y, and the residual X (Y^3 - 0.026875 Y) is largest at |X| = |Y| = 0.2:
# 0.2 (0.008 - 0.005375) = 5.25e-4 per unit of the X Y^3 coefficient (|Y^3 - 0.026875 Y| is 1.69e-3 at 0.1 V).
XY3_RESIDUAL = 0.2 * (0.2 ** 3 - 0.025 ** 2 * 43 * 0.2)


def test_levels_are_the_benchs():
    assert LEVELS.size == 17 and LEVELS[0] == -0.2 and LEVELS[-1] == 0.2
    assert np.allclose(np.diff(LEVELS), 0.025, atol=1e-12) and 0.0 in LEVELS
    assert XY3_RESIDUAL == pytest.approx(5.25e-4, rel=1e-12)


def test_pure_product_reads_zero():
    result = plane_fit(XP, YP, K * XP * YP)
    assert result["plane_pct_fs"] == pytest.approx(0, abs=1e-9)
    assert result["gain_k"] == pytest.approx(K, rel=1e-12)
    assert result["fs"] == pytest.approx(K * 0.04, rel=1e-12)
    assert result["product_fs"] == pytest.approx(K * 0.04, rel=1e-12)
    assert result["y_law_pct"] == pytest.approx(0, abs=1e-9)


def test_offsets_and_feedthrough_are_fitted_out():
    out = K * XP * YP + 3e-6 * XP - 2e-6 * YP + 1.5e-6
    result = plane_fit(XP, YP, out)
    assert result["plane_pct_fs"] == pytest.approx(0, abs=1e-9)
    assert result["gain_k"] == pytest.approx(K, rel=1e-12)
    assert result["fs"] == pytest.approx(K * 0.04 + 0.6e-6 - 0.4e-6 + 1.5e-6, rel=1e-12)
    # the scale is the fitted product, which holds neither the offset nor the feedthrough
    assert result["product_fs"] == pytest.approx(K * 0.04, rel=1e-12)


def test_scale_is_the_product_not_the_offset():
    # a bow of 0.4 uA at the corners on a 17.2 uA product: the same figure with a 5 uA offset of either sign
    bow = 0.4e-6 * (XP / 0.2) ** 2 * (YP / 0.2)
    figures = [plane_fit(XP, YP, K * XP * YP + bow + c)["plane_pct_fs"] for c in (0, 5e-6, -5e-6)]
    assert figures[1] == pytest.approx(figures[0], rel=1e-9) and figures[2] == pytest.approx(figures[0], rel=1e-9)


@pytest.mark.parametrize("e", [-2.5 * K, 2.5 * K])
def test_xy3_term_reads_its_closed_form(e):
    # out = k X Y + e X Y^3: k' = k + 0.026875 e; residual |e| 5.25e-4 at the corners, over the fitted
    # product k' X_FS Y_FS = 0.04 k + 0.001075 e (3.518% for e = -2.5 k, 3.075% for +2.5 k)
    out = K * XP * YP + e * XP * YP ** 3
    result = plane_fit(XP, YP, out)
    fs = 0.04 * K + 0.0016 * e
    product = 0.04 * (K + 0.026875 * e)
    assert result["fs"] == pytest.approx(fs, rel=1e-12)
    assert result["product_fs"] == pytest.approx(product, rel=1e-9)
    assert result["gain_k"] == pytest.approx(K + 0.026875 * e, rel=1e-9)
    assert result["plane_pct_fs"] == pytest.approx(abs(e) * XY3_RESIDUAL / product * 100, rel=1e-9)
    # each level's X slope is k Y + e Y^3: the same shape about its line, against the slope at +200 mV
    assert result["y_law_pct"] == pytest.approx(abs(e) * XY3_RESIDUAL / 0.2 / (0.2 * K + 0.008 * e) * 100,
                                                rel=1e-9)
    assert result["plane_pct_fs"] == pytest.approx({-2.5 * K: 3.5175879, 2.5 * K: 3.0746706}[e], rel=1e-6)
    # each point's residual: e X (Y^3 - 0.026875 Y) over the product, signed; the worst is the figure
    residual = result["residual_pct"]
    assert residual == pytest.approx(e * XP * (YP ** 3 - 0.026875 * YP) / product * 100, abs=1e-9)
    assert np.max(np.abs(residual)) == pytest.approx(result["plane_pct_fs"], rel=1e-12)


def test_y_law_is_against_the_slope_at_plus_200_mv():
    # with X feedthrough a the X slope is k Y + e Y^3 + a: 0.2 k + 0.008 e + a at +200 mV, and a different
    # size at -200 mV; the plane's figure does not move (a X is in the fit), its full scale does
    e, a = -2.5 * K, 2e-5
    result = plane_fit(XP, YP, K * XP * YP + e * XP * YP ** 3 + a * XP)
    top = 0.2 * K + 0.008 * e + a
    assert abs(-0.2 * K - 0.008 * e + a) < 0.8 * top
    assert result["y_law_pct"] == pytest.approx(abs(e) * XY3_RESIDUAL / 0.2 / top * 100, rel=1e-9)
    assert result["plane_pct_fs"] == pytest.approx(abs(e) * XY3_RESIDUAL / (0.04 * (K + 0.026875 * e)) * 100,
                                                   rel=1e-9)


def test_x_law_bend_is_plane_error_not_y_law():
    # d X^3 at every level: the same X slope at each level (y law 0); the fit's X term takes d X^3's line
    d = 0.001
    result = plane_fit(XP, YP, K * XP * YP + d * XP ** 3)
    line = np.polyfit(XS, XS ** 3, 1)
    worst = np.max(np.abs(XS ** 3 - np.polyval(line, XS)))
    assert result["y_law_pct"] == pytest.approx(0, abs=1e-7)
    assert result["plane_pct_fs"] == pytest.approx(d * worst / (K * 0.04) * 100, rel=1e-9)


@pytest.mark.parametrize("point", [(0.1, -0.15), (-0.2, 0.05)])
def test_planted_error_in_either_row_order(point):
    # one point off by e: the plane moves by e's projection, the point keeps e (1 - leverage); worst there
    out = K * XP * YP
    hit = (np.abs(XP - point[0]) < 1e-9) & (np.abs(YP - point[1]) < 1e-9)
    out[hit] += 0.5e-6
    basis = np.column_stack([XP * YP, XP, YP, np.ones_like(XP)])
    leverage = (basis[hit] @ np.linalg.pinv(basis.T @ basis) @ basis[hit].T).item()
    product = 0.04 * (K + 0.5e-6 * np.linalg.pinv(basis)[0, hit].item())  # the point moves k too
    expected = 0.5e-6 * (1 - leverage) / product * 100
    order = np.random.default_rng(4).permutation(XP.size)
    for rows in (np.arange(XP.size), order, order[::-1]):
        assert plane_fit(XP[rows], YP[rows], out[rows])["plane_pct_fs"] == pytest.approx(expected, rel=1e-9)


def test_worst_is_by_magnitude():
    # a planted -0.6 uA and a +0.3 uA: the figure is the negative one's size, whichever comes first
    base = K * XP * YP
    a = (np.abs(XP - 0.1) < 1e-9) & (np.abs(YP + 0.15) < 1e-9)
    b = (np.abs(XP + 0.05) < 1e-9) & (np.abs(YP - 0.1) < 1e-9)
    for low, high in ((a, b), (b, a)):
        out = base.copy()
        out[low] -= 0.6e-6
        out[high] += 0.3e-6
        result = plane_fit(XP, YP, out)
        assert result["plane_pct_fs"] == pytest.approx(np.max(np.abs(result["residual_pct"])), rel=1e-12)
        assert result["plane_pct_fs"] == pytest.approx(-result["residual_pct"][low].item(), rel=1e-12)
        assert result["plane_pct_fs"] > 0.6e-6 * 0.9 / (K * 0.04) * 100


def test_dead_product_is_refused():
    # no X Y term: an offset and X feedthrough bent by tanh read a small residual on their own scale
    with pytest.raises(MeasurementError, match="no product"):
        plane_fit(XP, YP, 2e-6 + 40e-6 * np.tanh(XP / 0.5))
    with pytest.raises(MeasurementError, match="no product"):
        plane_fit(XP, YP, np.full_like(XP, 3e-6))
    # product P at full scale over feedthrough F tanh(X/0.5)/tanh(0.4): the span is 2 (P + F), so P/span is
    # 0.2 at F = 1.5 P (refused) and 0.3 at F = 2 P / 3 (fitted, under the 0.25 bound both ways)
    product = K * XP * YP
    bend = np.tanh(XP / 0.5) / np.tanh(0.4) * K * 0.04
    with pytest.raises(MeasurementError, match="no product"):
        plane_fit(XP, YP, product + 1.5 * bend)
    assert plane_fit(XP, YP, product + 2 / 3 * bend)["product_fs"] == pytest.approx(K * 0.04, rel=1e-9)


def test_missing_level_fails():
    keep = np.abs(YP - 0.075) > 1e-9
    with pytest.raises(MeasurementError, match="y = 75 mV: level missing"):
        plane_fit(XP[keep], YP[keep], (K * XP * YP)[keep])


def test_repeated_level_fails():
    # the staircase's Y = +25 mV swept twice, and Y = +50 mV missing: all 17 levels' names but one doubled
    y = np.where(np.abs(YP - 0.05) < 1e-9, 0.025, YP)
    with pytest.raises(MeasurementError, match="y = 25 mV: x = -200 mV given more than once"):
        plane_fit(XP, y, K * XP * y)
    x, y = np.append(XP, 0.1), np.append(YP, -0.2)
    with pytest.raises(MeasurementError, match="y = -200 mV: x = 100 mV given more than once"):
        plane_fit(x, y, K * x * y)


def test_level_with_too_few_points_fails():
    # Y = +100 mV read every 30 mV from -200 mV, and at +200 mV: 15 points, both ends kept
    thin = (np.abs(YP - 0.1) > 1e-9) | (np.round(XP / 0.005).astype(int) % 6 == 2)
    thin |= np.abs(np.abs(XP) - 0.2) < 1e-9
    assert np.count_nonzero(thin & (np.abs(YP - 0.1) < 1e-9)) == 15
    with pytest.raises(MeasurementError, match="y = 100 mV: 15 x points, need at least 17"):
        plane_fit(XP[thin], YP[thin], (K * XP * YP)[thin])
    # one short of the minimum fails; the minimum itself passes
    for keep, ok in ((16, False), (17, True)):
        xs = np.linspace(-0.2, 0.2, keep)
        level = np.abs(YP - 0.1) < 1e-9
        x = np.concatenate([XP[~level], xs])
        y = np.concatenate([YP[~level], np.full(keep, 0.1)])
        if ok:
            assert plane_fit(x, y, K * x * y)["plane_pct_fs"] == pytest.approx(0, abs=1e-9)
        else:
            with pytest.raises(MeasurementError, match="16 x points, need at least 17"):
                plane_fit(x, y, K * x * y)


def test_level_not_reaching_full_scale_fails():
    keep = (np.abs(YP + 0.125) > 1e-9) | (XP < 0.19)
    with pytest.raises(MeasurementError, match="y = -125 mV: x spans -200..185 mV"):
        plane_fit(XP[keep], YP[keep], (K * XP * YP)[keep])


def test_off_level_and_non_finite_fail():
    y = YP.copy()
    y[100] += 2e-3
    with pytest.raises(MeasurementError, match="not a grid level"):
        plane_fit(XP, y, K * XP * YP)
    out = K * XP * YP
    out[7] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        plane_fit(XP, YP, out)
    with pytest.raises(MeasurementError, match="unequal length"):
        plane_fit(XP, YP, out[:-1])


def test_zero_output_fails():
    with pytest.raises(MeasurementError, match="no product"):
        plane_fit(XP, YP, np.zeros_like(XP))


def test_zero_slope_at_the_top_level_fails():
    # the product cut to nothing at Y = +200 mV only: the Y law has no scale there
    out = np.where(np.abs(YP - 0.2) < 1e-9, 0.0, K * XP * YP)
    with pytest.raises(MeasurementError, match="slope at the top Y level is zero"):
        plane_fit(XP, YP, out)


def write_levels(folder, out):
    for j, level in enumerate(LEVELS):
        at = np.abs(YP - level) < 1e-9
        rows = np.nonzero(at)[0][:: 1 if j % 2 == 0 else -1]  # down at every other level, as the bench
        write_wrdata(folder / f"plane_{j}.txt", {"t": np.arange(rows.size) * 2e-7, "x": XP[rows],
                                                 "y": YP[rows], "out": out[rows]})


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_front_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    e = -2.5 * K
    write_levels(tmp_path, K * XP * YP + e * XP * YP ** 3)
    assert main(["plane"]) == 0
    figures = printed(capsys)
    assert list(figures) == ["plane_pct_fs", "y_law_pct", "fs", "product_fs", "gain_k"]
    # the two figures differ here (3.518 against 3.646), so a swap of names is seen
    assert float(figures["plane_pct_fs"]) == pytest.approx(3.5175879, rel=1e-5)
    assert float(figures["y_law_pct"]) == pytest.approx(3.6458333, rel=1e-5)
    assert float(figures["product_fs"]) == pytest.approx(0.04 * (K + 0.026875 * e), rel=1e-5)
    assert float(figures["fs"]) == pytest.approx(0.04 * K + 0.0016 * e, rel=1e-5)
    assert float(figures["gain_k"]) == pytest.approx(K + 0.026875 * e, rel=1e-5)


def test_front_end_inverted_output_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_levels(tmp_path, -K * XP * YP)
    assert main(["plane"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "inverted" in err


def test_front_end_missing_level_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_levels(tmp_path, K * XP * YP)
    (tmp_path / "plane_9.txt").unlink()
    assert main(["plane"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "y = 25 mV: level missing" in err


def test_front_end_garbled_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_levels(tmp_path, K * XP * YP)
    lines = (tmp_path / "plane_3.txt").read_text().splitlines()
    lines[10] = lines[10].replace("e-", "x-", 1)
    (tmp_path / "plane_3.txt").write_text("\n".join(lines) + "\n")
    assert main(["plane"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "plane_3.txt:11:" in err and "is not a number" in err
    (tmp_path / "plane_3.txt").write_text("\n".join(lines[:5]) + "\n 1.0e-06\n")
    assert main(["plane"]) == 1
    assert "ragged or truncated" in capsys.readouterr().err


def test_front_end_no_files_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["plane"]) == 1
    assert "no plane_*.txt" in capsys.readouterr().err
