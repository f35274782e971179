"""Trim search for the LNA's image-reject notch (issue 5): fine and coarse SCA codes and tail DAC code.

The notch is a transmission zero: the gain vanishes where the notch network's net admittance is zero, i.e.
at one frequency f0 (set by the capacitance on the dummy tank: coarse segment code kd 0..15, fine segment
code k 0..31, both on ntankd, docs/sca.md) and one tail current t0 (the negative-Gm that cancels the tank
loss).  The rejection is >= 35 dB only within ~0.7 MHz / ~1 tail LSB of that point, so the search locates
zeros instead of scanning the 512 x 64 product, and it measures only what it needs:

1. frame: the zeros of the two ends of every coarse code's fine ramp, (0, kd) and (31, kd), from one wide
   .ac sweep of the complex gain at each of two tail codes TA, TB (design/sca/tb/notch_tuning.spice).
   Near the zero H ~ a (G(t) + j B(f)); the |H| minimum over f gives the zero frequency at each tail, and
   the real ratio H_A/H_B there gives the tail of the zero, t0 = (TA - r TB)/(1 - r).  32 pairs, cached
   per corner and netlist (the sca and lna benches share it).
2. prediction: both segments load the same node, so along a fine ramp the zero moves with the fine array's
   capacitance: f0(k, kd) = f0(0, kd) + w(k) (f0(31, kd) - f0(0, kd)), w(k) = (C(k) - C(0))/(C(31) - C(0))
   the fine array's own C(code) at the corner (design/sca/tb/sca_fine_ac.spice, one AC point); t0 likewise.
3. measurement: a pair whose predicted zero matters (near an image for a trim, inside the image band for
   the tuning figures) is located again from two narrow sweeps (+/- NARROW[0] around the predicted f0,
   NARROW[1] points) at tail codes round(t0) -/+ REFINE; a pair whose zero is not inside the window gets
   the wide sweep.  Only measured zeros are ever used for a trim or a spec figure.
   The pairs to measure for a trim are chosen from the prediction, then again from the prediction
   corrected by the measured error (measure_near): the frame extrapolates far from its tails at slow, hot
   corners (ss_85_lo: ~4 MHz, ~7 codes), so the first choice can miss the pairs nearest the image.
4. per channel: the NCAND measured pairs closest to the image, each at the tail codes round(t0) - DT ..
   round(t0) + DT, simulated at the channel's RF and image (design/lna/tb/lna_trim.spice); the choice is
   the maximum rejection."""
from __future__ import annotations

import hashlib
import json
import math
from pathlib import Path

import numpy as np

from . import env, results
from .runner import SimulationError, parallel

TA, TB = 12, 28             # tail codes of the frame sweeps
WIDE = (2.00e9, 2.50e9, 251)     # frame sweep: 2 MHz steps, the minimum refined by a parabola
FSWEEP = WIDE
NARROW = (6e6, 25)          # measurement sweep: predicted f0 +/- 6 MHz, 25 points (0.5 MHz)
REFINE = 4                  # measurement sweeps at tail codes round(t0) -/+ REFINE
FREQ_ONLY_T = 6             # tuning figures: one sweep per pair when its predicted t0 is this far inside the DAC
FIT = 2                     # zero_fit method (part of the frame cache key)
NCAND, DT = 6, 2
RESELECT = 2               # re-selection rounds after the prediction's error is measured (measure_near)
BAND_MARGIN = 10e6          # the step figure covers the image band +/- this
SELECT_MARGIN = 3e6         # pairs predicted this far outside the step window are measured too
NOTCH_BENCH = env.REPO / "design" / "sca" / "tb" / "notch_tuning.spice"
IMAGE_BAND = (2180e6, 2263.5e6)     # images of the 2400-2483.5 MHz band (f_RF - 220 MHz)


def pairs() -> list[tuple[int, int]]:
    """Every (fine code, coarse code) pair."""
    from .benches.lna import SCA_CODES, SCA_FINE_CODES
    return [(k, kd) for kd in range(SCA_CODES) for k in range(SCA_FINE_CODES)]


def frame_pairs() -> list[tuple[int, int]]:
    from .benches.lna import SCA_CODES, SCA_FINE_CODES
    return [(k, kd) for kd in range(SCA_CODES) for k in (0, SCA_FINE_CODES - 1)]


NOTCH_T0, NOTCH_TSTATE = 120, 40    # notch deck timeout: base + per state (s, before runner.timeout_scale)
NOTCH_CHUNK = 16                    # states per ngspice run (a hung run costs at most one chunk's timeout)
NOTCH_TRIES = 2                     # fresh ngspice runs a state gets before it is dropped (see job_notch)


