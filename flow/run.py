#!/usr/bin/env python3
"""silvern_encoder through the stock OpenROAD flow, and its figures (the bench `flow`).

Runs ORFS ($FLOW_HOME, default /opt/orfs/flow, where this machine has it; PATH default
/usr/local/bin:/usr/bin:/bin, for openroad, yosys and make) on flow/config.mk with
2 threads into build/flow (emptied first; `--out DIR` for another folder, as the ramp bench
does for the routed netlist whose power it simulates), then times the routed design one corner a session
(flow/sta.tcl: slow and fast with their own therm arrivals, typ for power and area), and prints:
  route_violations   detailed-route violations (the router's final count)
  slack_slow_ns      worst setup or hold slack at slow_1p08V_125C, 5 % derate
  slack_fast_ns      the same at fast_1p32V_m40C
  encoder_area_um2   standard-cell area (fill excluded); encoder_die_um2 the die
  encoder_power_uw   total power at typ_1p20V_25C, OpenSTA's default activity
  flow_wall_s, flow_cpu_s  what the flow cost
Exits non-zero if the flow or a timing session fails, a report is missing, or a line in it
cannot be parsed.
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
THREADS = "2"          # the machine is shared: ORFS honours NUM_CORES
PLATFORM, DESIGN = "ihp-sg13g2", "silvern_encoder"


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(cmd, log, env):
    with open(log, "w") as f:
        rc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    if rc != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{' '.join(map(str, cmd[:2]))} ... exited {rc} (log: {log})")


def figure(text, name, where):
    m = re.findall(rf"^{name} = (-?[0-9.]+(?:e-?[0-9]+)?)$", text, re.M)
    if len(m) != 1:
        fail(f"{where}: no single parsable line '{name} = number'")
    return float(m[0])


def space_free(root):
    """A folder whose path make and the flow's scripts can take: make splits a path at a space
    (its include and its word lists) and the flow's scripts resolve symlinks, so when the
    project's path holds a space the flow runs on copies of flow/ and rtl/ in a temporary
    folder."""
    if not re.search(r"\s", str(root)):
        return root
    base = Path(tempfile.mkdtemp(prefix="silvern-flow-"))
    if re.search(r"\s", str(base)):
        fail(f"no space-free temporary folder for the flow ({base})")
    shutil.copytree(root / "flow", base / "flow")
    shutil.copytree(root / "rtl", base / "rtl")
    return base


def main(argv):
    global FLOW_DIR, WORK
    if argv[:1] == ["--out"] and len(argv) == 2:
        out = Path(argv[1]).resolve()
    elif not argv:
        out = ROOT / "build" / "flow"
    else:
        fail("usage: python3 flow/run.py [--out DIR]")
    base = space_free(ROOT)
    FLOW_DIR = base / "flow"
    # make splits a path at a space: with one in the output folder's path, the flow works in a
    # temporary folder and its outputs are copied there afterwards
    WORK = Path(tempfile.mkdtemp(prefix="silvern-flow-work-")) / "flow" if re.search(r"\s", str(out)) else out
    shutil.rmtree(out, ignore_errors=True)
    # A bare environment has no PATH: the machine's tools sit in /usr/local/bin and /usr/bin.
    os.environ.setdefault("PATH", "/usr/local/bin:/usr/bin:/bin")
    if not (FLOW_HOME / "Makefile").is_file():
        fail(f"no ORFS at FLOW_HOME={FLOW_HOME}")
    for tool in ("openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is missing on this machine")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, FLOW_HOME=str(FLOW_HOME))

    t0, c0 = time.time(), cpu_children()
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"FLOW_DIR={FLOW_DIR}", f"WORK_HOME={WORK}", f"NUM_CORES={THREADS}", "finish"],
        WORK / "orfs.log", env)
    results = WORK / "results" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    for need in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / need).is_file():
            fail(f"the flow left no {need} in {results}")

    # Router's own count, from the detailed route's metrics.
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        fail(f"no {metrics}")
    data = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in data:
        fail(f"{metrics}: no {key}")
    route_violations = int(data[key])

    sta = {}
    for corner in ("slow", "fast", "typ"):
        log = WORK / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-exit", "-threads", THREADS, str(FLOW_DIR / "sta.tcl")], log,
            dict(env, SILVERN_CORNER=corner, SILVERN_RESULTS=str(results),
                 SILVERN_SDC=str(FLOW_DIR / "silvern_encoder.sdc")))
        sta[corner] = (log.read_text(errors="replace"), log)
    wall, cpu = time.time() - t0, cpu_children() - c0

    slack = {}
    for corner in ("slow", "fast"):
        text, log = sta[corner]
        setup, hold = figure(text, "setup_slack_ns", log), figure(text, "hold_slack_ns", log)
        for name, value, minmax in (("setup", setup, "max"), ("hold", hold, "min")):
            own = re.findall(rf"^worst slack {minmax} (-?[0-9.]+)$", text, re.M)
            if len(own) != 1 or abs(float(own[0]) - value) > 1e-3:
                fail(f"{log}: {name} slack {value} disagrees with OpenSTA's report {own}")
        slack[corner] = min(setup, hold)
        for name in ("slew_violations", "cap_violations", "fanout_violations"):
            print(f"{name}_{corner} = {figure(text, name, log):.0f}")
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    text, log = sta["typ"]
    print(f"route_violations = {route_violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"encoder_area_um2 = {figure(text, 'cell_area_um2', log):.2f}")
    print(f"encoder_die_um2 = {figure(text, 'die_area_um2', log):.2f}")
    print(f"encoder_power_uw = {figure(text, 'power_uw', log):.3f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"flow_cpu_s = {cpu:.0f}")
    if WORK != out:
        shutil.copytree(WORK, out, symlinks=True)


if __name__ == "__main__":
    main(sys.argv[1:])
