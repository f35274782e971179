"""Results convention: build/results/<block>/<view>/<corner>.json, written atomically."""
from __future__ import annotations

import json
import math
import os
import pickle
import tempfile
from pathlib import Path

from . import env

RESULTS = env.BUILD / "results"
# `twnotch test` stamps the records its bench stage writes with this run's id, so that pytest (started by
# the same invocation) can check the very figures the bench stage measured instead of simulating them again
RUN_ENV = "TWNOTCH_RUN"


class ResultError(ValueError):
    pass


def write_atomic(path: Path, text: str | bytes):
    """Write to a temporary file beside `path`, then rename: a crash never leaves half a file
    and never destroys the last good one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(fd, "wb" if isinstance(text, bytes) else "w") as f:
            f.write(text)
            f.flush()
            os.fsync(f.fileno())
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def result_path(block: str, view: str, corner: str, root: Path | None = None) -> Path:
    return Path(root or RESULTS) / block / view / f"{corner}.json"


def record(block: str, bench: str, view: str, corner: str, short: bool, figures: dict) -> dict:
    clean = {}
    for k, v in figures.items():
        v = float(v)
        if not math.isfinite(v):
            raise ResultError(f"{block}/{bench} at {corner}: figure {k} is {v}; a NaN is a failed bench, "
                              f"not a result (the earlier result was kept)")
        clean[k] = v
    return {"block": block, "bench": bench, "view": view, "corner": corner, "short": bool(short),
            "figures": clean}


def save(rec: dict, root: Path | None = None) -> Path:
    p = result_path(rec["block"], rec["view"], rec["corner"], root)
    write_atomic(p, json.dumps(rec, indent=1, sort_keys=True) + "\n")
    return p


def gather(root: Path | None = None) -> list[dict]:
    root = Path(root or RESULTS)
    out = []
    for p in sorted(root.glob("*/*/*.json")):
        try:
            rec = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            raise ResultError(f"{p}: not valid JSON ({e})") from None
        for k in ("block", "view", "corner", "figures"):
            if k not in rec:
                raise ResultError(f"{p}: missing key '{k}'")
        rec["_path"] = str(p)
        out.append(rec)
    return out


def _detail_path(block: str, view: str, corner: str) -> Path:
    return result_path(block, view, corner).with_suffix(".detail.pkl")


def save_detail(rec: dict, full: dict):
    """A bench's detail (its measure(detail=True) dict) beside the record, stamped with the record's run id."""
    write_atomic(_detail_path(rec["block"], rec["view"], rec["corner"]),
                 pickle.dumps({"run": rec.get("run"), "short": rec["short"], "detail": full}))


def this_run_detail(block: str, corner: str, view: str = "schematic", short: bool = True) -> dict | None:
    """As this_run_figures, for the detail dict a KEEP_DETAIL bench saved in this `twnotch test` run."""
    run = os.environ.get(RUN_ENV)
    p = _detail_path(block, view, corner)
    if not run or not p.is_file() or this_run_figures(block, corner, view, short) is None:
        return None
    try:
        with open(p, "rb") as f:
            d = pickle.load(f)
    except (pickle.UnpicklingError, EOFError, OSError):
        return None
    if d.get("run") != run or d.get("short") != bool(short):
        return None
    return d["detail"]


def this_run_figures(block: str, corner: str, view: str = "schematic", short: bool = True) -> dict | None:
    """The figures of block/view/corner measured by the current `twnotch test` invocation (same run id in
    the environment, same form, no error), or None: outside such a run, or when that bench failed or has
    not been written, the caller measures for itself."""
    run = os.environ.get(RUN_ENV)
    p = result_path(block, view, corner)
    if not run or not p.is_file():
        return None
    try:
        rec = json.loads(p.read_text())
    except json.JSONDecodeError:
        return None
    if rec.get("run") != run or rec.get("short") != bool(short) or "figures" not in rec:
        return None
    return dict(rec["figures"])
