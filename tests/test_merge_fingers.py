# layout/merge_fingers.py: parallel fingers become one instance with m and mult, areas kept; bad input fails.
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "merge_fingers" / "block.spice"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XM")]


def params(words):
    return {key: float(value) for key, _, value in (word.partition("=") for word in words[6:])}


def test_parallel_fingers_merge_with_their_junction_sums():
    found = devices(merge_fingers.merge(CASE.read_text()))
    assert len(found) == 4  # X0-X2 together; X3 (gate), X4 (width), X5 (dummy) apart
    first = found[0]
    assert first[1:6] == ["D", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8"]
    p = params(first)
    assert p["m"] == 3 and p["mult"] == 3 and p["w"] == 2.5 and p["l"] == 4
    # X1 is drawn S-G-D: its as and ps are on D; m times the mean gives back each side's sum
    assert 3 * p["ad"] == pytest.approx(1 + 7 + 0.3)
    assert 3 * p["as"] == pytest.approx(3 + 5 + 0.6)
    assert 3 * p["pd"] == pytest.approx(2 + 8 + 1e-6)
    assert 3 * p["ps"] == pytest.approx(4 + 6 + 1.5)
    assert [words[2] for words in found[1:3]] == ["G2", "G"] and params(found[2])["w"] == 5
    assert params(found[3])["ps"] == pytest.approx(1255.5) and params(found[3])["m"] == 1


def test_other_elements_pass_unchanged():
    text = merge_fingers.merge(CASE.read_text())
    assert "X6 D S VSS sky130_fd_pr__res_high_po_2p85 l=15" in text
    assert "Cw0 D S 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends block"


@pytest.mark.parametrize("change, message", [
    (("w=5 l=4", "w=5 l=4 nf=2"), "expected w, l, ad, as, pd, ps only"),
    (("as=0.6", "as=0.6x"), "not a number"),
    (("as=0.6", "0.6"), "not key=value"),
    ((".ends block", ""), "no .ends"),
    (("X6 D S", "+ X6 D S"), "continuation"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(CASE.read_text().replace(*change))


def test_folded_port_list_is_joined():
    text = CASE.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    ports = header.split()[2:]
    folded = text.replace(header, f".subckt block {ports[0]}\n+ {' '.join(ports[1:])}")
    merged = merge_fingers.merge(folded)
    assert f".subckt block {' '.join(ports)}" in merged.splitlines()
    assert devices(merged) == devices(merge_fingers.merge(text))


def test_missing_or_empty_input_fails(tmp_path):
    with pytest.raises(OSError):
        merge_fingers.main(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(merge_fingers.NetlistError, match="no .subckt"):
        merge_fingers.main(str(tmp_path / "empty.spice"), str(tmp_path / "out.spice"))


def test_fingers_on_other_bodies_stay_apart():
    bulks = Path(__file__).parent / "cases" / "merge_fingers" / "bulks.spice"
    found = devices(merge_fingers.merge(bulks.read_text()))
    assert [words[1:6] for words in found] == [["D", "G", "S", "VSS", "sky130_fd_pr__nfet_01v8"],
                                               ["D", "G", "S", "PW", "sky130_fd_pr__nfet_01v8"]]
    on_vss, on_pw = params(found[0]), params(found[1])
    assert on_vss["m"] == 2 and on_pw["m"] == 2
    # each body's junctions its own fingers' (X2 and X3 drawn S-G-D: their as and ps are on D)
    assert 2 * on_vss["ad"] == pytest.approx(1 + 7) and 2 * on_vss["ps"] == pytest.approx(4 + 6)
    assert 2 * on_pw["ad"] == pytest.approx(10 + 70) and 2 * on_pw["ps"] == pytest.approx(40 + 60)
