# Row column_wakeup: the worst wake over the eight taps (each against its own cell's on-state output) and the
# buses (against the column's), through the front end as the bench calls it.
import math

import numpy as np
import pytest

from stailgm_meas import config
from stailgm_meas.measure import write_wrdata
from stailgm_meas.post import main

NS = 1e-9
VDD = 1.8
CELL_FS = [7.0e-6 + 0.1e-6 * i for i in range(config.COLUMN_CELLS)]  # each cell's own full scale


def edge(t, at):
    return np.clip((t - at) / (0.5 * NS), 0, 1) * VDD


def write_column(folder, taus_ns, en_at=50 * NS, delay=100 * NS, ready_after=320 * NS, fs_bus=None):
    """Each tap settles to its cell's full scale with its own time constant after EN + delay; the buses carry
    the sum. Writes the record and the on-state file as the bench does."""
    t = np.union1d(np.linspace(0, 800 * NS, 4001), [en_at, en_at + 0.5 * NS, en_at + ready_after])
    x = np.maximum(t - en_at - delay, 0)
    columns = {"time": t, "en": edge(t, en_at), "ready": edge(t, en_at + ready_after)}
    for i, (fs, tau) in enumerate(zip(CELL_FS, taus_ns), 1):
        columns[f"tap{i}"] = fs * (1 - np.exp(-x / (tau * NS)))
    columns["bus"] = sum(columns[f"tap{i}"] for i in range(1, config.COLUMN_CELLS + 1))
    write_wrdata(folder / config.COLUMN_WAKEUP_FILE, columns)
    on = {f"fs{i}": [fs] for i, fs in enumerate(CELL_FS, 1)}
    on["fs_bus"] = [sum(CELL_FS) if fs_bus is None else fs_bus]
    write_wrdata(folder / config.COLUMN_WAKEUP_FS_FILE, on)
    # the supply: 2 mA for 3 ns from EN, then 1 mA; FAST from 20 to 120 ns after EN
    ivdd = np.where((t >= en_at) & (t < en_at + 3 * NS), 2e-3, 1e-3)
    fast = np.where((t >= en_at + 20 * NS) & (t < en_at + 120 * NS), VDD, 0.0)
    write_wrdata(folder / config.COLUMN_WAKEUP_SUPPLY_FILE, {"time": t, "en": columns["en"], "ready": columns["ready"],
                                                             "ivdd": ivdd, "fast": fast})
    # the sequencer: CLK at 50 MHz rising at 9 ns + n 20 ns (off READY's edge); VDD_OK dips to 1.0 V for 3 ns, 12 ns after EN
    phase = np.mod(t - 9 * NS, 20 * NS)
    clk = VDD * np.clip(np.minimum(phase, 10.5 * NS - phase) / (0.5 * NS), 0, 1)
    vdd_ok = np.where((t >= en_at + 12 * NS) & (t < en_at + 15 * NS), 1.0, VDD)
    write_wrdata(folder / config.COLUMN_WAKEUP_SEQ_FILE, {"time": t, "en": columns["en"], "clk": clk,
                                                          "ready": columns["ready"], "vdd_ok": vdd_ok})


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def expected_ns(tau_ns, delay_ns=100):
    return delay_ns + tau_ns * math.log(100) - 0.25  # EN's 50% point is 0.25 ns after its start


def test_slow_tap_sets_the_figure(tmp_path, monkeypatch, capsys):
    # cell 8 slower than the rest: on the buses it is one part in eight, on its tap the whole band
    taus = [30] * 7 + [60]
    write_column(tmp_path, taus)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["column_wakeup"]) == 0
    result = figures(capsys)
    assert result["t_wake_ns"] == pytest.approx(expected_ns(60), abs=0.1)
    assert result["worst_output"] == 8
    assert result["t_wake_tap1_ns"] == pytest.approx(expected_ns(30), abs=0.1)
    assert result["t_wake_bus_ns"] < result["t_wake_tap8_ns"]
    # EN at 50.25 ns, READY at 370.25 ns: CLK rises at 69..369 ns
    assert result["clk_rises"] == 16
    assert result["vdd_ok_min_pct"] == pytest.approx(1.0 / VDD * 100)
    assert result["ready_delay_ns"] == pytest.approx(320, abs=0.01)


