"""LNA core layout (issue 8): the pieces of the Magic flow that are special to it.

The block "lna" (twnotch.magic.BLOCKS) builds, in one Magic run of design/lna/layout/lna.tcl:
  sca      the coarse segment of the switchable capacitor array (design/sca/sca.sch, 4 bits)
  sca_fine the fine segment (design/sca/sca_fine.sch, 5 bits); both at their symbols' defaults
  idac     the tail current DAC (design/idac/idac.sch)
  lna_core the LNA core (design/lna/lna_core.sch) with the places and TopMetal1 stubs of its spirals
  lna      the whole, connected as the benches connect it (design/lna/tb/lna_board.spice): lna_core,
           both SCA segments on the dummy tank ntankd (fine bits b0..b4, coarse bits bd0..bd3) and
           the DAC (bits d0..d5, output iref: the replica loop's reference input, outside this cell)
Magic can neither draw nor extract the spirals, so:
  * the LVS reference of lna_core turns each spiral subcircuit (X... sp_*) into the kit's `inductor`
    device with the geometry of twnotch.inductor.design.DESIGN_SPIRALS (same form as
    twnotch.inductor.layout.lvs_netlist);
  * the layout script gets each spiral's footprint and pin positions (tcl_vars) and leaves a
    TopMetal1 stub on every pin; after Magic wrote the GDS, the real spiral cells (drawn by
    twnotch.inductor.layout with their broken guard rings) are placed into lna_core at the
    positions the script recorded (merge_spirals);
  * the extracted lna_core (extracted_core) gets each spiral back as its model subcircuit
    (the schematic's model name, defined by the bench's spiral library) on the nets of its pins.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

from . import env

DESIGN = env.REPO / "design"
SCA_SCH = DESIGN / "sca" / "sca.sch"
SCA_FINE_SCH = DESIGN / "sca" / "sca_fine.sch"
IDAC_SCH = DESIGN / "idac" / "idac.sch"
CORE_SCH = DESIGN / "lna" / "lna_core.sch"
# nets of the whole (cell lna) that are not its ports: the tank nodes (ntankd: core - SCA segments;
# ntank: the notch tank, no array on it)
INTERNAL = ("ntank", "ntankd")
SPIRAL_X = re.compile(r"^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sp_\w+)\s*$", re.M | re.I)
RING_EXTRA = 0.3          # pSD beyond the Activ ring (twnotch.inductor.layout.PSD_ENC)
# fault switches for the planted-fault tests (tests/test_lna_layout.py); set by magic.build(fault=)
FAULTS = ("notch_open", "spacing", "no_ring")


def spirals_by_model() -> dict:
    from .inductor.design import DESIGN_SPIRALS, SCH_MODELS
    return {SCH_MODELS[role]: (role, sp) for role, sp in DESIGN_SPIRALS.items()}


def _sym_defaults(sym: Path) -> dict:
    t = re.search(r'template="([^"]*)"', sym.read_text())
    return dict(kv.split("=", 1) for kv in (t.group(1).split() if t else []) if "=" in kv and not kv.startswith("name="))


def _si(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", v.strip())
    if not m:
        raise ValueError(f"cannot read value {v!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    return float(m[1]) * scale[m[2].lower()]


def _subst_params(text: str, params: dict) -> str:
    """`{expr}` values (the SCA's wc, wsw) evaluated at the symbol's defaults."""
    vals = {k: _si(v) for k, v in params.items()}

    def ev(m):
        return f"{eval(m.group(1), {'__builtins__': {}}, vals):.6g}"
    return re.sub(r"\{([^{}]+)\}", ev, text)


def _inductor_lines(text: str) -> str:
    """X<name> p1 p2 sub sp_* -> L<name> p1 p2 sub inductor w= s= d= nr_r= m=1 (kit LVS device)."""
    sps = spirals_by_model()

    def rep(m):
        name, p1, p2, sub, model = m.groups()
        if model not in sps:
            raise ValueError(f"spiral model {model} of X{name} is not in DESIGN_SPIRALS/SCH_MODELS")
        sp = sps[model][1]
        return (f"L{name} {p1} {p2} {sub} inductor w={sp.width_um}e-6 s={sp.spacing_um}e-6 "
                f"d={sp.inner_um}e-6 nr_r={sp.n} m=1")
    return SPIRAL_X.sub(rep, text)


def lvs_netlists(b, od: Path) -> dict:
    """KLayout-ready LVS netlists of the cells of block lna (see module doc)."""
    from . import magic, netlist
    lv = od / "lvs"
    lv.mkdir(parents=True, exist_ok=True)
    res = {}
    # SCA segments: parameters at the symbols' defaults
    for cell, sch in (("sca", SCA_SCH), ("sca_fine", SCA_FINE_SCH)):
        src = netlist.xschem_netlist(sch, lvs=True)
        raw = lv / f"{cell}_raw.spice"
        raw.write_text(_subst_params(src.read_text().replace("\n+", " "), _sym_defaults(sch.with_suffix(".sym"))))
        res[cell] = magic.klayout_lvs_netlist(raw, lv / f"{cell}.spice")
    res["idac"] = magic.klayout_lvs_netlist(netlist.xschem_netlist(IDAC_SCH, lvs=True), lv / "idac.spice")
    src = netlist.xschem_netlist(CORE_SCH, lvs=True)
    raw = lv / "lna_core_raw.spice"
    raw.write_text(_inductor_lines(src.read_text().replace("\n+", " ")))
    res["lna_core"] = magic.klayout_lvs_netlist(raw, lv / "lna_core.spice")
    # the whole: wrapper + the three flattened cells, flattened once more
    conn = whole_connections(res)
    top = []
    for c in conn.values():
        top += [n for n in c.values() if n not in top and n not in INTERNAL]
    wrap = [f".subckt lna {' '.join(top)}"]
    for inst, (cell, c) in zip(("Xcore", "Xscaf", "Xscad", "Xdac"),
                               (("lna_core", conn["core"]), ("sca_fine", conn["scaf"]), ("sca", conn["scad"]),
                                ("idac", conn["dac"]))):
        wrap.append(f"{inst} " + " ".join(c[p] for p in magic.subckt_ports(res[cell], cell)) + f" {cell}")
    wrap.append(".ends")
    raw = lv / "lna_raw.spice"
    raw.write_text("\n".join(wrap) + "\n" + "".join(res[c].read_text() for c in ("lna_core", "sca", "sca_fine", "idac")))
    res["lna"] = magic.klayout_lvs_netlist(raw, lv / "lna.spice")
    return {c: res[c] for c, _ in b.cells}


def whole_connections(nets: dict) -> dict:
    """Port -> net of each cell instance in the whole (lna), as design/lna/tb/lna_board.spice connects
    them: the core's ports by name; both SCA segments on the dummy tank ntankd, the fine one (sca_fine)
    with bits b0..b4, the coarse one (sca) with bits bd0..bd3; the DAC's bits d*, its output a port
    iref of the whole (the replica loop's reference input, outside this cell)."""
    from . import magic
    core = {p: p for p in magic.subckt_ports(nets["lna_core"], "lna_core")}
    fine = {p: {"vss": "gnd", "tank": "ntankd"}.get(p, p) for p in magic.subckt_ports(nets["sca_fine"], "sca_fine")}
    sca_d = {p: {"vss": "gnd", "tank": "ntankd"}.get(p, "bd" + p[1:] if re.fullmatch(r"b\d", p) else p)
             for p in magic.subckt_ports(nets["sca"], "sca")}
    dac = {p: {"vss": "gnd", "iout": "iref"}.get(p, p) for p in magic.subckt_ports(nets["idac"], "idac")}
    return {"core": core, "scaf": fine, "scad": sca_d, "dac": dac}


def tcl_vars(b, od: Path, fault: str = "") -> list:
    """Spiral footprints for the layout script: ::TW_SPIRAL(<L device>) = {half ypin xa xu w ext}
    in the spiral cell's own frame (centre of the winding at 0,0; pins at y = ypin)."""
    from . import netlist
    text = netlist.xschem_netlist(CORE_SCH, lvs=True).read_text()
    sps = spirals_by_model()
    lines = []
    for m in SPIRAL_X.finditer(text):
        name, model = m.group(1), m.group(5)
        sp = sps[model][1]
        ext = sp.guard_clearance_um + sp.guard_width_um + RING_EXTRA
        lines.append(f"set ::TW_SPIRAL(L{name}) {{{sp.outer_um / 2:.3f} {sp.y_pin_um:.3f} "
                     f"{sp.x_outer_pin_um:.3f} {sp.x_under_um:.3f} {sp.width_um:.3f} {ext:.3f}}}")
    lv = od / "lvs"
    conn = whole_connections({c: lv / f"{c}.spice" for c in ("lna_core", "sca", "sca_fine", "idac")})
    # a net on one instance only that is not a port of the whole (ntank: the notch tank) is not wired
    count = {}
    for c in conn.values():
        for n in set(c.values()):
            count[n] = count.get(n, 0) + 1
    for inst, key in (("Xcore", "core"), ("Xscaf", "scaf"), ("Xscad", "scad"), ("Xdac", "dac")):
        lines.append(f"set ::TW_CONN({inst}) {{" + " ".join(f"{{{p} {n}}}" for p, n in conn[key].items()
                                                           if not (n in INTERNAL and count[n] < 2)) + "}")
    lines.append(f"set ::TW_FAULT {{{fault}}}")
    return lines


def merge_spirals(gds: Path, od: Path, fault: str = "") -> int:
    """Place the real spiral cells into lna_core (wherever lna_core is in this GDS) at the
    places the layout script wrote to <od>/lna_core_spirals.txt (device x y [m|r]: mirrored about
    the x axis (pins above the winding, the default) or as drawn (r, pins below))."""
    import klayout.db as kdb
    from .inductor.layout import draw
    place = od / "lna_core_spirals.txt"
    if not place.is_file():
        raise FileNotFoundError(f"{place} missing: the layout script records the spiral places there")
    ly = kdb.Layout()
    ly.read(str(gds))
    core = ly.cell("lna_core")
    if core is None:
        return 0
    sps = spirals_by_model()
    from . import netlist
    netlist_text = netlist.xschem_netlist(CORE_SCH, lvs=True).read_text()
    model_of = {"L" + m.group(1): m.group(5) for m in SPIRAL_X.finditer(netlist_text)}
    n = 0
    for ln in place.read_text().splitlines():
        t = ln.split()
        if len(t) not in (3, 4):
            continue
        dev, x, y = t[0], float(t[1]), float(t[2])
        raw = len(t) == 4 and t[3] == "r"        # as drawn (pins below), else mirrored (pins above)
        role, sp = sps[model_of[dev]]
        cname = f"spiral_{dev[1:].lower()}"
        cell = ly.cell(cname)
        if cell is None:
            tmp = kdb.Layout()
            tmp.dbu = ly.dbu
            ring = not (fault == "no_ring" and dev == "LLn")
            draw(sp, tmp, cname, guard_ring=ring)
            cell = ly.create_cell(cname)
            cell.copy_tree(tmp.cell(cname))
            # keep the texts the kit's inductor extraction reads (LA/LB on IND.text, 'inductor2'),
            # drop the TopMetal1/Metal1 pin names (they would name the core's nets)
            for lay in ((126, 25), (8, 25)):
                li = ly.find_layer(*lay)
                if li is not None:
                    cell.shapes(li).clear()
        core.insert(kdb.DCellInstArray(cell.cell_index(),
                                        kdb.DTrans(kdb.DTrans.R0 if raw else kdb.DTrans.M0, kdb.DVector(x, y))))
        n += 1
    ly.write(str(gds))
    return n


def _spiral_places(od: Path) -> dict:
    """device -> (x, y, flipped) from <od>/lna_core_spirals.txt ("dev x y [m|r]": m = mirrored about
    the x axis, pins above the winding (the default); r = as drawn, pins below)."""
    res = {}
    for ln in (od / "lna_core_spirals.txt").read_text().splitlines():
        t = ln.split()
        if len(t) in (3, 4):
            res[t[0]] = (float(t[1]), float(t[2]), len(t) == 4 and t[3] == "r")
    return res


def spiral_pin_xy(od: Path) -> dict:
    """(device, term) -> (x, y) in um, lna_core frame: the middle of the pin's edge on the IND
    marker, where the spiral's lead meets the TopMetal1 stub the layout script drew."""
    from . import netlist
    sps = spirals_by_model()
    text = netlist.xschem_netlist(CORE_SCH, lvs=True).read_text()
    model_of = {"L" + m.group(1): m.group(5) for m in SPIRAL_X.finditer(text)}
    res = {}
    for dev, (x, y, raw) in _spiral_places(od).items():
        sp = sps[model_of[dev]][1]
        yp = y + sp.y_pin_um if raw else y - sp.y_pin_um
        res[(dev, "p1")] = (x + sp.x_outer_pin_um, yp)
        res[(dev, "p2")] = (x + sp.x_under_um, yp)
    return res


def _rnodes(od: Path, cell: str = "lna_core") -> dict:
    """extresist's node places: name -> (x, y) um (<cell>.res.ext, `scale r c l`: l in centimicrons)."""
    f = od / f"{cell}.res.ext"
    if not f.is_file():
        return {}
    text = f.read_text()
    m = re.search(r"^scale\s+\S+\s+\S+\s+(\S+)", text, re.M)
    unit = float(m.group(1)) / 100.0 if m else 0.005
    return {n: (float(x) * unit, float(y) * unit)
            for n, x, y in re.findall(r'^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?\d+)\s+(-?\d+)', text, re.M)}


def _attach_node(net: str, xy, nodes: dict, names: set, tol: float = 12.0, plates: set = frozenset(),
                 plate_tol: float = 60.0) -> str:
    """The extracted node of `net` nearest to xy (um) that the netlist uses; the net's own name when
    extraction made no sub-nodes of it (C-only extraction).  A stub without a node of its own within
    tol (the notch spirals' supply stubs: vdd has its one port on the Ld stub) takes the nearest MIM
    terminal node of the net (`plates`) within plate_tol: the Cdec plate its TopMetal1 strap runs
    onto (a ~40 um, 18 um wide strap, ~0.04 ohm, left lumped)."""
    cands = [(math.dist(xy, p), n) for n, p in nodes.items()
             if n.split(".")[0] == net and n in names]
    if not cands:
        if net in names:
            return net
        raise RuntimeError(f"extracted lna_core: no node of net {net} near the spiral pin at {xy}")
    d, n = min(cands)
    if d > tol:
        pc = [c for c in cands if c[1] in plates and c[0] <= plate_tol]
        if pc:
            return min(pc)[1]
        raise RuntimeError(f"extracted lna_core: nearest node of {net} to the spiral pin at "
                           f"({xy[0]:.1f}, {xy[1]:.1f}) um is {n}, {d:.1f} um away: the stub is not extracted")
    return n


def extracted_core(od: Path | None = None, rc: bool = True) -> Path:
    """Extracted lna_core (Magic RC, MOS pre_layout=0) with each spiral back as its model
    subcircuit, attached at the extracted node of its TopMetal1 stub (where the lead meets the
    stub; with rc=False, on the pin's net): build/layout/lna/lna_core_extracted.spice,
    .subckt lna_core with the schematic's ports (the benches' spiral library defines sp_*)."""
    from . import magic
    od = od or magic.out_dir("lna")
    if not (od / "lna_core.mag").is_file():
        raise FileNotFoundError(f"no lna layout in {od}; run `twnotch layout lna` first")
    from . import netlist
    sch = netlist.xschem_netlist(CORE_SCH, lvs=True).read_text()
    pins = spiral_pin_xy(od)
    # extresist keeps nodes only where current enters or leaves the layout: a spiral stub (Magic
    # cannot see the spiral) would be a dead end, its strap lumped.  Port labels on the stubs of
    # internal nets give it a node there (this run only; the ports are dropped again below); the
    # stubs of port nets carry their port (design/lna/layout/lna.tcl).
    ports = magic.subckt_ports(od / "lvs" / "lna_core.spice", "lna_core")
    places = _spiral_places(od)
    pre, extra = [], []
    for m in SPIRAL_X.finditer(sch):
        name, p1, p2, sub, model = m.groups()
        out = -1.0 if places["L" + name][2] else 1.0        # stub direction: away from the winding
        for term, net in (("p1", p1), ("p2", p2)):
            if net in ports or net in extra:
                continue
            x, y = pins[("L" + name, term)]
            y += 2.0 * out
            pre += [f"box values {x - 0.1:.3f}um {y - 0.1:.3f}um {x + 0.1:.3f}um {y + 0.1:.3f}um",
                    f"label {net} FreeSans 0.2 0 0 0 c metal6", "port make", "port class inout"]
            extra.append(net)
    text = magic._extract_cell("lna_core", od, rc, parent=False, pre=tuple(pre) if rc else ())
    if extra:
        def drop(mm):
            return " ".join([mm.group(1)] + [p for p in mm.group(2).split() if p not in extra])
        text = re.sub(r"^(\.subckt\s+lna_core)\s+(.*)$", drop, text, count=1, flags=re.M)
    names = set(re.findall(r"\S+", text))
    nodes = _rnodes(od) if rc else {}
    plates = {t for ln in text.splitlines() if "cap_cmim" in ln for t in ln.split()[1:3]}
    xs = []
    for m in SPIRAL_X.finditer(sch):
        name, p1, p2, sub, model = m.groups()
        dev = "L" + name
        got = []
        for term, net in (("p1", p1), ("p2", p2)):
            if net not in names and not any(n.split(".")[0] == net for n in names):
                raise RuntimeError(f"extracted lna_core has no net {net} for spiral X{name}")
            tol = 12.0
            got.append(_attach_node(net, pins[(dev, term)], nodes, names, tol, plates) if rc else net)
        xs.append(f"X{name} {got[0]} {got[1]} {sub} {model}")
    text = re.sub(r"^(\.ends\b.*)$", "* spirals (not extracted by Magic): the models at their stubs' nodes\n"
                  + "\n".join(xs).replace("\\", r"\\") + r"\n\1", text, count=1, flags=re.M)
    out = od / "lna_core_extracted.spice"
    out.write_text("* lna_core: Magic RC extraction of build/layout/lna (spirals as models)\n"
                   + magic._postprocess_spice(text))
    return out


# cells of the whole the benches instantiate themselves (design/lna/tb/lna_board.spice), extracted
PARTS = ("sca", "sca_fine", "idac")


def extracted_parts(od: Path | None = None) -> Path:
    """The extracted SCA segments and DAC (Magic RC, MOS pre_layout=0) for the benches' layout view:
    build/layout/lna/lna_parts_extracted.spice, subckts sca, sca_fine, idac with the schematic's port
    order.  The SCA subckts carry the parameters the benches pass (wc, wsw) at the values the cells were
    drawn with (their symbols' defaults); benches.lna refuses other values in the layout view."""
    from . import magic
    od = od or magic.out_dir("lna")
    src = od / "lna_extracted.spice"
    if not src.is_file():
        raise FileNotFoundError(f"{src} missing: run `twnotch layout lna` and `twnotch pex lna` first")
    text = src.read_text()
    out = ["* SCA segments and tail DAC: Magic RC extraction of build/layout/lna (drawn at the parameters below)"]
    for cell in PARTS:
        m = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b.*?$", text, re.M | re.S)
        if not m:
            raise RuntimeError(f"{src}: no extracted subckt {cell}")
        body = m.group(0)
        if cell.startswith("sca"):
            d = drawn_params(cell)
            body = re.sub(rf"^(\.subckt\s+{cell}\s.*)$", lambda mm: mm.group(1) + f" wc={d['wc']:.6g} wsw={d['wsw']:.6g}",
                          body, count=1, flags=re.M)
        out.append(body)
    dest = od / "lna_parts_extracted.spice"
    dest.write_text("\n".join(out) + "\n")
    return dest


def drawn_params(cell: str) -> dict:
    """The parameters (SI floats) an SCA cell of the layout is drawn with: its symbol's defaults."""
    sch = {"sca": SCA_SCH, "sca_fine": SCA_FINE_SCH}[cell]
    return {k: _si(v) for k, v in _sym_defaults(sch.with_suffix(".sym")).items()}


def net_capacitance(spice: Path) -> dict:
    """Extracted capacitance to substrate per net (F): every C of the netlist added to the net of
    each non-ground terminal (the net = the node name before its '.')."""
    out: dict = {}
    for m in re.finditer(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", Path(spice).read_text(), re.M):
        a, b, v = m.groups()
        try:
            val = float(v)
        except ValueError:
            val = float(v[:-1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[v[-1].lower()]
        for n in (a, b):
            if n not in ("gnd", "0"):
                out[n.split(".")[0]] = out.get(n.split(".")[0], 0.0) + val
    return out


# RF nets of lna_core whose route resistance is reported (route_resistance)
RF_NETS = ("in", "g1", "s1", "d1", "g2", "ntank", "ntankd", "nt", "out")


def route_resistance(spice: Path, od: Path | None = None, nets=RF_NETS) -> dict:
    """Wire resistance of each RF net (`nets`) in an extracted lna_core (RC; or an SCA cell: its d<k>
    nets, cap plate to switch): from the spiral stub node (for
    nets without a spiral: from each MIM terminal on the net, e.g. Cin -> M1's gate, Cc -> M2's gate;
    else the net's named node), the worst of them, to all the MOS terminals of the net taken together
    (shorted), ohm; and the same to the MIM terminals on the net."""
    import numpy as np
    lines = [l.split() for l in Path(spice).read_text().splitlines() if l and l[0] in "RX"]
    res_edges, mos, caps, spir = [], {}, {}, {}
    for t in lines:
        if t[0].startswith("R") and len(t) >= 4 and "=" not in t[3] and not any("rppd" in x for x in t):
            try:
                res_edges.append((t[1], t[2], float(t[3])))
            except ValueError:
                pass
        elif t[0].startswith("X"):
            if any(re.match(r"sg13_lv_[np]mos", x) for x in t):
                for n in t[1:4]:
                    mos.setdefault(n.split(".")[0], set()).add(n)
            elif "cap_cmim" in t:
                for n in t[1:3]:
                    caps.setdefault(n.split(".")[0], set()).add(n)
            elif t[-1].startswith("sp_"):
                for n in t[1:3]:
                    spir.setdefault(n.split(".")[0], set()).add(n)
    out = {}
    for net in nets:
        edges = [e for e in res_edges if e[0].split(".")[0] == net and e[1].split(".")[0] == net]
        nodes = sorted({n for e in edges for n in e[:2]} | mos.get(net, set()) | caps.get(net, set())
                       | spir.get(net, set()) | {net})
        idx = {n: i for i, n in enumerate(nodes)}
        src = sorted(spir.get(net, set())) or sorted(caps.get(net, set())) or [net]

        n = len(nodes)
        G = np.zeros((n, n))
        for x, y, r in edges:
            g = 1.0 / max(r, 1e-6)
            i, j = idx[x], idx[y]
            G[i, i] += g; G[j, j] += g; G[i, j] -= g; G[j, i] -= g

        def worst(srcs, bs):
            """max over the sources of the resistance from the source to the terminals bs (shorted):
            one solve with every source as a right-hand side (a source that is itself in bs: 0)."""
            gnd = {idx[b] for b in bs}
            srcs = [a for a in srcs if idx[a] not in gnd]
            if not gnd or not srcs:
                return 0.0
            keep = [i for i in range(n) if i not in gnd]
            pos = {k: m for m, k in enumerate(keep)}
            Gk = G[np.ix_(keep, keep)] + np.eye(len(keep)) * 1e-12
            rhs = np.zeros((len(keep), len(srcs)))
            for c, a in enumerate(srcs):
                rhs[pos[idx[a]], c] = 1.0
            x = np.linalg.solve(Gk, rhs)
            return float(max(x[pos[idx[a]], c] for c, a in enumerate(srcs)))
        out[net] = {"from": src,
                    "to_mos": worst(src, sorted(mos.get(net, set()))),
                    "to_mim": max(worst([a], sorted(caps.get(net, set()) - {a})) for a in src)}
    return out


def node_resistance(spice: Path, a: str, b: str) -> float:
    """Wire resistance (ohm) between two extracted nodes of one net (e.g. vdd.t3 and vdd.t4, the notch
    spirals' supply ends): the R elements of that net only, node a driven, node b grounded."""
    import numpy as np
    net = a.split(".")[0]
    if b.split(".")[0] != net:
        raise ValueError(f"{a} and {b} are on different nets")
    edges = []
    for ln in Path(spice).read_text().splitlines():
        t = ln.split()
        if t and t[0].startswith("R") and len(t) >= 4 and "=" not in t[3] and not any("rppd" in x for x in t) \
                and t[1].split(".")[0] == net and t[2].split(".")[0] == net:
            try:
                edges.append((t[1], t[2], float(t[3])))
            except ValueError:
                pass
    nodes = sorted({n for e in edges for n in e[:2]} | {a, b})
    idx = {n: i for i, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    for x, y, r in edges:
        g = 1.0 / max(r, 1e-6)
        i, j = idx[x], idx[y]
        G[i, i] += g; G[j, j] += g; G[i, j] -= g; G[j, i] -= g
    keep = [i for i in range(len(nodes)) if i != idx[b]]
    rhs = np.zeros(len(keep))
    rhs[keep.index(idx[a])] = 1.0
    v = np.linalg.solve(G[np.ix_(keep, keep)] + np.eye(len(keep)) * 1e-12, rhs)
    r = float(v[keep.index(idx[a])])
    if not math.isfinite(r) or r > 1e6:
        raise RuntimeError(f"{spice}: no resistive path between {a} and {b}")
    return r
