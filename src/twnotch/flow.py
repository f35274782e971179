"""The two jobs: `make test` (short forms, checks, pytest) and `make datasheet` (full forms)."""
from __future__ import annotations

import json
import os
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed

from . import bench, check, env, results, spec
from .corners import SETS
from .runner import workers


def _stamp(t0):
    m, s = divmod(int(time.time() - t0), 60)
    return f"{m:02d}:{s:02d}"


# Rough wall seconds of one short-form bench per (block, view) on 2 cores, from the measured 2-core runs
# (docs/test-times.md). Only the order of the pool's queue depends on it: the longest benches start first,
# so the stage does not end on one long bench while the other core idles. A block missing here goes last.
SHORT_COST = {("lna", "schematic"): 900, ("lna", "layout"): 900, ("mux", "layout"): 260,
              ("ota", "schematic"): 250, ("ota", "layout"): 250, ("idac", "schematic"): 150,
              ("opamp", "layout"): 120, ("mux", "schematic"): 80, ("opamp", "schematic"): 60,
              ("sca", "schematic"): 30}


def run_benches(blocks, corner_names, short, view="schematic", jobs=None, layout=()):
    """All (block, corner) benches of `view` for `blocks`, and of the layout view for `layout`, in one
    process pool, longest first, with progress on the terminal."""
    pairs = [(b, view, c) for b in blocks for c in corner_names] + [(b, "layout", c) for b in layout
                                                                      for c in corner_names]
    pairs.sort(key=lambda p: -SHORT_COST.get(p[:2], 0))       # stable: the corner order stays within a block
    t0 = time.time()
    out = []
    if not pairs:
        return out
    n = max(1, min(jobs or workers(), len(pairs)))
    with ProcessPoolExecutor(max_workers=n) as ex:
        futs = {ex.submit(bench._job, b, c, short, v): (b, v, c) for b, v, c in pairs}
        for i, f in enumerate(as_completed(futs), 1):
            b, v, c = futs[f]
            rec = f.result()
            state = "FAILED: " + rec["error"][:160] if "error" in rec else f"{rec.get('seconds', 0)} s"
            print(f"[{_stamp(t0)}] bench {i}/{len(pairs)}: {b} {v} {c} {state}", flush=True)
            out.append(rec)
    return out


def layout_blocks() -> list[str]:
    from . import magic
    return sorted(magic.BLOCKS)


def layout_view_ready(block: str) -> bool:
    """A block's bench module declares LAYOUT_VIEW = True once its post-layout re-simulation is
    the sign-off path; until then its layout is built and checked (DRC, LVS, layout check) but
    its layout-view rows are reported as not run, by name."""
    return bool(getattr(bench.module(block), "LAYOUT_VIEW", False))


def _layout_job(name):
    from . import magic
    t0 = time.time()
    try:
        magic.build(name)
        magic.extract(name)
        return name, None, time.time() - t0
    except Exception as e:
        return name, f"{type(e).__name__}: {e}", time.time() - t0


def build_layouts(names, jobs=None) -> dict[str, str | None]:
    """Build each block's layout from its Magic Tcl and extract it (for the layout-view benches).
    DRC and LVS of the same cells are pytest's (tests/test_layout_flow.py). Returns {name: error or None}."""
    out = {}
    if not names:
        return out
    with ProcessPoolExecutor(max_workers=max(1, min(jobs or workers(), len(names)))) as ex:
        for name, err, dt in ex.map(_layout_job, names):
            print(f"layout {name}: {'built and extracted' if not err else 'FAILED: ' + err[:300]} ({dt:.0f} s)",
                  flush=True)
            out[name] = err
    return out


def layout_ready(blocks, corner_names, jobs=None) -> tuple[list[str], list[dict]]:
    """Build and extract the layouts of `blocks`; return the blocks whose layout view is signed off
    (LAYOUT_VIEW) and built, and error records for those whose build failed (at every corner: failing
    rows, never missing ones)."""
    built = build_layouts([b for b in blocks if b in layout_blocks()], jobs=jobs)
    pending = [b for b in built if not layout_view_ready(b)]
    if pending:
        print(f"layout view not yet signed off (post-layout re-simulation open): {', '.join(pending)}; "
              f"their layout-view rows are NOT RUN", flush=True)
    ready = [b for b in built if b not in pending]
    recs = [{"block": b, "view": "layout", "corner": c, "error": f"layout build/extraction failed: {built[b]}"}
            for b in ready if built[b] for c in corner_names]
    return ready, recs


def run_all(blocks, corner_names, short, jobs=None) -> tuple[list[str], list[dict]]:
    """Layouts built first (seconds), then the schematic and layout-view benches in one pool.
    Returns (blocks whose layout view is checked, records)."""
    laid, recs = layout_ready(blocks, corner_names, jobs=jobs)
    ok = [b for b in laid if not any(r["block"] == b for r in recs)]
    return laid, recs + run_benches(blocks, corner_names, short, jobs=jobs, layout=ok)


def this_run(recs: list[dict]) -> list[dict]:
    """Records to check: this invocation's (a failed bench stays failed: the earlier good result of the
    same block/view/corner in build/results is not used), plus the stored ones of blocks not run now."""
    ran = {r["block"] for r in recs}
    return list(recs) + [r for r in results.gather() if r["block"] not in ran]


