"""`twnotch tile`: build and sign off the tile (issue 10) with design/tile/layout/tile.py.

Steps (comma list, default all): build (ring, blocks, wiring -> build/tile/tile.gds), drc (kit
deck, no density, on the unfilled tile), fill (kit seal ring + filler), drcd (kit deck with the
density rules on the filled tile), lvs (cell tile_core against design/tile/tile_core.sch), lvs_tile (the
whole tile, pad ring + tile_core, against design/tile/tile.sch with the kit IO cells as black boxes on
both sides: docs/pad-ring.md section 3).
Results: build/tile/signoff.json (written atomically); exit 1 on any violation, mismatch,
unrouted net or pad not reached.
"""
from __future__ import annotations

import importlib.util
import sys

from . import env

STEPS = "build,drc,fill,drcd,lvs,lvs_tile"


def load():
    path = env.REPO / "design" / "tile" / "layout" / "tile.py"
    sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location("twnotch_tile_layout", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _cmd_tile(args) -> int:
    t = load()
    return t.signoff(args.steps.split(","), rebuild_blocks=args.rebuild_blocks, as_json=args.json,
                     mode=args.blocks_from or t.BLOCKS_REF)


def register_cli(subparsers) -> None:
    p = subparsers.add_parser("tile", help="build the tile (pad ring, blocks, wiring), fill, full-deck DRC, "
                              "tile-core LVS, whole-tile LVS (IO cells as black boxes) -> build/tile/")
    p.add_argument("--steps", default=STEPS)
    p.add_argument("--rebuild-blocks", action="store_true", help="rebuild the block layouts and the ORFS run")
    p.add_argument("--blocks-from", default=None,
                   help="tree (this working tree) or a git revision; default: BLOCKS_REF in "
                        "design/tile/layout/tile.py ('tree')")
    p.add_argument("--json", action="store_true")
    p.set_defaults(func=_cmd_tile)