def _notch_run(c, incs, short, states, tag, nf, seed):
    """One ngspice run of notch_tuning.spice over `states`: (run folder or None, error or None)."""
    from .benches import lna
    from .runner import run_deck
    p = dict(lna.BOARD)
    p.update(lna.trim_params(0, 0, 0))
    p.update(itoff=lna.TAIL_I0, itlsb=lna.TAIL_LSB, nf=nf)
    run = list(states) * (2 if len(states) == 1 else 1)     # a 1-element vector is a scalar in ngspice
    name = f"sca/notch_tuning{tag}/{c.name}"
    try:
        r = run_deck(NOTCH_BENCH, c, name=name, includes=incs, params=p, short=short, pads=True,
                     timeout=NOTCH_T0 + NOTCH_TSTATE * len(run),
                     extra_text=lna.seed_text(seed) + lna._compose(tl=[s[2] for s in run], kl=[s[0] for s in run],
                                                                   kdl=[s[1] for s in run], fal=[s[3] for s in run],
                                                                   fbl=[s[4] for s in run]))
        return r.run_dir, None
    except SimulationError as e:
        # a hung run (timeout) or a state whose operating point failed ("did not converge": at ss_m40_lo one
        # state's op fell back to a transient op that failed, timestep too small, 2026-12-16 18:50 UTC) keeps
        # the states it wrote; job_notch retries the failing state in a fresh ngspice, then leaves it out
        if "timed out" not in str(e) and "did not converge" not in str(e):
            raise
        runs = sorted((env.BUILD / "runs" / name).glob("*"), key=lambda d: d.stat().st_mtime)
        return (runs[-1] if runs else None), e


def job_notch(c, incs, short, states, tag, nf, seed=None):
    """ngspice runs of notch_tuning.spice: complex gain over each state's sweep, states (k, kd, t, fa, fb)
    (fa, fb in Hz, nf points each), run in order of tail code (neighbouring operating points).
    Returns {(k, kd, t, fa, fb): (f, H)}.
    At cold corners every operating point of the DAC + replica loop needs gmin stepping, and now and then one
    falls back to a transient op that does not finish (tt_m40_lo: one state of 90 hung > 20 min, while the
    same state alone converges in a fresh ngspice).  A run that times out keeps what it wrote; the rest
    of its states go to a fresh ngspice, the hung one first; a state that hangs NOTCH_TRIES times is
    left out (its pair is not located: never a number made up for it). A state whose operating point does not
    converge is handled the same way (a fresh ngspice starts it from its own operating point)."""
    states = sorted(states, key=lambda s: (s[2], s[1], s[0], s[3]))
    out, tries, left, n = {}, {}, list(states), 0
    while left:
        chunk = left[:NOTCH_CHUNK]
        d, err = _notch_run(c, incs, short, chunk, f"{tag}{'_' + str(n) if n else ''}", nf, seed)
        n += 1
        done = 0
        for i, s in enumerate(chunk):
            fn = None if d is None else next((f for f in (d / f"nt_{i}", d / f"nt_{i}.data") if f.is_file()), None)
            if fn is None:
                break
            dd = np.loadtxt(fn)
            if dd.ndim != 2 or dd.shape[0] != nf or not np.all(np.isfinite(dd)):
                raise SimulationError(f"notch_tuning: state {s}: bad data in {fn}")
            out[tuple(s)] = (dd[:, 0], dd[:, 1] + 1j * dd[:, 2])
            done += 1
        if err is None:
            if done < len(chunk):
                raise SimulationError(f"notch_tuning: state {chunk[done]} wrote no data in {d}")
            left = left[len(chunk):]
            continue
        left = left[done:]
        hung = tuple(left[0])
        tries[hung] = tries.get(hung, 0) + 1
        if tries[hung] >= NOTCH_TRIES:
            print(f"notch_tuning at {c.name}: state {hung} hung or failed in {tries[hung]} runs; left out ({err})", flush=True)
            left = left[1:]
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
    # H_A / (H_A - H_B) = ((TA - t0) + j B/g) / (TA - TB): its real part gives t0 at any frequency near the
    # zero, the tank's B(f) only adds an imaginary part.  (The earlier Re(H_A / H_B) mixed B into t0 when the
    # sample was off the zero, worst when one tail sat on the zero: t0 24.2 for a zero at 22.1 under the
    # seed-5008 mismatch draw at tt, so the trim simulated the wrong tails and 2483.5 MHz trimmed to 34.8 dB.)
    d = ha[i] - hb[i]
    if not (np.isfinite(d) and abs(d) > 0):
        return None
    q = (ha[i] / d).real
    if not math.isfinite(q):
        return None
    t0 = ta - (ta - tb) * q
    f0 = fa + (fb - fa) * (t0 - ta) / (tb - ta)
    return float(f0), float(t0)


