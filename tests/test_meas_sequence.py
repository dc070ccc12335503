# Rows ready_cycles and vdd_ok_wake (and their re-wake forms): CLK rises from EN to READY, and VDD_OK's lowest level
# after EN.
import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.measure import MeasurementError, clk_rises, lowest_after_enable_pct, rewake_sequences, write_wrdata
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


# The re-wake record: each full wake's count and VDD_OK, an EN drop mid-wake skipped.

def rewake_record(wakes, dips=(), end=3200 * NS):
    """EN high over each (rise, fall, edges) of wakes; READY 0.5 ns after the edges-th CLK rise after the rise
    (none if edges is 0: an EN drop), low again with EN; VDD_OK at VDD but for each (start, width, depth) of dips."""
    t = np.arange(0, end, 0.1 * NS)
    en, ready = np.zeros_like(t), np.zeros_like(t)
    rises = 10.25 * NS + 20 * NS * np.arange(200)
    for rise, fall, edges in wakes:
        en += VDD * (ramp(t, rise) - ramp(t, fall))
        if edges:
            ready_at = rises[rises > rise + 0.25 * NS][edges - 1] + 0.25 * NS
            ready += VDD * (ramp(t, ready_at) - ramp(t, fall))
    vdd_ok = np.full_like(t, VDD)
    for start, width, depth in dips:
        vdd_ok[(t >= start) & (t < start + width)] = VDD - depth
    return t, en, clock(t), ready, vdd_ok


def test_each_full_wake_is_counted_and_a_drop_is_skipped():
    # wakes of 16 and 18 rises, an EN drop 200 ns into a wake (no READY), then one of 16
    wakes = [(100 * NS, 800 * NS, 16), (860 * NS, 1560 * NS, 18), (1760 * NS, 1960 * NS, 0),
             (2160 * NS, 2860 * NS, 16)]
    counts = rewake_sequences(*rewake_record(wakes))
    assert [rises for rises, _ in counts] == [16, 18, 16]
    assert all(lowest == pytest.approx(100.0) for _, lowest in counts)


@pytest.mark.parametrize("late", [0, 1], ids=["first_late", "second_late"])
def test_rewake_figures_stay_with_their_wake(late):
    wakes = [(100 * NS, 800 * NS, 17 if late == 0 else 16), (1000 * NS, 1700 * NS, 17 if late == 1 else 16)]
    # VDD_OK dips to 0.62 V 10 ns into the other wake, and to 0 V asleep between them (not counted)
    dip_at = wakes[1 - late][0] + 10 * NS
    counts = rewake_sequences(*rewake_record(wakes, dips=[(dip_at, 3 * NS, 1.0), (900 * NS, 5 * NS, VDD)]))
    assert [rises for rises, _ in counts] == [17 - late, 16 + late]
    lowest = [value for _, value in counts]
    assert lowest[1 - late] == pytest.approx(0.62 / VDD * 100, rel=1e-9)
    assert lowest[late] == pytest.approx(100.0)


def test_rewake_without_ready_fails():
    wakes = [(100 * NS, 800 * NS, 16), (1000 * NS, 1700 * NS, 16)]
    t, en, clk, ready, vdd_ok = rewake_record(wakes)
    ready[t > 900 * NS] = 0
    with pytest.raises(MeasurementError, match="wake at 1e-06 s"):
        rewake_sequences(t, en, clk, ready, vdd_ok)
