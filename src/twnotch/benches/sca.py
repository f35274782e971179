"""Switchable capacitor array benches (issue 5): the coarse segment design/sca/sca.sch (4 bits, bench
design/sca/tb/sca_ac.spice) and the fine segment design/sca/sca_fine.sch (5 bits, bench sca_fine_ac.spice),
both on the LNA's dummy tank port (docs/sca.md).

measure() runs each array at all its codes at once (one AC analysis, 2.22 GHz = the image) and returns
C(code) and Q(code) figures named as the rows of spec/sca.toml: the coarse segment under the sca_* names,
the fine segment under sca_fine_*. The two notch rows (notch_tuning_range_mhz, notch_step_mhz) come from
the LNA with both arrays (design/sca/tb/notch_tuning.spice, twnotch.trim).

The unit-cap side `wc` and unit switch width `wsw` are parameters of the schematic (its symbol's
template holds the defaults); netlists() writes the .subckt with those defaults, as xschem does when
the array is placed in a parent schematic."""
from __future__ import annotations

import os
import re
from pathlib import Path

import numpy as np

from .. import corners as C
from .. import env, netlist, runner

BENCH = "sca: C and Q of the tank port at codes 0..15, 2.22 GHz (AC, 1 V source)"
DESIGN = env.REPO / "design" / "sca"
TB = DESIGN / "tb"
F0 = 2.22e9
NCODE = 16
# the two segments: cell name, bits, its bench, the .subckt line xschem writes, the MSB switch line
CELLS = {
    "sca": dict(bits=4, bench="sca_ac.spice",
                subckt=re.compile(r"^\.subckt sca b0 b1 b2 b3 vss tank\s*$", re.M),
                msb=re.compile(r"^(XMS3 d3 b3 vss vss sg13_lv_nmos w=)\{8\*wsw\}", re.M), narrow=r"\g<1>{2*wsw}"),
    "sca_fine": dict(bits=5, bench="sca_fine_ac.spice",
                     subckt=re.compile(r"^\.subckt sca_fine b0 b1 b2 b3 b4 vss tank\s*$", re.M),
                     msb=re.compile(r"^(XMS4 d4 b4 vss vss sg13_lv_nmos w=)\{16\*wsw\}", re.M), narrow=r"\g<1>{4*wsw}"),
}


def defaults(cell: str = "sca") -> dict[str, str]:
    """The schematic's parameter defaults, from its symbol's template (wc, wsw)."""
    t = re.search(r'template="([^"]*)"', (DESIGN / f"{cell}.sym").read_text())
    if not t:
        raise RuntimeError(f"design/sca/{cell}.sym: no template")
    vals = dict(kv.split("=", 1) for kv in t.group(1).split() if "=" in kv)
    missing = {"wc", "wsw"} - set(vals)
    if missing:
        raise RuntimeError(f"design/sca/{cell}.sym: template lacks {sorted(missing)}")
    return {"wc": vals["wc"], "wsw": vals["wsw"]}


def netlists(fault: str = "") -> Path:
    """build/netlist/sca/sim/p<pid>/sca[_<fault>].spice: the xschem netlists of both segments (subckts sca
    and sca_fine) with each symbol's parameter defaults on its .subckt line.
    fault='narrow': each array's MSB switch drawn 4x narrower (sca XMS3 w=2*wsw instead of 8*wsw, sca_fine
    XMS4 w=4*wsw instead of 16*wsw), the planted fault of issues 5 and 11."""
    if fault not in ("", "narrow"):
        raise ValueError(f"unknown fault {fault!r}")
    parts = []
    for cell, spec in CELLS.items():
        src = netlist.xschem_netlist(DESIGN / f"{cell}.sch").read_text()
        d = defaults(cell)
        ports = " ".join(f"b{k}" for k in range(spec["bits"]))
        src, n = spec["subckt"].subn(f".subckt {cell} {ports} vss tank wc={d['wc']} wsw={d['wsw']}", src)
        if n != 1:
            raise RuntimeError(f"{cell} netlist: unexpected .subckt line (port order changed?)")
        if fault == "narrow":
            src, n = spec["msb"].subn(spec["narrow"], src)
            if n != 1:
                raise RuntimeError(f"{cell} netlist: MSB switch line not found")
        parts.append(src)
    src = "\n".join(parts)
    out = env.BUILD / "netlist" / "sca" / "sim" / f"p{os.getpid()}"
    out.mkdir(parents=True, exist_ok=True)
    p = out / f"sca{'_' + fault if fault else ''}.spice"
    p.write_text(src)
    return p


def _si(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", v.strip())
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def sweep(corner, short=True, net=None, wc=None, wsw=None, view="schematic", cell="sca"):
    """C (pF) and Q per code at 2.22 GHz (and the frequency sweep in the full form) of one segment
    (cell 'sca': coarse, 16 codes; 'sca_fine': fine, 32 codes)."""
    if view != "schematic":
        raise NotImplementedError("sca: no layout view yet (schematic only)")
    net = net or netlists()
    d = defaults(cell)
    params = {"wc_tb": _si(wc or d["wc"]), "wsw_tb": _si(wsw or d["wsw"])}
    r = runner.run_deck(TB / CELLS[cell]["bench"], corner, includes=[net], short=short, params=params)
    raw = r.raw("sca_ac.raw")
    f = np.real(raw["frequency"])
    Y = np.array([-raw[f"i(v{n})"] for n in range(2 ** CELLS[cell]["bits"])])          # (code, freq)
    k = int(np.argmin(np.abs(f - F0)))
    if abs(f[k] - F0) > 1e6:
        raise runner.SimulationError(f"{r.name}: 2.22 GHz is not a point of the sweep")
    y = Y[:, k]
    c = np.imag(y) / (2 * np.pi * F0) * 1e12
    q = np.imag(y) / np.real(y)
    return {"c_pf": c, "q": q, "f": f, "Y": Y}


def figures(s) -> dict:
    c, q = s["c_pf"], s["q"]
    steps = np.diff(c) * 1e3
    return {"sca_c_range_pf": float(c[-1] - c[0]),
            "sca_cmin_pf": float(c[0]),
            "sca_step_max_ff": float(steps.max()),
            "sca_step_min_ff": float(steps.min()),
            "sca_q_min": float(q.min()),
            "sca_c_ratio": float(c[0] / c[-1])}


def measure(corner, short: bool = True, view: str = "schematic", detail: bool = False, notch: bool = True) -> dict:
    if isinstance(corner, str):
        corner = C.get(corner)
    s = sweep(corner, short, view=view)
    figs = figures(s)
    from . import lna
    fine = figures(sweep(corner, short, wc=f"{lna.SCA_FINE['wc'] * 1e6:g}u", wsw=f"{lna.SCA_FINE['wsw'] * 1e6:g}u",
                         view=view, cell="sca_fine"))
    figs.update({k.replace("sca_", "sca_fine_"): v for k, v in fine.items()})
    if notch:
        from .. import trim
        figs.update(trim.tuning(corner, short)[0])
    if detail:
        figs.update({"_c_pf": s["c_pf"], "_q": s["q"], "_f": s["f"], "_Y": s["Y"]})
    return figs
