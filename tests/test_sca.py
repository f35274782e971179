"""Issue 5: switchable capacitor array, short form at tt (real ngspice AC runs, figures checked
against spec/sca.toml) and the planted fault of issue 11 (a narrowed array switch) that must fail."""
import math

import numpy as np
import pytest

from twnotch import corners as C
from twnotch import spec
from twnotch.benches import sca

ROWS = {r.name: r for r in spec.load() if r.block == "sca" and not r.planned}


NOTCH_ROWS = {"notch_tuning_range_mhz", "notch_step_mhz"}
ARRAY_ROWS = sorted(set(ROWS) - NOTCH_ROWS)


@pytest.fixture(scope="module")
def tt_figs():
    return sca.measure(C.get("tt"), short=True, detail=True, notch=False)


def test_spec_rows_complete():
    assert {"sca_c_range_pf", "sca_cmin_pf", "sca_step_max_ff", "sca_step_min_ff", "sca_q_min",
            "sca_fine_q_min"} <= set(ROWS)
    assert NOTCH_ROWS <= set(ROWS), "the notch tuning rows are measured (not planned)"


@pytest.mark.parametrize("name", ARRAY_ROWS)
def test_tt_meets_spec(tt_figs, name):
    v = tt_figs[name]
    assert math.isfinite(v), f"{name} = {v}"
    assert ROWS[name].passes(v), f"{name} = {v:.4g} {ROWS[name].unit} fails {ROWS[name].relation} {ROWS[name].m1_limit:g}"


def test_array_is_binary_and_capacitive(tt_figs):
    c, q = tt_figs["_c_pf"], tt_figs["_q"]
    assert np.all(np.diff(c) > 0), f"C not monotonic in code: {c}"
    lsb = (c[-1] - c[0]) / 15
    # each bit's step against its binary weight (bit k alone vs code 0)
    for k in range(4):
        w = (c[2 ** k] - c[0]) / lsb
        assert abs(w - 2 ** k) < 0.1 * 2 ** k + 0.1, f"bit {k} weighs {w:.2f} LSB"
    # Q falls as switches come on (the on-resistance is the loss), code 0 is nearly lossless
    assert q[0] > 200 and q[15] < q[1]


def test_fine_array_is_binary_and_capacitive():
    """The fine segment (design/sca/sca_fine.sch, 5 bits, the LNA's instance size): monotonic, binary weights,
    its range ~1.2 coarse steps (segment redundancy, docs/sca.md), Q row passes."""
    from twnotch.benches import lna
    s = sca.sweep(C.get("tt"), short=True, wc=f"{lna.SCA_FINE['wc'] * 1e6:g}u", wsw=f"{lna.SCA_FINE['wsw'] * 1e6:g}u",
                  cell="sca_fine")
    c, q = s["c_pf"], s["q"]
    assert len(c) == 32 and np.all(np.diff(c) > 0), f"fine C not monotonic in code: {c}"
    lsb = (c[-1] - c[0]) / 31
    for k in range(5):
        w = (c[2 ** k] - c[0]) / lsb
        assert abs(w - 2 ** k) < 0.1 * 2 ** k + 0.15, f"fine bit {k} weighs {w:.2f} LSB"
    coarse = sca.sweep(C.get("tt"), short=True)["c_pf"]
    ratio = (c[-1] - c[0]) / np.diff(coarse).max()
    assert 1.05 < ratio < 1.6, f"fine range / largest coarse step = {ratio:.2f}"
    assert ROWS["sca_fine_q_min"].passes(q.min()), q.min()


def test_unit_cap_is_a_parameter():
    # a bigger unit cap (wc) scales the array: the parameter reaches every branch
    d = sca.defaults()
    big = sca.sweep(C.get("tt"), short=True, wc="8.5u")
    nom = sca.sweep(C.get("tt"), short=True)
    r = (big["c_pf"][15] - big["c_pf"][0]) / (nom["c_pf"][15] - nom["c_pf"][0])
    assert 1.15 < r < 1.4, f"wc 8.5u vs {d['wc']}: range ratio {r:.3f}"


def test_planted_fault_narrowed_switch_fails():
    net = sca.netlists("narrow")
    assert "w={2*wsw}" in net.read_text().split("XMS3", 1)[1].splitlines()[0]
    f = sca.figures(sca.sweep(C.get("tt"), short=True, net=net))
    assert not ROWS["sca_q_min"].passes(f["sca_q_min"]), f"narrowed MSB switch went unnoticed: {f}"


@pytest.fixture(scope="module")
def tt_tuning():
    from twnotch import trim
    return trim.tuning(C.get("tt"), short=True)[0]


def test_notch_tuning_range_at_tt(tt_tuning):
    """Real zero map of lna_core with both arrays: the reachable notch zeros contain the band's images with
    the stated margin; the step row is reported (finite, positive) and checked against the spec."""
    row = ROWS["notch_tuning_range_mhz"]
    v = tt_tuning["notch_tuning_range_mhz"]
    assert math.isfinite(v) and row.passes(v), f"tuning range margin {v:.1f} MHz fails >= {row.m1_limit}"
    assert tt_tuning["notch_f_lo_mhz"] < 2180 < 2263.5 < tt_tuning["notch_f_hi_mhz"]
    assert tt_tuning["notch_span_mhz"] > 250
    st = tt_tuning.get("notch_step_mhz", float("nan"))
    assert math.isfinite(st) and 0 < st and ROWS["notch_step_mhz"].passes(st), f"largest gap {st:.2f} MHz"
    assert tt_tuning["notch_zeros_in_band"] > 100


def test_planted_fault_narrowed_switch_loses_tuning_range():
    """Issue 5 fault: both segments' MSB switch drawn 4x narrower (sca.netlists('narrow')) in the LNA's
    tuning measurement: the coarse array's MSB branch no longer switches its capacitance in (Ron x C too
    large), the low end of the reachable notch range is lost and notch_tuning_range_mhz fails."""
    from twnotch import trim
    from twnotch.benches import lna
    nom = sca.netlists()
    incs = [sca.netlists("narrow") if i == nom else i for i in lna.includes()]
    assert sca.netlists("narrow") in incs
    f = trim.tuning(C.get("tt"), True, incs=incs, tag="_fault")[0]
    assert not ROWS["notch_tuning_range_mhz"].passes(f["notch_tuning_range_mhz"]), \
        f"narrowed switch kept the tuning range: {f}"
