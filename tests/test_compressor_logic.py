"""Exhaustive proof of the four compressor logic forms, and the proof's own mutations."""
import itertools
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "compressors"))
import logic as L  # noqa: E402


@pytest.mark.parametrize("name", sorted(L.TOPOLOGIES))
def test_equation_and_cout_independence(name):
    errors, dep = L.prove(L.TOPOLOGIES[name])
    assert errors == [] and not dep


def test_cout_depending_on_cin_is_caught():
    def bad(x1, x2, x3, x4, cin):
        s, c, co = L.xor_mux_3level(x1, x2, x3, x4, cin)
        return s, c, co ^ (cin & x1 & ~x2 & 1)     # Cout made to see Cin
    errors, dep = L.prove(bad)
    assert dep


def test_swapped_inputs_caught():
    def bad(x1, x2, x3, x4, cin):
        return L.two_xor_level(x1, x2, x3, cin, x4)   # X4 and Cin swapped
    errors, dep = L.prove(bad)
    assert errors or dep


# ---- the same proof on the Verilog models of the library's compressors, in Icarus ---------------------------
import re  # noqa: E402
import shutil  # noqa: E402
import subprocess  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
VLOG = os.path.join(ROOT, "views", "verilog", "nibbletree.v")
TB = """`timescale 1ns/1ps
module tb;
  reg [4:0] v; wire s0, c0, co0, s1, c1, co1; integer k, bad;
  // the same X1..X4 with CI = 0 and CI = 1 side by side: sum check on both, CO compared between them
  {cell} u0 (.S(s0), .C(c0), .CO(co0), .X1(v[4]), .X2(v[3]), .X3(v[2]), .X4(v[1]), .CI(1'b0));
  {cell} u1 (.S(s1), .C(c1), .CO(co1), .X1(v[4]), .X2(v[3]), .X3(v[2]), .X4(v[1]), .CI(1'b1));
  initial begin
    bad = 0;
    for (k = 0; k < 16; k = k + 1) begin
      v = k << 1; #5;
      if (v[4] + v[3] + v[2] + v[1] != s0 + 2 * (c0 + co0)) begin bad = bad + 1; $display("SUM %b CI=0", v[4:1]); end
      if (v[4] + v[3] + v[2] + v[1] + 1 != s1 + 2 * (c1 + co1)) begin bad = bad + 1; $display("SUM %b CI=1", v[4:1]); end
      if (co0 !== co1) begin bad = bad + 1; $display("COUT_DEPENDS_ON_CIN %b", v[4:1]); end
      if (^{{s0, c0, co0, s1, c1, co1}} === 1'bx) begin bad = bad + 1; $display("X %b", v[4:1]); end
    end
    $display("RESULT %0d vectors %0d errors", 32, bad);
    $finish;
  end
endmodule
"""


def verilog_proof(cell, models, tmp_path):
    """(errors, output) of the 32-vector Icarus proof of `cell` from the Verilog file `models`."""
    tb = tmp_path / f"tb_{cell}.v"
    tb.write_text(TB.format(cell=cell))
    exe = tmp_path / f"{cell}.vvp"
    r = subprocess.run(["iverilog", "-o", str(exe), str(tb), str(models)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    m = re.search(r"RESULT 32 vectors (\d+) errors", r.stdout)
    assert m, r.stdout + r.stderr
    return int(m.group(1)), r.stdout


def library_compressors():
    """The compressor rows of the library table (celltable.CELLS takes rows.READY), so those with a Verilog model."""
    import rows
    return [r["name"] for r in rows.READY]


def test_iverilog_is_there():
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) not on PATH: make setup"


@pytest.mark.parametrize("cell", library_compressors())
def test_verilog_model_equation_and_cout_independence(cell, tmp_path):
    errors, out = verilog_proof(cell, VLOG, tmp_path)
    assert errors == 0, out


def test_verilog_proof_catches_a_model_whose_cout_sees_cin(tmp_path):
    """Damaged copy of the Verilog models: nt_c42cfa_1's CO made to depend on CI."""
    text = open(VLOG).read()
    bad = text.replace("assign CO = (X1 & X2) | (X3 & (X1 ^ X2));", "assign CO = (X1 & X2) | (X3 & (X1 ^ X2)) | (CI & X1 & ~X2);", 1)
    assert bad != text
    (tmp_path / "bad.v").write_text(bad)
    errors, out = verilog_proof("nt_c42cfa_1", tmp_path / "bad.v", tmp_path)
    assert errors and "COUT_DEPENDS_ON_CIN" in out
