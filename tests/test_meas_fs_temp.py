# Full scale over temperature (benches/fs_temp.sp): the coefficient fit and the fs_temp front end on tables with
# known answers.
import numpy as np
import pytest

from stailgm_meas.measure import MeasurementError, calibration_interval, temperature_coefficient, write_wrdata
from stailgm_meas.post import main

TEMPS = np.array([0.0, 27.0, 55.0, 85.0])
SUPPLIES = (1.62, 1.8, 1.98)


def table(fs_of, iref_tc=0.003, beta_tc=-0.005):
    """The deck's grid: every temperature at every supply; fs_of(temp, vdd) in A."""
    temp = np.tile(TEMPS, len(SUPPLIES))
    vdd = np.repeat(SUPPLIES, len(TEMPS))
    beta = 1e-4 * (1 + beta_tc * (temp - 27))
    return {"temp": temp, "vdd": vdd, "fs": np.array([fs_of(t, v) for t, v in zip(temp, vdd)]),
            "iref": 7e-6 * (1 + iref_tc * (temp - 27)), "beta_n": beta, "beta_p": beta}


def linear(coefficient_pct, supply_pct_per_v=5.0):
    return lambda t, v: 7e-6 * (1 + coefficient_pct / 100 * (t - 27)) * (1 + supply_pct_per_v / 100 * (v - 1.8))


def run(tmp_path, monkeypatch, capsys, columns):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_wrdata(tmp_path / "fs_temp.txt", columns)
    status = main(["fs_temp"])
    out, err = capsys.readouterr()
    return status, dict(line.split(" = ") for line in out.splitlines()), err


def test_linear_coefficient_and_interval():
    fit = temperature_coefficient(TEMPS, 7e-6 * (1 - 0.005 * (TEMPS - 27)))
    assert fit["coefficient_pct"] == pytest.approx(-0.5, abs=1e-9)
    assert fit["steepest_pct"] == pytest.approx(-0.5, abs=1e-9)
    assert fit["at_ref"] == pytest.approx(7e-6)
    assert calibration_interval(fit["steepest_pct"]) == pytest.approx(2.0)
    # a rising scale reads positive
    assert temperature_coefficient(TEMPS, 7e-6 * (1 + 0.005 * (TEMPS - 27)))["coefficient_pct"] == \
        pytest.approx(0.5, abs=1e-9)


def test_coefficient_is_of_the_reference_value():
    # the same slope (A/C) on twice the value at 27 C is half the coefficient
    slope = -35e-9
    half = temperature_coefficient(TEMPS, 14e-6 + slope * (TEMPS - 27))
    assert half["coefficient_pct"] == pytest.approx(-0.25, abs=1e-9)


def test_steepest_segment_in_either_place_and_order():
    # 0-27 C falls 0.6%/C of the 27 C value, the rest 0.3%/C; then the same mirrored so the last segment is steepest
    first = np.array([1.162, 1.0, 0.916, 0.826])
    fit = temperature_coefficient(TEMPS, first)
    assert fit["steepest_pct"] == pytest.approx(-0.6, abs=1e-9)
    last = np.array([1.081, 1.0, 0.916, 0.736])
    assert temperature_coefficient(TEMPS, last)["steepest_pct"] == pytest.approx(-0.6, abs=1e-9)
    # rows in any order give the same fit
    order = [3, 1, 0, 2]
    assert temperature_coefficient(TEMPS[order], last[order])["steepest_pct"] == pytest.approx(-0.6, abs=1e-9)


def test_fit_refuses_bad_input():
    with pytest.raises(MeasurementError, match="temperature = 27 found 0 times"):
        temperature_coefficient(np.array([0.0, 55.0, 85.0]), np.array([1.0, 0.9, 0.8]))
    with pytest.raises(MeasurementError, match="appears twice"):
        temperature_coefficient(np.array([0.0, 27.0, 27.0]), np.array([1.0, 0.9, 0.9]))
    with pytest.raises(MeasurementError, match="points"):
        temperature_coefficient(np.array([0.0, 27.0]), np.array([1.0, 0.9]))
    with pytest.raises(MeasurementError, match="no interval"):
        calibration_interval(0.0)


def test_front_end_figures(tmp_path, monkeypatch, capsys):
    status, figures, err = run(tmp_path, monkeypatch, capsys, table(linear(-0.5)))
    assert status == 0, err
    assert float(figures["fs_tc_pct_per_c"]) == pytest.approx(-0.5, abs=1e-4)
    assert float(figures["fs_tc_steepest_pct_per_c"]) == pytest.approx(-0.5, abs=1e-4)
    assert float(figures["calibration_interval_c"]) == pytest.approx(2.0, abs=1e-3)
    assert float(figures["fs_ref_ua"]) == pytest.approx(7.0, abs=1e-4)
    assert float(figures["fs_supply_pct_per_v"]) == pytest.approx(5.0, abs=1e-3)
    assert float(figures["iref_tc_pct_per_c"]) == pytest.approx(0.3, abs=1e-4)
    assert float(figures["beta_tc_pct_per_c"]) == pytest.approx(-0.5, abs=1e-4)
    assert float(figures["fs_85c_1v98_ua"]) == pytest.approx(7 * (1 - 0.29) * 1.009, abs=1e-4)


def test_front_end_steepest_supply_in_both_orders(tmp_path, monkeypatch, capsys):
    # the 1.62 V scale falls faster (-0.7%/C) than the others (-0.5%/C): its slope is the steepest, whichever end
    for steep_vdd in (1.62, 1.98):
        fs = lambda t, v: linear(-0.7 if v == steep_vdd else -0.5)(t, v)
        status, figures, err = run(tmp_path, monkeypatch, capsys, table(fs))
        assert status == 0, err
        assert float(figures["fs_tc_steepest_pct_per_c"]) == pytest.approx(-0.7, abs=1e-4)
        assert float(figures["fs_tc_pct_per_c"]) == pytest.approx(-0.5, abs=1e-4)
        assert float(figures["calibration_interval_c"]) == pytest.approx(1 / 0.7, abs=1e-3)


def test_front_end_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["fs_temp"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "cannot read" in err
    columns = table(linear(-0.5))
    without_beta = {name: values for name, values in columns.items() if name != "beta_p"}
    status, figures, err = run(tmp_path, monkeypatch, capsys, without_beta)
    assert status == 1 and not figures and "beta_p" in err
    inverted = table(lambda t, v: -linear(-0.5)(t, v))
    status, figures, err = run(tmp_path, monkeypatch, capsys, inverted)
    assert status == 1 and not figures and "inverted" in err
    one_supply = {name: values[columns["vdd"] == 1.8] for name, values in columns.items()}
    status, figures, err = run(tmp_path, monkeypatch, capsys, one_supply)
    assert status == 1 and not figures and "supplies" in err
    write_wrdata(tmp_path / "fs_temp.txt", columns)
    text = (tmp_path / "fs_temp.txt").read_text().splitlines()
    (tmp_path / "fs_temp.txt").write_text("\n".join(text[:3] + [text[3].replace("e-06", "e-0x", 1)] + text[4:]))
    assert main(["fs_temp"]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "is not a number" in err
