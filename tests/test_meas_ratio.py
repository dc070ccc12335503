# The ratio bench's device finding and arithmetic: IP/(3 IT) from a drawn Y side's renumbered devices.
from pathlib import Path

import pytest

from stailgm_meas.measure import MeasurementError
from stailgm_meas.model import run_ngspice
from stailgm_meas.ratio import TAILS, classify, deck, probe, ratio, read_printed, subckt_devices

CASE = Path(__file__).parent / "cases" / "meas_ratio" / "steer_extracted.spice"


def test_finds_the_tail_and_every_sink_by_its_nets():
    tail, sinks = classify(subckt_devices(CASE.read_text(), "stailgm_steer"))
    # both fingers of MT, whichever way round; not MPN (QSR), not the dummy, not the other subckt's device
    assert [name for name, _ in tail] == ["X0", "X1"]
    assert {port: [name for name, _ in found] for port, found in sinks.items()} == {
        "TA1": ["X4", "X5"], "TA2": ["X6"], "TA3": ["X7"], "TB1": ["X8"], "TB2": ["X9"], "TB3": ["X10"]}
    assert probe(*tail[0]) == "@m.xdut.xcell.xc.xsteer.x0.msky130_fd_pr__pfet_01v8[id]"


def test_missing_subckt_tail_or_sink_fails():
    text = CASE.read_text()
    with pytest.raises(MeasurementError, match="no .subckt stailgm_steer"):
        subckt_devices(text.replace(".subckt stailgm_steer", ".subckt steer_x"), "stailgm_steer")
    no_tail = text.replace("X0 QS PBIAS VDDA VDDA", "X0 QS PBIAS VDDX VDDA").replace("X1 VDDA PBIAS qs", "X1 VDDA NBIAS qs")
    with pytest.raises(MeasurementError, match="no quad tail"):
        classify(subckt_devices(no_tail, "stailgm_steer"))
    no_sink = text.replace("X9 VSS NBIAS TB2 VSS", "X9 VSS PBIAS TB2 VSS")
    with pytest.raises(MeasurementError, match="no sink on TB2"):
        classify(subckt_devices(no_sink, "stailgm_steer"))


def test_a_mosfet_with_its_nets_out_of_place_fails():
    text = CASE.read_text().replace("X7 TA3 NBIAS VSS VSS sky130", "X7 TA3 NBIAS VSS sky130")
    with pytest.raises(MeasurementError, match="X7: a MOSFET needs four nets"):
        subckt_devices(text, "stailgm_steer")


def test_ratio_is_ip_over_three_mean_sinks():
    # IP 75 uA; sinks 24, 25, 24, 23, 26, 24 uA (mean 24.333): 75 / 73 = 1.027397; signs do not matter
    sinks = [24e-6, 25e-6, 24e-6, 23e-6, 26e-6, 24e-6]
    assert ratio(-75e-6, sinks) == pytest.approx(75 / 73, rel=1e-12)
    assert ratio(75e-6, [-value for value in sinks[::-1]]) == pytest.approx(75 / 73, rel=1e-12)
    # a factor of two in IP is not lost to the mean
    assert ratio(150e-6, sinks) == pytest.approx(2 * 75 / 73, rel=1e-12)


def test_ratio_refuses_dead_or_short_input():
    with pytest.raises(MeasurementError, match="not biased"):
        ratio(0.0, [24e-6] * 6)
    with pytest.raises(MeasurementError, match="not biased"):
        ratio(75e-6, [24e-6] * 5 + [0.0])
    with pytest.raises(MeasurementError, match="5 sink currents"):
        ratio(75e-6, [24e-6] * 5)


