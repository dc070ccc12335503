# Row stability: phase margin of broken loops against one-, two- and three-pole return ratios, ngspice's own output
# for a two-pole loop (tests/cases/meas_stability/two_pole.cir), and the beta multiplier's positive-feedback loop.
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from stailgm_meas.measure import (MeasurementError, crossover, positive_loop_margin, write_wrdata,
                                   worst_phase_margin)
from stailgm_meas.post import main

CASE = Path(__file__).parent / "cases" / "meas_stability" / "two_pole.txt"
F = np.logspace(0, 10, 501)  # 50 points a decade


def poles(dc_gain, *pole_hz):
    return lambda f: dc_gain / np.prod([1 + 1j * f / p for p in pole_hz], axis=0)


def two_pole_answer(dc_gain, p1, p2):
    # |T| = 1: (1 + u/p1^2)(1 + u/p2^2) = A0^2 in u = f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - dc_gain ** 2
    fc = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def test_one_pole():
    fc, margin = crossover(F, poles(100, 1e3)(F))
    assert fc == pytest.approx(1e3 * math.sqrt(100 ** 2 - 1), rel=1e-4)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(100 ** 2 - 1))), abs=0.01)


def test_two_poles():
    fc, margin = crossover(F, poles(1000, 1e3, 1e6)(F))
    expected_fc, expected_margin = two_pole_answer(1000, 1e3, 1e6)
    assert expected_margin == pytest.approx(51.9, abs=0.05)
    assert fc == pytest.approx(expected_fc, rel=1e-3)
    assert margin == pytest.approx(expected_margin, abs=0.02)


def test_three_poles_unstable_needs_unwrapped_phase():
    # Crossover at 1 MHz sqrt(100^(2/3) - 1), phase -3 atan(that) = -232.6 deg: margin -52.6, not +307.4.
    fc, margin = crossover(F, poles(100, 1e6, 1e6, 1e6)(F))
    u = math.sqrt(100 ** (2 / 3) - 1)
    assert fc == pytest.approx(1e6 * u, rel=1e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(u)), abs=0.05)


def test_first_crossing_counts():
    # |T| falls through 1 at 10 Hz (phase -100), rises to 2 and falls again at 1 kHz (phase -170).
    f = np.array([1.0, 5.0, 20.0, 100.0, 500.0, 2000.0, 1e4])
    mag = np.array([10.0, 2.0, 0.5, 2.0, 2.0, 0.5, 0.1])
    phase = np.array([-10.0, -90.0, -110.0, -120.0, -160.0, -180.0, -200.0])
    fc, margin = crossover(f, mag * np.exp(1j * np.radians(phase)))
    assert fc == pytest.approx(10.0, rel=1e-12)
    assert margin == pytest.approx(80.0, abs=1e-9)


def test_reversed_sign_fails():
    with pytest.raises(MeasurementError, match="positive feedback"):
        crossover(F, -poles(1000, 1e3, 1e6)(F))


def test_no_crossover_in_data_fails():
    with pytest.raises(MeasurementError, match="stays above 1"):
        crossover(F[:200], poles(1000, 1e3, 1e6)(F[:200]))
    with pytest.raises(MeasurementError, match="lowest frequency"):
        crossover(F, poles(0.9, 1e3)(F))


def test_frequency_not_increasing_fails():
    with pytest.raises(MeasurementError, match="increasing"):
        crossover(F[::-1], poles(1000, 1e3)(F[::-1]))


def test_worst_of_loops_in_both_orders():
    wide = ("wide", F, poles(100, 1e3)(F))
    tight = ("tight", F, poles(1000, 1e3, 1e6)(F))
    expected = two_pole_answer(1000, 1e3, 1e6)[1]
    assert worst_phase_margin([wide, tight]) == pytest.approx(expected, abs=0.02)
    assert worst_phase_margin([tight, wide]) == pytest.approx(expected, abs=0.02)
    with pytest.raises(MeasurementError, match="^flipped: "):
        worst_phase_margin([wide, ("flipped", F, -poles(100, 1e3)(F))])


