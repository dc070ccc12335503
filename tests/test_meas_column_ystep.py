# The column's Y step (benches/column_ystep.sp): errors 50 and 100 ns after a reversal with a known exponential
# settling, the worst tap in either place, and input that must be refused.
import math

import numpy as np
import pytest

from stailgm_meas.column import step_errors, ystep
from stailgm_meas.measure import MeasurementError, write_wrdata
from stailgm_meas.post import main

T = np.linspace(0, 420e-9, 4201)  # 0.1 ns steps
T_Y = 20.25e-9  # the drive's zero crossing: a 0.5 ns edge from 20 ns
FS = 56e-6


def drive():
    return np.interp(T, [0, 20e-9, 20.5e-9, 1], [-0.2, -0.2, 0.2, 0.2])


def reversal(tau, fs=FS):
    """-fs before the step, then fs (1 - 2 exp(-(t - T_Y) / tau))."""
    return np.where(T < T_Y, -fs, fs * (1 - 2 * np.exp(-(T - T_Y) / tau)))


def test_errors_of_an_exponential():
    errors, final, t_step = step_errors(T, drive(), reversal(15e-9))
    assert t_step == pytest.approx(T_Y, abs=1e-12)
    assert final == pytest.approx(FS, rel=1e-9)
    assert errors[0] == pytest.approx(200 * math.exp(-50 / 15), rel=1e-3)  # 7.13%
    assert errors[1] == pytest.approx(200 * math.exp(-100 / 15), rel=1e-3)  # 0.254%


def test_worst_tap_in_either_place_and_settling():
    fast, slow = reversal(10e-9, FS / 8), reversal(15e-9, FS / 8)
    bus = reversal(12e-9)
    for taps, worst in (([slow] + [fast] * 7, 1), ([fast] * 7 + [slow], 8)):
        result = ystep(T, drive(), bus, taps)
        assert result["tap_errors"][0] == pytest.approx(200 * math.exp(-50 / 15), rel=1e-3)
        assert result["worst_taps"] == [worst, worst]
        assert result["bus_errors"][1] == pytest.approx(200 * math.exp(-100 / 12), rel=1e-3)
        # the last exit from 1%: 2 exp(-t / tau) = 0.01
        assert result["settle_ns"] == pytest.approx(12 * math.log(200), rel=2e-3)


def test_refused_inputs():
    with pytest.raises(MeasurementError, match="not settled"):
        step_errors(T, drive(), reversal(200e-9))
    with pytest.raises(MeasurementError, match="not a reversal"):
        step_errors(T, drive(), np.where(T < T_Y, 0.9 * FS, FS))  # a small step, not -FS to +FS
    with pytest.raises(MeasurementError, match="not positive"):
        step_errors(T, drive(), -reversal(15e-9))  # an inverted output
    with pytest.raises(MeasurementError, match="rises through 0 0 times"):
        step_errors(T, -drive(), reversal(15e-9))  # the drive falls
    with pytest.raises(MeasurementError, match="no taps"):
        ystep(T, drive(), reversal(15e-9), [])


def test_front_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = {"time": T, "y": drive(), "bus": reversal(15e-9)}
    columns.update({f"tap{i}": reversal(15e-9, FS / 8) for i in range(1, 9)})
    write_wrdata(tmp_path / "column_ystep.txt", columns)
    assert main(["column_ystep"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["bus_50ns_pct_col_fs"]) == pytest.approx(7.134, rel=1e-3)
    assert float(figures["bus_100ns_pct_col_fs"]) == pytest.approx(0.2545, rel=2e-3)
    assert float(figures["col_fs_ua"]) == pytest.approx(56.0, rel=1e-6)
    # a missing tap column, then a garbled value
    del columns["tap8"]
    write_wrdata(tmp_path / "column_ystep.txt", columns)
    assert main(["column_ystep"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "tap8" in err
    (tmp_path / "column_ystep.txt").write_text("time y bus\n0 -0.2 x\n")
    assert main(["column_ystep"]) == 1
    assert "is not a number" in capsys.readouterr().err


def test_front_end_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["column_ystep"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "cannot read" in err
