"""Magic layout flow (issue 9): build a block's layout from its Magic Tcl, fix up the GDS, extract.

  build(block)    run design/<block>/layout/<block>.tcl in Magic (batch, -dnull) -> .mag + GDS in
                  build/layout/<block>/; the script gets the xschem LVS netlist of every cell it
                  draws.  Magic errors are raised as MagicError naming the Tcl file and line.
                  GDS fix-up: Magic writes rppd bodies (PolyRes 128/0) without the ExtBlock
                  (111/0) marker the kit's KLayout LVS needs to see a resistor; it is added from
                  the same geometry (klayout Python module).
  extract(block)  Magic extraction of the top cell (hierarchical ext2spice, RC with extresist),
                  to build/layout/<block>/<top>_extracted.spice; every MOS gets pre_layout=0 so
                  the model does not add its own estimate of the parasitics drawn here.
  signoff(block)  kit KLayout DRC (full deck, density separate) and LVS per cell (signoff.py).
  lna             the LNA core with its spirals (design/lna/layout/lna.tcl): the parts Magic cannot
                  draw or extract are in twnotch.lna_layout (Block.hooks); its LVS runs in the kit's
                  deep mode (lvs_mode).
  png(block)      KLayout -zz picture with the kit's layer properties -> docs/img/<block>_layout.png
"""
from __future__ import annotations

import argparse
import json
import contextlib
import fcntl
import re
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from . import env, netlist

LAYOUT_ROOT = env.BUILD / "layout"
TWLIB = env.REPO / "design" / "ota" / "layout" / "twlib.tcl"


class MagicError(RuntimeError):
    """Magic (or the layout script) failed; the message names the file and line."""


@dataclass(frozen=True)
class Block:
    name: str
    cells: tuple          # (cell, schematic) in build order; the last one is the top
    script: str
    hooks: str = ""       # module with lvs_netlists(b, od), tcl_vars(b, od, fault) and
                          # merge_spirals(gds, od, fault) for blocks with parts Magic cannot draw

    @property
    def top(self) -> str:
        return self.cells[-1][0]


BLOCKS = {
    "ota": Block("ota", (("ota", "design/ota/ota.sch"), ("replica_loop", "design/ota/replica_loop.sch")),
                 "design/ota/layout/ota.tcl"),
    "opamp": Block("opamp", (("opamp", "design/opamp/opamp.sch"),), "design/opamp/layout/opamp.tcl"),
    "mux": Block("mux", (("mux", "design/mux/mux.sch"),), "design/mux/layout/mux.tcl"),
    # LNA core laid out whole (issue 8): SCA, DAC, core with its spirals, and the whole
    "lna": Block("lna", (("sca", "design/sca/sca.sch"), ("sca_fine", "design/sca/sca_fine.sch"),
                         ("idac", "design/idac/idac.sch"),
                         ("lna_core", "design/lna/lna_core.sch"), ("lna", None)),
                 "design/lna/layout/lna.tcl", hooks="lna_layout"),
}


def _hooks(b: Block):
    if not b.hooks:
        return None
    import importlib
    return importlib.import_module(f"{__package__}.{b.hooks}")


def block(name: str) -> Block:
    if name not in BLOCKS:
        raise KeyError(f"no layout for block {name!r}; known: {sorted(BLOCKS)}")
    return BLOCKS[name]


def out_dir(name: str) -> Path:
    return LAYOUT_ROOT / name


_HELD: dict = {}


