"""dnl — DNL of the Vernier TDC with the start-stop skew swept in 2 ps steps.

Serves the locked row dnl_tt (dnl.dnl_max_lsb <= 0.5 LSB at tt). A command bench (architecture,
Benches table; review table, R10): the sweep is too long for one run, so it is split into at
most 4 interleaved single-thread ngspice runs (run j takes points j, j+4, j+8, ...), run side
by side, each in its own folder under $SIGNOFF_DIR, and merged here.

Circuit of each run: as the lsb bench. silvern_vernier (from signoff's netlist: the drawn array, extracted) and
silvern_bias, Iref 10 uA from the bench; start and stop are 30 ps-edge sources through 50 ohm
and two kit inverters each, high 2 ns of every 4 ns as in the slice; each q drives a kit
buffer. One skew a conversion of 4 ns, after 2 settling conversions at the run's first skew.
Recorded per conversion: the applied skew t_stop - t_start at the array's start and stop pins
(VDD/2 crossings) and the ones count of q1..q15 (levels at VDD/2) read 0.1 ns before the next
conversion's source edges. model/measure.py turns the merged sweep into code edges (its
histogram rule), code widths, the end-point LSB and the DNL.

Prints: dnl_max_lsb, lsb_ps (end-point LSB of the sweep), width_code_K_lsb (K = 1..14),
codes_seen, skew_points, runs, conversions (simulated, settling included), sec_per_conversion
(each run's wall time over its conversions, mean over the runs). A failed run, a missing or
garbled record, or a code that never appears exits non-zero with the reason on stderr.

DNL_POINTS=N, for a manual try of the bench only: N points spread over the same 2 ps grid.
Such a run prints what it measured and then always exits non-zero, so it never stands for the
row.
"""

import os
import signal
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import measure  # noqa: E402
import runs  # noqa: E402
from runs import BenchError  # noqa: E402

SKEW_FIRST_PS, SKEW_LAST_PS, SKEW_STEP_PS = -20, 352, 2   # past T_15 at the largest LSB: 16 x 22 ps (R24)
RUNS = 4                  # interleaved runs, one ngspice thread each, side by side
SETTLE = 2                # conversions before the first recorded one
PERIOD_PS = 4000          # one conversion
FIRST_EDGE_PS = 1000      # start's source edge of conversion 0
EDGE_PS, HIGH_PS = 30, 1970   # 30 ps edges, high 2 ns, as in the slice's conversion half-cycle
READ_BEFORE_PS = 100      # q read this long before the next conversion's source edges
SKEW_TOLERANCE_PS = 10    # both drivers are alike: a larger gap is a wrong edge, not a skew
IREF_UA = 10


def sweep_points():
    full = np.arange(SKEW_FIRST_PS, SKEW_LAST_PS + 1, SKEW_STEP_PS)
    asked = os.environ.get("DNL_POINTS")
    if asked is None:
        return full, False
    if not asked.isdigit() or not 2 <= int(asked) <= full.size:
        raise BenchError(f"DNL_POINTS must be a whole number from 2 to {full.size}, got {asked!r}")
    return full[np.round(np.linspace(0, full.size - 1, int(asked))).astype(int)], True


def pwl(edges_ps):
    """A PWL of 30 ps-edge pulses, high 2 ns, rising at each of edges_ps."""
    points = ["0 0"]
    for t in edges_ps:
        points += [f"{t}p 0", f"{t + EDGE_PS}p {{vdd}}", f"{t + EDGE_PS + HIGH_PS}p {{vdd}}",
                   f"{t + 2 * EDGE_PS + HIGH_PS}p 0"]
    return "pwl(" + "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4)) + ")"


def deck(skews, header, netlist, kit):
    """One run's deck, its probes below the array named as signoff's netlist names them."""
    return runs.flatten_probes(_deck(skews, header, netlist, kit), "xv", runs.flat_array(netlist))


