# Rows ready_cycles and vdd_ok_wake: CLK rises from EN to READY, and VDD_OK's lowest level after EN.
import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.measure import MeasurementError, clk_rises, lowest_after_enable_pct, write_wrdata
from stailgm_meas.post import _sequence

NS = 1e-9
VDD = 1.62


def ramp(t, at, edge=0.5 * NS):
    return np.clip((t - at) / edge, 0, 1)


def clock(t, first_rise=10 * NS, period=20 * NS, high=10 * NS, edge=0.5 * NS):
    """A square clock from 0 V to VDD, rising at first_rise + n period, high for high, with linear edges."""
    phase = np.mod(t - first_rise, period)
    return VDD * np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1)


def sequence_record(en_at=100 * NS, edges=16, dips=(), step=0.1 * NS, end=800 * NS):
    """EN rises at en_at; READY 0.5 ns after the edges-th CLK rise after EN; VDD_OK at VDD but for each (start,
    width, depth) in dips. Returns t, en, clk, ready, vdd_ok."""
    t = np.arange(0, end, step)
    rises = 10 * NS + 20 * NS * np.arange(100)
    after = rises[rises + 0.25 * NS > en_at + 0.25 * NS]
    ready_at = after[edges - 1] + 0.5 * NS
    vdd_ok = np.full_like(t, VDD)
    for start, width, depth in dips:
        vdd_ok[(t >= start) & (t < start + width)] = VDD - depth
    return t, VDD * ramp(t, en_at), clock(t), VDD * ramp(t, ready_at), vdd_ok


def test_sixteen_rises():
    t, en, clk, ready, _ = sequence_record()
    assert clk_rises(t, en, clk, ready) == 16


def test_a_restart_adds_its_cycles():
    t, en, clk, ready, _ = sequence_record(edges=18)
    assert clk_rises(t, en, clk, ready) == 18


def test_falling_edges_are_not_counted():
    # a clock high 3 ns a period: READY 0.5 ns after the 16th rise, so only 15 falls lie between EN and READY
    t, en, _, ready, _ = sequence_record()
    short_high = clock(t, high=3 * NS)
    assert clk_rises(t, en, short_high, ready) == 16
    assert clk_rises(t, en, VDD - short_high, ready) == 15  # its rises are the other's falls


def test_a_rise_just_before_enable_is_not_counted():
    # EN's 50% point 0.3 ns after a CLK rise's (as at EN phase 3 with the pin's load): that rise is not a cycle
    t, en, clk, ready, _ = sequence_record(en_at=110.3 * NS)
    assert clk_rises(t, en, clk, ready) == 16


def test_ready_at_the_rise_is_counted():
    t, en, clk, _, _ = sequence_record()
    rise_16 = 110.25 * NS + 15 * 20 * NS
    ready = VDD * ramp(t, rise_16 - 0.25 * NS)  # READY's 50% point on the 16th rise's
    assert clk_rises(t, en, clk, ready) == 16


def test_clock_that_does_not_toggle_fails():
    t, en, _, ready, _ = sequence_record()
    with pytest.raises(MeasurementError, match="does not toggle"):
        clk_rises(t, en, np.full_like(t, VDD), ready)


def test_ready_before_enable_fails():
    t, en, clk, _, _ = sequence_record()
    with pytest.raises(MeasurementError, match="not after EN"):
        clk_rises(t, en, clk, VDD * ramp(t, 50 * NS))


def test_ready_never_rising_fails():
    t, en, clk, _, _ = sequence_record()
    with pytest.raises(MeasurementError):
        clk_rises(t, en, clk, np.zeros_like(t))


def test_lowest_level_after_enable():
    t, en, _, _, vdd_ok = sequence_record(dips=[(120 * NS, 4 * NS, 1.2)])
    assert lowest_after_enable_pct(t, en, vdd_ok) == pytest.approx((VDD - 1.2) / VDD * 100, rel=1e-9)


def test_a_dip_before_enable_is_not_counted():
    t, en, _, _, vdd_ok = sequence_record(dips=[(50 * NS, 4 * NS, 1.2)])
    assert lowest_after_enable_pct(t, en, vdd_ok) == pytest.approx(100.0, rel=1e-9)


def test_enable_falling_again_fails():
    t, en, _, _, vdd_ok = sequence_record()
    en = en * (1 - ramp(t, 600 * NS) + ramp(t, 650 * NS))  # low 600..650 ns: a sleep and a second wake
    with pytest.raises(MeasurementError, match="one wake expected"):
        lowest_after_enable_pct(t, en, vdd_ok)


def write_sequence(folder, name, **options):
    t, en, clk, ready, vdd_ok = sequence_record(**options)
    write_wrdata(folder / name, {"time": t, "en": en, "clk": clk, "ready": ready, "vdd_ok": vdd_ok})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["worst_first", "worst_last"])
def test_worst_of_records_in_both_orders(tmp_path, order):
    # one record late (18 rises) and clean, the other on time with a dip to 0.42 V: each figure is its own worst
    records = [{"edges": 18}, {"edges": 16, "dips": [(115 * NS, 3 * NS, 1.2)]}]
    names = config.WAKEUP_SEQ_FILES[:2]
    for name, k in zip(names, order):
        write_sequence(tmp_path, name, **records[k])
    figures = dict(_sequence(tmp_path, names))
    assert figures["clk_rises"] == 18
    assert figures["vdd_ok_min_pct"] == pytest.approx(0.42 / VDD * 100, rel=1e-9)


def test_missing_column_fails(tmp_path):
    t, en, clk, ready, _ = sequence_record()
    write_wrdata(tmp_path / config.WAKEUP_SEQ_FILES[0], {"time": t, "en": en, "clk": clk, "ready": ready})
    with pytest.raises(MeasurementError, match="vdd_ok"):
        _sequence(tmp_path, config.WAKEUP_SEQ_FILES[:1])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        _sequence(tmp_path, config.WAKEUP_SEQ_FILES[:1])
