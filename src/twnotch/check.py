"""`twnotch check`: every measured figure against the specification table."""
from __future__ import annotations

import math

from . import results
from .corners import SETS
from .spec import Row


def rows_for(spec: list[Row], blocks=None, corner_set="short", views=("schematic",)):
    """Expected (row, view, corner) triples: each row at each corner of the set that the row
    itself asks for (the short set is a subset of full), in each requested view it declares."""
    want = []
    for r in spec:
        if blocks is not None and r.block not in blocks:
            continue
        cs = SETS[corner_set] if corner_set in SETS else (corner_set,)
        cs = [c for c in cs if c in SETS[r.corners]]
        for v in views:
            if v not in r.views:
                continue
            for c in cs:
                want.append((r, v, c))
    return want


def check(spec: list[Row], recs: list[dict], blocks=None, corner_set="short", views=("schematic",),
          need_full: bool = False):
    """One row per (spec row, view, corner). need_full: a short-form result fails (the datasheet's rule)."""
    by = {}
    for rec in recs:
        by[(rec["block"], rec["view"], rec["corner"])] = rec
    out = []
    for r, v, c in rows_for(spec, blocks, corner_set, views):
        rec = by.get((r.block, v, c))
        row = {"block": r.block, "figure": r.name, "unit": r.unit, "view": v, "corner": c,
               "limit": f"{r.relation} {r.m1_limit:g}", "brief_limit":
               (f"{r.relation} {r.brief_limit:g}" if r.brief_limit is not None else "-"),
               "planned": r.planned}
        if r.planned and (rec is None or "error" in rec or r.name not in rec["figures"]):
            row.update(value=None, margin=None, passed=False, note=f"planned ({r.planned}): no bench measures it yet")
        elif rec is None:
            row.update(value=None, margin=None, passed=False, note="no run produced it")
        elif "error" in rec:
            row.update(value=None, margin=None, passed=False, note=rec["error"][:200])
        elif need_full and rec.get("short"):
            row.update(value=None, margin=None, passed=False, note="only a short-form result; the full form was not run")
        elif r.name not in rec["figures"]:
            row.update(value=None, margin=None, passed=False, note=f"bench did not report {r.name}")
        else:
            val = rec["figures"][r.name]
            ok = r.passes(val)
            row.update(value=val, margin=r.margin(val), passed=ok,
                       note=("short form" if rec.get("short") else "full form"))
        out.append(row)
    return out


def fmt(rows: list[dict]) -> str:
    hdr = (f"{'block':6} {'figure':26} {'view':9} {'corner':10} {'value':>10} {'limit':>10} "
           f"{'brief':>10} {'margin':>9}  result")
    lines = [hdr, "-" * len(hdr)]
    for r in rows:
        v = "-" if r["value"] is None else f"{r['value']:.4g}"
        m = "-" if r["margin"] is None else f"{r['margin']:+.3g}"
        res = "pass" if r["passed"] else "FAIL" + (f" ({r['note']})" if r["value"] is None else "")
        lines.append(f"{r['block']:6} {r['figure']:26} {r['view']:9} {r['corner']:10} {v:>10} "
                     f"{r['limit']:>10} {r['brief_limit']:>10} {m:>9}  {res}")
    n_f = sum(not r["passed"] for r in rows)
    lines.append(f"check: {len(rows) - n_f} passed, {n_f} failed")
    return "\n".join(lines)
