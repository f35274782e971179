"""LNA + image-reject notch benches (issue 4).

ngspice does every analysis (design/lna/tb/*.spice); this module writes the per-run parameters,
runs the decks in parallel and reduces the raw/Touchstone files to the spec figures."""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from .. import env
from ..corners import Corner
from ..runner import parallel, run_deck, SimulationError

BENCH = "design/lna/tb: lna_sp (S, mu), lna_ac (gain, image rejection, NF), lna_iip3 (two-tone), lna_osc (start-up)"
DESIGN = env.REPO / "design" / "lna"
TB = DESIGN / "tb"
PORTS = ["in", "vtail", "vdd", "gnd", "out", "ntank", "ntankd", "vtn"]   # order lna_board.spice instantiates

BAND = (2400e6, 2441.75e6, 2483.5e6)          # low edge, centre, high edge
IF = 110e6
# Spirals: the design record twnotch.inductor.design (so layout/LVS draw what is simulated), model of
# twnotch.inductor (Yue-Wong pi, Rs at 2.4 GHz).  Q derating: the model has no current crowding (docs/
# inductor.md: Q is an upper estimate), so every spiral gets an extra series R = QEXTRA x its model Rs,
# i.e. Q x 1/(1 + QEXTRA) = 0.8 x model Q at 2.4 GHz.
QEXTRA = 0.25
# SCA: a segmented array on ntankd (design/lna/tb/lna_board.spice, docs/sca.md): fine segment
# design/sca/sca_fine.sch (5 bits, code k) and coarse segment design/sca/sca.sch (4 bits, code kd).
SCA_CODES = 16             # coarse segment codes
SCA_FINE_CODES = 32        # fine segment codes
# Tail DAC: the real design/idac (6-bit code t, bits t0..t5 in lna_board.spice) sinking the OTA replica
# loop's reference (design/ota/replica_loop.sch), which holds the tail at 10 x the DAC current.
# tail_current(t) = TAIL_I0 + t x TAIL_LSB is the DAC's nominal (tt) current, for reports only: the benches
# simulate the drawn DAC at each corner (docs/idac.md).
TAIL_I0, TAIL_LSB, TAIL_CODES = 28.8e-6, 0.597e-6, 64   # 6-bit DAC, RREF 380 um: ~29-66 uA at tt (docs/idac.md)
TMAX_DIV = 1               # two-tone: simulator max step = record step / TMAX_DIV
NPTS_FULL = 16384          # two-tone record points, full form (3 MHz spacing: 20.3 ps grid, 20 per RF cycle)
SETTLE_FULL = 100e-9       # two-tone settling before the record, full form
SETTLE_SHORT = 20e-9       # two-tone settling before the record, short form (40 and 150 ns gave the same IM3)
MAX_PROCS = 3              # at most three ngspice processes at once (shared machine)
# Board matching for the tile's pad capacitance (docs/lna.md, "Re-centring for the pad capacitance"):
# lg = 0402 wire-wound 6.2 nH (E24; e.g. Coilcraft 0402HP-6N2 / Murata LQW15AN6N2; 5.6 nH with Cd 22 um, 6 nH with
# 31 fF pads): the larger series reactance moves the input's lossless reflection at ~2.1 GHz away from the
# negative-resistance region of the fast cold corner, so that lna_core keeps Cd 21 um (as drawn; 22 um cost
# 0.25 dB of NF at ss_85_lo),
# cm = 1.2 pF 0402 C0G shunt at the connector side of Lg (L-match: ~26 ohm at the pad -> 50 ohm),
# lo = 4.7 nH 0402 wire-wound (e.g. 0402HP-4N7 / LQW15AN4N7) shunt from the output bond wire's board end to a DC block (resonates the output pad net).
# ngw = 6 ground bond wires (the three VSS pads vss, vss_rfi2, vss_rfo double-bonded; was 3): stability with the
# pad capacitance (docs/lna.md: 8-9 wires cost the ff notch range).
BOARD = dict(lg=6.2e-9, qg=40, cm=1.2e-12, lo=4.7e-9, qo=40, ngw=6, cpadi=365e-15, cpado=363e-15, lbw=1e-9, rbw=0.2)
# The two segments' instance parameters (unit-cap side wc, switch width per unit wsw), both on the dummy
# tank ntankd (docs/sca.md); each equals its symbol's defaults (design/sca/sca_fine.sym, sca.sym).
SCA_FINE = dict(wc=1.45e-6, wsw=0.9e-6)
SCA_COARSE = dict(wc=7.6e-6, wsw=20.3e-6)   # 7.5 / 20 um before 2026-12-16 18:50 UTC (issue 5: tuning margin, docs/sca.md)
BOARD.update(scaf_wc=SCA_FINE["wc"], scaf_wsw=SCA_FINE["wsw"], scad_wc=SCA_COARSE["wc"], scad_wsw=SCA_COARSE["wsw"])
# cpadi/cpado: metal capacitance of the rf_in/rf_out pad nets of the tile, which the kit's IOPadAnalog
# SPICE (ESD devices only) lacks, extracted by Magic from the built tile (design/tile/layout/padcap.py,
# issue 10): bond pad + bridge 138.5 fF, the IO cell's pad-net metal 193.6 fF, route from the LNA pin
# (Metal5 escape, via stacks, 10 um TopMetal2 line) 32.8 / 30.9 fF -> 364.9 / 363.0 fF.
# tests/test_tile.py (pad capacitance) re-extracts them from the tile and fails if these differ by more than
# 5 %.  (Before: 31 fF, a bare 80x80 um TopMetal2 plate.  With the extracted values the tt short form loses
# the input match and ~7 dB of gain: docs/pad-ring.md section 4.)