def known_open() -> dict:
    """tests/cases/known_open.toml: failing rows with the issue that owns them."""
    import tomllib
    path = env.REPO / "tests" / "cases" / "known_open.toml"
    if not path.is_file():
        return {}
    out = {}
    for i, o in enumerate(tomllib.loads(path.read_text()).get("open", []), 1):
        for k in ("block", "figure", "corner", "view", "issue", "why"):
            if k not in o:
                raise spec.SpecError(f"{path}: entry {i} lacks '{k}'")
        out[(o["block"], o["figure"], o["corner"], o["view"])] = o
    return out


def gate(chk: list[dict]) -> int:
    """Print the known-open rows and return the number of failing rows that are not known."""
    ko = known_open()
    new = 0
    for r in chk:
        key = (r["block"], r["figure"], r["corner"], r["view"])
        if r.get("planned") and not r["passed"]:
            print(f"PLANNED ({r['planned']}): {' '.join(key)}: {r['note']}")
        elif key in ko and not r["passed"]:
            print(f"KNOWN OPEN (issue {ko[key]['issue']}): {' '.join(key)}: {ko[key]['why']}")
        elif key in ko:
            print(f"now passes, take it off tests/cases/known_open.toml: {' '.join(key)}")
        elif not r["passed"]:
            new += 1
    return new


def _times_path():
    return env.BUILD / "times.json"


def test(args) -> int:
    t_all = time.time()
    times = {}
    # the bench stage's records carry this id; pytest (a child) reads them instead of re-running a bench
    os.environ[results.RUN_ENV] = f"{time.strftime('%Y%m%d-%H%M%S')}-{os.getpid()}"
    found = env.preflight()
    print("kit and tools: " + ", ".join(f"{k}={v}" for k, v in found.items()), flush=True)
    rows = spec.load()
    blocks = [b for b in bench.available() if any(r.block == b for r in rows)]
    if args.blocks:
        blocks = [b for b in blocks if b in args.blocks.split(",")]
    print(f"spec: {len(rows)} rows; blocks with benches: {', '.join(blocks) or 'none'}", flush=True)

    t = time.time()
    laid, recs = run_all(blocks, SETS["short"], short=True, jobs=args.jobs)
    times["layouts_and_benches_short"] = round(time.time() - t, 1)

    t = time.time()
    chk = check.check(rows, recs, blocks, "short", ("schematic",))
    chk += check.check(rows, recs, laid, "short", ("layout",))
    print(check.fmt(chk), flush=True)
    planned = sorted({r.block for r in rows} - set(blocks))
    if planned:
        print(f"not yet built (rows listed in spec, no bench yet): {', '.join(planned)}")
    rc_chk = 0 if chk and gate(chk) == 0 else 1
    times["check"] = round(time.time() - t, 1)
    print(f"spec check: {'pass' if rc_chk == 0 else 'FAIL (a failing row that is neither known-open nor planned)'}; "
          f"stage times so far {times}", flush=True)

    t = time.time()
    n = args.jobs or workers()
    # loadfile: a test file's module fixtures (a block's bench run) are computed once, on one worker
    cmd = [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "-n", str(n), "--dist", "loadfile",
           "--durations=20",     # the slowest tests, for docs/test-times.md
           str(env.REPO / "tests")]
    if args.pytest_args:
        cmd += args.pytest_args.split()
    print("$ " + " ".join(cmd), flush=True)
    rc_py = subprocess.call(cmd, cwd=env.REPO, env=env.child_env())
    times["pytest"] = round(time.time() - t, 1)
    times["total"] = round(time.time() - t_all, 1)
    times["cores"] = n
    results.write_atomic(_times_path(), json.dumps(times, indent=1) + "\n")
    # nothing is printed after pytest: its closing line ("N passed ...") is the run's last line;
    # the stage times are in build/times.json and the spec verdict was printed above
    if rc_chk:
        print("make test: FAIL (spec check, see above)", file=sys.stderr)
    return 1 if (rc_chk or rc_py) else 0


def datasheet(args) -> int:
    from . import datasheet as ds
    t_all = time.time()
    env.preflight()
    rows = spec.load()
    blocks = [b for b in bench.available() if any(r.block == b for r in rows)]
    if args.blocks:
        unknown = set(args.blocks.split(",")) - set(blocks)
        if unknown:
            raise bench.BenchError(f"datasheet --blocks: no benches for {', '.join(sorted(unknown))}")
        blocks = [b for b in blocks if b in args.blocks.split(",")]
    print(f"datasheet: full forms of {', '.join(blocks)} at {len(SETS['full'])} corners", flush=True)
    laid, recs = run_all(blocks, SETS["full"], short=False, jobs=args.jobs)
    every = this_run(recs)
    lay_ok = sorted(set(laid) | {r["block"] for r in every if r["view"] == "layout" and r["block"] not in blocks})
    chk = check.check(rows, every, None, "full", ("schematic",), need_full=True)
    chk += check.check(rows, every, lay_ok, "full", ("layout",), need_full=True)
    print(check.fmt(chk))
    path = ds.write(rows, chk, recs, time.time() - t_all, blocks_run=blocks)
    n_f = sum(not r["passed"] for r in chk)
    print(f"datasheet summary: {len(chk) - n_f} of {len(chk)} rows pass; wrote {path} in {_stamp(t_all)}")
    return 0 if n_f == 0 else 1
