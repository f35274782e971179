"""Why the kit's IO cells are not in the tile LVS (issue 10): each reason re-measured by the kit's LVS deck.

    python design/tile/layout/io_lvs.py [--cells sg13g2_IOPadAnalog,sg13g2_IOPadIn]

For each signal IO cell the tile uses, a wrapper top ``iotop`` holding one instance of the kit cell
(geometry from $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/gds, read at run time, nothing copied) is
compared by the kit's KLayout LVS (twnotch.signoff.lvs, flat) against three reference netlists:

  kit_spi     the kit's own sg13g2_io.spi (wrapper subcircuit + the file's text).  Finding: the deck's
              reader returns an empty reference netlist (no circuit in the .lvsdb's reference), so
              nothing is compared.  (The kit's .cdl does not even load: "Can't find a value for a R, C
              or L device" on its `R... 5.239K $SUB=sub! $[res_rppd]` lines.)
  flat        sg13g2_io.spi flattened into the deck's element form (M/D/R lines, `um` -> `u`), so the
              deck reads it.  Finding: no match, and the extracted layout has the pad and the core side of the
              secondary protection resistor (IOPadAnalog pin padres, IOPadIn's level shifter input) on one net: the 2 x 1 um rppd of
              sg13g2_SecondaryProtection is drawn with GatPoly/pSD/SalBlock/ExtBlock but without the
              PolyRes marker (128/0) that the deck's rppd derivation needs (res_derivations.lvs:
              polyres_mk = polyres_drw & extblock_drw ...), so its poly is a plain wire.  Also the
              cells' guard rings are extracted as ptap1/ntap1 tap devices, which the kit's SPICE
              (empty guard-ring subcircuits) does not have.
  flat_marked the same, on a scratch copy of the cell with PolyRes drawn on ExtBlock & SalBlock of
              the resistor (diagnosis only, never in the tile): the deck then extracts the resistor
              between pad and padres; the tap devices remain unmatched.

Writes build/tile/io_lvs/io_lvs.json (atomically).  What the tile checks instead: tile.pad_links (the
core's Metal3 reaches every IO core pin), the full-deck DRC of the whole tile, and the LVS of tile_core.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(REPO / "src"))
import klayout.db as db  # noqa: E402
from io_survey import IO_GDS, KIT  # noqa: E402

KIT_SPI = KIT / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
OUT = REPO / "build" / "tile" / "io_lvs"
CELLS = ["sg13g2_IOPadAnalog", "sg13g2_IOPadIn"]
DEV = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "sg13_lv_nmos": "M", "sg13_lv_pmos": "M",
       "dantenna": "D", "dpantenna": "D", "rppd": "R"}
SECOND = "sg13g2_SecondaryProtection"


def kit_subckts(text: str) -> dict:
    subs = {}
    for m in re.finditer(r"^\.subckt (\S+)([^\n]*)\n(.*?)^\.ends", text, re.M | re.S):
        body = [ln.split() for ln in m.group(3).splitlines() if ln.strip() and not ln.startswith("*")]
        subs[m.group(1)] = (m.group(2).split(), body)
    return subs


def flat_netlist(cell: str, sub: str = "iovss") -> str:
    """The kit cell's SPICE flattened into the deck's element form, as subcircuit iotop."""
    subs = kit_subckts(KIT_SPI.read_text())
    if cell not in subs:
        raise KeyError(f"{cell} not in {KIT_SPI}")
    out = []

    def um(p):
        return re.sub(r"([0-9.])um$", r"\1u", p)

    def walk(name, nets, prefix):
        for t in subs[name][1]:
            pos = [x for x in t[1:] if "=" not in x]
            par = [um(x) for x in t[1:] if "=" in x]
            model, tn = pos[-1], pos[:-1]

            def m(n):
                return nets.get(n, n if n.endswith("!") else prefix + n)
            tag = prefix.replace("/", "_") + t[0][1:]
            if model in DEV:
                k = DEV[model]
                if k == "R":
                    out.append(f"R{tag} {m(tn[0])} {m(tn[1])} {sub} rppd {' '.join(par)} m=1")
                else:
                    out.append(f"{k}{tag} {' '.join(m(n) for n in tn)} {model} {' '.join(par)}")
            elif model in subs:
                walk(model, {p: m(n) for p, n in zip(subs[model][0], tn)}, prefix + t[0][1:] + "/")
            else:
                raise ValueError(f"{name}: unknown model {model}")
    ports = subs[cell][0]
    walk(cell, {p: p for p in ports}, "")
    return f".subckt iotop {' '.join(ports)}\n" + "\n".join(out) + "\n.ends iotop\n"


def wrapper_gds(cell: str, dest: Path, mark: bool) -> Path:
    ly = db.Layout()
    ly.read(str(IO_GDS))
    c = ly.cell(cell)
    if c is None:
        raise KeyError(f"{cell} not in {IO_GDS}")
    if mark:
        sp = ly.cell(SECOND)
        res = (db.Region(sp.begin_shapes_rec(ly.layer(111, 0))) & db.Region(sp.begin_shapes_rec(ly.layer(28, 0))))
        if res.is_empty():
            raise RuntimeError(f"{SECOND}: no ExtBlock & SalBlock area to mark")
        sp.shapes(ly.layer(128, 0)).insert(res)
    top = ly.create_cell("iotop")
    top.insert(db.CellInstArray(c.cell_index(), db.Trans()))
    o = db.SaveLayoutOptions()
    o.add_cell(top.cell_index())
    ly.write(str(dest), o)
    return dest


def polyres_in_secondary() -> dict:
    """Layers of the secondary protection resistor in the kit GDS (um^2)."""
    ly = db.Layout()
    ly.read(str(IO_GDS))
    sp = ly.cell(SECOND)
    area = {}
    for name, (l, d) in {"GatPoly": (5, 0), "pSD": (14, 0), "SalBlock": (28, 0), "ExtBlock": (111, 0),
                         "PolyRes": (128, 0)}.items():
        r = db.Region(sp.begin_shapes_rec(ly.layer(l, d)))
        area[name] = round(r.area() * ly.dbu ** 2, 3)
    return area


def _reference_circuits(lvsdb: str) -> int:
    l = db.LayoutVsSchematic()
    l.read(lvsdb)
    ref = l.reference
    return 0 if ref is None else sum(1 for _ in ref.each_circuit())


def run(cells, out: Path = OUT, tags=("kit_spi", "flat", "flat_marked")) -> dict:
    from twnotch import signoff
    from twnotch.results import write_atomic
    out.mkdir(parents=True, exist_ok=True)
    res = {"secondary_protection_layers_um2": polyres_in_secondary(), "cells": {}}
    for cell in cells:
        od = out / cell
        od.mkdir(parents=True, exist_ok=True)
        plain = wrapper_gds(cell, od / "iotop.gds", mark=False)
        marked = wrapper_gds(cell, od / "iotop_marked.gds", mark=True)
        kit = od / "kit_spi.spice"
        ports = kit_subckts(KIT_SPI.read_text())[cell][0]
        kit.write_text(KIT_SPI.read_text() + f"\n.subckt iotop {' '.join(ports)}\nX1 {' '.join(ports)} {cell}\n"
                       f".ends iotop\n")
        flat = od / "flat.spice"
        flat.write_text(flat_netlist(cell))
        r = {}
        for tag, gds, net in (("kit_spi", plain, kit), ("flat", plain, flat), ("flat_marked", marked, flat)):
            if tag not in tags:
                continue
            t0 = time.time()
            x = signoff.lvs(gds, "iotop", net, run_dir=od / tag)
            ext = x["extracted"]
            pins = re.search(r"^\.SUBCKT iotop (.*?)(?=^[A-Z$])", ext, re.M | re.S)
            pin_nets = pins.group(1).replace("+", " ").split() if pins else []
            r[tag] = {"outcome": x["outcome"], "match": x["match"],
                      "reference_circuits": _reference_circuits(x["report"]),
                      # the pad on one net with the resistor's core side (label core, or pin padres)
                      "pad_shorted_to_core_side": any("pad" in q and q & {"core", "padres"}
                                                      for q in (set(p.split("|")) for p in pin_nets)),
                      "tap_devices": len(re.findall(r"^R\S*\s.*\b[pn]tap1\b", ext, re.M)),
                      "seconds": round(time.time() - t0, 1)}
        res["cells"][cell] = r
    write_atomic(out / "io_lvs.json", json.dumps(res, indent=2))
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cells", default=",".join(CELLS))
    a = ap.parse_args(argv)
    r = run([c for c in a.cells.split(",") if c])
    print("sg13g2_SecondaryProtection resistor layers (um^2):", r["secondary_protection_layers_um2"])
    for cell, v in r["cells"].items():
        for tag, x in v.items():
            print(f"{cell} {tag}: {x['outcome']} reference circuits {x['reference_circuits']}, pad shorted to the resistor's "
                  f"core side {x['pad_shorted_to_core_side']}, tap devices {x['tap_devices']} ({x['seconds']} s)")
    print(f"-> {OUT / 'io_lvs.json'}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
