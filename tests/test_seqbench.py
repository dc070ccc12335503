# Sequencer bench checks: an ideal sequencer's waveforms pass, each kind of slip is counted, bad input fails.
import numpy as np
import pytest

from stailgm_meas import seqbench
from stailgm_meas.measure import MeasurementError

VLOGIC = 1.8
FS = 23e-6
RELEASE, LAG = 8, 2


def ideal_run(release=RELEASE, lag=LAG, out_scale=1.0, asleep_level=0.0, wakes=seqbench.WAKES):
    """Waveforms of a sequencer that does what the bench expects, sampled every 0.1 ns; the output is
    asleep_level FS while clamped."""
    t = np.arange(0, seqbench.STOP, 0.1e-9)
    phase = np.mod(t - 10e-9, 20e-9)
    clock = np.where((t >= 10e-9) & (phase < 10e-9), VLOGIC, 0.0)
    enable, ready, clamp = np.zeros_like(t), np.zeros_like(t), np.full_like(t, VLOGIC)
    rises = 10.25e-9 + 20e-9 * np.arange(200)
    for rise, fall in wakes:
        en_mid = rise + 0.25e-9
        enable[(t >= en_mid) & (t < fall + 0.25e-9)] = VLOGIC
        edges = rises[rises > en_mid]
        release_at, ready_at = edges[release - 1] + 1e-9, edges[release + lag - 1] + 1e-9
        if ready_at < fall:
            clamp[(t >= release_at) & (t < fall + 0.25e-9)] = 0.0
            ready[(t >= ready_at) & (t < fall + 0.25e-9)] = VLOGIC
    sleep = VLOGIC - enable
    # PWR from edge 4, FASTC from EN to edge 6, FAST from EN to edge 7, each 1 ns after its edge
    pwr, fastc, fast = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for rise, fall in wakes:
        en_mid = rise + 0.25e-9
        edges = rises[rises > en_mid] + 1e-9
        awake = (t < fall + 0.25e-9)
        pwr[(t >= edges[3]) & awake] = VLOGIC
        fastc[(t >= en_mid) & (t < edges[5]) & awake] = VLOGIC
        fast[(t >= en_mid) & (t < edges[6]) & awake] = VLOGIC
    out = np.where(clamp > 0, asleep_level * FS, FS * out_scale)
    return {"time": t, "clock": clock, "enable": enable, "ready_out": ready, "sleep_out": sleep,
            "pwr_out": pwr, "fastc_out": fastc, "fast_out": fast, "clamp_out": clamp, "out": out}


def test_ideal_sequencer_passes():
    assert seqbench.check_run(ideal_run(), VLOGIC, FS, RELEASE, RELEASE + LAG) == []


