"""twnotch tile (issue 10): pad ring, blocks placed and wired, kit fill, kit DRC, core and whole-tile LVS.

    python design/tile/layout/tile.py [--steps build,drc,fill,drcd,lvs,lvs_tile] [--rebuild-blocks]

Everything goes to build/tile/:
  blocks/<block>/      the Magic blocks built by their own flow (twnotch.magic.build) into a
                       folder of the tile's own; the trim shift register comes from the ORFS
                       run (rtl/impl/run.py, build/rtl/impl/.../6_final.gds), started if missing
  tile.gds             top cell ``twnotch_tile``: the kit IO cells and the bond pad by reference
                       (ghost cells), cell ``tile_core`` (blocks + wiring + power) in full
  tile_merged.gds      the same with the referenced kit cells merged in (for DRC)
  tile_core.gds        cell tile_core alone, for LVS against design/tile/tile_core.sch
  tile_filled.gds      tile_merged.gds + the kit's seal ring and filler (libs.tech/klayout scripts)
  lvs_tile_run_layout/tile_lvs.gds  tile_merged.gds with the kit IO cells reduced to their metal and
                       their pins labelled with tile.sch's nets (whole-tile LVS, IO cells as black
                       boxes; lvs/tile.spice is its reference)
  tile.json            pin-out, placements, routing, DRC/LVS results

Floor plan (um, tile origin lower left, SIZE x SIZE): the pad ring of padring.draw_ring; in the
core the LNA (pins on its east edge) next to the east pads (rf_in, rf_out between VSS pads), the
west column (trim_sr, replica loop, mux, op-amp, right-aligned, pins east) and a routing field
between them.  Power: a TopMetal1 VSS ring inside the pad ring that overlaps the IO cells' inner
TopMetal1 rail (VSS), a TopMetal2 VDD bus along the south side tied to the IOPadVdd cells' own
TopMetal2; from each block's Metal4 supply trunks Metal5 strips run east to a TopMetal1 (VSS)
and a TopMetal2 (VDD) stripe that go down to the ring and the bus.  Signals: each block pin gets
a Metal5 escape strip on a 2 um routing grid; a maze router (Metal4 vertical, Metal5
horizontal, Via4 at the turns) joins the pins of every net; IO cell core pins (Metal3 at the
cell's inner edge) are reached by a Metal3 stub and a Via3.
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
from collections import deque
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPO / "src"))
import padring  # noqa: E402
from padring import (A, V, G, IV, IG, IN, OUT, BOND, BOND_GAP, CORNER, PAD_H, PAD_W,  # noqa: E402
                     draw_ring, merge_refs)
import io_survey  # noqa: E402
from twnotch import env  # noqa: E402
from twnotch import signoff as kit_signoff  # noqa: E402

import klayout.db as db  # noqa: E402

BUILD = REPO / "build" / "tile"
TOP, CORE = "twnotch_tile", "tile_core"
SIZE, SEAL = 1800.0, 70.0
O = SEAL + BOND + BOND_GAP            # tile edge -> pad edge of the IO cells
C0, C1 = O + PAD_H, SIZE - O - PAD_H  # core box (inner edge of the IO cells)
GRID = 2.0                            # routing grid pitch
WW = 0.4                              # signal wire width (Metal4 / Metal5)

L = {"M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0),
     "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0), "TV2": (133, 0)}
TXT = {"M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25), "TM2": (134, 25)}

# ------------------------------------------------------------------ pin-out
# per side in the ring's running order (south W->E, east S->N, north E->W, west N->S);
# 14 slots per side at SIZE 1800, None = empty slot (kit fillers)
_ = None
PINOUT = {
    "south": [("vss", G), _, ("iovss", IG), ("vdd", V), _, _, _, _, _, ("vdd", V), _, _, ("vss", G), _],
    "east": [_, _, _, _, _, _, ("vss", G), ("rf_out", A), ("vss", G), ("rf_in", A), ("vss", G), _, _, _],
    "north": [_, _, _, ("vss", G), _, _, _, _, ("ibias", A), _, ("iref", A), _, ("iovdd", IV), _],
    "west": [_, ("buf_out", A), ("vss", G), _, _, _, _, ("sr_sdo", OUT), ("sr_rb", IN), ("sr_ld", IN),
             ("sr_sdi", IN), ("sr_rst_n", IN), ("sr_clk", IN), _],
}
# IO cell core-side pin (cell coordinates, Metal3 at the inner edge) per cell type
CORE_PIN = {A: (26.105, 50.875), IN: (39.725, 40.225), OUT: (38.145, 41.855)}

# ------------------------------------------------------------------ blocks
SR_DIR = REPO / "build" / "tile" / "blocks" / "trim_sr"   # snapshot of the ORFS result used by the tile
SR_V = SR_DIR / "6_final.v"
MAGIC_BLOCKS = {"lna": "lna", "ota": "replica_loop", "opamp": "opamp", "mux": "mux"}
LNA_DY = 74.77                        # LNA bottom above C0: every pin of its east edge finds a free
                                      # escape row (the rf in/out ones straight) at this offset
XR = 636.0                            # west column: right edge of every block (the ~300 um wide
                                      # replica_loop then clears the VSS ring by 6 um: its TopMetal1
                                      # cap plate must not land on the ring)
PLACE = {  # cell -> (x of the right edge or left edge, y of the bottom), set in place_blocks
}
POWER = {"vdd": "vdd", "vss": "vss"}
# block pin -> tile net (unlisted pins of a block: that block's pin name prefixed, left open)
# The LNA layout (twnotch layout lna) is core + the 5-bit fine SCA segment (sca_fine, b0..b4) and the
# 4-bit coarse segment (sca, bd0..bd3), both on the dummy tank ntankd, + the 6-bit tail DAC (d0..d5, its
# output = port iref, the replica loop's reference); the replica loop stays a block of its own
# (replica_loop: vtail drives the LNA's tail, its vref input is the LNA's tail node vtn).  Shift-register
# frame (rtl/trim_sr.v): sca[4:0] = fine segment -> b0..b4, sca[8:5] = coarse segment -> bd0..bd3,
# idac[5:0] -> d5..d0 (code bit i -> d<i>).
NETS = {
    "lna": {"in": "rf_in_c", "out": "rf_out_c", "vdd": "vdd", "gnd": "vss",
            **{f"b{i}": f"sca{i}" for i in range(5)},
            "bd0": "sca5", "bd1": "sca6", "bd2": "sca7", "bd3": "sca8",
            **{f"d{i}": f"idac{i}" for i in range(6)},
            "vtail": "vtail", "vtn": "vref", "iref": "iref_c"},
    "replica_loop": {"vdd": "vdd", "vss": "vss", "iref": "iref_c", "vtail": "vtail", "vref": "vref"},
    "opamp": {"vdd": "vdd", "vss": "vss", "inp": "mux_com", "inn": "buf_out_c", "out": "buf_out_c",
              "ibias": "ibias_c", "en": "mux_en"},
    "mux": {"vdd": "vdd", "vss": "vss", "in0": "vss", "in1": "vref", "in2": "vss", "in3": "vtail",
            "in4": "iref_c", "in5": "vss", "in6": "vss", "in7": "vss", "com": "mux_com",
            "sel0": "mux_sel0", "sel1": "mux_sel1", "sel2": "mux_sel2", "en": "mux_en"},
    "trim_sr": {"clk": "sr_clk_c", "rst_n": "sr_rst_n_c", "sdi": "sr_sdi_c", "ld": "sr_ld_c",
                "rb": "sr_rb_c", "sdo": "sr_sdo_c", "mux_en": "mux_en", "lna_en": "lna_en",
                **{f"sca[{i}]": f"sca{i}" for i in range(9)},
                **{f"idac[{i}]": f"idac{i}" for i in range(6)},
                **{f"mux_sel[{i}]": f"mux_sel{i}" for i in range(3)},
                "VDD": "vdd", "VSS": "vss"},
}
# shift-register outputs that no block on the tile takes (left open at the register's pin):
# lna_en (the LNA has no enable input)
SR_UNUSED = {"lna_en": "the LNA has no enable input"}
# pad pin -> core net (IO cell core-side pin)
PAD_NET = {"rf_in": "rf_in_c", "rf_out": "rf_out_c", "buf_out": "buf_out_c", "iref": "iref_c",
           "ibias": "ibias_c", "sr_clk": "sr_clk_c", "sr_rst_n": "sr_rst_n_c", "sr_sdi": "sr_sdi_c",
           "sr_ld": "sr_ld_c", "sr_rb": "sr_rb_c", "sr_sdo": "sr_sdo_c"}
RF_NETS = {"rf_in_c", "rf_out_c"}


def dbox(x0, y0, x1, y1) -> db.DBox:
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


# ------------------------------------------------------------------ inputs
def sr_width(rtl: Path | None = None):
    """Frame width from the RTL the shift register was built from (SCA_W + IDAC_W + MUX_W + 2),
    never hard-coded: build/tile/blocks/trim_sr/trim_sr.v once built, else rtl/trim_sr.v."""
    rtl = rtl or (SR_DIR / "trim_sr.v" if (SR_DIR / "trim_sr.v").is_file() else REPO / "rtl" / "trim_sr.v")
    t = Path(rtl).read_text()
    w = {k: int(re.search(rf"parameter\s+{k}\s*=\s*(\d+)", t).group(1)) for k in ("SCA_W", "IDAC_W", "MUX_W")}
    return w["SCA_W"] + w["IDAC_W"] + w["MUX_W"] + 2, w


# Where the blocks come from by default: this working tree ('tree'; the tile's NETS, symbols and
# tile_core.sch follow the blocks' pins there), or a git revision (built from a snapshot).  When a
# block's pins change, NETS, SR_UNUSED, design/tile/*.sym and tile_core.sch change with it: the
# build (symbol/port checks) and the tile-core LVS fail otherwise.
BLOCKS_REF = "tree"


def resolve(mode: str) -> str:
    """'tree' or the full hash of a git revision."""
    if mode == "tree":
        return "tree"
    p = subprocess.run(["git", "rev-parse", "--verify", f"{mode}^{{commit}}"], cwd=REPO, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError(f"block revision {mode!r} is not in this clone ({p.stderr.strip()}); "
                           f"fetch the history or build with --blocks-from tree")
    return p.stdout.strip()


def source_root(mode: str = "tree") -> Path:
    """Where the blocks' sources are read from: this working tree, or a snapshot of a committed
    revision (git archive) in build/tile/src/<rev>/, so that a shared working tree's edits in
    progress never leave the tile with half-changed blocks."""
    rev = resolve(mode)
    if rev == "tree":
        return REPO
    root = BUILD / "src" / rev[:12]
    stamp = root / ".commit"
    if not (stamp.is_file() and stamp.read_text().strip() == rev):
        shutil.rmtree(root, ignore_errors=True)
        root.mkdir(parents=True)
        arch = subprocess.run(["git", "archive", rev], cwd=REPO, capture_output=True, check=True).stdout
        subprocess.run(["tar", "-x", "-C", str(root)], input=arch, check=True)
        stamp.write_text(rev + "\n")
    return root


def ensure_blocks(rebuild: bool = False, mode: str = "tree") -> dict:
    """GDS per block in build/tile/blocks/<b>/: the Magic blocks built by their own flow
    (twnotch.magic.build of the source root, under its lock), the shift register from its ORFS run.
    mode 'tree' (the default, what make test uses): the Magic blocks are rebuilt from this working
    tree on every call (a few seconds each; never a stale copy), and the shift register is the ORFS
    run in build/rtl/impl/ shared with tests/test_sr_impl.py (rtl/impl/run.py ensure_orfs: built once
    per test run under a file lock, copied here while the lock is held).  A git revision: both built
    in a snapshot of that revision (git archive), rebuilt only when the revision changes."""
    rev = resolve(mode)
    root = source_root(mode)
    out = {}
    for b, cell in MAGIC_BLOCKS.items():
        od = BUILD / "blocks" / b
        gds, stamp = od / f"{cell}.gds", od / "source.txt"
        if rebuild or rev == "tree" or not gds.is_file() or not stamp.is_file() or stamp.read_text().strip() != rev:
            stamp.unlink(missing_ok=True)
            code = ("import sys; sys.path.insert(0, sys.argv[1]); from pathlib import Path; "
                    "from twnotch import magic; magic.build(sys.argv[2], out=Path(sys.argv[3]))")
            p = subprocess.run([sys.executable, "-c", code, str(root / "src"), b, str(od)], cwd=root,
                               env=env.child_env(), capture_output=True, text=True)
            if p.returncode != 0 or not gds.is_file():
                raise RuntimeError(f"layout of block {b} ({rev}) failed:\n{p.stdout[-1500:]}\n{p.stderr[-2500:]}")
            stamp.write_text(rev + "\n")
        out[cell] = gds
    sr, stamp = SR_DIR, SR_DIR / "source.txt"
    if rev == "tree":
        sys.path.insert(0, str(REPO / "rtl" / "impl"))
        import run as impl
        stamp.unlink(missing_ok=True)
        impl.ensure_orfs(int(os.environ.get("NUM_CORES", 3)), reuse=not rebuild, copy_to=sr)
        stamp.write_text(rev + "\n")
    elif rebuild or not (sr / "6_final.gds").is_file() or not stamp.is_file() or stamp.read_text().strip() != rev:
        res = root / "build" / "rtl" / "impl" / "results" / "ihp-sg13g2" / "trim_sr" / "base"
        args = [sys.executable, str(root / "rtl" / "impl" / "run.py"), "--steps", "orfs"] + ([] if rebuild else ["--reuse"])
        p = subprocess.run(args, cwd=root, env=env.child_env(), capture_output=True, text=True)
        if p.returncode != 0 or not (res / "6_final.gds").is_file():
            raise RuntimeError(f"ORFS run of trim_sr ({rev}) failed:\n{p.stdout[-1500:]}\n{p.stderr[-1500:]}")
        sr.mkdir(parents=True, exist_ok=True)
        for f in ("6_final.gds", "6_final.v"):
            shutil.copy2(res / f, sr / f)
        shutil.copy2(root / "rtl" / "trim_sr.v", sr / "trim_sr.v")
        stamp.write_text(rev + "\n")
    out["trim_sr"] = sr / "6_final.gds"
    (BUILD / "blocks" / "source.txt").write_text(f"{rev} {root}\n")
    return out


def block_pins(ly: db.Layout, cell: db.Cell) -> dict:
    """Top-level pin texts of a block -> (layer name, DBox of the metal under the text)."""
    res = {}
    for lname in ("M3", "M4", "M2", "TM1", "TM2"):
        lt = {"M2": (10, 25)}.get(lname, TXT.get(lname))
        ld = {"M2": (10, 0)}.get(lname, L.get(lname))
        li, lm = ly.find_layer(*lt), ly.find_layer(*ld)
        if li is None or lm is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(lm)).merged()
        for s in cell.shapes(li).each(db.Shapes.STexts):
            p = s.text.trans.disp
            hit = metal.interacting(db.Region(db.Box(p, p).enlarged(1, 1)))
            if hit.is_empty():
                continue
            # the pin's own run: the metal under the text cut along a thin vertical and a thin
            # horizontal line through the text (y extent and x extent of the trunk there)
            poly = db.Region(next(iter(hit.each())))
            pb = poly.bbox()
            v = [q.bbox() for q in (poly & db.Region(db.Box(p.x - 50, pb.bottom, p.x + 50, pb.top))).each()
                 if q.bbox().contains(p)]
            h = [q.bbox() for q in (poly & db.Region(db.Box(pb.left, p.y - 50, pb.right, p.y + 50))).each()
                 if q.bbox().contains(p)]
            box = db.Box(h[0].left, v[0].bottom, h[0].right, v[0].top) if v and h else pb
            res.setdefault(s.text_string, []).append((lname, box.to_dtype(ly.dbu)))
    return res


# ------------------------------------------------------------------ geometry helpers
class Tile:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(TOP)
        self.core = self.ly.create_cell(CORE)
        self.top.insert(db.DCellInstArray(self.core.cell_index(), db.DTrans()))
        # routing grid over the core box: node (i, j) at (GX0 + i*GRID, GY0 + j*GRID)
        self.gx0 = self.gy0 = C0 + GRID
        self.n = int((C1 - C0 - 2 * GRID) / GRID) + 1
        # owner per layer (0 = Metal4, 1 = Metal5): -1 free, -2 blocked, k >= 0 net id (a terminal)
        self.near = np.full((2, self.n, self.n), -1, dtype=np.int32)
        self.on = np.zeros((2, self.n, self.n), dtype=bool)
        self.own = None
        self.net_ids: dict[str, int] = {}
        self.terms: dict[str, list] = {}      # net -> list of terminal groups (lists of nodes)
        self.special_y: dict[str, float] = {}  # net -> y of its straight escape strip (escapes(), `special`)
        self.log: list[str] = []

    # coordinates
    def gx(self, i):
        return self.gx0 + i * GRID

    def gi(self, x):
        return int(round((x - self.gx0) / GRID))

    def nid(self, net):
        return self.net_ids.setdefault(net, len(self.net_ids))

    def box(self, layer, b: db.DBox, cell=None, net=None, mark=True):
        """Draw a box; Metal4/Metal5 boxes are marked for the router (owned by `net`, else blocked)."""
        (cell or self.core).shapes(self.ly.layer(*L[layer])).insert(b)
        if mark and layer in ("M4", "M5") and self.near is not None:
            self.mark(0 if layer == "M4" else 1, b, self.nid(net) if net else -3)

    def text(self, layer, s, x, y, cell=None):
        (cell or self.core).shapes(self.ly.layer(*TXT[layer])).insert(db.DText(s, db.DTrans(x, y)))

    def via4(self, x, y, cell=None, pad=WW, net=None, pad4=None, mark=True):
        self.box("V4", dbox(x - 0.095, y - 0.095, x + 0.095, y + 0.095), cell)
        p4 = pad if pad4 is None else pad4   # 0: no Metal4 pad (the via sits on a pin trunk that encloses it)
        if p4:
            self.box("M4", dbox(x - p4 / 2, y - pad / 2, x + p4 / 2, y + pad / 2), cell, net, mark)
        self.box("M5", dbox(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2), cell, net, mark)

    def via_array(self, vl, b: db.DBox, size, space, encl):
        """Vias of layer vl filling box b (inset by encl)."""
        pitch = size + space
        w, h = b.width() - 2 * encl, b.height() - 2 * encl
        nx, ny = max(1, int((w - size) / pitch) + 1), max(1, int((h - size) / pitch) + 1)
        x0 = b.center().x - ((nx - 1) * pitch) / 2
        y0 = b.center().y - ((ny - 1) * pitch) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(vl, dbox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def stack(self, b: db.DBox, lo: str, hi: str):
        """Via stack over box b from metal lo up to metal hi, with every metal in between."""
        order = ["M3", "M4", "M5", "TM1", "TM2"]
        vias = {"M3": ("V3", 0.19, 0.29, 0.06), "M4": ("V4", 0.19, 0.29, 0.06),   # Vn.b1: 0.29 in arrays
                "M5": ("TV1", 0.42, 0.42, 0.45), "TM1": ("TV2", 0.9, 1.06, 0.55)}
        a, z = order.index(lo), order.index(hi)
        for k in range(a, z + 1):
            self.box(order[k], b)
        for k in range(a, z):
            vl, size, space, encl = vias[order[k]]
            self.via_array(vl, b, size, space, encl)

    # occupancy: every shape that matters to the router is marked on the grid nodes within
    # `margin` of it; a node is a terminal of net k if it lies on a shape of k and no other net's
    # shape is near; blocked if any other shape is near; free otherwise (finalize()).
    def mark(self, k, b: db.DBox, owner, margin=1.0):
        i0, i1 = max(0, self.gi(b.left - margin)), min(self.n - 1, self.gi(b.right + margin))
        j0, j1 = max(0, self.gi(b.bottom - margin)), min(self.n - 1, self.gi(b.top + margin))
        if i1 < i0 or j1 < j0:
            return
        xs = self.gx0 + np.arange(i0, i1 + 1) * GRID
        ys = self.gy0 + np.arange(j0, j1 + 1) * GRID
        nx = (xs >= b.left - margin) & (xs <= b.right + margin)
        ny = (ys >= b.bottom - margin) & (ys <= b.top + margin)
        near = np.outer(nx, ny)
        sub = self.near[k, i0:i1 + 1, j0:j1 + 1]
        upd = np.where((sub == -1) | (sub == owner), owner, -3)
        sub[near] = upd[near]
        if owner >= 0:
            onm = np.outer((xs >= b.left - 1e-6) & (xs <= b.right + 1e-6), (ys >= b.bottom - 1e-6) & (ys <= b.top + 1e-6))
            self.on[k, i0:i1 + 1, j0:j1 + 1] |= onm

    def finalize(self):
        self.own = np.where((self.near >= 0) & self.on, self.near, np.where(self.near == -1, -1, -2)).astype(np.int32)

    def block_area(self, b: db.DBox, margin=1.0):
        for k in (0, 1):
            self.mark(k, b, -3, margin)

    def shape(self, layer, b: db.DBox, net=None, cell=None):
        """Draw a Metal box and mark it for the router (Metal4/Metal5 only)."""
        self.box(layer, b, cell, net)

    # ---------------------------------------------------------- maze router
    def route(self, net: str, groups: list) -> list:
        """Join the terminal groups of a net (each a list of (k, i, j) nodes): the first group is
        the tree; each further group is reached by a breadth-first search from the tree
        (Metal4 moves in y, Metal5 in x, Via4 between them).  Returns the paths."""
        k = self.nid(net)
        own = self.own
        tree = set(groups[0])
        paths = []
        for g in groups[1:]:
            target = set(g)
            if tree & target:
                tree |= target
                continue
            prev = {}
            dq = deque()
            for s in tree:
                prev[s] = None
                dq.append(s)
            hit = None
            while dq:
                node = dq.popleft()
                if node in target:
                    hit = node
                    break
                l, i, j = node
                nbrs = [(1 - l, i, j)]
                nbrs += [(l, i, j - 1), (l, i, j + 1)] if l == 0 else [(l, i - 1, j), (l, i + 1, j)]
                for nb in nbrs:
                    ll, ii, jj = nb
                    if not (0 <= ii < self.n and 0 <= jj < self.n) or nb in prev:
                        continue
                    o = own[ll, ii, jj]
                    if o == -1 or o == k:
                        prev[nb] = node
                        dq.append(nb)
            if hit is None:
                raise RuntimeError(f"router: no path for net {net} to terminal group at {self.xy(g[0])}")
            path = []
            n = hit
            while n is not None:
                path.append(n)
                n = prev[n]
            path.reverse()
            self.draw_path(net, path)
            for (l, i, j) in path:
                own[l, i, j] = k
            tree |= set(path) | target
            paths.append(path)
        return paths

    def xy(self, node):
        l, i, j = node
        return (round(self.gx(i), 3), round(self.gy0 + j * GRID, 3), "M4" if l == 0 else "M5")

    def draw_path(self, net, path):
        h = WW / 2
        run = [path[0]]
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:                     # via
                self._run(run)
                x, y, _ = self.xy(a)
                self.via4(x, y, mark=False)
                run = [b]
            else:
                run.append(b)
        self._run(run)

    def _run(self, run):
        h = WW / 2
        (x0, y0, m), (x1, y1, _) = self.xy(run[0]), self.xy(run[-1])
        self.box(m, dbox(x0 - h, y0 - h, x1 + h, y1 + h), mark=False)

    # ---------------------------------------------------------- blocks
    def place(self, cell_name: str, gds: Path, x: float, y: float, right: bool = False) -> dict:
        """Read a block's GDS into the tile layout and place its top cell with its bbox's lower
        left corner at (x, y), or with its lower right corner there if `right`."""
        src = db.Layout()
        src.read(str(gds))
        scell = src.cell(cell_name)
        if scell is None:
            raise RuntimeError(f"{gds}: no cell {cell_name}")
        names = {c.name for c in self.ly.each_cell()}
        clash = [c.name for c in src.each_cell() if c.name in names and not
                 (c.name.startswith("sg13g2_") and src.cell(c.name) is not None)]
        if clash:
            raise RuntimeError(f"{gds}: cell names already in the tile: {clash[:5]}")
        self.ly.read(str(gds))
        cell = self.ly.cell(cell_name)
        bb = cell.dbbox()
        t = db.DTrans((x - bb.right) if right else (x - bb.left), y - bb.bottom)
        self.core.insert(db.DCellInstArray(cell.cell_index(), t))
        pins = {}
        for name, lst in block_pins(self.ly, cell).items():
            pins[name] = [(ln, b.transformed(t)) for ln, b in lst]
        box = bb.transformed(t)
        dv = db.Vector(int(round(t.disp.x / self.ly.dbu)), int(round(t.disp.y / self.ly.dbu)))
        metal5 = db.Region(cell.begin_shapes_rec(self.ly.layer(*L["M5"]))).transformed(db.Trans(dv))
        return {"cell": cell_name, "box": box, "pins": pins, "m5": metal5.merged(), "trans": t}

    def escapes(self, blk: dict, nets: dict, xr_end: float, power_cols: dict, special=None,
                jog_desc: bool = False) -> dict:
        """Metal5 escape strips from the Metal4 pin trunks on the block's east edge.
        Signals run to the first grid column at or beyond xr_end (their terminal); supply pins
        get a strip on every free row, ending on the power stripes (power_cols: net -> x_end);
        `special` nets (net -> x_end) get a straight strip to x_end and no router terminal.
        jog_desc: the Metal4 jog columns in descending x (the first pin jogs farthest east), so that a
        later pin's strip to its jog stops short of the rows the earlier jogs feed (the LNA's DAC
        bits: six short trunks 0.7 um apart)."""
        special = special or {}
        box = blk["box"]
        m5 = blk["m5"]
        dbu = self.ly.dbu
        used = set()
        out = {}
        iend = self.gi(xr_end)
        if self.gx(iend) < xr_end:
            iend += 1
        # signals first, by the top of their trunk (interval greedy: each takes the lowest free row)
        # then pins tied to a supply (one row each), then the supply trunks (>= 1 um wide: every free row)
        # (the `special` nets, which must run straight, choose their row before all others)
        order = sorted(blk["pins"].items(), key=lambda kv: (nets.get(kv[0]) not in special,
                                                            nets.get(kv[0]) in POWER, kv[1][0][1].width() >= 1.0,
                                                            kv[1][0][1].top, kv[0]))
        m5w = m5.dup()                 # the block's Metal5 plus the strips drawn here
        njog = ptie = 0

        def clear(b_, m=0.26):
            return m5w.interacting(db.Region(dbox(b_.left, b_.bottom, b_.right, b_.top)
                                             .enlarged(m, m).to_itype(dbu))).is_empty()

        def add(b_, net):
            self.shape("M5", b_, net)
            m5w.insert(b_.to_itype(dbu))

        def jog(xc, xj, y, yg, st, row, net):
            """Metal5 strip st from the pin column xc to xj at y, a Metal4 jog at xj from y to the grid row
            yg, and the Metal5 row from there on."""
            self.via4(xc, y, pad=0.2, net=net, pad4=0)
            add(st, net)
            self.via4(xj, y, pad=0.2, net=net)
            self.box("M4", dbox(xj - WW / 2, min(y, yg) - WW / 2, xj + WW / 2, max(y, yg) + WW / 2), net=net)
            self.via4(xj, yg, net=net)
            add(row, net)

        for pin, lst in order:
            net = nets.get(pin)
            if net is None:
                continue
            layer, tb = lst[0]
            if layer != "M4":
                raise RuntimeError(f"{blk['cell']}.{pin}: pin on {layer}, expected Metal4")
            xc = tb.center().x
            power = net in POWER
            lo, hi = tb.bottom + 0.35, tb.top - 0.35
            if power:
                x_end = power_cols[net]
                rows = []
                for j in range(self.gi(lo) - 1, self.gi(hi) + 2):
                    y = self.gy0 + j * GRID
                    if not (lo <= y <= hi) or j in used:
                        continue
                    st = dbox(xc - WW / 2, y - WW / 2, x_end, y + WW / 2)
                    if not clear(st):
                        continue
                    rows.append(j)
                    used.add(j)
                    self.via4(xc, y, net=net, pad4=0)
                    add(st, net)
                    if tb.width() < 1.0:
                        break
                if not rows and tb.width() < 1.0:
                    # a narrow pin tied to a supply (the LNA's b0..b3) with no straight row: a Metal5
                    # strip to a Metal4 jog of its own just east of the block, then a grid row to the
                    # supply stripe (columns 1, 2, ... um east of the block, one per such pin)
                    xj = box.right + 1.0 + 1.0 * ptie
                    for y in np.arange(lo, hi + 1e-9, 0.005):
                        y = float(round(y, 3))
                        st = dbox(xc - 0.145, y - 0.10, xj + 0.145, y + 0.10)
                        if rows or not clear(st, 0.242):
                            continue
                        for j in sorted((jj for jj in range(self.gi(y) - 4, self.gi(y) + 5) if jj not in used),
                                        key=lambda jj: abs(self.gy0 + jj * GRID - y)):
                            yg = self.gy0 + j * GRID
                            row = dbox(xj - WW / 2, yg - WW / 2, x_end, yg + WW / 2)
                            if abs(yg - y) < 0.8 or not clear(row):
                                continue
                            jog(xc, xj, y, yg, st, row, net)
                            used.add(j)
                            rows.append(j)
                            ptie += 1
                            break
                if not rows:
                    raise RuntimeError(f"{blk['cell']}.{pin}: no free row for a Metal5 escape")
                out[pin] = (net, rows)
                continue
            # signal: straight on a free grid row if possible, else at a free y with a Metal4 jog
            x_t = special.get(net, self.gx(iend) + WW / 2)
            done = False
            for j in range(self.gi(lo) - 1, self.gi(hi) + 2):
                y = self.gy0 + j * GRID
                if lo <= y <= hi and j not in used and clear(dbox(xc - WW / 2, y - WW / 2, x_t, y + WW / 2)):
                    self.via4(xc, y, net=net, pad4=0)
                    add(dbox(xc - WW / 2, y - WW / 2, x_t, y + WW / 2), net)
                    used.add(j)
                    if net in special:
                        self.special_y[net] = y
                    done = True
                    break
            if not done and net in special:
                # no grid row inside the trunk is free (the block's own Metal5 jumpers beside its pin trunks):
                # the straight strip at the free y nearest the trunk's centre, off the grid (its Metal5 is
                # marked for the router like every drawn shape; the RF line takes its y from special_y)
                ys = [float(round(y, 3)) for y in np.arange(lo, hi + 1e-9, 0.005)]
                for y in sorted(ys, key=lambda y_: abs(y_ - (lo + hi) / 2)):
                    st = dbox(xc - WW / 2, y - WW / 2, x_t, y + WW / 2)
                    if clear(st):
                        self.via4(xc, y, net=net, pad4=0)
                        add(st, net)
                        self.special_y[net] = y
                        out[pin] = (net, [self.gi(y)])
                        done = True
                        break
                if done:
                    continue
                why = []
                for j in range(self.gi(lo) - 1, self.gi(hi) + 2):
                    y = self.gy0 + j * GRID
                    if not lo <= y <= hi:
                        continue
                    hit = m5w.interacting(db.Region(dbox(xc - WW / 2, y - WW / 2, x_t, y + WW / 2)
                                                    .enlarged(0.26, 0.26).to_itype(dbu)))
                    why.append(f"y={y:.2f}: " + ("row taken" if j in used else
                                                 ", ".join(str(b.to_dtype(dbu)) for b in list(hit.each())[:3])))
                raise RuntimeError(f"{blk['cell']}.{pin}: no free grid row for the straight escape of {net} "
                                   f"(pin trunk y {lo:.2f}..{hi:.2f}, x {xc:.2f} -> {x_t:.2f}; Metal5 in the way: "
                                   f"{'; '.join(why) or 'no grid row inside the trunk'})")
            # first the rows next to the jog (+-1), then further ones (+-4: a cluster of short trunks,
            # e.g. the DAC bits, has more pins than rows beside it)
            for reach in (1, 4):
                if done:
                    break
                nsig = sum(1 for p_ in blk["pins"] if nets.get(p_) is not None and nets[p_] not in POWER
                           and nets[p_] not in special)
                xj = box.right + 1.0 + 1.0 * ((nsig - 1 - njog) if jog_desc else njog)
                for y in np.arange(lo, hi + 1e-9, 0.005):
                    y = float(round(y, 3))
                    w2 = 0.10               # a 0.2 um strip (Mn.a) between the block's own jumpers
                    st = dbox(xc - 0.145, y - w2, xj + 0.145, y + w2)   # 0.05 endcaps (M5.c1)
                    if not clear(st, 0.242):
                        continue
                    js = sorted((jj for jj in range(self.gi(y) - reach, self.gi(y) + reach + 1) if jj not in used),
                                key=lambda jj: abs(self.gy0 + jj * GRID - y))
                    for j in js:
                        yg = self.gy0 + j * GRID
                        if abs(yg - y) < 0.8:
                            continue
                        row = dbox(xj - WW / 2, yg - WW / 2, x_t, yg + WW / 2)
                        if not clear(row):
                            continue
                        jog(xc, xj, y, yg, st, row, net)
                        used.add(j)
                        njog += 1
                        done = True
                        break
                    if done:
                        break
            if not done:
                raise RuntimeError(f"{blk['cell']}.{pin}: no free row for a Metal5 escape")
            out[pin] = (net, [j])
            if net not in special:
                self.terms.setdefault(net, []).append([(1, iend, j)])
        return out

    def power_stripes(self, xr: float, rows: dict, y_top_min: float = 0.0):
        """VSS TopMetal1 stripe [xr+4, xr+14] down into the TopMetal1 ring, VDD TopMetal2 stripe
        [xr+18, xr+28] down onto the VDD bus; rows: net -> grid rows of the Metal5 strips."""
        dy = [self.gy0 + j * GRID for j in rows.get("vss", [])]
        vy = [self.gy0 + j * GRID for j in rows.get("vdd", [])]
        if dy:
            self.box("TM1", dbox(xr + 4, C0 - 6, xr + 14, max(dy) + 2))
            for y in dy:
                self.box("TV1", dbox(xr + 9 - 0.21, y - 0.21, xr + 9 + 0.21, y + 0.21))
                self.box("M5", dbox(xr + 9 - 0.31, y - 0.31, xr + 9 + 0.31, y + 0.31), net="vss")
        if vy:
            self.box("TM2", dbox(xr + 18, VDD_BUS[0], xr + 28, max(vy) + 2))
            bar = dbox(xr + 19.5, min(vy) - 1.5, xr + 26.5, max(vy) + 1.5)
            self.box("TM1", bar)
            for y in vy:
                self.box("TV1", dbox(xr + 23 - 0.21, y - 0.21, xr + 23 + 0.21, y + 0.21))
                self.box("M5", dbox(xr + 23 - 0.31, y - 0.31, xr + 23 + 0.31, y + 0.31), net="vdd")
            self.via_array("TV2", dbox(bar.left, bar.bottom, bar.right, bar.top), 0.9, 1.06, 0.55)


VDD_BUS = (C0 + 16, C0 + 28)         # TopMetal2 VDD bus along the south side (y)
RING = 6, 8                           # TopMetal1 VSS ring: from core edge - 6 to core edge + 8 (merged
                                      # with the IO rail: 28 um < 30 um, no slits, Slt.c)


# ------------------------------------------------------------------ the build
def pad_core_pin(p: dict) -> db.DBox:
    """The IO cell's core-side pin (Metal3, cell y 179.71..180) in tile coordinates."""
    x0, x1 = CORE_PIN[p["cell"]]
    return dbox(x0, 179.71, x1, 180.0).transformed(p["trans"])


