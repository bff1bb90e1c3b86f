"""encoder — the encoder's self-checking Icarus bench and reset test, for both capture edges.

Serves the locked rows logic_failures (encoder.failures, max 0), logic_patterns
(encoder.patterns, min 32768) and logic_reset (encoder.unknown_after_reset, max 0). A command
bench with no corner: the RTL is simulated in Icarus, where no process, supply or temperature
bears on it.

Builds rtl/silvern_encoder.sv with benches/encoder_tb.sv (every 15-bit therm pattern through
both registers, against the ones count and the bubble rule) and with benches/encoder_reset_tb.sv
(reset at time 0 and at four instants mid-operation), each for CAPTURE_NEGEDGE = 1 (the slice's
build) and 0: four `iverilog -g2012 -Wall` builds, four `vvp` runs, one after another, in
$SIGNOFF_DIR (build/encoder outside signoff). Prints, summed or least over the four runs:

    failures             = the four runs' failures
    patterns             = the least of the two pattern runs' distinct patterns checked
    unknown_after_reset  = the two reset runs' unknown code bits
    bubble_patterns      = the least of the two pattern runs' non-thermometer patterns checked
    builds               = 4

and each run's own figures under its prefix (negedge_, posedge_, negedge_reset_, posedge_reset_).
Exits non-zero, printing no figure, when a build fails or prints anything (a warning too), a run
fails, crashes or times out, or a run prints a line that is not one of its figures or a
"mismatch:" line, or leaves one of its figures out.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "silvern_encoder.sv"
RUN_SECONDS = 600                      # one run takes ~7 s of one core; a hang is a failure

# run name -> (top module, CAPTURE_NEGEDGE, the figures it must print once each)
PATTERN_FIGURES = ("capture_negedge", "failures", "rule_failures", "bubble_failures", "patterns", "bubble_patterns")
RESET_FIGURES = ("capture_negedge", "unknown_after_reset", "nonzero_after_reset", "failures", "resets", "checks")
RUNS = {
    "negedge": ("encoder_tb", 1, PATTERN_FIGURES),
    "posedge": ("encoder_tb", 0, PATTERN_FIGURES),
    "negedge_reset": ("encoder_reset_tb", 1, RESET_FIGURES),
    "posedge_reset": ("encoder_reset_tb", 0, RESET_FIGURES),
}
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(Exception):
    pass


def build(name, top, negedge, where):
    vvp = where / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-Wall", "-s", top, "-P", f"{top}.CAPTURE_NEGEDGE={negedge}",
           "-o", str(vvp), str(ROOT / "benches" / f"{top}.sv"), str(RTL)]
    try:
        done = subprocess.run(cmd, capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: iverilog did not run: {error}") from None
    said = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or said or not vvp.is_file():
        raise BenchError(f"{name}: build failed (exit {done.returncode}): {' '.join(cmd)}\n{said}")
    return vvp


def run(name, vvp, negedge, figures, where):
    try:
        done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=RUN_SECONDS)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{name}: vvp did not finish: {error}") from None
    (where / f"{name}.log").write_text(done.stdout + done.stderr, encoding="utf-8")
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"{name}: vvp exit {done.returncode}; see {where / (name + '.log')}\n{done.stderr.strip()}")
    got = {}
    for line in done.stdout.splitlines():
        if line.startswith("mismatch: "):
            print(f"{name}: {line}", file=sys.stderr)
            continue
        found = FIGURE.match(line)
        if not found or found[1] not in figures:
            raise BenchError(f"{name}: unparsed line {line!r}; see {where / (name + '.log')}")
        if found[1] in got:
            raise BenchError(f"{name}: {found[1]} printed twice")
        got[found[1]] = int(found[2])
    missing = [key for key in figures if key not in got]
    if missing:
        raise BenchError(f"{name}: printed no {', '.join(missing)}; see {where / (name + '.log')}")
    if got["capture_negedge"] != negedge:
        raise BenchError(f"{name}: built for CAPTURE_NEGEDGE = {negedge} but ran with {got['capture_negedge']}")
    return got


def main():
    where = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "encoder")
    try:
        where.mkdir(parents=True, exist_ok=True)
        got = {}
        for name, (top, negedge, figures) in RUNS.items():
            got[name] = run(name, build(name, top, negedge, where), negedge, figures, where)
    except BenchError as error:
        print(f"encoder: {error}", file=sys.stderr)
        return 1
    pattern_runs = [got[name] for name, (top, _, _) in RUNS.items() if top == "encoder_tb"]
    reset_runs = [got[name] for name, (top, _, _) in RUNS.items() if top == "encoder_reset_tb"]
    for name, figures in got.items():
        for key, value in figures.items():
            if key != "capture_negedge":
                print(f"{name}_{key} = {value}")
    print(f"failures = {sum(run['failures'] for run in got.values())}")
    print(f"patterns = {min(run['patterns'] for run in pattern_runs)}")
    print(f"unknown_after_reset = {sum(run['unknown_after_reset'] for run in reset_runs)}")
    print(f"bubble_patterns = {min(run['bubble_patterns'] for run in pattern_runs)}")
    print(f"builds = {len(got)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