def locate(c, incs, short, req: dict, nf: int, procs=3, tag="", seed=None) -> dict:
    """req {(k, kd): (ta, tb, fa, fb)} -> {(k, kd): (f0, t0)} for the pairs whose zero lies inside their
    sweep (the others are left out).  ta == tb: one sweep at that tail, f0 = its |H| minimum, t0 = NaN (the
    caller keeps its prediction)."""
    states = sorted({(k, kd, t, int(round(fa)), int(round(fb))) for (k, kd), (ta, tb, fa, fb) in req.items()
                     for t in {ta, tb}}, key=lambda s: (s[2], s[1], s[0], s[3]))   # by tail: similar op points
    if not states:
        return {}
    groups = [states[i::procs] for i in range(procs)]
    got = {}
    for g in parallel([(job_notch, (c, incs, short, g, f"{tag}_{i}", nf), {"seed": seed}) for i, g in enumerate(groups) if g],
                      max_workers=procs):
        got.update(g)
    out = {}
    for (k, kd), (ta, tb, fa, fb) in req.items():
        fa, fb = int(round(fa)), int(round(fb))
        if (k, kd, ta, fa, fb) not in got or (k, kd, tb, fa, fb) not in got:
            continue                    # a state left out by job_notch: the pair is not located
        f, ha = got[(k, kd, ta, fa, fb)]
        if ta == tb:
            f0, _ = _fmin(f, ha)
            z = None if f0 is None else (f0, float("nan"))
        else:
            z = zero_fit(f, ha, got[(k, kd, tb, fa, fb)][1], ta, tb)
        if z is not None:
            out[(k, kd)] = z
    return out


def _hash(c, incs, short, *extra) -> str:
    from .benches import lna
    h = hashlib.sha1()
    for f in list(incs) + [NOTCH_BENCH, env.REPO / "design" / "lna" / "tb" / "lna_board.spice"]:
        h.update(Path(f).read_bytes())
    h.update(repr((c, short, WIDE, TA, TB, lna.BOARD, lna.TAIL_I0, lna.TAIL_LSB, FIT) + extra).encode())
    return h.hexdigest()[:16]


def _cached(path: Path, make):
    """A JSON record {"k,kd": [f0, t0]} shared by concurrent benches: read it if present, else make and
    write it atomically."""
    if path.is_file():
        try:
            return {tuple(map(int, k.split(","))): tuple(v) for k, v in json.loads(path.read_text()).items()}
        except (ValueError, OSError):
            pass
    out = make()
    results.write_atomic(path, json.dumps({f"{k},{kd}": v for (k, kd), v in out.items()}))
    return out


def frame(c, incs, short, procs=3, tag="", seed=None) -> dict:
    """{(k, kd): (f0, t0)} of both ends of every fine ramp (wide sweeps at TA, TB); cached for a nominal run."""
    def make():
        req = {p: (TA, TB, WIDE[0], WIDE[1]) for p in frame_pairs()}
        out = locate(c, incs, short, req, WIDE[2], procs, tag + "_f", seed)
        if not out:
            raise SimulationError(f"trim at {c.name}: no notch zero found at either end of any fine ramp")
        return out
    if seed is not None:
        return make()
    return _cached(env.BUILD / "trim" / f"frame_{c.name}_{_hash(c, incs, short)}.json", make)


def fine_weights(c, short=True, incs=None) -> np.ndarray:
    """w(k) = (C(k) - C(0)) / (C(31) - C(0)) of the fine segment at the corner (sca_fine_ac bench, without
    mismatch), from the SCA netlist among `incs` (a faulted copy stays faulted)."""
    from . import corners as C
    from .benches import lna, sca
    net = next((Path(i) for i in (incs or []) if ".subckt sca_fine " in Path(i).read_text()), None)
    nominal = C.Corner(c.name.removesuffix("_mc"), c.mos, c.res, c.cap, c.temp, c.vdd) if c.name.endswith("_mc") else c
    s = sca.sweep(nominal, short, net=net, wc=f"{lna.SCA_FINE['wc'] * 1e6:g}u",
                  wsw=f"{lna.SCA_FINE['wsw'] * 1e6:g}u", cell="sca_fine")
    cp = np.asarray(s["c_pf"])
    if not np.all(np.isfinite(cp)) or cp[-1] <= cp[0]:
        raise SimulationError(f"fine SCA at {c.name}: C(code) not increasing ({cp[0]:.4g} .. {cp[-1]:.4g} pF)")
    return (cp - cp[0]) / (cp[-1] - cp[0])


def predict(fr: dict, w) -> dict:
    """{(k, kd): (f0, t0)} of every pair on a coarse code whose two ramp ends are in the frame."""
    n = len(w)
    out = {}
    for kd in sorted({kd for _, kd in fr}):
        if (0, kd) in fr and (n - 1, kd) in fr:
            (fa, ta), (fb, tb) = fr[(0, kd)], fr[(n - 1, kd)]
            for k in range(n):
                out[(k, kd)] = (fa + w[k] * (fb - fa), ta + w[k] * (tb - ta))
    if not out:
        raise SimulationError("trim: no coarse code with a notch zero at both ends of its fine ramp")
    return out


def prediction(c, incs, short, procs=3, tag="", seed=None) -> dict:
    """Predicted zeros of every pair from the frame of the corner (seed: the frame under that mismatch draw)."""
    return predict(frame(c, incs, short, procs, tag, seed), fine_weights(c, short, incs))


