"""LNA core layout (issue 8, design/lna/layout/lna.tcl): kit DRC, LVS with the spirals as kit
inductor devices, guard-ring check, extraction for the benches, and three planted faults, each
built in build/ from the real sources with one change."""
from __future__ import annotations

import json
import os
import re

import pytest

from twnotch import env, layoutcheck, lna_layout, magic, signoff
from twnotch.inductor.design import DESIGN_SPIRALS

B = magic.block("lna")
CELLS = [c for c, _ in B.cells]


# this module's own build folder: tests/test_layout_flow.py builds the same block in parallel
OD = env.BUILD / "layout" / "lna_pytest"


@pytest.fixture(scope="module")
def built():
    """One build per test run: under pytest-xdist every worker runs this module fixture, and a second
    worker's build would delete the GDS another worker is checking.  The first worker builds (under
    the folder lock) and stamps the folder with the run's id; the others wait for the lock and reuse it."""
    run = os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"pid{os.getpid()}"
    stamp, rec = OD / ".built_run", OD / ".built.json"
    with magic.locked(OD):
        if stamp.is_file() and stamp.read_text() == run and rec.is_file() and (OD / "lna.gds").is_file():
            return json.loads(rec.read_text())
        r = magic.build("lna", out=OD)
        rec.write_text(json.dumps(r))
        stamp.write_text(run)
        return r


def _extract_cell(cell):
    """A cell of the build extracted (Magic RC) under the folder lock (Magic writes its .ext files there)."""
    with magic.locked(OD):
        return magic._postprocess_spice(magic._extract_cell(cell, OD, True, parent=False))


def _core():
    """The extracted core for the benches (lna_layout.extracted_core), copied to this worker's own file
    under the lock (another worker may be rewriting the shared one)."""
    with magic.locked(OD):
        p = lna_layout.extracted_core(OD)
        mine = OD / f"lna_core_extracted_w{os.getpid()}.spice"
        mine.write_text(p.read_text())
        return mine


def _fault(name):
    od = env.BUILD / "layout" / f"lna_fault_{name}"
    magic.build("lna", out=od, fault=name)
    return od


def test_drc_clean_full_deck(built):
    # the whole holds every cell: one run on the top covers them all
    r = signoff.drc(built["gds"], "lna", density=False)
    assert r["violations"] == 0, r["non_density"]


@pytest.mark.parametrize("cell", CELLS)
def test_lvs_match(built, cell):
    r = signoff.lvs(OD / f"{cell}.gds", cell, built["netlists"][cell], run_mode="deep")
    assert r["match"], f"{cell}: {r['outcome']}"
    if cell == "lna_core":
        got = re.findall(r"\sinductor\s+w=([\d.]+)u\s+s=([\d.]+)u\s+d=([\d.]+)u\s+nr_r=(\d+)", r["extracted"])
        want = sorted((sp.width_um, sp.spacing_um, sp.inner_um, sp.n) for sp in DESIGN_SPIRALS.values())
        assert sorted((float(w), float(s), float(d), int(n)) for w, s, d, n in got) == want


def test_whole_follows_schematic(built):
    """The whole (cell lna) is connected as the benches connect the block (design/lna/tb/lna_board.spice):
    both SCA segments on the dummy tank ntankd (fine bits b0..b4, coarse bd0..bd3), nothing on the notch
    tank, the DAC's output the port iref."""
    ports = magic.subckt_ports(built["netlists"]["lna"], "lna")
    for p in ["b0", "b1", "b2", "b3", "b4", "bd0", "bd1", "bd2", "bd3", "iref", "vtail", "vtn"] + [f"d{i}" for i in range(6)]:
        assert p in ports, (p, ports)
    assert "ntank" not in ports and "ntankd" not in ports
    raw = (OD / "lvs" / "lna_raw.spice").read_text()
    inst = {l.split()[0]: l.split() for l in raw.splitlines() if l.startswith("X")}
    assert inst["Xscaf"][-1] == "sca_fine" and inst["Xscad"][-1] == "sca"
    sca_ports = {c: magic.subckt_ports(built["netlists"][c], c) for c in ("sca", "sca_fine")}
    for name, cell in (("Xscaf", "sca_fine"), ("Xscad", "sca")):
        conn = dict(zip(sca_ports[cell], inst[name][1:-1]))
        assert conn["tank"] == "ntankd" and conn["vss"] == "gnd", conn
    assert [inst["Xscaf"][1 + sca_ports["sca_fine"].index(f"b{k}")] for k in range(5)] == [f"b{k}" for k in range(5)]
    assert [inst["Xscad"][1 + sca_ports["sca"].index(f"b{k}")] for k in range(4)] == [f"bd{k}" for k in range(4)]