@contextlib.contextmanager
def locked(od: Path):
    """Exclusive use of one block's build folder across processes (pytest workers, the make-test
    pool): a rebuild never deletes files another process is extracting or checking."""
    od = Path(od).resolve()
    key = str(od)
    if _HELD.get(key):              # re-entrant within a process
        _HELD[key] += 1
        try:
            yield
        finally:
            _HELD[key] -= 1
        return
    od.parent.mkdir(parents=True, exist_ok=True)
    with open(od.parent / f".{od.name}.lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        _HELD[key] = 1
        try:
            yield
        finally:
            _HELD[key] = 0
            fcntl.flock(fh, fcntl.LOCK_UN)


def magicrc() -> Path:
    rc = env.pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise env.SetupError(f"the kit's magicrc is missing: {rc}")
    return rc


def _tcl_str(p) -> str:
    return "{" + str(p) + "}"


_LOC = re.compile(r'\(file "([^"]+)" line (\d+)\)')
_PROC_LOC = re.compile(r'\(procedure "([^"]+)" line (\d+)\)')


def run_magic(tcl_body: str, cwd: Path, script_name: str, timeout: int = 1800) -> str:
    """Run Tcl in batch Magic; the body runs inside catch, and a Tcl error comes back as
    MagicError with the innermost script file and line of the failing command."""
    cwd.mkdir(parents=True, exist_ok=True)
    wrapper = cwd / f"_{script_name}.tcl"
    wrapper.write_text(
        "set ::tw_rc [catch {\n" + tcl_body + "\n} ::tw_msg ::tw_opts]\n"
        "if {$::tw_rc == 1} {\n"
        "  puts stdout \"TWERROR-BEGIN\"\n"
        "  puts stdout [dict get $::tw_opts -errorinfo]\n"
        "  puts stdout \"TWERROR-END\"\n"
        "  quit -noprompt\n"
        "}\n"
        "puts stdout \"TWDONE\"\n"
        "quit -noprompt\n")
    cmd = [env.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(wrapper)]
    p = subprocess.run(cmd, cwd=cwd, env=env.child_env(), capture_output=True, text=True,
                       timeout=timeout, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    (cwd / f"{script_name}.log").write_text(log)
    if "TWERROR-BEGIN" in log:
        info = log.split("TWERROR-BEGIN", 1)[1].split("TWERROR-END", 1)[0].strip()
        locs = _LOC.findall(info)
        where = ""
        if locs:
            # innermost file reference that is not our wrapper
            real = [(f, l) for f, l in locs if not f.endswith(wrapper.name)]
            f, l = (real or locs)[0]
            where = f"{f}:{l}: "
        proc = _PROC_LOC.findall(info)
        extra = f" (in {proc[0][0]} line {proc[0][1]})" if proc else ""
        first = info.splitlines()[0] if info else "unknown error"
        raise MagicError(f"{where}{first}{extra}\n--- Tcl trace ---\n{info}\n(log: {cwd / (script_name + '.log')})")
    if "TWDONE" not in p.stdout:
        raise MagicError(f"magic ended early (exit {p.returncode}) running {script_name}; "
                         f"see {cwd / (script_name + '.log')}\n{log[-2000:]}")
    return log


_RPPD = re.compile(r"^(R\S+)\s+(\S+)\s+(\S+)\s.*?\$SUB=(\S+)\s+\$\[(\w+)\]\s+(.*)$", re.I)


def _join_continuations(text: str) -> list[str]:
    """SPICE lines with their '+' continuation lines joined onto them."""
    lines = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    return lines


def klayout_lvs_netlist(src: Path, dest: Path) -> Path:
    """The xschem LVS netlist in the form the kit's KLayout reader takes: continuation lines
    joined, poly resistors as `R<name> a b <sub> rppd w= l= m=` (xschem writes its value
    expression and `$SUB=... $[rppd]`, which the reader would take for the model name)."""
    lines = _join_continuations(src.read_text())
    out = []
    for ln in lines:
        m = _RPPD.match(ln)
        if m:
            name, a, b, sub, model, rest = m.groups()
            keep = " ".join(t for t in rest.split() if t.split("=")[0].lower() in ("w", "l", "m"))
            ln = f"{name} {a} {b} {sub} {model} {keep}"
        out.append(ln)
    dest.parent.mkdir(parents=True, exist_ok=True)
    dest.write_text(_flatten("\n".join(out)) + "\n")
    return dest


def _flatten(text: str) -> str:
    """Inline subcircuit instances (X lines) into the first .subckt: the kit's LVS runs flat,
    so a hierarchical reference would not pair with the flat layout netlist."""
    subs, order, cur = {}, [], None
    for ln in text.splitlines():
        t = ln.split()
        if not t or ln.startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = {"ports": t[2:], "body": []}
            order.append(cur)
        elif t[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur]["body"].append(t)
    if not order:
        return text

    def expand(name, mapping, prefix):
        res = []
        for t in subs[name]["body"]:
            kind = t[0][0].upper()
            if kind == "X":
                child = t[-1]
                if child not in subs:
                    raise ValueError(f"LVS netlist: subcircuit {child} of {t[0]} not defined")
                nets = [mapping.get(n, prefix + n) for n in t[1:-1]]
                res += expand(child, dict(zip(subs[child]["ports"], nets)), prefix + t[0][1:] + "/")
            else:
                nn = {"M": 4, "R": 3, "C": 2, "L": 3}.get(kind, 0)
                nets = [mapping.get(n, prefix + n) for n in t[1:1 + nn]]
                res.append(" ".join([t[0][0] + prefix.replace("/", "_") + t[0][1:]] + nets + t[1 + nn:]))
        return res
    top = order[0]
    body = expand(top, {p: p for p in subs[top]["ports"]}, "")
    return "\n".join([f".subckt {top} " + " ".join(subs[top]["ports"])] + body + [".ends"])


def lvs_netlists(b: Block, od: Path | None = None) -> dict:
    """Per cell: the xschem LVS netlist (M/C/R prefixes, real .subckt), KLayout-ready."""
    h = _hooks(b)
    if h:
        return h.lvs_netlists(b, od or out_dir(b.name))
    res = {}
    for cell, sch in b.cells:
        src = netlist.xschem_netlist(env.REPO / sch, lvs=True)
        res[cell] = klayout_lvs_netlist(src, out_dir(b.name) / "lvs" / f"{cell}.spice")
    return res


def subckt_ports(spice: Path, cell: str) -> list:
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", Path(spice).read_text(), re.M | re.I)
    if not m:
        raise ValueError(f"{spice}: no .subckt {cell}")
    return m.group(1).split()


def add_extblock(gds: Path, ports=None) -> int:
    """Add ExtBlock (111/0) over every PolyRes (128/0) shape, cell by cell, same geometry.
    ports (the top cell's pin names): keep only those texts in the top cell and drop all texts
    of subcells, so the (flat) KLayout LVS sees only the top's pins (subcell pin names and the
    internal net names the layout script writes for extraction are not pins)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    if ports is not None:
        keep = {p.lower() for p in ports}
        top = ly.top_cell()
        for cell in ly.each_cell():
            is_top = cell.cell_index() == top.cell_index()
            for li in ly.layer_indexes():
                sh = cell.shapes(li)
                for s in list(sh.each(kdb.Shapes.STexts)):
                    if not is_top or s.text_string.lower() not in keep:
                        sh.erase(s)
    pr = ly.find_layer(128, 0)
    if pr is None:
        ly.write(str(gds))
        return 0
    eb = ly.layer(111, 0)
    n = 0
    for cell in ly.each_cell():
        reg = kdb.Region(cell.shapes(pr))
        if reg.is_empty():
            continue
        have = kdb.Region(cell.shapes(eb))
        missing = reg - have
        if not missing.is_empty():
            cell.shapes(eb).insert(missing)
            n += missing.count()
    ly.write(str(gds))
    return n


def build(name: str, out: Path | None = None, fault: str = "") -> dict:
    with locked(Path(out) if out else out_dir(name)):
        return _build(name, out, fault)


def _build(name: str, out: Path | None = None, fault: str = "") -> dict:
    """out: build folder (default build/layout/<block>); fault: a planted fault the block's
    layout script knows (tests only)."""
    b = block(name)
    t0 = time.time()
    od = Path(out) if out else out_dir(name)
    od.mkdir(parents=True, exist_ok=True)
    for old in list(od.glob("*.mag")) + list(od.glob("*.gds")) + list(od.glob("*.ext")):
        old.unlink()
    nets = lvs_netlists(b, od)
    h = _hooks(b)
    script = env.REPO / b.script
    if not script.is_file():
        raise FileNotFoundError(f"layout script missing: {script}")
    body = "\n".join([
        f"set ::TWLIB {_tcl_str(TWLIB)}",
        f"set ::TW_OUT {_tcl_str(od)}",
        "array set ::TW_NETLIST {" + " ".join(f"{c} {_tcl_str(p)}" for c, p in nets.items()) + "}",
        *(h.tcl_vars(b, od, fault) if h else []),
        f"source {_tcl_str(script)}",
        f"load {b.top}",
        "writeall force",
        f"gds write {_tcl_str(od / (b.top + '.gds'))}",
    ])
    run_magic(body, od, "build")
    gds = od / f"{b.top}.gds"
    if not gds.is_file():
        raise MagicError(f"{script}: the script ran but {gds} was not written")
    n_eb = add_extblock(gds, subckt_ports(nets[b.top], b.top))
    if h:
        h.merge_spirals(gds, od, fault)
    for cell, _ in b.cells[:-1]:       # every subcell also on its own (own pins), for its LVS
        cgds = od / f"{cell}.gds"
        run_magic(f"load {cell}\ngds write {_tcl_str(cgds)}", od, f"gds_{cell}")
        add_extblock(cgds, subckt_ports(nets[cell], cell))
        if h:
            h.merge_spirals(cgds, od, fault)
    return {"block": name, "top": b.top, "gds": str(gds), "netlists": {c: str(p) for c, p in nets.items()},
            "fingers": str(od / f"{b.top}_fingers.txt"), "extblock_added": n_eb,
            "seconds": round(time.time() - t0, 1)}


_MOS_LINE = re.compile(r"^(X\S*\s.*\bsg13_(?:lv|hv)_[np]mos\b.*)$", re.I)


def _postprocess_spice(text: str) -> str:
    """Join continuation lines, add pre_layout=0 on every MOS instance."""
    lines = _join_continuations(text)
    out = []
    for ln in lines:
        if _MOS_LINE.match(ln) and "pre_layout" not in ln:
            ln = ln.rstrip() + " pre_layout=0"
        out.append(ln)
    return "\n".join(_drop_floating(out)) + "\n"


def _drop_floating(lines: list) -> list:
    """Per subcircuit, drop capacitors on nodes that touch only capacitors (floating conductors
    such as the poly-only dummy fingers): they have no DC path and make the DC matrix singular."""
    res, block = [], []

    def flush():
        if not block:
            return
        header = block[0].split()
        dc = set(header[2:]) if header and header[0].lower() == ".subckt" else set()
        for ln in block:
            t = ln.split()
            if not t or t[0].startswith(("*", ".")) or t[0][0].upper() == "C":
                continue
            nodes = [x for x in t[1:] if "=" not in x]
            if t[0][0].upper() == "X":
                nodes = nodes[:-1]
            elif t[0][0].upper() == "R":
                nodes = nodes[:2]
            dc.update(nodes)
        dc.update({"0", "gnd"})
        for ln in block:
            t = ln.split()
            if t and t[0][0].upper() == "C" and not t[0].startswith("*") and \
                    (t[1] not in dc or t[2] not in dc):
                continue
            res.append(ln)
        block.clear()

    for ln in lines:
        if ln.lower().startswith(".subckt"):
            flush()
        block.append(ln)
        if ln.lower().startswith(".ends"):
            flush()
    flush()
    return res


def _only_subckt(text: str, cell: str) -> str:
    """Keep the .subckt <cell> ... .ends block of a netlist (drop copies of subcells)."""
    m = re.search(rf"^\.subckt {cell}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise MagicError(f"no .subckt {cell} in Magic's netlist")
    return m.group(0)


def _extract_cell(cell: str, od: Path, rc: bool, parent: bool, pre: tuple = ()) -> str:
    """One cell to SPICE (.subckt <cell>): devices, wire resistance (extresist) and capacitance
    of every node to substrate (area + perimeter).  Net-to-net coupling capacitance is not
    extracted: with `extract do coupling` this Magic build reports couplings hundreds of times
    too large (10 pF between pb and vdd in the OTA, whose whole gate area is ~0.2 pF), and in a
    parent it would turn child nets into ports.  A leaf cell comes out flat; a parent
    (parent=True) keeps its subcells as X instances (the benches break loops at them).
    pre: Tcl lines run after loading the cell, before extracting (not saved: port labels that give
    extresist a node where an element Magic cannot see attaches, twnotch.lna_layout)."""
    raw = od / f"{cell}_magic.spice"
    body = [f"load {cell}", *pre, "select top cell", "extract no all", "extract do capacitance",
            "extract do resistance", "extract all"]
    if rc:
        body += ["ext2sim labels on", "ext2sim", "extresist tolerance 10", "extresist all",
                 "ext2spice extresist on"]
    body += ["ext2spice cthresh 0.01", "ext2spice rthresh 1",
             f"ext2spice hierarchy {'on' if parent else 'off'}",
             "ext2spice format ngspice", "ext2spice scale off", "ext2spice subcircuit top on",
             f"ext2spice -o {_tcl_str(raw)}"]
    run_magic("\n".join(body), od, f"extract_{cell}")
    if not raw.is_file():
        raise MagicError(f"ext2spice wrote no netlist ({raw}); see {od / f'extract_{cell}.log'}")
    text = _only_subckt(raw.read_text(), cell)
    # Magic names an instance X<id>; the layout scripts give the schematic's name (XOTA) as id
    text = re.sub(r"^XX", "X", text, flags=re.M)
    return text


def extract(name: str, rc: bool = True) -> dict:
    with locked(out_dir(name)):
        return _extract(name, rc)


def _extract(name: str, rc: bool = True) -> dict:
    """Magic extraction of the built layout (build() first), every cell of the block as its own
    flat subcircuit (the benches use them separately).  rc=True: R and C (extresist)."""
    b = block(name)
    t0 = time.time()
    od = out_dir(name)
    if not (od / f"{b.top}.mag").is_file():
        raise FileNotFoundError(f"no layout built for {name} in {od}; run `twnotch layout {name}` first")
    out = od / f"{b.top}_extracted.spice"
    parts = {}
    for i, (cell, _) in reversed(list(enumerate(b.cells))):   # parents first: a child's own
        parts[cell] = _extract_cell(cell, od, rc, parent=i > 0)  # run then rewrites its .ext
    text = _postprocess_spice("\n\n".join(parts[c] for c, _ in b.cells))
    out.write_text(f"* {b.top}: Magic extraction of build/layout/{name} ({'RC' if rc else 'C'})\n" + text)
    n_mos = sum(1 for l in text.splitlines() if "pre_layout=0" in l)
    n_r = sum(1 for l in text.splitlines() if re.match(r"^R", l))
    n_c = sum(1 for l in text.splitlines() if re.match(r"^C", l))
    res = {"block": name, "top": b.top, "netlist": str(out), "mos": n_mos, "parasitic_r": n_r,
           "parasitic_c": n_c, "rc": rc, "seconds": round(time.time() - t0, 1)}
    h = _hooks(b)
    if h and hasattr(h, "extracted_core"):     # lna: the core for the benches, spirals as models
        res["core_netlist"] = str(h.extracted_core(od, rc=rc))
    return res


def extracted_netlist(name: str) -> Path:
    p = out_dir(name) / f"{block(name).top}_extracted.spice"
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run `twnotch layout {name}` and `twnotch pex {name}` first")
    return p


def lvs_mode(name: str) -> str | None:
    """The kit LVS run mode a block needs: deep for blocks with spiral cells (signoff.lvs)."""
    return "deep" if block(name).hooks else None


def signoff(name: str, out: Path | None = None) -> dict:
    with locked(Path(out) if out else out_dir(name)):
        return _signoff(name, out)


def _signoff(name: str, out: Path | None = None) -> dict:
    from . import signoff as so
    b = block(name)
    od = Path(out) if out else out_dir(name)
    nets = lvs_netlists(b, od)
    res = {}
    for cell, _ in b.cells:
        t0 = time.time()
        cgds = od / f"{cell}.gds"          # build() writes one GDS per cell
        if not cgds.is_file():
            raise FileNotFoundError(f"{cgds} missing: run `twnotch layout {name}` first")
        d = so.drc(cgds, cell, density=False)
        l = so.lvs(cgds, cell, nets[cell], run_mode=lvs_mode(name))
        res[cell] = {"drc_violations": d["violations"], "drc_by_rule": d["non_density"],
                     "lvs": l["outcome"], "lvs_match": l["match"], "lvs_report": l["report"],
                     "seconds": round(time.time() - t0, 1)}
    return res


def png(name: str, dest: Path | None = None, width: int = 900) -> Path:
    b = block(name)
    gds = out_dir(name) / f"{b.top}.gds"
    dest = dest or env.REPO / "docs" / "img" / f"{name}_layout.png"   # by block: the datasheet shows docs/img/<block>*
    dest.parent.mkdir(parents=True, exist_ok=True)
    lyp = env.pdk_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    script = out_dir(name) / "_png.py"
    script.write_text(
        "import pya\n"
        f"v = pya.LayoutView()\nv.load_layout({str(gds)!r}, True)\n"
        f"v.load_layer_props({str(lyp)!r})\n"
        "v.max_hier()\nv.zoom_fit()\n"
        "v.set_config('background-color', '#ffffff')\n"
        f"v.save_image({str(dest)!r}, {width}, {int(width * 0.75)})\n")
    p = subprocess.run([env.tool("klayout"), "-zz", "-r", str(script)], env=env.child_env(),
                       capture_output=True, text=True, timeout=300)
    if p.returncode != 0 or not dest.is_file():
        raise RuntimeError(f"klayout picture failed: {p.stdout[-800:]}{p.stderr[-800:]}")
    return dest


# ------------------------------------------------------------------ CLI
def _cmd_layout(args) -> int:
    r = build(args.block)
    ok = True
    if not args.no_signoff:
        r["signoff"] = signoff(args.block)
        ok = all(c["drc_violations"] == 0 and c["lvs_match"] for c in r["signoff"].values())
    if args.png:
        r["png"] = str(png(args.block))
    if args.json:
        print(json.dumps(r, indent=2))
    else:
        print(f"layout {args.block}: {r['gds']} ({r['seconds']} s)")
        for cell, c in r.get("signoff", {}).items():
            print(f"  {cell}: DRC {c['drc_violations']} violations, LVS {c['lvs']}")
    return 0 if ok else 1


def _cmd_pex(args) -> int:
    if args.build:
        build(args.block)
    r = extract(args.block, rc=not args.no_rc)
    if args.json:
        print(json.dumps(r, indent=2))
    else:
        print(f"pex {args.block}: {r['netlist']} ({r['mos']} MOS, {r['parasitic_r']} R, "
              f"{r['parasitic_c']} C, {r['seconds']} s)")
    return 0


def register_cli(subparsers) -> None:
    p = subparsers.add_parser("layout", help="build a block's layout from its Magic Tcl (+ DRC/LVS)")
    p.add_argument("block", choices=sorted(BLOCKS))
    p.add_argument("--no-signoff", action="store_true", help="skip KLayout DRC and LVS")
    p.add_argument("--png", action="store_true", help="also write docs/img/<block>_layout.png")
    p.add_argument("--json", action="store_true")
    p.set_defaults(func=_cmd_layout)
    p = subparsers.add_parser("pex", help="Magic RC extraction of a built layout")
    p.add_argument("block", choices=sorted(BLOCKS))
    p.add_argument("--build", action="store_true", help="build the layout first")
    p.add_argument("--no-rc", action="store_true", help="capacitance only (no extresist)")
    p.add_argument("--json", action="store_true")
    p.set_defaults(func=_cmd_pex)
