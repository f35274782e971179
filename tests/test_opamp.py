"""Op-amp test buffer: short forms at tt (incl. the fixed-seed short Monte Carlo) against
spec/opamp.toml, and the planted fault (shorted compensation capacitor) failing the PM check."""
import re

import pytest

from twnotch import corners, env, results, spec
from twnotch.benches import opamp


@pytest.fixture(scope="module")
def rows():
    return {r.name: r for r in spec.load() if r.block == "opamp"}


@pytest.fixture(scope="module")
def figs_tt():
    # inside `make test` the bench stage has just measured tt (short form): check those figures
    return results.this_run_figures("opamp", "tt") or opamp.measure(corners.get("tt"), short=True)


def test_opamp_spec_rows_cover_the_brief(rows):
    assert rows["dc_gain_db"].brief_limit == 60.0 and rows["phase_margin_deg"].brief_limit == 60.0
    for name in ("psrr_db", "opamp_swing_v", "opamp_current_ua", "opamp_offset_sigma_mv", "ugf_mhz",
                 "slew_v_per_us", "settling_ns"):
        assert rows[name].added


def test_opamp_tt_meets_spec(rows, figs_tt):
    missing = [n for n in rows if n not in figs_tt]
    assert not missing, f"bench does not report {missing}"
    failing = {n: (figs_tt[n], r.relation, r.m1_limit) for n, r in rows.items() if not r.passes(figs_tt[n])}
    assert not failing, f"opamp at tt fails: {failing}"


def test_opamp_loop_gain_agrees_with_open_loop_gain(figs_tt):
    # two independent benches (probe in the closed loop vs. DC-held open loop) must agree
    assert abs(figs_tt["loop_gain_dc_db"] - figs_tt["dc_gain_db"]) < 1.5


def test_opamp_offset_mc_is_random_and_reproducible(figs_tt):
    assert 0.05 < figs_tt["opamp_offset_sigma_mv"] < 10
    again = opamp.measure_offset(corners.get("tt"), short=True)
    assert again == pytest.approx(figs_tt["opamp_offset_sigma_mv"], rel=1e-9)


def shorted_cc_netlist():
    """Copy of the real netlist with the compensation capacitor's terminals shorted (one change)."""
    real = opamp.netlist()
    text = real.read_text()
    pat = re.compile(r"^XCc (\S+) (\S+) cap_cmim .*$", re.M)
    m = pat.search(text)
    assert m, f"no compensation capacitor XCc in {real}"
    bad = pat.sub(lambda m: f"* planted fault: compensation capacitor shorted\nRCc_short {m.group(1)} {m.group(2)} 1m", text, count=1)
    out = env.BUILD / "faults" / "opamp_cc_shorted.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(bad)
    return out


def test_planted_fault_shorted_cc_fails_phase_margin(rows):
    pm = rows["phase_margin_deg"]
    good = opamp.measure_loop(corners.get("tt"), short=True)
    assert pm.passes(good["phase_margin_deg"])
    bad = opamp.measure_loop(corners.get("tt"), short=True, net=shorted_cc_netlist())
    assert not pm.passes(bad["phase_margin_deg"]), f"shorted Cc still passes: {bad}"


def test_opamp_symbol_pins_match_the_schematic():
    """design/opamp/opamp.sym: its pins, in order, are the netlisted subcircuit's ports."""
    sym = (env.REPO / "design" / "opamp" / "opamp.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", sym, re.M)
    ports = re.search(r"^\.subckt opamp (.*)$", opamp.netlist().read_text(), re.M).group(1).split()
    assert pins == ports