def measure(c, incs, short, keys, pred: dict, procs=3, tag="", seed=None, freq_only=False) -> dict:
    """Measured zeros {(k, kd): (f0, t0)} of the pairs `keys`: narrow sweeps around the predicted zero at tail
    codes round(t0) -/+ REFINE; the pairs whose zero fell outside the window again with the wide sweep.
    freq_only: a pair whose predicted t0 lies >= FREQ_ONLY_T codes inside the DAC range gets one sweep at
    round(t0) (the zero's frequency does not depend on the tail, docs/sca.md) and keeps its predicted t0."""
    from .benches.lna import TAIL_CODES
    tails = {}
    for p in keys:
        tc = min(max(int(round(pred[p][1])), REFINE), TAIL_CODES - 1 - REFINE)
        tails[p] = (tc - REFINE, tc + REFINE)
        if freq_only and FREQ_ONLY_T <= pred[p][1] <= TAIL_CODES - 1 - FREQ_ONLY_T:
            tails[p] = (int(round(pred[p][1])),) * 2
    req = {p: (*tails[p], pred[p][0] - NARROW[0], pred[p][0] + NARROW[0]) for p in keys}
    out = locate(c, incs, short, req, NARROW[1], procs, tag + "_n", seed)
    lost = [p for p in keys if p not in out]
    if lost:
        out.update(locate(c, incs, short, {p: (*tails[p], WIDE[0], WIDE[1]) for p in lost}, WIDE[2], procs,
                          tag + "_w", seed))
    # a pair still lost because one of its tail codes has no operating point (job_notch left that state out:
    # ss_m40_lo pair 4/3 at tail 16, sf_m40_lo 7/5 at 26, 2026-12-16) is located once more from the tail codes
    # one above (narrow, then wide); a pair lost again stays out (never a made-up zero)
    lost = [p for p in keys if p not in out]
    if lost:
        sh = {p: tuple(min(t + 1, TAIL_CODES - 1) for t in tails[p]) for p in lost}
        got = locate(c, incs, short, {p: (*sh[p], pred[p][0] - NARROW[0], pred[p][0] + NARROW[0]) for p in lost},
                     NARROW[1], procs, tag + "_s", seed)
        again = [p for p in lost if p not in got]
        if again:
            got.update(locate(c, incs, short, {p: (*sh[p], WIDE[0], WIDE[1]) for p in again}, WIDE[2], procs,
                              tag + "_sw", seed))
        out.update(got)
    return {p: (f0, pred[p][1] if math.isnan(t0) else t0) for p, (f0, t0) in out.items()}


def candidates(zmap: dict, f_image: float, n: int = NCAND) -> list[tuple[int, int, float, float]]:
    """The n pairs whose zero is nearest the image with a reachable tail code: (k, kd, f0, t0)."""
    from .benches.lna import TAIL_CODES
    ok = [(k, kd, f0, t0) for (k, kd), (f0, t0) in zmap.items() if -0.5 <= t0 <= TAIL_CODES - 0.5]
    return sorted(ok, key=lambda q: abs(q[2] - f_image))[:n]


def corrected(pred: dict, zm: dict) -> dict:
    """The prediction shifted by its measured error: per coarse code, the mean (measured - predicted) f0 and
    t0 of its measured pairs (the mean over all measured pairs for a coarse code with none).  The frame's
    tails (TA, TB) sit far below the tail of the zeros at a slow, hot corner, so its extrapolated zeros
    are off by several MHz / codes there (ss_85_lo: ~+4 MHz, ~-7 codes at 2180 MHz, docs/sca.md); the
    error is smooth along a ramp, so one offset per coarse code re-centres the choice of pairs."""
    if not zm:
        return pred
    err = {p: (zm[p][0] - pred[p][0], zm[p][1] - pred[p][1]) for p in zm if p in pred}
    if not err:
        return pred
    allf = float(np.mean([e[0] for e in err.values()]))
    allt = float(np.mean([e[1] for e in err.values()]))
    by = {}
    for (k, kd), e in err.items():
        by.setdefault(kd, []).append(e)
    off = {kd: (float(np.mean([e[0] for e in v])), float(np.mean([e[1] for e in v]))) for kd, v in by.items()}
    return {(k, kd): (f0 + off.get(kd, (allf, allt))[0], t0 + off.get(kd, (allf, allt))[1])
            for (k, kd), (f0, t0) in pred.items()}


def measure_near(c, incs, short, fcs, pred, procs=3, tag="", ncand=NCAND, seed=None, rounds=RESELECT) -> dict:
    """Measured zeros of the 2 ncand pairs nearest each image.  The first choice comes from the prediction;
    then the prediction is corrected by what was measured (corrected()) and the pairs now nearest each image
    that were not measured yet are measured too, up to `rounds` times (usually one extra round of a few
    narrow sweeps; without it the pairs nearest the image at ss_85_lo were never measured and 2400 MHz
    trimmed to 33.4 dB instead of 45.7 dB)."""
    from .benches import lna
    zm = {}
    cur = pred
    for r in range(rounds + 1):
        near = {(k, kd) for fc in fcs for k, kd, _, _ in candidates(cur, fc - 2 * lna.IF, 2 * ncand)}
        new = sorted(near - set(zm))
        if not new:
            break
        zm.update(measure(c, incs, short, new, cur, procs, f"{tag}_r{r if r else ''}", seed))
        cur = corrected(pred, zm)
    return zm


