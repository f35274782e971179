"""Trim search for the LNA's image-reject notch (issue 5): SCA codes (notch array, dummy array) and tail DAC code.

The notch is a transmission zero: the gain vanishes where the notch tank's net admittance is zero, i.e.
at one frequency f0 (set by the two arrays' capacitance) and one tail current t0 (the negative-Gm that
cancels the tank loss).  The rejection is >= 35 dB only within ~1 MHz / ~0.8 tail LSB of that point
(docs/sca.md), so the search locates the zero of every code pair instead of scanning the product:

1. zero map: for every pair (k, kd) with |k - kd| <= PAIR_SPAN, one .ac sweep of the complex gain at two
   tail codes TA, TB (design/sca/tb/notch_tuning.spice).  Near the zero H ~ a (G(t) + j B(f)); the |H|
   minimum over f gives the zero frequency at each tail, and the real ratio H_A/H_B at that frequency
   gives the tail of the zero, t0 = (TA - r TB)/(1 - r) (G linear in the tail code over the span).
2. per channel: the 2 NCAND pairs whose f0 is closest to the image f_RF - 2 IF are located again from sweeps
   at round(t0) -/+ REFINE (refine(): the G(t) line bends at the slow corner); then the NCAND closest,
   each at the tail codes
   round(t0) - DT .. round(t0) + DT, simulated at the channel's RF and image (design/lna/tb/lna_trim.spice);
   the choice is the maximum rejection.
Every point is simulated once; ~150 sweeps + ~15 points per channel."""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from . import env, results
from .runner import SimulationError, parallel

PAIR_SPAN = 15              # |notch code - dummy code| explored (the zero moves ~12 MHz per code of either array)
TA, TB = 12, 28             # tail codes of the two map sweeps (11 and 15 uA with the 8 uA + 0.25 uA/code DAC)
FSWEEP = (2.00e9, 2.50e9, 251)   # map sweep: 2 MHz steps, the minimum refined by a parabola
NCAND, DT = 6, 2
NOTCH_BENCH = env.REPO / "design" / "sca" / "tb" / "notch_tuning.spice"


def pairs(span: int = PAIR_SPAN) -> list[tuple[int, int]]:
    from .benches.lna import SCA_CODES
    return [(k, kd) for k in range(SCA_CODES) for kd in range(SCA_CODES) if abs(k - kd) <= span]


def job_notch(c, incs, short, states, tag, sweep=FSWEEP, seed=None):
    """One ngspice run of notch_tuning.spice: complex gain over the sweep for each (k, kd, t) state."""
    from .benches import lna
    p = dict(lna.BOARD)
    p.update(lna.trim_params(0, 0, 0))
    p.update(itoff=lna.TAIL_I0, itlsb=lna.TAIL_LSB, fa=sweep[0], fb=sweep[1], nf=sweep[2])
    from .runner import run_deck
    r = run_deck(NOTCH_BENCH, c, name=f"sca/notch_tuning{tag}/{c.name}", includes=incs, params=p, short=short,
                 pads=True, timeout=900,
                 extra_text=lna.seed_text(seed) + lna._compose(tl=[s[2] for s in states], kl=[s[0] for s in states],
                                         kdl=[s[1] for s in states]))
    out = {}
    for i, s in enumerate(states):
        fn = r.run_dir / f"nt_{i}"
        if not fn.is_file():
            fn = r.run_dir / f"nt_{i}.data"
        if not fn.is_file():
            raise SimulationError(f"notch_tuning: state {s} wrote no data in {r.run_dir}")
        d = np.loadtxt(fn)
        if d.ndim != 2 or d.shape[0] != sweep[2] or not np.all(np.isfinite(d)):
            raise SimulationError(f"notch_tuning: state {s}: bad data in {fn}")
        out[tuple(s)] = d[:, 1] + 1j * d[:, 2]
    return out


