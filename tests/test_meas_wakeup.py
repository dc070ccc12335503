# Row wakeup: last exit from the 1% band after EN's 50% rise, the validity rule and the worst of records.
import math

import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.measure import (MeasurementError, band_exit_ns, rising_crossing, wake_ns, worst_wake_ns,
                                  write_wrdata)
from stailgm_meas.post import main

NS = 1e-9
FS = 0.12  # on-state differential output
VDD = 1.8


def record(tau=40 * NS, delay=50 * NS, en_at=100 * NS, overshoot=0.0, final=FS, seed=2):
    """EN rises in 0.5 ns at en_at; out is 0 until en_at + delay, then settles to final with time constant tau,
    from below (or from (1 + overshoot) final above). Uneven steps of 0.2..1 ns, breakpoints on the edges."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(np.concatenate([[0.0], rng.uniform(0.2 * NS, 1 * NS, size=3400)]))
    t = np.union1d(t[t < 2000 * NS], [en_at, en_at + 0.5 * NS, en_at + delay, 2000 * NS])
    en = np.clip((t - en_at) / (0.5 * NS), 0, 1) * VDD
    x = np.maximum(t - en_at - delay, 0)
    if overshoot:
        out = np.where(t > en_at + delay, final * (1 + overshoot * np.exp(-x / tau)), 0.0)
    else:
        out = final * (1 - np.exp(-x / tau))
    return t, en, out


def expected_ns(tau=40 * NS, delay=50 * NS, ratio=100):
    # |out - final| = final e^(-x / tau) = 1% final at x = tau ln 100; EN's 50% point is 0.25 ns after en_at.
    return (delay + tau * math.log(ratio) - 0.25 * NS) / NS


def test_exponential_settling():
    t, en, out = record()
    assert rising_crossing(t, en) == pytest.approx(100.25 * NS, abs=1e-15)
    assert wake_ns(t, en, out, FS) == pytest.approx(expected_ns(), abs=0.01)


def test_settling_from_above():
    t, en, out = record(overshoot=0.5)
    assert wake_ns(t, en, out, FS) == pytest.approx(expected_ns(ratio=50), abs=0.01)


def test_negative_full_scale():
    t, en, out = record(final=-FS)
    assert wake_ns(t, en, out, -FS) == pytest.approx(expected_ns(), abs=0.01)


def test_band_width():
    t, en, out = record()
    assert band_exit_ns(t, out, 100.25 * NS, band=0.02) == pytest.approx(expected_ns(ratio=50), abs=0.01)


def test_worst_of_records_in_both_orders():
    slow, fast = ("A", *record(tau=40 * NS)), ("B", *record(tau=25 * NS, en_at=110 * NS, seed=5))
    assert worst_wake_ns([fast], FS) == pytest.approx(expected_ns(tau=25 * NS), abs=0.01)
    assert worst_wake_ns([slow, fast], FS) == pytest.approx(expected_ns(), abs=0.01)
    assert worst_wake_ns([fast, slow], FS) == pytest.approx(expected_ns(), abs=0.01)


def test_output_settled_before_enable_gives_zero():
    t, en, _ = record()
    out = np.full_like(t, FS)
    out[t < 50 * NS] = 0.0  # leaves the band long before EN
    assert wake_ns(t, en, out, FS) == 0.0


def test_falling_enable_fails():
    t, en, out = record()
    with pytest.raises(MeasurementError, match="does not end high"):
        wake_ns(t, VDD - en, out, FS)


def test_start_is_the_rising_edge_after_a_falling_one():
    t, en, out = record()
    en = np.where(t < 60 * NS, VDD, en)  # EN high from a previous wake, low at 60 ns, high again at 100 ns
    assert rising_crossing(t, en) == pytest.approx(100.25 * NS, abs=1e-15)
    assert wake_ns(t, en, out, FS) == pytest.approx(expected_ns(), abs=0.01)


def test_enable_high_throughout_fails():
    t, _, out = record()
    with pytest.raises(MeasurementError, match="never rises"):
        wake_ns(t, np.full_like(t, VDD), out, FS)


@pytest.mark.parametrize("scale, ok", [(1.0, True), (0.98, True), (0.96, False), (1.04, False), (-1.0, False),
                                       (0.0, False)])
def test_final_must_be_near_on_state_full_scale(scale, ok):
    t, en, out = record(final=scale * FS)
    if ok:
        assert wake_ns(t, en, out, FS) == pytest.approx(expected_ns(), abs=0.01)
    else:
        with pytest.raises(MeasurementError, match="did not wake"):
            wake_ns(t, en, out, FS)


def test_output_still_moving_at_the_end_fails():
    t, en, _ = record()
    with pytest.raises(MeasurementError, match="not settled"):
        wake_ns(t, en, FS * t / t[-1], FS)


def test_one_bad_record_fails_the_set():
    t, en, out = record()
    with pytest.raises(MeasurementError, match="^B: "):
        worst_wake_ns([("A", t, en, out), ("B", t, en, -out)], FS)


def write_records(folder, taus=(40, 25, 30, 35)):
    for name, tau in zip(config.WAKEUP_FILES, taus):
        t, en, out = record(tau=tau * NS, seed=tau)
        write_wrdata(folder / name, {"time": t, "en": en, "out": out})


def test_front_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_records(tmp_path, taus=(25, 30, 40, 35))
    write_wrdata(tmp_path / config.WAKEUP_FS_FILE, {"a": [0.0], "fs_on": [FS * 1.01]})
    assert main(["wakeup"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "t_wake_ns" and float(value) == pytest.approx(expected_ns(), abs=0.01)


def test_front_end_fs_on_option(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_records(tmp_path)
    assert main(["wakeup", "--fs-on", str(FS)]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(expected_ns(), abs=0.01)
    write_wrdata(tmp_path / config.WAKEUP_FS_FILE, {"fs_on": [FS]})
    assert main(["wakeup", "--fs-on", str(FS)]) == 1
    assert "given twice" in capsys.readouterr().err


def test_front_end_missing_record_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_records(tmp_path)
    write_wrdata(tmp_path / config.WAKEUP_FS_FILE, {"fs_on": [FS]})
    (tmp_path / config.WAKEUP_FILES[2]).unlink()
    assert main(["wakeup"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and config.WAKEUP_FILES[2] in err and "cannot read" in err


def test_front_end_fs_file_with_two_values_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_records(tmp_path)
    write_wrdata(tmp_path / config.WAKEUP_FS_FILE, {"fs_on": [FS, FS]})
    assert main(["wakeup"]) == 1
    assert "expected one value" in capsys.readouterr().err