def inward(side):
    return {"south": (0, 1), "north": (0, -1), "west": (1, 0), "east": (-1, 0)}[side]


def build(rebuild_blocks: bool = False, out: Path = BUILD, mode: str = BLOCKS_REF) -> dict:
    """Build the tile; the GDS files go to `out` (default build/tile/; tests use their own)."""
    t0 = time.time()
    gds = ensure_blocks(rebuild_blocks, mode)
    T = Tile()
    ly, core = T.ly, T.core
    width, widths = sr_width()
    info = {"size_um": SIZE, "seal_um": SEAL, "core_box_um": [C0, C0, C1, C1], "sr_frame_bits": width,
            "block_source": (BUILD / "blocks" / "source.txt").read_text().strip()}

    # -- pad ring (kit cells by reference)
    pads, refs = draw_ring(ly, T.top, SIZE, SEAL, PINOUT)
    info["pads"] = [{"pin": p["pin"], "cell": p["cell"], "side": p["side"],
                     "bondpad_centre_um": p["bondpad_centre_um"]} for p in pads]

    # -- blocks
    blk = {}
    # west column, right-aligned at XR (pins east), bottom to top
    # trim_sr's outer TopMetal2 ring >= 4 um above the VDD bus (a closer edge is a notch, TM2.b)
    blk["trim_sr"] = T.place("trim_sr", gds["trim_sr"], XR, C0 + 30, right=True)
    # replica_loop (now ~300 um wide) at the top of the column, clear of the west pads' routes
    blk["replica_loop"] = T.place("replica_loop", gds["replica_loop"], XR, C0 + 836, right=True)
    blk["mux"] = T.place("mux", gds["mux"], XR, C0 + 410, right=True)
    blk["opamp"] = T.place("opamp", gds["opamp"], XR, C0 + 670, right=True)
    blk["lna"] = T.place("lna", gds["lna"], 770, C0 + LNA_DY)
    for name, b in blk.items():
        T.block_area(b["box"], 1.0)
    info["placement"] = {n: [round(v, 3) for v in (b["box"].left, b["box"].bottom, b["box"].right, b["box"].top)]
                         for n, b in blk.items()}

    # -- power: VSS ring (TopMetal1) overlapping the IO cells' inner rail; VDD bus (TopMetal2)
    a, b_ = C0 - RING[0], C0 + RING[1]
    c, d = C1 - RING[1], C1 + RING[0]
    # inside the core a closed band; into the IO cells' rail only along the sides, 4 um short of the
    # corner cells (their chamfered rail, TM1.b)
    for bx in (dbox(C0, C0, C1, b_), dbox(C0, c, C1, C1), dbox(C0, C0, b_, C1), dbox(c, C0, C1, C1),
               dbox(C0 + 4, a, C1 - 4, C0), dbox(C0 + 4, C1, C1 - 4, d), dbox(a, C0 + 4, C0, C1 - 4),
               dbox(C1, C0 + 4, d, C1 - 4)):
        T.box("TM1", bx)
    T.box("TM2", dbox(C0 + 16, VDD_BUS[0], C1 - 16, VDD_BUS[1]))
    for p in pads:
        if p["cell"] == V and p["side"] == "south":  # strap onto the pad cell's own TopMetal2 (vdd)
            # three 20 um fingers (a wider TopMetal2 plate would need slits, Slt.c)
            for f0 in (7.5, 30.0, 52.5):
                s = dbox(f0, 150.0, f0 + 20.0, 156.5).transformed(p["trans"])
                T.box("TM2", dbox(s.left, s.bottom, s.right, VDD_BUS[1]))
    T.text("TM1", "vss", C0 + 3, C0 + 3)
    T.text("TM2", "vdd", C0 + 40, (VDD_BUS[0] + VDD_BUS[1]) / 2)

    # -- escapes from the Magic blocks (pins on Metal4 trunks at the east edge)
    rows_w = {"vdd": [], "vss": []}
    west_end = XR + 32
    for name in ("replica_loop", "mux", "opamp"):
        esc = T.escapes(blk[name], NETS[name], west_end, {"vss": XR + 9.31, "vdd": XR + 23.31})
        for pin, (net, rows) in esc.items():
            if net in rows_w:
                rows_w[net] += rows
    lx = blk["lna"]["box"].right
    esc_l = T.escapes(blk["lna"], NETS["lna"], lx + 32, {"vss": lx + 9.31, "vdd": lx + 23.31},
                      special={n: lx + 44 for n in RF_NETS}, jog_desc=True)
    rows_l = {"vdd": [], "vss": []}
    for pin, (net, rows) in esc_l.items():
        if net in rows_l:
            rows_l[net] += rows

    # -- trim_sr: pins on Metal3 at its east edge; supplies from its own TopMetal1/2 rings
    sr = blk["trim_sr"]
    sb = sr["box"]
    iend = T.gi(XR + 32) + (1 if T.gx(T.gi(XR + 32)) < XR + 32 else 0)
    taken = set()
    for pin, lst in sorted(sr["pins"].items()):
        net = NETS["trim_sr"].get(pin)
        if net in POWER or net is None:
            continue
        layer, pb = lst[0]
        yp = pb.center().y
        j = T.gi(yp)
        if j in taken:
            raise RuntimeError(f"trim_sr pin {pin}: row {j} already taken (pins closer than 3 um?)")
        taken.add(j)
        yg = T.gy0 + j * GRID
        xv = sb.right + 1.5
        T.box("M3", dbox(pb.right - 0.3, pb.bottom, xv + 0.2, pb.top))   # the pin's own height
        T.box("V3", dbox(xv - 0.095, yp - 0.095, xv + 0.095, yp + 0.095))
        T.shape("M4", dbox(xv - 0.2, min(yp, yg) - 0.2, xv + 0.2, max(yp, yg) + 0.2), net)
        T.via4(xv, yg, net=net)
        T.shape("M5", dbox(xv - 0.2, yg - 0.2, T.gx(iend) + 0.2, yg + 0.2), net)
        T.terms.setdefault(net, []).append([(1, iend, j)])
    # supplies: the ORFS power ring, found from its VDD/VSS texts.  VDD: the TopMetal2 ring
    # segment under the VDD text (the outer ring, at the bottom) joined to the VDD bus below it.
    vdd2 = next((b for ln, b in sr["pins"].get("VDD", []) if ln == "TM2"), None)
    vss1 = next((b for ln, b in sr["pins"].get("VSS", []) if ln == "TM1"), None)
    if vdd2 is None or vss1 is None or vdd2.center().y > sb.center().y or vss1.center().x > sb.center().x:
        raise RuntimeError(f"trim_sr: expected its VDD ring on TopMetal2 at the bottom and VSS on TopMetal1 at "
                           f"the west side, found {sr['pins'].get('VDD')} / {sr['pins'].get('VSS')}")
    # two 10 um fingers from the bus up into the segment's lower half (a full-width overlap widens the
    # segment that faces the inner VSS ring at 2 um: TM2.bR)
    for fx in (vdd2.left + 10, vdd2.right - 20):
        T.box("TM2", dbox(fx, VDD_BUS[0], fx + 10, vdd2.bottom + 1.5))
    # VSS: the inner TopMetal1 ring (west side) can only be reached under the outer one: Metal5 from
    # near its top end (above the block's own Metal5 and TopVia1) west to a TopMetal1 stripe that
    # goes down into the VSS ring
    yv = vss1.top - 4.0
    T.box("M5", dbox(sb.left - 12, yv - 1.0, vss1.right - 0.5, yv + 1.0))
    T.via_array("TV1", dbox(vss1.left + 0.5, yv - 1.0, vss1.right - 0.5, yv + 1.0), 0.42, 0.42, 0.1)
    T.via_array("TV1", dbox(sb.left - 11.5, yv - 1.0, sb.left - 6.5, yv + 1.0), 0.42, 0.42, 0.1)
    T.box("TM1", dbox(sb.left - 12, C0 - RING[0], sb.left - 6, yv + 1.5))

    T.power_stripes(XR, rows_w)
    T.power_stripes(lx, rows_l)

    # -- RF: LNA in/out -> Metal5 escape -> TopMetal2 line -> stack down to Metal3 at the pad pin
    rf = {}
    for pin in ("in", "out"):
        net = NETS["lna"][pin]
        y = T.special_y[net]                  # its straight Metal5 escape (escapes(), special)
        xs = lx + 44
        T.stack(dbox(xs - 4, y - 4, xs + 4, y + 4), "M5", "TM2")
        T.block_area(dbox(xs - 4, y - 4, xs + 4, y + 4), 1.0)
        p = next(q for q in pads if PAD_NET.get(q["pin"]) == net)
        pp = pad_core_pin(p)
        yc = pp.center().y
        xd = C1 - RING[1] - 12            # the down stack, inside the VSS ring
        T.box("TM2", dbox(xs - 4, y - 5, xd + 5, y + 5))
        T.box("TM2", dbox(xd - 5, min(y, yc) - 5, xd + 5, max(y, yc) + 5))
        T.stack(dbox(xd - 5, yc - 5, xd + 5, yc + 5), "M3", "TM2")
        T.block_area(dbox(xd - 5, yc - 5, xd + 5, yc + 5), 1.0)
        T.box("M3", dbox(xd - 5, pp.bottom, pp.right, pp.top))
        T.box("M4", dbox(xd - 5, yc - 5, C1 - 1.0, yc + 5))
        T.via_array("V3", dbox(xd + 5, yc - 5, C1 - 1.0, yc + 5), 0.19, 0.29, 0.06)
        T.text("M3", net, (xd + pp.left) / 2, yc)
        rf[net] = {"escape_row_y": y, "pad": p["pin"]}
    info["rf"] = rf

    # -- IO signal pads: Metal3 stub from the core pin inward, Via3 onto a Metal4 terminal node
    for p in pads:
        net = PAD_NET.get(p["pin"])
        if net is None or net in RF_NETS:
            continue
        pp = pad_core_pin(p)
        dx, dy = inward(p["side"])
        cx, cy = pp.center().x, pp.center().y
        if dx:   # west/east: the node on the row nearest the pin, a column >= 3 um inside
            j = T.gi(cy)
            i = T.gi(C0 + 3) if dx > 0 else T.gi(C1 - 3)
            i += 1 if dx > 0 else -1
            while abs(T.gx(i) - (C0 if dx > 0 else C1)) < RING[1] + 4:
                i += dx
        else:
            i = T.gi(cx)
            j = T.gi(C0 + 3) if dy > 0 else T.gi(C1 - 3)
            while abs(T.gy0 + j * GRID - (C0 if dy > 0 else C1)) < RING[1] + 4:
                j += dy
        xn, yn = T.gx(i), T.gy0 + j * GRID
        # Metal3 L: from the pin inward to the node's line, then along to the node
        if dx:
            T.box("M3", dbox(min(pp.left, xn), cy - 0.2, max(pp.right, xn), cy + 0.2))
            T.box("M3", dbox(xn - 0.2, min(cy, yn) - 0.2, xn + 0.2, max(cy, yn) + 0.2))
        else:
            T.box("M3", dbox(cx - 0.2, min(pp.bottom, pp.top, yn), cx + 0.2, max(pp.bottom, pp.top, yn)))
            T.box("M3", dbox(min(cx, xn) - 0.2, yn - 0.2, max(cx, xn) + 0.2, yn + 0.2))
        T.box("V3", dbox(xn - 0.095, yn - 0.095, xn + 0.095, yn + 0.095))
        T.shape("M4", dbox(xn - 0.2, yn - 0.2, xn + 0.2, yn + 0.2), net)
        T.text("M3", net, cx, cy + dy * 1.0)     # on the stub, 1 um inward on north/south pads
        T.terms.setdefault(net, []).append([(0, i, j)])

    # -- route every signal net (largest span first)
    T.finalize()
    routed, failed = [], {}
    nets = sorted(T.terms, key=lambda n: -len(T.terms[n]))
    for net in nets:
        groups = T.terms[net]
        if len(groups) < 2:
            continue
        try:
            T.route(net, groups)
            routed.append(net)
        except RuntimeError as e:
            failed[net] = str(e)
    info["routed"] = routed
    info["route_failed"] = failed
    info["open_pins"] = sorted(n for n in T.terms if len(T.terms[n]) < 2)

    # -- core pin labels (top-level pins of tile_core for LVS) on the Metal5 terminals
    # (pad nets are labelled on their Metal3 stubs above; vdd/vss on the ring and bus)

    # -- outline and write
    T.top.shapes(ly.layer(189, 4)).insert(db.DBox(0, 0, SIZE, SIZE))
    for cname in refs:
        ly.cell(cname).ghost_cell = True
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ref_gds = out / "tile.gds"
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False      # the same build gives the same file (sign-off records key on it)
    ly.write(str(ref_gds), opt)
    m = merge_refs(ref_gds, TOP)
    merged = out / "tile_merged.gds"
    m.write(str(merged), opt)
    # tile_core alone (for LVS)
    c = db.Layout()
    c.read(str(ref_gds))
    tc = c.cell(CORE)
    keep = {tc.cell_index(), *tc.called_cells()}
    c.delete_cells([x.cell_index() for x in c.each_cell() if x.cell_index() not in keep])
    c.write(str(out / "tile_core.gds"), opt)
    info.update({"gds": str(ref_gds), "merged_gds": str(merged), "core_gds": str(out / "tile_core.gds"),
                 "build_seconds": round(time.time() - t0, 1)})
    return info