def _fmin(f, h):
    """Frequency of min |h| over the sweep (parabola through the three points around it); None at an edge."""
    m = np.abs(h) ** 2
    i = int(np.argmin(m))
    if i < 2 or i > len(m) - 3:
        return None, i
    y0, y1, y2 = m[i - 1], m[i], m[i + 1]
    den = y0 - 2 * y1 + y2
    di = 0.5 * (y0 - y2) / den if den > 0 else 0.0
    return float(f[i] + di * (f[1] - f[0])), i


def zero_fit(f, ha, hb, ta=TA, tb=TB):
    """(f0 Hz, t0 code) of the transmission zero from the sweeps at two tails, or None."""
    fa, ia = _fmin(f, ha)
    fb, ib = _fmin(f, hb)
    if fa is None or fb is None:
        return None
    i = (ia + ib) // 2
    r = (ha[i] / hb[i]).real
    if not math.isfinite(r) or abs(1 - r) < 1e-3:
        return None
    t0 = (ta - r * tb) / (1 - r)
    f0 = fa + (fb - fa) * (t0 - ta) / (tb - ta)
    return float(f0), float(t0)


def zero_map(c, incs, short, prs=None, procs=3, tag="", tails=None, seed=None) -> dict:
    """{(k, kd): (f0, t0)} for every pair whose zero lies inside the sweep (t0 may be outside the DAC).
    tails: {(k, kd): (ta, tb)} for a refinement around a first estimate (default TA, TB for all)."""
    cache = None
    if prs is None and tails is None and seed is None:
        cache = _cache_path(c, incs, short)
        if cache.is_file():
            try:
                return {tuple(map(int, k.split(","))): tuple(v) for k, v in json.loads(cache.read_text()).items()}
            except (ValueError, OSError):
                pass
    prs = prs or pairs()
    tails = tails or {p: (TA, TB) for p in prs}
    states = sorted({(k, kd, t) for k, kd in prs for t in tails[(k, kd)]})
    groups = [states[i::procs] for i in range(procs)]
    got = {}
    for g in parallel([(job_notch, (c, incs, short, g, f"{tag}_{i}"), {"seed": seed}) for i, g in enumerate(groups) if g],
                      max_workers=procs):
        got.update(g)
    f = np.linspace(*FSWEEP)
    out = {}
    for k, kd in prs:
        ta, tb = tails[(k, kd)]
        z = zero_fit(f, got[(k, kd, ta)], got[(k, kd, tb)], ta, tb)
        if z is not None:
            out[(k, kd)] = z
    if not out:
        raise SimulationError(f"trim at {c.name}: no notch zero found for any SCA code pair")
    if cache is not None:
        results.write_atomic(cache, json.dumps({f"{k},{kd}": v for (k, kd), v in out.items()}))
    return out


def _cache_path(c, incs, short) -> Path:
    """A full zero map depends only on the netlists, the board, the corner and the sweep: the lna and sca
    benches of one corner share it (build/trim/, keyed by a hash of all of these)."""
    import hashlib
    from .benches import lna
    h = hashlib.sha1()
    for f in list(incs) + [NOTCH_BENCH, env.REPO / "design" / "lna" / "tb" / "lna_board.spice"]:
        h.update(Path(f).read_bytes())
    h.update(repr((c, short, FSWEEP, TA, TB, PAIR_SPAN, lna.BOARD, lna.TAIL_I0, lna.TAIL_LSB)).encode())
    return env.BUILD / "trim" / f"zmap_{c.name}_{h.hexdigest()[:16]}.json"


REFINE = 4                  # refinement sweeps at round(t0) -/+ REFINE


def refine(c, incs, short, zmap, keys, procs=3, tag="", seed=None) -> dict:
    """The zeros of the pairs `keys` again, from sweeps at tails round(t0) -/+ REFINE (the G(t) line is
    not straight over TA..TB at every corner)."""
    from .benches.lna import TAIL_CODES
    tails = {}
    for p in keys:
        tc = min(max(int(round(zmap[p][1])), REFINE), TAIL_CODES - 1 - REFINE)
        tails[p] = (tc - REFINE, tc + REFINE)
    return zero_map(c, incs, short, list(keys), procs, tag, tails, seed) if keys else {}