def search(c, incs, short, fcs, pred, procs=3, tag="", ncand=NCAND, dt=DT, seed=None, measured=False):
    """Per channel (RF frequencies fcs): ({i: (k, kd, t)}, {(t, k, kd, i): (gRF dB, gIM dB)}).
    pred: predicted zeros; the 2 ncand pairs nearest each image are measured (measure()), the ncand nearest
    of those are simulated at their tail codes round(t0) - dt .. + dt.  measured=True: pred holds zeros
    already measured in this corner/draw (tuning()), used as they are."""
    from .benches import lna
    if measured:
        zref = pred
    else:
        zref = measure_near(c, incs, short, fcs, pred, procs, tag, ncand, seed)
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


def neighbours(state, fine_codes=32, coarse_codes=16, tail_codes=64):
    """The chosen (k, kd, t) and its neighbouring codes: k +/- 1, kd +/- 1, t +/- 1 (all combinations)."""
    k, kd, t = state
    out = []
    for a in (k - 1, k, k + 1):
        for b in (kd - 1, kd, kd + 1):
            for u in (t - 1, t, t + 1):
                if 0 <= a < fine_codes and 0 <= b < coarse_codes and 0 <= u < tail_codes:
                    out.append((a, b, u))
    return out


def trim_corner(corner, short=True, view="schematic", osc=True) -> dict:
    """`twnotch trim --corner C`: codes maximising the rejection at the band centre, the rejection, and the
    start-up check (lna_osc kick) at the chosen codes and every neighbouring code."""
    from .benches import lna
    incs = lna.includes(view)
    pred = prediction(corner, incs, short, tag="_trim")
    fcs = [lna.BAND[1]]
    trims, table = search(corner, incs, short, fcs, pred, tag="_trimc")
    k, kd, t = trims[0]
    g = table[(t, k, kd, 0)]
    zm = measure(corner, incs, short, [(k, kd)], pred, tag="_trimz")
    out = {"corner": corner.name, "f_rf_mhz": fcs[0] / 1e6, "f_image_mhz": (fcs[0] - 2 * lna.IF) / 1e6,
           "sca_fine": k, "sca_coarse": kd, "tail_code": t, "itail_ua": lna.tail_current(t) * 1e6,
           "image_rejection_db": g[0] - g[1], "gain_db": g[0],
           "zero_mhz": zm[(k, kd)][0] / 1e6 if (k, kd) in zm else float("nan"),
           "zero_tail_code": zm[(k, kd)][1] if (k, kd) in zm else float("nan"),
           "trim_points_simulated": len(table)}
    if osc:
        st = neighbours(trims[0], lna.SCA_FINE_CODES, lna.SCA_CODES, lna.TAIL_CODES)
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
def tuning_figures(zmap: dict) -> dict:
    """From measured zeros (the frame and every pair predicted inside the image band +/- BAND_MARGIN): the
    zeros reachable with a DAC code (t0 within the DAC), their span, the tuning margin beyond the image band
    on the tighter side (notch_tuning_range_mhz) and the largest gap between adjacent reachable zeros inside
    the image band +/- 10 MHz (notch_step_mhz)."""
    from .benches.lna import TAIL_CODES
    f = np.array(sorted(f0 for f0, t0 in zmap.values() if -0.5 <= t0 <= TAIL_CODES - 0.5)) / 1e6
    if len(f) < 2:
        raise SimulationError("notch tuning: fewer than two reachable notch zeros")
    lo, hi = IMAGE_BAND[0] / 1e6, IMAGE_BAND[1] / 1e6
    margin = min(f.max() - hi, lo - f.min())
    inb = f[(f >= lo - BAND_MARGIN / 1e6) & (f <= hi + BAND_MARGIN / 1e6)]
    out = {"notch_tuning_range_mhz": float(margin),
           "notch_span_mhz": float(f.max() - f.min()), "notch_f_lo_mhz": float(f.min()),
           "notch_f_hi_mhz": float(f.max()), "notch_zeros_in_band": int(len(inb))}
    if margin >= 0 and len(inb) >= 2:
        # a range that misses part of the band has no step figure there: the row is reported as not measured
        # (a failing row in `twnotch check`), never as a number
        out["notch_step_mhz"] = float(np.diff(inb).max())
    return out


def band_pairs(pred: dict) -> list[tuple[int, int]]:
    """The pairs whose predicted zero lies in the image band +/- (BAND_MARGIN + SELECT_MARGIN) with a tail
    code the DAC reaches (+/- 3 codes of prediction error)."""
    from .benches.lna import TAIL_CODES
    a, b = IMAGE_BAND[0] - BAND_MARGIN - SELECT_MARGIN, IMAGE_BAND[1] + BAND_MARGIN + SELECT_MARGIN
    return sorted(p for p, (f0, t0) in pred.items() if a <= f0 <= b and -3 <= t0 <= TAIL_CODES + 2)


def tuning(corner, short=True, incs=None, tag="_tune") -> tuple[dict, dict]:
    """Tuning figures of one corner: the frame, then every pair predicted in the band measured (two tails each:
    freq_only mixed two methods whose f0 differ by ~0.1-0.5 MHz, which showed up as a false 1.46 MHz gap at
    ss_85_lo where the pairs switch from one method to the other)."""
    from .benches import lna
    incs = incs or lna.includes()
    fr = frame(corner, incs, short, tag=tag)
    pred = predict(fr, fine_weights(corner, short, incs))
    zm = dict(fr)
    zm.update(measure(corner, incs, short, band_pairs(pred), pred, tag=tag))
    return tuning_figures(zm), zm


