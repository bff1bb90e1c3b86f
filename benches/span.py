"""span — the span of the slice in LSB: VTC gain x 400 mV over the TDC LSB, at one corner.

Serves the project's rows span_lsb_tt (16.3 to 17.7 at tt) and span_lsb (14 to 24 at every
corner): review items R2, R21, R26 of the plan. A command bench: it runs the project's own
vtc and lsb decks (benches/vtc.sp, benches/lsb.sp, unchanged but for their first line) side by
side as two single-thread ngspice runs at the corner that signoff gives ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST), and reads their printed figures:

    span_lsb = gain_ps_per_mv * 400 / lsb_ps

A code is 1 LSB of skew, and the input range 0.6 to 1.0 V is 400 mV, so span_lsb is the number
of codes that the input range covers. Prints span_lsb, gain_ps_per_mv, lsb_ps, runs,
conversions and sec_per_conversion (the mean of the two decks' own). A run that fails, or a
figure that either deck did not print, exits non-zero.
"""

import signal
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import runs  # noqa: E402

RANGE_MV = 400.0
DECKS = {"vtc": ("gain_ps_per_mv",), "lsb": ("lsb_ps",)}


def deck(name, env):
    """The project's bench deck as a deck of its own: its title, then the corner and the cells."""
    title, _, body = (ROOT / "benches" / f"{name}.sp").read_text(encoding="utf-8").partition("\n")
    body = runs.flatten_probes(body.replace("$ROOT", str(ROOT)), "xv", runs.flat_array(env["netlist"]))
    return f"{title}\n.include \"{env['header']}\"\n.include \"{env['netlist']}\"\n.include \"{env['kit']}\"\n{body}"


def main():
    signal.signal(signal.SIGTERM, lambda *_: sys.exit("span: stopped (SIGTERM)"))
    try:
        env = runs.environment()
        done = runs.run_all({name: deck(name, env) for name in DECKS}, env["dir"], env["temp"])
        got, spc, conv = {}, [], 0
        for name, (folder, log, _) in done.items():
            printed = runs.values(log)
            for key in (*DECKS[name], "sec_per_conversion", "conversions"):
                if key not in printed:
                    raise runs.BenchError(f"{name}: no {key} printed; see {folder / 'run.log'}")
            got.update({key: printed[key] for key in DECKS[name]})
            spc.append(printed["sec_per_conversion"])
            conv += int(printed["conversions"])
        if got["lsb_ps"] <= 0 or got["gain_ps_per_mv"] <= 0:
            raise runs.BenchError(f"gain {got['gain_ps_per_mv']} ps/mV and LSB {got['lsb_ps']} ps: not a span")
        print(f"gain_ps_per_mv = {got['gain_ps_per_mv']:.4f}")
        print(f"lsb_ps = {got['lsb_ps']:.3f}")
        print(f"span_lsb = {got['gain_ps_per_mv'] * RANGE_MV / got['lsb_ps']:.3f}")
        print(f"runs = {len(done)}")
        print(f"conversions = {conv}")
        print(f"sec_per_conversion = {sum(spc) / len(spc):.3g}")
    except runs.BenchError as error:
        print(f"span: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
