"""twnotch tile pad frame from the kit's IO cells, by reference.

Builds, under build/tile/:
  padframe.gds         top cell ``twnotch_padframe``; the kit cells (sg13g2_io.gds)
                       and the bond pad (made by the kit's generator, see
                       io_survey.bondpad_gds) are *referenced only*: the file holds
                       their names as ghost cells, no geometry of theirs;
  padframe_merged.gds  the same with the referenced cells merged in from the kit's
                       GDS and the generated bond pad, for DRC;
  padframe.json        pin-out and geometry.
and runs the kit's full KLayout DRC deck (no density rules: the tile is not filled
yet) on the merged file unless --no-drc.

Geometry (um, tile origin lower left), after the conventions of the
OpenROAD-flow-scripts IHP platform (pad.tcl): IO cells 80 x 180 with their pad
edge (cell y = 0) facing out; corners 180 x 180; a 70 x 70 bond pad abutting the
pad edge of every pad cell at cell offset (5, -70); SEAL um between the tile edge
and the bond pads (room for a seal ring or the neighbour's spacing).  Gaps
between pads are closed with the kit's filler cells so the ring's supply rails
run unbroken.  The core area inside the ring is left empty.

    python design/tile/layout/padring.py [--size 1000] [--seal 70] [--no-drc]
"""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import io_survey  # noqa: E402
from io_survey import BUILD, IO_GDS, signoff  # noqa: E402

import klayout.db as db  # noqa: E402