def candidates(zmap: dict, f_image: float, n: int = NCAND) -> list[tuple[int, int, float, float]]:
    """The n pairs whose zero is nearest the image with a reachable tail code: (k, kd, f0, t0)."""
    from .benches.lna import TAIL_CODES
    ok = [(k, kd, f0, t0) for (k, kd), (f0, t0) in zmap.items() if -0.5 <= t0 <= TAIL_CODES - 0.5]
    return sorted(ok, key=lambda q: abs(q[2] - f_image))[:n]


def search(c, incs, short, fcs, zmap, procs=3, tag="", ncand=NCAND, dt=DT, seed=None):
    """Per channel (RF frequencies fcs): ({i: (k, kd, t)}, {(t, k, kd, i): (gRF dB, gIM dB)})."""
    from .benches import lna
    near = {(k, kd) for fc in fcs for k, kd, _, _ in candidates(zmap, fc - 2 * lna.IF, 2 * ncand)}
    zref = refine(c, incs, short, zmap, sorted(near), procs, tag + "_r", seed)
    pts = []
    for i, fc in enumerate(fcs):
        for k, kd, f0, t0 in candidates(zref, fc - 2 * lna.IF, ncand):
            tc = int(round(t0))
            pts += [(t, k, kd, i) for t in range(tc - dt, tc + dt + 1) if 0 <= t < lna.TAIL_CODES]
    pts = sorted(set(pts))
    if not pts:
        raise SimulationError(f"trim at {c.name}: no SCA code pair reaches the images with a DAC tail code")
    groups = [pts[j::procs] for j in range(procs)]
    table = {}
    for got in parallel([(lna.job_trim, (c, incs, short, g, f"{tag}_{j}", fcs), {"seed": seed}) for j, g in enumerate(groups) if g],
                        max_workers=procs):
        table.update(got)
    trims = {}
    for i in range(len(fcs)):
        mine = [p for p in table if p[3] == i]
        if not mine:
            raise SimulationError(f"trim at {c.name}: no SCA code pair reaches the image of {fcs[i] / 1e6:.2f} MHz")
        t, k, kd, _ = max(mine, key=lambda p: table[p][0] - table[p][1])
        trims[i] = (k, kd, t)
    return trims, table


def rejection(table, trims) -> dict:
    return {i: table[(t, k, kd, i)][0] - table[(t, k, kd, i)][1] for i, (k, kd, t) in trims.items()}


def neighbours(state, sca_codes=16, tail_codes=64):
    """The chosen (k, kd, t) and its neighbouring codes: k +/- 1, kd +/- 1, t +/- 1 (all combinations)."""
    k, kd, t = state
    out = []
    for a in (k - 1, k, k + 1):
        for b in (kd - 1, kd, kd + 1):
            for u in (t - 1, t, t + 1):
                if 0 <= a < sca_codes and 0 <= b < sca_codes and 0 <= u < tail_codes:
                    out.append((a, b, u))
    return out


def trim_corner(corner, short=True, view="schematic", osc=True) -> dict:
    """`twnotch trim --corner C`: codes maximising the rejection at the band centre, the rejection, and the
    start-up check (lna_osc kick) at the chosen codes and every neighbouring code."""
    from .benches import lna
    incs = lna.includes(view)
    zmap = zero_map(corner, incs, short, tag="_trim")
    fcs = [lna.BAND[1]]
    trims, table = search(corner, incs, short, fcs, zmap, tag="_trimc")
    k, kd, t = trims[0]
    g = table[(t, k, kd, 0)]
    out = {"corner": corner.name, "f_rf_mhz": fcs[0] / 1e6, "f_image_mhz": (fcs[0] - 2 * lna.IF) / 1e6,
           "sca_notch": k, "sca_dummy": kd, "tail_code": t, "itail_ua": lna.tail_current(t) * 1e6,
           "image_rejection_db": g[0] - g[1], "gain_db": g[0],
           "zero_mhz": zmap[(k, kd)][0] / 1e6, "zero_tail_code": zmap[(k, kd)][1],
           "points_simulated": 2 * len(pairs()) + len(table)}
    if osc:
        st = neighbours(trims[0], lna.SCA_CODES, lna.TAIL_CODES)
        half = (len(st) + 1) // 2
        res = parallel([(lna.job_osc, (corner, incs, short, st[:half], "_trim_a"), {}),
                        (lna.job_osc, (corner, incs, short, st[half:], "_trim_b"), {})], max_workers=2)
        rs = res[0] + res[1]
        worst = max(rs, key=lambda o: o["ratio"])
        out.update(osc_states=len(rs), osc_decay_ratio_max=worst["ratio"],
                   osc_worst_state=[worst["sca"], worst["scad"], worst["tail"]],
                   osc_margin_db=-20 * math.log10(max(worst["ratio"], 1e-12)),
                   oscillates=worst["ratio"] >= 1.0)
    return out


