"""trim_sr implementation and sign-off: ORFS -> kit DRC -> kit LVS -> gate-level sim.

    python rtl/impl/run.py [--reuse] [--steps orfs,drc,lvs,gls]

* orfs: OpenROAD-flow-scripts ($FLOW_HOME/Makefile, platform ihp-sg13g2) with
  DESIGN_CONFIG=rtl/impl/config.mk and WORK_HOME=build/rtl/impl, so every output
  (logs/ objects/ reports/ results/) lands under build/rtl/impl; nothing is
  written into the repo or into $FLOW_HOME.  --reuse skips it when
  results/.../6_final.gds and 6_final.v exist and are newer than trim_sr.v,
  config.mk and constraint.sdc.
* drc: the kit's KLayout deck, full rule set (twnotch.signoff.drc); density
  rules are reported separately (a lone block cannot meet chip density).
* lvs: 6_final.v -> CDL with the kit's cell subcircuits (v2spice.py), then the
  kit's run_lvs.py in --run_mode=deep (flat mode merges the cells' own pin
  labels into the top-level net names, e.g. "X|idac[0]", and then fails the
  strict top-port check; deep mode keeps the cells as subcircuits).
* gls: the existing self-checking bench rtl/tb_trim_sr.v on 6_final.v with the
  kit's Verilog cell models (Icarus).
Each step's wall time goes into build/rtl/impl/summary.json.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

IMPL = Path(__file__).resolve().parent
RTL = IMPL.parent
REPO = RTL.parent
sys.path.insert(0, str(REPO / "src"))
sys.path.insert(0, str(IMPL))

from twnotch import signoff  # noqa: E402
from twnotch.env import child_env  # noqa: E402
import v2spice  # noqa: E402

OUT = REPO / "build" / "rtl" / "impl"
DESIGN = "trim_sr"
RESULTS = OUT / "results" / "ihp-sg13g2" / DESIGN / "base"
REPORTS = OUT / "reports" / "ihp-sg13g2" / DESIGN / "base"
LOGS = OUT / "logs" / "ihp-sg13g2" / DESIGN / "base"
FINAL_GDS = RESULTS / "6_final.gds"
FINAL_V = RESULTS / "6_final.v"
INPUTS = [RTL / "trim_sr.v", IMPL / "config.mk", IMPL / "constraint.sdc", IMPL / "io.tcl"]
TB = RTL / "tb_trim_sr.v"
SUMMARY_RE = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)


def flow_home() -> Path:
    fh = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (fh / "Makefile").is_file():
        raise RuntimeError(f"OpenROAD-flow-scripts not found: {fh}/Makefile (set FLOW_HOME)")
    return fh


def stdcell() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def fresh() -> bool:
    if not (FINAL_GDS.is_file() and FINAL_V.is_file()):
        return False
    t = min(FINAL_GDS.stat().st_mtime, FINAL_V.stat().st_mtime)
    return all(p.stat().st_mtime < t for p in INPUTS)


# ------------------------------------------------------------------ steps
def run_orfs(cores: int = 3) -> dict:
    fh = flow_home()
    for d in ("logs", "objects", "reports", "results"):
        shutil.rmtree(OUT / d, ignore_errors=True)
    OUT.mkdir(parents=True, exist_ok=True)
    env = child_env()
    env.update(FLOW_HOME=str(fh), WORK_HOME=str(OUT), NUM_CORES=str(cores))
    cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={IMPL / 'config.mk'}",
           f"WORK_HOME={OUT}", f"FLOW_HOME={fh}", f"NUM_CORES={cores}"]
    with open(OUT / "flow.log", "w") as log:
        p = subprocess.run(cmd, cwd=OUT, env=env, stdout=log, stderr=subprocess.STDOUT)
    if p.returncode != 0 or not FINAL_GDS.is_file():
        raise RuntimeError(f"ORFS failed (rc={p.returncode}); see {OUT / 'flow.log'}")
    return orfs_metrics()


_RUN_TOKEN = f"pid{os.getpid()}-{time.time():.0f}"


def run_token() -> str:
    """Identity of this test run: pytest-xdist's run id (the same in every worker of one run),
    else this process."""
    return os.environ.get("PYTEST_XDIST_TESTRUNUID") or _RUN_TOKEN


def ensure_orfs(cores: int = 3, reuse: bool = False, copy_to: Path | None = None) -> dict:
    """The ORFS run, built once and shared: test_sr_impl.py and the tile (design/tile/layout/tile.py)
    both call this.  Under an exclusive file lock (build/rtl/.impl.lock) the flow runs unless its
    results are fresh (newer than the inputs) and either `reuse` is set or they were built in this
    same test run (run_token(), written to build/rtl/impl/run_token.txt after a successful run).
    So within one make test the flow runs once, whichever test file comes first or in whichever
    worker, and a waiting process never sees a half-written result.  copy_to: 6_final.gds/.v and
    the RTL copied there while the lock is still held.  Returns orfs_metrics() + 'reused'."""
    import fcntl
    OUT.parent.mkdir(parents=True, exist_ok=True)
    stamp = OUT / "run_token.txt"
    with open(OUT.parent / ".impl.lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            tok = run_token()
            same_run = stamp.is_file() and stamp.read_text().strip() == tok
            reused = fresh() and (reuse or same_run)
            if not reused:
                stamp.unlink(missing_ok=True)
                run_orfs(cores)
                stamp.write_text(tok + "\n")
            m = orfs_metrics()
            if copy_to is not None:
                copy_to = Path(copy_to)
                copy_to.mkdir(parents=True, exist_ok=True)
                for f in (FINAL_GDS, FINAL_V, RTL / "trim_sr.v"):
                    tmp = copy_to / (f.name + ".tmp")
                    shutil.copy2(f, tmp)
                    os.replace(tmp, copy_to / f.name)
            return m | {"reused": reused}
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def orfs_metrics() -> dict:
    rep = json.loads((LOGS / "6_report.json").read_text())
    cells = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", FINAL_V.read_text(), re.M)
    by_cell: dict[str, int] = {}
    for c in cells:
        by_cell[c] = by_cell.get(c, 0) + 1
    return {
        "instances": rep["finish__design__instance__count"],
        "fill_cells": rep.get("finish__design__instance__count__class:fill_cell"),
        "flops": rep.get("finish__design__instance__count__class:sequential_cell"),
        "stdcell_area_um2": rep["finish__design__instance__area__stdcell"],
        "die_area_um2": rep["finish__design__die__area"],
        "core_area_um2": rep["finish__design__core__area"],
        "utilization": rep["finish__design__instance__utilization"],
        "setup_ws_ns": rep["finish__timing__setup__ws"],
        "setup_tns_ns": rep["finish__timing__setup__tns"],
        "hold_ws_ns": rep["finish__timing__hold__ws"],
        "hold_tns_ns": rep["finish__timing__hold__tns"],
        "cells_in_final_v": by_cell,
    }


def run_drc(gds: Path = FINAL_GDS, cell: str = DESIGN, run_dir: Path | None = None) -> dict:
    r = signoff.drc(gds, cell, run_dir=run_dir or OUT / "signoff" / "drc")
    return {k: r[k] for k in ("clean", "violations", "non_density", "density", "report")}


def run_lvs(netlist_v: Path = FINAL_V, gds: Path = FINAL_GDS, run_dir: Path | None = None,
            cdl: Path | None = None) -> dict:
    run_dir = Path(run_dir or OUT / "signoff" / "lvs")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cdl = cdl or run_dir / f"{DESIGN}.cdl"
    if not cdl.is_file():
        v2spice.convert(netlist_v, cdl)
    cmd = [signoff._python(), str(signoff._kit_script("lvs")), f"--layout={gds}",
           f"--netlist={cdl}", f"--run_dir={run_dir}", f"--topcell={DESIGN}", "--run_mode=deep"]
    p = subprocess.run(cmd, env=child_env(), capture_output=True, text=True)
    log = p.stdout + p.stderr
    (run_dir / "stdout.log").write_text(log)
    m = re.search(r"Outcome\s*\|\s*([^|]*?)\s*\|", log)
    if not m:
        raise RuntimeError(f"LVS report has no outcome line; see {run_dir / 'stdout.log'}")
    outcome = m.group(1)
    return {"outcome": outcome, "match": "PASS" in outcome and "netlists match" in outcome,
            "netlist": str(cdl), "run_dir": str(run_dir)}


def run_gls(netlist_v: Path = FINAL_V, workdir: Path | None = None) -> dict:
    workdir = Path(workdir or OUT / "gls")
    shutil.rmtree(workdir, ignore_errors=True)
    workdir.mkdir(parents=True)
    models = [stdcell() / "verilog" / "sg13g2_udp.v", stdcell() / "verilog" / "sg13g2_stdcell.v"]
    vvp = workdir / "tb.vvp"
    # -Wall off: the kit's cell models warn on their own specify blocks
    c = subprocess.run(["iverilog", "-g2005", "-o", str(vvp), str(TB), str(netlist_v), *map(str, models)],
                       capture_output=True, text=True, cwd=workdir)
    if c.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{c.stdout}\n{c.stderr}")
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=workdir, timeout=600)
    out = r.stdout + r.stderr
    (workdir / "sim.log").write_text(out)
    m = SUMMARY_RE.findall(out)
    passed, failed = (int(m[-1][0]), int(m[-1][1])) if m else (0, -1)
    return {"rc": r.returncode, "passed": passed, "failed": failed,
            "ok": r.returncode == 0 and failed == 0 and passed >= 10_000, "log": str(workdir / "sim.log")}


STEPS = ("orfs", "drc", "lvs", "gls")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--reuse", action="store_true", help="skip ORFS if its results are fresh")
    ap.add_argument("--steps", default=",".join(STEPS))
    ap.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", 3)))
    a = ap.parse_args(argv)
    steps = a.steps.split(",")
    summ_path = OUT / "summary.json"
    summary = json.loads(summ_path.read_text()) if summ_path.is_file() else {}
    summary.setdefault("seconds", {})
    for s in steps:
        t0 = time.time()
        if s == "orfs":
            m = ensure_orfs(a.cores, reuse=a.reuse)
            summary["orfs_reused"] = m.pop("reused")
            summary["orfs"] = m
        elif s == "drc":
            summary["drc"] = run_drc()
        elif s == "lvs":
            summary["lvs"] = run_lvs()
        elif s == "gls":
            summary["gls"] = run_gls()
        else:
            ap.error(f"unknown step {s}")
        summary["seconds"][s] = round(time.time() - t0, 1)
        print(f"{s}: {time.time() - t0:.1f} s", flush=True)
    summ_path.parent.mkdir(parents=True, exist_ok=True)
    summ_path.write_text(json.dumps(summary, indent=2))
    print(json.dumps({k: v for k, v in summary.items() if k != "orfs"} | {"orfs": {
        k: v for k, v in summary.get("orfs", {}).items() if k != "cells_in_final_v"}}, indent=2))
    ok = (summary.get("drc", {}).get("clean", True) and summary.get("lvs", {}).get("match", True)
          and summary.get("gls", {}).get("ok", True))
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
