# seq/done_nodeset.py: done-state nodesets whose flop nodes exist in the extracted cell and in the --schematic one.
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/seq_done_nodeset"
FLOPS = ("xrelease_flop", "xg_ready_lag_flop", "xready_flop")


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
    assert {"xdut.xseq.release_q", "xdut.xseq.ready_q", "xdut.xseq.release_d",
            "xdut.clamp_b", "xdut.fast_b"} <= set(names)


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


def test_lag_flop_found_by_its_net_whatever_synthesis_names_it():
    # FAST_LAG = 1: the READY-lag flop's net also drives FAST, and synthesis may name it fast_end
    run = subprocess.run([sys.executable, str(ROOT / "seq/done_nodeset.py"), str(CASE / "wake_fast_lag.spice"),
                          "--prefix", "xdut.xseq"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    names = re.findall(r"v\(([^)=]+)\)=", run.stdout)
    for flop in FLOPS:
        assert len([name for name in names if name.startswith(f"xdut.xseq.{flop}.")]) == 11, flop
    assert "xdut.xseq.fast_end" in names and "xdut.xseq.ready_d1" not in names


def test_ready_flop_off_the_chain_fails():
    run = subprocess.run([sys.executable, str(ROOT / "seq/done_nodeset.py"), str(CASE / "wake_broken_chain.spice"),
                          "--prefix", "xdut.xseq"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "neither release_q nor one flop on release_q" in run.stderr
