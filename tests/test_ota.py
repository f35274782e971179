"""Issue 6: OTA + replica loop, short forms at tt (real ngspice runs, figures checked against
spec/ota.toml) and a planted fault (OTA inputs swapped -> positive feedback) that must fail."""
import math

import numpy as np
import pytest

from twnotch import corners as C
from twnotch import results, spec
from twnotch.benches import ota

ROWS = {r.name: r for r in spec.load() if r.block == "ota"}


@pytest.fixture(scope="module")
def tt_figs():
    # inside `make test` the bench stage has just measured tt (short form) and kept its detail
    return results.this_run_detail("ota", "tt") or ota.measure(C.get("tt"), short=True, detail=True)


def test_spec_rows_complete():
    need = {"dc_gain_db", "phase_margin_deg", "ugf_mhz", "tail_error_pct", "psrr_db", "settling_us",
            "ota_offset_sigma_mv", "ota_offset_worst_mv", "ota_current_ua"}
    assert need <= set(ROWS)
    assert ROWS["dc_gain_db"].brief_limit == 60 and ROWS["phase_margin_deg"].brief_limit == 60


@pytest.mark.parametrize("name", sorted(ROWS))
def test_tt_meets_spec(tt_figs, name):
    v = tt_figs[name]
    assert math.isfinite(v), f"{name} = {v}"
    assert ROWS[name].passes(v), f"{name} = {v:.4g} {ROWS[name].unit} fails {ROWS[name].relation} {ROWS[name].m1_limit:g}"


def test_loop_really_regulates(tt_figs):
    # the tail copy (lna_core's Mt) carries 10 x 45 uA, and 10 x 33.75 uA after the DAC step
    assert abs(tt_figs["_itail_ua"] - 450) < 9
    assert abs(tt_figs["_itail_step_ua"] - 337.5) < 6.75
    # the OTA is non-inverting from inp (replica drain) to out: negative feedback around the replica
    assert tt_figs["_gain_sign"] > 0
    # the Tian loop gain is high at low frequency and falls through 0 dB once
    mag = 20 * np.log10(np.abs(tt_figs["_T"]))
    assert mag[0] > 70 and mag[-1] < 0


def test_mc_is_reproducible_and_spread(tt_figs):
    vos = tt_figs["_vos_mv"]
    assert len(vos) == 10 and np.std(vos) > 0.05, "mismatch sections not active: offsets do not spread"
    again = ota.offset_mc(C.get("tt"), short=True)
    assert np.allclose(again["_vos_mv"], vos, atol=1e-6), "fixed-seed Monte Carlo not reproducible"


def test_planted_fault_swapped_inputs_fails():
    nets = ota.netlists("swap")
    f = ota.replica_loop(C.get("tt"), short=True, nets=nets)
    fails = [n for n in ("phase_margin_deg", "tail_error_pct") if not ROWS[n].passes(f[n])]
    assert fails == ["phase_margin_deg", "tail_error_pct"], f"swapped OTA inputs went unnoticed: {f}"


def test_loop_in_the_lna_holds_the_real_tail(tt_figs):
    # lna_loop.spice: the real DAC on the loop, the loop driving lna_core's tail, vref = the tail node
    it, idac = tt_figs["_lna_itail_ua"], tt_figs["_lna_idac_ua"]
    assert len(it) == 64 and np.all(np.diff(it) > 0) and np.all(np.diff(idac) > 0)
    assert np.allclose(it, ota.RATIO * idac, rtol=0.02)
    assert len(tt_figs["_lna_pm"]) == len(ota.LNA_CODES) and min(tt_figs["_lna_t0_db"]) > 70
    # lna_codes.spice steps the codes in a transient: every step settled, no single code off its neighbours (the
    # DC sweep's symptom at ss_27_lo, docs/ota.md), the loop-gain operating points on the same solution
    err = tt_figs["_lna_err_pct"]
    assert np.abs(tt_figs["_lna_drift_pct"]).max() < ota.SETTLE_TOL_PCT
    assert np.abs(err[1:-1] - 0.5 * (err[:-2] + err[2:])).max() < 0.01, "a code's tail error off its neighbours"
    assert max(abs(x) for x in tt_figs["_lna_acop_dev_pct"]) < ota.ACOP_TOL_PCT


def test_planted_fault_code_sweep_not_settled(monkeypatch):
    # codes held 50 ns (not the 5 us the loop needs through the vtn filter): the settling check must fail the bench
    monkeypatch.setattr(ota, "CODE_HOLD", 50e-9)
    with pytest.raises(ota.runner.SimulationError, match="not settled"):
        ota.lna_loop(C.get("tt"), short=True)


def test_planted_fault_swapped_inputs_fails_in_the_lna():
    f = ota.lna_loop(C.get("tt"), short=True, nets=ota.netlists("swap"))
    assert not ROWS["lna_loop_pm_deg"].passes(f["lna_loop_pm_deg"]), f"swapped OTA inputs went unnoticed in the LNA: {f}"
    # no negative feedback: the loop does not hold the tail (no code sweep, the tail error is a failing figure)
    assert not ROWS["lna_tail_error_pct"].passes(f["lna_tail_error_pct"])


def test_hot_ff_gain_and_planted_cascode_bias_fault():
    # ff_85_hi has the lowest closed-loop vtail (~0.38 V): the OTA's output stack MN2 + MNC2 has the least
    # headroom there (docs/ota.md, hand analysis). The drawn cascode bias (RNC 0.5/50 um) keeps both in
    # saturation and the gain >= 60 dB; the bias of 0028860 (RNC 0.5/78 um) puts MNC2 in triode (49 dB).
    row = ROWS["dc_gain_db"]
    good = ota.open_loop(C.get("ff_85_hi"), short=True)
    assert row.passes(good["dc_gain_db"]) and good["_gain_sign"] > 0, f"ff_85_hi dc gain {good['dc_gain_db']:.2f} dB"
    bad = ota.open_loop(C.get("ff_85_hi"), short=True, nets=ota.netlists("ncasc_high"))
    assert not row.passes(bad["dc_gain_db"]), f"raised cascode bias went unnoticed: {bad['dc_gain_db']:.2f} dB"
