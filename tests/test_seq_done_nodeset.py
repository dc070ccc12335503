# seq/done_nodeset.py: done-state nodesets whose flop nodes exist in the extracted cell and in the --schematic one.
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/seq_done_nodeset"
FLOPS = ("xpwr_flop", "xfastc_end_flop", "xfast_end_flop", "xrelease_flop", "xready_flop")


def generate(*extra):
    return subprocess.run([sys.executable, str(ROOT / "seq/done_nodeset.py"), str(CASE / "wake.spice"),
                           "--prefix", "xdut.xseq", *extra], capture_output=True, text=True)


def done_nodes():
    spec = importlib.util.spec_from_file_location("done_nodeset", ROOT / "seq/done_nodeset.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.DONE_NODES


def test_flop_nodes_checked_and_written():
    run = generate("--extracted", str(CASE / "dfrtp_extracted.spice"), "--schematic", str(CASE / "dfrtp_schematic.spice"))
    assert run.returncode == 0, run.stderr
    names = re.findall(r"v\(([^)=]+)\)=", run.stdout)
    for flop in FLOPS:
        inner = [name for name in names if name.startswith(f"xdut.xseq.{flop}.")]
        assert len(inner) == len(done_nodes()) == 11, flop
    assert not any("#" in name for name in names)
    assert "xdut.xseq.xg_count_0_flop.a_1108_47" not in names  # the counter's state does not matter
    assert {"xdut.xseq.pwr_q", "xdut.xseq.ready_q", "xdut.xseq.release_d", "xdut.xseq.pwr_d",
            "xdut.clamp_b", "xdut.fast_b", "xdut.fastc_b", "xdut.pwr", "xdut.vdd_ok", "xdut.xseq.awake"} <= set(names)
    assert re.search(r"v\(xdut\.pwr\)=\{vdd_logic\}", run.stdout) and "v(xdut.pwr_b)=0" in run.stdout


def test_high_follows_the_logic_supply():
    run = generate()
    assert run.returncode == 0, run.stderr
    assert "v(xdut.xseq.xready_flop.a_1108_47)={vdd_logic}" in run.stdout
    assert "v(xdut.xseq.xready_flop.a_1283_21)=0" in run.stdout


def test_kit_names_with_hash_fail():
    # the kit's own netlist names the nodes a_1108_47#: a --schematic run on it would ignore every nodeset
    run = generate("--schematic", str(CASE / "dfrtp_kit.spice"))
    assert run.returncode != 0
    assert "has no node a_27_47" in run.stderr


def test_macro_netlists_have_the_flop_nodes():
    for path in ("build/extracted/sky130_fd_sc_hd__dfrtp_1.spice", "build/kit/sky130_fd_sc_hd__dfrtp_1.spice"):
        netlist = ROOT / path
        assert netlist.exists(), f"{path} is missing: run make all"
        nodes = set(re.findall(r"\S+", netlist.read_text()))
        missing = [node for node in done_nodes() if node not in nodes]
        assert not missing, f"{path} lacks {missing}"


def test_a_missing_event_flop_fails():
    run = subprocess.run([sys.executable, str(ROOT / "seq/done_nodeset.py"), str(CASE / "wake_missing_event.spice"),
                          "--prefix", "xdut.xseq"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "expected one dfrtp driving pwr_q, found 0" in run.stderr


def test_two_drivers_of_an_event_net_fail():
    run = subprocess.run([sys.executable, str(ROOT / "seq/done_nodeset.py"), str(CASE / "wake_two_ready.spice"),
                          "--prefix", "xdut.xseq"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "expected one dfrtp driving ready_q, found 2" in run.stderr
