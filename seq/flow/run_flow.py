#!/usr/bin/env python3
"""Take the synthesised wake sequencer through the stock OpenROAD flow (sky130hd, slow and fast corners,
5 % derate, 20 ns clock) and print its DRC violations and the worst setup or hold slack at each corner."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIB_DIR = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
NETLIST = Path(os.environ.get("SEQ_NETLIST", ROOT / "build/seq/stailgm_wake.v")).resolve()
OUT = Path(os.environ.get("SEQ_FLOW_OUT", ROOT / "build/seq/flow")).resolve()
STAGE_DIR = "sky130hd/stailgm_wake/base"


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.exit(f"run_flow: {message}")


def run(cmd, log, env):
    with open(log, "w") as f:
        result = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        fail(f"{' '.join(map(str, cmd[:3]))} ... exited {result.returncode}, log {log}", log)


def route_violations(report):
    # The detailed router writes one "violation type" entry per violation, or an empty report.
    if not report.exists():
        fail(f"no router DRC report {report}")
    return sum(1 for line in report.read_text().splitlines() if line.strip().startswith("violation type"))


def klayout_violations(lyrdb):
    if not lyrdb.exists():
        fail(f"no KLayout DRC database {lyrdb}")
    try:
        items = ET.parse(lyrdb).getroot().find("items")
    except ET.ParseError as e:
        fail(f"can't read {lyrdb}: {e}")
    return 0 if items is None else len(items.findall("item"))


def main():
    if not NETLIST.exists():
        fail(f"no netlist {NETLIST}: run make seq first")
    for sub in ("logs", "objects", "reports", "results"):
        shutil.rmtree(OUT / sub, ignore_errors=True)
    OUT.mkdir(parents=True, exist_ok=True)

    # KLayout DRC on one thread: a run-time copy of the platform's deck.
    deck = (FLOW_HOME / "platforms/sky130hd/drc/sky130hd.lydrc").read_text()
    deck, count = re.subn(r"threads\(\d+\)", "threads(1)", deck)
    if count != 1:
        fail("can't set the KLayout DRC deck to one thread")
    (OUT / "sky130hd_one_thread.lydrc").write_text(deck)

    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), SEQ_NETLIST=str(NETLIST),
               SEQ_SDC=str(HERE / "stailgm_wake.sdc"), SEQ_FLOW_DIR=str(HERE))
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={OUT}",
         "NUM_CORES=2", f"KLAYOUT_DRC_FILE={OUT / 'sky130hd_one_thread.lydrc'}", "finish", "drc"],
        OUT / "flow.log", env)

    results, reports = OUT / "results" / STAGE_DIR, OUT / "reports" / STAGE_DIR
    env.update(SEQ_FLOW_ODB=str(results / "6_final.odb"), SEQ_FLOW_SPEF=str(results / "6_final.spef"),
               SEQ_SLOW_LIB=str(LIB_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
               SEQ_FAST_LIB=str(LIB_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib"))
    sta_log = OUT / "slack.log"
    run(["openroad", "-no_init", "-exit", str(HERE / "report_slack.tcl")], sta_log, env)
    slack = dict(re.findall(r"^(\w+_ns) = (-?[\d.]+)$", sta_log.read_text(), flags=re.M))
    names = ["setup_slow_ns", "hold_slow_ns", "setup_fast_ns", "hold_fast_ns"]
    if any(n not in slack for n in names):
        fail(f"slack missing from {sta_log}", sta_log)

    route = route_violations(reports / "5_route_drc.rpt")
    klayout = klayout_violations(reports / "6_drc.lyrdb")
    for n in names:
        print(f"{n} = {slack[n]}")
    print(f"route_drc_violations = {route}")
    print(f"klayout_drc_violations = {klayout}")
    print(f"drc_violations = {route + klayout}")
    print(f"slack_slow_ns = {min(float(slack['setup_slow_ns']), float(slack['hold_slow_ns'])):.3f}")
    print(f"slack_fast_ns = {min(float(slack['setup_fast_ns']), float(slack['hold_fast_ns'])):.3f}")


if __name__ == "__main__":
    main()
