"""Current DAC benches (issue 5): design/idac/idac.sch, benches in design/idac/tb/.

measure() runs, at one corner:
  tb/dac_loop.spice  the DAC on the real OTA replica loop's iref pin (design/ota/replica_loop.sch),
                     codes 0..63: DAC current at the pin's own voltage, negative-Gm tail current
  tb/dac_mc.spice    the DAC alone with the kit's mismatch sections, fixed seed, its output held at each code
                     at the loop's iref-pin voltage from dac_loop: DNL / INL
  tb/dac.spice       output held at a fixed pin voltage: the DAC's own supply current, and the
                     full-code output swept in voltage (compliance)
and returns figures named as the rows of spec/idac.toml."""
from __future__ import annotations

import numpy as np

from .. import corners as C
from .. import env, netlist, runner

BENCH = "idac: I(code) on the replica loop's iref pin, tail current, DNL/INL (MC), supply, compliance"
DESIGN = env.REPO / "design" / "idac"
TB = DESIGN / "tb"
OTA = env.REPO / "design" / "ota"
NCODE = 64
SEED = 20240605
VHOLD = 0.38     # iref pin of the replica loop at full code, tt (dac_loop.spice)
KNEE = 0.95      # compliance: lowest output voltage with iout >= 95 % of its saturated line


def netlists() -> list:
    return [netlist.xschem_netlist(DESIGN / "idac.sch"), netlist.xschem_netlist(OTA / "replica_loop.sch")]


def endpoint_dnl_inl(i: np.ndarray) -> tuple[float, float, np.ndarray, np.ndarray]:
    """Worst |DNL| and |INL| in LSB against the endpoint line of one code sweep."""
    lsb = (i[-1] - i[0]) / (len(i) - 1)
    dnl = np.diff(i) / lsb - 1
    inl = (i - (i[0] + lsb * np.arange(len(i)))) / lsb
    return float(np.abs(dnl).max()), float(np.abs(inl).max()), dnl, inl


def in_loop(corner, short=True, nets=None, check=True):
    """check=False: return a non-monotonic sweep instead of raising (planted-fault tests judge it)."""
    nets = nets or netlists()
    r = runner.run_deck(TB / "dac_loop.spice", corner, includes=nets, short=short)
    d = r.raw("loop.raw")
    i = np.abs(d["i(idac)"])
    if len(i) != NCODE or (check and not np.all(np.diff(i) > 0)):
        raise runner.SimulationError(f"{r.name}: DAC current not rising over the 64 codes: {i}")
    return {"i_ua": i * 1e6, "itail_ma": np.abs(d["i(itail)"]) * 1e3, "vpin": d["v(vpin)"]}


def mismatch(corner, short=True, nets=None, vpin=None):
    """vpin: the loop's iref pin voltage per code (in_loop at the same corner); measured here if None."""
    nets = nets or netlists()
    if vpin is None:
        vpin = in_loop(corner, short, nets)["vpin"]
    vpin = np.real(np.asarray(vpin, dtype=float))
    if len(vpin) != NCODE or not np.all(np.isfinite(vpin)):
        raise runner.SimulationError(f"idac MC: {len(vpin)} iref pin voltages, need {NCODE} finite ones")
    pwl = ", ".join(f"{k + 0.5:g}, {v:.5f}" for k, v in enumerate(vpin))
    r = runner.run_deck(TB / "dac_mc.spice", C.mismatch(corner), includes=nets[:1], short=short,
                        params={"seed": SEED}, timeout=600, extra_text=f"BPIN iref 0 V = pwl(v(code), {pwl})")
    imc = np.abs(r.vec("dac_mc.raw", "imc")).reshape(-1, NCODE)
    dnl = [endpoint_dnl_inl(row) for row in imc]
    return {"imc_ua": imc * 1e6, "dnl": np.array([x[0] for x in dnl]), "inl": np.array([x[1] for x in dnl])}


def held(corner, short=True, nets=None):
    nets = nets or netlists()
    r = runner.run_deck(TB / "dac.spice", corner, includes=nets[:1], short=short, params={"vhold": VHOLD})
    isup = np.abs(r.vec("dac.raw", "i(isup)"))
    ih = np.abs(r.vec("dac.raw", "i(iout)"))
    vo = np.real(r.vec("comp.raw", "v(vo)"))
    io = np.abs(r.vec("comp.raw", "i(iout)"))
    sat = vo >= VHOLD - 0.13                       # the top of the sweep: saturated, a line (CLM)
    a, b = np.polyfit(vo[sat], io[sat], 1)
    ok = io >= KNEE * (a * vo + b)
    bad = np.where(~ok)[0]
    comp = float(vo[bad[-1] + 1]) if len(bad) else float(vo[0])
    return {"isup_ua": isup * 1e6, "iheld_ua": ih * 1e6, "vo": vo, "io_ua": io * 1e6, "compliance_v": comp}


