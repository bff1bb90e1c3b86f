"""Runs of the command benches: decks written here, run side by side as single-thread ngspice
processes, each in its own folder under $SIGNOFF_DIR, and checked before any figure is read.

A command bench (dnl, ramp, swing, span) splits its work into at most four runs (review item
R10, R22 of the plan): this module writes each run's deck, starts them together, waits, and
checks each one: ngspice's exit code, the error lines of its log, and that the transient ran at
the corner's temperature. A run that fails any check raises BenchError with the reason; no
figure is made from it.
"""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAX_RUNS = 4

LOG_FAULT = re.compile(r"^\s*(error|fatal)\b|failed|simulation\(s\) aborted|timestep too small|no such vector|"
                       r"undefined parameter|unable to open|too (few|many) parameters|can't evaluate|"
                       r"is not a valid .* line|could not find|unknown subckt|has already run", re.I | re.M)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def environment():
    """The corner as signoff gives it to a command bench: header, netlist, folder, temperature."""
    try:
        return {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": os.environ["SIGNOFF_HEADER"],
                "corner": os.environ["SIGNOFF_CORNER"],
                "netlist": os.environ["SIGNOFF_NETLIST"], "temp": float(os.environ["SIGNOFF_TEMP"]),
                "vdd": float(os.environ["SIGNOFF_VDD"]),
                "kit": Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: this bench runs under signoff") from None


def inline(path, root=ROOT):
    """A project file as deck text: $ROOT replaced by the project's root, and each .include of
    a relative path replaced by that file's text (ngspice does not expand $ROOT)."""
    path = Path(path)
    out = []
    for line in path.read_text(encoding="utf-8").replace("$ROOT", str(root)).splitlines():
        found = re.match(r"(?i)^\s*\.include\s+(\S+)\s*$", line)
        if found and not Path(found[1]).is_absolute():
            out.append(f"* --- {found[1]} (inlined from {path.name})")
            out.append(inline(path.parent / found[1], root))
        else:
            out.append(line)
    return "\n".join(out)


def flat_array(netlist):
    """True when signoff's netlist holds the array extracted (flat: its inner net x1/n is named
    x1_n), False for the schematic (--schematic), where the same net is x1.n."""
    return bool(re.search(r"(?im)^\.subckt\s+silvern_vernier\b(?:.|\n)*?\bxa1_on\b", Path(netlist).read_text(encoding="utf-8")))


def flatten_probes(text, array, flat):
    """Every v(ARRAY.xNAME.net) in a deck's text, as the netlist names it: xa1.on -> xa1_on when flat."""
    if not flat:
        return text
    return re.sub(rf"\b{re.escape(array)}\.(x\w+)\.(\w+)", rf"{array}.\1_\2", text)


def values(text):
    """Every `name = number` line of a log, as floats; a name printed twice keeps the last."""
    found = {}
    for name, number in VALUE.findall(text):
        try:
            found[name] = float(number)
        except ValueError:
            continue
    return found


def check_log(folder, returncode, temp):
    """The run's log text, after the checks that it ran whole at the corner's temperature."""
    log = folder / "run.log"
    if returncode != 0:
        raise BenchError(f"{folder.name}: ngspice exit code {returncode}; see {log}")
    text = log.read_text(errors="replace")
    if fault := LOG_FAULT.search(text):
        line = text[text.rfind("\n", 0, fault.start()) + 1:].split("\n", 1)[0].strip()
        raise BenchError(f"{folder.name}: ngspice log says {line!r}; see {log}")
    ran = re.findall(r"Doing analysis at TEMP = (\S+)", text)
    if not ran or any(abs(float(t) - temp) > 0.01 for t in ran):
        raise BenchError(f"{folder.name}: no transient at {temp:g} C in {log}")
    return text


def run_all(decks, where, temp, clean=()):
    """Run {name: deck text} side by side, one ngspice thread each, in where/name.
    Returns {name: (folder, log text, wall seconds)}; raises BenchError if any run fails."""
    if not 1 <= len(decks) <= MAX_RUNS:
        raise BenchError(f"{len(decks)} runs asked for; a bench runs 1 to {MAX_RUNS} side by side")
    runs = {}
    try:
        for name, text in decks.items():
            folder = Path(where) / name
            folder.mkdir(parents=True, exist_ok=True)
            for old in ("run.log", *clean):
                (folder / old).unlink(missing_ok=True)
            (folder / "run.sp").write_text(text, encoding="utf-8")
            with open(folder / "run.log", "w", encoding="utf-8") as log:
                proc = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, env=os.environ | {"OMP_NUM_THREADS": "1"})
            runs[name] = [folder, proc, time.monotonic(), None]
        while any(run[3] is None for run in runs.values()):
            time.sleep(0.5)
            for run in runs.values():
                if run[3] is None and run[1].poll() is not None:
                    run[3] = time.monotonic()
                    if run[1].returncode != 0:
                        raise BenchError(f"{run[0].name}: ngspice exit code {run[1].returncode}; "
                                         f"see {run[0] / 'run.log'}")
    finally:
        for run in runs.values():
            if run[1].poll() is None:
                run[1].kill()
                run[1].wait()
    return {name: (folder, check_log(folder, proc.returncode, temp), end - begin)
            for name, (folder, proc, begin, end) in runs.items()}