# ---- trim table: every 1 MHz channel at one corner (docs/trim-table.md) ----
def trim_table(corner, short=True, out=None, limit=35.0) -> dict:
    from .benches import lna
    incs = lna.includes()
    tf, _ = tuning(corner, short, incs, tag="_tab")
    pred = prediction(corner, incs, short, tag="_tab")
    fcs = [2400e6 + 1e6 * i for i in range(84)]                   # 2400..2483 MHz
    trims, table = search(corner, incs, short, fcs, pred, tag="_tab", ncand=3, dt=1)
    ir = rejection(table, trims)
    rows = [(fcs[i], trims[i], ir[i], table[(trims[i][2], trims[i][0], trims[i][1], i)][0]) for i in range(len(fcs))]
    covered = sum(1 for r in rows if r[2] >= limit)
    rec = {"corner": corner.name, "channels": len(rows), "covered": covered, "limit_db": limit,
           "min_db": float(min(r[2] for r in rows)), "median_db": float(np.median([r[2] for r in rows])),
           "rows": [{"f_rf_mhz": r[0] / 1e6, "sca_fine": r[1][0], "sca_coarse": r[1][1], "tail_code": r[1][2],
                     "image_rejection_db": r[2], "gain_db": r[3]} for r in rows], **tf}
    if out:
        lines = [f"# Trim table ({corner.name}, {'short' if short else 'full'} form)", "",
                 "Written by `twnotch trim-table --corner " + corner.name + "` (src/twnotch/trim.py). Every 1 MHz "
                 "channel 2400-2483 MHz: the fine-segment code (5 bits), coarse-segment code (4 bits; both arrays on "
                 "the dummy tank, docs/sca.md) and tail DAC code chosen by the trim search for that channel, the "
                 "rejection at its image (f_RF - 220 MHz) and the voltage gain.", "",
                 f"**{covered} of {len(rows)} channels reach {limit:g} dB** (min {rec['min_db']:.1f} dB, median "
                 f"{rec['median_db']:.1f} dB). Reachable notch zeros {tf['notch_f_lo_mhz']:.0f}-"
                 f"{tf['notch_f_hi_mhz']:.0f} MHz (margin beyond the image band {tf['notch_tuning_range_mhz']:.0f} MHz); "
                 f"largest gap between measured zeros in the image band +/- 10 MHz {tf['notch_step_mhz']:.2f} MHz "
                 f"({tf['notch_zeros_in_band']} zeros), against the 1.4 MHz that >= 35 dB needs (a zero within "
                 "~0.7 MHz of every image, docs/sca.md).", "",
                 "| f_RF MHz | fine code | coarse code | tail code | rejection dB | gain dB |",
                 "|---|---|---|---|---|---|"]
        lines += [f"| {r[0] / 1e6:.0f} | {r[1][0]} | {r[1][1]} | {r[1][2]} | {r[2]:.1f}{'' if r[2] >= limit else ' *'} | {r[3]:.1f} |"
                  for r in rows]
        lines += ["", "(* below the limit)", ""]
        old = Path(out).read_text() if Path(out).is_file() else ""
        if CORNERS_BEGIN in old and CORNERS_END in old:      # keep the every-corner section (trim-corners)
            lines += [old[old.index(CORNERS_BEGIN):old.index(CORNERS_END) + len(CORNERS_END)], ""]
        results.write_atomic(Path(out), "\n".join(lines))
    return rec


# ---- trimmed-rejection Monte Carlo (kit mismatch sections, fixed seed, every run re-trimmed) ----
MC_SEED = 5005
MC_RUNS = {True: 4, False: 40}


def monte_carlo(corner_name="tt", short=True, runs=None, seed=MC_SEED, png=None) -> dict:
    """Each run: the corner with the kit's *_mismatch sections, mismatch drawn from seed + i in every deck
    (setseed + reset before the first analysis), re-trimmed at the three band channels: the nominal
    prediction of the corner (frame cached, shared with the benches) names the 12 pairs nearest each image,
    search() locates their zeros under the run's mismatch (measure) and picks codes from the run's own
    simulations.
    Returns the per-run minimum rejection over the three channels and the trims."""
    from . import corners as C
    from .benches import lna
    runs = runs or MC_RUNS[short]
    c = C.mismatch(C.get(corner_name))
    incs = lna.includes()
    zmap0 = prediction(C.get(corner_name), incs, short, tag="_mcnom")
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


# ---- every corner of a set: tuning, trimmed rejection at the band channels, start-up margin, DAC headroom ----
CORNER_DIR = results.RESULTS / "trim_corners"
IR_LIMIT, OSC_LIMIT = 35.0, 1.0         # spec/lna.toml image_rejection_db, osc_decay_ratio
MARGIN_LIMIT, STEP_LIMIT = 20.0, 1.4    # spec/sca.toml notch_tuning_range_mhz, notch_step_mhz


