"""vernier_array - the 15-stage Vernier array drawn from the kit's SG13_dev PCells.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/gds -r layout/vernier_array.py
    (`make layout`; also -rd only=silvern_dstage or only=silvern_arbiter for one leaf cell alone, with its ports)

Writes OUT/silvern_vernier.gds (top cell silvern_vernier, ports as cells/silvern_vernier.sp).
Sizes (w, l, ng) are read from cells/silvern_dstage.sp and cells/silvern_arbiter.sp, and the
slow-tap gate capacitor dC (DC) from cells/gen_vernier.py; every wire below is placed from the
devices as drawn, so a change of widths or fingers moves the wires (the script stops with the
reason if two nets would then meet). No router: each net's wires are written out below as tracks and jumpers.

How a leaf cell is drawn (dstage and arbiter alike):
- an NMOS row (active bottoms aligned) and a PMOS row above it (active tops aligned), one PCell
  per device, in the order given, each with its source/drain strips named left to right;
- gates are contacted outside the row (NMOS below, PMOS above) and joined to horizontal Metal2
  "gate tracks" there; source/drain strips (Metal1, widened to carry a Via1) reach horizontal
  Metal2 "diffusion tracks" over the row. Each net gets one track index in each region it
  touches (the tables below), and vertical Metal3 "jumpers" join a net's tracks;
- the arbiter's gate tracks stand one empty track apart (on, d, ck, op from the NMOS row out; on,
  ck, d, op from the PMOS row out), its d-gated devices side by side and the ck-gated ones their
  mirror, so each tap's tracks are short and clear of the sense nodes and of the other tap;
- Metal4 carries only the bias lines (over the stage rows, on the side away from the taps) and
  the arbiter's q/qb left-right links; Metal5 only the bias lines' risers left of the array.
- Each slow tap's dC is a kit NMOS (gate on the tap; drain, source and body on VSS) drawn in the
  slow stage row right of the stage's end tie, its gate contacted onto the stage's out gate track
  (the tap itself) and its source/drain strips onto the VSS track (slow_tap_caps below).
Array: slow line row (top), arbiter row, fast line row (bottom, the stage cell mirrored in y),
17 columns (stage 0 .. 16), both rows' NMOS sides facing the arbiter row. The measured-edge
starve devices of the two lines (MN1t, and MP2t) are as close as the three rows allow: the fast
row is the slow row mirrored about the arbiter row, so a column's slow and fast MN1t stand at
the same x on their rows' inner edges, across the arbiter row from each other (the distance is
printed), and both MP2t likewise on the outer edges; no other device lies between them in x.
"""

import os
import re
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]

# --- rules used for the wires (IHP SG13G2, um) ---------------------------------------------
GRID = 0.005
WV = 0.21          # Metal1-4 wire width used for tracks and jumpers (min 0.16 / 0.20)
PITCH = 0.42       # track pitch: 0.21 wide + 0.21 space (M2/M3 min space 0.21)
VIA = 0.19         # Via1-Via4 size
VEND = 0.05        # metal end-cap over a via
CNT = 0.16         # contact size
GATE_C = 0.32      # gate contact centre beyond the active edge (Cnt.e 0.14 to Activ, M1 0.19 to the strips)
TRACK0 = 0.20      # first diffusion track: its centre above the NMOS active bottom (below the PMOS top)
DEV_GAP = 0.30      # active to active between neighbouring devices of a row (Act.b 0.21; Metal1 strips 0.39 apart)
ROW_GAP = 1.40     # NMOS region top to PMOS active bottom (NWell 0.31 around the PMOS, N+ to NWell)
ROW_START = 1.70  # first device's x in every cell: the tie and the stage's input jumper lie left of it

L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
     "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "Via1": (19, 0), "Via2": (29, 0),
     "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
     "NWell": (31, 0), "pSD": (14, 0), "nBuLay": (32, 0)}
LABEL = 25         # IHP text purpose; labels only in the top cell

# --- device sizes, read from the schematic ---------------------------------------------------
DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*?)(\$.*)?$")


def read_devices(path):
    """{name: dict(d, g, s, b, model, w, l, ng)} from one hand-written subcircuit (um)."""
    found = {}
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        m = DEVICE.match(line.strip())
        if not m:
            continue
        params = dict(p.split("=") for p in m.group(7).split())
        um = lambda v: float(v.rstrip("u"))
        found[m.group(1)] = dict(d=m.group(2), g=m.group(3), s=m.group(4), b=m.group(5), model=m.group(6),
                                 w=um(params["w"]), l=um(params["l"]), ng=int(params.get("ng", 1)))
    return found


def read_dc():
    """The slow-tap gate capacitor's (w, l) in um, from gen_vernier.py's DC constant."""
    text = (ROOT / "cells" / "gen_vernier.py").read_text(encoding="utf-8")
    m = re.search(r'DC = "sg13_lv_nmos w=([\d.]+)u l=([\d.]+)u"', text)
    if not m:
        raise SystemExit("cells/gen_vernier.py: no DC = \"sg13_lv_nmos w=..u l=..u\"")
    return float(m.group(1)), float(m.group(2))


DSTAGE = read_devices(ROOT / "cells" / "silvern_dstage.sp")
ARBITER = read_devices(ROOT / "cells" / "silvern_arbiter.sp")
DC_W, DC_L = read_dc()
STAGES = 15

