# The column's measurements (stailgm_meas.column): vectors, dot fit, per-cell fits, per-tap linearity, cross-talk.
import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.column import (cell_fits, check_vectors, column_linearity, crosstalk, dot_fit, dot_reads, dot_vectors,
                                 write_dot_include)
from stailgm_meas.measure import MeasurementError, write_wrdata
from stailgm_meas.post import main

CELLS = config.COLUMN_CELLS
FS = 0.2
K = 62.5e-6  # A/V^2: a cell's full scale k FS^2 = 2.5 uA


def test_vectors_fixed_by_the_seed():
    labels, x, y = dot_vectors()
    again = dot_vectors()
    assert labels == again[0] and np.array_equal(x, again[1]) and np.array_equal(y, again[2])
    assert x[0, 0] == 0.043037 and y[0, 0] == 0.041209  # the seed's first draws: a changed generator fails here
    other = dot_vectors(seed=config.COLUMN_DOT_SEED + 1)
    assert not np.array_equal(x[:25], other[1][:25])


def test_vectors_sets_and_counts():
    labels, x, y = dot_vectors()
    assert x.shape == y.shape == (25 + 25 + 4 * CELLS + 8, CELLS)
    assert np.all(np.abs(x) <= FS) and np.all(np.abs(y) <= FS)
    full = np.all(x == FS, axis=1) & np.all(y == FS, axis=1)
    assert full.sum() == 1
    grid = [n for n, label in enumerate(labels) if label.startswith("grid")]
    assert len(grid) == 25 and np.all(x[grid] == x[grid][:, :1]) and np.all(y[grid] == y[grid][:, :1])
    # the long record's first vectors are CI's
    _, x_long, y_long = dot_vectors(random_count=500)
    assert x_long.shape[0] == 500 + 65 and np.array_equal(x_long[:25], x[:25]) and np.array_equal(y_long[:25], y[:25])


def test_include_holds_every_vector(tmp_path):
    labels, x, y = dot_vectors()
    path = tmp_path / "dot.spice"
    write_dot_include(path, labels, x, y, hold=3e-6, edge=0.1e-6, start=1e-6, start_y=0.2)
    text = path.read_text()
    assert f".csparam dot_stop={1e-6 + x.shape[0] * 3e-6:.9g}" in text
    body = text.split("Vx2d x2d 0 pwl(")[1].split("Vx3d")[0].replace("+", " ").replace(")", " ").split()
    times, values = np.array(body[0::2], dtype=float), np.array(body[1::2], dtype=float)
    # X at 0 up to the start (Y at +200 mV), then the value at each hold's end is that vector's, edges 0.1 us
    assert np.all(values[times <= 1e-6] == 0)
    y_body = text.split("Vy2d y2d 0 pwl(")[1].split("Vy3d")[0].replace("+", " ").replace(")", " ").split()
    assert y_body[:4] == ["0", "0.200000", "1e-06", "0.200000"]
    ends = 1e-6 + 3e-6 * np.arange(1, x.shape[0] + 1)
    assert np.array_equal(np.interp(ends - 1e-9, times, values), x[:, 1])
    assert np.allclose(np.diff(times)[1::2], 0.1e-6)


def test_check_vectors_refuses_another_set():
    _, x, y = dot_vectors()
    check_vectors(x, y, x, y)
    garbled = x.copy()
    garbled[30, 4] += 1e-3
    with pytest.raises(MeasurementError, match="x5"):
        check_vectors(garbled, y, x, y)
    with pytest.raises(MeasurementError, match="vectors"):
        check_vectors(x[:-1], y[:-1], x, y)


def _orthogonal_residual(dot, seed, size):
    """A residual with no part along sum(X Y) or the constant, so the fit keeps k and c and leaves it whole."""
    r = np.random.default_rng(seed).normal(size=dot.size)
    basis = np.column_stack([dot, np.ones_like(dot)])
    r -= basis @ np.linalg.lstsq(basis, r, rcond=None)[0]
    return r / np.max(np.abs(r)) * size


