# The macro configurations share signoff/macro.toml, which lists every kit cell of the synthesised sequencer with extracted junctions.
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_every_sequencer_cell_is_listed_extracted():
    cells_file = ROOT / "build/seq/cells.txt"
    assert cells_file.exists(), "build/seq/cells.txt is missing: run make seq"
    used = set(cells_file.read_text().split())
    assert used, "build/seq/cells.txt lists no cells"
    config = tomllib.loads((ROOT / "signoff/macro.toml").read_text())
    listed = {cell["name"]: cell.get("parasitics") for cell in config["cell"]}
    missing = sorted(name for name in used if listed.get(name) != "c")
    assert not missing, f"kit cells used by the sequencer but not listed with parasitics = \"c\": {missing}"