# --- the leaf cells as written out -------------------------------------------------------
# Rows: (device, net of the leftmost source/drain strip); the strips alternate from there.
# Tracks: net -> index, per region (NG: NMOS gates, below; NT: NMOS diffusion; PT: PMOS
# diffusion; PG: PMOS gates, above). Jumpers: (net, device, terminal) with terminal "g" or a
# strip index; the Metal3 jumper stands on that terminal's x and joins all the net's tracks.
DSTAGE_PLAN = dict(
    # a tie at each end of each row: with the cell as wide as the arbiter (~17 um), ties stand
    # <= ~10 um apart along the line rows (the plan: every <= 15 um)
    nmos=[("XMN1s", "mid"), ("XMN1t", "VSS"), ("XMN2r", "VSS"), ("ptap", None)],
    pmos=[("XMP1r", "VDD"), ("XMP2s", "out"), ("XMP2t", "VDD"), ("ntap", None)],
    NG={"in": 0, "vbn": 0, "out": 0, "mid": 1},
    NT={"VSS": 0, "n1": 1, "mid": 2, "out": 2},
    PT={"VDD": 0, "p2": 1, "mid": 2, "out": 3},     # out one track clear of p2 over the starve device
    PG={"in": 0, "vbp": 0, "mid": 1},
    jumpers=[("in", "@in", None), ("mid", "XMP1r", 1), ("out", "XMN2r", 1)],
)
ARBITER_PLAN = dict(
    # the d-gated devices (M1, TA1, TB2; PN2, PP1) side by side, and the ck-gated ones (M2, TB1,
    # TA2; PP2, PN1) their mirror, so each tap's gate tracks span two or three devices only
    nmos=[("XL1d", "VSS"), ("XL1c", "l1"), ("XM3", "on"), ("XM1", "x1"), ("XTA1", "t"), ("XTB2", "VSS"),
          ("ptap", None), ("XTA2", "ta"), ("XTB1", "tb"), ("XM2", "t"), ("XM4", "x2"), ("XL2c", "qb"), ("XL2d", "l2")],
    pmos=[("XL1b", "VDD"), ("XL1a", "q"), ("XM5", "VDD"), ("XPN2", "on"), ("XPP1", "VDD"),
          ("ntap", None), ("XPN1", "pn"), ("XPP2", "pp"), ("XM6", "op"), ("XL2a", "VDD"), ("XL2b", "qb")],
    # gate tracks, each one empty track clear of the next (the taps' coupling to on, op and each
    # other): on, d, ck, op from the NMOS row outwards and on, ck, d, op from the PMOS row, so each
    # tap lies once nearer on and once nearer op, and d (entering from the top) and ck (from the
    # bottom) reach their far tracks with equal jumpers
    NG={"on": 0, "qb": 0, "q": 0, "d": 2, "ck": 4, "op": 6},
    NT={"VSS": 0, "l1": 1, "x1": 1, "ta": 1, "tb": 3, "x2": 1, "l2": 1, "t": 2, "q": 2, "qb": 2,
        "on": 3, "op": 3},
    PT={"VDD": 0, "q": 1, "pn": 1, "pp": 2, "qb": 1, "on": 2, "op": 2},
    PG={"on": 0, "qb": 0, "q": 0, "ck": 2, "d": 4, "op": 6},
    # q and qb each have a left and a right part, joined on Metal4 (ARB_LINKS)
    jumpers=[("qb", "XL1d", "g"), ("q", "XL1c", 1), ("on", "XM3", 0), ("d", "XTA1", "g"),
             ("ck", "XTB1", "g"), ("op", "XM4", 1), ("qb", "XL2c", 0), ("q", "XL2d", "g")],
)


def snap(v):
    return round(v / GRID) * GRID


class Drawer:
    """Shapes of one cell in um; tracks and jumpers collected per net and drawn at the end."""

    def __init__(self, layout, name):
        self.ly, self.cell, self.name = layout, layout.create_cell(name), name
        self.tracks = {}      # (region, y) -> {net: [x, ...]}
        self.jumps = []       # (net, x, y1, y2)
        self.terms = {}       # (device, terminal) -> (x, region)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.cell).shapes(self.ly.layer(*L[layer])).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, n, x, y, pads=(0.40, 0.40)):
        """Via n (1: M1-M2 ... 4: M4-M5) with square pads of the two metals (0: none; 0.40 um
        meets the metals' least area, 0.144 um2)."""
        self.square(f"Via{n}", x, y, VIA)
        for metal, pad in zip((n, n + 1), pads):
            if pad:
                self.square(f"Metal{metal}", x, y, pad)

    def pcell(self, name, params, x, y):
        pc = self.ly.create_cell(name, "SG13_dev", params)
        if pc is None:
            raise SystemExit(f"SG13_dev has no PCell {name}: run under klayout with KLAYOUT_PATH set")
        self.cell.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(snap(x), snap(y))))
        return pc

    def shapes_of(self, pc, layer):
        return sorted((b.to_dtype(self.ly.dbu) for b in
                       (s.box for s in pc.shapes(self.ly.layer(*L[layer])).each() if s.is_box())),
                      key=lambda b: (b.left, b.bottom))

    def on_track(self, region, y, net, x):
        self.tracks.setdefault((region, snap(y)), {}).setdefault(net, []).append(snap(x))

    def finish(self):
        """Draw the Metal2 tracks and Metal3 jumpers; stop if two nets would touch."""
        for (region, y), nets in sorted(self.tracks.items()):
            spans = []
            for net, xs in nets.items():
                x1, x2 = min(xs) - VIA / 2 - VEND, max(xs) + VIA / 2 + VEND
                if x2 - x1 < 0.70:             # Metal2 least area 0.144 um2 at 0.21 um wide
                    x1, x2 = (x1 + x2) / 2 - 0.35, (x1 + x2) / 2 + 0.35
                spans.append((x1, x2, net))
            spans.sort()
            for (a1, a2, na), (b1, b2, nb) in zip(spans, spans[1:]):
                if b1 - a2 < 0.21 - 1e-6:
                    raise SystemExit(f"{self.name}: {na} and {nb} meet on track {region} y={y:.3f} "
                                     f"({a2:.3f} / {b1:.3f}): reassign a track in the plan")
            for x1, x2, net in spans:
                self.box("Metal2", x1, y - WV / 2, x2, y + WV / 2)
        jumps = sorted(self.jumps, key=lambda j: j[1])
        for i, (na, xa, a1, a2) in enumerate(jumps):
            for nb, xb, b1, b2 in jumps[i + 1:]:
                if nb != na and xb - xa < PITCH - 1e-6 and min(a2, b2) > max(a1, b1) - PITCH:
                    raise SystemExit(f"{self.name}: Metal3 jumpers of {na} and {nb} meet at x={xa:.3f}/{xb:.3f}")
            self.box("Metal3", xa - WV / 2, a1 - VIA / 2 - VEND, xa + WV / 2, a2 + VIA / 2 + VEND)


