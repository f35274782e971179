"""Foundation: runner, corners, spec loader, results, check, hand analysis, CLI errors."""
import json
import re
from pathlib import Path

import numpy as np
import pytest

from twnotch import check, corners, env, results, runner, spec
from conftest import CASES, REPO


# ---------------------------------------------------------------- runner
def test_runner_rc_answer():
    r = runner.run_deck(CASES / "ok_rc.spice", corners.get("tt"))
    f = r.vec("ac.raw", "frequency").real
    h = np.abs(r.vec("ac.raw", "v(b)"))
    want = 1 / np.sqrt(1 + (2 * np.pi * f * 1e3 * 1e-12) ** 2)
    assert np.allclose(h, want, rtol=1e-6)
    assert abs(20 * np.log10(h[-1]) + 3.0103) < 0.01
    assert (r.run_dir / ".spiceinit").is_file()
    text = (r.run_dir / "corner.spice").read_text()
    assert ".lib cornerMOSlv.lib mos_tt" in text and ".temp 27.0" in text and ".param vdd=1.2" in text


def test_runner_nonconvergence_is_an_error():
    with pytest.raises(runner.SimulationError, match=r"did not converge.*nonconverge\.spice.*deck\.log:\d+"):
        runner.run_deck(CASES / "nonconverge.spice", corners.get("tt"))


def test_runner_missing_vector_is_an_error():
    r = runner.run_deck(CASES / "ok_rc.spice", corners.get("tt"))
    with pytest.raises(runner.SimulationError, match=r"vector 'v\(nowhere\)' missing"):
        r.vec("ac.raw", "v(nowhere)")


def test_runner_nan_is_an_error():
    r = runner.run_deck(CASES / "nan_vector.spice", corners.get("tt"))
    with pytest.raises(runner.SimulationError, match="NaN or Inf"):
        r.vec("nan.raw", "z")


def test_runner_timeout_is_an_error(monkeypatch):
    monkeypatch.setenv("TWNOTCH_TIMEOUT_SCALE", "1")
    with pytest.raises(runner.SimulationError, match="timed out after 2 s"):
        runner.run_deck(CASES / "slow.spice", corners.get("tt"), timeout=2)


def test_timeout_scale_follows_cores_and_rejects_junk(monkeypatch):
    monkeypatch.delenv("TWNOTCH_TIMEOUT_SCALE", raising=False)
    monkeypatch.setattr(runner, "workers", lambda: 2)
    assert runner.timeout_scale() == 4.0
    monkeypatch.setattr(runner, "workers", lambda: 16)
    assert runner.timeout_scale() == 1.0
    monkeypatch.setenv("TWNOTCH_TIMEOUT_SCALE", "fast")
    with pytest.raises(runner.SimulationError, match="TWNOTCH_TIMEOUT_SCALE"):
        runner.timeout_scale()


def test_ngspice_runs_single_threaded(monkeypatch, tmp_path):
    monkeypatch.delenv("OMP_NUM_THREADS", raising=False)
    assert env.child_env()["OMP_NUM_THREADS"] == "1"
    # ngspice takes its OpenMP thread count from its own variable num_threads (2 when unset), not from
    # OMP_NUM_THREADS: the run folder's .spiceinit must set it, and the simulator must see it
    deck = tmp_path / "threads.spice"
    deck.write_text("* num_threads as the simulator sees it\nV1 a 0 1\nR1 a 0 1k\n.control\n"
                    "echo threads=$num_threads\nop\nwrite op.raw v(a)\n.endc\n")
    r = runner.run_deck(deck, corners.get("tt"))
    assert re.search(r"^threads=1\s*$", r.log, re.M), r.log[-2000:]


def test_runner_missing_bench():
    with pytest.raises(runner.SimulationError, match="does not exist"):
        runner.run_deck(CASES / "no_such_bench.spice", corners.get("tt"))


def test_parallel_preserves_order():
    jobs = [(pow, (i, 2), {}) for i in range(6)]
    assert runner.parallel(jobs, max_workers=3) == [i * i for i in range(6)]