def sca_params(code: int, coded: int | None = None) -> dict:
    """Bench parameters of the two SCA segments (code bits): fine code `code` (0..31), coarse code `coded` (0..15)."""
    coded = code // 2 if coded is None else coded
    if not 0 <= code < SCA_FINE_CODES:
        raise ValueError(f"fine SCA code {code} outside 0..{SCA_FINE_CODES - 1}")
    if not 0 <= coded < SCA_CODES:
        raise ValueError(f"coarse SCA code {coded} outside 0..{SCA_CODES - 1}")
    p = {f"sb{k}": (code >> k) & 1 for k in range(5)}
    p.update({f"sd{k}": (coded >> k) & 1 for k in range(4)})
    return p


def tail_current(tcode: int) -> float:
    return TAIL_I0 + tcode * TAIL_LSB


def trim_params(sca: int, scad: int, tcode: int) -> dict:
    """A trim state (fine SCA code, coarse SCA code, tail DAC code) as bench parameters."""
    p = sca_params(sca, scad)
    if not 0 <= tcode < TAIL_CODES:
        raise ValueError(f"tail code {tcode} outside 0..{TAIL_CODES - 1}")
    p["tcode"] = int(tcode)
    return p


def _spiral_text(model, sp) -> str:
    m = sp.model(2.4e9)
    rx = QEXTRA * m.Rs_ohm if hasattr(m, "Rs_ohm") else QEXTRA * m.as_dict()["Rs_ohm"]
    return (sp.spice_subckt(model + "_m") +
            f".subckt {model} p1 p2 sub\n* {model}: twnotch.inductor model + {rx:.4f} ohm series R "
            f"(Q derated by 1/(1+{QEXTRA}) for current crowding)\n"
            f"X1 p1 q sub {model}_m\nRcc q p2 {rx:.5f}\n.ends {model}\n")


def _write_if_changed(path: Path, text: str):
    """Shared netlists in build/lna/ are read by concurrent benches (several corners, trim-corners, the LNA
    bench): rewrite only when the text changes, and atomically (a reader never sees half a file; a plain
    write_text here made a concurrent run fail with 'unknown subckt ... sp_ls')."""
    from ..results import write_atomic
    if not (path.is_file() and path.read_text() == text):
        write_atomic(path, text)


def spiral_lib() -> Path:
    from ..inductor.design import DESIGN_SPIRALS, SCH_MODELS
    out = env.BUILD / "lna" / "spirals.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    _write_if_changed(out, "".join(_spiral_text(SCH_MODELS[role], sp) for role, sp in DESIGN_SPIRALS.items()))
    return out


