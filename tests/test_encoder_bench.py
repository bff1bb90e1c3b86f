"""The encoder bench's runner (benches/encoder.py) fails whenever a build or a run can't be read:
a build error, a stray line, a figure left out or printed twice, a crash. Each test compiles a
one-line Icarus module (under a second)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import encoder  # noqa: E402

FIGURES = ("capture_negedge", "failures")


def vvp_printing(tmp_path, body):
    """A compiled module whose initial block is body."""
    import subprocess
    source = tmp_path / "t.sv"
    source.write_text(f"module t; initial begin {body} end endmodule\n", encoding="utf-8")
    out = tmp_path / "t.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), str(source)], check=True)
    return out


def test_a_clean_run_is_read(tmp_path):
    vvp = vvp_printing(tmp_path, '$display("capture_negedge = 1"); $display("mismatch: shown"); '
                                 '$display("failures = 3"); $finish(0);')
    assert encoder.run("t", vvp, 1, FIGURES, tmp_path) == {"capture_negedge": 1, "failures": 3}


@pytest.mark.parametrize("body", [
    '$display("capture_negedge = 1"); $display("failures = 0"); $display("hello"); $finish(0);',
    '$display("capture_negedge = 1"); $finish(0);',
    '$display("capture_negedge = 1"); $display("failures = 0"); $display("failures = 0"); $finish(0);',
    '$display("capture_negedge = 1"); $display("failures = zero"); $finish(0);',
    '$display("capture_negedge = 0"); $display("failures = 0"); $finish(0);',
    '$display("capture_negedge = 1"); $display("failures = 0"); $fatal(1, "stopped");',
])
def test_a_run_that_cannot_be_read_fails(tmp_path, body):
    with pytest.raises(encoder.BenchError):
        encoder.run("t", vvp_printing(tmp_path, body), 1, FIGURES, tmp_path)


def test_a_build_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module silvern_encoder; wire\nendmodule\n", encoding="utf-8")
    monkeypatch.setattr(encoder, "RTL", broken)
    with pytest.raises(encoder.BenchError):
        encoder.build("t", "encoder_tb", 1, tmp_path)
