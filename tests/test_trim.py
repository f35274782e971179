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
    assert 0 <= rec["sca_fine"] < lna.SCA_FINE_CODES and 0 <= rec["sca_coarse"] < lna.SCA_CODES
    assert 0 <= rec["tail_code"] < lna.TAIL_CODES
    # the band centre's image is trimmed to the milestone-1 rejection
    assert IR.passes(rec["image_rejection_db"]), rec
    # the chosen pair's measured zero lies within the 0.7 MHz capture width of the image (docs/sca.md)
    assert abs(rec["zero_mhz"] - rec["f_image_mhz"]) < 0.7, rec
    # the search simulated the candidates' tail codes only, not the 512 x 64 product
    assert rec["trim_points_simulated"] <= trim.NCAND * (2 * trim.DT + 1)
    # start-up checked at the chosen codes and every neighbour (3 x 3 x 3 unless at a code edge)
    assert rec["osc_states"] >= 8
    assert math.isfinite(rec["osc_decay_ratio_max"]) and rec["osc_decay_ratio_max"] < 1
    assert rec["osc_margin_db"] > 0 and rec["oscillates"] is False


def test_predict_interpolates_fine_ramp():
    """predict(): every fine code of a coarse code lies on the line between the ramp's measured ends, placed
    by the fine array's capacitance weights; a coarse code with one end missing is left out."""
    import numpy as np
    w = np.linspace(0, 1, lna.SCA_FINE_CODES) ** 1.1
    fr = {(0, 3): (2300e6, 10.0), (lna.SCA_FINE_CODES - 1, 3): (2270e6, 14.0), (0, 4): (2275e6, 13.0)}
    p = trim.predict(fr, w)
    assert set(kd for _, kd in p) == {3}
    assert p[(0, 3)] == (2300e6, 10.0) and p[(lna.SCA_FINE_CODES - 1, 3)] == (2270e6, 14.0)
    k = 10
    assert p[(k, 3)][0] == pytest.approx(2300e6 - 30e6 * w[k]) and p[(k, 3)][1] == pytest.approx(10 + 4 * w[k])
    with pytest.raises(Exception):
        trim.predict({(0, 4): (2275e6, 13.0)}, w)


def test_tuning_figures_step_and_margin():
    """The step figure is the largest gap between reachable zeros in the image band +/- 10 MHz; a zero whose
    tail code lies outside the DAC does not count; a range that misses the band fails the margin."""
    zs = {(i, 0): (2150e6 + 1e6 * i, 20.0) for i in range(150)}          # 2150..2299 MHz, 1 MHz apart
    zs[(60, 0)] = (zs[(60, 0)][0], 70.0)                                 # 2210 MHz: tail beyond the DAC
    f = trim.tuning_figures(zs)
    assert f["notch_step_mhz"] == pytest.approx(2.0)
    assert f["notch_tuning_range_mhz"] == pytest.approx(min(2299 - 2263.5, 2180 - 2150))
    f2 = trim.tuning_figures({k: v for k, v in zs.items() if v[0] > 2200e6})
    assert f2["notch_tuning_range_mhz"] < 0 and "notch_step_mhz" not in f2