def test_buses_judged_against_their_own_final(tmp_path, monkeypatch, capsys):
    # the buses' on-state value 2% over their record's end: the buses never settle, the taps do
    write_column(tmp_path, [30] * 8, fs_bus=1.02 * sum(CELL_FS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["column_wakeup"]) == 1
    assert "bus" in capsys.readouterr().err


def test_inverted_tap_fails(tmp_path, monkeypatch, capsys):
    write_column(tmp_path, [30] * 8)
    on_path = tmp_path / config.COLUMN_WAKEUP_FS_FILE
    on = {f"fs{i}": [fs] for i, fs in enumerate(CELL_FS, 1)}
    on["fs3"] = [-CELL_FS[2]]
    on["fs_bus"] = [sum(CELL_FS)]
    write_wrdata(on_path, on)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["column_wakeup"]) == 1
    assert "inverted" in capsys.readouterr().err


# The column's re-wake: a first wake, a sleep and a second wake in one record, each tap against its own cell.

def write_rewake(folder, taus_ns, second_delay_ns=100, en_at=50 * NS, sleep_at=650 * NS, rewake_at=1650 * NS):
    """Taps settle after each EN rise with their own time constants; the second wake's delay may differ."""
    t = np.union1d(np.arange(0, 2700 * NS, 0.5 * NS), [en_at, sleep_at, rewake_at])
    en = edge(t, en_at) - edge(t, sleep_at) + edge(t, rewake_at)
    ready = edge(t, en_at + 320 * NS) - edge(t, sleep_at) + edge(t, rewake_at + 320 * NS)
    columns = {"time": t, "en": en, "ready": ready}
    first = (t >= en_at) & (t < sleep_at)
    second = t >= rewake_at
    for i, (fs, tau) in enumerate(zip(CELL_FS, taus_ns), 1):
        x1 = np.maximum(t - en_at - 100 * NS, 0)
        x2 = np.maximum(t - rewake_at - second_delay_ns * NS, 0)
        columns[f"tap{i}"] = np.where(first, fs * (1 - np.exp(-x1 / (tau * NS))),
                                      np.where(second, fs * (1 - np.exp(-x2 / (tau * NS))), 0.0))
    columns["bus"] = sum(columns[f"tap{i}"] for i in range(1, config.COLUMN_CELLS + 1))
    write_wrdata(folder / config.COLUMN_REWAKE_FILE, columns)
    on = {f"fs{i}": [fs] for i, fs in enumerate(CELL_FS, 1)}
    on["fs_bus"] = [sum(CELL_FS)]
    write_wrdata(folder / config.COLUMN_REWAKE_FS_FILE, on)


@pytest.mark.parametrize("slow", [0, 7])
def test_column_rewake_reads_the_second_wake_of_the_slowest_tap(tmp_path, monkeypatch, capsys, slow):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    taus = [20.0] * config.COLUMN_CELLS
    taus[slow] = 40.0
    write_rewake(tmp_path, taus, second_delay_ns=150)
    assert main(["column_rewake"]) == 0
    out = figures(capsys)
    # the second wake only: 150 ns delay + 40 ns ln 100, from EN's 50% point (0.25 ns after its start)
    assert float(out["t_wake_ns"]) == pytest.approx(150 + 40 * math.log(100) - 0.25, abs=0.5)
    assert float(out["worst_output"]) == slow + 1


def test_column_rewake_without_a_second_wake_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_rewake(tmp_path, [20.0] * config.COLUMN_CELLS, rewake_at=2690 * NS)
    assert main(["column_rewake"]) == 1
    assert "full wakes" in capsys.readouterr().err