# ------------------------------------------------------------------ read-back checks (tests)
DOC = REPO / "docs" / "measurement-plan.md"


def pads_in_gds(gds: Path) -> list:
    """(pin, x, y) of every TopMetal2 text (134/25) in the top cell, i.e. the bond-pad labels."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    if top is None:
        raise RuntimeError(f"{gds}: no cell {TOP}")
    li = ly.find_layer(*TXT["TM2"])
    out = []
    for s_ in top.shapes(li).each(db.Shapes.STexts) if li is not None else []:
        d = s_.text.trans.disp
        out.append((s_.text_string, round(d.x * ly.dbu, 3), round(d.y * ly.dbu, 3)))
    return sorted(out)


def pads_in_doc(md: Path = DOC) -> list:
    """(pin, x, y) from the pin-out table of docs/measurement-plan.md section 1."""
    rows = re.findall(r"^\| (\w+) \| (south|east|north|west) \| (sg13g2_\w+) \| \(([\d.]+), ([\d.]+)\) \|",
                      Path(md).read_text(), re.M)
    return sorted((p, float(x), float(y)) for p, _, _, x, y in rows)


def compare_pads(gds_pads: list, doc_pads: list, tol: float = 0.5) -> list:
    """Problems (strings) between the GDS pads and the documented pin-out; empty when they agree."""
    probs = []
    g, d = list(gds_pads), list(doc_pads)
    for p in d:
        m = [q for q in g if q[0] == p[0] and abs(q[1] - p[1]) <= tol and abs(q[2] - p[2]) <= tol]
        if m:
            g.remove(m[0])
        else:
            probs.append(f"documented pad {p[0]} at ({p[1]:g}, {p[2]:g}) is not in the GDS")
    probs += [f"GDS pad {q[0]} at ({q[1]:g}, {q[2]:g}) is not documented" for q in g]
    return probs


def pad_links(gds: Path) -> dict:
    """For every IO cell with a core-side signal pin (CORE_PIN) placed in the top cell: does the
    Metal3 of cell tile_core overlap the pin (the only connection from the core to the pad)?
    Returns {"<cell>@x,y": overlap area in um^2}."""
    ly = db.Layout()
    ly.read(str(gds))
    top, core = ly.cell(TOP), ly.cell(CORE)
    m3 = db.Region(core.begin_shapes_rec(ly.layer(*L["M3"])))
    for inst in top.each_inst():
        if inst.cell.name == CORE:
            m3.transform(inst.trans)
    out = {}
    for inst in top.each_inst():
        name = inst.cell.name
        if name not in CORE_PIN:
            continue
        x0, x1 = CORE_PIN[name]
        pin = db.DBox(x0, 179.71, x1, 180.0).transformed(inst.dcplx_trans)
        ov = m3 & db.Region(pin.to_itype(ly.dbu))
        c = inst.dcplx_trans.disp
        out[f"{name}@{c.x:g},{c.y:g}"] = round(ov.area() * ly.dbu ** 2, 4)
    return out


# ------------------------------------------------------------------ seal ring, fill, DRC
def _kit_klayout(script: str, args: list, log: Path) -> None:
    """Run one of the kit's KLayout scripts (libs.tech/klayout/tech/scripts) in batch mode with the
    kit's technology (sg13g2) and PCell library."""
    kl = io_survey.KIT / "libs.tech" / "klayout"
    e = env.child_env()
    e["KLAYOUT_PATH"] = f"{kl}:{kl / 'tech'}"
    cmd = ["klayout", "-n", "sg13g2", "-zz", "-r", str(kl / "tech" / "scripts" / script), *args]
    p = subprocess.run(cmd, env=e, capture_output=True, text=True)
    log.write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    if p.returncode != 0:
        raise RuntimeError(f"kit script {script} failed (rc {p.returncode}); see {log}")