def test_measure_near_follows_measured_prediction_error(monkeypatch):
    """measure_near(): when the prediction is off by more than the spacing of the 2 NCAND pairs it first picks
    (ss_85_lo: ~4 MHz), the pairs truly nearest the image are measured after the correction; without the
    re-selection (rounds=0) they are not (the 33.4 dB trim of 2400 MHz at ss_85_lo)."""
    true = {(k, kd): (2250e6 - 0.5e6 * (k + 26 * kd), 40.0 + 0.1 * (k + 26 * kd))
            for kd in range(lna.SCA_CODES) for k in range(lna.SCA_FINE_CODES)}
    pred = {p: (f0 - 4.3e6, t0 + 7.0) for p, (f0, t0) in true.items()}       # biased prediction

    def fake_measure(c, incs, short, keys, pr, procs=3, tag="", seed=None, freq_only=False):
        return {p: true[p] for p in keys}
    monkeypatch.setattr(trim, "measure", fake_measure)
    fim = 2180e6
    best = min(true, key=lambda p: abs(true[p][0] - fim))
    fc = fim + 2 * lna.IF
    assert best not in trim.measure_near(None, [], True, [fc], pred, rounds=0)
    zm = trim.measure_near(None, [], True, [fc], pred)
    assert best in zm
    near = sorted(true, key=lambda p: abs(true[p][0] - fim))[:trim.NCAND]
    assert all(p in zm for p in near)
    c = trim.corrected(pred, {p: true[p] for p in near})
    assert c[best][0] == pytest.approx(true[best][0]) and c[best][1] == pytest.approx(true[best][1])


def test_zero_fit_rejects_flat_input():
    import numpy as np
    f = np.linspace(*trim.FSWEEP)
    h = np.ones_like(f, dtype=complex)
    assert trim.zero_fit(f, h, h) is None          # no minimum inside the sweep / no tail dependence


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


def _corner_rec(**kw):
    """A synthetic trim-corners record (the shape trim.corner_record returns)."""
    trims = {0: (4, 5, 48), 1: (13, 3, 40), 2: (24, 1, 32)}
    zm = {(i, 0): (2180e6 + 1e6 * i, 48.8 - 0.2 * i) for i in range(84)}
    rec = {"corner": "tt_85_lo", "short": True,
           "channels": [{"f_rf_mhz": fc / 1e6, "sca_fine": t[0], "sca_coarse": t[1], "tail_code": t[2],
                         "image_rejection_db": 41.0, "gain_db": 18.0} for fc, t in zip(lna.BAND, trims.values())],
           "image_rejection_db": 41.0, "osc_states": 31, "osc_decay_ratio_max": 0.26, "osc_worst_state": [4, 5, 49],
           "osc_margin_db": 11.7, "notch_tuning_range_mhz": 26.6, "notch_step_mhz": 1.1,
           **trim.dac_headroom(trims, zm, lna.TAIL_CODES)}
    rec.update(kw)
    return rec


def test_dac_headroom_arithmetic():
    trims = {0: (4, 5, 48), 1: (13, 3, 40), 2: (24, 1, 32)}
    zm = {(0, 0): (2181e6, 48.8), (1, 0): (2262e6, 31.9), (2, 0): (2300e6, 70.0), (3, 0): (2170e6, -3.0)}
    h = trim.dac_headroom(trims, zm, 64)
    assert (h["tail_min"], h["tail_max"], h["head_lo"], h["head_hi"]) == (32, 48, 32, 15)
    # only zeros inside the image band count: 2300 and 2170 MHz are outside it
    assert h["t0_band_min"] == pytest.approx(31.9) and h["t0_band_max"] == pytest.approx(48.8)
    assert h["zero_head_hi"] == pytest.approx(63 - 48.8)
    # a band zero beyond the DAC's top code gives negative headroom (the DAC does not reach it)
    zm[(4, 0)] = (2185e6, 66.0)
    assert trim.dac_headroom(trims, zm, 64)["zero_head_hi"] < 0


def test_corner_status_planted_failures():
    """Each planted defect of a corner record makes it fail, for its own reason; the good record passes."""
    assert trim.corner_status(_corner_rec()) == []
    bad = _corner_rec()
    bad["channels"][0]["image_rejection_db"] = 33.4
    assert any("rejection" in b for b in trim.corner_status(bad))
    assert any("decay" in b for b in trim.corner_status(_corner_rec(osc_decay_ratio_max=1.02)))
    assert any("margin" in b for b in trim.corner_status(_corner_rec(notch_tuning_range_mhz=-13.1)))
    nostep = _corner_rec()
    del nostep["notch_step_mhz"]
    assert any("step" in b for b in trim.corner_status(nostep))
    assert any("step" in b for b in trim.corner_status(_corner_rec(notch_step_mhz=float("nan"))))
    assert any("top code" in b for b in trim.corner_status(_corner_rec(head_hi=0)))


