"""ramp and swing — the whole slice converting, on transistors, with the encoder in Icarus.

    python3 benches/slice.py ramp     rows codes_tt, codes_all, monotonic, power_tt; the project's
                                      capture_margin and hold_margin rows
    python3 benches/slice.py swing    the project's wrong_codes row

Command benches (signoff runs them once a corner, with $SIGNOFF_HEADER and $SIGNOFF_NETLIST).
Each splits its conversions into segments of its own, run side by side as single-thread ngspice
runs (review item R22: one serial ramp of the slice takes ~20 min at a fast corner). Few
segments keep the CPU time down (each pays its own settling and flush), and CI runs every
corner's benches side by side anyway. Check at tt on the first cut (scratch runs): 4 segments
after 10 ns of hold at reltol 1e-4 and 2 segments after 4 ns at reltol 1e-3 gave the same codes,
code-1 and code-15 inputs and power; their capture margins 188 and 205 ps (each run measures its
own latch-and-buffer delay). Every
segment is the same circuit: silvern_core (cells/silvern.sp: clock buffer, bias, VTC, Vernier
array, a kit buffer on each q, the encoder as d_cosim in Icarus) with its five block supplies
each on a 0 V meter; vin and vref through 50 ohm; the clock through 50 ohm with 30 ps edges;
Iref 10 uA from the bench (drawn from VDD, so it counts in the supply power); each code pin
loaded with 5 fF. A segment holds the clock high (sampling) for HOLD_NS while the operating
point settles, then converts SETTLE conversions at the level that comes before its first
level in the whole sequence (so each conversion has the predecessor that a serial run gives
it; where arbiters stay undecided, at ss and 1.08 V, a latch keeps its state from conversions
further back and a split changes the codes: the swing in 2 segments read 7 7 9 9 9 9 at
ss_cold where the serial run reads 12 12 12 12 12 12), then its own levels, then FLUSH
conversions at its last level for the encoder's latency.

Supply power (row power_tt: the whole slice, the encoder included, the larger of the 32-step
ramp and a near-Nyquist full-scale sine). The encoder runs here as RTL through d_cosim, which
draws nothing, so at the row's corner (tt) the ramp bench also converts the sine (32 samples
of 0.8 + 0.2 sin(2 pi 15 n / 32) V: 15/32 of the sample rate, the full input range, in 2
segments of 16), takes the encoder through the stock flow itself (flow/run.py --out, into its
own folder), and runs the routed encoder on transistors with each segment's own thermometer
sequence (benches/encoder_power.py). At the other corners only the analog supplies are
metered (power_analog_mw).

Figures (model/conversions.py does the measuring):
  ramp: 32 steps from 0.6 to 1.0 V in 2 segments of 16. codes, reversals, vin_code1_v,
        vin_code15_v; capture_margin_ps and hold_margin_ps, the least over the 32 steps, from
        every arbiter's decision (its sense-node fall after its own ck edge) at every
        conversion; undecided, the arbiter-conversions with no decision (each is named; any
        makes both margins print as failed, and the *_decided_ps figures give the least margin
        over the decided ones); decide_first_ps,
        decide_last_ps (a conversion's first and last decision at the encoder's pins, after its
        clk fall: the window that the encoder's constraints take); power_analog_mw (the analog
        supplies, VDD and the bench's Iref, averaged over the steps) and its breakdown by block,
        p_*_uw. At tt also: power_ramp_mw and power_sine_mw (the whole slice, the encoder
        included), power_mw (the larger), p_encoder_ramp_uw and p_encoder_sine_uw (the routed
        encoder on transistors), p_qbuf_enc_ramp_uw and p_qbuf_enc_sine_uw (the q buffers
        driving it), power_analog_sine_mw, the sine's codes by conversion.
  swing: full scale and zero alternating, then mid-scale steps down and up, every level twice
        (12 conversions in 1 segment): wrong_codes, the conversions whose code differs from the
        code of the same input converted right after it; the margins as above.
  both: runs, conversions (simulated, settling included), sec_per_conversion (ngspice's own
        analysis time over a run's conversions, mean over the runs).
A failed run, a garbled table, a decision missing, or a code that cannot be read exits
non-zero with the reason on stderr, and prints no figure made from it.
"""