# ---------------------------------------------------------------- corners
def test_every_corner_section_exists_in_the_kit():
    models = env.pdk_root() / "libs.tech" / "ngspice" / "models"
    sections = set()
    for f in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"):
        sections |= {m.group(1).lower() for m in re.finditer(r"^\.LIB\s+(\S+)", (models / f).read_text(), re.M | re.I)}
    for c in corners.CORNERS.values():
        for mc in (c, corners.mismatch(c)):
            for line in mc.lib_lines():
                assert line.split()[-1].lower() in sections, (c.name, line)
    assert set(corners.SHORT) <= set(corners.FULL)
    assert len(corners.FULL) == 31
    assert {c.mos for c in corners.CORNERS.values()} == {"tt", "ss", "ff", "sf", "fs"}
    assert {c.temp for c in corners.CORNERS.values()} == {-40.0, 27.0, 85.0}


def test_corner_changes_the_simulation():
    vals = {}
    for name in ("ss_85_lo", "tt", "ff_m40_hi"):
        from twnotch.hand import devices
        d = devices.device("n", "0.13u", name)
        vals[name] = d.at_gmid(10.0)["id_per_um"]
    assert vals["ss_85_lo"] < vals["tt"] < vals["ff_m40_hi"]


# ---------------------------------------------------------------- spec
def test_repo_spec_loads_and_has_brief_rows():
    rows = spec.load()
    assert all(r.source for r in rows)


def test_spec_cli_prints_brief_beside_milestone(twnotch_cli):
    p = twnotch_cli("spec", check=True)
    assert "brief" in p.stdout and "milestone-1" in p.stdout


def test_good_spec_file_loads(tmp_path):
    (tmp_path / "a.toml").write_text((CASES / "spec_good.toml").read_text())
    rows = spec.load(tmp_path)
    assert rows[0].name == "voltage_gain_db" and rows[0].passes(15.0) and not rows[0].passes(14.9)
    assert not rows[0].passes(float("nan"))


@pytest.mark.parametrize("case", sorted(json.loads((CASES / "spec_bad_expect.json").read_text())))
def test_malformed_spec_is_rejected_with_file_and_row(case, tmp_path, twnotch_cli):
    expect = json.loads((CASES / "spec_bad_expect.json").read_text())[case]
    d = tmp_path / "spec"
    d.mkdir()
    (d / case).write_text((CASES / case).read_text())
    with pytest.raises(spec.SpecError) as e:
        spec.load(d)
    msg = str(e.value)
    assert str(d / case) in msg and expect in msg
    if case != "spec_bad_toml.toml":
        assert re.search(re.escape(str(d / case)) + r":\d+ \(row 2", msg)
    p = twnotch_cli("spec", "--spec-dir", str(d))
    assert p.returncode != 0 and expect in p.stderr


# ---------------------------------------------------------------- milestone 1 freeze
def test_milestone1_limits_are_frozen():
    frozen = json.loads((CASES / "m1_frozen.json").read_text())
    rows = {f"{r.block}.{r.name}": r for r in spec.load()}
    for key, lim in frozen.items():
        assert key in rows, f"brief row {key} is missing from spec/"
        assert rows[key].m1_limit == lim["m1_limit"], f"{key}: milestone-1 limit changed after freeze"
        assert rows[key].brief_limit == lim["brief_limit"], f"{key}: the brief's limit was edited"
        assert rows[key].kind == lim["kind"]


# ---------------------------------------------------------------- results and check
def test_atomic_write_keeps_last_good(tmp_path):
    good = results.record("lna", "t", "schematic", "tt", True, {"nf_db": 3.0})
    p = results.save(good, tmp_path)
    with pytest.raises(results.ResultError, match="NaN"):
        results.save(results.record("lna", "t", "schematic", "tt", True, {"nf_db": float("nan")}), tmp_path)
    assert json.loads(p.read_text())["figures"]["nf_db"] == 3.0
    assert not list(p.parent.glob(".*tmp"))


