"""Short cases for benches/encoder_netlist.py (routed netlist to SPICE) and
benches/encoder_power.py (the replayed q waveforms and the whole slice's power sum)."""

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import encoder_netlist as en  # noqa: E402
import encoder_power as ep  # noqa: E402

CASES = ROOT / "tests" / "cases"
# the kit's own pin orders for the two cells of the case (as in sg13g2_stdcell.spice)
KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""

# a hand-written SPEF of the case's three nets, in the flow's units (kept here, not as a file)
TINY_SPEF = r"""*SPEF "ieee 1481-1999"
*DESIGN "silvern_encoder"
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 clk
*2 ones\[0\]
*3 therm\[0\]

*PORTS
clk I

*D_NET *1 0.002
*CONN
*END

*D_NET *2 0.0005
*CONN
*END

*D_NET *3 0.00125
*CONN
*END
"""


def tiny():
    return (CASES / "encoder_tiny.v").read_text(), TINY_SPEF


def test_cells_in_the_kits_pin_order():
    cells = en.instances(tiny()[0], en.kit_pins(KIT))
    assert ("_10_", "sg13g2_inv_1", ["ones_0_", "therm0", "VDD", "VSS"]) in cells
    flop = [c for c in cells if c[1] == "sg13g2_dfrbpq_1"][0]
    assert flop[2] == ["code0", "clk", "ones_0_", "rst_n", "VDD", "VSS"]


def test_open_output_gets_its_own_node():
    cells = en.instances(tiny()[0], en.kit_pins(KIT))
    assert ("clkload0", "sg13g2_inv_1", ["open_clkload0_Y", "clk", "VDD", "VSS"]) in cells


def test_wire_caps_from_the_name_map_in_farads():
    caps = en.wire_caps(tiny()[1])
    assert caps == pytest.approx({"clk": 2e-15, "ones_0_": 0.5e-15, "therm0": 1.25e-15})


def test_subcircuit_ports_and_caps():
    v, s = tiny()
    # the case has one flop: the subcircuit writer wants every port used, so pad the netlist
    pad = "".join(f" sg13g2_inv_1 p{k} (.A(therm[{k}]), .Y(code[{min(k, 3)}]));\n" for k in range(1, 15))
    pad += "".join(f" sg13g2_inv_1 q{k} (.A(therm[0]), .Y(code[{k}]));\n" for k in range(1, 4))
    text = en.subcircuit(v.replace("endmodule", pad + "endmodule"), s, KIT)
    assert ".subckt silvern_encoder_routed clk rst_n therm0" in text
    assert "therm14 code0 code1 code2 code3 VDD VSS" in text
    assert "VSS 2e-15" in text and "VSS 1.25e-15" in text


@pytest.mark.parametrize("change, why", [
    (lambda v: v.replace("sg13g2_inv_1 _10_", "sg13g2_nokit_1 _10_"), "no SPICE subcircuit"),
    (lambda v: v.replace(".RESET_B(rst_n),", ""), "input pin RESET_B"),
    (lambda v: v.replace("endmodule", "assign code[1] = code[0];\nendmodule"), "assign"),
    (lambda v: v.replace("module", "modul"), "no module"),
])
def test_garbled_netlist_fails(change, why):
    with pytest.raises(ValueError, match=why):
        en.instances(change(tiny()[0]), en.kit_pins(KIT))


def test_spef_without_unit_or_nets_fails():
    s = tiny()[1]
    with pytest.raises(ValueError, match="1 PF"):
        en.wire_caps(s.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    with pytest.raises(ValueError, match="D_NET"):
        en.wire_caps(s.split("*D_NET")[0])


def test_spef_net_missing_from_netlist_fails():
    v, s = tiny()
    with pytest.raises(ValueError, match="not in the netlist"):
        en.subcircuit(v, s.replace("*3 therm\\[0\\]", "*3 stray"), KIT)


def test_pwl_keeps_the_corners_of_a_trapezoid_and_its_tolerance():
    t = np.arange(0, 10e-9, 5e-12)
    v = np.interp(t, [0, 2e-9, 2.1e-9, 6e-9, 6.05e-9, 10e-9], [0, 0, 1.2, 1.2, 0, 0])
    pt, pv = ep.pwl(t, v)
    assert len(pt) <= 8
    assert np.max(np.abs(np.interp(t, pt, pv) - v)) <= ep.PWL_TOL_V
    for corner in (2e-9, 2.1e-9, 6e-9, 6.05e-9):
        assert np.min(np.abs(pt - corner)) < 6e-12


def test_pwl_follows_a_curve_within_tolerance():
    t = np.arange(0, 4e-9, 5e-12)
    v = 1.2 / (1 + np.exp(-(t - 2e-9) / 30e-12))
    pt, pv = ep.pwl(t, v, tol=0.002)
    assert np.max(np.abs(np.interp(t, pt, pv) - v)) <= 0.002
    assert 5 < len(pt) < len(t) / 10


@pytest.mark.parametrize("t, v", [
    ([0, 1, 1, 2], [0, 1, 1, 0]),              # time does not rise
    ([0, 1, 2], [0, np.nan, 1]),               # not a number
    ([0], [0]),                                # one sample
])
def test_pwl_garbled_waveform_fails(t, v):
    with pytest.raises(ValueError):
        ep.pwl(np.array(t, float), np.array(v, float))


def test_whole_slice_replaces_the_q_buffers_share():
    assert ep.whole_uw(800.0, 0.7, 3.0, 250.0) == pytest.approx(1052.3)
    assert ep.whole_uw(800.0, 3.0, 0.7, 250.0) == pytest.approx(1047.7)


@pytest.mark.parametrize("args", [(800, 0.7, 3, -1), (800, 0.7, float("nan"), 250), (0.5, 0.7, 3, 250)])
def test_whole_slice_rejects_impossible_parts(args):
    with pytest.raises(ValueError):
        ep.whole_uw(*args)


def test_deck_wants_fifteen_q_columns():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="15"):
        ep.deck("x", "h", "k", "e", "{vdd}", "vclk", "vrst", t, np.zeros((11, 14)), (0, 1e-9))
    text = ep.deck("x", "h", "k", "e", "{vdd}", "vclk", "vrst", t, np.zeros((11, 15)), (0.2e-9, 0.8e-9))
    assert text.count("sg13g2_buf_1") == 15 and "from=0.2000n to=0.8000n" in text