import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model import conversions as cv  # noqa: E402
from model import measure  # noqa: E402
import runs  # noqa: E402
import encoder_netlist  # noqa: E402
import encoder_power  # noqa: E402

TPER_NS = 4.0        # 250 MS/s
HOLD_NS = 4.0        # clock held high (sampling) from t = 0: the operating point settles
RESET_NS = 5.0       # rst_n released (the encoder's asynchronous reset)
SETTLE = 2           # conversions before a segment's first measured one
FLUSH = 3            # conversions after its last: captured, registered, read
LATENCY = 2          # capture edges from a conversion's own capture to its code's read
BLOCKS = ("clkbuf", "bias", "vtc", "vernier", "qbuf")
METERS = dict(zip(BLOCKS, ("vdd_clk", "vdd_bias", "vdd_vtc", "vdd_tdc", "vdd_q")))
N_ARB = 15

RAMP = [0.6 + 0.4 * i / 31 for i in range(32)]
SWING = [1.0, 1.0, 0.6, 0.6, 0.8, 0.8, 0.71, 0.71, 0.89, 0.89, 0.8, 0.8]
# near-Nyquist full-scale sine: 15 cycles in 32 samples (coherent), over the whole input range
SINE = [0.8 + 0.2 * math.sin(2 * math.pi * 15 * n / 32) for n in range(32)]
SINE_BEFORE = 0.8 + 0.2 * math.sin(2 * math.pi * 15 * -1 / 32)
PLAN = {"ramp": (RAMP, 2, 0.6), "swing": (SWING, 1, 0.6)}
POWER_CORNER = "tt"      # the corner of the row power_tt: the sine and the encoder's power run here


# the bench's clock (through 50 ohm, 30 ps edges) and reset, in the slice's run and the encoder's
CLK_LINES = (f"vclk clk_s 0 pulse({{vdd}} 0 {HOLD_NS}n 30p 30p {TPER_NS / 2 - 0.03}n {TPER_NS}n)\n"
             "rclk clk_s clk 50")
RST_LINE = f"vrst rst_n 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.03}n {{vdd}})"
COLUMNS = 2 + 4 + 4 * N_ARB   # vin, clk, code0..3, qb1..15, sense 1..15, fast taps 1..15, q1..15


def segments(levels, count, first_before):
    """[(settle level, levels)] for each of `count` equal segments of the sequence."""
    size = len(levels) // count
    if size * count != len(levels):
        raise runs.BenchError(f"{len(levels)} levels do not split into {count} equal segments")
    return [(levels[j * size - 1] if j else first_before, levels[j * size:(j + 1) * size]) for j in range(count)]


def pwl_input(levels):
    """vin for conversions 0..n-1: level n applied 0.5 ns into conversion n-1 (30 ps edge), held
    through the sample phase that ends at its own clk fall."""
    points = [f"0 {levels[0]}"]
    for n in range(1, len(levels)):
        at = HOLD_NS + (n - 1) * TPER_NS + 0.5
        points += [f"{at:.3f}n {levels[n - 1]}", f"{at + 0.03:.3f}n {levels[n]}"]
    return "pwl(" + "\n+ ".join(" ".join(points[i:i + 4]) for i in range(0, len(points), 4)) + ")"


def nodesets():
    """Operating-point help: lines idle low and latches reset (a bistable latch and the stacked
    line nodes otherwise stall the search)."""
    taps = [f"v(xdut.xtdc.{line}{k})=0" for k in range(17) for line in "sf"]
    qs = [f"v(xdut.q{k})=0 v(xdut.xtdc.qb{k})={{vdd}}" for k in range(1, N_ARB + 1)]
    lines = [".nodeset v(xdut.start)=0 v(xdut.stop)=0 " + " ".join(taps), ".nodeset " + " ".join(qs)]
    if re.search(r"(?m)^\S+\s+mid\s", (ROOT / "cells" / "silvern_dstage.sp").read_text(encoding="utf-8")):
        lines.append(".nodeset " + " ".join(f"v(xdut.xtdc.x{line}{k}.mid)={{vdd}}" for k in range(17) for line in "sf"))
    return "\n".join(lines)