def draw_leaf(layout, name, devices, plan, width=None):
    """One leaf cell (dstage or arbiter). Returns (Drawer, facts) with the x of jumpers and the
    y of every track, for the array level."""
    dr = Drawer(layout, name)
    x0 = ROW_START
    # --- NMOS row: active bottoms at y = 0 -------------------------------------------------
    ptap = dr.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, 0.25, 0.0)
    strips = {"N": [], "P": []}   # (x, y1, y2, net, device)
    gates = {"N": [], "P": []}    # (device, [gate x], net, l)
    dr.box("Metal1", 0.25 + 0.39 - WV / 2, 0.09, 0.25 + 0.39 + WV / 2, 0.69)
    strips["N"].append((0.25 + 0.39, 0.09, 0.69, "VSS", "ptap"))
    x = x0
    n_top = 0.0
    mid_y = {}
    for dev, first in plan["nmos"]:
        if dev == "ptap":                      # a substrate tie inside the row
            dr.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, 0.0)
            dr.box("Metal1", x + 0.39 - WV / 2, 0.09, x + 0.39 + WV / 2, 0.69)
            strips["N"].append((x + 0.39, 0.09, 0.69, "VSS", f"ptap{x:.2f}"))
            x += 0.78 + DEV_GAP
            continue
        d = devices[dev]
        pc = dr.pcell("nmos", {"w": f"{d['w']}u", "l": f"{d['l']}u", "ng": str(d["ng"])}, x, 0.0)
        m1 = [b for b in dr.shapes_of(pc, "Metal1")]
        xs = sorted({round(b.center().x, 3) for b in m1})
        ys = (min(b.bottom for b in m1), max(b.top for b in m1))
        other = d["s"] if first == d["d"] else d["d"]
        if first not in (d["d"], d["s"]):
            raise SystemExit(f"{name}: {dev} has no terminal {first}")
        for i, sx in enumerate(xs):
            strips["N"].append((x + sx, ys[0], ys[1], first if i % 2 == 0 else other, dev))
        gx = sorted({round(b.center().x, 3) for b in dr.shapes_of(pc, "GatPoly")})
        gates["N"].append((dev, [x + g for g in gx], d["g"], d["l"]))
        act = pc.dbbox_per_layer(layout.layer(*L["Activ"]))
        n_top = max(n_top, act.top)
        mid_y[dev] = (act.bottom + act.top) / 2
        x += act.width() + DEV_GAP
    n_right = x - DEV_GAP
    n_tracks = max(plan["NT"].values()) + 1
    n_region_top = max(n_top, TRACK0 + (n_tracks - 1) * PITCH + VIA / 2 + VEND)
    # --- PMOS row: active tops at y = p_top -------------------------------------------------
    p_w = max(devices[dev]["w"] / devices[dev]["ng"] for dev, _ in plan["pmos"] if dev in devices)
    p_tracks = max(plan["PT"].values()) + 1
    p_span = max(p_w, TRACK0 + (p_tracks - 1) * PITCH + VIA / 2 + VEND)
    p_top = snap(n_region_top + ROW_GAP + p_span)
    ntap = dr.pcell("ntap1", {"w": "1u", "l": "1u"}, 0.25, p_top - 1.0)
    dr.box("Metal1", 0.75 - WV / 2, p_top - 0.97, 0.75 + WV / 2, p_top - 0.03)
    strips["P"].append((0.75, p_top - 0.97, p_top - 0.03, "VDD", "ntap"))
    x = x0
    p_first = None
    runs = []                                  # PMOS between well ties: one pSD each
    for dev, first in plan["pmos"]:
        if dev == "ntap":                      # a well tie inside the row (1 um: NBL.a)
            dr.pcell("ntap1", {"w": "1u", "l": "1u"}, x, p_top - 1.0)
            dr.box("Metal1", x + 0.5 - WV / 2, p_top - 0.97, x + 0.5 + WV / 2, p_top - 0.03)
            strips["P"].append((x + 0.5, p_top - 0.97, p_top - 0.03, "VDD", f"ntap{x:.2f}"))
            x += 1.0 + DEV_GAP
            p_first = None
            continue
        d = devices[dev]
        params = {"w": f"{d['w']}u", "l": f"{d['l']}u", "ng": str(d["ng"])}
        probe = layout.create_cell("pmos", "SG13_dev", params)
        act = probe.dbbox_per_layer(layout.layer(*L["Activ"]))
        pc = dr.pcell("pmos", params, x, p_top - act.top)
        y0 = p_top - act.top
        m1 = dr.shapes_of(pc, "Metal1")
        xs = sorted({round(b.center().x, 3) for b in m1})
        ys = (y0 + min(b.bottom for b in m1), y0 + max(b.top for b in m1))
        if first not in (d["d"], d["s"]):
            raise SystemExit(f"{name}: {dev} has no terminal {first}")
        other = d["s"] if first == d["d"] else d["d"]
        for i, sx in enumerate(xs):
            strips["P"].append((x + sx, ys[0], ys[1], first if i % 2 == 0 else other, dev))
        gx = sorted({round(b.center().x, 3) for b in dr.shapes_of(pc, "GatPoly")})
        gates["P"].append((dev, [x + g for g in gx], d["g"], d["l"]))
        if p_first is None:
            p_first = x
            runs.append([x, x])
        runs[-1][1] = x + act.width()
        x += act.width() + DEV_GAP
    p_right = x - DEV_GAP
    p_bottom = p_top - p_span
    # one pSD over the PMOS row, one NWell over the PMOS row and its tie, across the cell
    right = max(n_right, p_right) + 1.2
    if width is not None:
        if width < right - 1e-6:
            raise SystemExit(f"{name}: needs {right:.2f} um, given {width:.2f}")
        right = width
    for a, b in runs:
        dr.box("pSD", a - 0.18, p_bottom - 0.30, b + 0.18, p_top + 0.30)   # the PCells' own pSD: 0.30 beyond in y
    dr.box("NWell", 0.0, p_bottom - 0.40, right, p_top + 0.40)
    # The deck generates nBuLay under NWell wider than 3 um (NWell shrunk 1.5, grown 0.5); with the
    # ties' own nBuLay that leaves slivers under 1 um (NBL.a). Then one nBuLay under the whole
    # well (not otherwise: Magic takes a narrow well's PMOS over nBuLay for a pnpMPA).
    if p_top - p_bottom + 0.80 > 3.0:
        dr.box("nBuLay", 0.0, p_bottom - 0.40, right, p_top + 0.40)

    # --- track heights ----------------------------------------------------------------------
    ty = {"NT": lambda k: TRACK0 + k * PITCH, "NG": lambda k: -GATE_C - k * PITCH,
          "PT": lambda k: p_top - TRACK0 - k * PITCH, "PG": lambda k: p_top + GATE_C + k * PITCH}

    def track_y(region, net):
        if net not in plan[region]:
            raise SystemExit(f"{name}: net {net} has no track in {region}")
        return ty[region](plan[region][net])

    # --- diffusion strips to their tracks ---------------------------------------------------
    for side, region in (("N", "NT"), ("P", "PT")):
        for sx, y1, y2, net, dev in strips[side]:
            y = track_y(region, net)
            lo, hi = min(y1, y - VIA / 2 - VEND), max(y2, y + VIA / 2 + VEND)
            if hi - lo < 0.45:                 # Metal1 least area 0.09 um2 at 0.21 um wide
                lo, hi = (lo, lo + 0.45) if side == "N" else (hi - 0.45, hi)
            dr.box("Metal1", sx - WV / 2, lo, sx + WV / 2, hi)
            dr.square("Via1", sx, y, VIA)
            dr.on_track(region, y, net, sx)
    # --- gates: poly bar and contacts outside the row, Metal1 down/up to the gate track ----------
    for side, region in (("N", "NG"), ("P", "PG")):
        sign = -1 if side == "N" else 1
        edge = 0.0 if side == "N" else p_top
        c = edge + sign * GATE_C
        for dev, gxs, net, gl in gates[side]:
            half = max(gl / 2, CNT / 2 + 0.07)
            dr.box("GatPoly", gxs[0] - half, c - CNT / 2 - 0.07, gxs[-1] + half, c + CNT / 2 + 0.07)
            for gx in gxs:
                dr.box("GatPoly", gx - gl / 2, edge + sign * 0.05, gx + gl / 2, c)
                dr.square("Cont", gx, c, CNT)
            y = track_y(region, net)
            # contact pad 0.36 x 0.26 (Metal1 least area 0.09 um2); the Via1 end-capped in x
            dr.box("Metal1", gxs[0] - 0.18, c - 0.13, gxs[-1] + 0.18, c + 0.13)
            for gx in (gxs if len(gxs) == 1 else [gxs[len(gxs) // 2]]):
                if side == "N":                # away from the strips only
                    dr.box("Metal1", gx - 0.13, min(c, y) - 0.15, gx + 0.13, c + 0.13)
                else:
                    dr.box("Metal1", gx - 0.13, c - 0.13, gx + 0.13, max(c, y) + 0.15)
                dr.square("Via1", gx, y, VIA)
                dr.on_track(region, y, net, gx)
    # --- jumpers: Metal3 on a terminal's x, through all of the net's tracks ----------------
    facts = dict(p_top=p_top, right=right, ty=ty, n_region_top=n_region_top, p_bottom=p_bottom,
                 mn1t_mid=mid_y.get("XMN1t", 0.0))
    strip_x = {}
    for side in "NP":
        for sx, y1, y2, net, dev in strips[side]:
            strip_x.setdefault(dev, []).append(sx)
    gate_x = {dev: gxs for side in "NP" for dev, gxs, net, gl in gates[side]}
    jx = {}
    for net, dev, term in plan["jumpers"]:
        if dev == "@in":                       # the stage input: left of the first devices
            x = 0.60                           # over the tie, far from the mid jumper (coupling)
        elif term == "g":
            gxs = gate_x[dev]
            x = gxs[len(gxs) // 2]
        else:
            x = strip_x[dev][term]
        jx.setdefault(net, []).append(x)
    facts["jx"] = jx
    return dr, facts, strip_x, gate_x, track_y


def connect_jumper(dr, net, x, regions, track_y, y_extra=()):
    """A Metal3 jumper of net at x through its tracks in regions (via2 on each), and on to y_extra."""
    ys = [track_y(r, net) for r in regions]
    for y in ys:
        dr.square("Via2", x, y, VIA)
        dr.on_track(next(r for r in regions if track_y(r, net) == y), y, net, x)
    allys = ys + list(y_extra)
    dr.jumps.append((net, x, min(allys), max(allys)))
    return min(allys), max(allys)


def draw_dstage(layout, name="silvern_dstage", width=None):
    dr, f, strip_x, gate_x, track_y = draw_leaf(layout, name, DSTAGE, DSTAGE_PLAN, width)
    ty, p_top = f["ty"], f["p_top"]
    right = f["right"]
    x_in, x_mid, x_out = f["jx"]["in"][0], f["jx"]["mid"][0], f["jx"]["out"][0]
    # in: gate tracks of both rows, and the cell's left edge (the previous stage's out arrives there)
    connect_jumper(dr, "in", x_in, ("NG", "PG"), track_y)
    dr.on_track("NG", track_y("NG", "in"), "in", VIA / 2 + VEND)
    connect_jumper(dr, "mid", x_mid, ("NG", "NT", "PT", "PG"), track_y)
    # out: both rows' diffusion tracks, and the gate-track level at the right edge (next stage's in)
    connect_jumper(dr, "out", x_out, ("NT", "PT"), track_y, y_extra=(track_y("NG", "out"),))
    dr.square("Via2", x_out, track_y("NG", "out"), VIA)
    dr.on_track("NG", track_y("NG", "out"), "out", x_out)
    dr.on_track("NG", track_y("NG", "out"), "out", right - VIA / 2 - VEND)
    # bias: vbn up a jumper from the NMOS gate track, vbp from the PMOS gate track, to Metal4
    # lines above the PMOS gate tracks (the far side from the taps, which leave at the bottom)
    pg_top = ty["PG"](max(DSTAGE_PLAN["PG"].values()))
    y_bn, y_bp = pg_top + 0.75, pg_top + 1.45
    gn, gp = gate_x["XMN1t"], gate_x["XMP2t"]
    x_bn = gn[1]
    x_bp = min(gp, key=lambda g: -abs(g - x_bn))   # the PMOS starve gate farthest from x_bn
    dr.square("Via2", x_bn, track_y("NG", "vbn"), VIA)
    dr.on_track("NG", track_y("NG", "vbn"), "vbn", x_bn)
    dr.jumps.append(("vbn", x_bn, track_y("NG", "vbn"), y_bn))
    dr.via(3, x_bn, y_bn, pads=(0, 0.40))
    dr.square("Via2", x_bp, track_y("PG", "vbp"), VIA)
    dr.on_track("PG", track_y("PG", "vbp"), "vbp", x_bp)
    dr.jumps.append(("vbp", x_bp, track_y("PG", "vbp"), y_bp))
    dr.via(3, x_bp, y_bp, pads=(0, 0.40))
    # rails: VSS and VDD tracks across the whole cell (abutting cells join them)
    for region, net in (("NT", "VSS"), ("PT", "VDD")):
        dr.on_track(region, track_y(region, net), net, VIA / 2 + VEND)
        dr.on_track(region, track_y(region, net), net, right - VIA / 2 - VEND)
    bottom = track_y("NG", "mid") - 0.6
    f.update(x_in=x_in, x_out=x_out, x_bn=x_bn, x_bp=x_bp, y_bn=y_bn, y_bp=y_bp, bottom=bottom,
             top=y_bp + 0.6, y_vss=track_y("NT", "VSS"), y_vdd=track_y("PT", "VDD"),
             y_in=track_y("NG", "in"), gn=gn, x_mid=x_mid)
    return dr, f


def draw_arbiter(layout, name="silvern_arbiter", width=None):
    dr, f, strip_x, gate_x, track_y = draw_leaf(layout, name, ARBITER, ARBITER_PLAN, width)
    ty, p_top, right = f["ty"], f["p_top"], f["right"]
    bottom = ty["NG"](max(ARBITER_PLAN["NG"].values())) - 0.6
    top = ty["PG"](max(ARBITER_PLAN["PG"].values())) + 0.6
    gap_lo, gap_hi = f["n_region_top"], f["p_bottom"]
    links = {"q": gap_lo + 0.45, "qb": gap_lo + 0.95}
    jump = {}
    if links["qb"] > gap_hi - 0.45:
        raise SystemExit(f"{name}: no room for the q/qb links between the rows")
    for net, dev, term in ARBITER_PLAN["jumpers"]:
        x = gate_x[dev][len(gate_x[dev]) // 2] if term == "g" else strip_x[dev][term]
        regions = [r for r in ("NG", "NT", "PT", "PG") if net in ARBITER_PLAN[r]]
        if net in ("q", "qb"):
            regions = [r for r in regions if (r in ("NG", "PG")) == (term == "g")]
            connect_jumper(dr, net, x, regions, track_y, y_extra=(links[net],))
            dr.square("Via3", x, links[net], VIA)
        elif net in ("d", "ck"):
            # d enters at the top edge (the slow row's side), ck at the bottom, each jumper only as
            # far as its farthest gate track: equal lengths by the track plan (checked below)
            lo, hi = connect_jumper(dr, net, x, regions, track_y, y_extra=(top,) if net == "d" else (bottom,))
            jump[net] = hi - lo
        else:
            connect_jumper(dr, net, x, regions, track_y)
    if abs(jump["d"] - jump["ck"]) > 0.011:
        raise SystemExit(f"{name}: the d and ck jumpers differ ({jump['d']:.3f} / {jump['ck']:.3f} um): "
                         "give d in NG and ck in PG the same track index")
    for net in ("q", "qb"):
        xs = f["jx"][net]
        dr.box("Metal4", min(xs) - VIA / 2 - VEND, links[net] - WV / 2, max(xs) + VIA / 2 + VEND, links[net] + WV / 2)
    for region, net in (("NT", "VSS"), ("PT", "VDD")):
        dr.on_track(region, track_y(region, net), net, VIA / 2 + VEND)
        dr.on_track(region, track_y(region, net), net, right - VIA / 2 - VEND)
    f.update(bottom=bottom, top=top, x_d=f["jx"]["d"][0], x_ck=f["jx"]["ck"][0], x_q=min(f["jx"]["q"]),
             y_vss=track_y("NT", "VSS"), y_vdd=track_y("PT", "VDD"), links=links)
    return dr, f


def label(dr, layer, text, x, y):
    dr.cell.shapes(dr.ly.layer(L[layer][0], LABEL)).insert(db.DText(text, snap(x), snap(y)))


def leaf_alone(layout, which):
    """One leaf cell as its own top cell, with its ports labelled (for a scratch LVS)."""
    if which == "silvern_dstage":
        dr, f = draw_dstage(layout)
        dr.box("Metal4", f["x_bn"] - 0.3, f["y_bn"] - 0.15, f["x_bn"] + 0.3, f["y_bn"] + 0.15)
        label(dr, "Metal2", "in", VIA / 2, f["y_in"])
        label(dr, "Metal3", "out", f["x_out"], f["y_vss"] + PITCH)
        label(dr, "Metal4", "vbn", f["x_bn"], f["y_bn"])
        label(dr, "Metal4", "vbp", f["x_bp"], f["y_bp"])
        label(dr, "Metal2", "VSS", 0.2, f["y_vss"])
        label(dr, "Metal2", "VDD", 0.2, f["y_vdd"])
    else:
        dr, f = draw_arbiter(layout)
        label(dr, "Metal3", "d", f["x_d"], f["top"])
        label(dr, "Metal3", "ck", f["x_ck"], f["bottom"])
        label(dr, "Metal4", "q", f["x_q"], f["links"]["q"])
        label(dr, "Metal4", "qb", min(f["jx"]["qb"]), f["links"]["qb"])
        label(dr, "Metal2", "VSS", 0.2, f["y_vss"])
        label(dr, "Metal2", "VDD", 0.2, f["y_vdd"])
    dr.finish()
    return dr.cell

GAP = 1.40         # between the arbiter row and each line row: the tap jogs run in its middle


def array(layout):
    """The array: 17 columns of slow stage / arbiter / fast stage, ports labelled on metal."""
    _, fs0 = draw_dstage(layout, "probe_stage")      # drawn once at their own widths for the pitch
    _, fa0 = draw_arbiter(layout, "probe_arbiter")
    pitch = snap(max(fs0["right"], fa0["right"]))
    for name in ("probe_stage", "probe_arbiter"):
        layout.delete_cell_rec(layout.cell(name).cell_index())
    st, fs = draw_dstage(layout, "vernier_stage", width=pitch)
    st.finish()
    ar, fa = draw_arbiter(layout, "vernier_arbiter", width=pitch)
    ar.finish()
    top = Drawer(layout, "silvern_vernier")
    n = STAGES + 2                                   # stage 0 .. 16
    # the arbiter's d and ck inputs sit symmetrically about the stage output's x
    a_off = snap(fs["x_out"] - (fa["x_d"] + fa["x_ck"]) / 2)
    a_bot, a_top = fa["bottom"], fa["top"]
    ys = snap(a_top + GAP - fs["bottom"])            # slow row: the cell as drawn, NMOS side down
    yf = snap(a_bot - GAP + fs["bottom"])            # fast row: mirrored in y, NMOS side up
    mirror = db.DTrans(db.DTrans.M0)
    for k in range(n):
        top.cell.insert(db.DCellInstArray(st.cell.cell_index(), db.DTrans(k * pitch, ys)))
        top.cell.insert(db.DCellInstArray(st.cell.cell_index(), db.DTrans(k * pitch, yf) * mirror))
        if k >= 1:
            top.cell.insert(db.DCellInstArray(ar.cell.cell_index(), db.DTrans(k * pitch + a_off, 0.0)))
    # --- taps: the stage output's jumper on down (up) to a jog in the gap's middle, across to the
    # arbiter's d (ck) jumper, which enters at the arbiter's top (bottom) edge and runs to its
    # farthest gate track (equal lengths, checked in draw_arbiter). The fast side is the slow
    # side mirrored about the arbiter row, so both taps have the same Metal3 and Metal2 lengths.
    y_out_s = ys + fs["ty"]["NG"](0)                 # lowest point of the slow out jumper
    y_out_f = yf - fs["ty"]["NG"](0)
    y_js, y_jf = a_top + GAP / 2, a_bot - GAP / 2
    tap = {}
    for k in range(1, n):
        x = k * pitch + fs["x_out"]
        xd, xc = k * pitch + a_off + fa["x_d"], k * pitch + a_off + fa["x_ck"]
        for y_from, y_jog, y_edge, xa in ((y_out_s, y_js, a_top, xd), (y_out_f, y_jf, a_bot, xc)):
            top.box("Metal3", x - WV / 2, y_from, x + WV / 2, y_jog)
            top.box("Metal3", x - WV / 2, y_jog - VIA / 2 - VEND, x + WV / 2, y_jog + VIA / 2 + VEND)
            top.box("Metal3", xa - WV / 2, y_jog - VIA / 2 - VEND, xa + WV / 2, y_jog + VIA / 2 + VEND)
            top.box("Metal3", xa - WV / 2, min(y_jog, y_edge), xa + WV / 2, max(y_jog, y_edge))
            for xv in (x, xa):
                top.square("Via2", xv, y_jog, VIA)
            top.box("Metal2", min(x, xa) - VIA / 2 - VEND, y_jog - WV / 2, max(x, xa) + VIA / 2 + VEND, y_jog + WV / 2)
        tap[k] = (abs(y_out_s - y_js) + abs(xd - x) + abs(y_js - a_top),
                  abs(y_out_f - y_jf) + abs(xc - x) + abs(y_jf - a_bot))
    if any(abs(a - b) > 0.011 for a, b in tap.values()):
        raise SystemExit(f"start and stop tap wires differ: {tap}")
    x_dc = slow_tap_caps(top, st, fs, pitch, ys, n)
    # --- bias lines on Metal4 over each line row, the side away from the arbiter row. The fast
    # line's stage 0 runs on the slow bias (R24): its pieces join the slow lines on Metal5 left
    # of the array.
    right = n * pitch
    for name, y in (("vbn", fs["y_bn"]), ("vbp", fs["y_bp"])):
        top.box("Metal4", -1.6, ys + y - 0.20, right, ys + y + 0.20)
        top.box("Metal4", -1.6, yf - y - 0.20, pitch - 0.30, yf - y + 0.20)
        top.box("Metal4", pitch + 0.30, yf - y - 0.20, right, yf - y + 0.20)
    for name, xm, y in (("vbn", -1.4, fs["y_bn"]), ("vbp", -0.7, fs["y_bp"])):
        top.box("Metal5", xm - 0.20, yf - y - 0.20, xm + 0.20, ys + y + 0.20)
        top.square("Via4", xm, ys + y, VIA)
        top.square("Via4", xm, yf - y, VIA)
    # --- supplies: each row's rails run the row; Metal3 straps join the rows at both ends
    rails = {"VSS": [ys + fs["y_vss"], yf - fs["y_vss"], fa["y_vss"]],
             "VDD": [ys + fs["y_vdd"], yf - fs["y_vdd"], fa["y_vdd"]]}
    x_end = n * pitch + a_off + 0.3
    straps = {"VSS": (-2.2, x_end + 0.6), "VDD": (-2.9, x_end + 1.3)}
    for net, yl in rails.items():
        for i, y in enumerate(yl):
            a = pitch + a_off if i == 2 else 0.0
            b = n * pitch + a_off if i == 2 else n * pitch
            top.box("Metal2", -3.2, y - WV / 2, a + 0.2, y + WV / 2)
            top.box("Metal2", b - 0.2, y - WV / 2, x_end + 1.6, y + WV / 2)
            for xs in straps[net]:
                top.square("Via2", xs, y, VIA)
        for xs in straps[net]:
            top.box("Metal3", xs - 0.20, min(yl) - VIA / 2 - VEND, xs + 0.20, max(yl) + VIA / 2 + VEND)
    # --- ports, labelled on metal in the top cell
    label(top, "Metal2", "start", 0.10, ys + fs["y_in"])
    label(top, "Metal2", "stop", 0.10, yf - fs["y_in"])
    label(top, "Metal4", "vbn_s", -1.5, ys + fs["y_bn"])
    label(top, "Metal4", "vbp_s", -1.5, ys + fs["y_bp"])
    label(top, "Metal4", "vbn_f", pitch + 0.5, yf - fs["y_bn"])
    label(top, "Metal4", "vbp_f", pitch + 0.5, yf - fs["y_bp"])
    for k in range(1, STAGES + 1):
        label(top, "Metal4", f"q{k}", k * pitch + a_off + fa["x_q"], fa["links"]["q"])
    label(top, "Metal3", "VSS", straps["VSS"][0], rails["VSS"][0])
    label(top, "Metal3", "VDD", straps["VDD"][0], rails["VDD"][0])
    top.finish()
    print(f"pitch {pitch:.2f} um; tap wires (start, stop) {tap[1][0]:.2f} / {tap[1][1]:.2f} um; "
          f"dC gate {x_dc - fs['x_out']:.2f} um right of the tap jumper; "
          f"slow and fast MN1t {ys - yf - 2 * fs['mn1t_mid']:.2f} um apart (centres, same x)")
    return top.cell


def slow_tap_caps(top, st, fs, pitch, ys, n):
    """Slow taps 1..16: each one's dC, a kit NMOS (DC_W x DC_L) used as a gate capacitor, in the
    slow stage row right of the stage cell's end tie (the cell's right part holds only the out
    gate track, which is the tap, and the rails). Its active bottom on the NMOS row's (y = 0 of
    the cell); its gate contacted below the row, as the cell's own gates, with a Via1 onto the out
    track (NG track 0: the tap from the out jumper to the next stage's input); both source/drain
    strips down to the VSS diffusion track; body: the substrate, tied by the end tie beside it.
    The fast row gets nothing: its taps keep the same wires, so the taps differ by the dC alone.
    Returns the dC's gate x in the cell."""
    ly = top.ly
    y_tap, y_vss = fs["ty"]["NG"](DSTAGE_PLAN["NG"]["out"]), fs["y_vss"]
    # the stage cell's NMOS-row actives (those below the PMOS region): the end tie is the rightmost
    acts = []
    it = st.cell.begin_shapes_rec(ly.layer(*L["Activ"]))
    while not it.at_end():
        b = it.shape().dbbox().transformed(it.dtrans())
        if b.top < fs["n_region_top"] + 0.01:
            acts.append(b)
        it.next()
    n_right = max(b.right for b in acts)
    x0 = snap(n_right + DEV_GAP)
    params = {"w": f"{DC_W}u", "l": f"{DC_L}u", "ng": "1"}
    probe = ly.create_cell("nmos", "SG13_dev", params)
    act = probe.dbbox_per_layer(ly.layer(*L["Activ"]))
    m1 = top.shapes_of(probe, "Metal1")
    sd_x = sorted({round(b.center().x, 3) for b in m1})
    sd_y = (min(b.bottom for b in m1), max(b.top for b in m1))
    g_x = sorted({round(b.center().x, 3) for b in top.shapes_of(probe, "GatPoly")})
    if len(g_x) != 1 or len(sd_x) != 2:
        raise SystemExit(f"dC PCell: expected one gate and two strips, got {g_x} / {sd_x}")
    # room: active to the next cell's first tie (x = 0.25 in the cell) at least DEV_GAP
    if x0 + act.right + DEV_GAP > pitch + 0.25 + 1e-6:
        raise SystemExit(f"no room for the slow-tap dC: needs {x0 + act.right + DEV_GAP:.2f} um, "
                         f"the pitch {pitch:.2f} + 0.25")
    gx = x0 + g_x[0]
    if gx - fs["x_out"] < PITCH:                     # the gate's Via1 must land on the out track
        raise SystemExit(f"the dC gate (x={gx:.2f}) is not right of the out jumper (x={fs['x_out']:.2f})")
    half = max(DC_L / 2, CNT / 2 + 0.07)
    c = -GATE_C
    for k in range(1, n):
        ox = k * pitch
        top.pcell("nmos", params, ox + x0, ys + 0.0)
        # gate: poly down to a contact below the row, Metal1 pad, Via1 onto the out (tap) track
        top.box("GatPoly", ox + gx - DC_L / 2, ys - 0.05, ox + gx + DC_L / 2, ys + c)
        top.box("GatPoly", ox + gx - half, ys + c - CNT / 2 - 0.07, ox + gx + half, ys + c + CNT / 2 + 0.07)
        top.square("Cont", ox + gx, ys + c, CNT)
        top.box("Metal1", ox + gx - 0.18, ys + c - 0.13, ox + gx + 0.18, ys + c + 0.13)
        top.box("Metal1", ox + gx - 0.13, ys + min(c, y_tap) - 0.15, ox + gx + 0.13, ys + c + 0.13)
        top.square("Via1", ox + gx, ys + y_tap, VIA)
        # source and drain: both strips (Metal1, 0.21 wide) to a Via1 on the VSS track
        for sx in sd_x:
            lo = min(sd_y[0], y_vss - VIA / 2 - VEND)
            hi = max(sd_y[1], y_vss + VIA / 2 + VEND)
            top.box("Metal1", ox + x0 + sx - WV / 2, ys + lo, ox + x0 + sx + WV / 2, ys + hi)
            top.square("Via1", ox + x0 + sx, ys + y_vss, VIA)
    return gx


def main():
    out = Path(globals().get("out", os.environ.get("OUT", str(ROOT / "build" / "gds"))))
    only = globals().get("only", "")
    out.mkdir(parents=True, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    if only:
        top = leaf_alone(layout, only)
        name = only
    else:
        top = array(layout)
        name = "silvern_vernier"
    layout.cleanup()
    path = out / f"{name}.gds"
    layout.write(str(path))
    b = top.dbbox()
    print(f"wrote {path}: {b.width():.2f} x {b.height():.2f} um")


if __name__ == "__main__" or True:
    main()