def test_read_printed_takes_each_name_once():
    log = "ip_zero = 7.3e-05\nit_zero_ta1 = 2.4e-05\nnoise\nit_zero_ta1x = 1\n"
    assert read_printed(log, ["ip_zero", "it_zero_ta1"]) == {"ip_zero": 7.3e-05, "it_zero_ta1": 2.4e-05}
    with pytest.raises(MeasurementError, match="it_zero_ta2: printed 0 times"):
        read_printed(log, ["it_zero_ta2"])
    with pytest.raises(MeasurementError, match="ip_zero: printed 2 times"):
        read_printed(log + "ip_zero = 1e-05\n", ["ip_zero"])


def test_deck_sums_every_finger_at_both_points(tmp_path):
    (tmp_path / "build/seq").mkdir(parents=True)
    (tmp_path / "build/seq/cells.txt").write_text("sky130_fd_sc_hd__inv_2\n")
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted/wake_gate_cells.txt").write_text("sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2\n")
    tail, sinks = classify(subckt_devices(CASE.read_text(), "stailgm_steer"))
    text = deck(tmp_path, "h.spice", "n.spice", tail, sinks)
    assert text.count("alterparam point=") == 2 and "point=0.2" in text
    assert "let ip_zero = abs(@m.xdut.xcell.xc.xsteer.x0." in text and "+ abs(@m.xdut.xcell.xc.xsteer.x1." in text
    assert "let it_fs_ta1 = abs(@m.xdut.xcell.xc.xsteer.x4.msky130_fd_pr__nfet_01v8[id]) + abs(" in text
    assert all(f"print it_fs_{port.lower()}" in text for port in TAILS)
    # the sequencer's and the wake gates' kit cells, each included once
    assert text.count("sky130_fd_sc_hd__inv_2.spice") == 1 and text.count("sky130_fd_sc_hd__inv_1.spice") == 1


DECOYS = Path(__file__).parent / "cases" / "meas_ratio" / "steer_decoys.spice"
READY_LEVELS = Path(__file__).parent / "cases" / "meas_ratio" / "ready_levels.spice"


def test_devices_one_net_or_type_off_are_not_counted():
    tail, sinks = classify(subckt_devices(DECOYS.read_text(), "stailgm_steer"))
    assert [name for name, _ in tail] == ["X0"]
    assert {port: [name for name, _ in found] for port, found in sinks.items()} == {
        "TA1": ["X3"], "TA2": ["X4"], "TA3": ["X5"], "TB1": ["X6"], "TB2": ["X7"], "TB3": ["X8"]}


def _ready_guards(text):
    """The control lines after each op of a ratio deck up to its first let: the checks made at that point."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line == "op"]
    guards = []
    for n in starts:
        end = next(m for m in range(n + 1, len(lines)) if lines[m].startswith("let "))
        guards.append(lines[n + 1:end])
    return guards


@pytest.mark.parametrize("ready_level, passes", [(0.0, False), (1.6, False), (1.75, True), (1.8, True)])
def test_deck_fails_its_run_unless_ready_is_high(tmp_path, ready_level, passes):
    # the deck's own checks after each op, run in ngspice on READY at a level: under 95% of the logic supply the
    # run must fail as run_ngspice reads it
    (tmp_path / "build/seq").mkdir(parents=True)
    (tmp_path / "build/seq/cells.txt").write_text("sky130_fd_sc_hd__inv_2\n")
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "build/extracted/wake_gate_cells.txt").write_text("sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2\n")
    tail, sinks = classify(subckt_devices(CASE.read_text(), "stailgm_steer"))
    guards = _ready_guards(deck(tmp_path, "h.spice", "n.spice", tail, sinks))
    assert len(guards) == 2 and all(guards)
    for guard in guards:
        lines = ["ready guard", f".param ready_level={ready_level}", READY_LEVELS.read_text(), ".control",
                 "set num_threads=1", "op", *guard, ".endc", ".end"]
        (tmp_path / "guard.sp").write_text("\n".join(lines) + "\n")
        if passes:
            run_ngspice(tmp_path, "guard")
        else:
            with pytest.raises(MeasurementError, match="READY is low"):
                run_ngspice(tmp_path, "guard")