def test_check_missing_and_failing_rows(tmp_path):
    (tmp_path / "a.toml").write_text((CASES / "spec_good.toml").read_text())
    rows = spec.load(tmp_path)
    recs = [results.record("lna", "t", "schematic", "tt", True, {"voltage_gain_db": 16.0}),
            results.record("lna", "t", "schematic", "ss_85_lo", True, {"voltage_gain_db": 14.0})]
    out = {r["corner"]: r for r in check.check(rows, recs, corner_set="short")}
    assert out["tt"]["passed"] and abs(out["tt"]["margin"] - 1.0) < 1e-9
    assert not out["ss_85_lo"]["passed"]
    assert not out["ff_m40_hi"]["passed"] and out["ff_m40_hi"]["note"] == "no run produced it"
    err = [{"block": "lna", "view": "schematic", "corner": "tt", "error": "SimulationError: x"}]
    assert not check.check(rows, err, corner_set="tt")[0]["passed"]


def test_check_cli_fails_without_results(twnotch_cli, tmp_path):
    p = twnotch_cli("check", "--blocks", "sca", "--json", env={"TWNOTCH_BUILD": str(tmp_path)})
    assert p.returncode != 0
    rows = json.loads(p.stdout)
    assert rows and not any(r["passed"] for r in rows)


# ---------------------------------------------------------------- hand analysis
def test_hand_reproduces_documents_example(twnotch_cli):
    p = twnotch_cli("hand", "--json", check=True)
    h = json.loads(p.stdout)
    assert abs(h["lg_penalty"]["rs_ohm"] - 60.3) < 0.1
    assert abs(h["lg_penalty"]["nf_db"] - 3.4) < 0.1
    m = h["input_match"]
    # wT*Ls = 50 ohm and the series resonance at the band centre
    assert abs(2 * np.pi * m["fT_GHz"] * 1e9 * m["ls_nH"] * 1e-9 - 50) < 1e-6
    w0 = 2 * np.pi * 2441.75e6
    assert abs(1 / (w0 ** 2 * (m["lg_nH"] + m["ls_nH"]) * 1e-9 * m["cgs_fF"] * 1e-15) - 1) < 1e-9
    # kit numbers, not textbook ones: SG13G2 lv NMOS at gm/Id=12 has fT of several GHz
    assert 5 < m["fT_GHz"] < 60
    n = h["notch"]
    depths = [r["depth_db"] for r in n["sweep"]]
    assert depths == sorted(depths), "notch depth must grow as the negative-Gm cancels the loss"
    assert 0 < n["gneg_over_gp_for_35db"] < 1


# ---------------------------------------------------------------- set-up errors
def test_missing_pdk_root(twnotch_cli):
    p = twnotch_cli("preflight", env={"PDK_ROOT": None})
    assert p.returncode == 2 and "PDK_ROOT is not set" in p.stderr


def test_wrong_pdk_root(twnotch_cli, tmp_path):
    p = twnotch_cli("preflight", env={"PDK_ROOT": str(tmp_path)})
    assert p.returncode == 2 and str(tmp_path / "ihp-sg13g2") in p.stderr


def test_missing_tool(twnotch_cli, tmp_path):
    import shutil
    # a PATH with ngspice but without magic
    (tmp_path / "bin").mkdir()
    for t in ("ngspice", "xschem", "klayout"):
        (tmp_path / "bin" / t).symlink_to(shutil.which(t))
    p = twnotch_cli("preflight", env={"PATH": str(tmp_path / "bin")})
    assert p.returncode == 2 and "'magic' is not on PATH" in p.stderr