def fill() -> dict:
    """Seal ring (kit PCell sealring via scripts/sealring.py, full tile size) and the kit's filler
    (scripts/filler.py: Activ/GatPoly, Metal1-5, TopMetal1-2 fill inside the seal ring, kept off
    every nofill/TRANS/NoMetFiller area, e.g. the LNA's spirals)."""
    t0 = time.time()
    merged = BUILD / "tile_merged.gds"
    if not merged.is_file():
        raise FileNotFoundError(f"{merged} missing: run --steps build first")
    sealed, filled = BUILD / "tile_sealed.gds", BUILD / "tile_filled.gds"
    for f in (sealed, filled):
        f.unlink(missing_ok=True)
    _kit_klayout("sealring.py", ["-rd", f"width={SIZE:g}", "-rd", f"height={SIZE:g}",
                                 "-rd", f"input={merged}", "-rd", f"output={sealed}"], BUILD / "sealring.log")
    if not sealed.is_file():
        raise RuntimeError(f"seal ring not written: {sealed}")
    _kit_klayout("filler.py", ["-rd", f"output_file={filled}", str(sealed)], BUILD / "filler.log")
    if not filled.is_file():
        raise RuntimeError(f"filled tile not written: {filled}")
    ly = db.Layout()
    ly.read(str(filled))
    tops = [c.name for c in ly.top_cells()]
    if tops != [TOP]:
        raise RuntimeError(f"filled tile has top cells {tops}, expected [{TOP}]")
    return {"filled_gds": str(filled), "seconds": round(time.time() - t0, 1)}