def test_release_an_edge_late_is_counted():
    failures = seqbench.check_run(ideal_run(release=RELEASE + 1), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert any("released on edge 9, expected 8" in f for f in failures)


def test_ready_an_edge_early_is_counted():
    failures = seqbench.check_run(ideal_run(lag=LAG - 1), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert any("READY on edge 9, release on edge 8" in f for f in failures)


@pytest.mark.parametrize("scale, failing", [(1.005, False), (0.98, True), (1.02, True)])
def test_product_while_ready_within_one_percent(scale, failing):
    failures = seqbench.check_run(ideal_run(out_scale=scale), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert any("off the on-state product" in f for f in failures) == failing


def test_unclamped_output_asleep_is_counted():
    failures = seqbench.check_run(ideal_run(asleep_level=0.5), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert any("output difference above 1% FS" in f for f in failures)


@pytest.mark.parametrize("level, failing", [(0.005, False), (-0.005, False), (0.015, True), (-0.015, True)])
def test_asleep_output_within_one_percent(level, failing):
    # 1% FS either way, in each asleep window but the 2 ns EN drop (too short to settle): five
    failures = seqbench.check_run(ideal_run(asleep_level=level), VLOGIC, FS, RELEASE, RELEASE + LAG)
    asleep = [f for f in failures if "output difference above 1% FS" in f]
    assert len(asleep) == (5 if failing else 0)
    assert len(failures) == len(asleep)


def test_ready_an_edge_late_is_counted():
    # READY on edge 11 after release on 8: every full wake (all but the 4-edge one cut by the EN drop)
    failures = seqbench.check_run(ideal_run(lag=LAG + 1), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert failures == [f for f in failures if "READY on edge 11, release on edge 8" in f]
    assert len(failures) == len(seqbench.WAKES) - 1


# Long wakes (25 edges each) and the EN drop: READY's edge limit is judged without the drop guard in the way.
LONG_WAKES = ((305e-9, 800e-9), (1315e-9, 1400e-9), (1402e-9, 1900e-9))


@pytest.mark.parametrize("release, failing", [(14, False), (15, True)])
def test_ready_limit_is_edge_16(release, failing):
    failures = seqbench.check_run(ideal_run(release=release, wakes=LONG_WAKES), VLOGIC, FS, release, release + LAG,
                                  wakes=LONG_WAKES)
    if failing:
        assert len(failures) == 2 and all("READY on edge 17, release on edge 15" in f for f in failures)
    else:
        assert failures == []


def dropped_wake_run(name):
    """ideal_run with NAME (clamp_out falling or ready_out rising) moved to the EN drop's wake (1315..1400 ns),
    from its second edge (1350.25 ns) to EN's fall."""
    data = ideal_run()
    t = data["time"]
    inside = (t >= 1351.25e-9) & (t < 1400.25e-9)
    data[name] = np.where(inside, 0.0 if name == "clamp_out" else VLOGIC, data[name])
    return data


@pytest.mark.parametrize("name", ["clamp_out", "ready_out"])
def test_release_or_ready_in_a_dropped_wake_is_counted(name):
    failures = seqbench.check_run(dropped_wake_run(name), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert len(failures) == 1
    assert failures[0].startswith("wake 3 (EN at 1315.") and "released or READY within 4 edges" in failures[0]


def test_a_schedule_other_than_the_run_fails():
    with pytest.raises(MeasurementError, match="EN rose"):
        seqbench.check_run(ideal_run(wakes=seqbench.WAKES[:3]), VLOGIC, FS, RELEASE, RELEASE + LAG)


def test_missing_column_and_bad_full_scale_fail():
    data = ideal_run()
    del data["fast_out"]
    with pytest.raises(MeasurementError, match="no column fast_out"):
        seqbench.check_run(data, VLOGIC, FS, RELEASE, RELEASE + LAG)
    with pytest.raises(MeasurementError, match="full scale"):
        seqbench.check_run(ideal_run(), VLOGIC, 0.0, RELEASE, LAG)


def test_en_pwl_keeps_its_edges_in_order():
    assert seqbench.en_pwl(((100e-9, 200e-9),), 1.8) == \
        "0.0000n 0.0000 100.0000n 0.0000 100.5000n 1.8000 200.0000n 1.8000 200.5000n 0.0000"
    with pytest.raises(MeasurementError, match="out of order"):
        seqbench.en_pwl(((100e-9, 200e-9), (150e-9, 300e-9)), 1.8)


def test_read_params(tmp_path):
    (tmp_path / "p.txt").write_text("PWR_EDGE=4 RELEASE_EDGE=8 READY_EDGE=10\n")
    assert seqbench.read_params(tmp_path / "p.txt") == (8, 10)
    (tmp_path / "q.txt").write_text("RELEASE_EDGE=8 READY_LAG=2\n")
    with pytest.raises(MeasurementError, match="READY_EDGE"):
        seqbench.read_params(tmp_path / "q.txt")


# Each output level check on its own: one slip that only that check can see, so the run has that one failure.

def window(data, name, start_ns, end_ns, level):
    t = data["time"]
    data[name] = np.where((t >= start_ns * 1e-9) & (t < end_ns * 1e-9), level, data[name])
    return data


def test_fast_copy_off_at_the_start_is_counted():
    # wake 1 starts at 305 ns: the bias block's fast copy is late by 15 ns
    failures = seqbench.check_run(window(ideal_run(), "fastc_out", 305, 320, 0.0), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert len(failures) == 1
    assert failures[0].startswith("wake 1 (EN at 305.") and "fast copy (FASTC) not on" in failures[0]


def test_fast_on_while_awake_is_counted():
    # wake 1 has READY from 491 ns: FAST comes back for 20 ns after it, the clamp still open
    failures = seqbench.check_run(window(ideal_run(), "fast_out", 500, 520, VLOGIC), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert len(failures) == 1
    assert failures[0].startswith("wake 1 (EN at 305.") and "FAST, FASTC or CLAMP high, or PWR low, while READY is up" in failures[0]


def test_ready_high_while_counting_is_counted():
    # READY rises in the 2 ns EN drop before wake 4 (too short an asleep window to judge) and stays up to
    # 1420 ns, into wake 4's count; its one rise inside wake 4 is still the right edge
    failures = seqbench.check_run(window(ideal_run(), "ready_out", 1401, 1420, VLOGIC), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert len(failures) == 1
    assert failures[0].startswith("wake 4 (EN at 1402.") and "outputs while counting" in failures[0]


def test_sleep_low_while_asleep_is_counted():
    # asleep from wake 1's fall at 700 ns to wake 2 at 909.5 ns: SLEEP drops for 50 ns
    failures = seqbench.check_run(window(ideal_run(), "sleep_out", 750, 800, 0.0), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert len(failures) == 1
    assert failures[0].startswith("asleep 700.") and "outputs not SLEEP high" in failures[0]


def with_level(name, start, end, level):
    """ideal_run with NAME held at level (V) from start to end (s)."""
    data = ideal_run()
    t = data["time"]
    data[name] = np.where((t >= start) & (t < end), level, data[name])
    return data


# Wake 1: EN at 305 ns, PWR at 371 ns (edge 4), FASTC off at 411 ns (edge 6), clamp released at 451 ns (edge 8),
# READY at 491 ns (edge 10), EN falls at 700 ns.
@pytest.mark.parametrize("name, start, end, level, message", [
    ("fastc_out", 305e-9, 320e-9, 0.0, "wake 1 (EN at 305.25 ns): the bias block's fast copy (FASTC) not on"),
    ("fast_out", 305e-9, 320e-9, 0.0, "wake 1 (EN at 305.25 ns): the cells' slices (FAST) not on"),
    ("sleep_out", 350e-9, 400e-9, VLOGIC, "wake 1 (EN at 305.25 ns): outputs while counting"),
    ("fast_out", 550e-9, 600e-9, VLOGIC, "wake 1 (EN at 305.25 ns): FAST, FASTC or CLAMP high, or PWR low"),
    ("fastc_out", 550e-9, 600e-9, VLOGIC, "wake 1 (EN at 305.25 ns): FAST, FASTC or CLAMP high, or PWR low"),
    ("pwr_out", 550e-9, 600e-9, 0.0, "wake 1 (EN at 305.25 ns): FAST, FASTC or CLAMP high, or PWR low"),
    ("clamp_out", 550e-9, 700.25e-9, VLOGIC, "wake 1 (EN at 305.25 ns): FAST, FASTC or CLAMP high, or PWR low"),
    ("sleep_out", 100e-9, 200e-9, 0.0, "asleep 0.0..305.2 ns: outputs not SLEEP high"),
    ("fast_out", 100e-9, 200e-9, VLOGIC, "asleep 0.0..305.2 ns: outputs not SLEEP high"),
    ("fastc_out", 100e-9, 200e-9, VLOGIC, "asleep 0.0..305.2 ns: outputs not SLEEP high"),
    ("pwr_out", 100e-9, 200e-9, VLOGIC, "asleep 0.0..305.2 ns: outputs not SLEEP high"),
    ("clamp_out", 100e-9, 200e-9, 0.0, "asleep 0.0..305.2 ns: outputs not SLEEP high"),
    ("ready_out", 100e-9, 200e-9, VLOGIC, "asleep 0.0..305.2 ns: outputs not SLEEP high"),
])
def test_each_control_output_is_judged_on_its_own(name, start, end, level, message):
    # one output wrong in one window, the product untouched: one failure, in that window
    failures = seqbench.check_run(with_level(name, start, end, level), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert len(failures) == 1 and failures[0].startswith(message), failures


@pytest.mark.parametrize("name, level", [("ready_out", VLOGIC), ("clamp_out", 0.0)])
def test_ready_or_release_mid_count_is_counted(name, level):
    # READY up or the clamp open mid-count shows as an extra edge of that wake
    failures = seqbench.check_run(with_level(name, 350e-9, 400e-9, level), VLOGIC, FS, RELEASE, RELEASE + LAG)
    assert len(failures) == 1 and failures[0].startswith("wake 1 (EN at 305.25 ns)"), failures
