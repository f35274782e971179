"""The tile (issue 10): cheap checks of the built tile.

The tile is built by design/tile/layout/tile.py from this working tree (the Magic blocks rebuilt,
then ring and wiring); the shift register is the ORFS run that tests/test_sr_impl.py uses
(rtl/impl/run.py ensure_orfs: once per test run, under a file lock, whichever file comes first).  Checked here: every net routed, every pad reached, the pin-out read back
from the GDS equals the measurement plan's table, the LVS of the tile core (~15 s) and the LVS of the
whole tile against tile.sch with the kit IO cells as black boxes (~20 s a run, four planted faults run
side by side), each with a planted fault.  The full-deck DRC, the fill and the DRC with density (~1 h on this machine) are
the datasheet's (`twnotch tile`, make datasheet), not make test's.
"""
from __future__ import annotations

import pytest

from twnotch import env



@pytest.fixture(scope="module")
def tile(tmp_path_factory):
    from twnotch import tile_cli
    t = tile_cli.load()
    out = env.BUILD / "tile" / "test"     # its own folder: a sign-off run may be reading build/tile/
    info = t.build(out=out)
    return t, info, out


def test_every_net_routed_and_every_pad_reached(tile):
    t, info, out = tile
    assert info["route_failed"] == {}
    # the only open pins are the trim_sr outputs that no block takes (SR_UNUSED, with the reason);
    # every block input the register drives (DAC d0..d5, fine SCA b0..b4, coarse SCA bd0..bd3, mux selects) is wired
    assert set(info["open_pins"]) == set(t.SR_UNUSED), info["open_pins"]
    driven = {n for b, m in t.NETS.items() if b != "trim_sr" for n in m.values()}
    sr_out = {n for p, n in t.NETS["trim_sr"].items() if p not in ("clk", "rst_n", "sdi", "ld", "rb", "VDD", "VSS")}
    assert sr_out - {"sr_sdo_c"} - driven == set(t.SR_UNUSED)
    assert {f"idac{i}" for i in range(6)} | {f"sca{i}" for i in range(9)} | {"mux_sel0", "mux_sel1", "mux_sel2"} <= driven
    assert set(t.SR_UNUSED) == {"lna_en"}
    links = t.pad_links(out / "tile.gds")
    # 11 IO cells with a core-side signal pin (rf_in/out, buf_out, iref, ibias, 5 SR inputs, sdo)
    assert len(links) == 11
    assert all(v >= 0.1 for v in links.values()), links


def test_pinout_read_back_matches_measurement_plan(tile):
    t, info, out = tile
    gds = t.pads_in_gds(out / "tile.gds")
    doc = t.pads_in_doc()
    assert len(gds) == len(info["pads"]) == 22
    assert t.compare_pads(gds, doc) == []
    # the RF pads are ground-signal-ground on the east side
    east = sorted((y, p) for p, x, y in gds if x > t.SIZE - t.O)
    names = [p for _, p in east]
    i, o = names.index("rf_in"), names.index("rf_out")
    assert names[i - 1] == names[i + 1] == names[o - 1] == names[o + 1] == "vss"


def test_planted_pinout_fault_is_caught(tile, tmp_path):
    t, _, out = tile
    doc = t.DOC.read_text()
    # swap two serial-register pads in the documented table
    bad = doc.replace("| sr_ld | west", "| sr_XX | west").replace("| sr_sdi | west", "| sr_ld | west") \
             .replace("| sr_XX | west", "| sr_sdi | west")
    assert bad != doc
    p = tmp_path / "plan.md"
    p.write_text(bad)
    probs = t.compare_pads(t.pads_in_gds(out / "tile.gds"), t.pads_in_doc(p))
    assert len(probs) == 4, probs


