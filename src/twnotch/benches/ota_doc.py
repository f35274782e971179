"""docs/ota.md for issue 6: gm/Id sizing table, figures at the short-set corners (full forms),
loop-gain Bode plot and offset histogram (PNG, small). `python -m twnotch.benches.ota_doc [--short] [--stored]`
(--stored: the details kept beside the `twnotch bench ota` records of those corners instead of new runs)."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from .. import corners as C
from .. import env, results, runner, spec
from . import ota, ota_gmid

DOCS = env.REPO / "docs"


def _one(name, short=False):
    return name, ota.measure(C.get(name), short=short, detail=True)


SOURCES = [env.REPO / "src" / "twnotch" / "benches" / "ota.py", env.REPO / "design" / "lna" / "tb" / "lna_board.spice",
           *sorted((env.REPO / "design" / "ota").glob("*.sch")), *sorted((env.REPO / "design" / "ota" / "tb").glob("*.spice"))]


def _stored(name, short=False) -> dict:
    """The detail a `twnotch bench ota --corner <name>` run kept beside its record (same form), refused when
    it is older than the OTA's schematics, benches or ota.py (then the bench has to be run again)."""
    import pickle
    rec = results.result_path("ota", "schematic", name)
    det = rec.with_suffix(".detail.pkl")
    if not rec.is_file() or not det.is_file():
        raise runner.SimulationError(f"ota_doc --stored: no stored result for {name} ({rec}); run "
                                     f"`twnotch bench ota --corner {name}{' --short' if short else ''}` first")
    newest = max(f.stat().st_mtime for f in SOURCES)
    if det.stat().st_mtime < newest:
        raise runner.SimulationError(f"ota_doc --stored: the stored detail of {name} is older than the OTA sources")
    with open(det, "rb") as f:
        d = pickle.load(f)
    if d.get("short") != bool(short):
        raise runner.SimulationError(f"ota_doc --stored: the stored result of {name} is not the "
                                     f"{'short' if short else 'full'} form")
    return d["detail"]


def build(corner_names=C.SHORT, short=False, stored=False) -> str:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if stored:
        res = {c: _stored(c, short) for c in corner_names}
    else:
        res = dict(runner.parallel([(_one, (c, short), {}) for c in corner_names]))
    rows = [r for r in spec.load() if r.block == "ota"]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.2), sharex=True, dpi=90)
    for c, f in res.items():
        T = f["_T"]
        ph = np.degrees(np.unwrap(np.angle(T)))
        ph -= 360 * np.round(ph[0] / 360)
        a1.semilogx(f["_f"], 20 * np.log10(np.abs(T)), label=c)
        a2.semilogx(f["_f"], ph)
    a1.axhline(0, color="k", lw=0.5); a2.axhline(-120, color="r", lw=0.5, ls="--")
    a1.set_ylabel("|T| (dB)"); a2.set_ylabel("phase T (deg)"); a2.set_xlabel("f (Hz)")
    a1.legend(fontsize=7); a1.grid(alpha=.3); a2.grid(alpha=.3)
    a1.set_title("Replica-loop gain T (Tian probe, closed loop)", fontsize=9)
    fig.tight_layout(); fig.savefig(DOCS / "ota_bode.png"); plt.close(fig)

    fig, ax = plt.subplots(figsize=(4.5, 2.8), dpi=90)
    vos = res["tt"]["_vos_mv"]
    ax.hist(vos, bins=12)
    ax.set_xlabel("OTA input offset (mV), tt, %d runs, seed %d" % (len(vos), ota.SEED)); ax.set_ylabel("runs")
    fig.tight_layout(); fig.savefig(DOCS / "ota_offset_hist.png"); plt.close(fig)

    fig, ax = plt.subplots(figsize=(4.5, 2.8), dpi=90)
    for c, f in res.items():
        ax.semilogx(f["_fp"], 20 * np.log10(f["_rel"]), label=c)
    ax.set_xlabel("f (Hz)"); ax.set_ylabel("(dI/I)/(dV/V) (dB)"); ax.legend(fontsize=7); ax.grid(alpha=.3)
    ax.set_title("Supply to tail current", fontsize=9)
    fig.tight_layout(); fig.savefig(DOCS / "ota_psrr.png"); plt.close(fig)

    names = list(res)
    t = ["| figure | unit | limit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    for r in rows:
        vals = []
        for c in names:
            v = res[c][r.name]
            vals.append(f"{v:.3g} {'ok' if r.passes(v) else '**FAIL**'}")
        t.append(f"| {r.name} | {r.unit} | {r.relation} {r.m1_limit:g} | " + " | ".join(vals) + " |")
    mc = res["tt"]["_tail_err_mc_pct"]
    extra = {c: {"itail_ua": round(float(f["_itail_ua"]), 2), "loop_gain_db": round(float(f["loop_gain_db"]), 1)}
             for c, f in res.items()}
    (env.BUILD / "results" / "ota").mkdir(parents=True, exist_ok=True)
    (env.BUILD / "results" / "ota" / "doc_figures.json").write_text(json.dumps(
        {c: {k: v for k, v in f.items() if not k.startswith("_")} for c, f in res.items()}, indent=1))
    lna = {c: {"pm_deg_codes_0_32_63": [round(float(x), 1) for x in f["_lna_pm"]],
               "ugf_mhz": [round(float(x), 2) for x in f["_lna_ugf"]],
               "itail_ua_code0_63": [round(float(f["_lna_itail_ua"][0]), 1), round(float(f["_lna_itail_ua"][-1]), 1)]}
           for c, f in res.items()}
    form = ("short forms: 10-run Monte Carlo, coarse AC grids" if short else
            "full forms: 40-run Monte Carlo, fine AC grids")
    src = " from the details kept by the `twnotch bench ota` runs of those corners (`--stored`)" if stored else ""
    return TEMPLATE.format(gmid=ota_gmid.sizing_table(), table="\n".join(t), form=form, lna=json.dumps(lna), stored=src,
                           mc_mean=float(np.mean(mc)), mc_sd=float(np.std(mc, ddof=1)),
                           mc_worst=float(np.max(np.abs(mc))), extra=json.dumps(extra))




TEMPLATE = ""


def main(short=False, stored=False):
    global TEMPLATE
    TEMPLATE = (Path(__file__).with_name("ota_doc_template.md")).read_text()
    (DOCS / "ota.md").write_text(build(short=short, stored=stored))
    print(DOCS / "ota.md")


if __name__ == "__main__":
    import sys
    main(short="--short" in sys.argv, stored="--stored" in sys.argv)
