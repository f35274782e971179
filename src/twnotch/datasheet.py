"""docs/datasheet.md: per block, every spec row with its corner min/max and pass/fail."""
from __future__ import annotations

import subprocess
import time
from collections import defaultdict

from . import env, results


def _version(cmd):
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=30, env=env.child_env())
        txt = (p.stdout + p.stderr).strip().splitlines()
        return next((l.strip("* ").strip() for l in txt if l.strip("* ").strip()), "?")
    except Exception:
        return "not found"


def tool_versions() -> dict:
    kit = env.pdk_root()
    log = kit / "CHANGELOG.md"
    head = next((l.strip("# \n") for l in log.read_text().splitlines() if l.startswith("## ")), "?") \
        if log.is_file() else "?"
    return {"ngspice": _version(["ngspice", "-v"]), "xschem": _version(["xschem", "-v"]),
            "magic": _version(["magic", "--version"]), "klayout": _version(["klayout", "-v"]),
            "kit": f"{kit} (CHANGELOG head: {head})"}


def _plots(block: str) -> list[str]:
    docs = env.REPO / "docs"
    pngs = sorted(list(docs.glob(f"{block}*.png")) + list((docs / "img").glob(f"{block}*.png")))
    if block == "lna":
        pngs += sorted(docs.glob("inductor-*.png"))
    return [str(p.relative_to(docs)) for p in pngs]


def _cols(cells):
    """(min, max, worst corner, 'n/N pass' or FAIL text) of one row in one view."""
    if not cells:
        return "-", "-", "-", "not run"
    vals = [c for c in cells if c["value"] is not None]
    lo = f"{min(c['value'] for c in vals):.4g}" if vals else "-"
    hi = f"{max(c['value'] for c in vals):.4g}" if vals else "-"
    worst = min(vals, key=lambda c: c["margin"])["corner"] if vals else "-"
    n_ok = sum(c["passed"] for c in cells)
    # both verdicts count the same thing, the corners that pass: "pass 31/31", "**FAIL** 28/31 pass"
    res = f"pass {n_ok}/{len(cells)}" if n_ok == len(cells) else f"**FAIL** {n_ok}/{len(cells)} pass"
    return lo, hi, worst, res


def render(rows, chk, seconds, recs=(), blocks_run=None, source=None) -> str:
    """source: how the results were produced, when not by one `make datasheet` run (e.g. benches run
    in several invocations and rendered from the stored results and their failures)."""
    byrow = defaultdict(list)
    for c in chk:
        byrow[(c["block"], c["figure"], c["view"])].append(c)
    lines = ["# twnotch datasheet", "",
             f"Written {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())} "
             + (source or f"by `make datasheet` ({seconds / 60:.1f} min)") + ". Every figure is a simulation at the named corners, full forms only "
             "(a short-form result, a failed or a missing bench is a FAIL row). Columns: min/max over the "
             "corners of the spec, the corner with the least margin, and how many corners pass; "
             "schematic = pre-layout netlist, layout = extracted (RC) netlist.", ""]
    for k, v in tool_versions().items():
        lines.append(f"- {k}: {v}")
    blocks = []
    for r in rows:
        if r.block not in blocks:
            blocks.append(r.block)
    for b in blocks:
        lines += ["", f"## {b}", ""]
        stamp = _stamp(b)
        if stamp:
            lines += [f"Results of {stamp}" + ("" if blocks_run is None or b in blocks_run
                                              else " (not re-run by this invocation)") + ".", ""]
        if (env.REPO / "docs" / f"{b}.md").is_file():
            lines += [f"Design notes: [{b}.md]({b}.md).", ""]
        lines += ["| figure | unit | brief | milestone-1 | sch min | sch max | sch worst | schematic | "
                  "lay min | lay max | lay worst | layout |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for r in (r for r in rows if r.block == b):
            s = _cols(byrow.get((b, r.name, "schematic"), []))
            l = _cols(byrow.get((b, r.name, "layout"), []))
            brief = "-" if r.brief_limit is None else f"{r.relation} {r.brief_limit:g}"
            lines.append(f"| {r.name} | {r.unit} | {brief} | {r.relation} {r.m1_limit:g} | "
                         + " | ".join(s) + " | " + " | ".join(l) + " |")
        errs = [r for r in recs if r.get("block") == b and "error" in r]
        for e in errs:
            lines.append(f"\nFailed bench at {e['corner']} ({e['view']}): `{e['error'][:300]}`")
        if b == "ota":
            lines += _mc_lines()
        lines += [f"\n![{p}]({p})" for p in _plots(b)]
    return "\n".join(lines) + "\n"


def _mc_lines() -> list[str]:
    """The OTA offset Monte Carlo runs of offset_mc_figure (full form, fixed seed), dated; says so
    when the extracted-netlist run is missing."""
    import json
    out = []
    ps = sorted((env.BUILD / "mc").glob("ota_offset_*.json"))
    for p in ps:
        r = json.loads(p.read_text())
        f = r["figures"]
        when = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(p.stat().st_mtime))
        out.append(f"\nOffset Monte Carlo, {r['view']} netlist, {r['corner']}: {int(f['runs'])} runs, seed "
                   f"{int(f['seed'])}: sigma {f['ota_offset_sigma_mv']:.3f} mV, worst |{f['ota_offset_worst_mv']:.3f}| mV, "
                   f"mean {f['ota_offset_mean_mv']:.3f} mV ({when}; `python -m twnotch.datasheet --view {r['view']}`, "
                   f"histogram docs/img/ota_offset_mc_{r['view']}.png).")
    if not any("_layout_" in p.name for p in ps):
        out.append("\nOffset Monte Carlo on the extracted netlist (full form, 40 runs): **NOT RUN** "
                   "(`python -m twnotch.datasheet --view layout`).")
    return out