def dac_headroom(trims: dict, zm: dict, tail_codes: int) -> dict:
    """DAC code headroom of a corner.  From the chosen trims: codes left below the lowest chosen tail code and
    above the highest (the start-up check runs the chosen code + 1, so the top needs >= 1).  From the measured
    zeros inside the image band (all of them, reachable or not): the tail codes t0 they need, and the headroom
    those leave at either end of the DAC (negative: the DAC does not reach part of the band)."""
    t = [s[2] for s in trims.values()]
    z = [t0 for f0, t0 in zm.values() if IMAGE_BAND[0] <= f0 <= IMAGE_BAND[1] and math.isfinite(t0)]
    out = {"tail_min": int(min(t)), "tail_max": int(max(t)),
           "head_lo": int(min(t)), "head_hi": int(tail_codes - 1 - max(t))}
    if z:
        out.update(t0_band_min=float(min(z)), t0_band_max=float(max(z)),
                   zero_head_lo=float(min(z)), zero_head_hi=float(tail_codes - 1 - max(z)))
    return out


def corner_status(rec: dict) -> list[str]:
    """The reasons a corner record fails (empty: it passes): trimmed rejection at every band channel,
    start-up decay, tuning margin, notch step (missing = failed), a trim at the DAC's top code."""
    bad = []
    for ch in rec["channels"]:
        if not ch["image_rejection_db"] >= IR_LIMIT:
            bad.append(f"rejection {ch['image_rejection_db']:.1f} dB at {ch['f_rf_mhz']:.2f} MHz")
    if not rec["osc_decay_ratio_max"] < OSC_LIMIT:
        bad.append(f"start-up decay ratio {rec['osc_decay_ratio_max']:.3g}")
    if not rec["notch_tuning_range_mhz"] >= MARGIN_LIMIT:
        bad.append(f"tuning margin {rec['notch_tuning_range_mhz']:.1f} MHz")
    if not rec.get("notch_step_mhz", float("nan")) <= STEP_LIMIT:
        bad.append(f"notch step {rec.get('notch_step_mhz', 'not measured')}")
    if rec["head_hi"] < 1:
        bad.append("a trim at the DAC's top code (no code above it for the start-up check)")
    return bad


def corner_record(corner, short=True) -> dict:
    """One corner: tuning figures (frame + every pair in the image band), the trim of the three band channels
    (search()), the start-up check at the LNA bench's states (lna.osc_states: every coarse code at the highest
    chosen tail + 1, each trim with the tail one up and either segment one off), the DAC headroom."""
    import time
    from .benches import lna
    t_start = time.time()
    incs = lna.includes()
    tf, zm = tuning(corner, short, incs, tag="_corners")
    pred = predict(frame(corner, incs, short, tag="_corners"), fine_weights(corner, short, incs))
    trims, table = search(corner, incs, short, lna.BAND, pred, tag="_cornersc")
    ir = rejection(table, trims)
    st = lna.osc_states(trims)
    res = parallel([(lna.job_osc, (corner, incs, short, st[j::3], f"_corners_{j}"), {}) for j in range(3)],
                   max_workers=3)
    osc = res[0] + res[1] + res[2]
    worst = max(osc, key=lambda o: o["ratio"])
    rec = {"corner": corner.name, "short": bool(short),
           "channels": [{"f_rf_mhz": fc / 1e6, "sca_fine": trims[i][0], "sca_coarse": trims[i][1],
                         "tail_code": trims[i][2], "image_rejection_db": ir[i],
                         "gain_db": table[(trims[i][2], trims[i][0], trims[i][1], i)][0]}
                        for i, fc in enumerate(lna.BAND)],
           "image_rejection_db": min(ir.values()),
           "osc_states": len(osc), "osc_decay_ratio_max": worst["ratio"],
           "osc_worst_state": [worst["sca"], worst["scad"], worst["tail"]],
           "osc_margin_db": -20 * math.log10(max(worst["ratio"], 1e-12)),
           **tf, **dac_headroom(trims, zm, lna.TAIL_CODES)}
    vals = [rec["image_rejection_db"], rec["osc_decay_ratio_max"], rec["notch_tuning_range_mhz"]]
    if not all(math.isfinite(v) for v in vals):
        raise SimulationError(f"trim corners at {corner.name}: a figure is not finite ({vals}); nothing written")
    rec["failures"] = corner_status(rec)
    rec["seconds"] = round(time.time() - t_start, 1)
    rec["design"] = design_stamp(incs)
    return rec


def design_stamp(incs=None) -> str:
    """Hash of the netlists a corner record was measured on (spirals, both SCA segments, DAC, replica loop,
    lna_core) and the board deck: the table marks a record of another design state as stale."""
    from .benches import lna
    h = hashlib.sha1()
    for f in list(incs or lna.includes()) + [env.REPO / "design" / "lna" / "tb" / "lna_board.spice"]:
        h.update(Path(f).read_bytes())
    return h.hexdigest()[:12]


def save_corner(rec: dict) -> Path:
    p = CORNER_DIR / f"{rec['corner']}.json"
    results.write_atomic(p, json.dumps(rec, indent=1, default=float) + "\n")
    (CORNER_DIR / f"{rec['corner']}.error").unlink(missing_ok=True)
    return p