# measured (bb1cc2b): sca d0..d3 9.7 / 7.3 / 5.9 / 4.9 ohm (unit MIM 7.5 um: ~780 ohm reactance at
# 2.4 GHz), sca_fine d0..d4 21.3 / 15.5 / 10.1 / 7.9 / 7.1 ohm (1.45 um units: ~20 kohm)
@pytest.mark.parametrize("cell,nets,limit", [("sca", ["d0", "d1", "d2", "d3"], 12.0),
                                             ("sca_fine", ["d0", "d1", "d2", "d3", "d4"], 25.0)])
def test_sca_bits_local(built, cell, nets, limit):
    """Each SCA bit's capacitor plates reach their own switch through a short local route (the
    netlist router's trip to the trunk field and back gave the extracted arrays so much loss that no
    DAC code reached the notch zero): worst plate-to-switch wire resistance (Magic RC), ohm."""
    text = _extract_cell(cell)
    f = OD / f"{cell}_rc_test.spice"
    f.write_text(text)
    r = lna_layout.route_resistance(f, OD, nets)
    for n in nets:
        assert 0.0 < r[n]["to_mos"] < limit, (cell, n, r[n])


def test_reference_has_inductors(built):
    text = open(built["netlists"]["lna_core"]).read()
    assert len(re.findall(r"^L\S+ .* inductor w=", text, re.M)) == len(DESIGN_SPIRALS)
    assert " sp_" not in text


def test_guard_rings(built):
    res = layoutcheck.check_gds(built["gds"])
    assert len(res) == len(DESIGN_SPIRALS)
    assert all(f.ok for f in res), [p for f in res for p in f.problems]


def test_extraction_for_benches(built):
    p = _core()
    text = p.read_text()
    want = magic.subckt_ports(built["netlists"]["lna_core"], "lna_core")
    m = re.search(r"^\.subckt lna_core (.*)$", text, re.M)
    assert m and m.group(1).split() == want
    mos = [l for l in text.splitlines() if re.search(r"\bsg13_lv_[np]mos\b", l)]
    assert mos and all("pre_layout=0" in l for l in mos)
    assert sum(1 for l in text.splitlines() if l.startswith("R")) > 0
    spir = re.findall(r"^XL\S+ \S+ \S+ \S+ (sp_\w+)$", text, re.M)
    assert sorted(spir) == sorted(lna_layout.spirals_by_model())


def test_fault_notch_open_fails_lvs():
    od = _fault("notch_open")
    r = signoff.lvs(od / "lna_core.gds", "lna_core", od / "lvs" / "lna_core.spice", run_mode="deep")
    assert not r["match"], r["outcome"]


def test_fault_spacing_fails_drc():
    od = _fault("spacing")
    r = signoff.drc(od / "lna_core.gds", "lna_core", density=False)
    assert r["violations"] > 0
    assert any(k.startswith("Act") for k in r["non_density"]), r["non_density"]


def test_fault_no_ring_fails_layout_check():
    od = _fault("no_ring")
    res = layoutcheck.check_gds(od / "lna.gds")
    bad = [f for f in res if not f.ok]
    assert [f.cell for f in bad] == ["spiral_ln"], layoutcheck.as_dicts(res)
    assert "no guard ring" in bad[0].problems[0]


