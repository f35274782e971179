"""Bench registry: `twnotch bench <block>` runs src/twnotch/benches/<block>.py:measure().

Each block module exposes
    BENCH = "<what it runs>"
    def measure(corner: Corner, short: bool = True, view: str = "schematic") -> dict[str, float]
returning figures named exactly as the spec rows of that block."""
from __future__ import annotations

import importlib
import os
import time

from . import corners as C
from . import results
from .spec import BLOCKS


class BenchError(RuntimeError):
    pass


def module(block: str):
    if block not in BLOCKS:
        raise BenchError(f"unknown block '{block}'; blocks are {', '.join(BLOCKS)}")
    try:
        return importlib.import_module(f"twnotch.benches.{block}")
    except ModuleNotFoundError as e:
        if e.name == f"twnotch.benches.{block}":
            raise BenchError(f"block '{block}' has no benches yet (src/twnotch/benches/{block}.py)") from None
        raise


def available() -> list[str]:
    out = []
    for b in BLOCKS:
        try:
            module(b)
            out.append(b)
        except BenchError:
            pass
    return out


def run(block: str, corner: str, short: bool = True, view: str = "schematic", save: bool = True) -> dict:
    mod = module(block)
    c = C.get(corner)
    t0 = time.time()
    if getattr(mod, "KEEP_DETAIL", False):
        # the module's detail (arrays: curves, Monte Carlo draws) costs no extra simulation: keep it beside
        # the record so that pytest in the same `make test` checks it without running the bench again
        full = mod.measure(c, short=short, view=view, detail=True)
        figs = mod.summary(full)
    else:
        full, figs = None, mod.measure(c, short=short, view=view)
    rec = results.record(block, getattr(mod, "BENCH", block), view, corner, short, figs)
    rec["seconds"] = round(time.time() - t0, 2)
    if os.environ.get(results.RUN_ENV):
        rec["run"] = os.environ[results.RUN_ENV]
    if save:
        results.save(rec)
        if full is not None:
            results.save_detail(rec, full)
    return rec


def _job(block, corner, short, view):
    try:
        return run(block, corner, short, view)
    except Exception as e:  # a failed bench is a result: it becomes a failing row in check
        return {"block": block, "view": view, "corner": corner, "error": f"{type(e).__name__}: {e}"}
