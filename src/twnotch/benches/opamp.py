"""Two-stage Miller op-amp test buffer (design/opamp/opamp.sch) driving the kit's analog IO pad,
0.25 pF pad metal and a 10 pF || 1 Mohm probe. Benches in design/opamp/tb/; Python only reads
the raw files ngspice writes and measures them."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import env, runner
from ..corners import Corner, mismatch
from . import _common as cm
from ..netlist import xschem_netlist

LAYOUT_VIEW = True  # post-layout re-simulation is signed off (issue 9)
BENCH = "opamp: open-loop gain, Middlebrook loop gain in the real unity-gain loop, PSRR, swing, step, MC offset"
SCH = env.REPO / "design" / "opamp" / "opamp.sch"
TB = env.REPO / "design" / "opamp" / "tb"
VCM = 0.6            # mid-supply common mode for gain / loop / PSRR / step figures
SWING_TOL = 10e-3    # follower error that bounds the output swing


def netlist(view: str = "schematic") -> Path:
    if view == "layout":        # extracted layout (twnotch pex opamp): same subcircuit and ports
        from .. import magic
        return magic.extracted_netlist("opamp")
    if view != "schematic":
        raise ValueError(f"opamp: unknown view '{view}'")
    return xschem_netlist(SCH)


def _run(tb, corner, net, short, **kw):
    params = {"vcm": VCM}
    params.update(kw.pop("params", {}))
    kw.setdefault("timeout", 900)   # full-form transients on a shared machine; a hang still errors
    return runner.run_deck(TB / tb, corner, includes=[net], params=params, short=short,
                           pads=True, **kw)


def loop_gain(r: runner.RunResult):
    """Middlebrook double injection: T = (Tv*Ti - 1)/(Tv + Ti + 2)."""
    f = np.real(r.vec("lg_v.raw", "frequency"))
    tv = -r.vec("lg_v.raw", "v(pad)") / r.vec("lg_v.raw", "v(x)")
    iz = r.vec("lg_i.raw", "i(vz)")           # current from x through the probe into the driver side
    ti = iz / (1.0 - iz)                        # driver-side over load-side current, Iz = 1 A
    return f, (tv * ti - 1.0) / (tv + ti + 2.0)


def loop_figures(f, t) -> dict:
    db = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    ugf = cm.crossing(f, db, 0.0)
    pm = float("nan") if not np.isfinite(ugf) or db[0] < 0 else 180.0 + cm.interp_at(f, ph, ugf)
    return {"loop_gain_dc_db": float(db[0]), "ugf_mhz": ugf / 1e6, "phase_margin_deg": pm}


def measure_loop(corner: Corner, short: bool = True, net: Path | None = None) -> dict:
    r = _run("tb_loopgain.spice", corner, net or netlist(), short)
    return loop_figures(*loop_gain(r))


def measure(corner: Corner, short: bool = True, view: str = "schematic") -> dict[str, float]:
    net = netlist(view)
    out = measure_loop(corner, short, net)

    r = _run("tb_openloop.spice", corner, net, short)
    f = np.real(r.vec("ol.raw", "frequency"))
    g = np.abs(r.vec("ol.raw", "v(pad)"))
    out["dc_gain_db"] = 20 * np.log10(cm.interp_at(f, g, 10.0))

    r = _run("tb_psrr.spice", corner, net, short)
    f = np.real(r.vec("psrr.raw", "frequency"))
    out["psrr_db"] = -20 * np.log10(cm.interp_at(f, np.abs(r.vec("psrr.raw", "v(pad)")), 10e3))

    r = _run("tb_swing.spice", corner, net, short)
    out["opamp_current_ua"] = (-float(r.vec("swing_op.raw", "i(vdd)")[0]) - 10e-6) * 1e6
    vin = np.real(r.vec("swing.raw", "v(inp)"))
    err = np.real(r.vec("swing.raw", "v(pad)")) - vin
    err = err - np.interp(VCM, vin, err)
    ok = np.abs(err) <= SWING_TOL
    i0 = int(np.argmin(np.abs(vin - VCM)))
    lo = hi = i0
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(vin) - 1 and ok[hi + 1]:
        hi += 1
    out["opamp_swing_v"] = float(vin[hi] - vin[lo])
    out["opamp_swing_lo_v"] = float(vin[lo])
    out["opamp_swing_hi_v"] = float(vin[hi])

    r = _run("tb_tran.spice", corner, net, short)
    t = np.real(r.vec("tran.raw", "time"))
    v = np.real(r.vec("tran.raw", "v(pad)"))
    out.update(step_figures(t, v))

    if corner.name not in mc_corners():
        return out          # the offset row is specified at its own corner set only
    offs = offset_samples(corner, short, net)
    out["opamp_offset_mean_mv"] = float(np.mean(offs) * 1e3)
    out["opamp_offset_sigma_mv"] = float(np.std(offs, ddof=1) * 1e3)
    return out


def mc_corners() -> tuple:
    """Corners of the spec's offset row (spec/opamp.toml, opamp_offset_sigma_mv): the 200-run
    Monte Carlo is run where the row is checked, not at every corner of the full set."""
    from .. import spec
    from ..corners import SETS
    rows = [r for r in spec.load() if r.name == "opamp_offset_sigma_mv"]
    return tuple(SETS[rows[0].corners]) if rows else tuple(SETS["full"])


def offset_samples(corner: Corner, short: bool = True, net: Path | None = None) -> np.ndarray:
    """Fixed-seed Monte Carlo offsets (V) of the unity-gain buffer, mismatch sections loaded."""
    r = _run("tb_offset_mc.spice", mismatch(corner), net or netlist(), short, timeout=1500)
    return np.real(r.vec("offset.raw", "offs"))


def measure_offset(corner: Corner, short: bool = True) -> float:
    return float(np.std(offset_samples(corner, short), ddof=1) * 1e3)


def step_figures(t, v, t_up=1e-6, t_dn=3e-6, tol=1e-3) -> dict:
    res = {}
    slews, settles = [], []
    for t0, t1 in ((t_up, t_dn), (t_dn, 5e-6)):
        m = (t >= t0) & (t < t1 - 1e-9)
        tt, vv = t[m], v[m]
        v0, vf = float(np.interp(t0 - 1e-9, t, v)), float(vv[-1])
        a, b = v0 + 0.2 * (vf - v0), v0 + 0.8 * (vf - v0)
        rising = vf > v0
        s = vv if rising else -vv
        ta = cm.crossing(tt, -s, -(a if rising else -a), logx=False)
        tb = cm.crossing(tt, -s, -(b if rising else -b), logx=False)
        slews.append(abs(b - a) / (tb - ta) / 1e6)
        outside = np.where(np.abs(vv - vf) > tol)[0]
        settles.append((tt[outside[-1] + 1] - t0) * 1e9 if len(outside) and outside[-1] + 1 < len(tt) else float("nan"))
    res["slew_v_per_us"] = float(min(slews))
    res["settling_ns"] = float(max(settles))
    return res