def test_rf_routes_short_and_spirals_at_stubs(built):
    """RC extraction: each spiral model sits on the extracted node of its own stub (not on the
    net's label), and the RF nets' wire resistance from the spiral stub to the devices is a few
    ohm (the netlist router's long Metal3/Metal4 trunks gave 490-670 ohm)."""
    p = _core()
    text = p.read_text()
    xs = re.findall(r"^XL(\S+) (\S+) (\S+) \S+ sp_\w+$", text, re.M)
    assert len(xs) == len(DESIGN_SPIRALS)
    # every stub has a node of its own where the lead meets it (a port, or for s1 / d1 the extraction
    # run's stub label, named after the net), except the notch spirals' supply ends: the Cdec plate
    # their strap runs onto (a MIM terminal node)
    plates = {t for ln in text.splitlines() if "cap_cmim" in ln for t in ln.split()[1:3]}
    for name, a, b in xs:
        for node in (a, b):
            if name in ("n", "nd") and node.startswith("vdd"):
                assert node in plates, f"spiral L{name}: supply end at {node}, not on its Cdec plate"
            else:
                assert "." not in node, f"spiral L{name} attached at {node}, not at its stub's node"
    r = lna_layout.route_resistance(p, OD)
    for net in ("s1", "d1", "ntank", "ntankd"):
        assert r[net]["from"][0] == net
        assert 0.0 < r[net]["to_mos"] < 5.0, (net, r[net])
    # gates contacted at both ends (lna.tcl gate_both): Cin plates -> M1 gate 18.4 -> 7.6 ohm,
    # Cc plate -> M2 gate 26.5 -> 15.2 ohm
    assert 0.0 < r["g1"]["to_mos"] < 9.0, r["g1"]
    assert 0.0 < r["g2"]["to_mos"] < 17.0, r["g2"]


def test_rf_wire_capacitance(built):
    """The RF nets' wire capacitance to substrate (Magic, lumped per net) stays at the local-route
    values (issue 8: the router's cell-crossing tracks gave g1 234 fF, g2 140 fF, out 113 fF)."""
    p = _core()
    c = lna_layout.net_capacitance(p)
    limits = {"g1": 120e-15, "g2": 80e-15, "out": 60e-15, "s1": 60e-15, "ntank": 130e-15, "ntankd": 130e-15}
    for net, lim in limits.items():
        assert 0.0 < c[net] < lim, (net, c[net])


def test_sca_tank_wiring(built):
    """The SCA segments' top plates are joined by their TopMetal1 sheet; only the unit next to the trunk
    field keeps a via stack and riser to the tank track (each unit's own riser and the track along the
    row were dead-end copies of the sheet: 65 / 76 fF on the dummy tank, now 31 / 32 fF, Magic)."""
    for cell in ("sca", "sca_fine"):
        text = _extract_cell(cell)
        f = OD / f"{cell}_rc_tank_test.spice"
        f.write_text(text)
        c = lna_layout.net_capacitance(f)
        assert 0.0 < c["tank"] < 40e-15, (cell, c["tank"])


def test_notch_supply_loop(built):
    """The two notch tanks are driven differentially: their loop closes through vdd between the
    spirals' supply ends (and gnd between the tank caps).  vdd band doubled on TopMetal1 and 18 um
    Cdec straps: 0.40 -> 0.30 ohm between the Ln and Lnd supply ends (extracted, 2026-12-16); each 0.1
    ohm there costs ~4 tail DAC codes of the notch zero at ss_85_lo (docs/lna.md)."""
    p = _core()
    text = p.read_text()
    ends = dict(re.findall(r"^XL(n|nd) (\S+) \S+ \S+ sp_\w+$", text, re.M))
    assert ends["n"].startswith("vdd.") and ends["nd"].startswith("vdd."), ends
    r = lna_layout.node_resistance(p, ends["nd"], ends["n"])
    assert 0.0 < r < 0.35, r