def run_drc(gds: Path, tag: str, density: bool) -> dict:
    t0 = time.time()
    r = kit_signoff.drc(gds, TOP, run_dir=BUILD / tag, density=density)
    return {"clean": r["clean"], "violations": r["violations"], "non_density": r["non_density"],
            "density": r["density"], "report": r["report"], "seconds": round(time.time() - t0, 1)}


# ------------------------------------------------------------------ LVS of tile_core
SR_SYM = REPO / "design" / "tile" / "trim_sr.sym"
CORE_SCH = REPO / "design" / "tile" / "tile_core.sch"
BLOCK_SCH = {"replica_loop": "design/ota/replica_loop.sch", "opamp": "design/opamp/opamp.sch",
             "mux": "design/mux/mux.sch"}


def _sym_pins(sym: Path) -> list:
    return re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\S+)", sym.read_text(), re.M)


def _inline(top: list, sub_text: str, subname: str, sym_pins: list) -> list:
    """Replace each X line of `top` that calls `subname` with the body of that (flat) subcircuit,
    its ports mapped by name onto the caller's nets (the X line lists them in the order of the
    symbol's pins, sym_pins) and its own nets and devices prefixed by the instance."""
    lines = [l.split() for l in sub_text.splitlines() if l.strip() and not l.startswith("*")]
    head = next(t for t in lines if t[0].lower() == ".subckt" and t[1] == subname)
    body = [t for t in lines if t[0][0].upper() in "MRCLD"]
    ports = head[2:]
    out = []
    for ln in top:
        t = ln.split()
        if not (t and t[0][0].lower() == "x" and t[-1] == subname):
            out.append(ln)
            continue
        inst = t[0][1:]
        if sorted(sym_pins) != sorted(ports):
            raise RuntimeError(f"{subname}: symbol pins {sym_pins} differ from the subcircuit's ports {ports}")
        m = dict(zip(sym_pins, t[1:-1]))
        for d in body:
            n = {"M": 4, "R": 3, "C": 2, "L": 3, "D": 2}[d[0][0].upper()]
            nets = [m.get(x, f"{inst}/{x}") for x in d[1:1 + n]]
            out.append(" ".join([d[0][0] + inst + "_" + d[0][1:]] + nets + d[1 + n:]))
    return out