def cosim_relative(text, folder):
    """The encoder's d_cosim build named by a path relative to the run's folder: ngspice lowers
    the case of a path in sim_args, so an absolute path through a folder with capitals (a
    temporary clone's) cannot be opened; the project's own folders are lower case."""
    build = ROOT / "build" / "cosim"
    return text.replace(f"{build}/", os.path.relpath(build, folder) + "/")


def deck(kind, j, settle, levels, env):
    """The segment's deck, its probes below the array named as signoff's netlist names them
    (the drawn array extracted, flat: xdut.xtdc.xa1_on; its schematic: xdut.xtdc.xa1.on)."""
    return runs.flatten_probes(_deck(kind, j, settle, levels, env), "xdut.xtdc", runs.flat_array(env["netlist"]))


def _deck(kind, j, settle, levels, env):
    conv = [settle] * SETTLE + list(levels) + [levels[-1]] * FLUSH
    tstop = HOLD_NS + (len(conv) - 1) * TPER_NS + 0.05
    p0, p1 = HOLD_NS + SETTLE * TPER_NS, HOLD_NS + (SETTLE + len(levels)) * TPER_NS
    sense = [f"xdut.xtdc.xa{k}" for k in range(1, N_ARB + 1)]
    lets = "\n".join(f"let s{k} = (v({a}.on) + v({a}.op) - abs(v({a}.on) - v({a}.op)))/2"
                     for k, a in enumerate(sense, 1))
    meters = "\n".join(f"v{b} VDD {METERS[b]} 0" for b in BLOCKS)
    meas = "\n".join(f"meas tran i_{b} avg i(v{b}) from={p0}n to={p1}n\nlet p_{b}_uw = i_{b}*vddc*1e6\n"
                     f"echo \"p_{b}_uw = $&p_{b}_uw\"" for b in BLOCKS)
    table = " ".join(["v(vin_s) v(clk)", *(f"v(code{b})" for b in range(4)),
                      *(f"v(xdut.qb{k})" for k in range(1, N_ARB + 1)), *(f"s{k}" for k in range(1, N_ARB + 1)),
                      *(f"v(xdut.xtdc.f{k})" for k in range(1, N_ARB + 1)),
                      *(f"v(xdut.q{k})" for k in range(1, N_ARB + 1))])
    return f"""* silvern {kind} segment {j}: the whole slice, {len(conv)} conversions, levels (V) {' '.join(f'{v:.4f}' for v in conv)}
.include "{env['header']}"
* slice runs only: reltol 1e-3 (the header's 1e-4 stays for the block benches); scratch runs of the
* lsb deck at tt gave an LSB 0.08 ps (0.5%) apart and 1.5x faster
.options reltol=1e-3
.include "{env['netlist']}"
.include "{env['kit']}"
{cosim_relative(runs.inline(ROOT / 'cells' / 'silvern.sp'), env['dir'] / f'seg{j}')}
vdd VDD 0 {{vdd}}
* each block's supply on its own 0 V meter (the bench's top; the slice's own top ties them)
{meters}
* bench sources: the same at every corner
iref VDD iref 10u
vref vref_s 0 0.6
rvref vref_s vref 50
{CLK_LINES}
{RST_LINE}
vin vin_s 0 {pwl_input(conv)}
rvin vin_s vin 50
xdut vin vref iref clk rst_n code0 code1 code2 code3 {' '.join(METERS[b] for b in BLOCKS)} 0 silvern_core
* the code pins drive the product's next stage: a small load each
ccode0 code0 0 5f
ccode1 code1 0 5f
ccode2 code2 0 5f
ccode3 code3 0 5f
{nodesets()}
.csparam vddc={{vdd}}
.save v(vin_s) v(clk) i(vdd) {' '.join(f'i(v{b})' for b in BLOCKS)} {' '.join(f'v(code{b})' for b in range(4))}
+ {' '.join(f'v(xdut.qb{k})' for k in range(1, N_ARB + 1))}
+ {' '.join(f'v({a}.on) v({a}.op)' for a in sense)}
+ {' '.join(f'v(xdut.xtdc.f{k})' for k in range(1, N_ARB + 1))}
+ {' '.join(f'v(xdut.q{k})' for k in range(1, N_ARB + 1))}
* 5 ps is also the largest step (ngspice takes the least of tstep and tstop/50), and nearly every
* step sits at it: it sets the cost. Scratch runs at tt (extracted array, doc/sizing.md, CI time):
* 10 ps and 20 ps (with KLU) were 1.7x and 2.3x faster but moved capture_margin by 38 and 51 ps
* (slow latch-to-q flips follow sub-ps shifts of the decisions), and 10 ps stopped at ss_cold
* (a step too small to go on); 2.5 ps moved the decisions by 0.3 ps (median), 10 ps by ~2 ps.
.tran 5p {tstop:.3f}n
.control
set wr_singlescale
run
meas tran i_vdd avg i(vdd) from={p0}n to={p1}n
let power_analog_mw = -i_vdd*vddc*1e3
echo "power_analog_mw = $&power_analog_mw"
{meas}
{lets}
wrdata table.txt {table}
rusage all
.endc
.end
"""


