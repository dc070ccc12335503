# Row wakeup: last exit from the 1% band about the on-state output after EN's 50% rise, the validity rule,
# the output's error once READY is up, and the worst of records.
import math

import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.measure import (MeasurementError, band_exit_ns, clamped_peak_pct, ready_delay_ns,
                                  ready_error_pct, rising_crossing, wake_ns, worst_wake, write_wrdata)
from stailgm_meas.post import main

NS = 1e-9
FS = 0.12  # on-state differential output
VDD = 1.8


def edge(t, at):
    return np.clip((t - at) / (0.5 * NS), 0, 1) * VDD


def record(tau=40 * NS, delay=50 * NS, en_at=100 * NS, overshoot=0.0, final=FS, seed=2, ready_after=400 * NS):
    """EN rises in 0.5 ns at en_at; out is 0 until en_at + delay, then settles to final with time constant tau,
    from below (or from (1 + overshoot) final above); READY rises in 0.5 ns at en_at + ready_after. Uneven
    steps of 0.2..1 ns, breakpoints on the edges. Returns t, en, ready, out."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(np.concatenate([[0.0], rng.uniform(0.2 * NS, 1 * NS, size=3400)]))
    ready_at = en_at + ready_after
    t = np.union1d(t[t < 2000 * NS], [en_at, en_at + 0.5 * NS, en_at + delay, ready_at, ready_at + 0.5 * NS,
                                       2000 * NS])
    en = edge(t, en_at)
    x = np.maximum(t - en_at - delay, 0)
    if overshoot:
        out = np.where(t > en_at + delay, final * (1 + overshoot * np.exp(-x / tau)), 0.0)
    else:
        out = final * (1 - np.exp(-x / tau))
    return t, en, edge(t, ready_at), out


def wake_record(**options):
    t, en, _, out = record(**options)
    return t, en, out


def expected_ns(tau=40 * NS, delay=50 * NS, ratio=100):
    # |out - final| = final e^(-x / tau) = 1% final at x = tau ln 100; EN's 50% point is 0.25 ns after en_at.
    return (delay + tau * math.log(ratio) - 0.25 * NS) / NS


def test_exponential_settling():
    t, en, out = wake_record()
    assert rising_crossing(t, en) == pytest.approx(100.25 * NS, abs=1e-15)
    assert wake_ns(t, en, out, FS) == pytest.approx(expected_ns(), abs=0.01)


def test_settling_from_above():
    t, en, out = wake_record(overshoot=0.5)
    assert wake_ns(t, en, out, FS) == pytest.approx(expected_ns(ratio=50), abs=0.01)


def test_negative_full_scale():
    t, en, out = wake_record(final=-FS)
    assert wake_ns(t, en, out, -FS) == pytest.approx(expected_ns(), abs=0.01)


def test_band_width():
    t, en, out = wake_record()
    assert band_exit_ns(t, out, 100.25 * NS, FS, band=0.02) == pytest.approx(expected_ns(ratio=50), abs=0.01)


def test_worst_of_records_in_both_orders():
    slow, fast = ("A", *record(tau=40 * NS)), ("B", *record(tau=25 * NS, en_at=110 * NS, seed=5))
    assert worst_wake([fast], FS)["t_wake_ns"] == pytest.approx(expected_ns(tau=25 * NS), abs=0.01)
    assert worst_wake([slow, fast], FS)["t_wake_ns"] == pytest.approx(expected_ns(), abs=0.01)
    assert worst_wake([fast, slow], FS)["t_wake_ns"] == pytest.approx(expected_ns(), abs=0.01)


def test_output_settled_before_enable_gives_zero():
    t, en, _ = wake_record()
    out = np.full_like(t, FS)
    out[t < 50 * NS] = 0.0  # leaves the band long before EN
    assert wake_ns(t, en, out, FS) == 0.0


def test_falling_enable_fails():
    t, en, out = wake_record()
    with pytest.raises(MeasurementError, match="does not end high"):
        wake_ns(t, VDD - en, out, FS)


def test_enable_falling_back_below_half_its_peak_fails():
    # EN up at 100 ns, then sagging to 30% of VDD by the end: it does not end high, although it ends positive
    t, en, out = wake_record()
    sag = np.where(t > 1500 * NS, 0.3 * VDD, en)
    with pytest.raises(MeasurementError, match="does not end high"):
        rising_crossing(t, sag)


def test_enable_ending_at_zero_fails():
    # EN from -VDD up to 0 V: its end is its peak, but 0 V is not high
    t, en, out = wake_record()
    with pytest.raises(MeasurementError, match="does not end high"):
        rising_crossing(t, en - VDD)


def test_start_is_the_rising_edge_after_a_falling_one():
    t, en, out = wake_record()
    en = np.where(t < 60 * NS, VDD, en)  # EN high from a previous wake, low at 60 ns, high again at 100 ns
    assert rising_crossing(t, en) == pytest.approx(100.25 * NS, abs=1e-15)
    assert wake_ns(t, en, out, FS) == pytest.approx(expected_ns(), abs=0.01)


def pulses(t, *edges):
    """High between each pair (rise, fall) of edges, 0.5 ns edges; a last unpaired rise stays high."""
    level = np.zeros_like(t)
    for k, at in enumerate(edges):
        level += edge(t, at) if k % 2 == 0 else -edge(t, at)
    return level


def two_rise_record():
    """record() on a time axis that also holds the breakpoints of a second EN and READY pulse."""
    t, _, _, out = record()
    t_new = np.union1d(t, np.array([40, 40.5, 240, 240.5, 500, 500.5, 1200, 1200.5, 1210, 1210.5]) * NS
                       + 100 * NS)
    return t_new, np.interp(t_new, t, out)  # on the record's own chords: the same piecewise-linear output


def test_enable_rising_twice_starts_at_the_first_rise():
    # EN rises at 100 ns, drops at 1300 ns for 10 ns and rises again, the output long settled: the wake is
    # from the first rise; from the last it would read 0 ns, and READY (at 500 ns) would come before EN.
    t, out = two_rise_record()
    en = pulses(t, 100 * NS, 1300 * NS, 1310 * NS)
    ready = pulses(t, 500 * NS)
    assert rising_crossing(t, en) == pytest.approx(100.25 * NS, abs=1e-15)
    assert wake_ns(t, en, out, FS) == pytest.approx(expected_ns(), abs=0.01)
    assert ready_delay_ns(t, en, ready) == pytest.approx(400.0, abs=1e-6)


def test_ready_rising_twice_is_judged_from_the_first_rise():
    # READY up at 140 ns while the output is still clamped (0 until 150 ns), down at 340 ns, up again at
    # 600 ns: the error after READY is 100% FS and the delay 40 ns, not 0.0157% and 500 ns.
    t, out = two_rise_record()
    en = pulses(t, 100 * NS)
    ready = pulses(t, 140 * NS, 340 * NS, 600 * NS)
    assert ready_error_pct(t, ready, out, FS) == pytest.approx(100.0, abs=1e-6)
    assert ready_delay_ns(t, en, ready) == pytest.approx(40.0, abs=1e-6)


def test_enable_high_throughout_fails():
    t, _, out = wake_record()
    with pytest.raises(MeasurementError, match="never rises"):
        wake_ns(t, np.full_like(t, VDD), out, FS)


@pytest.mark.parametrize("scale, error", [(1.0, None), (0.98, "not settled"), (1.015, "not settled"),
                                          (0.96, "did not wake"), (1.04, "did not wake"), (-1.0, "did not wake"),
                                          (0.0, "did not wake")])
def test_final_must_be_the_on_state_full_scale(scale, error):
    t, en, out = wake_record(final=scale * FS)
    if error is None:
        assert wake_ns(t, en, out, FS) == pytest.approx(expected_ns(), abs=0.01)
    else:
        with pytest.raises(MeasurementError, match=error):
            wake_ns(t, en, out, FS)


def test_band_is_about_the_on_state_output_not_the_record_end():
    # Settling from below to 0.5% above or below FS: the band edge 0.99 FS is reached at
    # e^(-x/tau) = 1 - 0.99 / scale, earlier or later than the band about out[-1] (ratio 100).
    for scale, ratio in ((1.005, 1 / (1 - 0.99 / 1.005)), (0.995, 1 / (1 - 0.99 / 0.995))):
        t, en, out = wake_record(final=scale * FS)
        assert wake_ns(t, en, out, FS) == pytest.approx(expected_ns(ratio=ratio), abs=0.01)
    assert expected_ns(ratio=1 / (1 - 0.99 / 1.005)) < expected_ns() < expected_ns(ratio=1 / (1 - 0.99 / 0.995))


def test_slow_drift_after_release_is_not_taken_as_settled():
    # Released 2.5% high at 300 ns, drifting down with a 5 us time constant: a 0.7 us tail ends at 2.17%
    # high, outside the band; a record of 6 us enters the band at 300 ns + 5 us ln 2.5 = 4.88 us.
    tau_slow, t_release = 5000 * NS, 300 * NS
    def drift(t_end):
        t = np.linspace(0, t_end, 20001)
        en = edge(t, 0.0)
        out = np.where(t < t_release, 0.0, FS * (1 + 0.025 * np.exp(-(t - t_release) / tau_slow)))
        return t, en, out
    with pytest.raises(MeasurementError, match="not settled within the record"):
        wake_ns(*drift(1000 * NS), FS)
    expected = (t_release + tau_slow * math.log(2.5) - 0.25 * NS) / NS
    assert wake_ns(*drift(6000 * NS), FS) == pytest.approx(expected, rel=1e-3)


def test_output_still_moving_at_the_end_fails():
    t, en, _ = wake_record()
    with pytest.raises(MeasurementError, match="not settled"):
        wake_ns(t, en, FS * t / t[-1], FS)


def test_one_bad_record_fails_the_set():
    t, en, ready, out = record()
    with pytest.raises(MeasurementError, match="^B: "):
        worst_wake([("A", t, en, ready, out), ("B", t, en, ready, -out)], FS)


def test_ready_error_after_settling():
    # READY at 400 ns after EN, output settling from 150 ns (delay 50 ns) with tau 40 ns: the error is
    # largest at READY's 50% point, e^(-350.25/40) = 0.0157% of FS.
    t, en, ready, out = record()
    assert ready_error_pct(t, ready, out, FS) == pytest.approx(100 * math.exp(-350.25 / 40), rel=1e-3)
    assert ready_delay_ns(t, en, ready) == pytest.approx(400.0, abs=1e-6)


def test_ready_while_still_clamped_reads_full_error():
    # READY 40 ns after EN, before the output leaves zero at 50 ns: 100% of FS.
    t, en, ready, out = record(ready_after=40 * NS)
    assert ready_error_pct(t, ready, out, FS) == pytest.approx(100.0, abs=1e-6)


def test_ready_error_takes_a_later_excursion():
    # Settled at READY, then a 3% step at 1200 ns: the error after READY is 3%, not the error at READY.
    t, en, ready, out = record()
    out = np.where((t > 1200 * NS) & (t < 1300 * NS), 1.03 * FS, out)
    assert ready_error_pct(t, ready, out, FS) == pytest.approx(3.0, rel=1e-6)


def test_ready_never_rising_fails():
    t, en, ready, out = record()
    with pytest.raises(MeasurementError, match="does not end high"):
        ready_error_pct(t, np.zeros_like(t), out, FS)
    with pytest.raises(MeasurementError, match="never rises"):
        ready_delay_ns(t, en, np.full_like(t, VDD))


def test_ready_before_enable_fails():
    t, en, ready, out = record()
    with pytest.raises(MeasurementError, match="before EN"):
        ready_delay_ns(t, ready, en)


def test_worst_ready_figures_in_both_orders():
    late = ("A", *record(ready_after=600 * NS))
    early = ("B", *record(ready_after=300 * NS, seed=5))
    for records in ([late, early], [early, late]):
        worst = worst_wake(records, FS)
        assert worst["ready_delay_ns"] == pytest.approx(600.0, abs=1e-6)
        assert worst["ready_error_pct"] == pytest.approx(100 * math.exp(-250.25 / 40), rel=1e-3)


def write_supply(folder, name, t, en, ready, peak=2e-3):
    """VDD's current: 0.1 uA asleep, peak for 4 ns from EN (at 100 ns), 0.5 mA to 300 ns while FAST, then 0.3 mA."""
    ivdd = np.select([t < 100 * NS, t < 104 * NS, t < 300 * NS], [1e-7, peak, 5e-4], 3e-4)
    fast = np.where((t >= 120 * NS) & (t < 300 * NS), VDD, 0.0)
    write_wrdata(folder / name, {"time": t, "en": en, "ready": ready, "ivdd": ivdd, "fast": fast})