def lvs_netlist(mode: str | None = None) -> Path:
    """tile_core.sch (xschem, LVS form) + the blocks' own LVS netlists + trim_sr's CDL from the
    routed netlist.  The trim_sr instance is re-ordered by pin name onto the CDL's port order; a
    frame that no longer matches the symbol's pins is an error (design/tile/trim_sr.sym)."""
    from twnotch import magic, netlist
    sys.path.insert(0, str(REPO / "rtl" / "impl"))
    import v2spice
    out = BUILD / "lvs"
    out.mkdir(parents=True, exist_ok=True)
    root = Path((BUILD / "blocks" / "source.txt").read_text().split()[1])
    sch = CORE_SCH
    if root != REPO:   # this tile's schematic and symbols beside the snapshot's blocks
        shutil.copytree(REPO / "design" / "tile", root / "design" / "tile", dirs_exist_ok=True,
                        ignore=shutil.ignore_patterns("layout"))
        sch = root / "design" / "tile" / "tile_core.sch"
    src = netlist.xschem_netlist(sch, lvs=True, out_dir=out)
    lines = magic._join_continuations(src.read_text())
    top, inside = [], False
    for ln in lines:
        t = ln.split()
        if t and t[0].lower() == ".subckt" and t[1] == CORE:
            inside = True
        if inside and t and not ln.startswith("*"):
            top.append(ln)
        if inside and t and t[0].lower() == ".ends":
            break
    if not top:
        raise RuntimeError(f"{src}: no .subckt {CORE}")
    cdl = v2spice.convert(SR_V, out / "trim_sr.cdl") and (out / "trim_sr.cdl")
    cdl_text = cdl.read_text()
    ports = re.search(r"^\.SUBCKT\s+trim_sr\s+(.*)$", cdl_text, re.M | re.I).group(1).split()
    sym = _sym_pins(SR_SYM)
    symname = {p: re.sub(r"^(sca|idac|mux_sel)(\d+)$", r"\1[\2]", p) for p in sym}
    if sorted(symname.values()) != sorted(ports):
        raise RuntimeError(f"trim_sr ports {ports} differ from the symbol's pins {sym} "
                           f"(frame width {sr_width()[0]}): update design/tile/trim_sr.sym and tile_core.sch")
    fixed = []
    for ln in top:
        t = ln.split()
        if t[0][0].lower() == "x" and t[-1] == "trim_sr":
            bypin = {symname[p]: n for p, n in zip(sym, t[1:-1])}
            ln = " ".join([t[0]] + [bypin[p] for p in ports] + ["trim_sr"])
        fixed.append(ln)
    lna = BUILD / "blocks" / "lna" / "lvs" / "lna.spice"
    if not lna.is_file():
        raise FileNotFoundError(f"{lna} missing: build the tile first")
    # the LNA inlined: the kit deck extracts the spiral inductors in the top circuit of the run, so
    # the comparison takes the LNA's contents at tile_core level (its layout cell, with no schematic
    # counterpart then, is flattened into tile_core by the deep-mode compare)
    fixed = _inline(fixed, lna.read_text(), "lna", _sym_pins(REPO / "design" / "tile" / "lna.sym"))
    parts = ["\n".join(fixed)]
    for cell, bsch in BLOCK_SCH.items():
        raw = netlist.xschem_netlist(root / bsch, lvs=True, out_dir=out / "blocks")
        parts.append(magic.klayout_lvs_netlist(raw, out / f"{cell}.spice").read_text())
    parts.append(cdl_text)
    dest = out / "tile_core.spice"
    tmp = dest.with_suffix(".tmp")
    tmp.write_text("\n".join(parts) + "\n")
    os.replace(tmp, dest)
    # the whole tile (tile.sch) with the IO cells as black boxes: build/tile/lvs/tile.spice (lvs_tile)
    tile_netlist(dest, sch.with_name("tile.sch"), out / "tile.spice")
    return dest


def run_lvs(core_gds: Path | None = None, netlist: Path | None = None, run_dir: Path | None = None) -> dict:
    t0 = time.time()
    net = netlist or lvs_netlist()
    r = kit_signoff.lvs(core_gds or BUILD / "tile_core.gds", CORE, net, run_dir=run_dir or BUILD / "lvs_run",
                        run_mode="deep")
    return {"outcome": r["outcome"], "match": r["match"], "report": r["report"], "netlist": str(net),
            "seconds": round(time.time() - t0, 1)}


