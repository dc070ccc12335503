# Row linearity: deviation from the best-fit line in % FS, against closed forms for odd and even bends.
import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.measure import MeasurementError, line_deviation_pct, linearity, write_wrdata
from stailgm_meas.post import main

A = 0.2  # sweep -A..+A in 2 N + 1 steps
N = 20
X = A * np.arange(-N, N + 1) / N


def cubic(offset=0.3, gain=-2.0, c=0.5):
    return offset + gain * X + c * X ** 3


def cubic_dev(c):
    # Best line of x^3 on the grid has slope S4/S2 = A^2 (3N^2 + 3N - 1) / (5 N^2); worst residual at the ends.
    return abs(c) * A ** 3 * (2 * N - 1) * (N - 1) / (5 * N ** 2)


def test_cubic_bend_matches_closed_form():
    fs = cubic()[-1]
    assert fs == pytest.approx(0.3 - 0.4 + 0.004)
    result = linearity(X, cubic())
    assert result["fs"] == pytest.approx(fs, rel=1e-12)
    assert result["dev_pct_fs"] == pytest.approx(cubic_dev(0.5) / abs(fs) * 100, rel=1e-9)


def test_sign_of_bend_and_sweep_direction():
    negative = linearity(X, cubic(c=-0.5))
    assert negative["dev_pct_fs"] == pytest.approx(cubic_dev(0.5) / abs(0.3 - 0.4 - 0.004) * 100, rel=1e-9)
    down = linearity(X[::-1], cubic()[::-1])
    assert down["dev_pct_fs"] == pytest.approx(linearity(X, cubic())["dev_pct_fs"], rel=1e-12)


def test_fs_taken_at_plus_200_mv_not_minus():
    # FS at x = -0.2 would be 0.696 here and the figure 7 times smaller.
    assert linearity(X, cubic())["fs"] == pytest.approx(-0.096)


def test_quadratic_bend_matches_closed_form():
    q = 0.3
    y = 1.5 * X + q * X ** 2
    expected = q * A ** 2 * (2 * N - 1) / (3 * N) / abs(y[-1]) * 100
    assert line_deviation_pct(X, y, y[-1]) == pytest.approx(expected, rel=1e-9)


def test_negative_quadratic_bend_reads_its_size():
    # y = 1.5x - 0.3x^2: residual -0.3 (x^2 - A^2 (N + 1) / (3N)), -7.8 mV at the ends and +4.2 mV at x = 0;
    # FS 0.288, so 2.708% FS (a signed maximum would read the 1.458% at x = 0)
    y = 1.5 * X - 0.3 * X ** 2
    assert y[-1] == pytest.approx(0.288, rel=1e-12)
    assert line_deviation_pct(X, y, y[-1]) == pytest.approx(0.3 * A ** 2 * (2 * N - 1) / (3 * N) / 0.288 * 100,
                                                            rel=1e-9)
    assert line_deviation_pct(X, y, y[-1]) == pytest.approx(2.70833, abs=1e-5)


def test_straight_line_gives_zero():
    assert line_deviation_pct(X, 0.01 + 0.5 * X, 0.11) == pytest.approx(0, abs=1e-10)


@pytest.mark.parametrize("keep", [X < 0.15, X > -0.15], ids=["no_plus_fs", "no_minus_fs"])
def test_sweep_not_reaching_both_ends_fails(keep):
    with pytest.raises(MeasurementError, match="found 0 times"):
        linearity(X[keep], cubic()[keep])


def test_duplicate_fs_point_fails():
    with pytest.raises(MeasurementError, match="found 2 times"):
        linearity(np.append(X, 0.2), np.append(cubic(), 0.1))


def test_too_few_points_and_zero_fs_fail():
    x = np.array([-0.2, -0.1, 0.1, 0.2])
    with pytest.raises(MeasurementError, match="at least 5"):
        line_deviation_pct(x, x, 0.2)
    with pytest.raises(MeasurementError, match="full scale"):
        line_deviation_pct(X, X ** 3, 0.0)
    with pytest.raises(MeasurementError, match="full scale"):
        linearity(X, np.where(X > 0.19, 0.0, X))


def test_front_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # the front end takes a positive full scale only (an inverted output fails: tests/test_meas_post.py)
    write_wrdata(tmp_path / config.LINEARITY_FILE, {"v-sweep": X, "x": X, "out": cubic(gain=2.0)})
    assert main(["linearity"]) == 0
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines)
    assert list(figures) == ["dev_pct_fs", "fs"]
    assert float(figures["dev_pct_fs"]) == pytest.approx(cubic_dev(0.5) / 0.704 * 100, rel=1e-5)
    assert float(figures["fs"]) == pytest.approx(0.704, rel=1e-5)


def test_front_end_truncated_sweep_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wrdata(tmp_path / config.LINEARITY_FILE, {"x": X[:30], "out": cubic()[:30]})
    assert main(["linearity"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "x = 0.2 found 0 times" in err


def test_front_end_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["linearity"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "cannot read" in err