# ---- notch tuning figures (spec/sca.toml notch_tuning_range_mhz, notch_step_mhz) ----
IMAGE_BAND = (2180e6, 2263.5e6)     # images of the 2400-2483.5 MHz band (f_RF - 220 MHz)


def tuning_figures(zmap: dict) -> dict:
    """From a zero map: the zeros reachable with a DAC code (t0 within the DAC), their span, the tuning
    margin beyond the image band on the tighter side (notch_tuning_range_mhz) and the largest gap between
    adjacent reachable zeros inside the image band +/- 10 MHz (notch_step_mhz)."""
    from .benches.lna import TAIL_CODES
    f = np.array(sorted(f0 for f0, t0 in zmap.values() if -0.5 <= t0 <= TAIL_CODES - 0.5)) / 1e6
    if len(f) < 2:
        raise SimulationError("notch tuning: fewer than two reachable notch zeros")
    lo, hi = IMAGE_BAND[0] / 1e6, IMAGE_BAND[1] / 1e6
    margin = min(f.max() - hi, lo - f.min())
    inb = f[(f >= lo - 10) & (f <= hi + 10)]
    step = float(np.diff(inb).max()) if margin >= 0 and len(inb) >= 2 else float("inf")
    return {"notch_tuning_range_mhz": float(margin), "notch_step_mhz": step,
            "notch_span_mhz": float(f.max() - f.min()), "notch_f_lo_mhz": float(f.min()),
            "notch_f_hi_mhz": float(f.max()), "notch_zeros_reachable": int(len(f))}


def tuning(corner, short=True, incs=None, tag="_tune") -> tuple[dict, dict]:
    from .benches import lna
    incs = incs or lna.includes()
    zmap = zero_map(corner, incs, short, tag=tag)
    return tuning_figures(zmap), zmap