def measure(corner, short: bool = True, view: str = "schematic", detail: bool = False) -> dict:
    if view != "schematic":
        raise NotImplementedError("idac: no layout view yet (schematic only)")
    if isinstance(corner, str):
        corner = C.get(corner)
    nets = netlists()
    lp = in_loop(corner, short, nets)
    mc = mismatch(corner, short, nets, vpin=lp["vpin"])
    h = held(corner, short, nets)
    i = lp["i_ua"]
    figs = {"idac_full_scale_ua": float(i[-1]),
            "idac_zero_scale_ua": float(i[0]),
            "idac_lsb_ua": float((i[-1] - i[0]) / (NCODE - 1)),
            "idac_dnl_lsb": float(mc["dnl"].max()),
            "idac_inl_lsb": float(mc["inl"].max()),
            "idac_supply_ua": float(h["isup_ua"].max()),
            "idac_compliance_v": h["compliance_v"]}
    if detail:
        d0, i0, dnl, inl = endpoint_dnl_inl(i)
        figs.update({"_i_ua": i, "_itail_ma": lp["itail_ma"], "_vpin": lp["vpin"], "_dnl_nom": dnl,
                     "_inl_nom": inl, "_imc_ua": mc["imc_ua"], "_dnl_mc": mc["dnl"], "_inl_mc": mc["inl"],
                     "_vo": h["vo"], "_io_ua": h["io_ua"], "_iheld_ua": h["iheld_ua"]})
    return figs


KEEP_DETAIL = True   # bench.run keeps the detail beside the record (tests/test_idac.py checks it)


def summary(figs: dict) -> dict:
    """The figures of measure(detail=True) that measure() reports."""
    return {k: v for k, v in figs.items() if not k.startswith("_")}


def doc(corners=("tt", "ss_85_lo", "ff_m40_hi"), short=True) -> str:
    """docs/idac.md material: runs measure() at the corners, writes docs/img/idac_code.png, returns the
    markdown tables (figures per corner; I(code), tail and iref pin every 8 codes). `python -m
    twnotch.benches.idac [--full]`."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    D = {c: measure(C.get(c), short=short, detail=True) for c in corners}
    names = [k for k in D[corners[0]] if not k.startswith("_")]
    out = ["| figure | " + " | ".join(corners) + " |", "|---" * (1 + len(corners)) + "|"]
    out += [f"| {k} | " + " | ".join(f"{D[c][k]:.4g}" for c in corners) + " |" for k in names]
    out += ["", "| code | " + " | ".join(f"I {c} (uA) | tail {c} (mA) | pin {c} (V)" for c in corners) + " |",
            "|---" * (1 + 3 * len(corners)) + "|"]
    for n in list(range(0, NCODE, 8)) + [NCODE - 1]:
        out.append(f"| {n} | " + " | ".join(f"{D[c]['_i_ua'][n]:.1f} | {D[c]['_itail_ma'][n]:.3f} | "
                                            f"{D[c]['_vpin'][n]:.3f}" for c in corners) + " |")
    fig, (a, b) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=90)
    for c in corners:
        a.plot(np.arange(NCODE), D[c]["_itail_ma"] * 1e3, label=c)
        imc = D[c]["_imc_ua"]
        lsb = (imc[:, -1:] - imc[:, :1]) / (NCODE - 1)           # endpoint LSB of each draw
        b.plot(np.arange(1, NCODE), np.abs(np.diff(imc, axis=1) / lsb - 1).max(axis=0), label=c)
    a.set_xlabel("tail DAC code")
    a.set_ylabel("LNA tail (uA) = 5 x DAC")
    a.legend(fontsize=7)
    b.set_xlabel("code")
    b.set_ylabel("worst |DNL| over MC draws (LSB)")
    fig.tight_layout()
    (env.REPO / "docs" / "img").mkdir(exist_ok=True)
    fig.savefig(env.REPO / "docs" / "img" / "idac_code.png")
    return "\n".join(out)


if __name__ == "__main__":
    import sys
    print(doc(short="--full" not in sys.argv))
