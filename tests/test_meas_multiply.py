# Rows multiply_*: 5 x 5 grid error against out = k X Y, with planted errors of known effect.
import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.measure import MeasurementError, grid_error, write_wrdata
from stailgm_meas.post import main

LEVELS = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
XG, YG = (v.ravel() for v in np.meshgrid(LEVELS, LEVELS, indexing="ij"))
K = 2.5e-3  # A/V^2
SUM_XY2 = 0.01  # sum of (X Y)^2 over the grid = (sum of X^2)^2 = 0.1^2


def planted(x0, y0, error, gain=K):
    out = gain * XG * YG
    out[(XG == x0) & (YG == y0)] += error
    return out


def test_planted_error_off_the_corner():
    # k moves by e X0 Y0 / S; the planted point keeps e (1 - (X0 Y0)^2 / S) = 0.96 e.
    error = 2e-6
    result = grid_error(XG, YG, planted(0.1, -0.2, error))
    assert result["gain_k"] == pytest.approx(K + error * (-0.02) / SUM_XY2, rel=1e-12)
    assert result["fs"] == pytest.approx(K * 0.04, rel=1e-12)
    assert result["error_pct_fs"] == pytest.approx(0.96 * error / (K * 0.04) * 100, rel=1e-9)


def test_planted_error_at_full_scale():
    error = -3e-6
    result = grid_error(XG, YG, planted(0.2, 0.2, error))
    fs = K * 0.04 + error
    assert result["fs"] == pytest.approx(fs, rel=1e-12)
    assert result["gain_k"] == pytest.approx(K + error * 0.04 / SUM_XY2, rel=1e-12)
    assert result["error_pct_fs"] == pytest.approx(0.84 * abs(error) / fs * 100, rel=1e-9)


def test_offset_is_error_not_fitted():
    result = grid_error(XG, YG, K * XG * YG + 1e-6)
    assert result["gain_k"] == pytest.approx(K, rel=1e-12)
    assert result["error_pct_fs"] == pytest.approx(1e-6 / (K * 0.04 + 1e-6) * 100, rel=1e-9)


def test_inverted_output_same_error_negative_gain():
    up = grid_error(XG, YG, planted(0.1, -0.2, 2e-6))
    down = grid_error(XG, YG, -planted(0.1, -0.2, 2e-6))
    assert down["gain_k"] == pytest.approx(-up["gain_k"]) and down["fs"] == pytest.approx(-up["fs"])
    assert down["error_pct_fs"] == pytest.approx(up["error_pct_fs"], rel=1e-12)


def test_two_quadrant_response_is_half_scale_error():
    # out = k X max(Y, 0): fitted k is k/2 and the error is k 0.02 at (0.2, +-0.2), 50% FS.
    result = grid_error(XG, YG, K * XG * np.maximum(YG, 0))
    assert result["gain_k"] == pytest.approx(K / 2, rel=1e-12)
    assert result["error_pct_fs"] == pytest.approx(50.0, rel=1e-9)


def test_row_order_does_not_matter():
    order = np.random.default_rng(3).permutation(XG.size)
    out = planted(-0.1, 0.1, 1e-6)
    shuffled = grid_error(XG[order], YG[order], out[order])
    assert shuffled == pytest.approx(grid_error(XG, YG, out), rel=1e-12)


def test_incomplete_grid_fails():
    keep = ~((XG == 0.1) & (YG == 0.0))
    with pytest.raises(MeasurementError, match=r"missing \(x, y\): \[\(0.1, 0.0\)\]"):
        grid_error(XG[keep], YG[keep], (K * XG * YG)[keep])


def test_duplicate_point_fails():
    x, y = np.append(XG, 0.1), np.append(YG, -0.1)
    with pytest.raises(MeasurementError, match="more than once"):
        grid_error(x, y, K * x * y)


def test_off_grid_point_fails():
    x = XG.copy()
    x[7] += 1e-3
    with pytest.raises(MeasurementError, match="not a grid level"):
        grid_error(x, YG, K * XG * YG)


def test_zero_full_scale_fails():
    with pytest.raises(MeasurementError, match="zero"):
        grid_error(XG, YG, np.zeros_like(XG))


def test_front_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wrdata(tmp_path / config.MULTIPLY_FILE, {"v-sweep": XG, "x": XG, "y": YG, "out": planted(0.1, -0.2, 2e-6)})
    assert main(["multiply"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["error_pct_fs", "fs", "gain_k"]
    assert float(figures["error_pct_fs"]) == pytest.approx(0.96 * 2e-6 / (K * 0.04) * 100, rel=1e-5)
    assert float(figures["fs"]) == pytest.approx(K * 0.04, rel=1e-5)
    assert float(figures["gain_k"]) == pytest.approx(K - 2e-6 * 0.02 / SUM_XY2, rel=1e-5)


def test_front_end_truncated_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wrdata(tmp_path / config.MULTIPLY_FILE, {"x": XG[:20], "y": YG[:20], "out": (K * XG * YG)[:20]})
    assert main(["multiply"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "grid incomplete" in err
