"""twnotch: one command line for the project's hand analysis, benches, checks and sign-off."""
from __future__ import annotations

import argparse
import importlib
import json
import sys

from . import env, results


def _print(obj, as_json: bool, text: str | None = None):
    if as_json:
        print(json.dumps(obj, indent=1, default=float))
    else:
        print(text if text is not None else json.dumps(obj, indent=1, default=float))


def cmd_preflight(args) -> int:
    found = env.preflight()
    _print(found, args.json, "\n".join(f"{k:10} {v}" for k, v in found.items()))
    return 0


def cmd_spec(args) -> int:
    from . import spec
    rows = spec.load(args.spec_dir)
    if args.json:
        _print([r.__dict__ for r in rows], True)
    else:
        print(spec.table(rows))
    return 0


def cmd_corners(args) -> int:
    from . import corners
    if args.json:
        _print({"corners": {n: c.as_dict() for n, c in corners.CORNERS.items()},
                "sets": corners.SETS}, True)
    else:
        for n, c in corners.CORNERS.items():
            sets = ",".join(s for s, names in corners.SETS.items() if n in names)
            print(f"{n:12} mos_{c.mos:3} res_{c.res:4} cap_{c.cap:4} {c.temp:6.1f} C  {c.vdd:.3f} V  [{sets}]")
    return 0


def cmd_hand(args) -> int:
    from . import hand
    res = hand.run(args.corner)
    if args.json:
        _print(res, True)
    else:
        lp = res["lg_penalty"]
        print(f"on-chip Lg {lp['lg_nH']:.0f} nH at {lp['f_GHz']} GHz, Q={lp['q']:.2f}: "
              f"Rs={lp['rs_ohm']:.1f} ohm, NF from it alone {lp['nf_db']:.2f} dB")
        print(json.dumps({k: v for k, v in res.items() if k != "lg_penalty"}, indent=1, default=float))
    return 0


def cmd_bench(args) -> int:
    from . import bench
    rec = bench.run(args.block, args.corner, short=args.short, view=args.view)
    if args.json:
        _print(rec, True)
    else:
        print(f"{rec['block']} {rec['view']} {rec['corner']} ({'short' if rec['short'] else 'full'}, "
              f"{rec['seconds']} s)")
        for k, v in rec["figures"].items():
            print(f"  {k:28} {v:.5g}")
    return 0


def cmd_check(args) -> int:
    from . import check, results, spec
    rows = spec.load(args.spec_dir)
    blocks = args.blocks.split(",") if args.blocks else None
    out = check.check(rows, results.gather(), blocks, args.corners, tuple(args.views.split(",")))
    if args.json:
        _print(out, True)
    else:
        print(check.fmt(out))
    if not out:
        print("check: no rows selected", file=sys.stderr)
        return 1
    return 0 if all(r["passed"] for r in out) else 1


def cmd_trim(args) -> int:
    from . import corners, trim
    rec = trim.trim_corner(corners.get(args.corner), short=not args.full, view=args.view, osc=not args.no_osc)
    if args.json:
        _print(rec, True)
    else:
        for k, v in rec.items():
            print(f"  {k:24} {v}")
    return 1 if rec.get("oscillates") else 0


def cmd_trim_table(args) -> int:
    from . import corners, trim
    rec = trim.trim_table(corners.get(args.corner), short=not args.full, out=args.out)
    if args.json:
        _print(rec, True)
    else:
        print(f"trim table written to {args.out}: {rec['covered']} of {rec['channels']} channels >= "
              f"{rec['limit_db']} dB (min {rec['min_db']:.1f} dB)")
    return 0


def cmd_trim_corners(args) -> int:
    """Trim every corner of a set (or a comma list), store each record (build/results/trim_corners/), then
    write the table of all stored records into docs/trim-table.md; non-zero exit if any corner fails."""
    from . import corners, trim
    names = list(corners.SETS[args.corners]) if args.corners in corners.SETS else args.corners.split(",")
    for n in names:
        corners.get(n)
    if not args.render_only:
        for n in names:
            try:
                rec = trim.corner_record(corners.get(n), short=not args.full)
            except Exception as e:          # a failed corner is a FAIL row, the last good record is kept
                trim.save_corner_error(n, f"{type(e).__name__}: {e}")
                print(f"{n}: FAIL: {type(e).__name__}: {e}", flush=True)
                continue
            trim.save_corner(rec)
            print(f"{n}: {'pass' if not rec['failures'] else 'FAIL ' + '; '.join(rec['failures'])} "
                  f"(IR {rec['image_rejection_db']:.1f} dB, margin {rec['notch_tuning_range_mhz']:.1f} MHz, "
                  f"tails {rec['tail_min']}-{rec['tail_max']}, {rec['seconds']} s)", flush=True)
    shown = list(corners.SETS["full"]) if args.corners in corners.SETS else names
    recs = trim.load_corners(shown)
    trim.write_corners_section(args.out, trim.corners_md(recs, shown, trim.design_stamp()))
    if args.json:
        _print(recs, True)
    ran = trim.load_corners(names)
    return 0 if all(n in ran and "error" not in ran[n] and not ran[n]["failures"] for n in names) else 1


