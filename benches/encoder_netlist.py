"""The routed encoder as a SPICE subcircuit of kit cells, for its supply power on transistors.

    python3 benches/encoder_netlist.py ROUTED.v ROUTED.spef KIT.spice > encoder.sp

Reads the flow's routed netlist (6_final.v: one module of sg13g2_stdcell instances, as the
stock OpenROAD flow writes it) and its extracted parasitics (6_final.spef), and writes

    .subckt silvern_encoder_routed clk rst_n therm0 .. therm14 code0 .. code3 VDD VSS

with one X line a cell instance, its pins in the order of the kit's own SPICE subcircuit
(KIT.spice), and one capacitor a net to VSS: the net's total wiring capacitance from the SPEF
(capacitance only, coupling lumped to ground). An output pin that the netlist leaves open gets
a node of its own. Bus bits therm[k] and code[k] become therm<k> and code<k>;
any other bracket in a name becomes an underscore.

Fails (ValueError, exit 1) on a netlist with no module, a cell that the kit has no SPICE
subcircuit for, an input pin left open, an `assign` (a port wired straight to another net,
which this writer does not model), a SPEF net that the netlist does not have, or a SPEF with no
nets or no picofarad unit.
"""

import re
import sys
from pathlib import Path

PORTS = ["clk", "rst_n"] + [f"therm{k}" for k in range(15)] + [f"code{k}" for k in range(4)]
SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "L_HI", "L_LO"}


def kit_pins(kit_text):
    """{cell: [pin, ...]} from the kit's SPICE library."""
    return {m[1]: m[2].split() for m in re.finditer(r"(?mi)^\.subckt\s+(\S+)\s+(.*?)\s*$", kit_text)}


def net_name(name):
    """A Verilog or SPEF net as a SPICE node: escapes dropped, the ports' bus bits therm[3] and
    code[1] as therm3 and code1, any other bracket as an underscore."""
    name = name.strip().replace("\\", "")
    port = re.fullmatch(r"(therm|code)\[(\d+)\]", name)
    if port:
        return f"{port[1]}{port[2]}"
    name = re.sub(r"[\[\]]", "_", name)
    if not re.fullmatch(r"[A-Za-z0-9_$.]+", name):
        raise ValueError(f"net {name!r} cannot be a SPICE node")
    return name.replace("$", "_")


def instances(verilog_text, pins):
    """[(instance, cell, [node, ...])] of the routed module, nodes in the kit's pin order."""
    text = re.sub(r"//[^\n]*", "", verilog_text)
    module = re.search(r"\bmodule\s+\w+\s*\(.*?\);(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise ValueError("no module in the netlist")
    body = module[1]
    if re.search(r"\bassign\b", body):
        raise ValueError("the netlist has an assign statement, which this writer does not model")
    found = []
    for m in re.finditer(r"\b(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", body, re.S):
        cell, inst, conns = m[1], net_name(m[2]), m[3]
        if cell not in pins:
            raise ValueError(f"{inst}: the kit has no SPICE subcircuit {cell}")
        given = {pin: net for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns)}
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif given.get(pin):
                nodes.append(net_name(given[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"open_{inst}_{pin}")
            else:
                raise ValueError(f"{inst} ({cell}): input pin {pin} is not connected")
        found.append((inst, cell, nodes))
    if not found:
        raise ValueError("no sg13g2 cell instance in the netlist")
    return found


def wire_caps(spef_text):
    """{node: farads} of every net's total capacitance in the SPEF."""
    if not re.search(r"(?m)^\*C_UNIT\s+1\s+PF\s*$", spef_text):
        raise ValueError("the SPEF's capacitance unit is not 1 PF")
    names = {}
    if "*NAME_MAP" in spef_text:
        block = spef_text.split("*NAME_MAP", 1)[1]
        block = re.split(r"(?m)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", block, maxsplit=1)[0]
        names = dict(re.findall(r"(?m)^(\*\d+)\s+(\S+)\s*$", block))
    caps = {}
    for ref, total in re.findall(r"(?m)^\*D_NET\s+(\S+)\s+(\S+)\s*$", spef_text):
        caps[net_name(names.get(ref, ref))] = float(total) * 1e-12
    if not caps:
        raise ValueError("no *D_NET in the SPEF")
    return caps


def subcircuit(verilog_text, spef_text, kit_text):
    """The SPICE text of silvern_encoder_routed."""
    cells = instances(verilog_text, kit_pins(kit_text))
    used = {n for _, _, ns in cells for n in ns}
    caps = wire_caps(spef_text)
    unknown = sorted(set(caps) - used)
    if unknown:
        raise ValueError(f"SPEF nets not in the netlist: {', '.join(unknown[:5])}")
    missing = [p for p in PORTS if p not in used]
    if missing:
        raise ValueError(f"ports that no cell uses: {', '.join(missing)}")
    lines = ["* silvern_encoder_routed: written by benches/encoder_netlist.py from the flow's routed netlist",
             "* and SPEF (kit cells; each net's wiring capacitance lumped to VSS). Not hand-written.",
             f".subckt silvern_encoder_routed {' '.join(PORTS)} VDD VSS"]
    lines += [f"X{inst} {' '.join(ns)} {cell}" for inst, cell, ns in cells]
    lines += [f"Cw{i} {node} VSS {farads:.5g}" for i, (node, farads) in enumerate(sorted(caps.items())) if farads > 0]
    lines.append(".ends silvern_encoder_routed")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        texts = [Path(a).read_text(encoding="utf-8") for a in argv]
        sys.stdout.write(subcircuit(*texts))
    except (OSError, ValueError) as error:
        print(f"encoder_netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