def core_netlist(view: str = "schematic", sch: Path | None = None) -> Path:
    """lna_core as a .subckt (a faulted copy of the schematic keeps the subcircuit's name)."""
    if view == "layout":
        # extracted lna_core (Magic RC, MOS pre_layout=0, spirals as their models on their pins)
        from .. import lna_layout, magic
        p = magic.out_dir("lna") / "lna_core_extracted.spice"
        with magic.locked(magic.out_dir("lna")):
            if not p.is_file():
                p = lna_layout.extracted_core()
        return p
    if view != "schematic":
        raise SimulationError(f"lna: unknown view '{view}'")
    from ..netlist import xschem_netlist
    sch = Path(sch or DESIGN / "lna_core.sch")
    sym = sch.with_suffix(".sym")
    if not sym.is_file():            # a renamed (e.g. faulted) copy: the pin order comes from lna_core.sym
        sym.write_text((DESIGN / "lna_core.sym").read_text())
    for f in ("spiral.sym",):
        if not (sch.parent / f).is_file():
            (sch.parent / f).write_text((DESIGN / f).read_text())
    txt = xschem_netlist(sch).read_text()
    txt = re.sub(rf"^(\.subckt|\.ends)\s+{re.escape(sch.stem)}\b", r"\1 lna_core", txt, flags=re.M)
    m = re.search(r"^\.subckt\s+lna_core\s+(.*)$", txt, re.M)
    if not m or m.group(1).split() != PORTS:
        raise SimulationError(f"lna_core netlist from {sch} has ports {m.group(1) if m else None}, benches expect {PORTS}")
    out = env.BUILD / "lna" / f"{sch.stem}.spice"
    _write_if_changed(out, txt)
    return out


def includes(view: str = "schematic", sch: Path | None = None) -> list[Path]:
    """The netlists every LNA bench includes: spiral models, the SCA (design/sca/sca.sch), the tail DAC
    (design/idac/idac.sch), the OTA replica loop (design/ota/replica_loop.sch) and lna_core; in the layout
    view the extracted core, SCA segments and DAC (twnotch.lna_layout)."""
    from . import sca
    from ..netlist import xschem_netlist
    loop = xschem_netlist(env.REPO / "design" / "ota" / "replica_loop.sch")
    if view == "layout":
        # the layout view: the extracted core and the extracted SCA segments and DAC of the same layout
        # (the replica loop is a block of its own, issue 6/9); the SCA cells are drawn at one parameter set
        from .. import lna_layout, magic
        for cell, key in (("sca_fine", "scaf"), ("sca", "scad")):
            d = lna_layout.drawn_params(cell)
            if any(not math.isclose(BOARD[f"{key}_{k}"], d[k], rel_tol=1e-9) for k in ("wc", "wsw")):
                raise SimulationError(f"lna layout view: the bench's {cell} (wc, wsw) = ({BOARD[key + '_wc']}, "
                                      f"{BOARD[key + '_wsw']}) differ from the drawn cell's {d}")
        core = core_netlist(view, sch)
        with magic.locked(magic.out_dir("lna")):
            parts = lna_layout.extracted_parts()
        return [spiral_lib(), parts, loop, core]
    return [spiral_lib(), sca.netlists(), xschem_netlist(env.REPO / "design" / "idac" / "idac.sch"),
            loop, core_netlist(view, sch)]


def _run(bench, c, incs, params, short, tag, extra=""):
    p = dict(BOARD)
    p.update(params)
    return run_deck(TB / bench, c, name=f"lna/{Path(bench).stem}{tag}/{c.name}", includes=incs,
                    params=p, short=short, pads=True, timeout=900 if short else 7200,
                    extra_text=extra)


def _db(x):
    return 20 * np.log10(np.abs(x))


# ---- individual benches (module-level so the process pool can pickle them) ----
def job_trim(c, incs, short, points, tag="", fcs=BAND, seed=None):
    """One ngspice run: gain (dB) at the channel's RF and image for each point (tail, sca, scad, channel),
    channel = index into the RF frequencies fcs.  Returns {(tail, sca, scad, ch): (gRF, gIM)}."""
    p = trim_params(0, 0, 0)
    p.update(itoff=TAIL_I0, itlsb=TAIL_LSB, fif=IF)
    pts = list(points)
    fcl = [round(f) for f in fcs] + [round(fcs[-1])] * (len(fcs) < 2)     # a 1-element vector is a scalar
    extra = seed_text(seed) + _compose(fcl=fcl, tl=[q[0] for q in pts], kl=[q[1] for q in pts],
                     kdl=[q[2] for q in pts], cl=[q[3] for q in pts])
    r = _run("lna_trim.spice", c, incs, p, short, tag, extra)
    out = {}
    for line in (r.run_dir / "trim.txt").read_text().splitlines():
        f = line.split()
        if f and f[0] == "TRIM":
            out[tuple(int(round(float(x))) for x in f[1:5])] = (float(f[5]), float(f[6]))
    missing = [q for q in pts if tuple(q) not in out]
    if missing:
        raise SimulationError(f"lna trim table: {len(missing)} points missing (e.g. {missing[0]}) in {r.run_dir}")
    return out


