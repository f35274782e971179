"""RF pad + route capacitance of the tile (issue 10), extracted by Magic from the built tile.

    python design/tile/layout/padcap.py [--gds build/tile/tile_merged.gds] [--out build/tile/padcap]

For each RF net (rf_in_c, rf_out_c) a window of the merged tile (kit IO cells and bond pad filled
in) is clipped out and flattened with KLayout: from the LNA cell's east edge to the seal margin, in
y from the LNA pin's escape row to the pad cell's extent.  All texts are removed (the IO cells'
own labels would let ext2spice merge nets by name) and one label PADNET is put on the bond pad
(TopMetal2).  Magic (the kit's extraction rules, `extract do capacitance` as twnotch.magic uses it
for the blocks: area and fringe caps of each node to substrate, shielded by lower layers; no
net-to-net coupling, which this Magic build overstates -- here `extract do coupling` gave 127 pF
on the pad net; device junction caps are left to the device models, as the kit's tech file says)
extracts the window and the capacitance of PADNET is summed (the bench puts it to ground).

Three windows per net separate the parts:
  pad     bond pad + 4 um bridge to the IO cell     (x from the cell's pad edge outward)
  cell    + the sg13g2_IOPadAnalog cell's pad-net metal (x from the cell's core edge outward)
  all     + the route in the core (Metal5 escape, via stacks, 10 um TopMetal2 line, Metal3/4 under
          the VSS ring) from the LNA pin
The kit's IOPadAnalog SPICE has the ESD devices (their junction caps in the device models) but no
metal: `cell` + `pad` + route is what the LNA bench adds (benches/lna.py BOARD cpadi/cpado).
Writes <out>/padcap.json atomically; a missing net, label or Magic failure is an error.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPO / "src"))
import klayout.db as db  # noqa: E402

LABEL = "PADNET"


def windows(info: dict, lna_right: float, size: float, o: float, pad_h: float, seal: float) -> dict:
    """The three clip windows (um) of each east-side RF net."""
    out = {}
    for net, r in info["rf"].items():
        pad = next(p for p in info["pads"] if p["pin"] == r["pad"])
        if pad["side"] != "east":
            raise RuntimeError(f"{net}: pad {pad['pin']} on the {pad['side']} side; windows assume east")
        py = pad["bondpad_centre_um"][1]
        yr = r["escape_row_y"]
        y0, y1 = min(py - 45.0, yr - 10.0), max(py + 45.0, yr + 10.0)
        xe = size - seal
        out[net] = {"centre": pad["bondpad_centre_um"],
                    "pad": (size - o, py - 45.0, xe, py + 45.0),
                    "cell": (size - o - pad_h, py - 45.0, xe, py + 45.0),
                    "all": (lna_right + 0.05, y0, xe, y1)}
    return out


def clip(gds: Path, box: tuple, centre, dest: Path, name: str) -> Path:
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    ci = ly.clip(top.cell_index(), db.DBox(*box).to_itype(ly.dbu))
    c = ly.cell(ci)
    c.flatten(-1, True)
    c.name = name
    for li in ly.layer_indexes():
        for s in list(c.each_shape(li)):
            if s.is_text():
                s.delete()
    c.shapes(ly.layer(134, 25)).insert(db.DText(LABEL, db.DTrans(*centre)))   # TopMetal2 label
    o = db.SaveLayoutOptions()
    o.add_cell(ci)
    ly.write(str(dest), o)
    return dest


def net_cap(spice: str, label: str = LABEL) -> dict:
    """Sum of the C elements between `label` and any other node (F), and the parts by node."""
    parts = {}
    for ln in spice.splitlines():
        t = ln.split()
        if not t or not t[0].upper().startswith("C") or len(t) < 4:
            continue
        a, b = t[1], t[2]
        if (a == label) == (b == label):
            continue
        v = t[3]
        m = re.fullmatch(r"([0-9.eE+-]+)([fpna]?)", v)
        if not m:
            raise ValueError(f"cannot read capacitance '{v}' in: {ln}")
        val = float(m.group(1)) * {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}[m.group(2)]
        other = b if a == label else a
        parts[other] = parts.get(other, 0.0) + val
    if not parts:
        raise RuntimeError(f"no capacitance on {label} in the extracted netlist")
    return parts


def extract(gds: Path, od: Path, name: str) -> dict:
    from twnotch import magic
    body = [f"gds read {magic._tcl_str(gds)}", f"load {name}", "select top cell",
            "extract no all", "extract do capacitance", "extract all",
            "ext2spice cthresh 0", "ext2spice format ngspice", f"ext2spice -o {magic._tcl_str(od / (name + '.spice'))}"]
    (od / f"{name}.spice").unlink(missing_ok=True)
    magic.run_magic("\n".join(body), od, f"extract_{name}", timeout=900)
    sp = od / f"{name}.spice"
    if not sp.is_file():
        raise RuntimeError(f"Magic wrote no netlist for {name}; see {od / f'extract_{name}.log'}")
    parts = net_cap(sp.read_text())
    return {"total_F": sum(parts.values()), "by_node_F": parts}


def run(gds: Path, out: Path, info: dict | None = None, parts=("pad", "cell", "all"), write: bool = True) -> dict:
    """Extract the windows `parts` of each RF net from `gds` (info: the tile build's record, default
    tile.json beside the GDS).  parts=("all",) gives the totals only (the test's cheap form)."""
    import time
    import tile as T
    from twnotch.results import write_atomic
    t0 = time.time()
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} missing: build the tile first (twnotch tile --steps build)")
    info = info if info is not None else json.loads((gds.parent / "tile.json").read_text())
    lna_right = info["placement"]["lna"][2]
    out.mkdir(parents=True, exist_ok=True)
    res = {"gds": str(gds), "nets": {}}
    for net, w in windows(info, lna_right, T.SIZE, T.O, T.PAD_H, T.SEAL).items():
        r = {}
        for part in parts:
            name = f"pc_{net}_{part}"
            g = clip(gds, w[part], w["centre"], out / f"{name}.gds", name)
            r[part] = extract(g, out, name)
            r[part]["window_um"] = w[part]
        tot = {p: r[p]["total_F"] for p in r}
        v = {"windows": r, "total_fF": round(tot["all"] * 1e15, 2)}
        if set(parts) >= {"pad", "cell", "all"}:
            if not (0 < tot["pad"] < tot["cell"] < tot["all"]):
                raise RuntimeError(f"{net}: window capacitances not increasing: {tot}")
            v.update(bondpad_bridge_fF=round(tot["pad"] * 1e15, 2),
                     io_cell_metal_fF=round((tot["cell"] - tot["pad"]) * 1e15, 2),
                     route_fF=round((tot["all"] - tot["cell"]) * 1e15, 2))
        res["nets"][net] = v
    res["seconds"] = round(time.time() - t0, 1)
    if write:
        write_atomic(out / "padcap.json", json.dumps(res, indent=2))
    return res