def test_planted_open_pad_is_caught(tile, tmp_path):
    """Remove the Metal3 stub that joins the core to the sr_clk pad: pad_links must show it."""
    import klayout.db as db
    t, _, out = tile
    src = out / "tile.gds"
    ly = db.Layout()
    ly.read(str(src))
    core = ly.cell(t.CORE)
    li = ly.layer(30, 0)
    before = t.pad_links(src)
    # the sr_clk pad is the southernmost IOPadIn on the west side
    key = min((k for k in before if k.startswith("sg13g2_IOPadIn@")), key=lambda k: float(k.split(",")[1]))
    x, y = (float(v) for v in key.split("@")[1].split(","))
    # west side: the cell's core edge is at x + 180; drop core Metal3 touching it near the pin
    probe = db.DBox(x + 179.0, y - 80.0, x + 181.0, y).to_itype(ly.dbu)
    for s in list(core.shapes(li).each_touching(probe)):
        core.shapes(li).erase(s)
    bad = tmp_path / "tile_open.gds"
    ly.write(str(bad))
    after = t.pad_links(bad)
    assert after[key] == 0 and all(after[k] > 0 for k in after if k != key)


def test_sr_frame_width_read_from_rtl(tile):
    t, info, out = tile
    n, w = t.sr_width()
    assert n == w["SCA_W"] + w["IDAC_W"] + w["MUX_W"] + 2 == info["sr_frame_bits"]


def test_tile_core_lvs_matches_and_a_swapped_wire_fails(tile, tmp_path):
    t, _, out = tile
    r = t.run_lvs(out / "tile_core.gds", run_dir=tmp_path / "lvs")
    assert r["match"], r["outcome"]
    # planted fault: the schematic with two mux select lines swapped at the mux
    net = __import__("pathlib").Path(r["netlist"])
    text = net.read_text()
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.split() and ln.split()[-1] == "mux" and ln.startswith("x"))
    toks = lines[i].split()
    a, b = toks.index("mux_sel0"), toks.index("mux_sel1")
    toks[a], toks[b] = toks[b], toks[a]
    lines[i] = " ".join(toks)
    bad = tmp_path / "tile_core_bad.spice"
    bad.write_text("\n".join(lines) + "\n")
    r2 = t.run_lvs(out / "tile_core.gds", netlist=bad, run_dir=tmp_path / "lvs_bad")
    assert not r2["match"], r2["outcome"]