def test_front_end_on_ngspice_output(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shutil.copy(CASE, tmp_path / "stability_mirror_p.txt")
    write_wrdata(tmp_path / "stability_mirror_n.txt", {"frequency": F, "t": poles(100, 1e3)(F)})
    assert main(["stability"]) == 0
    name, value = capsys.readouterr().out.split(" = ")
    # The deck's R C gives poles at 1.0000000 kHz and 1.0000000 MHz to 7 digits.
    assert name == "phase_margin_deg" and float(value) == pytest.approx(51.900, abs=0.01)


def test_front_end_without_files_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["stability"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "no stability_" in err


def test_front_end_magnitude_only_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wrdata(tmp_path / "stability_1.txt", {"frequency": F, "t": np.abs(poles(100, 1e3)(F))})
    assert main(["stability"]) == 1
    assert "complex column 't'" in capsys.readouterr().err


# The bias block's beta multiplier: a positive-feedback loop, T = -A0 / (1 + j f / p) in the same convention.
def test_positive_loop_gain_margin():
    result = positive_loop_margin(F, -poles(0.54, 1e7)(F))
    assert result["dc_gain"] == pytest.approx(0.54, rel=1e-6)
    assert result["peak_gain"] == pytest.approx(0.54, rel=1e-6)
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(0.54), abs=1e-4)  # 5.352 dB
    # half the loop gain is 6.02 dB more margin
    assert positive_loop_margin(F, -poles(0.27, 1e7)(F))["gain_margin_db"] == pytest.approx(11.372, abs=1e-3)


def test_positive_loop_peak_above_dc_counts():
    # a resonance (Q 1.6 at 1 MHz) lifts |T| from 0.5 at DC to 0.5 Q / sqrt(1 - 1/(4 Q^2)) = 0.842 at
    # 1 MHz sqrt(1 - 1/(2 Q^2)): the margin is set by the peak
    q = 1.6
    resonant = -0.5 / (1 - (F / 1e6) ** 2 + 1j * F / (1e6 * q))
    result = positive_loop_margin(F, resonant)
    assert result["dc_gain"] == pytest.approx(0.5, rel=1e-6)
    assert result["peak_gain"] == pytest.approx(0.5 * q / math.sqrt(1 - 1 / (4 * q * q)), rel=2e-3)
    assert result["gain_margin_db"] == pytest.approx(1.496, abs=0.02)
    assert result["f_peak"] == pytest.approx(1e6 * math.sqrt(1 - 1 / (2 * q * q)), rel=0.03)


def test_positive_loop_negative_feedback_fails():
    # a return ratio with the sign reversed (T > 0 at DC) is no beta multiplier
    with pytest.raises(MeasurementError, match="not near 180"):
        positive_loop_margin(F, poles(0.54, 1e7)(F))


def test_positive_loop_unity_crossing_fails():
    with pytest.raises(MeasurementError, match="unity crossing"):
        positive_loop_margin(F, -poles(1.5, 1e7)(F))


def test_front_end_bias_loop(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wrdata(tmp_path / "stability_mirror_p.txt", {"frequency": F, "t": poles(100, 1e3)(F)})
    write_wrdata(tmp_path / "bias_loop.txt", {"frequency": F, "t": -poles(0.54, 1e7)(F)})
    assert main(["stability", "--bias-loop"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["bias_loop_gain"]) == pytest.approx(0.54, rel=1e-5)
    assert float(figures["bias_loop_gain_margin_db"]) == pytest.approx(5.352, abs=1e-3)
    # without the option the bias record is not read, and the mirror loops alone give the figure
    assert main(["stability"]) == 0
    assert "bias_loop" not in capsys.readouterr().out


def test_front_end_bias_loop_missing_or_garbled_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wrdata(tmp_path / "stability_mirror_p.txt", {"frequency": F, "t": poles(100, 1e3)(F)})
    assert main(["stability", "--bias-loop"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "bias_loop.txt" in err
    (tmp_path / "bias_loop.txt").write_text("frequency t t\n1e3 -0.54 nan\n1e4 -0.54 0\n")
    assert main(["stability", "--bias-loop"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "not a finite number" in err