TOP = "twnotch_padframe"
PAD_W, PAD_H = 80.0, 180.0
CORNER = 180.0
BOND = 70.0
BOND_CELL = "bondpad_sq_70x70"   # kit PCell SG13_dev/bondpad, square, 70 um
# Bond pad stand-off from the IO cell's pad edge, bridged on Metal3..TopMetal2 (the
# bond pad's own stack) 70 um wide (cell x 5..75).  Abutting the pad directly
# (ORFS convention, gap 0) breaks the deck's recommended rules Pad.d1R (passivation
# opening to Activ >= 11.2 um) and Pad.fR_M3..TM2 (metal exit length >= 7 um); the
# octagonal pad also makes 45-degree notches (Mn.b, Mn.i, TMn.b) against the cell.
BOND_GAP = 4.0
BRIDGE_LAYERS = [(30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
FILLERS = [("sg13g2_Filler10000", 50.0), ("sg13g2_Filler4000", 20.0), ("sg13g2_Filler2000", 10.0),
           ("sg13g2_Filler1000", 5.0), ("sg13g2_Filler400", 2.0), ("sg13g2_Filler200", 1.0)]

# Pin-out: per side, in the ring's running order (south W->E, east S->N,
# north E->W, west N->S, i.e. counter-clockwise seen from above).
# (pad name, kit cell); see docs/pad-ring.md for the reasons.
A, V, G, IV, IG, IN, OUT = ("sg13g2_IOPadAnalog", "sg13g2_IOPadVdd", "sg13g2_IOPadVss",
                            "sg13g2_IOPadIOVdd", "sg13g2_IOPadIOVss", "sg13g2_IOPadIn",
                            "sg13g2_IOPadOut4mA")
PINOUT = {
    "south": [("sr_rb", IN), ("sr_rst_n", IN), ("sr_sdo", OUT), ("iovss", IG)],
    "east": [("vss_rfo", G), ("rf_out", A), ("vdd", V), ("buf_out", A)],
    "north": [("sr_ld", IN), ("sr_sdi", IN), ("sr_clk", IN), ("iovdd", IV)],
    "west": [("bias", A), ("vss_rfi2", G), ("rf_in", A), ("vss", G)],
}


def fill_run(length: float) -> list[tuple[str, float]]:
    """Kit filler cells covering `length` exactly (greedy, largest first)."""
    out, rest = [], round(length, 3)
    for name, w in FILLERS:
        while rest >= w - 1e-9:
            out.append((name, w))
            rest = round(rest - w, 3)
    if rest > 1e-6:
        raise ValueError(f"{length} um cannot be filled with the kit's fillers (1 um grid)")
    return out


def side_slots(span: float, n: int) -> tuple[list[float], list[list[tuple[str, float]]]]:
    """Pad offsets along a side of length `span` (between the corners) and the filler
    runs of the n+1 gaps; gaps are whole microns, spread evenly."""
    free = span - n * PAD_W
    if free < 0:
        raise ValueError(f"{n} pads of {PAD_W} um do not fit in {span} um")
    base, extra = divmod(int(round(free)), n + 1)
    gaps = [base + (1 if i < extra else 0) for i in range(n + 1)]
    gaps = gaps[extra:] + gaps[:extra] if extra else gaps
    offs, x = [], 0.0
    for i in range(n):
        x += gaps[i]
        offs.append(x)
        x += PAD_W
    return offs, [fill_run(g) for g in gaps]


def draw_ring(ly, top, size: float, seal: float, pinout, gap: float = BOND_GAP,
              label_layer=(134, 25)) -> tuple[list[dict], dict]:
    """Draw the pad ring into cell `top` of layout `ly` (kit cells as ghost references).
    pinout: per side a list of (pin, kit cell) or None (an empty slot, closed with fillers).
    Returns (pads, refs): per pad its pin, cell, side and transform (a DTrans of the cell), and
    the referenced cells by name."""
    o = seal + BOND + gap                # tile edge -> outer (pad) edge of the IO cells
    span = size - 2 * o - 2 * CORNER     # one side's length between the corners
    if span <= 0:
        raise ValueError("tile too small for the ring")
    refs: dict = {}

    def ref(name):
        if name not in refs:
            c = ly.cell(name) if ly.has_cell(name) else None
            refs[name] = c or ly.create_cell(name)
        return refs[name].cell_index()

    def place(name, rot, x, y):
        top.insert(db.DCellInstArray(ref(name), db.DTrans(rot, False, x, y)))

    # side frames: for each side a transform from "along, out-of-ring" local
    # coordinates (cell orientation R0 with the pad edge at y = 0) to the tile.
    s = size
    sides = {
        "south": (0, lambda u: (o + CORNER + u, o)),
        "east": (1, lambda u: (s - o, o + CORNER + u)),
        "north": (2, lambda u: (s - o - CORNER - u, s - o)),
        "west": (3, lambda u: (o, s - o - CORNER - u)),
    }
    # corners: outer corner of sg13g2_Corner is its (0, 0)
    place("sg13g2_Corner", 0, o, o)
    place("sg13g2_Corner", 1, s - o, o)
    place("sg13g2_Corner", 2, s - o, s - o)
    place("sg13g2_Corner", 3, o, s - o)
    pads = []
    bond = BOND_CELL
    for side, (rot, at) in sides.items():
        slots = pinout[side]
        offs, fills = side_slots(span, len(slots))
        # fillers: each gap from its start, and every empty slot
        starts = [0.0] + [u + PAD_W for u in offs]
        runs = list(zip(starts, fills)) + [(u, fill_run(PAD_W)) for u, e in zip(offs, slots) if e is None]
        for g0, run in runs:
            u = g0
            for name, w in run:
                place(name, rot, *at(u))
                u += w
        for u, entry in zip(offs, slots):
            if entry is None:
                continue
            pin, cell = entry
            place(cell, rot, *at(u))
            # bond pad (centred PCell) beyond the pad edge: cell offset (5, -70 - gap)
            cell_t = db.DTrans(rot, False, *at(u))
            t = cell_t * db.DTrans(PAD_W / 2, -gap - BOND / 2)
            top.insert(db.DCellInstArray(ref(bond), t))
            if gap > 0:
                for L in BRIDGE_LAYERS:
                    top.shapes(ly.layer(*L)).insert(cell_t * db.DBox(5, -gap, PAD_W - 5, 0))
            # label the pin on the bond pad (TopMetal2 text 134/25) at its centre
            if label_layer:
                top.shapes(ly.layer(*label_layer)).insert(db.DText(pin, db.DTrans(t.disp)))
            pads.append({"pin": pin, "cell": cell, "side": side, "trans": cell_t,
                         "bondpad_centre_um": [round(t.disp.x, 3), round(t.disp.y, 3)]})
    return pads, refs


def merge_refs(ref_gds: Path, top: str, extra=()) -> db.Layout:
    """The layout of `ref_gds` with its ghost cells filled in from the kit's IO GDS, the bond pad
    and any `extra` GDS files (read, never copied into the repo)."""
    m = db.Layout()
    m.read(str(ref_gds))
    m.read(str(IO_GDS))
    m.read(str(io_survey.bondpad_gds(BOND_CELL)))
    for e in extra:
        m.read(str(e))
    t = m.cell(top)
    keep = {t.cell_index(), *t.called_cells()}
    m.delete_cells([c.cell_index() for c in m.each_cell() if c.cell_index() not in keep])
    ghosts = [c.name for c in m.each_cell() if c.is_ghost_cell()]
    if ghosts:
        raise RuntimeError(f"unresolved references after merge: {ghosts}")
    return m


def build(size: float = 1000.0, seal: float = 70.0, pinout=None, gap: float = BOND_GAP) -> dict:
    pinout = pinout or PINOUT
    o = seal + BOND + gap
    s = size
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(TOP)
    pads, refs = draw_ring(ly, top, size, seal, pinout, gap)
    for p in pads:
        p.pop("trans")
    # tile outline
    top.shapes(ly.layer(189, 4)).insert(db.DBox(0, 0, s, s))
    for c in refs.values():
        c.ghost_cell = True
    BUILD.mkdir(parents=True, exist_ok=True)
    ref_gds = BUILD / "padframe.gds"
    ly.write(str(ref_gds))

    # merged copy for DRC: fill the ghost cells from the kit's GDS and the bond pad
    m = merge_refs(ref_gds, TOP)
    merged = BUILD / "padframe_merged.gds"
    m.write(str(merged))
    core = size - 2 * (o + PAD_H)
    info = {"top": TOP, "size_um": size, "seal_um": seal, "io_edge_offset_um": o,
            "core_box_um": [o + PAD_H, o + PAD_H, size - o - PAD_H, size - o - PAD_H],
            "core_um": core, "pads": pads, "referenced_cells": sorted(refs),
            "gds": str(ref_gds), "merged_gds": str(merged)}
    (BUILD / "padframe.json").write_text(json.dumps(info, indent=2))
    return info


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--size", type=float, default=1000.0)
    ap.add_argument("--seal", type=float, default=70.0)
    ap.add_argument("--gap", type=float, default=BOND_GAP, help="bond pad stand-off, um")
    ap.add_argument("--no-drc", action="store_true")
    ap.add_argument("--density", action="store_true",
                    help="also run the deck's density rules (reported apart; the tile is not filled)")
    a = ap.parse_args(argv)
    t0 = time.time()
    info = build(a.size, a.seal, gap=a.gap)
    print(f"{info['top']}: {a.size:g} x {a.size:g} um, {len(info['pads'])} pads, "
          f"empty core {info['core_um']:g} x {info['core_um']:g} um -> {info['gds']}")
    if a.no_drc:
        return 0
    tag = "padframe_drc_density" if a.density else "padframe_drc"
    r = signoff.drc(info["merged_gds"], TOP, run_dir=BUILD / tag, density=a.density)
    dt = time.time() - t0
    res = {"clean": r["clean"], "non_density": r["non_density"], "density": r["density"],
           "seconds": round(dt, 1), "report": r["report"]}
    (BUILD / f"{tag}.json").write_text(json.dumps(res, indent=2))
    nd = ", ".join(f"{k}: {v}" for k, v in sorted(r["non_density"].items())) or "clean"
    print(f"DRC (full deck{'' if a.density else ', no density'}): {nd}  "
          f"(density: {r['density']})  ({dt:.0f} s)")
    return 0 if r["clean"] else 1


if __name__ == "__main__":
    raise SystemExit(main())