def _stamp(block: str) -> str:
    """Date range of the result files of a block (they may come from several invocations)."""
    ps = list((results.RESULTS / block).glob("*/*.json"))
    if not ps:
        return ""
    ts = sorted(p.stat().st_mtime for p in ps)
    f = lambda t: time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime(t))
    return f(ts[0]) if f(ts[0]) == f(ts[-1]) else f"{f(ts[0])} to {f(ts[-1])}"


def write(rows, chk, recs, seconds, blocks_run=None, source=None):
    path = env.REPO / "docs" / "datasheet.md"
    results.write_atomic(path, render(rows, chk, seconds, recs, blocks_run, source))
    return path


def mc_path(view: str, corner: str):
    """Outside build/results (whose records are the benches' and are checked row by row)."""
    return env.BUILD / "mc" / f"ota_offset_{view}_{corner}.json"


def offset_mc_figure(corner: str = "tt", view: str = "layout") -> dict:
    """The OTA offset Monte Carlo in the full form (40 runs, the bench's fixed seed) on the `view`
    netlist (layout: the extracted RC netlist of `twnotch pex ota`), its figures and histogram
    docs/img/ota_offset_mc_<view>.png. The figures go to build/mc/ota_offset_<view>_<corner>.json
    (atomically; a failed run raises and keeps the last good one)."""
    import json
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    from . import corners as C
    from .benches import ota
    t0 = time.time()
    res = ota.offset_mc(C.get(corner), short=False, nets=ota.netlists(view=view))
    vos = np.asarray(res["_vos_mv"])
    if len(vos) != 40:
        raise results.ResultError(f"ota offset MC ({view}, {corner}): {len(vos)} runs, the full form has 40")
    figs = {"ota_offset_sigma_mv": res["ota_offset_sigma_mv"], "ota_offset_worst_mv": res["ota_offset_worst_mv"],
            "ota_offset_mean_mv": float(np.mean(vos)), "runs": float(len(vos)), "seed": float(ota.SEED)}
    rec = results.record("ota", "ota_offset_mc", view, corner, False, figs)
    rec["seconds"] = round(time.time() - t0, 1)
    rec["vos_mv"] = [round(float(v), 5) for v in vos]
    png = env.REPO / "docs" / "img" / f"ota_offset_mc_{view}.png"
    fig, ax = plt.subplots(figsize=(4.5, 2.8), dpi=90)
    ax.hist(vos, bins=12)
    ax.set_xlabel(f"OTA input offset (mV), {view}, {corner}, 40 runs, seed {ota.SEED}", fontsize=8)
    ax.set_ylabel("runs")
    ax.set_title(f"sigma {figs['ota_offset_sigma_mv']:.3f} mV, worst |{figs['ota_offset_worst_mv']:.3f}| mV",
                 fontsize=9)
    fig.tight_layout()
    tmp = png.with_suffix(".tmp.png")
    fig.savefig(tmp)
    plt.close(fig)
    tmp.replace(png)
    results.write_atomic(mc_path(view, corner), json.dumps(rec, indent=1) + "\n")
    return rec


if __name__ == "__main__":
    import argparse
    import json
    ap = argparse.ArgumentParser(description="OTA offset Monte Carlo figure (full form) for the datasheet")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--view", default="layout", choices=("schematic", "layout"))
    a = ap.parse_args()
    r = offset_mc_figure(a.corner, a.view)
    print(json.dumps({k: v for k, v in r.items() if k != "vos_mv"}, indent=1))