def seed_text(seed) -> str:
    """Monte Carlo: a .control block run first that re-draws the kit's mismatch parameters from `seed`
    (the corner must use the *_mismatch sections); every deck of one run gets the same draw."""
    return "" if seed is None else f".control\nsetseed {int(seed)}\nreset\n.endc\n"


def _compose(**vecs) -> str:
    """A .control block (run before the bench's own) defining integer vectors in the const plot."""
    return (".control\nsetplot const\n" + "".join(f"compose {n} values {' '.join(str(int(x)) for x in v)}\n"
                                                  for n, v in vecs.items()) + ".endc")


def choose_trim(c, incs, short, fcs=BAND, zmap=None, tag="") -> tuple[dict, dict]:
    """Per-channel trim (notch SCA code, dummy SCA code, tail DAC code) by twnotch.trim: the notch zero of
    every code pair located from two sweeps, then the nearest pairs at the tail codes around their zero
    simulated at the channel's RF and image; the choice is the maximum rejection.
    Returns ({channel: (sca, scad, tail)}, {(tail, sca, scad, ch): (gRF dB, gIM dB)})."""
    from .. import trim
    zmap = zmap if zmap is not None else trim.prediction(c, incs, short, tag=tag)
    return trim.search(c, incs, short, fcs, zmap, tag=tag)


def job_sp(c, incs, short, trim, tag=""):
    import skrf
    r = _run("lna_sp.spice", c, incs, trim_params(*trim), short, tag)
    nw = skrf.Network(str(r.run_dir / "lna.s2p"))
    f, s = nw.f, nw.s
    band = (f >= BAND[0] - 1) & (f <= BAND[2] + 1)
    if band.sum() < 2:   # coarse grid: interpolate onto the band
        fb = np.linspace(BAND[0], BAND[2], 5)
        nwb = nw.interpolate(skrf.Frequency.from_f(fb, unit="hz"))
        sb = nwb.s
    else:
        sb = s[band]
    s11, s21, s12, s22 = s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return {"s11_db": float(_db(sb[:, 0, 0]).max()), "s12_db": float(_db(sb[:, 0, 1]).max()),
            "s21_db_centre": float(np.interp(BAND[1], f, _db(s21))), "s22_db": float(_db(sb[:, 1, 1]).max()),
            "mu_min": float(mu.min()), "k_min": float(k.min()), "_s2p": str(r.run_dir / "lna.s2p")}


def job_ac(c, incs, short, trim, tag="_c"):
    """|gain| curve 2.1-2.7 GHz and noise figure over the band at one trim state."""
    r = _run("lna_ac.spice", c, incs, trim_params(*trim), short, tag)
    f = np.real(r.vec("lna_ac.raw", "frequency"))
    gdb = _db(r.vec("lna_ac.raw", "gain"))
    fn = np.real(r.vec("lna_noise.raw", "frequency"))
    vin = np.abs(r.vec("lna_noise.raw", "inoise_spectrum"))   # V/sqrt(Hz) referred to the EMF of Vs
    kT0 = 1.380649e-23 * 290.0
    # the 50-ohm source resistor is noiseless: F = 1 + (input-referred added noise)/(4 k T0 Rs)
    nf = 10 * np.log10(1 + vin ** 2 / (4 * kT0 * 50.0))
    return {"nf_db_max": float(nf.max()), "nf_db_centre": float(np.interp(BAND[1], fn, nf)),
            "_f": f.tolist(), "_g": gdb.tolist(), "_fn": fn.tolist(), "_nf": nf.tolist()}