# ------------------------------------------------------------------ LVS of the whole tile
# The kit deck cannot LVS its own IO cells (docs/pad-ring.md section 3, io_lvs.py), and it cannot keep a
# black-box subcircuit either: rule_decks/rfmos_model_mapping.lvs purges the netlist unconditionally
# (`target_netlist.purge`, whatever --purge says), and purge deletes every circuit without a device, so an
# empty IO subcircuit (reference) or a metal-only IO cell (layout) is removed with its pins before the
# comparison (measured: docs/pad-ring.md).  The whole tile is therefore compared with the IO cells as black
# boxes whose pins are named top-level ports, by the kit deck unchanged (deep mode):
#  layout     tile_merged.gds with every kit IO library cell (pads, corners, fillers and their sub-cells)
#             reduced to its interconnect -- Metal1..TopMetal2 and the vias between them, no FEOL, so no
#             device; the kit's own pin texts are dropped, and the top cell gets, where the kit cell has
#             its pin texts, texts with the tile.sch net of that pad instance's pin.
#             The pad instance of the layout is paired with the tile.sch instance by cell and the net of
#             its `pad` pin (= the pad's bond-pad label); supply pads (all alike) by cell.
#  reference  design/tile/tile.sch as subcircuit twnotch_tile without its IO instances, every net on an IO
#             pin a port, the tile_core instance replaced by tile_core's contents (tile_core.spice, the LNA
#             inlined: the deck extracts the spirals in the top circuit of the run).
# So the net that touches pin p of pad instance k must be the net tile.sch puts on it, for every pin that
# leads to a device; a net with no device on either side (the bond-pad side of IOPadIn/IOPadOut, iovdd,
# iovss, padres) is purged by the deck and not compared.
ABSTRACT_KEEP = {(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0),
                 (126, 0), (133, 0), (134, 0)}
PIN_TEXT = {(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)}
KIT_IO_SPI = io_survey.KIT / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
IO_SYM = REPO / "design" / "tile" / "io"
PAD_PIN = {A: "pad", IN: "pad", OUT: "pad", V: "vdd", G: "vss", IV: "iovdd", IG: "iovss"}
SUPPLY_CELLS = {V, G, IV, IG}


def kit_io_cells(ly: db.Layout) -> set:
    """Indexes of the cells of `ly` that come from the kit's IO library: the cells of sg13g2_io.gds
    called by the top cell outside tile_core (pads, corners, fillers and their sub-cells)."""
    kit = db.Layout()
    kit.read(str(padring.IO_GDS))
    names = {c.name for c in kit.each_cell()}
    top, core = ly.cell(TOP), ly.cell(CORE)
    in_core = {core.cell_index(), *core.called_cells()}
    clash = {ly.cell(ci).name for ci in in_core if ly.cell(ci).name in names}
    if clash:
        raise RuntimeError(f"cells of tile_core share names with the kit IO library: {sorted(clash)[:5]}")
    out = {ci for ci in top.called_cells() if ly.cell(ci).name in names and ci not in in_core}
    if not out:
        raise RuntimeError("no kit IO cell found in the tile")
    return out


def kit_io_pins() -> dict:
    """Cell -> pin list, from the .subckt lines of the kit's sg13g2_io.spi."""
    return {m.group(1): m.group(2).split()
            for m in re.finditer(r"^\.subckt\s+(\S+)[ \t]*([^\n]*)$", KIT_IO_SPI.read_text(), re.M | re.I)}


def _net_count(toks: list) -> int:
    """Number of net tokens of a SPICE element line (X: every positional token but the last)."""
    k = toks[0][0].upper()
    if k == "X":
        return len([t for t in toks[1:] if "=" not in t]) - 1
    return {"M": 4, "R": 3, "C": 2, "L": 3, "D": 2, "Q": 4}[k]


def _subckts(lines: list) -> dict:
    """name -> (ports, body lines) of every .subckt in joined SPICE lines."""
    subs, cur = {}, None
    for ln in lines:
        t = ln.split()
        if not t or ln.startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = ([x for x in t[2:] if "=" not in x], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(ln)
    return subs


def tile_sch_pads(tile_sch: Path, out_dir: Path) -> tuple:
    """tile.sch netlisted (xschem, LVS form): (ports, IO instances [(name, cell, {pin: net})], other lines).
    An IO instance whose symbol (design/tile/io/<cell>.sym) lists other pins, or another order, than the
    kit's .subckt line is an error."""
    from twnotch import magic, netlist
    src = netlist.xschem_netlist(tile_sch, lvs=True, out_dir=out_dir)
    subs = _subckts(magic._join_continuations(src.read_text()))
    if len(subs) != 1:
        raise RuntimeError(f"{src}: expected one subcircuit, found {sorted(subs)}")
    (_, (ports, body)), = subs.items()
    kit = kit_io_pins()
    pads, rest = [], []
    for ln in body:
        t = ln.split()
        cell = t[-1]
        if t[0][0].upper() == "X" and cell in kit:
            sym = _sym_pins(IO_SYM / f"{cell}.sym")
            if sym != kit[cell] or len(t) - 2 != len(sym):
                raise RuntimeError(f"design/tile/io/{cell}.sym pins {sym} differ from the kit's {kit[cell]}")
            pads.append((t[0], cell, dict(zip(sym, t[1:-1]))))
        else:
            rest.append(ln)
    return ports, pads, rest


def tile_netlist(core_spice: Path, tile_sch: Path, dest: Path) -> Path:
    """Reference of the whole-tile LVS (see above): twnotch_tile = tile.sch without its IO instances,
    every net on an IO pin a port, tile_core's contents (core_spice, from lvs_netlist) in place of its
    instance; then the block subcircuits of core_spice."""
    from twnotch import magic
    ports, pads, rest = tile_sch_pads(tile_sch, dest.parent / "tile_sch")
    csubs = _subckts(magic._join_continuations(core_spice.read_text()))
    if CORE not in csubs:
        raise RuntimeError(f"{core_spice}: no .subckt {CORE}")
    cports, cbody = csubs.pop(CORE)
    top = []
    for ln in rest:
        t = ln.split()
        if t[0][0].upper() != "X" or t[-1] != CORE:
            raise RuntimeError(f"tile.sch: unexpected element {ln!r} (only tile_core and kit IO cells belong there)")
        nets = t[1:-1]
        if len(nets) != len(cports):
            raise RuntimeError(f"tile.sch: {t[0]} has {len(nets)} pins, tile_core {len(cports)}")
        m = dict(zip(cports, nets))
        for d in cbody:
            dt = d.split()
            n = _net_count(dt)
            top.append(" ".join([dt[0]] + [m.get(x, f"core/{x}") for x in dt[1:1 + n]] + dt[1 + n:]))
    io_nets = sorted({n for _, _, pins in pads for n in pins.values()} - set(ports))
    parts = ["* twnotch tile, whole-tile LVS reference (design/tile/layout/tile.py tile_netlist): tile.sch; the kit",
             "* IO cells are black boxes, their pins' nets are ports of the top circuit",
             f".subckt {TOP} {' '.join(list(ports) + io_nets)}", *top, f".ends {TOP}"]
    for name, (ps, body) in csubs.items():
        parts += [f".subckt {name} {' '.join(ps)}", *body, f".ends {name}"]
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_suffix(".tmp")
    tmp.write_text("\n".join(parts) + "\n")
    os.replace(tmp, dest)
    (dest.with_suffix(".pads.json")).write_text(json.dumps(pads, indent=1))
    return dest


def kit_pin_texts() -> dict:
    """Cell -> [(pin, (layer, datatype), x, y)] of the kit IO cells' own metal pin texts (cell coordinates)."""
    kit = db.Layout()
    kit.read(str(padring.IO_GDS))
    out = {}
    for c in kit.each_cell():
        lst = []
        for li in kit.layer_indexes():
            info = kit.get_info(li)
            if (info.layer, info.datatype) not in PIN_TEXT:
                continue
            for sh in c.shapes(li).each(db.Shapes.STexts):
                d = sh.text.trans.disp
                lst.append((sh.text_string, (info.layer, info.datatype), d.x * kit.dbu, d.y * kit.dbu))
        out[c.name] = lst
    return out


def io_abstract(merged: Path, dest: Path, pads: list) -> dict:
    """The layout of the whole-tile LVS (see above) from tile_merged.gds: the kit IO cells reduced to their
    metal and vias, their pins labelled in the top cell with the tile.sch nets of the pad instance they
    belong to (pads: tile_sch_pads()).  Returns the pairing and the label count."""
    ly = db.Layout()
    ly.read(str(merged))
    top = ly.cell(TOP)
    if top is None or ly.cell(CORE) is None:
        raise RuntimeError(f"{merged}: expected cells {TOP} and {CORE}")
    kitc = kit_io_cells(ly)
    texts = kit_pin_texts()
    kio = kit_io_pins()
    bond = [(sh.text_string, db.DPoint(sh.text.trans.disp.x * ly.dbu, sh.text.trans.disp.y * ly.dbu))
            for sh in top.shapes(ly.layer(*TXT["TM2"])).each(db.Shapes.STexts)]
    # the layout's pad instances, each with the label of its bond pad (cell (40, -39): padring.draw_ring)
    lpads = []
    for inst in top.each_inst():
        name = inst.cell.name
        if inst.cell_index not in kitc or name not in kio or name not in PAD_PIN:
            continue
        t = inst.dcplx_trans
        ti = t.inverted()
        lab = [s_ for s_, d in bond if (ti * d - db.DPoint(PAD_W / 2, -BOND_GAP - BOND / 2)).length() < 1.0]
        if len(lab) != 1:
            raise RuntimeError(f"{name} at {t.disp}: bond pad labels {lab}, expected one")
        lpads.append((name, lab[0], t))
    # pair them with tile.sch's instances
    free = list(pads)
    pairs, labels = [], 0
    for name, lab, t in sorted(lpads, key=lambda x: (x[0], x[1], x[2].disp.x, x[2].disp.y)):
        cand = [q for q in free if q[1] == name and q[2][PAD_PIN[name]] == lab]
        if not cand:
            raise RuntimeError(f"layout pad {lab} ({name} at {t.disp}) has no instance in tile.sch")
        q = cand[0]
        if name in SUPPLY_CELLS and any(c[2] != q[2] for c in cand):
            raise RuntimeError(f"tile.sch: the {name} instances are not all on the same nets")
        free.remove(q)
        pairs.append((q[0], name, lab, round(t.disp.x, 3), round(t.disp.y, 3)))
        for pin, ld, x, y in texts[name]:
            # the bond-pad pin is named by the bond pad's own label (padring.draw_ring), so the bond pad
            # and its bridge are part of the path that names the net; a text of no kit pin is left out
            if pin not in q[2] or pin == PAD_PIN[name]:
                continue
            pt = t * db.DPoint(x, y)
            top.shapes(ly.layer(ld[0], 25)).insert(db.DText(q[2][pin], db.DTrans(pt.x, pt.y)))
            labels += 1
    if free:
        raise RuntimeError(f"tile.sch pads with no pad in the layout: {[(q[0], q[1]) for q in free]}")
    # strip the kit cells to their interconnect (no FEOL, no texts of their own)
    for ci in kitc:
        c = ly.cell(ci)
        for li in ly.layer_indexes():
            info = ly.get_info(li)
            if (info.layer, info.datatype) not in ABSTRACT_KEEP:
                c.shapes(li).clear()
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(dest.name + ".tmp.gds")
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(tmp), opt)
    os.replace(tmp, dest)
    return {"pairs": pairs, "labels": labels}