def write_sequence(folder, name, t, en, ready):
    """CLK at 50 MHz, rising at 9 ns + n 20 ns (off the records' READY edges), and VDD_OK steady at VDD."""
    clk = VDD * np.clip(np.minimum(np.mod(t - 9 * NS, 20 * NS), 10.5 * NS - np.mod(t - 9 * NS, 20 * NS))
                        / (0.5 * NS), 0, 1)
    write_wrdata(folder / name, {"time": t, "en": en, "clk": clk, "ready": ready, "vdd_ok": np.full_like(t, VDD)})


def write_records(folder, taus=(40, 25, 30, 35)):
    for name, supply, sequence, tau in zip(config.WAKEUP_FILES, config.WAKEUP_SUPPLY_FILES, config.WAKEUP_SEQ_FILES,
                                           taus):
        t, en, ready, out = record(tau=tau * NS, seed=tau)
        write_wrdata(folder / name, {"time": t, "en": en, "ready": ready, "out": out})
        write_supply(folder, supply, t, en, ready)
        write_sequence(folder, sequence, t, en, ready)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_front_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_records(tmp_path, taus=(25, 30, 40, 35))
    write_wrdata(tmp_path / config.WAKEUP_FS_FILE, {"a": [0.0], "fs_on": [FS]})
    assert main(["wakeup"]) == 0
    figures = printed(capsys)
    assert list(figures) == ["t_wake_ns", "ready_delay_ns", "ready_error_pct", "clamped_peak_pct", "inrush_ma",
                             "wake_charge_pc", "fast_current_ua", "clk_rises", "vdd_ok_min_pct"]
    # CLK rises at 109..489 ns from EN (100.25 ns) to READY (500.25 ns)
    assert float(figures["clk_rises"]) == 20
    assert float(figures["vdd_ok_min_pct"]) == pytest.approx(100.0)
    assert float(figures["inrush_ma"]) == pytest.approx(2.0, rel=1e-3)
    # 4 ns at 2 mA, 196 ns at 0.5 mA, 200 ns at 0.3 mA from EN (100.25 ns) to READY (500.25 ns)
    assert float(figures["wake_charge_pc"]) == pytest.approx(3.75 * 2 + 196 * 0.5 + 200.25 * 0.3, rel=2e-3)
    assert float(figures["fast_current_ua"]) == pytest.approx(500.0, rel=2e-3)
    assert float(figures["t_wake_ns"]) == pytest.approx(expected_ns(), abs=0.01)
    assert float(figures["ready_delay_ns"]) == pytest.approx(400.0, abs=1e-3)
    assert float(figures["ready_error_pct"]) == pytest.approx(100 * math.exp(-350.25 / 40), rel=1e-3)
    # shut until 50 ns before READY (at 500 ns): the fastest record (tau 25 ns) comes nearest full scale there
    assert float(figures["clamped_peak_pct"]) == pytest.approx(100 * (1 - math.exp(-300 / 25)), rel=1e-6)