def cmd_trim_mc(args) -> int:
    from . import trim
    png = None if args.no_png else str(env.REPO / "docs" / "img" / f"trim_mc_{'full' if args.full else 'short'}.png")
    rec = trim.monte_carlo(args.corner, short=not args.full, runs=args.runs, png=png)
    out = env.BUILD / "results" / "trim_mc" / f"{rec['corner']}_{'full' if args.full else 'short'}.json"
    results.write_atomic(out, json.dumps(rec, indent=1, default=float))
    if args.json:
        _print(rec, True)
    else:
        print(f"{rec['corner']}: {rec['passing']} of {rec['runs']} runs >= 35 dB after trim "
              f"(min {rec['min_db']:.1f} dB, median {rec['median_db']:.1f} dB); {out}")
    return 0 if rec["passing"] == rec["runs"] else 1


def cmd_test(args) -> int:
    from . import flow
    return flow.test(args)


def cmd_datasheet(args) -> int:
    from . import flow
    return flow.datasheet(args)


def build_parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="twnotch", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)

    def add(name, func, help_, measures=True):
        sp = sub.add_parser(name, help=help_)
        if measures:
            sp.add_argument("--json", action="store_true", help="machine-readable output")
        sp.set_defaults(func=func)
        return sp

    add("preflight", cmd_preflight, "check the kit (PDK_ROOT) and the tools")
    sp = add("spec", cmd_spec, "print the specification table (brief limit beside milestone-1 limit)")
    sp.add_argument("--spec-dir", default=None)
    add("corners", cmd_corners, "list the corner names and sets")
    sp = add("hand", cmd_hand, "hand analysis from kit device sweeps")
    sp.add_argument("--corner", default="tt")
    sp = add("bench", cmd_bench, "run a block's benches at one corner; writes build/results/")
    sp.add_argument("block")
    sp.add_argument("--corner", default="tt")
    sp.add_argument("--short", action="store_true", help="short form (coarser steps)")
    sp.add_argument("--view", default="schematic", choices=("schematic", "layout"))
    sp = add("trim", cmd_trim, "trim search at one corner: SCA and tail DAC codes of maximum image rejection at "
             "the band centre, with the start-up check at the chosen and neighbouring codes")
    sp.add_argument("--corner", default="tt")
    sp.add_argument("--full", action="store_true", help="full-form benches (default: short form)")
    sp.add_argument("--view", default="schematic", choices=("schematic", "layout"))
    sp.add_argument("--no-osc", action="store_true", help="skip the start-up (oscillation) check")
    sp = add("trim-table", cmd_trim_table, "trim of every 1 MHz channel 2400-2483 MHz -> docs/trim-table.md")
    sp.add_argument("--corner", default="tt")
    sp.add_argument("--full", action="store_true")
    sp.add_argument("--out", default=str(env.REPO / "docs" / "trim-table.md"))
    sp = add("trim-corners", cmd_trim_corners, "trim of the three band channels, start-up margin, tuning margin "
             "and DAC headroom at every corner of a set -> table in docs/trim-table.md")
    sp.add_argument("--corners", default="full", help="corner set (short|full) or comma-separated corner names")
    sp.add_argument("--full", action="store_true", help="full-form benches (200 ns start-up transient)")
    sp.add_argument("--render-only", action="store_true", help="only rewrite the table from the stored records")
    sp.add_argument("--out", default=str(env.REPO / "docs" / "trim-table.md"))
    sp = add("trim-mc", cmd_trim_mc, "trimmed image rejection Monte Carlo (mismatch, fixed seed, every run "
             "re-trimmed); short 4 runs, --full 40; histogram docs/img/trim_mc_<form>.png")
    sp.add_argument("--corner", default="tt")
    sp.add_argument("--full", action="store_true")
    sp.add_argument("--runs", type=int, default=None)
    sp.add_argument("--no-png", action="store_true")
    sp = add("check", cmd_check, "compare every result with the spec; non-zero exit on any fail")
    sp.add_argument("--spec-dir", default=None)
    sp.add_argument("--blocks", default=None, help="comma-separated blocks (default: all in spec)")
    sp.add_argument("--corners", default="short", help="corner set (short|full) or one corner name")
    sp.add_argument("--views", default="schematic", help="comma-separated views")
    sp = add("test", cmd_test, "the short forms, checks and tests (what `make test` runs)", measures=False)
    sp.add_argument("--jobs", type=int, default=None)
    sp.add_argument("--blocks", default=None, help="comma-separated blocks to bench (default: all)")
    sp.add_argument("--pytest-args", default="", help="extra arguments for pytest (e.g. '-k foundation')")
    sp = add("datasheet", cmd_datasheet, "full forms, all corners, Monte Carlo, docs/datasheet.md",
             measures=False)
    sp.add_argument("--jobs", type=int, default=None)
    sp.add_argument("--blocks", default=None, help="comma-separated blocks to run now; the others' stored "
                    "full-form results are shown, dated")

    for mod in ("twnotch.inductor", "twnotch.signoff", "twnotch.magic", "twnotch.tile_cli"):
        try:
            m = importlib.import_module(mod)
        except ModuleNotFoundError as e:
            if e.name == mod:
                continue
            raise
        if hasattr(m, "register_cli"):
            m.register_cli(sub)
    return p


def main(argv=None) -> int:
    args = build_parser().parse_args(argv)
    env.os.environ["PDK"] = env.PDK_NAME
    try:
        return int(args.func(args) or 0)
    except env.SetupError as e:
        print(f"twnotch: set-up error: {e}", file=sys.stderr)
        return 2
    except Exception as e:  # every failure names itself and exits non-zero
        from .runner import SimulationError
        from .spec import SpecError
        from .bench import BenchError
        from .results import ResultError
        if isinstance(e, (SimulationError, SpecError, BenchError, ResultError)):
            print(f"twnotch: {type(e).__name__}: {e}", file=sys.stderr)
            return 1
        raise


if __name__ == "__main__":
    sys.exit(main())
