"""trim_sr placed and routed with OpenROAD-flow-scripts (rtl/impl/), then signed off.

* ORFS completes, 40 asynchronous-reset flip-flops (20-bit frame: chain + latch), setup and hold slack >= 0;
* the kit's KLayout DRC (full deck) has no non-density violation on 6_final.gds;
* the kit's KLayout LVS (deep mode) matches the layout against 6_final.v
  converted to CDL with the kit's cell subcircuits;
* the self-checking bench rtl/tb_trim_sr.v passes on 6_final.v with the kit's
  Verilog cell models;
* and each check can fail: a planted M1 width error is found by the DRC, a
  schematic with two swapped pins fails LVS, a netlist with two flip-flop
  inputs swapped fails the bench.

The ORFS run (~2 min here, more on a loaded machine) plus the full DRC (~1 min)
make this slow.  The flow runs once per test run (impl.ensure_orfs, a file lock in build/rtl/):
whichever of this file and tests/test_tile.py comes first runs it, the other reuses it.
TWNOTCH_SR_REUSE=1 also reuses build/rtl/impl/ from an earlier run when its 6_final.gds and
6_final.v are newer than trim_sr.v, config.mk and constraint.sdc (e.g. after `make -C rtl impl`).
"""
from __future__ import annotations

import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl" / "impl"))
import run as impl  # noqa: E402
import v2spice  # noqa: E402

pytestmark = pytest.mark.slow
FAULTS = ROOT / "build" / "rtl" / "impl" / "faults"


@pytest.fixture(scope="module")
def flow():
    # built once per test run, shared with the tile (tests/test_tile.py) under a file lock
    impl.ensure_orfs(int(os.environ.get("NUM_CORES", 3)), reuse=os.environ.get("TWNOTCH_SR_REUSE") == "1")
    assert impl.FINAL_GDS.is_file() and impl.FINAL_V.is_file()
    return impl.orfs_metrics()


def _faultdir(name: str) -> Path:
    d = FAULTS / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def test_orfs_result(flow):
    cells = flow["cells_in_final_v"]
    assert all(c.startswith("sg13g2_") for c in cells)
    flops = {c: n for c, n in cells.items() if c.startswith("sg13g2_df")}
    assert sum(flops.values()) == 40 and all(c.startswith("sg13g2_dfrb") for c in flops), flops
    assert flow["setup_ws_ns"] >= 0 and flow["setup_tns_ns"] == 0
    assert flow["hold_ws_ns"] >= 0 and flow["hold_tns_ns"] == 0


def test_drc_clean(flow):
    r = impl.run_drc()
    assert r["clean"], f"non-density DRC violations: {r['non_density']}"


def test_lvs_match(flow):
    r = impl.run_lvs()
    assert r["match"], r


def test_gate_level_bench_passes(flow):
    r = impl.run_gls()
    assert r["ok"], r


# ------------------------------------------------------------ the checks can fail
def test_drc_finds_planted_violation(flow):
    """A 0.10 um wide Metal1 line (rule M1.a: >= 0.16 um) added next to the block."""
    import klayout.db as db
    d = _faultdir("drc")
    ly = db.Layout()
    ly.read(str(impl.FINAL_GDS))
    top = ly.cell(impl.DESIGN)
    m1 = ly.layer(8, 0)
    top.shapes(m1).insert(db.DBox(101.0, 10.0, 101.10, 15.0))
    gds = d / "trim_sr_bad.gds"
    ly.write(str(gds))
    r = impl.run_drc(gds, impl.DESIGN, run_dir=d / "run")
    assert not r["clean"] and r["non_density"].get("M1.a", 0) >= 1, r["non_density"]


def test_lvs_fails_on_swapped_pins(flow):
    d = _faultdir("lvs")
    good = d / "good.cdl"
    v2spice.convert(impl.FINAL_V, good)
    text = good.read_text()
    # swap D and RESET_B on the first flip-flop instance (pins: Q CLK D RESET_B VDD VSS)
    m = re.search(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) VDD VSS sg13g2_dfrbpq_1$", text, re.M)
    assert m
    bad_line = f"{m.group(1)} {m.group(2)} {m.group(3)} {m.group(5)} {m.group(4)} VDD VSS sg13g2_dfrbpq_1"
    bad = d / "bad.cdl"
    bad.write_text(text.replace(m.group(0), bad_line, 1))
    r = impl.run_lvs(run_dir=d / "run", cdl=bad)
    assert not r["match"], r


def test_gate_level_bench_fails_on_swapped_flop_inputs(flow):
    d = _faultdir("gls")
    text = impl.FINAL_V.read_text()
    ds = list(re.finditer(r"\.D\(([^()]+)\)", text))
    assert len(ds) >= 2
    a, b = ds[0], ds[1]
    assert a.group(1) != b.group(1)
    bad = text[:a.start()] + f".D({b.group(1)})" + text[a.end():b.start()] + f".D({a.group(1)})" + text[b.end():]
    v = d / "trim_sr_bad.v"
    v.write_text(bad)
    r = impl.run_gls(v, d / "sim")
    assert not r["ok"] and r["failed"] > 0, r