BENCH_KEY = {"rf_in_c": "cpadi", "rf_out_c": "cpado"}


def compare_board(board: dict, res: dict, tol: float = 0.05) -> list:
    """Differences between the LNA bench's pad capacitances (benches/lna.py BOARD) and the extraction,
    beyond the relative tolerance `tol`; [] if they agree."""
    probs = []
    for net, key in BENCH_KEY.items():
        if net not in res["nets"]:
            probs.append(f"{net}: not extracted")
            continue
        ext = res["nets"][net]["total_fF"] * 1e-15
        val = board.get(key)
        if val is None or not ext > 0 or abs(val - ext) > tol * ext:
            probs.append(f"{key} = {val} F in the bench, extracted {ext:.4g} F ({net})")
    return probs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", default=str(REPO / "build" / "tile" / "tile_merged.gds"))
    ap.add_argument("--out", default=str(REPO / "build" / "tile" / "padcap"))
    a = ap.parse_args(argv)
    gds = Path(a.gds)
    r = run(gds.resolve(), Path(a.out).resolve())
    from twnotch.benches import lna
    probs = compare_board(lna.BOARD, r)
    for net, v in r["nets"].items():
        print(f"{net}: bond pad + bridge {v['bondpad_bridge_fF']} fF, IO cell metal {v['io_cell_metal_fF']} fF, "
              f"route {v['route_fF']} fF, total {v['total_fF']} fF")
    print(f"({r['seconds']} s) -> {Path(a.out) / 'padcap.json'}")
    print("LNA bench (benches/lna.py BOARD):", "agrees within 5 %" if not probs else "; ".join(probs))
    return 1 if probs else 0


if __name__ == "__main__":
    raise SystemExit(main())