def job_tone(c, incs, short, trim, pin_dbm):
    """Two-tone transient at one input power.  Short form: 2420/2440 MHz (20 MHz spacing), full form
    2439/2442 MHz (3 MHz); both tones are integer multiples of the spacing df, the record after settling
    is exactly one period of df (so whole periods of both tones) sampled with a power-of-two number of
    points, so every tone and IM3 product falls on an FFT bin (rectangular window, no leakage)."""
    if short:
        df, f1, f2, npts, tsettle = 20e6, 2420e6, 2440e6, 4096, SETTLE_SHORT
    else:
        df, f1, f2, npts, tsettle = 3e6, 2439e6, 2442e6, NPTS_FULL, SETTLE_FULL
    ain = math.sqrt(10 ** (pin_dbm / 10) * 1e-3 * 8 * 50)   # EMF amplitude: Pavail = A^2/(8 Rs)
    tstep = 1 / (df * npts)
    tstop = tsettle + 1 / df
    r = _run("lna_iip3.spice", c, incs, {**trim_params(*trim), "ain": ain,
                                        "f1": f1, "f2": f2, "tstep": tstep, "tstop": tstop, "tmax": tstep / TMAX_DIV,
                                        "tsettle": tsettle - 4 * tstep}, short, f"_{pin_dbm:+.0f}")   # save from a little before the record
    t = np.real(r.vec("lna_iip3.raw", "time"))
    v = np.real(r.vec("lna_iip3.raw", "v(padout)"))
    grid = tsettle + np.arange(npts) * tstep
    if len(t) < 16 or t[0] > grid[0] + 1e-15 or t[-1] < grid[-1] - 1e-15:
        raise SimulationError(f"lna two-tone: the solution covers {t[0] if len(t) else 0:.4g}..{t[-1] if len(t) else 0:.4g} s, "
                              f"the record needs {grid[0]:.4g}..{grid[-1]:.4g} s")
    keep = np.concatenate(([True], np.diff(t) > 0))           # ngspice repeats breakpoint times
    v = CubicSpline(t[keep], v[keep])(grid)                    # cubic: linear interpolation left a spur floor
    spec = np.abs(np.fft.rfft(v)) * 2 / len(v)                 # rectangular window, whole periods
    fbin = np.fft.rfftfreq(len(v), tstep)
    amp = lambda fq: float(spec[np.argmin(np.abs(fbin - fq))])
    fund = 0.5 * (amp(f1) + amp(f2))
    im3 = 0.5 * (amp(2 * f1 - f2) + amp(2 * f2 - f1))
    return {"pin": pin_dbm, "fund_db": 20 * np.log10(fund), "im3_db": 20 * np.log10(im3 + 1e-30)}


def job_osc(c, incs, short, states, tag=""):
    """Kick response of the notch tank for each (sca, scad, tail) trim state, all in one ngspice run.
    Ratio = peak |v(ntank)| in the last 5 ns / peak 3-8 ns (< 1: the tank rings down); run 15 ns (short), 200 ns (full)."""
    tstop = 15e-9 if short else 200e-9
    tstep = 1 / (2.2e9 * 8)
    p = trim_params(0, 0, 0)
    p.update(itoff=TAIL_I0, itlsb=TAIL_LSB, tstep=tstep, tstop=tstop)
    r = _run("lna_osc.spice", c, incs, p, short, tag,
             extra=_compose(tl=[s[2] for s in states], kl=[s[0] for s in states], kdl=[s[1] for s in states]))
    out = []
    for i, st in enumerate(states):
        t = np.real(r.vec(f"osc_{i}", "time"))
        v = np.real(r.vec(f"osc_{i}", "v(ntank)"))
        v = v - np.median(v[t > tstop - 10e-9])
        early = np.abs(v[(t > 3e-9) & (t < 8e-9)]).max()
        late = np.abs(v[t > tstop - 5e-9]).max()
        out.append({"sca": st[0], "scad": st[1], "tail": st[2], "ratio": float(late / max(early, 1e-12)),
                    "early_v": float(early)})
    return out