def _deck(skews, header, netlist, kit):
    skews = [skews[0]] * SETTLE + list(skews)
    n = len(skews)
    starts = [FIRST_EDGE_PS + i * PERIOD_PS for i in range(n)]
    stops = [t + int(s) for t, s in zip(starts, skews)]
    qs = " ".join(f"q{k}" for k in range(1, 16))
    taps = [f"xv.{line}{k}" for k in range(17) for line in "sf"]
    return f"""* dnl run: silvern_vernier + silvern_bias, {n} conversions of 4 ns, skews (ps) {' '.join(map(str, skews))}
.include "{header}"
* reltol 1e-3 in the sweep's runs (the header's 1e-4 stays for the block benches): scratch runs of
* the lsb deck at tt gave an LSB 0.08 ps (0.5%) apart and 1.5x faster
.options reltol=1e-3
.include "{netlist}"
.include "{kit}"
vdd VDD 0 {{vdd}}
iref VDD iref {IREF_UA}u
xb iref vbn_vtc vbp_det vbn_s vbp_s vbn_f vbp_f VDD 0 silvern_bias
* start / stop sources: 30 ps edges, 50 ohm, two kit inverters each (real drivers)
vsa sa 0 {pwl(starts)}
rsa sa sa1 50
xsa1 sa2 sa1 VDD 0 sg13g2_inv_1
xsa2 start sa2 VDD 0 sg13g2_inv_1
vso so 0 {pwl(stops)}
rso so so1 50
xso1 so2 so1 VDD 0 sg13g2_inv_1
xso2 stop so2 VDD 0 sg13g2_inv_1
xv start stop vbn_s vbp_s vbn_f vbp_f {qs} VDD 0 silvern_vernier
* operating-point help, as in the lsb bench: lines idle low, latches reset
.nodeset v(start)=0 v(stop)=0 {' '.join(f'v({tap})=0' for tap in taps)}
.nodeset {' '.join(f'v({tap[:3]}x{tap[3:]}.mid)={{vdd}}' for tap in taps)}
.nodeset {' '.join(f'v(q{k})=0 v(xv.qb{k})={{vdd}}' for k in range(1, 16))}
* each q drives a kit cell input, as at the top
{chr(10).join(f'xl{k} ql{k} q{k} VDD 0 sg13g2_buf_1' for k in range(1, 16))}
.save v(VDD) v(start) v(stop) {' '.join(f'v(q{k})' for k in range(1, 16))}
.tran 10p {FIRST_EDGE_PS + n * PERIOD_PS}p
.control
run
let vh = v(vdd)[0]/2
let i = {SETTLE}
while i < {n}
  let tw = ({FIRST_EDGE_PS - 500} + i*{PERIOD_PS})*1e-12
  let tr = ({FIRST_EDGE_PS - READ_BEFORE_PS} + (i + 1)*{PERIOD_PS})*1e-12
* a sentinel: a measure that fails keeps it, and no real skew is 1 s (one trig/targ measure
* keeps the skew's digits; two absolute times printed to 7 digits would round it to 0.1 ps)
  let skew_s = 1
  meas tran skew_s trig v(start) val=$&vh rise=1 td=$&tw targ v(stop) val=$&vh rise=1 td=$&tw
  let skew = skew_s*1e12
  let ones = 0
  let k = 1
  while k < 16
    set kk = $&k
    let qx = -1
    meas tran qx find v(q$kk) at=$&tr
    if qx < -0.5
      echo "dnl read of q$kk failed"
    end
    let ones = ones + (qx gt vh)
    let k = k + 1
  end
  echo "$&skew $&ones" >> sweep.txt
  let i = i + 1
end
.endc
.end
"""


def check_run(folder, text, skews):
    """The run's (skew, ones) records, after every check that the run did what was asked."""
    x, ones = measure.read_sweep(folder / "sweep.txt")   # ValueError on a missing or garbled file
    if x.size != len(skews):
        raise BenchError(f"{folder.name}: {x.size} records for {len(skews)} skews in {folder / 'sweep.txt'}")
    gap = np.abs(x - np.asarray(skews, float))
    if gap.max() > SKEW_TOLERANCE_PS:
        i = int(np.argmax(gap))
        raise BenchError(f"{folder.name}: skew {skews[i]} ps was applied as {x[i]:g} ps at the array's pins")
    return x, ones


def simulate(points):
    """Run the interleaved parts side by side; return [(skews, ones)] and the mean seconds a conversion."""
    env = runs.environment()
    parts = [list(points[j::RUNS]) for j in range(min(RUNS, len(points)))]
    decks = {f"run{j}": deck(skews, env["header"], env["netlist"], env["kit"]) for j, skews in enumerate(parts)}
    done = runs.run_all(decks, env["dir"], env["temp"], clean=("sweep.txt",))
    results = [check_run(folder, text, skews) for (folder, text, _), skews in zip(done.values(), parts)]
    seconds = np.mean([wall / (SETTLE + len(skews)) for (_, _, wall), skews in zip(done.values(), parts)])
    return results, sum(SETTLE + len(skews) for skews in parts), seconds


def main():
    signal.signal(signal.SIGTERM, lambda *_: sys.exit("dnl: stopped (SIGTERM)"))
    try:
        points, short = sweep_points()
        parts, conversions, seconds = simulate(points)
        x, codes = measure.merge_sweeps(parts)
        np.savetxt(Path(os.environ["SIGNOFF_DIR"]) / "sweep.txt", np.column_stack((x, codes)), fmt=("%.4f", "%d"),
                   header="skew_ps ones (merged runs; applied skew at the array's pins)")
        print(f"codes_seen = {measure.count_codes(codes)}")
        print(f"skew_points = {x.size}")
        print(f"runs = {len(parts)}")
        print(f"conversions = {conversions}")
        print(f"sec_per_conversion = {seconds:.2f}")
        if codes[0] > 0 or codes[-1] < measure.N_CODES - 1:
            raise BenchError(f"the sweep reads code {codes[0]} at {x[0]:g} ps and code {codes[-1]} at {x[-1]:g} ps: "
                             f"it must run from code 0 to code {measure.N_CODES - 1}")
        edges = measure.code_edges(x, codes)
        widths = measure.code_widths(edges)
        step = measure.lsb(edges)
        print(f"dnl_max_lsb = {measure.dnl_max(edges):.4f}")
        print(f"lsb_ps = {step:.3f}")
        for k, width in enumerate(widths / step, 1):
            print(f"width_code_{k}_lsb = {width:.4f}")
        if missing := sorted(set(range(measure.N_CODES)) - set(codes.tolist())):
            raise BenchError(f"code(s) {', '.join(map(str, missing))} never appear in the sweep")
        if short:
            raise BenchError(f"DNL_POINTS={len(points)} is a short sweep for a manual try; the row needs the full 2 ps sweep")
    except (BenchError, ValueError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
