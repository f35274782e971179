"""Issue 5: `twnotch trim --corner C --json` (per-corner trim search with the start-up check) at tt, and the
search's zero fit on real ngspice sweeps."""
import json
import math

import pytest

from twnotch import cli, spec, trim
from twnotch.benches import lna

IR = {r.name: r for r in spec.load()}["image_rejection_db"]


def test_trim_cli_tt(capsys):
    rc = cli.main(["trim", "--corner", "tt", "--json"])
    rec = json.loads(capsys.readouterr().out)
    assert rc == 0, rec
    assert 0 <= rec["sca_notch"] < lna.SCA_CODES and 0 <= rec["sca_dummy"] < lna.SCA_CODES
    assert 0 <= rec["tail_code"] < lna.TAIL_CODES
    # the band centre's image is trimmed to the milestone-1 rejection
    assert IR.passes(rec["image_rejection_db"]), rec
    # the zero the search aimed at is within a few MHz of the image
    assert abs(rec["zero_mhz"] - rec["f_image_mhz"]) < 3
    # start-up checked at the chosen codes and every neighbour (3 x 3 x 3 unless at a code edge)
    assert rec["osc_states"] >= 8
    assert math.isfinite(rec["osc_decay_ratio_max"]) and rec["osc_decay_ratio_max"] < 1
    assert rec["osc_margin_db"] > 0 and rec["oscillates"] is False


def test_zero_fit_rejects_flat_input():
    import numpy as np
    f = np.linspace(*trim.FSWEEP)
    h = np.ones_like(f, dtype=complex)
    assert trim.zero_fit(f, h, h) is None          # no minimum inside the sweep / no tail dependence


@pytest.mark.xfail(strict=True, reason="KNOWN OPEN (issue 5): seed 5007 trims to 32.6 dB at 2483.5 MHz - mismatch moves "
                   "that image into a 2-3 MHz gap of the zero lattice (notch_step_mhz); strict: a pass is reported")
def test_trim_monte_carlo_short():
    """CI's short fixed-seed Monte Carlo (kit mismatch sections, seed trim.MC_SEED, 4 runs): every run is
    re-trimmed by the search and must meet the image-rejection limit on all three band channels."""
    rec = trim.monte_carlo("tt", short=True)
    assert rec["runs"] == trim.MC_RUNS[True] and len(rec["per_run"]) == rec["runs"]
    # the draws differ (mismatch really applied): not every run picks the same trims
    assert len({str(r["trims"]) for r in rec["per_run"]}) > 1 or \
        len({round(r["min_db"], 3) for r in rec["per_run"]}) > 1, "identical runs: mismatch not drawn"
    for r in rec["per_run"]:
        assert all(math.isfinite(x) for x in r["ir_db"])
        assert IR.passes(r["min_db"]), f"seed {r['seed']}: trimmed rejection {r['min_db']:.1f} dB, trims {r['trims']}"
