# benches/column_open.spice is a copy of stailgm_column_cells with cells 1 and 8 open: it must stay in step.
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subckt(path, name):
    """The subckt's lines, continuation lines joined, comments dropped."""
    text = (ROOT / path).read_text()
    body = re.search(rf"^\.subckt {name} .*?^\.ends\b", text, re.M | re.S).group(0)
    lines = []
    for line in body.splitlines():
        if line.startswith("*") or not line.strip():
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def test_open_column_matches_the_column():
    column = subckt("spice/stailgm_column.spice", "stailgm_column_cells")
    open_column = subckt("benches/column_open.spice", "stailgm_column_open")
    loops = {n: f"GPF{n} GPM{n} GNF{n} GNM{n}" for n in (1, 8)}
    expected = [column[0].replace("stailgm_column_cells", "stailgm_column_open") + f" {loops[1]} {loops[8]}"]
    # an open cell takes the follower wells that stailgm_cell_closed puts beside its cell, on the same nets
    closed = subckt("spice/stailgm_cell.spice", "stailgm_cell_closed")
    wells = next(line for line in closed if line.startswith("xwells "))
    for line in column[1:-1]:
        name = line.split()[0]
        expected.append(line)
        if name in ("xcell1", "xcell8"):
            n = name[-1]
            expected[-1] = line.replace("stailgm_cell_closed", f"{loops[int(n)]} stailgm_cell")
            ports = {"GP": f"GPF{n}", "GN": f"GNF{n}"}
            words = [ports.get(w, w.replace("xc.", f"{name}.")) for w in wells.split()[1:]]
            expected.append(" ".join([f"{name}_wells"] + words))
    assert open_column[:-1] == expected