def test_pdk_forced_for_children(monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    assert env.child_env()["PDK"] == "ihp-sg13g2"


# ---------------------------------------------------------------- known-open gate of make test
def test_known_open_rows_name_real_spec_rows():
    from twnotch import flow
    from twnotch.corners import CORNERS
    keys = {(r.block, r.name) for r in spec.load()}
    for (block, figure, corner, view), o in flow.known_open().items():
        assert (block, figure) in keys, f"known_open names no spec row {block}.{figure}"
        assert corner in CORNERS and view in ("schematic", "layout") and o["issue"] > 0 and len(o["why"]) > 20


def test_gate_fails_on_an_unlisted_failure(capsys, monkeypatch):
    from twnotch import flow
    # a listed row of its own: the real list may be empty (every known-open row closed)
    ko = ("sca", "notch_step_mhz", "tt", "schematic")
    monkeypatch.setattr(flow, "known_open", lambda: {ko: {"block": ko[0], "figure": ko[1], "corner": ko[2],
                                                          "view": ko[3], "issue": 5, "why": "test entry of the gate"}})
    row = lambda key, ok: {"block": key[0], "figure": key[1], "corner": key[2], "view": key[3], "passed": ok}
    assert flow.gate([row(ko, False)]) == 0
    assert "KNOWN OPEN" in capsys.readouterr().out
    assert flow.gate([row(("lna", "nf_db", "tt", "schematic"), False)]) == 1
    assert flow.gate([row(ko, False), row(("ota", "dc_gain_db", "tt", "schematic"), False)]) == 1


def test_planned_row_is_reported_not_gated(capsys):
    from twnotch import flow
    rows = spec.load_file(CASES / "spec_planned.toml")
    assert rows and all(r.planned for r in rows)
    out = check.check(rows, [], corner_set="tt")
    assert out and not any(o["passed"] for o in out)
    assert all(o["note"].startswith("planned") for o in out)
    assert flow.gate(out) == 0 and "PLANNED" in capsys.readouterr().out


def test_cli_has_every_command_the_readme_names():
    """Each `twnotch <cmd>` written in README.md is a registered subcommand (a lost registration once hid
    `twnotch layout` and `twnotch pex`)."""
    import re
    from twnotch.cli import build_parser
    readme = (env.REPO / "README.md").read_text()
    named = set(re.findall(r"`twnotch ([a-z][a-z0-9-]+)", readme))
    listed = set(re.search(r"\{([^}]*)\}", build_parser().format_usage()).group(1).split(","))
    assert {"layout", "pex", "trim"} <= listed
    assert named <= listed, f"README names commands the CLI lacks: {sorted(named - listed)}"


def test_this_run_figures_only_from_the_same_run_and_form(tmp_path, monkeypatch):
    """pytest inside `make test` reuses the bench stage's figures only when they carry this run's id and
    the same form; anything else (another run, the full form, no run id, a broken file) is measured again."""
    from twnotch import results
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    rec = results.record("lna", "b", "schematic", "tt", True, {"gain_db": 19.8})
    rec["run"] = "R1"
    results.save(rec)
    monkeypatch.delenv(results.RUN_ENV, raising=False)
    assert results.this_run_figures("lna", "tt") is None
    monkeypatch.setenv(results.RUN_ENV, "R1")
    assert results.this_run_figures("lna", "tt") == {"gain_db": 19.8}
    assert results.this_run_figures("lna", "tt", short=False) is None
    assert results.this_run_figures("lna", "ss_85_lo") is None
    monkeypatch.setenv(results.RUN_ENV, "R2")
    assert results.this_run_figures("lna", "tt") is None
    monkeypatch.setenv(results.RUN_ENV, "R1")
    results.result_path("lna", "schematic", "tt", tmp_path).write_text("{half")
    assert results.this_run_figures("lna", "tt") is None


def test_this_run_detail_needs_the_same_run(tmp_path, monkeypatch):
    import numpy as np
    from twnotch import results
    monkeypatch.setattr(results, "RESULTS", tmp_path)
    monkeypatch.setenv(results.RUN_ENV, "R1")
    full = {"dc_gain_db": 64.0, "_T": np.array([1.0, 2.0])}
    rec = results.record("ota", "b", "schematic", "tt", True, {"dc_gain_db": 64.0})
    rec["run"] = "R1"
    results.save(rec)
    results.save_detail(rec, full)
    d = results.this_run_detail("ota", "tt")
    assert d["dc_gain_db"] == 64.0 and list(d["_T"]) == [1.0, 2.0]
    monkeypatch.setenv(results.RUN_ENV, "R2")
    assert results.this_run_detail("ota", "tt") is None
    monkeypatch.setenv(results.RUN_ENV, "R1")
    rec["run"] = "R0"                     # a later record of another run: its stale detail is not used
    results.save(rec)
    assert results.this_run_detail("ota", "tt") is None


def test_detail_benches_report_the_same_figures_either_way():
    from twnotch.benches import idac, ota
    full = {"a": 1.0, "_arr": [1, 2], "loop_gain_db": 80.0}
    assert ota.summary(full) == {"a": 1.0}
    assert idac.summary(full) == {"a": 1.0, "loop_gain_db": 80.0}