def save_corner_error(name: str, err: str) -> Path:
    """A failed corner run: its error is stored beside (never over) the last good record; the table shows
    the corner as FAIL with this error while it is newer than the record."""
    p = CORNER_DIR / f"{name}.error"
    results.write_atomic(p, err)
    return p


def load_corners(names) -> dict:
    """{corner: record}; a corner whose latest run failed gets {"error": ...} instead."""
    out = {}
    for n in names:
        p, e = CORNER_DIR / f"{n}.json", CORNER_DIR / f"{n}.error"
        if e.is_file() and (not p.is_file() or e.stat().st_mtime >= p.stat().st_mtime):
            out[n] = {"error": e.read_text().strip()}
        elif p.is_file():
            out[n] = json.loads(p.read_text())
    return out


CORNERS_BEGIN, CORNERS_END = "<!-- trim-corners: begin -->", "<!-- trim-corners: end -->"


def corners_md(recs: dict, names, current: str | None = None) -> str:
    """Markdown table of the stored corner records (`twnotch trim-corners`); a corner without a record is a
    FAIL row (not run / failed), never left out; with `current` (design_stamp()) a record measured on
    another design state is a FAIL row too (stale)."""
    lines = [CORNERS_BEGIN, "",
             "## Trims at every corner (`twnotch trim-corners`)", "",
             "Per corner: the trim of the three band channels (fine / coarse SCA code / tail DAC code), the trimmed "
             "image rejection, the start-up margin (worst decay ratio of the kick response over the LNA bench's "
             "start-up states: chosen codes with the tail one code up and either segment one off, and every coarse "
             "code at the highest chosen tail + 1; margin = -20 log10(ratio)), the tuning margin and largest in-band "
             "step (spec/sca.toml) and the DAC code headroom: codes left below / above the chosen tails, and the tail "
             "codes t0 that the measured zeros of the whole image band need (headroom to codes 0 and 63). "
             f"Limits: rejection >= {IR_LIMIT:g} dB, decay ratio < 1, margin >= {MARGIN_LIMIT:g} MHz, step <= "
             f"{STEP_LIMIT:g} MHz, a code above every chosen tail.", "",
             "| corner | trims 2400 / 2441.75 / 2483.5 MHz (fine/coarse/tail) | rejection dB | start-up ratio (margin dB) "
             "| tuning margin MHz | step MHz | chosen tails, headroom lo/hi | band zeros t0, headroom lo/hi | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    npass = 0
    for n in names:
        r = recs.get(n)
        if r is None:
            lines.append(f"| {n} | not run | | | | | | | **FAIL** |")
            continue
        if "error" in r:
            msg = " ".join(r["error"].split())[:200].replace("|", "/")
            lines.append(f"| {n} | run failed | | | | | | | **FAIL**: {msg} |")
            continue
        tr = " / ".join(f"{c['sca_fine']}/{c['sca_coarse']}/{c['tail_code']}" for c in r["channels"])
        irs = " / ".join(f"{c['image_rejection_db']:.1f}" for c in r["channels"])
        step = f"{r['notch_step_mhz']:.2f}" if "notch_step_mhz" in r else "not measured"
        zr = (f"{r['t0_band_min']:.1f}-{r['t0_band_max']:.1f}, {r['zero_head_lo']:.1f} / {r['zero_head_hi']:.1f}"
              if "t0_band_min" in r else "-")
        stale = current is not None and r.get("design") != current
        if stale:
            r = dict(r, failures=list(r["failures"]) + ["stale: measured on another design state (re-run)"])
        ok = not r["failures"]
        npass += ok
        lines.append(f"| {n} | {tr} | {irs} | {r['osc_decay_ratio_max']:.3f} ({r['osc_margin_db']:.1f}) | "
                     f"{r['notch_tuning_range_mhz']:.1f} | {step} | {r['tail_min']}-{r['tail_max']}, {r['head_lo']} / "
                     f"{r['head_hi']} | {zr} | {'pass' if ok else '**FAIL**: ' + '; '.join(r['failures'])} |")
    lines += ["", f"**{npass} of {len(list(names))} corners pass.** Form: "
              + ", ".join(sorted({('short' if r['short'] else 'full') for r in recs.values() if 'short' in r}) or ["-"])
              + " (the start-up transient is 15 ns in the short form, 200 ns in the full form; the notch sweeps "
              "and trim points are the same decks in both).", "", CORNERS_END]
    return "\n".join(lines)


def write_corners_section(path: Path, md: str):
    """Replace the trim-corners section of `path` (or append it), atomically."""
    path = Path(path)
    txt = path.read_text() if path.is_file() else ""
    if CORNERS_BEGIN in txt and CORNERS_END in txt:
        a = txt.index(CORNERS_BEGIN)
        b = txt.index(CORNERS_END) + len(CORNERS_END)
        txt = txt[:a] + md + txt[b:]
    else:
        txt = txt.rstrip("\n") + "\n\n" + md + "\n"
    results.write_atomic(path, txt)