# ---- trim table: every 1 MHz channel at one corner (docs/trim-table.md) ----
def trim_table(corner, short=True, out=None, limit=35.0) -> dict:
    from .benches import lna
    incs = lna.includes()
    zmap = zero_map(corner, incs, short, tag="_tab")
    fcs = [2400e6 + 1e6 * i for i in range(84)]                   # 2400..2483 MHz
    trims, table = search(corner, incs, short, fcs, zmap, tag="_tab", ncand=2, dt=1)
    ir = rejection(table, trims)
    rows = [(fcs[i], trims[i], ir[i], table[(trims[i][2], trims[i][0], trims[i][1], i)][0]) for i in range(len(fcs))]
    tf = tuning_figures(zmap)
    covered = sum(1 for r in rows if r[2] >= limit)
    rec = {"corner": corner.name, "channels": len(rows), "covered": covered, "limit_db": limit,
           "min_db": float(min(r[2] for r in rows)), "median_db": float(np.median([r[2] for r in rows])),
           "rows": [{"f_rf_mhz": r[0] / 1e6, "sca_notch": r[1][0], "sca_dummy": r[1][1], "tail_code": r[1][2],
                     "image_rejection_db": r[2], "gain_db": r[3]} for r in rows], **tf}
    if out:
        lines = [f"# Trim table ({corner.name}, {'short' if short else 'full'} form)", "",
                 "Written by `twnotch trim-table --corner " + corner.name + "` (src/twnotch/trim.py). Every 1 MHz "
                 "channel 2400-2483 MHz: the notch-array code (fine segment), dummy-array code (coarse segment) and "
                 "tail DAC code chosen by the trim search for that channel, the rejection at its image "
                 "(f_RF - 220 MHz) and the voltage gain.", "",
                 f"**{covered} of {len(rows)} channels reach {limit:g} dB** (min {rec['min_db']:.1f} dB, median "
                 f"{rec['median_db']:.1f} dB). The arrays reach every image (reachable notch zeros "
                 f"{tf['notch_f_lo_mhz']:.0f}-{tf['notch_f_hi_mhz']:.0f} MHz, margin beyond the image band "
                 f"{tf['notch_tuning_range_mhz']:.0f} MHz), but the 4+4-bit lattice of zeros has gaps up to "
                 f"{tf['notch_step_mhz']:.1f} MHz in the band while >= 35 dB needs the image within ~0.7 MHz of a zero "
                 "(docs/sca.md): the 4 bits cover the band's range, not every channel's depth.", "",
                 "| f_RF MHz | notch code | dummy code | tail code | rejection dB | gain dB |",
                 "|---|---|---|---|---|---|"]
        lines += [f"| {r[0] / 1e6:.0f} | {r[1][0]} | {r[1][1]} | {r[1][2]} | {r[2]:.1f}{'' if r[2] >= limit else ' *'} | {r[3]:.1f} |"
                  for r in rows]
        lines += ["", "(* below the limit)", ""]
        results.write_atomic(Path(out), "\n".join(lines))
    return rec


# ---- trimmed-rejection Monte Carlo (kit mismatch sections, fixed seed, every run re-trimmed) ----
MC_SEED = 5005
MC_RUNS = {True: 4, False: 40}


def monte_carlo(corner_name="tt", short=True, runs=None, seed=MC_SEED, png=None) -> dict:
    """Each run: the corner with the kit's *_mismatch sections, mismatch drawn from seed + i in every deck
    (setseed + reset before the first analysis), re-trimmed at the three band channels: the nominal zero map
    of the corner (cached, shared with the benches) names the 12 pairs nearest each image, search() locates
    their zeros again under the run's mismatch (refine) and picks codes from the run's own simulations.
    Returns the per-run minimum rejection over the three channels and the trims."""
    from . import corners as C
    from .benches import lna
    runs = runs or MC_RUNS[short]
    c = C.mismatch(C.get(corner_name))
    incs = lna.includes()
    zmap0 = zero_map(C.get(corner_name), incs, short, tag="_mcnom")
    out = []
    for i in range(runs):
        sd = seed + i
        trims, table = search(c, incs, short, lna.BAND, zmap0, tag=f"_mc{i}", seed=sd)
        ir = rejection(table, trims)
        out.append({"seed": sd, "ir_db": [ir[j] for j in range(3)], "min_db": min(ir.values()),
                    "trims": [list(trims[j]) for j in range(3)]})
    mins = np.array([o["min_db"] for o in out])
    rec = {"corner": c.name, "runs": runs, "seed": seed, "min_db": float(mins.min()),
           "median_db": float(np.median(mins)), "passing": int((mins >= 35.0).sum()), "per_run": out}
    if png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(4.2, 2.8), dpi=80)
        ax.hist(mins, bins=min(20, max(4, runs // 2)), color="C0")
        ax.axvline(35, color="r", ls="--", lw=1)
        ax.set(xlabel="trimmed image rejection, min of 3 channels (dB)", ylabel="runs",
               title=f"{c.name}: {runs} mismatch runs, seed {seed}, each re-trimmed")
        ax.title.set_fontsize(8)
        fig.tight_layout()
        Path(png).parent.mkdir(parents=True, exist_ok=True)
        fig.savefig(png)
        plt.close(fig)
    return rec
