# Row thd: THD from a transient with uneven steps, against sines of known harmonic content.
import math

import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.measure import MeasurementError, thd_dbc, write_wrdata
from stailgm_meas.post import main

F0 = 1e6
PERIOD = 1 / F0
AMPLITUDE = 0.05


def db_sum(*levels_dbc):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_dbc))


def record(harmonics_dbc={2: -45, 3: -50}, periods=10.4, max_step=PERIOD / 100, burst=0.0, seed=1):
    """Sine plus harmonics at the given dBc, on uneven steps up to max_step; burst adds a 2nd-harmonic
    start-up transient that has died out (e^-9.6) by the last 8 periods."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2 * max_step, max_step, size=int(periods * PERIOD / (0.5 * max_step)))
    t = np.concatenate([[0.0], np.cumsum(steps)])
    t = t[t <= periods * PERIOD]
    w = 2 * np.pi * F0
    y = 0.9 + AMPLITUDE * np.sin(w * t)
    for k, level in harmonics_dbc.items():
        y += AMPLITUDE * 10 ** (level / 20) * np.sin(k * w * t + 0.7 * k)
    y += burst * AMPLITUDE * np.exp(-t / (0.25 * PERIOD)) * np.sin(2 * w * t)
    return t, y


def test_second_and_third_harmonics():
    t, y = record()
    assert thd_dbc(t, y, F0, 8) == pytest.approx(db_sum(-45, -50), abs=0.01)


def test_third_alone_and_doubled_harmonics():
    assert thd_dbc(*record({3: -50}), F0, 8) == pytest.approx(-50, abs=0.01)
    doubled = {2: -45 + 20 * math.log10(2), 3: -50 + 20 * math.log10(2)}
    assert thd_dbc(*record(doubled), F0, 8) == pytest.approx(db_sum(-45, -50) + 6.02, abs=0.01)


def test_last_periods_not_first():
    t, y = record(burst=1.0)
    assert thd_dbc(t, y, F0, 8) == pytest.approx(db_sum(-45, -50), abs=0.01)
    assert thd_dbc(t, y, F0, 10) > db_sum(-45, -50) + 1  # the window reaches the start-up burst


def test_harmonic_count():
    t, y = record({2: -45, 3: -50, 10: -40})
    assert thd_dbc(t, y, F0, 8) == pytest.approx(db_sum(-45, -50), abs=0.01)
    assert thd_dbc(t, y, F0, 8, harmonics=10) == pytest.approx(db_sum(-45, -50, -40), abs=0.01)


def test_repeated_time_points_keep_the_last_sample():
    # ngspice repeats a time point at a breakpoint: the first copy holds the value before the step, the last the
    # value after it. Every 7th point repeated with its first copy 20% of the amplitude off: keeping the last
    # reads the record's own THD, keeping the first reads the glitches.
    t, y = record()
    repeat = np.arange(3, t.size - 3, 7)
    t2 = np.insert(t, repeat, t[repeat])
    y2 = np.insert(y, repeat, y[repeat] + 0.2 * AMPLITUDE)
    assert np.count_nonzero(np.diff(t2) == 0) == repeat.size
    assert thd_dbc(t2, y2, F0, 8) == pytest.approx(db_sum(-45, -50), abs=0.01)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match=r"record holds 7\.[45]\d* periods"):
        thd_dbc(*record(periods=7.5), F0, 8)


def test_fewer_than_eight_periods_fails():
    with pytest.raises(MeasurementError, match="at least 8"):
        thd_dbc(*record(), F0, 6)


def test_coarse_transient_fails():
    with pytest.raises(MeasurementError, match="time step"):
        thd_dbc(*record(max_step=PERIOD / 30), F0, 8)


@pytest.mark.parametrize("f0", [1.5 * F0, 0.5 * F0, 0.97 * F0])
def test_wrong_f0_fails(f0):
    with pytest.raises(MeasurementError, match="AC power"):
        thd_dbc(*record(periods=20), f0, 8)


def test_flat_output_fails():
    t, y = record()
    with pytest.raises(MeasurementError, match="flat"):
        thd_dbc(t, np.full_like(y, 0.9), F0, 8)


def test_front_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, y = record()
    write_wrdata(tmp_path / config.THD_FILE, {"time": t, "out": y})
    assert main(["thd", "--f0", "1e6", "--periods", "8"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "thd_dbc" and float(value) == pytest.approx(db_sum(-45, -50), abs=0.01)


def test_front_end_truncated_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, y = record()
    keep = t < 6 * PERIOD
    write_wrdata(tmp_path / config.THD_FILE, {"time": t[keep], "out": y[keep]})
    assert main(["thd", "--f0", "1e6", "--periods", "8"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "record holds" in err


def test_front_end_needs_f0_and_periods(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_info:
        main(["thd", "--periods", "8"])
    assert exit_info.value.code == 2