def test_dot_fit_known_answer():
    _, x, y = dot_vectors()
    dot = np.sum(x * y, axis=1)
    residual = _orthogonal_residual(dot, 1, 0.3e-6)
    out = K * dot + 0.5e-6 + residual
    result = dot_fit(x, y, out)
    bus_fs = K * CELLS * FS ** 2 + 0.5e-6 + residual[np.all(x == FS, axis=1) & np.all(y == FS, axis=1)][0]
    col_fs = K * CELLS * FS ** 2  # the fitted product at full scale: the offset and the residual are not in it
    assert result["gain_k"] == pytest.approx(K, rel=1e-9)
    assert result["offset"] == pytest.approx(0.5e-6, rel=1e-6)
    assert result["bus_fs"] == pytest.approx(bus_fs, rel=1e-12)
    assert result["col_fs"] == pytest.approx(col_fs, rel=1e-9)
    assert result["error_pct_col_fs"] == pytest.approx(0.3e-6 / col_fs * 100, rel=1e-9)


def test_dot_fit_catches_a_cell_with_its_sign_swapped():
    _, x, y = dot_vectors()
    sign = np.ones(CELLS)
    sign[2] = -1
    out = K * np.sum(sign * x * y, axis=1)
    # cell 3 alone at (+FS, +FS) reads -k FS^2 where the fit wants about +k FS^2: tens of % of the column's
    assert dot_fit(x, y, out)["error_pct_col_fs"] > 15


def test_dot_fit_refuses_inverted_or_missing_full_scale():
    _, x, y = dot_vectors()
    out = K * np.sum(x * y, axis=1)
    with pytest.raises(MeasurementError, match="inverted"):
        dot_fit(x, y, -out)
    top = np.all(x == FS, axis=1) & np.all(y == FS, axis=1)
    with pytest.raises(MeasurementError, match="full-scale vector"):
        dot_fit(x[~top], y[~top], out[~top])
    with pytest.raises(MeasurementError, match="non-finite"):
        dot_fit(x, y, np.where(top, np.nan, out))


def test_cell_fits_known_answer_and_worst_in_both_orders():
    _, x, y = dot_vectors()
    gains = K * np.linspace(0.95, 1.05, CELLS)
    a = np.zeros(CELLS)
    b = np.zeros(CELLS)
    a[1], a[6] = 2e-8, -3e-8  # A/V: unequal, opposite signs
    b[3] = 1e-7
    offset = 1e-7
    taps = (gains[:, None] * (x * y).T + a[:, None] * x.T + b[:, None] * y.T + offset)
    result = cell_fits(x, y, taps)
    cell_fs = gains * FS ** 2 + a * FS + b * FS + offset
    assert result["gains"] == pytest.approx(gains.tolist(), rel=1e-9)
    assert result["gain_spread_pct"] == pytest.approx((1.05 / 0.95 - 1) * 100, rel=1e-9)
    assert result["xfeed_pct"] == pytest.approx((a * FS / cell_fs * 100).tolist(), abs=1e-9)
    assert result["xfeed_worst_pct"] == pytest.approx(3e-8 * FS / cell_fs[6] * 100, rel=1e-9)
    assert result["yfeed_worst_pct"] == pytest.approx(1e-7 * FS / cell_fs[3] * 100, rel=1e-9)
    swapped = cell_fits(x[:, ::-1], y[:, ::-1], taps[::-1])
    assert swapped["xfeed_worst_pct"] == pytest.approx(3e-8 * FS / cell_fs[6] * 100, rel=1e-9)
    assert swapped["gain_spread_pct"] == pytest.approx(result["gain_spread_pct"], rel=1e-12)


def test_cell_fits_refuses_a_cell_with_no_own_input():
    _, x, y = dot_vectors()
    taps = K * (x * y).T
    x = x.copy()
    x[:, 5] = FS  # its X Y is then FS Y: no gain apart from the Y feedthrough
    with pytest.raises(MeasurementError, match="cell 6"):
        cell_fits(x, y, taps)


