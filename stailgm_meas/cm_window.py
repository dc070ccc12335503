"""Table of the headroom and plane runs at the common-mode windows' ends (make cm-window), one row a run folder.

Each folder is one `signoff sim CONFIG headroom plane --corner C --at NAME=VALUE`, named END__CORNER (x_cm-1.015__tt).
"""
import argparse
import re
import sys
from pathlib import Path

GROUPS = ("sink", "quad", "mirror", "cascode")  # the pairs and followers keep 0.7 V and more
FIGURES = ("margin_worst_mv", "plane_pct_fs", *(f"margin_{group}_mv" for group in GROUPS))


def read_log(text):
    """The figures and the headroom bench's worst device from a run.log or post.log."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", text, flags=re.MULTILINE)
        if values:
            found[name] = float(values[-1])
    device = re.findall(r"^worst device: (\S+)", text, flags=re.MULTILINE)
    if device:
        found["worst_device"] = device[-1]
    return found


def read_run(folder):
    figures = {}
    for log in sorted(folder.glob("spec/*/*/run.log")) + sorted(folder.glob("spec/*/*/post.log")):
        figures |= read_log(log.read_text(errors="replace"))
    return figures


def cell(figures, name, digits):
    return f"{figures[name]:.{digits}f}" if name in figures else "no figure"


def table(root):
    lines = ["| end | corner | headroom (mV) | worst device | " + " | ".join(GROUPS) + " (mV) | plane (% FS) |",
             "|---|---|---|---|" + "---|" * len(GROUPS) + "---|"]
    for folder in sorted(path for path in root.iterdir() if path.is_dir() and "__" in path.name):
        end, corner = folder.name.split("__", 1)
        figures = read_run(folder)
        groups = " | ".join(cell(figures, f"margin_{group}_mv", 0) for group in GROUPS)
        lines.append(f"| {end.replace('-', ' = ')} | {corner} | {cell(figures, 'margin_worst_mv', 0)} | "
                     f"{figures.get('worst_device', '')} | {groups} | {cell(figures, 'plane_pct_fs', 2)} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    args = parser.parse_args()
    if not args.folder.is_dir():
        sys.exit(f"{args.folder}: no such folder")
    text = table(args.folder)
    (args.folder / "table.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