@pytest.mark.parametrize("delays", [(450, 300, 350, 400), (300, 350, 400, 450)], ids=["worst_first", "worst_last"])
def test_front_end_prints_the_worst_ready_delay(tmp_path, monkeypatch, capsys, delays):
    # READY 300..450 ns after EN over the four EN phases: the figure is the latest, wherever it stands
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, supply, sequence, delay in zip(config.WAKEUP_FILES, config.WAKEUP_SUPPLY_FILES, config.WAKEUP_SEQ_FILES,
                                             delays):
        t, en, ready, out = record(ready_after=delay * NS, seed=delay)
        write_wrdata(tmp_path / name, {"time": t, "en": en, "ready": ready, "out": out})
        write_supply(tmp_path, supply, t, en, ready)
        write_sequence(tmp_path, sequence, t, en, ready)
    assert main(["wakeup", "--fs-on", str(FS)]) == 0
    figures = printed(capsys)
    assert float(figures["ready_delay_ns"]) == pytest.approx(450.0, abs=1e-3)
    # READY at 550.25 ns: CLK rises at 109..549 ns
    assert float(figures["clk_rises"]) == 23
    assert float(figures["t_wake_ns"]) == pytest.approx(expected_ns(), abs=0.01)


def test_front_end_fs_on_option(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_records(tmp_path)
    assert main(["wakeup", "--fs-on", str(FS)]) == 0
    assert float(printed(capsys)["t_wake_ns"]) == pytest.approx(expected_ns(), abs=0.01)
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


def test_front_end_one_phase_reads_that_record_alone(tmp_path, monkeypatch, capsys):
    # the deck's one_phase = 3 writes phase 3's records only; phase 3 (tau 40 ns) is the slowest of the four
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_records(tmp_path, taus=(25, 30, 40, 35))
    for name in config.WAKEUP_FILES[:2] + config.WAKEUP_FILES[3:]:
        (tmp_path / name).unlink()
    assert main(["wakeup", "--fs-on", str(FS), "--phases", "3"]) == 0
    figures = printed(capsys)
    assert float(figures["ready_error_pct"]) == pytest.approx(100 * math.exp(-350.25 / 40), rel=1e-3)
    assert main(["wakeup", "--fs-on", str(FS)]) == 1
    assert config.WAKEUP_FILES[0] in capsys.readouterr().err


def test_front_end_fs_file_with_two_values_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_records(tmp_path)
    write_wrdata(tmp_path / config.WAKEUP_FS_FILE, {"fs_on": [FS, FS]})
    assert main(["wakeup"]) == 1
    assert "expected one value" in capsys.readouterr().err


# The output while the clamp is shut: from EN's rise to 50 ns before READY.

def clamped_record(bump=0.3 * FS, bump_at=200 * NS, late=0.0, after=FS):
    """EN at 100 ns, READY at 500 ns; out 0 but for a 10 ns bump at bump_at, a level late in the last 40 ns
    before READY (the clamp already open) and after from READY on."""
    t = np.linspace(0, 1000 * NS, 20001)
    en, ready = edge(t, 100 * NS), edge(t, 500 * NS)
    out = np.where((t >= bump_at) & (t < bump_at + 10 * NS), bump, 0.0)
    out = np.where((t > 460 * NS) & (t < 500 * NS), late, out)
    out = np.where(t >= 500 * NS, after, out)
    return t, en, ready, out


def test_clamped_peak_reads_the_bump():
    assert clamped_peak_pct(*clamped_record(), FS) == pytest.approx(30.0, rel=1e-9)


def test_clamped_peak_is_a_magnitude_against_a_negative_full_scale():
    assert clamped_peak_pct(*clamped_record(bump=-0.6 * FS), -FS) == pytest.approx(60.0, rel=1e-9)


def test_clamped_peak_ignores_the_release_and_after():
    # the release 40 ns before READY and the settled output after it are not the clamp's
    assert clamped_peak_pct(*clamped_record(bump=0.1 * FS, late=0.9 * FS, after=2 * FS), FS) == pytest.approx(10.0)


def test_clamped_peak_ignores_the_time_before_en():
    assert clamped_peak_pct(*clamped_record(bump=0.5 * FS, bump_at=50 * NS), FS) == 0.0


def test_clamped_peak_fails_with_ready_before_en():
    t, _, ready, out = clamped_record()
    with pytest.raises(MeasurementError, match="no samples"):
        clamped_peak_pct(t, edge(t, 480 * NS), ready, out, FS)


def test_clamped_peak_fails_without_full_scale():
    with pytest.raises(MeasurementError, match="full scale"):
        clamped_peak_pct(*clamped_record(), 0.0)


# The supply over a wake: the largest 1 ns mean, the charge and the current while FAST is on.

from stailgm_meas.measure import charge_between, mean_while_high, rewake_figures, wake_windows, window_mean_peak


def pulse(width, height=5e-3, at=10 * NS, base=1e-4):
    t = np.union1d(np.linspace(0, 40 * NS, 4001), [at, at + width])
    return t, np.where((t >= at) & (t < at + width), height, base)


@pytest.mark.parametrize("width, expected", [(3 * NS, 5e-3), (0.5 * NS, 0.5 * 5e-3 + 0.5 * 1e-4),
                                             (0.1 * NS, 0.1 * 5e-3 + 0.9 * 1e-4)])
def test_window_mean_of_a_pulse(width, expected):
    # a pulse longer than the window reads its height; a shorter one its charge over the window
    t, i = pulse(width)
    assert window_mean_peak(t, i, 0.0) == pytest.approx(expected, rel=2e-3)


def test_window_mean_picks_the_larger_pulse_in_either_order():
    t = np.linspace(0, 40 * NS, 8001)
    small = np.where((t >= 5 * NS) & (t < 8 * NS), 2e-3, 0.0)
    large = np.where((t >= 25 * NS) & (t < 28 * NS), 4e-3, 0.0)
    assert window_mean_peak(t, small + large, 0.0) == pytest.approx(4e-3, rel=1e-3)
    assert window_mean_peak(t, small + large[::-1], 0.0) == pytest.approx(4e-3, rel=1e-3)
    # a window starting after the larger pulse sees only the smaller one
    assert window_mean_peak(t, large + small[::-1], 30 * NS) == pytest.approx(2e-3, rel=1e-3)


def test_window_mean_bad_input_fails():
    t, i = pulse(3 * NS)
    with pytest.raises(MeasurementError, match="does not fit"):
        window_mean_peak(t, i, 39.5 * NS)
    with pytest.raises(MeasurementError, match="positive"):
        window_mean_peak(t, i, 0.0, window=0.0)
    with pytest.raises(MeasurementError, match="not increasing"):
        window_mean_peak(t[::-1], i, 0.0)


def test_charge_and_mean_while_high():
    t, i = pulse(4 * NS, height=2e-3, base=0.0)
    assert charge_between(t, i, 0.0, 40 * NS) == pytest.approx(8e-12, rel=1e-3)
    line = np.where(t >= 20 * NS, 1.8, 0.0)
    assert mean_while_high(t, i + 3e-4, line, 0.9) == pytest.approx(3e-4, rel=1e-6)
    with pytest.raises(MeasurementError, match="never rises"):
        mean_while_high(t, i, np.zeros_like(t), 0.9)
    with pytest.raises(MeasurementError, match="not inside"):
        charge_between(t, i, 30 * NS, 50 * NS)


# The re-wake record: wakes after sleeps, an EN drop mid-wake, each judged as the first wake is.

def rewake_record(schedule, errors, tau=40 * NS, delay=50 * NS, ready_after=320 * NS):
    """EN high over each (rise, fall) of schedule (s); after each rise out settles as in record(), but to
    final (1 + error) for that wake's entry of errors until READY, then to FS exactly. Returns t, en, ready, out."""
    t = np.arange(0, schedule[-1][1] + 20 * NS, 0.25 * NS)
    en, ready, out = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for (rise, fall), error in zip(schedule, errors):
        on = (t >= rise) & (t < fall)
        en[on] = VDD
        x = np.maximum(t - rise - delay, 0)
        settling = FS * (1 - np.exp(-x / tau))
        out = np.where(on, np.where(t < rise + ready_after, settling * (1 + error), FS), out)
        if fall - rise > ready_after:
            ready[(t >= rise + ready_after) & (t < fall)] = VDD
    return t, en, ready, out


SCHEDULE = ((100 * NS, 800 * NS), (860 * NS, 1560 * NS), (1760 * NS, 2460 * NS), (2750 * NS, 2950 * NS),
            (3100 * NS, 3800 * NS))


def test_rewake_reads_each_wake_after_the_first():
    # wakes after 60 and 200 ns asleep, an EN drop 200 ns into a wake (not a full wake), then one after 150 ns
    t, en, ready, out = rewake_record(SCHEDULE, (0.0, 0.0, 0.0, 0.0, 0.0))
    full, stretches = wake_windows(t, en)
    assert len(full) == 4 and len(stretches) == 5
    figures = rewake_figures(t, en, ready, out, FS)
    assert [round(sleep) for sleep, _, _ in figures] == [60, 200, 150]
    for _, wake, _ in figures:
        assert wake == pytest.approx(expected_ns(), abs=0.5)  # EN steps on a 0.25 ns grid


@pytest.mark.parametrize("errors, worst", [((0, 0.05, 0, 0, 0), 0), ((0, 0, 0, 0, -0.2), 2)])
def test_rewake_error_stays_with_its_wake(errors, worst):
    # a wake whose output sits off its final until READY reads a larger wake-up than the others
    t, en, ready, out = rewake_record(SCHEDULE, errors)
    wakes = [wake for _, wake, _ in rewake_figures(t, en, ready, out, FS)]
    assert max(range(len(wakes)), key=lambda k: wakes[k]) == worst
    assert max(wakes) == pytest.approx(320, abs=0.5)  # in the band only from READY, when it steps to FS


def test_rewake_needs_two_full_wakes_and_a_sleep_first():
    t, en, ready, out = rewake_record(SCHEDULE[:1], (0.0,))
    with pytest.raises(MeasurementError, match="1 full wakes"):
        rewake_figures(t, en, ready, out, FS)
    t, en, ready, out = rewake_record(SCHEDULE, (0.0,) * 5)
    en[0] = VDD
    with pytest.raises(MeasurementError, match="high at the record's start"):
        rewake_figures(t, en, ready, out, FS)


def test_rewake_front_end_counts_each_wake(tmp_path, monkeypatch, capsys):
    # READY 320 ns after each rise: CLK (rising at 9 ns + n 20 ns) rises 16 times in each window
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    t, en, ready, out = rewake_record(SCHEDULE, (0.0,) * 5)
    write_wrdata(tmp_path / config.REWAKE_FILE, {"time": t, "en": en, "ready": ready, "out": out})
    write_wrdata(tmp_path / config.WAKEUP_FS_FILE, {"fs_on": [FS]})
    write_sequence(tmp_path, config.REWAKE_SEQ_FILE, t, en, ready)
    assert main(["rewake"]) == 0
    figures = printed(capsys)
    assert float(figures["clk_rises"]) == 16
    assert float(figures["vdd_ok_min_pct"]) == pytest.approx(100.0)
    (tmp_path / config.REWAKE_SEQ_FILE).unlink()
    assert main(["rewake"]) == 1
    assert config.REWAKE_SEQ_FILE in capsys.readouterr().err
