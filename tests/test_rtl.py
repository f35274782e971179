"""Trim shift register (rtl/trim_sr.v): Icarus bench at RTL and gate level.

* the self-checking bench rtl/tb_trim_sr.v must pass on the RTL with 0 failures;
* planted faults: copies of trim_sr.v with one deliberate bug are built under
  build/rtl/ and the bench must FAIL on every one of them;
* the design is synthesized with yosys to the SG13G2 standard cells and the
  same bench must pass on the netlist with the kit's Verilog cell models.

Each test builds in its own folder under build/rtl/pytest/, so the tests can
run in parallel (pytest-xdist).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
DUT = RTL / "trim_sr.v"
TB = RTL / "tb_trim_sr.v"
OUT = ROOT / "build" / "rtl" / "pytest"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIB = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELLS_V = [STDCELL / "verilog" / "sg13g2_udp.v", STDCELL / "verilog" / "sg13g2_stdcell.v"]

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
# the bench does ~19k checks; far fewer means it stopped early
MIN_CHECKS = 10_000


def _tool(name: str) -> str:
    path = shutil.which(name)
    assert path, f"{name} not found on PATH"
    return path


def _workdir(name: str) -> Path:
    d = OUT / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def _run_bench(workdir: Path, sources: list[Path], extra: list[str] | None = None,
               wall: bool = True) -> tuple[int, str, tuple[int, int] | None]:
    """Compile and run the bench; return (vvp rc, output, (passed, failed) or None)."""
    vvp = workdir / "tb.vvp"
    cmd = [_tool("iverilog"), "-g2005", *(["-Wall"] if wall else []), *(extra or []),
           "-o", str(vvp), str(TB), *map(str, sources)]
    comp = subprocess.run(cmd, capture_output=True, text=True, cwd=workdir)
    assert comp.returncode == 0, f"iverilog failed:\n{comp.stdout}\n{comp.stderr}"
    run = subprocess.run([_tool("vvp"), "-n", str(vvp)], capture_output=True,
                         text=True, cwd=workdir, timeout=300)
    out = run.stdout + run.stderr
    (workdir / "sim.log").write_text(out)
    m = SUMMARY.findall(out)
    counts = (int(m[-1][0]), int(m[-1][1])) if m else None
    return run.returncode, out, counts


def _assert_passes(rc: int, out: str, counts) -> None:
    assert counts is not None, f"no 'N passed, M failed' line:\n{out[-2000:]}"
    passed, failed = counts
    assert rc == 0 and failed == 0, f"bench failed (rc={rc}):\n{out[-3000:]}"
    assert passed >= MIN_CHECKS, f"only {passed} checks ran"
    last = [l for l in out.splitlines() if SUMMARY.match(l)][-1]
    assert last == f"{passed} passed, 0 failed"


def test_rtl_bench_passes():
    rc, out, counts = _run_bench(_workdir("rtl"), [DUT])
    _assert_passes(rc, out, counts)


def test_rtl_bench_other_seed_passes():
    """The bench is not tuned to one random sequence."""
    d = _workdir("rtl_seed")
    rc, out, counts = _run_bench(d, [DUT])
    # re-run the compiled bench with another seed
    run = subprocess.run([_tool("vvp"), "-n", str(d / "tb.vvp"), "+seed=12345"],
                         capture_output=True, text=True, cwd=d, timeout=300)
    out2 = run.stdout + run.stderr
    assert "seed=12345" in out2
    m = SUMMARY.findall(out2)
    _assert_passes(run.returncode, out2, (int(m[-1][0]), int(m[-1][1])) if m else None)


# (name, original text, faulty text): each must occur exactly once in trim_sr.v
FAULTS = [
    ("latch_not_reset",
     "latch_q <= WORD_RST;", "latch_q <= latch_q;"),
    ("chain_not_reset",
     "chain <= {N{1'b0}};", "chain <= chain;"),
    ("shift_order_reversed",
     "chain <= {chain[N-2:0], sdi};", "chain <= {sdi, chain[N-1:1]};"),
    ("latch_transparent_no_ld",
     "else if (ld)\n            latch_q <= chain;", "else\n            latch_q <= chain;"),
    ("no_readback",
     "chain <= latch_q;", "chain <= chain;"),
    ("rb_over_ld_priority",
     "else if (ld)\n            chain <= chain;\n        else if (rb)\n            chain <= latch_q;",
     "else if (rb)\n            chain <= latch_q;\n        else if (ld)\n            chain <= chain;"),
    ("chain_shifts_on_ld",
     "else if (ld)\n            chain <= chain;", "else if (1'b0)\n            chain <= chain;"),
    ("mux_on_at_reset",
     "{LNA_EN_RST[0], 1'b0,", "{LNA_EN_RST[0], 1'b1,"),
    ("sdo_one_bit_early",
     "assign sdo     = chain[N-1];", "assign sdo     = chain[N-2];"),
    ("field_swap_mux_sel_bit",
     "assign mux_sel = latch_q[N-3 -: MUX_W];", "assign mux_sel = latch_q[N-4 -: MUX_W];"),
    ("sync_reset_instead_of_async",
     "always @(posedge clk or negedge rst_n) begin\n        if (!rst_n)\n            latch_q",
     "always @(posedge clk) begin\n        if (!rst_n)\n            latch_q"),
]


@pytest.mark.parametrize("name,orig,bad", FAULTS, ids=[f[0] for f in FAULTS])
def test_planted_fault_is_caught(name, orig, bad):
    src = DUT.read_text()
    assert src.count(orig) == 1, f"fault {name}: anchor text not found once in trim_sr.v"
    d = _workdir(f"fault_{name}")
    faulty = d / "trim_sr.v"
    faulty.write_text(src.replace(orig, bad))
    rc, out, counts = _run_bench(d, [faulty])
    assert rc != 0, f"bench did not catch planted fault {name}:\n{out[-2000:]}"
    assert counts is not None and counts[1] > 0, \
        f"fault {name}: bench exited non-zero without reporting failures:\n{out[-2000:]}"


@pytest.fixture(scope="module")
def netlist() -> Path:
    assert LIB.is_file(), f"SG13G2 liberty not found: {LIB}"
    d = _workdir("synth")
    gl = d / "trim_sr_gl.v"
    env = dict(os.environ, PDK="ihp-sg13g2", LIB=str(LIB), OUT=str(gl))
    r = subprocess.run([_tool("yosys"), "-q", "-l", str(d / "synth.log"), "-c",
                        str(RTL / "synth.tcl")], cwd=RTL, env=env,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, f"yosys failed:\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}"
    return gl


def test_netlist_uses_only_sg13g2_cells(netlist):
    text = netlist.read_text()
    # instance lines: "  <cell> <instance> ("
    cells = re.findall(r"^\s*([A-Za-z_\\][\w$]*)\s+\S+\s*\($", text, re.M)
    cells = [c for c in cells if c != "module"]
    assert cells, "empty netlist"
    bad = sorted({c for c in cells if not c.startswith("sg13g2_")})
    assert not bad, f"non-kit cells in netlist: {bad}"
    # 20 chain + 20 latch flip-flops (9 SCA + 6 DAC + 3 mux select + mux_en + lna_en), asynchronous reset
    flops = [c for c in cells if c.startswith("sg13g2_df")]
    assert len(flops) == 40, f"expected 40 flip-flops, got {len(flops)}"
    assert all(c.startswith("sg13g2_dfrb") for c in flops), flops


def test_gate_level_bench_passes(netlist):
    # -Wall off: the kit's cell models warn on their own specify blocks
    rc, out, counts = _run_bench(_workdir("gls"), [netlist, *CELLS_V], wall=False)
    _assert_passes(rc, out, counts)