def iip3_from(points) -> tuple[float, float, float]:
    """(IIP3 or NaN when the IM3 slope is not 3 +/- 0.3, IM3 slope, unchecked IIP3 extrapolation)."""
    p = np.array([q["pin"] for q in points])
    fu = np.array([q["fund_db"] for q in points])
    im = np.array([q["im3_db"] for q in points])
    slope = float(np.polyfit(p, im, 1)[0])
    raw = float(np.mean(p + (fu - im) / 2))
    ok = abs(slope - 3) <= 0.3
    return (raw if ok else float("nan")), slope, raw


def measure(corner: Corner, short: bool = True, view: str = "schematic", sch=None, detail=None) -> dict:
    incs = includes(view, sch)
    trims, table = choose_trim(corner, incs, short)
    st = dict(trims)                                               # (notch code, dummy code, tail code)
    ctr = st[1]
    # short form: the two ends of the 10 dB span (the IM3 slope and IIP3 from two powers; each two-tone is
    # ~230 CPU-s at tt, a third of the LNA short form); full form: three powers, the slope from a fit
    # -40..-30 dBm, not -45..-35: at ss_85_lo the IM3 at -45 dBm lies ~90 dB under the tones and the slope
    # bent there (measured 3.66 dB/dB from -45 to -40, 3.28 from -40 to -35, 3.10 from -35 to -30); -30 dBm is
    # still >= 20 dB under the IIP3 at every short corner (weakly non-linear)
    pins = [-40.0, -30.0] if short else [-40.0, -35.0, -30.0]
    states = osc_states(trims)
    half = (len(states) + 1) // 2
    jobs = [(job_osc, (corner, incs, short, states[:half], "_a"), {}),
            (job_osc, (corner, incs, short, states[half:], "_b"), {}),
            (job_sp, (corner, incs, short, ctr), {})]
    jobs += [(job_ac, (corner, incs, short, st[ch], f"_ch{ch}"), {}) for ch in range(3)]
    jobs += [(job_tone, (corner, incs, short, ctr, p), {}) for p in pins]
    jobs += [(_current, (corner, incs, short, ctr), {})]
    res = parallel(jobs, max_workers=MAX_PROCS)
    osc, sp, acs, tones, cur = res[0] + res[1], res[2], res[3:6], res[6:6 + len(pins)], res[-1]
    ac = acs[1]                                                    # NF at the centre-channel trim
    iip3, slope, iip3_raw = iip3_from(tones)
    ch = {i: table[(trims[i][2], trims[i][0], trims[i][1], i)] for i in range(3)}
    out = {
        "voltage_gain_db": min(g[0] for g in ch.values()),
        "nf_db": ac["nf_db_max"],
        "image_rejection_db": min(g[0] - g[1] for g in ch.values()),
        "iip3_dbm": iip3,
        "lna_current_ma": cur,
        "s11_db": sp["s11_db"],
        "s12_db": sp["s12_db"],
        "mu_min": sp["mu_min"],
        "osc_decay_ratio": max(o["ratio"] for o in osc),
        # information (no spec row)
        "s21_db_centre": sp["s21_db_centre"], "s22_db": sp["s22_db"], "k_min": sp["k_min"],
        "im3_slope": slope, "iip3_dbm_unchecked": iip3_raw, "trim_points_simulated": len(table),
    }
    for i, fc in enumerate(BAND):
        m = f"{fc / 1e6:.1f}MHz"
        out[f"ir_db_{m}"] = ch[i][0] - ch[i][1]
        out[f"gain_db_{m}"] = ch[i][0]
        out[f"trim_sca_{m}"] = trims[i][0]
        out[f"trim_scad_{m}"] = trims[i][1]
        out[f"trim_tail_{m}"] = trims[i][2]
        out[f"trim_itail_ua_{m}"] = tail_current(trims[i][2]) * 1e6
    det = dict(sp=sp, ac=ac, acs=acs, tones=tones, osc=osc, trims={str(k): v for k, v in trims.items()},
               table={",".join(map(str, k)): v for k, v in table.items()}, figures=out)
    if detail is not None:
        detail.update(det)
    # the curves behind the figures, for docs/lna.md plots (build/, not committed)
    (env.BUILD / "lna" / f"detail_{view}_{corner.name}_{'short' if short else 'full'}.json").write_text(
        json.dumps(det, default=float))
    if not math.isfinite(iip3):
        # a failed slope check is a failed figure, not a number: iip3_dbm is left out of the record
        # (check reports that row as failed, "bench did not report"); the other rows stand
        out.pop("iip3_dbm", None)
        print(f"lna two-tone at {corner.name}: IM3 slope {slope:.2f} dB/dB is not 3 +/- 0.3 at Pin {pins} dBm "
              f"(unchecked extrapolation {iip3_raw:.1f} dBm); iip3_dbm not reported", flush=True)
    return out


