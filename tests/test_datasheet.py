"""The datasheet's rules (issue 11): full forms only, a failed bench is a FAIL row even when an earlier good
result is stored, layout columns beside schematic ones, and an interrupted write keeps the last datasheet."""
import pytest

from twnotch import check, datasheet, env, flow, results, spec
from twnotch.corners import SETS

ROWS = [r for r in spec.load() if r.block == "idac"]


def _good(view, corner, short=False):
    figs = {}
    for r in ROWS:          # a value with margin on the right side of every limit
        figs[r.name] = r.m1_limit + (1.0 if r.kind == "min" else -1.0) * max(1.0, abs(r.m1_limit) * 0.1)
    return results.record("idac", "bench", view, corner, short, figs)


@pytest.fixture
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(results, "RESULTS", tmp_path / "results")
    return tmp_path


def test_good_full_results_pass():
    recs = [_good("schematic", c) for c in SETS["full"]]
    chk = check.check(ROWS, recs, ["idac"], "full", ("schematic",), need_full=True)
    assert chk and all(r["passed"] for r in chk)


def test_short_form_result_fails_in_the_datasheet():
    recs = [_good("schematic", c, short=(c == "tt")) for c in SETS["full"]]
    chk = check.check(ROWS, recs, ["idac"], "full", ("schematic",), need_full=True)
    bad = [r for r in chk if not r["passed"]]
    assert bad and {r["corner"] for r in bad} == {"tt"}
    assert "short-form" in bad[0]["note"]


def test_failed_bench_is_not_hidden_by_a_stored_good_result(store):
    for c in SETS["full"]:
        results.save(_good("schematic", c))
    now = [_good("schematic", c) for c in SETS["full"] if c != "ss_85_lo"]
    now.append({"block": "idac", "view": "schematic", "corner": "ss_85_lo", "error": "SimulationError: no convergence"})
    chk = check.check(ROWS, flow.this_run(now), ["idac"], "full", ("schematic",), need_full=True)
    bad = {(r["corner"], r["note"][:15]) for r in chk if not r["passed"]}
    assert bad == {("ss_85_lo", "SimulationError")}


def test_render_has_schematic_and_layout_columns(store):
    recs = [_good("schematic", c) for c in SETS["full"]] + [_good("layout", c) for c in SETS["full"]]
    recs[-1]["figures"][ROWS[0].name] = ROWS[0].m1_limit - 1e3 if ROWS[0].kind == "min" else ROWS[0].m1_limit + 1e3
    chk = check.check(ROWS, recs, None, "full", ("schematic", "layout"), need_full=True)
    md = datasheet.render(ROWS, chk, 60.0)
    row = next(l for l in md.splitlines() if l.startswith(f"| {ROWS[0].name} |"))
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[7] == f"pass {len(SETS['full'])}/{len(SETS['full'])}"      # schematic
    n = len(SETS["full"])
    assert cells[11] == f"**FAIL** {n - 1}/{n} pass"                          # layout: one corner fails
    assert "sch min" in md and "lay min" in md


def test_interrupted_write_keeps_last_datasheet(tmp_path, monkeypatch):
    monkeypatch.setattr(env, "REPO", tmp_path)
    (tmp_path / "docs").mkdir()
    (tmp_path / "docs" / "datasheet.md").write_text("last good\n")

    def boom(*a, **k):
        raise KeyboardInterrupt
    monkeypatch.setattr(datasheet, "render", boom)
    with pytest.raises(KeyboardInterrupt):
        datasheet.write(ROWS, [], [], 1.0)
    assert (tmp_path / "docs" / "datasheet.md").read_text() == "last good\n"


def test_offset_mc_missing_is_shown_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(env, "BUILD", tmp_path)
    txt = "\n".join(datasheet._mc_lines())
    assert "NOT RUN" in txt and "extracted netlist" in txt


def test_offset_mc_record_is_rendered(tmp_path, monkeypatch):
    import json
    monkeypatch.setattr(env, "BUILD", tmp_path)
    rec = results.record("ota", "ota_offset_mc", "layout", "tt", False,
                         {"ota_offset_sigma_mv": 0.917, "ota_offset_worst_mv": 2.39, "ota_offset_mean_mv": 0.1,
                          "runs": 40.0, "seed": 20240611.0})
    results.write_atomic(datasheet.mc_path("layout", "tt"), json.dumps(rec))
    txt = "\n".join(datasheet._mc_lines())
    assert "NOT RUN" not in txt
    assert "layout netlist, tt: 40 runs, seed 20240611: sigma 0.917 mV, worst |2.390| mV" in txt


def test_layout_pictures_are_listed():
    for b in ("ota", "opamp", "mux"):
        assert f"img/{b}_layout.png" in datasheet._plots(b)
