"""Analog test mux: short forms at tt against spec/mux.toml."""
import pytest

from twnotch import corners, results, spec
from twnotch.benches import mux


@pytest.fixture(scope="module")
def rows():
    return {r.name: r for r in spec.load() if r.block == "mux"}


@pytest.fixture(scope="module")
def figs_tt():
    # inside `make test` the bench stage has just measured tt (short form): check those figures
    return results.this_run_figures("mux", "tt") or mux.measure(corners.get("tt"), short=True)


def test_mux_spec_rows_present(rows):
    for name in ("mux_ron_ohm", "mux_off_isolation_db", "mux_leakage_na", "mux_crosstalk_db"):
        assert rows[name].added


def test_mux_tt_meets_spec(rows, figs_tt):
    missing = [n for n in rows if n not in figs_tt]
    assert not missing, f"bench does not report {missing}"
    failing = {n: (figs_tt[n], r.relation, r.m1_limit) for n, r in rows.items() if not r.passes(figs_tt[n])}
    assert not failing, f"mux at tt fails: {failing}"


def test_mux_break_before_make_is_real(figs_tt):
    # the gap comes from the drawn delay (weak inverter into a MIM load), not from zero
    assert 1.0 < figs_tt["mux_bbm_gap_ns"] < 100.0


def test_mux_symbol_pins_match_the_schematic():
    """design/mux/mux.sym: its pins, in order, are the netlisted subcircuit's ports."""
    import re
    from twnotch import env
    sym = (env.REPO / "design" / "mux" / "mux.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=", sym, re.M)
    ports = re.search(r"^\.subckt mux (.*)$", mux.netlist().read_text(), re.M).group(1).split()
    assert pins == ports