def analyse(table, levels, vdd):
    """(codes, levels at the samples, setup, hold, first and last decision after the sample,
    wrong codes, pairs) of one segment's measured conversions."""
    t, cols = cv.read_table(table, COLUMNS)
    vin, clk, bits, q, sense, ck = (cols[:, 0], cols[:, 1], cols[:, 2:6], cols[:, 6:21], cols[:, 21:36],
                                    cols[:, 36:51])
    n_conv = SETTLE + len(levels) + FLUSH
    samples = cv.sample_instants(t, clk, vdd, (HOLD_NS - 1) * 1e-9)
    if len(samples) < n_conv:
        raise ValueError(f"{table}: {len(samples)} clk falls, {n_conv} conversions expected")
    edges = cv.capture_edge_times(t, clk, vdd, "fall")
    measured = slice(SETTLE, SETTLE + len(levels))
    codes = cv.read_codes(t, bits, vdd, samples[measured], edges, LATENCY)
    got = cv.input_levels(t, vin, samples[measured])
    if np.max(np.abs(got - np.asarray(levels))) > 1e-3:
        raise ValueError(f"{table}: the input at the sample instants is not the asked sequence")
    dec = cv.decisions(t, sense, ck, vdd, samples[0] - 1e-12, SETTLE + len(levels) + 1)
    d_out = cv.output_delays(t, q, vdd, dec)
    setup, hold = cv.margins(dec, d_out, samples, edges)
    rel = dec[measured] - samples[measured][:, None]
    undecided = [(SETTLE + i, k + 1) for i, k in zip(*np.nonzero(np.isnan(dec[SETTLE:SETTLE + len(levels) + 1])))]
    first = np.nanmin(rel) + d_out[0]
    last = np.nanmax(rel) + d_out[1]
    return codes, got, setup[measured], hold[measured], first, last, undecided


def window(part):
    """The measured conversions' time window (s) in a segment's run: its supply averages."""
    return (HOLD_NS + SETTLE * TPER_NS) * 1e-9, (HOLD_NS + (SETTLE + len(part)) * TPER_NS) * 1e-9


def start_flow(env):
    """The encoder through the stock flow into the bench's own folder (runs beside the slice)."""
    out = env["dir"] / "flow"
    log = open(env["dir"] / "flow.log", "w", encoding="utf-8")
    return out, subprocess.Popen([sys.executable, str(ROOT / "flow" / "run.py"), "--out", str(out)], cwd=ROOT,
                                 stdout=log, stderr=subprocess.STDOUT), log


def routed_encoder(env, out, proc, log):
    """The routed encoder's SPICE subcircuit, written once the flow has ended."""
    proc.wait()
    log.close()
    if proc.returncode != 0:
        raise runs.BenchError(f"the encoder's flow exited {proc.returncode}; see {env['dir'] / 'flow.log'}")
    results = out / "results" / "ihp-sg13g2" / "silvern_encoder" / "base"
    texts = []
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise runs.BenchError(f"the encoder's flow left no {results / name}")
        texts.append((results / name).read_text(encoding="utf-8"))
    path = env["dir"] / "encoder_routed.sp"
    path.write_text(encoder_netlist.subcircuit(*texts, Path(env["kit"]).read_text(encoding="utf-8")), encoding="utf-8")
    return path


