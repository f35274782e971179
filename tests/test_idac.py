"""Issues 5/6: the 6-bit negative-Gm tail current DAC, short form at tt (real ngspice runs: the DAC on the
OTA replica loop's iref pin, mismatch draws, held-output supply and compliance), checked against
spec/idac.toml; a planted fault (halved MSB branch) must fail the DNL row."""
import math
import re

import numpy as np
import pytest

from twnotch import corners as C
from twnotch import results, spec
from twnotch import env, netlist
from twnotch.benches import idac

ROWS = {r.name: r for r in spec.load() if r.block == "idac"}


@pytest.fixture(scope="module")
def tt_figs():
    # inside `make test` the bench stage has just measured tt (short form) and kept its detail
    return results.this_run_detail("idac", "tt") or idac.measure(C.get("tt"), short=True, detail=True)


def test_spec_rows_complete():
    assert {"idac_full_scale_ua", "idac_zero_scale_ua", "idac_lsb_ua", "idac_dnl_lsb", "idac_inl_lsb",
            "idac_supply_ua", "idac_compliance_v"} <= set(ROWS)
    assert not any(r.planned for r in ROWS.values())


@pytest.mark.parametrize("name", sorted(ROWS))
def test_tt_meets_spec(tt_figs, name):
    v = tt_figs[name]
    assert math.isfinite(v), f"{name} = {v}"
    assert ROWS[name].passes(v), f"{name} = {v:.4g} {ROWS[name].unit} fails {ROWS[name].relation} {ROWS[name].m1_limit:g}"


def test_tail_follows_dac_one_to_ten(tt_figs):
    i, it = tt_figs["_i_ua"], tt_figs["_itail_ma"] * 1e3
    assert len(i) == 64
    assert np.all(np.diff(i) > 0) and np.all(np.diff(it) > 0)
    # the replica loop mirrors the DAC current 1:2 into its replica (2 fingers) and holds the tail (lna_core's
    # Mt, 10 fingers) at 5x the replica: tail = 10 x DAC
    assert np.allclose(it / i, 10, rtol=0.01), f"tail/iref = {it / i}"
    # the band's notch zeros need ~386-541 uA of tail over the short corners; tt spans ~290-680 uA
    assert 260 < it[0] < 320 and 640 < it[-1] < 720, (it[0], it[-1])


def test_mismatch_is_active(tt_figs):
    imc = tt_figs["_imc_ua"]
    assert imc.shape == (10, 64)
    assert np.std(imc[:, -1]) > 0.1, "mismatch sections not active: full scale does not spread"
    assert np.all(np.diff(imc, axis=1) > 0), "a mismatch draw is not monotonic"


def test_planted_fault_halved_msb_fails_dnl():
    """The MSB branch drawn with 16 units instead of 32 (a wrong multiplier in the schematic): the code
    63 -> 32 transition steps back, which the DNL row must catch."""
    src = (idac.DESIGN / "idac.sch").read_text()
    bad, n = re.subn(r"(\{name=MB5 w=\S+ l=\S+ ng=1 )m=32 ", r"\1m=16 ", src)
    assert n == 1, "MB5 (32 units) not found in idac.sch"
    d = env.BUILD / "faults" / "idac"
    d.mkdir(parents=True, exist_ok=True)
    (d / "idac.sch").write_text(bad)
    (d / "idac.sym").write_text((idac.DESIGN / "idac.sym").read_text())
    nets = [netlist.xschem_netlist(d / "idac.sch", out_dir=d / "net"), idac.netlists()[1]]
    lp = idac.in_loop(C.get("tt"), True, nets, check=False)
    dnl, _, _, _ = idac.endpoint_dnl_inl(lp["i_ua"])
    assert not ROWS["idac_dnl_lsb"].passes(dnl), f"halved MSB went unnoticed: DNL {dnl:.2f} LSB"