def _ramp():
    return np.round(np.linspace(-FS, FS, 81), 6)


def test_column_linearity_worst_tap_in_both_orders():
    x = _ramp()
    bow = 1 - (x / FS) ** 2  # 1 at X = 0, 0 at the ends
    taps = [K * FS * x for _ in range(CELLS)]
    taps[2] = K * FS * x + 1e-8 * bow
    taps[6] = K * FS * x + 2e-8 * bow
    bus = np.sum(taps, axis=0)
    fs = K * FS * FS
    result = column_linearity(x, bus, taps)
    assert result["worst_tap"] == 7
    # the line through a bow sampled evenly sits at its mean, the ends deviate by that much
    assert result["dev_pct_fs"] == pytest.approx(2e-8 * np.mean(bow) / fs * 100, rel=1e-9)
    assert result["col_fs"] == pytest.approx(CELLS * fs, rel=1e-12)
    assert result["bus_dev_pct_col_fs"] == pytest.approx(3e-8 * np.mean(bow) / (CELLS * fs) * 100, rel=1e-9)
    swapped = column_linearity(x, bus, taps[::-1])
    assert swapped["worst_tap"] == 2 and swapped["dev_pct_fs"] == pytest.approx(result["dev_pct_fs"])


def test_column_linearity_refuses_inverted_tap_and_short_sweep():
    x = _ramp()
    taps = [K * FS * x for _ in range(CELLS)]
    taps[4] = -taps[4]
    with pytest.raises(MeasurementError, match="tap 5"):
        column_linearity(x, np.sum(taps, axis=0), taps)
    taps[4] = -taps[4]
    with pytest.raises(MeasurementError, match="found 0 times"):
        column_linearity(x[:-1], np.sum(taps, axis=0)[:-1], [t[:-1] for t in taps])


def _crosstalk_record(x_bump, y_bump, fs=2.5e-6):
    t = np.linspace(0, 450e-9, 4501)
    xa = np.clip((t - 50e-9) / 0.5e-9, 0, 1) * 0.4 - 0.2
    ya = np.clip((t - 250e-9) / 0.5e-9, 0, 1) * 0.4 - 0.2

    def pulse(t0):
        s = np.clip(t - t0, 0, None)
        return s / 3e-9 * np.exp(1 - s / 3e-9)  # peak 1 at 3 ns after t0, gone well before 200 ns

    return t, xa, ya, fs * (1 + x_bump * pulse(50e-9) - y_bump * pulse(250e-9))


def test_crosstalk_known_answer_in_both_orders():
    result = crosstalk(*_crosstalk_record(0.004, 0.002))
    assert result["x_step_pct_fs"] == pytest.approx(0.4, rel=1e-3)
    assert result["y_step_pct_fs"] == pytest.approx(0.2, rel=1e-3)
    assert result["crosstalk_pct_fs"] == pytest.approx(0.4, rel=1e-3)
    assert crosstalk(*_crosstalk_record(0.002, 0.004))["crosstalk_pct_fs"] == pytest.approx(0.4, rel=1e-3)


def test_crosstalk_refuses_unsettled_or_stepless_records():
    t, xa, ya, tap = _crosstalk_record(0.004, 0.002)
    with pytest.raises(MeasurementError, match="not settled"):
        crosstalk(t, xa, ya, tap * (1 + 0.01 * t / t[-1]))
    with pytest.raises(MeasurementError, match="aggressor's Y"):
        crosstalk(t, xa, np.full_like(t, -0.2), tap)
    with pytest.raises(MeasurementError, match="not positive"):
        crosstalk(t, xa, ya, -tap)