def osc_states(trims: dict) -> list[tuple[int, int, int]]:
    """Start-up states: every coarse code (fine code mid-range) at the highest chosen tail code plus one, and
    each channel's trim with the tail one code up and either segment one code off."""
    tmax = min(max(t for _, _, t in trims.values()) + 1, TAIL_CODES - 1)
    st = [(SCA_FINE_CODES // 2, kd, tmax) for kd in range(SCA_CODES)]
    for k, kd, t in trims.values():
        t1 = min(t + 1, TAIL_CODES - 1)
        for a, b in ((k, kd), (k - 1, kd), (k + 1, kd), (k, kd - 1), (k, kd + 1)):
            if 0 <= a < SCA_FINE_CODES and 0 <= b < SCA_CODES and (a, b, t1) not in st:
                st.append((a, b, t1))
    return st


def _current(c, incs, short, trim) -> float:
    """Supply current of the block (mA): lna_core, the tail DAC and the replica loop all draw from the vdd pin
    (ammeter Vdut); the DAC current (i(vtail)) flows from that pin through the loop's mirror, so it is in it."""
    r = _run("lna_op.spice", c, incs, trim_params(*trim), short, "")
    return float(np.abs(r.vec("lna_op.raw", "i(vdut)"))[0]) * 1e3


def plots(detail_json: Path, out_dir: Path) -> list[Path]:
    """Small PNGs for docs/lna.md from a detail file written by measure(): voltage gain at the three channel
    trims with each image marked, NF at the centre trim, S11 on a Smith chart."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import skrf
    d = json.loads(Path(detail_json).read_text())
    out_dir.mkdir(parents=True, exist_ok=True)
    outs = []
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for ch, (a, fc) in enumerate(zip(d["acs"], BAND)):
        f, g = np.array(a["_f"]) / 1e6, np.array(a["_g"])
        k, kd, t = d["trims"][str(ch)]
        ln, = ax.plot(f, g, lw=1, label=f"{fc / 1e6:.1f} MHz trim (SCA {k}/{kd}, tail {t})")
        ax.axvline((fc - 2 * IF) / 1e6, color=ln.get_color(), ls=":", lw=0.8)
        ax.axvline(fc / 1e6, color=ln.get_color(), ls="--", lw=0.6)
    ax.axvspan(BAND[0] / 1e6, BAND[2] / 1e6, color="0.9")
    ax.set(xlabel="MHz", ylabel="voltage gain, dB", title="|v(pad)/v_avail| into probe; dotted = image", ylim=(-40, 30))
    ax.legend(fontsize=6, loc="lower right")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    outs.append(out_dir / "lna_gain.png")
    fig.savefig(outs[-1])
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(5, 3), dpi=100)
    ax.plot(np.array(d["ac"]["_fn"]) / 1e6, d["ac"]["_nf"], "o-", ms=3)
    ax.set(xlabel="MHz", ylabel="NF, dB", title="noise figure, centre-channel trim")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    outs.append(out_dir / "lna_nf.png")
    fig.savefig(outs[-1])
    plt.close(fig)
    nw = skrf.Network(d["sp"]["_s2p"])
    fig, ax = plt.subplots(figsize=(4, 4), dpi=100)
    nw.plot_s_smith(m=0, n=0, ax=ax, lw=0.8, label="S11 0.1-10 GHz")
    s11b = [np.interp(fq, nw.f, nw.s[:, 0, 0].real) + 1j * np.interp(fq, nw.f, nw.s[:, 0, 0].imag) for fq in BAND]
    ax.plot([z.real for z in s11b], [z.imag for z in s11b], "ro", ms=4, label="2400/2441.75/2483.5 MHz")
    ax.legend(fontsize=6, loc="lower left")
    ax.set_title("S11 (centre-channel trim)", fontsize=9)
    fig.tight_layout()
    outs.append(out_dir / "lna_s11_smith.png")
    fig.savefig(outs[-1])
    plt.close(fig)
    return outs