def test_corners_table_shows_missing_and_failed_corners(tmp_path, monkeypatch):
    """The every-corner table: a corner without a record or whose last run failed is a FAIL row; the section
    is replaced in place, and trim_table keeps it when it rewrites the per-channel table."""
    monkeypatch.setattr(trim, "CORNER_DIR", tmp_path / "rec")
    good = _corner_rec()
    good["failures"] = trim.corner_status(good)
    trim.save_corner(good)
    trim.save_corner_error("ss_m40_lo", "SimulationError: op point | timed out")
    recs = trim.load_corners(["tt_85_lo", "ss_m40_lo", "ff_85_lo"])
    assert "error" in recs["ss_m40_lo"] and "ff_85_lo" not in recs
    md = trim.corners_md(recs, ["tt_85_lo", "ss_m40_lo", "ff_85_lo"])
    rows = {l.split("|")[1].strip(): l for l in md.splitlines() if l.startswith("| ") and "---" not in l}
    assert rows["tt_85_lo"].rstrip().endswith("pass |")
    assert "FAIL" in rows["ss_m40_lo"] and "FAIL" in rows["ff_85_lo"]
    assert "1 of 3 corners pass" in md
    doc = tmp_path / "t.md"
    doc.write_text("# head\n\ntext\n")
    trim.write_corners_section(doc, md)
    trim.write_corners_section(doc, md.replace("1 of 3", "ONE of 3"))
    txt = doc.read_text()
    assert txt.startswith("# head") and txt.count(trim.CORNERS_BEGIN) == 1 and "ONE of 3" in txt
    # a later good run of the failed corner replaces its error
    ok = _corner_rec(corner="ss_m40_lo")
    ok["failures"] = []
    trim.save_corner(ok)
    assert "error" not in trim.load_corners(["ss_m40_lo"])["ss_m40_lo"]


def test_job_notch_resumes_after_a_hung_run(tmp_path, monkeypatch):
    """job_notch(): a run that times out keeps the states it wrote, the rest go to a fresh run (hung state
    first); a state that hangs NOTCH_TRIES times is left out, never given data, and locate() then leaves its
    pair out."""
    from twnotch.runner import SimulationError
    nf = 5
    hang = {(3, 1, 20, 0, 1): 99, (1, 1, 22, 0, 1): 1}        # state: number of runs in which it hangs
    calls = []
    monkeypatch.setattr(trim, "_notch_run", _fake_notch_run(tmp_path, nf, hang, "bench timed out after 1 s", calls))
    states = [(k, 1, t, 0, 1) for k in range(4) for t in (20, 22)]
    import types
    out = trim.job_notch(types.SimpleNamespace(name="tt"), [], True, states, "", nf)
    assert set(out) == set(states) - {(3, 1, 20, 0, 1)}
    assert all(out[s][1][0].real == s[2] for s in out)            # each state's own data
    assert calls[0][0][2] == 20                                    # ordered by tail code
    assert sum(1 for c in calls if (3, 1, 20, 0, 1) in c) == trim.NOTCH_TRIES
    assert any(c and c[0] == (3, 1, 20, 0, 1) for c in calls)            # retried first in a fresh run
    # a timeout of a run that is not a hang is raised, not retried
    monkeypatch.setattr(trim, "_notch_run", lambda *a: (_ for _ in ()).throw(SimulationError("Error: singular matrix")))
    with pytest.raises(SimulationError):
        trim.job_notch(None, [], True, states, "", nf)


