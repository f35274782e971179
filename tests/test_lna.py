"""LNA + notch: short form at tt against the spec rows, and a planted fault (halved negative-Gm pair)."""
import re

import pytest

from twnotch import corners, env, results, spec
from twnotch.benches import lna

ROWS = {r.name: r for r in spec.load() if r.block == "lna"}


@pytest.fixture(scope="module")
def figs():
    # inside `make test` the bench stage has just measured tt (short form): check those figures
    return results.this_run_figures("lna", "tt") or lna.measure(corners.get("tt"), short=True)


@pytest.mark.parametrize("name", sorted(ROWS))
def test_row_meets_m1_limit_at_tt(figs, name):
    row = ROWS[name]
    assert name in figs, f"bench did not report {name}"
    v = figs[name]
    assert row.passes(v), f"{name} = {v:.3f} {row.unit} misses {row.relation} {row.m1_limit} ({row.source})"


def test_trim_codes_reported_and_in_range(figs):
    """The chosen trims are real codes of the 4-bit SCA and the tail DAC, and the image rejection row is
    the minimum of the three per-channel values."""
    irs = []
    for fc in ("2400.0", "2441.8", "2483.5"):
        k, kd, t = figs[f"trim_sca_{fc}MHz"], figs[f"trim_scad_{fc}MHz"], figs[f"trim_tail_{fc}MHz"]
        assert 0 <= k < lna.SCA_FINE_CODES and k == int(k)
        assert 0 <= kd < lna.SCA_CODES and kd == int(kd)
        assert 0 <= t < lna.TAIL_CODES and t == int(t)
        irs.append(figs[f"ir_db_{fc}MHz"])
    assert figs["image_rejection_db"] == pytest.approx(min(irs))


def test_planted_fault_halved_negative_gm_fails_image_rejection():
    """Halve the width of M3 and M4 in a copy of the real schematic and re-trim (the same per-code search
    the bench uses): the image-rejection row must fail."""
    src = (lna.DESIGN / "lna_core.sch").read_text()
    n = 0

    def halve(m):
        nonlocal n
        n += 1
        w = float(m.group(2))
        return f"{m.group(1)}{w / 2:g}u"
    faulty = re.sub(r"(\{name=M[34] w=)([0-9.]+)u", halve, src)
    assert n == 2, "could not find the negative-Gm devices M3/M4 in lna_core.sch"
    d = env.BUILD / "faults" / "lna"
    d.mkdir(parents=True, exist_ok=True)
    sch = d / "lna_core_fault.sch"
    sch.write_text(faulty)
    incs = lna.includes("schematic", sch)
    from twnotch.runner import SimulationError
    try:
        trims, table = lna.choose_trim(corners.get("tt"), incs, True, tag="_fault")
    except SimulationError as e:          # no code pair's zero reachable with a DAC code: no trim at all
        assert "reaches" in str(e) or "no notch zero" in str(e), e
        return
    ir = min(table[(t, k, kd, ch)][0] - table[(t, k, kd, ch)][1] for ch, (k, kd, t) in trims.items())
    assert not ROWS["image_rejection_db"].passes(ir), f"halved negative-Gm still gives {ir:.1f} dB image rejection"