def run_lvs_tile(merged: Path | None = None, netlist: Path | None = None, run_dir: Path | None = None,
                 tile_sch: Path | None = None) -> dict:
    """LVS of the whole tile (pad ring + tile_core) against tile.sch, the kit IO cells as black boxes
    (see above), by the kit deck (deep).  The outcome is read from the report."""
    t0 = time.time()
    merged = Path(merged or BUILD / "tile_merged.gds")
    if netlist is None:
        lvs_netlist()
        netlist = BUILD / "lvs" / "tile.spice"
    sch = Path(tile_sch or CORE_SCH.with_name("tile.sch"))
    rd = Path(run_dir or BUILD / "lvs_tile_run")
    _, pads, _ = tile_sch_pads(sch, rd.parent / (rd.name + "_sch"))
    gds = rd.parent / (rd.name + "_layout") / "tile_lvs.gds"
    ab = io_abstract(merged, gds, pads)
    r = kit_signoff.lvs(gds, TOP, netlist, run_dir=rd, run_mode="deep")
    # the top circuit's pins as the deck left them (extracted netlist): what was compared by name
    m = re.search(rf"^\.SUBCKT\s+{TOP}\s+(.*?)(?=^[^+])", r["extracted"], re.M | re.S)
    ports = sorted(m.group(1).replace("+", " ").split()) if m else []
    return {"outcome": r["outcome"], "match": r["match"], "report": r["report"], "netlist": str(netlist),
            "layout": str(gds), "pads_paired": len(ab["pairs"]), "pin_labels": ab["labels"],
            "layout_ports": ports, "seconds": round(time.time() - t0, 1)}


def picture(gds: Path | None = None, png: Path | None = None, size: int = 1000) -> Path:
    """docs/img/tile_layout.png: the built tile (tile_merged.gds) drawn by KLayout with the kit's layer
    properties (sg13g2.lyp), texts off."""
    import klayout.lay as lay
    gds = Path(gds or BUILD / "tile_merged.gds")
    png = Path(png or REPO / "docs" / "img" / "tile_layout.png")
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    v.load_layer_props(str(io_survey.KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    v.set_config("text-visible", "false")
    v.set_config("background-color", "#ffffff")
    v.set_config("grid-visible", "false")
    v.max_hier()
    v.zoom_fit()
    tmp = png.with_name(png.stem + ".tmp.png")
    v.save_image(str(tmp), size, size)
    os.replace(tmp, png)
    return png


STEP_INPUT = {"drc": "tile_merged.gds", "fill": "tile_merged.gds", "drcd": "tile_filled.gds", "lvs": "tile_core.gds",
              "lvs_tile": "tile_merged.gds"}
ALL_STEPS = ("build", "drc", "fill", "drcd", "lvs", "lvs_tile")


def _sha1(path: Path) -> str:
    import hashlib
    h = hashlib.sha1()
    with open(path, "rb") as f:
        for chunk in iter(lambda: f.read(1 << 20), b""):
            h.update(chunk)
    return h.hexdigest()


def _step_ok(step: str, r: dict) -> bool:
    if "error" in r:
        return False
    if step == "build":
        return not r["route_failed"] and all(v > 0 for v in r["pad_links"].values()) and not r["pinout_vs_doc"]
    if step == "drc":
        return r["clean"]
    if step == "drcd":
        return r["clean"] and not r["density"]
    if step in ("lvs", "lvs_tile"):
        return r["match"]
    return "filled_gds" in r


def signoff(steps, rebuild_blocks: bool = False, as_json: bool = False, mode: str = BLOCKS_REF) -> int:
    """Run the steps, each writing build/tile/signoff_<step>.json (atomically) with the SHA-1 of the
    GDS it ran on; then build/tile/signoff.json from the records that belong to the current build
    (a step run on an older GDS counts as not run).  0 only if every step has passed on this build."""
    from twnotch.results import write_atomic
    steps = [s_ for s_ in steps if s_]
    bad = set(steps) - set(ALL_STEPS)
    if bad:
        raise ValueError(f"unknown steps {sorted(bad)}; known: {ALL_STEPS}")
    for step in ALL_STEPS:
        if step not in steps:
            continue
        t0 = time.time()
        try:
            if step == "build":
                info = build(rebuild_blocks, mode=mode)
                write_atomic(BUILD / "tile.json", json.dumps(info, indent=2, default=str))
                r = {k: info[k] for k in ("placement", "route_failed", "open_pins", "block_source")}
                r.update({"pads": len(info["pads"]), "pad_links": pad_links(BUILD / "tile.gds"),
                          "pinout_vs_doc": compare_pads(pads_in_gds(BUILD / "tile.gds"), pads_in_doc()),
                          "sha1": {f: _sha1(BUILD / f) for f in ("tile_merged.gds", "tile_core.gds")}})
            else:
                inp = BUILD / STEP_INPUT[step]
                if not inp.is_file():
                    raise FileNotFoundError(f"{inp} missing (run the steps before {step})")
                sha = _sha1(inp)          # of the file this step reads, taken before it runs
                r = {"drc": lambda: run_drc(BUILD / "tile_merged.gds", "drc_run", False),
                     "fill": fill,
                     "drcd": lambda: run_drc(BUILD / "tile_filled.gds", "drcd_run", True),
                     "lvs": run_lvs,
                     "lvs_tile": run_lvs_tile}[step]()
                if _sha1(inp) != sha:
                    raise RuntimeError(f"{inp} changed while {step} ran (a concurrent build?); run it again")
                r["input"], r["input_sha1"] = inp.name, sha
                if step == "fill":
                    r["output_sha1"] = _sha1(BUILD / "tile_filled.gds")
        except Exception as e:  # the record says what failed; the exit status fails
            r = {"error": f"{type(e).__name__}: {e}"}
        r["seconds"] = round(time.time() - t0, 1)
        r["pass"] = _step_ok(step, r)
        write_atomic(BUILD / f"signoff_{step}.json", json.dumps(r, indent=2, default=str))
    # summary over the current build
    res, ok = {}, True
    recs = {st: json.loads((BUILD / f"signoff_{st}.json").read_text())
            for st in ALL_STEPS if (BUILD / f"signoff_{st}.json").is_file()}
    cur = recs.get("build", {}).get("sha1", {})
    fill_sha = recs.get("fill", {}).get("output_sha1")
    for st in ALL_STEPS:
        r = recs.get(st)
        if r is None:
            res[st] = {"status": "not run"}
            ok = False
            continue
        if st != "build":
            want = fill_sha if st == "drcd" else cur.get(STEP_INPUT[st])
            if st == "drcd" and recs.get("fill", {}).get("input_sha1") != cur.get("tile_merged.gds"):
                want = None
            if r.get("input_sha1") is None or r.get("input_sha1") != want:
                res[st] = {"status": "stale (run on another build)"}
                ok = False
                continue
        res[st] = r
        ok &= bool(r.get("pass"))
    res["pass"] = bool(ok)
    write_atomic(BUILD / "signoff.json", json.dumps(res, indent=2, default=str))
    if as_json:
        print(json.dumps(res, indent=2, default=str))
    else:
        for st in ALL_STEPS:
            r = res[st]
            if "status" in r:
                print(f"{st}: {r['status']}")
            elif "error" in r:
                print(f"{st}: FAILED: {r['error']}")
            elif st == "build":
                print(f"build: {r['pads']} pads, placement {r['placement']}, unrouted {r['route_failed'] or 'none'}, "
                      f"open pins {r['open_pins']}, pads not reached "
                      f"{[k for k, v in r['pad_links'].items() if v <= 0]}, pin-out vs docs/measurement-plan.md: "
                      f"{r['pinout_vs_doc'] or 'agrees'} (blocks: {r['block_source']})")
            elif st in ("drc", "drcd"):
                print(f"{st}: {r['violations']} violations {r['non_density']}; density rules hit: "
                      f"{r['density'] or 'none'} ({r['seconds']} s)")
            elif st == "lvs":
                print(f"lvs tile_core: {r['outcome']} ({r['seconds']} s)")
            elif st == "lvs_tile":
                print(f"lvs whole tile (IO cells black boxes): {r['outcome']} ({r['seconds']} s)")
            else:
                print(f"fill: {r['filled_gds']} ({r['seconds']} s)")
        print("tile sign-off:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--steps", default=",".join(ALL_STEPS))
    ap.add_argument("--rebuild-blocks", action="store_true")
    ap.add_argument("--json", action="store_true")
    ap.add_argument("--blocks-from", default=BLOCKS_REF, help="tree, or a git revision (default: BLOCKS_REF)")
    a = ap.parse_args(argv)
    return signoff(a.steps.split(","), a.rebuild_blocks, a.json, a.blocks_from)


if __name__ == "__main__":
    raise SystemExit(main())
