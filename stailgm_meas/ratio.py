"""The quad tail over the tail sinks, IP/(3 IT), read in the macro from the drawn Y side (a signoff command).

The drawn block's devices are renumbered by extraction, so they are found by their nets: the quad tail is every
device between VDDA and QS on PBIAS, a tail sink every device from a tail port to VSS on NBIAS. A deck of the macro
then reads their currents at X = Y = 0 and at X = Y = +200 mV and prints IP/(3 IT), IT the mean of the six sinks.
"""
import os
import re
import sys
from pathlib import Path

from .measure import MeasurementError
from .model import kit_cell_names, run_ngspice

TAILS = ("TA1", "TA2", "TA3", "TB1", "TB2", "TB3")
POINTS = (("zero", 0.0), ("fs", 0.2))  # X = Y at each point (V, differential)
NGSPICE_TIMEOUT = 600  # s


def subckt_devices(netlist, name):
    """The MOSFETs of one .subckt as (instance, drain, gate, source, model), continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, devices, found = False, [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == name:
            inside, found = True, True
        elif head == ".ends" and inside:
            inside = False
        elif inside and head.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            model = next((word for word in nets if word.startswith("sky130_fd_pr__") and "fet" in word), None)
            if model is None:
                continue
            if nets.index(model) != 4:
                raise MeasurementError(f"{name}: {words[0]}: a MOSFET needs four nets before its model: {line}")
            # SPICE nets are case-blind: Magic writes ports as labelled and inner nets in lower case
            devices.append((words[0], nets[0].upper(), nets[1].upper(), nets[2].upper(), model))
    if not found:
        raise MeasurementError(f"no .subckt {name} in the netlist")
    return devices


def classify(devices):
    """Quad tail (VDDA-QS on PBIAS, pfet) and the sinks by tail (tail-VSS on NBIAS, nfet); each must be there."""
    tail, sinks = [], {port: [] for port in TAILS}
    for instance, drain, gate, source, model in devices:
        ends = {drain, source}
        if "pfet" in model and gate == "PBIAS" and ends == {"VDDA", "QS"}:
            tail.append((instance, model))
        elif "nfet" in model and gate == "NBIAS" and "VSS" in ends and len(ends & set(TAILS)) == 1:
            sinks[(ends & set(TAILS)).pop()].append((instance, model))
    if not tail:
        raise MeasurementError("no quad tail: no pfet from VDDA to QS with its gate on PBIAS")
    empty = [port for port, found in sinks.items() if not found]
    if empty:
        raise MeasurementError(f"no sink on {', '.join(empty)}: no nfet from it to VSS with its gate on NBIAS")
    return tail, sinks


def probe(instance, model, path="xdut.xcell.xc.xsteer"):
    return f"@m.{path}.{instance.lower()}.m{model}[id]"


def ratio(ip, it):
    """IP over three times the mean sink current; currents as magnitudes."""
    ip, it = abs(ip), [abs(value) for value in it]
    if len(it) != len(TAILS):
        raise MeasurementError(f"{len(it)} sink currents, need {len(TAILS)}")
    if ip == 0 or min(it) == 0:
        raise MeasurementError("a quad tail or sink carries no current: the Y side is not biased")
    return ip / (3 * sum(it) / len(it))


def deck(root, header, netlist, tail, sinks):
    """The macro at each point, the sequencer done, printing each group's summed current."""
    cells = " ".join(f".include {root / 'build/xschem' / cell}.spice\n" for cell in
                     ("stailgm_header", "stailgm_bias", "stailgm_localbias", "stailgm_casbias", "stailgm_eltp", "stailgm_mirror",
                      "stailgm_clamp", "stailgm_sleep", "stailgm_monitor"))
    kit = " ".join(f".include {root / 'build/extracted' / cell}.spice\n" for cell in kit_cell_names(root))
    ip = " + ".join(f"abs({probe(*device)})" for device in tail)  # a finger drawn D-S swapped reads negative
    lines = [f"stailgm ratio: IP/(3 IT) at X = Y = 0 and +200 mV",
             f".include {header}", f".include {netlist}", cells.replace("\n ", "\n").rstrip(),
             kit.replace("\n ", "\n").rstrip(),
             f".include {root / 'benches/fixture.spice'}", f".include {root / 'build/seq/seq_done.spice'}",
             f".include {root / 'benches/mirror_nodeset_schematic.spice'}",
             f".include {root / 'spice/stailgm.spice'}", f".include {root / 'spice/stailgm_cell.spice'}",
             f".include {root / 'build/seq/stailgm_wake.spice'}",
             ".param point=0", "Vxd xd 0 {point}", "Vyd yd 0 {point}", "Ven en_s 0 {vdd_logic}",
             "Ren en_s en 1k", "Vclk clk_s 0 0", "Rclk clk_s clk 1k",
             "xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm", ".control", "set num_threads=1"]
    for name, value in POINTS:
        lines += [f"alterparam point={value}", "reset", "op",
                  "if v(ready) < 0.95*v(vlogic)",
                  '  echo "Error: READY is low in the operating point: the sequencer is not in its done state"',
                  "end", f"let ip_{name} = {ip}", f"print ip_{name}"]
        for port in TAILS:
            lines.append(f"let it_{name}_{port.lower()} = " +
                         " + ".join(f"abs({probe(*device)})" for device in sinks[port]))
            lines.append(f"print it_{name}_{port.lower()}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_printed(log, names):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{name}: printed {len(found)} times, expected once")
        values[name] = float(found[0])
    return values


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    root = Path.cwd()
    try:
        header = Path(os.environ.get("SIGNOFF_HEADER") or folder / "header.spice")
        netlist = Path(os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice")
        for needed in (header, netlist, root / "build/seq/cells.txt"):
            if not needed.exists():
                raise MeasurementError(f"{needed} is missing")
        tail, sinks = classify(subckt_devices(netlist.read_text(), "stailgm_steer"))
        (folder / "ratio.sp").write_text(deck(root, header, netlist, tail, sinks))
        log = run_ngspice(folder, "ratio", NGSPICE_TIMEOUT)
        figures = {}
        for name, _ in POINTS:
            names = [f"ip_{name}"] + [f"it_{name}_{port.lower()}" for port in TAILS]
            values = read_printed(log, names)
            figures[f"ratio_{name}"] = ratio(values[names[0]], [values[key] for key in names[1:]])
    except (MeasurementError, OSError) as err:
        print(f"stailgm_meas.ratio: error: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