def test_corners_table_marks_stale_records(tmp_path, monkeypatch):
    """A record measured on another design state (stamp differs from the current one) is a FAIL row."""
    monkeypatch.setattr(trim, "CORNER_DIR", tmp_path / "rec")
    r = _corner_rec()
    r["failures"], r["design"] = [], "aaaa"
    trim.save_corner(r)
    recs = trim.load_corners(["tt_85_lo"])
    assert "1 of 1 corners pass" in trim.corners_md(recs, ["tt_85_lo"], "aaaa")
    md = trim.corners_md(recs, ["tt_85_lo"], "bbbb")
    assert "0 of 1 corners pass" in md and "stale" in md


def test_notch_run_keeps_a_run_whose_operating_point_failed(tmp_path, monkeypatch):
    """_notch_run(): a run that did not converge at one state (or timed out) returns its folder and the error,
    so that job_notch keeps the states it wrote and retries the failing one in a fresh run; any other
    simulator error still raises."""
    import types
    import pytest
    from twnotch import env, runner
    from twnotch.runner import SimulationError
    monkeypatch.setattr(env, "BUILD", tmp_path)
    c = types.SimpleNamespace(name="ss_m40_lo")
    msg = {"e": "sca/notch_tuning_x/ss_m40_lo: did not converge (timestep too small) in bench notch_tuning.spice"}

    def fake_deck(bench, corner, *, name=None, **kw):
        d = tmp_path / "runs" / name / "20261216-0000"
        d.mkdir(parents=True)
        (d / "nt_0").write_text("0 1 0\n")
        raise SimulationError(msg["e"])
    monkeypatch.setattr(runner, "run_deck", fake_deck)
    d, err = trim._notch_run(c, [], True, [(1, 1, 20, 0, 1), (2, 1, 20, 0, 1)], "_x", 1, None)
    assert err is not None and d is not None and (d / "nt_0").is_file()
    msg["e"] = "sca/notch_tuning_y/ss_m40_lo: missing include"
    with pytest.raises(SimulationError):
        trim._notch_run(c, [], True, [(1, 1, 20, 0, 1)], "_y", 1, None)


def test_job_notch_retries_a_state_that_did_not_converge(tmp_path, monkeypatch):
    """job_notch(): a run whose operating point fails at one state ("did not converge") keeps the states it
    wrote; the failing state goes first into a fresh run (where it converges here); any other error still
    raises."""
    import pytest
    import types
    from twnotch.runner import SimulationError
    nf = 4
    fail = {(2, 1, 21, 0, 1): 1}
    calls = []
    monkeypatch.setattr(trim, "_notch_run", _fake_notch_run(
        tmp_path, nf, fail, "x: did not converge (timestep too small) in bench notch_tuning.spice", calls))
    states = [(k, 1, 21, 0, 1) for k in range(4)]
    out = trim.job_notch(types.SimpleNamespace(name="ss_m40_lo"), [], True, states, "", nf)
    assert set(out) == set(states) and len(calls) == 2 and calls[1][0] == (2, 1, 21, 0, 1)

    def bad_run(c, incs, short, states, tag, nf_, seed):
        raise SimulationError("x: missing include")
    monkeypatch.setattr(trim, "_notch_run", bad_run)
    with pytest.raises(SimulationError):
        trim.job_notch(types.SimpleNamespace(name="tt"), [], True, states, "", nf)


def _fake_notch_run(tmp_path, nf, bad, message, calls):
    """A stand-in for trim._notch_run: writes nf points per state into a fresh folder; a state listed in `bad`
    (state -> number of runs in which it fails) ends the run there with SimulationError(message)."""
    import numpy as np
    from twnotch.runner import SimulationError

    def fake_run(c, incs, short, states, tag, nf_, seed):
        d = tmp_path / f"run{len(calls)}"
        d.mkdir()
        calls.append(list(states))
        for i, s in enumerate(states):
            if bad.get(tuple(s), 0) > 0:
                bad[tuple(s)] -= 1
                return d, SimulationError(message)
            np.savetxt(d / f"nt_{i}", np.column_stack([np.arange(nf), np.full(nf, s[2]), np.zeros(nf)]))
        return d, None
    return fake_run