def encoder_runs(env, records, netlist):
    """The routed encoder on transistors with each slice run's own q sequence: {record: [(encoder
    uW, q buffers uW)] a segment}."""
    decks, where = {}, []
    for record, (done, parts) in records.items():
        for (name, (folder, _, _)), (_, part) in zip(done.items(), parts):
            t, cols = cv.read_table(folder / "table.txt", COLUMNS)
            q = cols[:, COLUMNS - N_ARB:]
            title = f"silvern encoder power, {record} {name}: the routed encoder on transistors, q from that run"
            decks[f"enc_{record}_{name}"] = encoder_power.deck(title, env["header"], env["kit"], netlist, "{vdd}",
                                                               CLK_LINES, RST_LINE, t, q, window(part))
            where.append(record)
    done = runs.run_all(decks, env["dir"], env["temp"])
    found = {record: [] for record in records}
    for record, (name, (folder, log, _)) in zip(where, done.items()):
        printed = runs.values(log)
        if "p_encoder_uw" not in printed or "p_qbuf_enc_uw" not in printed:
            raise runs.BenchError(f"{name}: the encoder's power did not print; see {folder / 'run.log'}")
        found[record].append((printed["p_encoder_uw"], printed["p_qbuf_enc_uw"]))
    return found


def main(argv):
    signal.signal(signal.SIGTERM, lambda *_: sys.exit("slice: stopped (SIGTERM)"))
    if len(argv) != 1 or argv[0] not in PLAN:
        print(f"usage: python3 benches/slice.py {{{'|'.join(PLAN)}}}", file=sys.stderr)
        return 2
    kind = argv[0]
    levels, count, before = PLAN[kind]
    flow = None
    try:
        env = runs.environment()
        encoder = re.search(r'sim_args=\["\$ROOT/([^"]+)"\]', (ROOT / "cells" / "silvern.sp").read_text(encoding="utf-8"))
        if not encoder or not (ROOT / encoder[1]).is_file():
            raise runs.BenchError("the encoder's d_cosim build named in cells/silvern.sp is missing: run `make cosim` first")
        whole = kind == "ramp" and env["corner"] == POWER_CORNER
        parts = segments(levels, count, before)
        decks = {f"seg{j}": deck(kind, j, settle, part, env) for j, (settle, part) in enumerate(parts)}
        sine_parts = segments(SINE, 2, SINE_BEFORE) if whole else []
        decks |= {f"sine{j}": deck("sine", j, settle, part, env) for j, (settle, part) in enumerate(sine_parts)}
        if whole:
            flow = start_flow(env)
        done_all = runs.run_all(decks, env["dir"], env["temp"], clean=("table.txt",))
        done = {name: run for name, run in done_all.items() if name.startswith("seg")}
        sine_done = {name: run for name, run in done_all.items() if name.startswith("sine")}
        codes, vins, setup, hold, first, last, seconds, power, undecided = [], [], [], [], [], [], [], [], []
        for (name, (folder, log, _)), (settle, part) in zip(done.items(), parts):
            c, v, s, h, f, la, u = analyse(folder / "table.txt", part, env["vdd"])
            undecided += [(name, conv, arb) for conv, arb in u]
            codes += list(c)
            vins += list(v)
            setup += list(s)
            hold += list(h)
            first.append(f)
            last.append(la)
            power.append(powers(name, folder, log))
            simulated = SETTLE + len(part) + FLUSH + HOLD_NS / TPER_NS
            seconds.append(cv.analysis_seconds(log) / simulated)
        codes = np.array(codes)
        print(f"{kind} codes by conversion: " + " ".join(map(str, codes)))
        if kind == "ramp":
            print(f"codes = {measure.count_codes(codes)}")
            print(f"reversals = {measure.reversals(codes)}")
            for k, name in ((1, "vin_code1_v"), (15, "vin_code15_v")):
                try:
                    print(f"{name} = {measure.first_input_for_code(np.array(vins), codes, k):.4f}")
                except ValueError:
                    print(f"{name} = failed")
        else:
            wrong, pairs = cv.wrong_codes(vins, codes)
            print(f"swing pairs compared = {pairs}; wrong at conversions: {wrong or 'none'}")
            print(f"wrong_codes = {len(wrong)}")
        # an undecided conversion leaves its q wherever the balanced latch put it: no margin holds
        for name, conv, arb in undecided:
            print(f"{name}: arbiter {arb} made no decision in conversion {conv} (sense nodes balanced until precharge)")
        print(f"undecided = {len(undecided)}")
        print(f"capture_margin_decided_ps = {np.nanmin(setup) * 1e12:.1f}")
        print(f"hold_margin_decided_ps = {np.nanmin(hold) * 1e12:.1f}")
        print(f"capture_margin_ps = {'failed' if undecided else f'{np.nanmin(setup) * 1e12:.1f}'}")
        print(f"hold_margin_ps = {'failed' if undecided else f'{np.nanmin(hold) * 1e12:.1f}'}")
        print(f"decide_first_ps = {min(first) * 1e12:.1f}")
        print(f"decide_last_ps = {max(last) * 1e12:.1f}")
        for key in power[0]:
            print(f"{key} = {np.mean([p[key] for p in power]):.4g}")
        blocks = sum(np.mean([p[f'p_{b}_uw'] for p in power]) for b in BLOCKS)
        print(f"p_iref_uw = {np.mean([p['power_analog_mw'] for p in power]) * 1e3 - blocks:.4g}")
        conversions = sum(SETTLE + len(part) + FLUSH for _, part in parts)
        if whole:
            sine_power, sine_codes = [], []
            for (name, (folder, log, _)), (settle, part) in zip(sine_done.items(), sine_parts):
                sine_codes += list(analyse(folder / "table.txt", part, env["vdd"])[0])
                sine_power.append(powers(name, folder, log))
                seconds.append(cv.analysis_seconds(log) / (SETTLE + len(part) + FLUSH + HOLD_NS / TPER_NS))
                conversions += SETTLE + len(part) + FLUSH
            print("sine codes by conversion: " + " ".join(map(str, sine_codes)))
            netlist = routed_encoder(env, *flow)
            flow = None
            enc = encoder_runs(env, {"ramp": (done, parts), "sine": (sine_done, sine_parts)}, netlist)
            totals = {}
            for record, analog in (("ramp", power), ("sine", sine_power)):
                per_seg = [encoder_power.whole_uw(a["power_analog_mw"] * 1e3, a["p_qbuf_uw"], qb, e)
                           for a, (e, qb) in zip(analog, enc[record])]
                totals[record] = np.mean(per_seg) / 1e3
                print(f"p_encoder_{record}_uw = {np.mean([e for e, _ in enc[record]]):.4g}")
                print(f"p_qbuf_enc_{record}_uw = {np.mean([qb for _, qb in enc[record]]):.4g}")
                if record == "sine":
                    print(f"power_analog_sine_mw = {np.mean([a['power_analog_mw'] for a in analog]):.4g}")
                print(f"power_{record}_mw = {totals[record]:.4g}")
            print(f"power_mw = {max(totals.values()):.4g}")
        print(f"runs = {len(done_all)}")
        print(f"conversions = {conversions}")
        print(f"sec_per_conversion = {np.mean(seconds):.3g}")
    except (runs.BenchError, ValueError) as error:
        print(f"{kind}: {error}", file=sys.stderr)
        return 1
    finally:
        if flow is not None and flow[1].poll() is None:
            flow[1].kill()
            flow[1].wait()
    return 0


def powers(name, folder, log):
    """A slice run's printed supply power and its breakdown by block."""
    printed = runs.values(log)
    found = {key: printed[key] for key in ["power_analog_mw", *(f"p_{b}_uw" for b in BLOCKS)] if key in printed}
    if len(found) != 1 + len(BLOCKS):
        raise runs.BenchError(f"{name}: the power measures did not all print; see {folder / 'run.log'}")
    return found


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
