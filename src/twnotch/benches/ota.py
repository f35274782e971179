"""OTA + replica loop benches (issue 6): design/ota/{ota,replica_loop}.sch, benches in design/ota/tb/.

measure() runs, at one corner:
  tb/ota_open_loop.spice  open-loop DC gain at the closed-loop vtail point, OTA supply current
  tb/replica_loop.spice   loop gain T by a Tian/Middlebrook double-injection probe in the real
                          (closed) loop, PSRR of the tail current, tail error, DAC-step settling
  tb/ota_offset_mc.spice  fixed-seed mismatch Monte Carlo of the OTA's input offset in the loop
  tb/lna_loop.spice       the loop in its real place, the LNA board with the real tail DAC: the Tian loop
                          gain at codes LNA_CODES
  tb/lna_codes.spice      the same: the LNA tail's current against 10 x the DAC current over the 64 codes
                          (the codes stepped in a slow transient)
and returns figures named as the rows of spec/ota.toml."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from .. import corners as C
from .. import env, netlist, runner

LAYOUT_VIEW = True  # post-layout re-simulation is signed off (issue 9)
BENCH = "ota: open-loop gain, Tian loop gain, PSRR, tail error, DAC step, offset MC"
DESIGN = env.REPO / "design" / "ota"
TB = DESIGN / "tb"
ISET = 45e-6           # DAC current into pin iref (bench source): mid code of design/idac
RATIO = 10             # tail / iref: MR2:MR1 = 2 (replica at 2 iref), Mt : MREP = 10 : 2 fingers of 4 um
STEP = 0.75            # DAC code step: iset -> 0.75 iset
TSTEP = 2e-6
SEED = 20240611
LNA_CODES = (0, 32, 63)     # tail DAC codes at which the loop gain is measured in the LNA
CODE_HOLD = 5e-6            # lna_codes.spice: time each DAC code is held in the transient code sweep
SETTLE_TOL_PCT = 0.002      # largest drift of the LNA tail error (percent points) over the last quarter of a step
ACOP_TOL_PCT = 0.05         # loop-gain operating points against the code sweep: tail current within this
LNA_SCA = (7, 7)            # notch / dummy SCA codes in lna_loop.spice (the tt trim; the loop does not see them)
RNC_LINE = re.compile(r"^(XRNC\s+xnc\s+vss\s+vss\s+rppd\s+w=\S+\s+l=)\S+(\s.*)$", re.M)
OTA_LINE = re.compile(r"^(XOTA\s+\S+\s+\S+\s+)(\S+)(\s+)(\S+)(\s+)(\S+)(\s+ota\s*)$", re.I | re.M)


def netlists(fault: str = "", view: str = "schematic") -> dict[str, Path]:
    """Write build/netlist/ota/sim/{replica_loop_lib,replica_loop_probe}[_<fault>].spice.
    *_probe: the same drawn loop with the OTA output net renamed vtail_ota and brought out as a
    sixth port, so the bench closes the loop through the Tian probe.
    fault='swap': the OTA's inputs exchanged (planted fault: positive feedback).
    fault='ncasc_high': the NMOS cascode bias raised back to RNC = 0.5/78 um (planted fault: the output
    cascode MNC2 in triode at the hot ff corners, DC gain < 60 dB)."""
    import os
    out = env.BUILD / "netlist" / "ota" / "sim" / f"p{os.getpid()}"   # derived netlists: one folder
    out.mkdir(parents=True, exist_ok=True)                            # per process, never shared
    if view == "layout":        # extracted layout (twnotch pex ota): same subcircuits and ports
        from .. import magic
        src = magic.extracted_netlist("ota").read_text()
    elif view == "schematic":
        src = netlist.xschem_netlist(DESIGN / "replica_loop.sch").read_text()
    else:
        raise ValueError(f"ota: unknown view {view!r}")
    m = OTA_LINE.search(src)
    if not m:
        raise RuntimeError("replica_loop netlist: OTA instance line XOTA not found")
    if fault == "swap":
        src = OTA_LINE.sub(lambda m: m.group(1) + m.group(4) + m.group(3) + m.group(2) + m.group(5)
                           + m.group(6) + m.group(7), src)
    elif fault == "ncasc_high":
        # the NMOS cascode bias of 0028860 (RNC 0.5/78 um, nc ~0.1 V higher): MNC2 leaves saturation at hot ff
        src, n = RNC_LINE.subn(lambda m: m.group(1) + "78e-6" + m.group(2), src)
        if n != 1:
            raise RuntimeError("ota netlist: RNC line not found for fault ncasc_high")
    elif fault:
        raise ValueError(f"unknown fault {fault!r}")
    probe = OTA_LINE.sub(lambda m: m.group(1) + m.group(2) + m.group(3) + m.group(4) + m.group(5)
                         + "vtail_ota" + m.group(7), src)
    probe, n = re.subn(r"^\.subckt replica_loop vdd vss iref vtail vref\s*$",
                       ".subckt replica_loop_probe vdd vss iref vtail vref vtail_ota", probe, flags=re.M)
    if n != 1:
        raise RuntimeError("replica_loop netlist: unexpected .subckt line (port order changed?)")
    # the same loop, same subckt name and ports, with the probe inside (for the LNA board, lna_loop.spice)
    inline = OTA_LINE.sub(lambda m: m.group(0).rstrip() + "\nVprobe vtail vtail_ota dc 0 ac 0\n"
                          "Iprobe 0 vtail_ota dc 0 ac 0", probe.replace(
                              ".subckt replica_loop_probe vdd vss iref vtail vref vtail_ota",
                              ".subckt replica_loop vdd vss iref vtail vref"))
    sfx = (f"_{fault}" if fault else "") + ("_layout" if view == "layout" else "")
    lib, prb = out / f"replica_loop_lib{sfx}.spice", out / f"replica_loop_probe{sfx}.spice"
    inl = out / f"replica_loop_inline{sfx}.spice"
    lib.write_text(src)
    prb.write_text(probe)
    inl.write_text(inline)
    return {"lib": lib, "probe": prb, "inline": inl}


def open_loop(corner, short=True, nets=None):
    nets = nets or netlists()
    r = runner.run_deck(TB / "ota_open_loop.spice", corner, includes=[nets["lib"]], short=short,
                        params={"iset": ISET})
    d = r.raw("ol_dc.raw")
    vo, vid, vt = d["v(out)"], d["vid"], float(d["v(vtail)"][0])
    g = np.gradient(vo, vid)
    if not (vo.min() < vt < vo.max()):
        raise runner.SimulationError(f"{r.name}: OTA output never reaches vtail={vt:.3f} V in the sweep")
    j = int(np.argmin(np.abs(vo - vt)))
    op = r.raw("ol_op.raw")
    return {"dc_gain_db": float(20 * np.log10(abs(g[j]))),
            "ota_current_ua": float(abs(op["i(iota)"][0]) * 1e6),
            "_gain_sign": float(np.sign(g[j])), "_vid": vid, "_vo": vo, "_vtail": vt}


def loop_gain_figs(f, T):
    mag = 20 * np.log10(np.abs(T))
    ph = np.degrees(np.unwrap(np.angle(T)))
    if mag[0] <= 0:
        return {"ugf_mhz": 0.0, "phase_margin_deg": -180.0, "loop_gain_db": float(mag[0])}
    k = np.where(mag < 0)[0]
    if not len(k):
        raise runner.SimulationError("loop gain never falls below 0 dB in the sweep")
    i = int(k[0])
    fu = float(np.exp(np.interp(0, [mag[i], mag[i - 1]], [np.log(f[i]), np.log(f[i - 1])])))
    phu = float(np.interp(np.log(fu), np.log(f[i - 1:i + 1]), ph[i - 1:i + 1]))
    # T is the return ratio (Middlebrook): stable loop => T(0) > 0 (phase 0), PM = 180 + phase at UGF.
    turns = 360.0 * np.round(ph[0] / 360.0)
    ph0, phu = ph[0] - turns, phu - turns
    if abs(ph0) > 90:        # T(0) negative: the loop's feedback is positive, no margin at all
        return {"ugf_mhz": fu / 1e6, "phase_margin_deg": -180.0, "loop_gain_db": float(mag[0])}
    pm = 180.0 + phu
    return {"ugf_mhz": fu / 1e6, "phase_margin_deg": float(pm), "loop_gain_db": float(mag[0])}


def replica_loop(corner, short=True, nets=None):
    nets = nets or netlists()
    r = runner.run_deck(TB / "replica_loop.spice", corner, includes=[nets["probe"]], short=short,
                        params={"iset": ISET, "tstep": TSTEP})
    op = r.raw("rl_op.raw")
    itail = abs(float(op["i(itail)"][0]))
    d = r.raw("stb.raw")
    f, T = np.real(d["frequency"]), d["t"]
    lg = loop_gain_figs(f, T)
    # supply ripple -> relative tail-current ripple, per relative supply ripple, up to 1 MHz
    p = r.raw("psrr.raw")
    fp = np.real(p["frequency"])
    rel = np.abs(p["i(itail_ac)"]) / itail * corner.vdd
    band = fp <= 1e6
    psrr = float(-20 * np.log10(rel[band].max()))
    s = r.raw("step.raw")
    t, it = np.real(s["time"]), np.abs(np.real(s["i(itail)"]))
    final = float(it[-1])
    before = float(np.interp(TSTEP * 0.95, t, it))
    tol = 0.01 * abs(before - final)            # 1 % of the step
    out = np.where(np.abs(it - final) > tol)[0]
    t_last = float(t[out[-1]]) if len(out) else TSTEP
    settle = max(0.0, t_last - TSTEP)
    if t_last >= t[-1] * 0.98:
        settle = float("inf")
    err0 = itail / (RATIO * ISET) - 1
    err1 = final / (RATIO * ISET * STEP) - 1
    return {**lg, "psrr_db": psrr, "settling_us": settle * 1e6,
            "tail_error_pct": 100 * max(abs(err0), abs(err1)),
            "_itail_ua": itail * 1e6, "_itail_step_ua": final * 1e6, "_f": f, "_T": T,
            "_fp": fp, "_rel": rel, "_t": t, "_it": it}


def offset_mc(corner, short=True, nets=None):
    nets = nets or netlists()
    r = runner.run_deck(TB / "ota_offset_mc.spice", C.mismatch(corner), includes=[nets["lib"]],
                        short=short, params={"iset": ISET, "seed": SEED}, timeout=600)
    d = r.raw("mc.raw")
    vos = np.real(d["vos"]) * 1e3
    it = np.abs(np.real(d["itail"]))
    return {"ota_offset_sigma_mv": float(np.std(vos, ddof=1)),
            "ota_offset_worst_mv": float(np.max(np.abs(vos))),
            "_vos_mv": vos, "_tail_err_mc_pct": 100 * (it / (RATIO * ISET) - 1)}


def _code_steps(r, thold, ncodes):
    """Tail and DAC current at the end of each code step of the transient code sweep (tail_tran.raw: code c held
    from (ncodes - 1 - c) thold to (ncodes - c) thold). Returns, for codes 0..ncodes-1 upward, itail, idac, and the
    drift of the tail error (percent points) and of itail (percent) over the last quarter of each step."""
    d = r.raw("tail_tran.raw")
    t, code = np.real(d["time"]), np.real(d["code"])
    it, idac = np.abs(np.real(d["i(itail)"])), np.abs(np.real(d["i(idac)"]))
    c = np.arange(ncodes)
    ts = (ncodes - c) * thold                  # end of code c's step (a breakpoint of the code pwl)
    tq = ts - thold / 4
    if t[-1] < ts.max() * (1 - 1e-9) or np.abs(np.interp(ts, t, code) - c).max() > 1e-3 \
            or np.abs(np.interp(tq, t, code) - c).max() > 1e-3:
        raise runner.SimulationError(f"{r.name}: the transient code sweep does not hold codes 0..{ncodes - 1} "
                                     f"at the sample times (thold {thold:g} s)")
    i1, d1, i0, d0 = (np.interp(ts, t, it), np.interp(ts, t, idac), np.interp(tq, t, it), np.interp(tq, t, idac))
    drift = 100 * (i1 / (RATIO * d1) - i0 / (RATIO * d0))
    return i1, d1, drift, 100 * (i1 / i0 - 1)


def lna_loop(corner, short=True, nets=None):
    """The loop in the LNA: loop gain and phase margin at LNA_CODES (tb/lna_loop.spice, worst reported), and the
    tail error against 10 x the DAC current over every code (tb/lna_codes.spice: the codes stepped in a
    transient, each step's end sampled once the loop has settled). A loop without negative feedback at some
    code (T(0) not a positive gain) does not hold the tail: the code sweep is not run and the tail error is
    reported as infinite (a failing figure)."""
    from . import lna
    nets = nets or netlists()
    # the LNA bench's own netlists, the loop's replaced by the same loop with the probe inside
    incs = [nets["inline"] if Path(f).name == "replica_loop.spice" else f for f in lna.includes()]
    if nets["inline"] not in incs:
        raise RuntimeError("lna.includes() has no replica_loop.spice to replace")
    p = dict(lna.BOARD)
    p.update(lna.trim_params(LNA_SCA[0], LNA_SCA[1], LNA_CODES[1]))
    r = runner.run_deck(TB / "lna_loop.spice", corner, includes=incs, short=short, params=p, pads=True,
                        timeout=600, extra_text=lna._compose(tl=LNA_CODES))
    figs, curves = [], []
    for i, _ in enumerate(LNA_CODES):
        s = r.raw(f"stb_{i}")
        f, T = np.real(s["frequency"]), s["t"]
        figs.append(loop_gain_figs(f, T))
        curves.append((f, T))
    k = int(np.argmin([g["phase_margin_deg"] for g in figs]))
    out = {"lna_loop_pm_deg": figs[k]["phase_margin_deg"],
           "lna_loop_ugf_mhz": min(g["ugf_mhz"] for g in figs),
           "_lna_pm": [g["phase_margin_deg"] for g in figs], "_lna_ugf": [g["ugf_mhz"] for g in figs],
           "_lna_t0_db": [g["loop_gain_db"] for g in figs], "_lna_curves": curves, "_lna_seconds": [r.seconds]}
    if any(g["phase_margin_deg"] <= -180.0 for g in figs):
        # positive feedback or no loop gain: no code sweep (a transient of a latching loop only runs into the
        # timeout); the loop does not hold the tail at all
        out.update(lna_tail_error_pct=float("inf"), _lna_regulates=False)
        return out
    acop = {int(m.group(1)): abs(float(m.group(2))) for m in re.finditer(r"^acop\s+(\d+)\s+(\S+)", r.log, re.M)}
    if sorted(acop) != list(range(len(LNA_CODES))):
        raise runner.SimulationError(f"{r.name}: the loop-gain operating points were not reported (acop lines)")
    rc = runner.run_deck(TB / "lna_codes.spice", corner, includes=incs, short=short, params=p, pads=True,
                         timeout=900, extra_text=f".control\nset thold={CODE_HOLD}\n.endc")
    it, idac, drift, idrift = _code_steps(rc, CODE_HOLD, lna.TAIL_CODES)
    if np.abs(drift).max() > SETTLE_TOL_PCT:
        j = int(np.argmax(np.abs(drift)))
        raise runner.SimulationError(f"{rc.name}: the loop has not settled at the end of code {j}'s step: the tail "
                                     f"error moved {drift[j]:+.4f} % in the last {CODE_HOLD / 4 * 1e6:g} us "
                                     f"(tolerance {SETTLE_TOL_PCT} %)")
    # the loop gain's operating points (fresh, one per code) must be the code sweep's: one solution of the loop
    op_dev = [100 * (acop[i] / it[c] - 1) for i, c in enumerate(LNA_CODES)]
    if max(abs(x) for x in op_dev) > ACOP_TOL_PCT:
        raise runner.SimulationError(f"{r.name}: the loop-gain operating points' tail currents differ from the "
                                     f"code sweep's by {[round(x, 4) for x in op_dev]} % at codes {LNA_CODES}")
    err = it / (RATIO * idac) - 1
    out.update({"lna_tail_error_pct": float(100 * np.abs(err).max()), "_lna_regulates": True,
                "_lna_drift_pct": drift, "_lna_itail_drift_pct": idrift, "_lna_acop_dev_pct": op_dev,
                "_lna_seconds": [r.seconds, rc.seconds],
                "_lna_itail_ua": it * 1e6, "_lna_idac_ua": idac * 1e6, "_lna_err_pct": 100 * err})
    return out


def measure(corner, short: bool = True, view: str = "schematic", detail: bool = False) -> dict:
    if isinstance(corner, str):
        corner = C.get(corner)
    nets = netlists(view=view)
    figs = {}
    figs.update(open_loop(corner, short, nets))
    figs.update(replica_loop(corner, short, nets))
    figs.update(offset_mc(corner, short, nets))
    figs.update(lna_loop(corner, short, nets))
    return figs if detail else summary(figs)


KEEP_DETAIL = True   # bench.run keeps the detail beside the record (tests/test_ota.py checks it)


def summary(figs: dict) -> dict:
    """The figures of measure(detail=True) that measure() reports."""
    return {k: v for k, v in figs.items() if not k.startswith("_") and k != "loop_gain_db"}