def _write_dot_run(folder, x, y, bus, taps, hold=config.COLUMN_DOT_HOLD, edge=config.COLUMN_DOT_EDGE,
                   start=config.COLUMN_DOT_START):
    """A staircase record as the deck writes it: each vector flat from its edge's end to its hold's end (the
    start at zero input left out: the post reads the holds only)."""
    count = x.shape[0]
    index = [0] + [n for n in range(count) for _ in range(2)]
    time = [0.0] + [start + t for n in range(count) for t in (n * hold + edge, (n + 1) * hold)]
    columns = {"time": np.array(time)}
    columns.update({f"x{i + 1}": x[index, i] for i in range(CELLS)})
    columns.update({f"y{i + 1}": y[index, i] for i in range(CELLS)})
    columns["bus"] = bus[index]
    columns.update({f"tap{i + 1}": taps[i][index] for i in range(CELLS)})
    write_wrdata(folder / config.COLUMN_DOT_FILE, columns)


def test_post_column_dot(tmp_path, monkeypatch, capsys):
    _, x, y = dot_vectors()
    taps = K * (x * y).T
    _write_dot_run(tmp_path, x, y, taps.sum(axis=0), taps)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["column_dot"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct_col_fs"]) < 1e-6
    assert float(printed["col_fs"]) == pytest.approx(K * CELLS * FS ** 2, rel=1e-6)
    assert float(printed["k8"]) == pytest.approx(K, rel=1e-6)
    # a run of the long record's include read as CI's fails
    _, x_long, y_long = dot_vectors(random_count=30)
    taps = K * (x_long * y_long).T
    _write_dot_run(tmp_path, x_long, y_long, taps.sum(axis=0), taps)
    assert main(["column_dot"]) == 1
    assert main(["column_dot", "--random", "30"]) == 0


def test_post_column_linearity_missing_tap_fails(tmp_path, monkeypatch, capsys):
    x = _ramp()
    columns = {"x": x, "bus": CELLS * K * FS * x}
    columns.update({f"tap{i}": K * FS * x for i in range(1, CELLS)})  # tap8 missing
    write_wrdata(tmp_path / config.COLUMN_LINEARITY_FILE, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["column_linearity"]) == 1
    assert "tap8" in capsys.readouterr().err


def test_post_column_crosstalk_reads_the_victim(tmp_path, monkeypatch, capsys):
    t, xa, ya, tap = _crosstalk_record(0.004, 0.002)
    columns = {"time": t, "xa": xa, "ya": ya}
    columns.update({f"tap{i}": np.full_like(t, 2.5e-6) for i in range(1, CELLS + 1)})
    columns["tap4"] = tap
    write_wrdata(tmp_path / config.COLUMN_CROSSTALK_FILE, columns)
    write_wrdata(tmp_path / config.COLUMN_CROSSTALK_CELLS_FILE, {"victim_cell": [4.0], "aggressor_cell": [5.0]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["column_crosstalk"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["crosstalk_pct_fs"]) == pytest.approx(0.4, rel=1e-3)
    write_wrdata(tmp_path / config.COLUMN_CROSSTALK_CELLS_FILE, {"victim_cell": [4.0], "aggressor_cell": [4.0]})
    assert main(["column_crosstalk"]) == 1


def test_post_refuses_a_run_that_fell_back_to_gmin_stepping(tmp_path, monkeypatch, capsys):
    x = _ramp()
    columns = {"x": x, "bus": CELLS * K * FS * x}
    columns.update({f"tap{i}": K * FS * x for i in range(1, CELLS + 1)})
    write_wrdata(tmp_path / config.COLUMN_LINEARITY_FILE, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n")
    assert main(["column_linearity"]) == 0
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert main(["column_linearity"]) == 1
    assert "gmin" in capsys.readouterr().err


def test_dot_reads_end_and_early():
    hold, early = 3e-6, 2e-6
    t = np.linspace(0, 3 * hold, 3001)
    step = (np.ceil(t / hold - 1e-9) - 1).clip(min=0)  # vector n up to and at (n + 1) hold, as the deck's
    settling = step + 0.01 * np.exp(-(t - step * hold) / 0.5e-6)  # each hold's value plus a decaying tail
    end, at_early = dot_reads(t, {"out": settling}, 3, hold=hold, early=early, start=0)
    assert end["out"] == pytest.approx([0.01 * np.exp(-6), 1 + 0.01 * np.exp(-6), 2 + 0.01 * np.exp(-6)],
                                       abs=1e-9)
    assert at_early["out"] == pytest.approx([0.01 * np.exp(-4), 1 + 0.01 * np.exp(-4), 2 + 0.01 * np.exp(-4)],
                                            abs=1e-5)
    with pytest.raises(MeasurementError, match="record spans"):
        dot_reads(t, {"out": settling}, 3, hold=hold, early=early, start=1e-6)


# The dot fit's scale is the bus's fitted product, held to its cells' (design review R100).

def _post_dot(tmp_path, monkeypatch, capsys, x, y, bus, taps):
    _write_dot_run(tmp_path, x, y, bus, taps)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = main(["column_dot"])
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(value) for name, value in printed.items()}, captured.err


def test_dot_fit_refuses_a_bus_with_no_product():
    _, x, y = dot_vectors()
    with pytest.raises(MeasurementError, match="no product"):
        dot_fit(x, y, np.full(x.shape[0], 10e-6))  # +10 uA of offset and nothing else
    noise = np.random.default_rng(5).normal(scale=0.1e-6, size=x.shape[0])
    with pytest.raises(MeasurementError, match="no product"):
        dot_fit(x, y, 10e-6 + noise)
    # a product the cells say should be there, at a tenth of it
    out = K * np.sum(x * y, axis=1)
    with pytest.raises(MeasurementError, match="no product"):
        dot_fit(x, y, 0.1 * out, expected_fs=K * CELLS * FS ** 2)
    assert dot_fit(x, y, 0.5 * out, expected_fs=K * CELLS * FS ** 2)["col_fs"] == pytest.approx(
        0.5 * K * CELLS * FS ** 2, rel=1e-9)


def test_dot_fit_offset_is_not_in_the_scale():
    # the same residual on a +10 uA offset reads the same share of the product, not a smaller one of the bus
    _, x, y = dot_vectors()
    dot = np.sum(x * y, axis=1)
    residual = _orthogonal_residual(dot, 2, 0.2e-6)
    result = dot_fit(x, y, K * dot + 10e-6 + residual)
    assert result["error_pct_col_fs"] == pytest.approx(0.2e-6 / (K * CELLS * FS ** 2) * 100, rel=1e-9)
    assert result["bus_fs"] == pytest.approx(K * CELLS * FS ** 2 + 10e-6, abs=0.2e-6)


def test_dot_fit_dead_cell_reads_its_share():
    _, x, y = dot_vectors()
    taps = K * (x * y).T
    taps[2] = 0
    # at least cell 3's own share at its single vectors, an eighth of the column; a factor of two either way is out
    assert 12 < dot_fit(x, y, taps.sum(axis=0))["error_pct_col_fs"] < 16


def test_post_column_dot_scale_against_the_cells(tmp_path, monkeypatch, capsys):
    _, x, y = dot_vectors()
    taps = K * (x * y).T
    status, printed, _ = _post_dot(tmp_path, monkeypatch, capsys, x, y, taps.sum(axis=0), taps)
    assert status == 0 and printed["error_pct_col_fs"] < 1e-6
    assert printed["column_fs_ratio"] == pytest.approx(1, abs=1e-6)
    assert printed["cells_fs"] == pytest.approx(K * CELLS * FS ** 2, rel=1e-6)
    # the buses at half their cells' product: the ratio reads it; the dot error alone would not
    status, printed, _ = _post_dot(tmp_path, monkeypatch, capsys, x, y, 0.5 * taps.sum(axis=0), taps)
    assert status == 0 and printed["column_fs_ratio"] == pytest.approx(0.5, rel=1e-6)
    assert printed["error_pct_col_fs"] < 1e-6
    # a cell whose output misses the buses: its share of the ratio, and a large dot error
    status, printed, _ = _post_dot(tmp_path, monkeypatch, capsys, x, y, taps.sum(axis=0) - taps[4], taps)
    assert status == 0 and printed["column_fs_ratio"] == pytest.approx(0.877, abs=0.01)
    assert 12 < printed["error_pct_col_fs"] < 16


@pytest.mark.parametrize("case", ["constant_bus", "gain_tenth", "dead_cell"])
def test_post_column_dot_without_a_product_fails(tmp_path, monkeypatch, capsys, case):
    _, x, y = dot_vectors()
    taps = K * (x * y).T
    bus = taps.sum(axis=0)
    if case == "constant_bus":
        bus = np.full_like(bus, 10e-6)
    elif case == "gain_tenth":
        bus = 0.1 * bus
    else:
        taps[2] = 0
        bus = taps.sum(axis=0)
    status, _, err = _post_dot(tmp_path, monkeypatch, capsys, x, y, bus, taps)
    assert status == 1
    assert {"constant_bus": "no product", "gain_tenth": "no product", "dead_cell": "cell 3"}[case] in err


# Known answers where the code takes a worst or refuses an input (design review R110).

def test_cell_fits_yfeed_worst_is_the_largest_magnitude_in_both_orders():
    _, x, y = dot_vectors()
    b = np.zeros(CELLS)
    b[1], b[5] = 1e-7, -2e-7  # A/V: the negative one is the worst
    taps = K * (x * y).T + b[:, None] * y.T
    cell_fs = K * FS ** 2 + b * FS
    worst = 2e-7 * FS / cell_fs[5] * 100
    assert cell_fits(x, y, taps)["yfeed_worst_pct"] == pytest.approx(worst, rel=1e-9)
    assert cell_fits(x[:, ::-1], y[:, ::-1], taps[::-1])["yfeed_worst_pct"] == pytest.approx(worst, rel=1e-9)


def test_cell_fits_refuses_a_cell_with_negative_gain():
    # cell 4 inverted, its offset keeping its tap positive at full scale: only its gain shows it
    _, x, y = dot_vectors()
    taps = K * (x * y).T
    taps[3] = -K * (x[:, 3] * y[:, 3]) + 2 * K * FS ** 2
    assert taps[3][np.all(x == FS, axis=1) & np.all(y == FS, axis=1)][0] > 0
    with pytest.raises(MeasurementError, match="gain is not positive"):
        cell_fits(x, y, taps)


def test_check_vectors_refuses_a_value_low_or_in_y():
    _, x, y = dot_vectors()
    low = x.copy()
    low[30, 4] -= 1e-3  # under the generator's: the tolerance is on the magnitude
    with pytest.raises(MeasurementError, match="vector 30: x5"):
        check_vectors(low, y, x, y)
    garbled = y.copy()
    garbled[12, 2] += 1e-3  # y alone off
    with pytest.raises(MeasurementError, match="vector 12: y3"):
        check_vectors(x, garbled, x, y)
    garbled[12, 2] -= 2e-3
    with pytest.raises(MeasurementError, match="vector 12: y3"):
        check_vectors(x, garbled, x, y)


@pytest.mark.parametrize("cut", ["vector", "cell"])
def test_check_vectors_refuses_y_of_another_shape(cut):
    _, x, y = dot_vectors()
    short = y[:-1] if cut == "vector" else y[:, :-1]
    with pytest.raises(MeasurementError, match="the generator has"):
        check_vectors(x, short, x, y)


def test_dot_reads_refuses_a_record_that_starts_late():
    # every read lies inside the record, but it begins after time zero: not the whole transient from its
    # operating point (a cut record, or another run's)
    hold, early = 3e-6, 2e-6
    t = np.linspace(0.5e-6, 1e-6 + 3 * hold, 3001)
    with pytest.raises(MeasurementError, match="record spans"):
        dot_reads(t, {"out": np.ones_like(t)}, 3, hold=hold, early=early, start=1e-6)
    end, _ = dot_reads(np.concatenate([[0.0], t]), {"out": np.ones(t.size + 1)}, 3, hold=hold, early=early,
                       start=1e-6)
    assert end["out"] == pytest.approx([1, 1, 1])
