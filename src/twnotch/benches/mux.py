"""8:1 analog test mux (design/mux/mux.sch) in front of the op-amp test buffer and pad.
Benches in design/mux/tb/; Python only reads the raw files and measures."""
from __future__ import annotations

import numpy as np

from .. import env, runner
from ..corners import Corner
from . import _common as cm
from ..netlist import xschem_netlist
from . import opamp

LAYOUT_VIEW = True  # post-layout re-simulation is signed off (issue 9)
BENCH = "mux: on-resistance, leakage, crosstalk and off isolation at 110 MHz, path bandwidth, break-before-make"
SCH = env.REPO / "design" / "mux" / "mux.sch"
TB = env.REPO / "design" / "mux" / "tb"
VCM = 0.6
F_IF = 110e6
SIG_LO, SIG_HI = 0.1, 1.1     # signal range of the DC test nodes for the on-resistance figure


def netlist(view: str = "schematic"):
    if view == "layout":        # extracted layout (twnotch pex mux): same subcircuit and ports
        from .. import magic
        return magic.extracted_netlist("mux")
    if view != "schematic":
        raise ValueError(f"mux: unknown view '{view}'")
    return xschem_netlist(SCH)


def _run(tb, corner, nets, short):
    # 900 s: the full-form break-before-make transient (5 ps steps) of the extracted layout
    # (~1200 parasitic R) takes minutes on a shared machine; a hang still ends as an error
    return runner.run_deck(TB / tb, corner, includes=nets, params={"vcm": VCM}, short=short,
                           pads=True, timeout=900)


def _db_at(r, raw, num, den, f0):
    f = np.real(r.vec(raw, "frequency"))
    h = np.abs(r.vec(raw, num) / r.vec(raw, den))
    return 20 * np.log10(cm.interp_at(f, h, f0)), f, h


def measure(corner: Corner, short: bool = True, view: str = "schematic") -> dict[str, float]:
    mnet = netlist(view)
    onet = opamp.netlist(view)
    out = {}

    r = _run("tb_mux_dc.spice", corner, [mnet], short)
    vin = np.real(r.vec("ron.raw", "v(in3)"))
    ron = (vin - np.real(r.vec("ron.raw", "v(com)"))) / 10e-6
    m = (vin >= SIG_LO - 1e-9) & (vin <= SIG_HI + 1e-9)
    out["mux_ron_ohm"] = float(np.max(ron[m]))
    out["mux_ron_mid_ohm"] = float(np.interp(VCM, vin, ron))
    out["mux_leakage_na"] = float(abs(r.vec("leak.raw", "i(v3)")[0]) * 1e9)

    r = _run("tb_mux_ac.spice", corner, [mnet, onet], short)
    out["mux_crosstalk_db"], _, _ = _db_at(r, "xtalk.raw", "v(pad)", "v(s6)", F_IF)
    iso, _, _ = _db_at(r, "offiso.raw", "v(pad)", "v(s6)", F_IF)
    out["mux_off_isolation_db"] = -iso
    _, f, h = _db_at(r, "pathbw.raw", "v(pad)", "v(s5)", 1e3)
    db = 20 * np.log10(h / h[0])
    out["mux_path_bw_mhz"] = cm.crossing(f, db, -3.0) / 1e6

    r = _run("tb_mux_bbm.spice", corner, [mnet], short)
    t = np.real(r.vec("bbm.raw", "time"))
    on = {k: np.real(r.vec("bbm.raw", f"v(x1.on{k})")) for k in range(8)}
    half = corner.vdd / 2
    gaps = []
    for t0, old, new in ((20e-9, 0, 7), (60e-9, 7, 0)):
        w = (t >= t0) & (t < t0 + 35e-9)
        t_off = cm.crossing(t[w], on[old][w], half, logx=False)
        t_on = cm.crossing(t[w], -on[new][w], -half, logx=False)
        gaps.append((t_on - t_off) * 1e9)
    out["mux_bbm_gap_ns"] = float(min(gaps))
    out["mux_glitch_v"] = float(max(np.max(on[k][t > 1e-9]) for k in range(1, 7)))
    return out