def _padcap():
    import importlib.util
    from twnotch import env as _env
    path = _env.REPO / "design" / "tile" / "layout" / "padcap.py"
    spec = importlib.util.spec_from_file_location("twnotch_tile_padcap", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_lna_bench_pad_capacitance_is_the_extracted_one_and_a_cut_route_fails(tile, tmp_path):
    """The LNA bench's cpadi/cpado (benches/lna.py BOARD) agree within 5 % with the Magic extraction of the
    rf_in/rf_out pad nets of this build (bond pad, bridge, IO cell metal, route; design/tile/layout/padcap.py).
    Planted faults: the route's 10 um TopMetal2 line cut out -> the extracted value drops (by a few fF: the
    route is ~30 fF of ~365); a 60 x 60 um Metal3 plate added on the
    rf_in route -> the comparison fails; the old 31 fF bare-plate
    value fails too."""
    import klayout.db as db
    from twnotch.benches import lna
    t, info, out = tile
    pc = _padcap()
    res = pc.run(out / "tile_merged.gds", tmp_path / "pc", info=info, parts=("all",), write=False)
    for net, v in res["nets"].items():
        assert 200.0 < v["total_fF"] < 600.0, (net, v["total_fF"])
    assert pc.compare_board(lna.BOARD, res) == []
    assert len(pc.compare_board(dict(lna.BOARD, cpadi=31e-15), res)) == 1
    # cut the TopMetal2 (134/0) of tile_core inside the rf_in route window, outside the IO cell
    ly = db.Layout()
    ly.read(str(out / "tile_merged.gds"))
    core = ly.cell(t.CORE)
    w = pc.windows(info, info["placement"]["lna"][2], t.SIZE, t.O, t.PAD_H, t.SEAL)["rf_in_c"]
    x0, y0, _, y1 = w["all"]
    cut = db.DBox(x0, y0, w["cell"][0] - 1.0, y1).to_itype(ly.dbu)
    li = ly.layer(134, 0)
    gone = [s for s in core.shapes(li).each_overlapping(cut)]
    assert gone
    for s in gone:
        core.shapes(li).erase(s)
    bad = tmp_path / "tile_cut.gds"
    ly.write(str(bad))
    res2 = pc.run(bad, tmp_path / "pc_cut", info=info, parts=("all",), write=False)
    assert res2["nets"]["rf_in_c"]["total_fF"] < res["nets"]["rf_in_c"]["total_fF"] - 2.0
    # a 60 x 60 um Metal3 plate added on the rf_in down-stack inside the VSS ring (tile.py: the stack at
    # x = C1 - RING[1] - 12, at the pad's core-pin height): ~50 fF (area + fringe) more on the net
    ly = db.Layout()
    ly.read(str(out / "tile_merged.gds"))
    core = ly.cell(t.CORE)
    xd, yc = t.C1 - t.RING[1] - 12, w["centre"][1]
    core.shapes(ly.layer(50, 0)).insert(db.DBox(xd - 65.0, yc - 30.0, xd - 5.0, yc + 30.0))
    bad = tmp_path / "tile_plate.gds"
    ly.write(str(bad))
    res3 = pc.run(bad, tmp_path / "pc_plate", info=info, parts=("all",), write=False)
    assert res3["nets"]["rf_in_c"]["total_fF"] > res["nets"]["rf_in_c"]["total_fF"] + 30.0
    probs = pc.compare_board(lna.BOARD, res3)
    assert len(probs) == 1 and "cpadi" in probs[0], probs


def _run_all(jobs: dict) -> dict:
    """Run the LVS jobs (name -> zero-argument callable) side by side (each is a separate kit-deck process)."""
    import os
    from concurrent.futures import ThreadPoolExecutor
    n = max(1, min(len(jobs), len(os.sched_getaffinity(0)) - 1, 4))
    with ThreadPoolExecutor(n) as ex:
        fut = {k: ex.submit(f) for k, f in jobs.items()}
        return {k: f.result() for k, f in fut.items()}


def test_whole_tile_lvs_matches_and_planted_pad_faults_fail(tile, tmp_path):
    """LVS of the whole tile (pad ring + tile_core) against design/tile/tile.sch by the kit deck, the kit IO
    cells as black boxes whose pins are named top-level ports (tile.py run_lvs_tile, docs/pad-ring.md
    section 3).  The outcome is read from the report (run_lvs.py exits 0 on a mismatch).  Planted faults,
    each alone, each must fail:
      open    layout: the Metal3 stub from the core to the sr_clk pad's core pin (p2c) removed;
      swap    tile.sch: the core-side nets of the sr_ld and sr_sdi pads swapped (p2c of IOPadIn);
      bridge  layout: the Metal3..TopMetal2 bridge between the rf_in bond pad and its IO cell removed;
      vdd     layout: the TopMetal2 fingers from the VDD bus to the IOPadVdd cells removed."""
    import re
    import shutil
    from pathlib import Path
    import klayout.db as db
    t, info, out = tile
    merged = out / "tile_merged.gds"
    r = t.run_lvs_tile(merged, run_dir=tmp_path / "lvs_tile")
    assert r["match"], r["outcome"]
    assert r["pads_paired"] == len(info["pads"]) == 22
    # every pad-to-core net is a named port of the compared top circuit (none purged away unnoticed)
    assert set(r["layout_ports"]) == {"vdd", "vss", "rf_in", "rf_out", "buf_out", "iref", "ibias", "sr_clk_c",
                                      "sr_rst_n_c", "sr_sdi_c", "sr_ld_c", "sr_rb_c", "sr_sdo_c"}, r["layout_ports"]
    net = tmp_path / "tile.spice"
    shutil.copy(r["netlist"], net)
    core_net = tmp_path / "tile_core.spice"
    shutil.copy(Path(r["netlist"]).with_name("tile_core.spice"), core_net)

    def faulty(tag, edit):
        ly = db.Layout()
        ly.read(str(merged))
        n = edit(ly)
        assert n > 0, tag
        bad = tmp_path / f"{tag}.gds"
        ly.write(str(bad))
        return bad

    def open_stub(ly):
        core, li = ly.cell(t.CORE), ly.layer(30, 0)
        links = t.pad_links(out / "tile.gds")
        key = min((k for k in links if k.startswith("sg13g2_IOPadIn@")), key=lambda k: float(k.split(",")[1]))
        x, y = (float(v) for v in key.split("@")[1].split(","))       # west side: core edge at x + 180
        gone = list(core.shapes(li).each_touching(db.DBox(x + 179.0, y - 80.0, x + 181.0, y).to_itype(ly.dbu)))
        for s in gone:
            core.shapes(li).erase(s)
        return len(gone)

    def cut_bridge(ly):
        top = ly.cell(t.TOP)
        c = next(s.text.trans.disp for s in top.shapes(ly.layer(134, 25)).each(db.Shapes.STexts)
                 if s.text_string == "rf_in")
        probe = db.Box(c.x - 40000, c.y - 40000, c.x + 40000, c.y + 40000)   # bond pad +- 40 um: its bridge
        n = 0
        for L in ((30, 0), (50, 0), (67, 0), (126, 0), (134, 0)):
            for s in list(top.shapes(ly.layer(*L)).each_overlapping(probe)):
                top.shapes(ly.layer(*L)).erase(s)
                n += 1
        return n

    def cut_vdd(ly):
        top, core, li = ly.cell(t.TOP), ly.cell(t.CORE), ly.layer(134, 0)
        n = 0
        for inst in top.each_inst():
            if inst.cell.name == "sg13g2_IOPadVdd":
                for s in list(core.shapes(li).each_overlapping(inst.dbbox().to_itype(ly.dbu))):
                    core.shapes(li).erase(s)
                    n += 1
        return n

    # swap in tile.sch (a copy of design/tile with its symbols)
    d = tmp_path / "sch"
    shutil.copytree(t.REPO / "design" / "tile", d, ignore=shutil.ignore_patterns("layout"))
    s = (d / "tile.sch").read_text()
    s2 = re.sub(r"(name=l_xpad_sr_ld_p2c [^}]*lab=)sr_ld_c\}", r"\1SWAP}", s)
    s2 = re.sub(r"(name=l_xpad_sr_sdi_p2c [^}]*lab=)sr_sdi_c\}", r"\1sr_ld_c}", s2).replace("lab=SWAP}", "lab=sr_sdi_c}")
    assert s2.count("lab=sr_ld_c}") == s.count("lab=sr_ld_c}") and s2 != s
    (d / "tile.sch").write_text(s2)
    swap_net = t.tile_netlist(core_net, d / "tile.sch", tmp_path / "swap" / "tile.spice")

    bad = {k: faulty(k, f) for k, f in (("open", open_stub), ("bridge", cut_bridge), ("vdd", cut_vdd))}
    jobs = {k: (lambda g=g, k=k: t.run_lvs_tile(g, netlist=net, run_dir=tmp_path / f"lvs_{k}")) for k, g in bad.items()}
    jobs["swap"] = lambda: t.run_lvs_tile(merged, netlist=swap_net, run_dir=tmp_path / "lvs_swap", tile_sch=d / "tile.sch")
    res = _run_all(jobs)
    for k, x in res.items():
        assert not x["match"], (k, x["outcome"])
        assert "FAIL" in x["outcome"], (k, x["outcome"])
